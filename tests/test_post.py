import shutil

import pytest

from conftest import CASES, parse_figures, run_module

from icentra import post


def run_post(tmp_path, bench, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "run.log")
    return run_module("icentra.post", bench, env={"SIGNOFF_DIR": str(tmp_path)})


def test_scan_recovers_bow_at_first_pixel(tmp_path):
    result = run_post(tmp_path, "scan", "run_scan.txt")
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["worst_dev_px"] == pytest.approx(0.2, abs=2e-4)
    assert values["slope"] == pytest.approx(1.0, abs=1e-4)
    assert values["pos_1"] == pytest.approx(1.2, abs=2e-4)
    assert len([name for name in values if name.startswith("pos_")]) == 16


def test_straddle_recovers_bow_at_last_step(tmp_path):
    result = run_post(tmp_path, "straddle", "run_straddle.txt")
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["worst_dev_px"] == pytest.approx(0.25, abs=2e-4)
    assert values["pos_15"] == pytest.approx(15.75, abs=2e-4)


def test_two_spot_error_against_weighted_mean(tmp_path):
    result = run_post(tmp_path, "two_spot", "run_two_spot.txt")
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)
    assert values["worst_err_px"] == pytest.approx(0.3, abs=2e-4)
    assert values["mean_1"] == pytest.approx(5.0)
    assert values["mean_9"] == pytest.approx(8.5)


@pytest.mark.parametrize("case, message", [
    ("run_garbled_step.txt", "garbled step"),
    ("run_no_ends.txt", "no centroid_ends"),
    ("run_repeated_step.txt", "repeated"),
    ("run_missing_step.txt", "step 9 is missing"),
    ("run_two_steps.txt", "at least 3"),
    ("run_vc_out_of_range.txt", "vc=-1.20000e+00 is outside"),
    ("run_bad_pixel.txt", "pixel 17"),
])
@pytest.mark.parametrize("bench", ["scan", "two_spot"])
def test_bad_run_log_fails_without_figures(tmp_path, bench, case, message):
    result = run_post(tmp_path, bench, case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_run_log_fails(tmp_path):
    result = run_post(tmp_path, "scan", None)
    assert result.returncode != 0
    assert "run.log does not exist" in result.stderr
    assert result.stdout == ""


def test_unknown_bench_fails(tmp_path):
    result = run_post(tmp_path, "sweep", "run_scan.txt")
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_non_finite_figure_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def figures(folder, bench):
        return [("good_px", 0.1), ("bad_px", float("nan"))]

    status = post.run_post("icentra.test", {"case": None}, figures, (post.RunLogError,), ["case"])
    captured = capsys.readouterr()
    assert status == 1
    assert "bad_px is not a finite number" in captured.err
    assert "good_px" not in captured.out
