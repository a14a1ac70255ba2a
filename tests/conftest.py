import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def run_module(module: str, *args: str, cwd: Path = ROOT, env: dict | None = None) -> subprocess.CompletedProcess:
    full_env = dict(os.environ)
    full_env["PYTHONPATH"] = str(ROOT) + os.pathsep + full_env.get("PYTHONPATH", "")
    full_env.update(env or {})
    return subprocess.run([sys.executable, "-m", module, *args], cwd=cwd, env=full_env,
                          capture_output=True, text=True)


def parse_figures(stdout: str) -> dict[str, float]:
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture
def ngspice_kit():
    """Tests marked ngspice fail, never skip, when the simulator or the PDK is missing."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; this test needs it (deselect with -m 'not ngspice')")
    combined = PDK_ROOT / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        pytest.fail(f"PDK models not found at {combined}; this test needs them (deselect with -m 'not ngspice')")
    return PDK_ROOT
