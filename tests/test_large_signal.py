import shutil

import pytest

from conftest import CASES, parse_figures, run_module
from icentra.large_signal import Edge, step_response

WAVES = CASES / "large_signal"


def run_post(tmp_path, bench, log, waves):
    if log is not None:
        shutil.copy(WAVES / log, tmp_path / "run.log")
    for name, case in waves.items():
        shutil.copy(WAVES / case, tmp_path / name)
    return run_module("icentra.large_signal", bench, env={"SIGNOFF_DIR": str(tmp_path)})


def large_step(tmp_path, wave_10n="undershoot.txt", wave_1n="overshoot.txt", log="run_large_step.txt"):
    return run_post(tmp_path, "large_step", log,
                    {"large_step_10n.txt": wave_10n, "large_step_1n.txt": wave_1n})


# KNOWN RESPONSES

def test_large_step_settle_and_excursion(tmp_path):
    result = large_step(tmp_path)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)

    # Wrong way to 3.7 px at 110 us, then a ramp to 8 px at 130 us that enters the band at 129.535 us
    assert values["settle_10n_us"] == pytest.approx(29.0349, abs=0.01)
    assert values["excursion_10n_px"] == pytest.approx(0.3, abs=1e-4)
    assert values["start_10n_px"] == pytest.approx(4.0, abs=1e-4)
    assert values["final_10n_px"] == pytest.approx(8.0, abs=1e-4)

    # Past the target to 8.5 px at 120 us, back to 8 px at 140 us, inside the band from 136 us
    assert values["settle_1n_us"] == pytest.approx(35.5, abs=0.01)
    assert values["excursion_1n_px"] == pytest.approx(0.5, abs=1e-4)


def test_spot_hop_falling_step_overshoot(tmp_path):
    result = run_post(tmp_path, "spot_hop", "run_spot_hop.txt", {"spot_hop.txt": "falling.txt"})
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)

    # 9 px down to 7.6 px at 120 us, back to 8 px at 130 us, inside the band from 127.5 us
    assert values["settle_us"] == pytest.approx(27.0, abs=0.01)
    assert values["excursion_px"] == pytest.approx(0.4, abs=1e-4)
    assert values["start_px"] == pytest.approx(9.0, abs=1e-4)
    assert values["final_px"] == pytest.approx(8.0, abs=1e-4)


def test_step_inside_the_band_settles_at_once():
    times = [k * 1e-6 for k in range(401)]
    positions = [4.0 if k <= 100 else 4.05 for k in range(401)]
    response = step_response(times, positions, Edge(100e-6, 1e-6))
    assert response.settle_s == 0.0
    assert response.excursion_px == 0.0


# BROKEN RUNS

@pytest.mark.parametrize("wave, message", [
    ("garbled.txt", "line 125"),
    ("nan.txt", "not a finite number"),
    ("drifting.txt", "never settles"),
    ("moving_before.txt", "before the edge"),
])
def test_bad_wave_fails_without_figures(tmp_path, wave, message):
    result = large_step(tmp_path, wave_1n=wave)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_wave_fails(tmp_path):
    result = run_post(tmp_path, "large_step", "run_large_step.txt", {"large_step_10n.txt": "undershoot.txt"})
    assert result.returncode != 0
    assert "large_step_1n.txt does not exist" in result.stderr
    assert result.stdout == ""


def test_unfinished_run_fails(tmp_path):
    result = large_step(tmp_path, log="run_unfinished.txt")
    assert result.returncode != 0
    assert "no step_edge line for large_step_1n.txt" in result.stderr


def test_missing_run_log_fails(tmp_path):
    result = large_step(tmp_path, log=None)
    assert result.returncode != 0
    assert "run.log does not exist" in result.stderr


def test_unknown_bench_fails(tmp_path):
    result = run_post(tmp_path, "ramp", "run_spot_hop.txt", {"spot_hop.txt": "falling.txt"})
    assert result.returncode != 0
    assert "usage" in result.stderr
