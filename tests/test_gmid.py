import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gmid"

spec = importlib.util.spec_from_file_location("gmid", ROOT / "tools" / "gmid.py")
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)


def test_slope_factor_of_exponential():
    # One decade every 80 mV at 27 C
    columns = gmid.read_wrdata((CASES / "weak_inversion.txt").read_text(), ["i(vd1)"], "weak_inversion")
    current = [abs(i) for i in columns["i(vd1)"]]

    n = gmid.slope_factor(columns["scale"], current, 27.0)

    assert n == pytest.approx(0.08 / (gmid.thermal_voltage(27.0) * math.log(10)), rel=1e-6)
    assert n == pytest.approx(1.3432, abs=1e-4)


def test_summary_of_ekv_device():
    # EKV long-channel device swept by its source-referred charge q, where IC = q^2 + q
    n, vt, specific, temp = 1.4, 0.5, 1e-6, 27.0
    ut = gmid.thermal_voltage(temp)
    rows = []
    for k in range(-600, 201):
        q = 10 ** (k / 100)
        rows.append({
            "vgs_V": vt + n * ut * (2 * q + math.log(q) - 2),
            "id_A": specific * (q * q + q),
            "id_per_square_A": specific * (q * q + q),
            "gm_id_per_V": 1 / (n * ut * (q + 1)),
            "vth_V": vt,
        })

    figures = gmid.mos_summary(rows, temp)

    assert figures["n"] == pytest.approx(n, rel=1e-3)
    assert figures["gm_id_max"] == pytest.approx(1 / (n * ut), rel=1e-3)
    assert figures["vth"] == pytest.approx(vt, abs=1e-9)
    assert figures["i_spec"] == pytest.approx(specific, rel=1e-2)
    q20 = 1 / (20 * n * ut) - 1
    assert figures["targets"][20.0] == pytest.approx(specific * (q20 * q20 + q20), rel=1e-2)


def test_garbled_output_raises():
    names = ["i(vd1)", "@m.x1.msky130_fd_pr__nfet_01v8[gm]"]
    with pytest.raises(gmid.GmidError, match="line 4"):
        gmid.read_wrdata((CASES / "garbled.txt").read_text(), names, "garbled")

    with pytest.raises(gmid.GmidError, match=r"missing .*\[gds\]"):
        gmid.read_wrdata((CASES / "garbled.txt").read_text(), [*names, "@m.x1.msky130_fd_pr__nfet_01v8[gds]"], "garbled")
