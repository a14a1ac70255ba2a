import importlib.util
import math
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from icentra import model_bench
from icentra.model_bench import BenchError, Case, read_table

INPUTS = CASES / "model_records"
TOOL = ROOT / "tools" / "model_records.py"


def load_tool():
    spec = importlib.util.spec_from_file_location("model_records", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


records = load_tool()


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(INPUTS / "run", folder)
    return folder


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


# -3 DB CROSSING

def test_single_pole_crossing():
    table = read_table(INPUTS / "single_pole_50k.txt", 1)
    assert records.bandwidth_khz(table, 50.0, "case") == pytest.approx(50.0, rel=2e-3)


def test_crossing_against_the_deck():
    table = read_table(INPUTS / "single_pole_50k.txt", 1)
    with pytest.raises(records.RecordError, match="deck's own meas"):
        records.bandwidth_khz(table, 51.0, "case")


def test_response_that_never_falls():
    table = read_table(INPUTS / "flat_response.txt", 1)
    with pytest.raises(records.RecordError, match="never falls"):
        records.bandwidth_khz(table, 50.0, "case")


def test_garbled_response():
    with pytest.raises(BenchError, match="garbled"):
        read_table(INPUTS / "garbled_response.txt", 1)


# SETTLING

def settle(name, steps=5):
    wave = read_table(INPUTS / name, 1)
    return records.settled_samples(wave[:, 0], wave[:, 1], steps)


def test_settled_steps_are_read_at_their_levels():
    assert settle("steps_settled.txt") == pytest.approx([0.30, 0.32, 0.36, 0.40, 0.35], abs=1e-7)


def test_creep_under_the_limit_passes():
    # 0.0014 px in the 30 us before the sample, against a limit of 0.002 px
    samples = settle("steps_creeping.txt")
    assert samples[2] == pytest.approx(0.36 + 2 * 0.0014 * 0.015, abs=1e-7)


def test_creep_over_the_limit_fails():
    # 0.0028 px in the 30 us before the sample of step 3
    with pytest.raises(records.RecordError, match="step 3.*not settled"):
        settle("steps_drifting.txt")


def test_run_cut_short_fails():
    with pytest.raises(records.RecordError, match="step 4"):
        settle("steps_short.txt")


# OPERATING POINT

def test_uniform_offset_is_read_at_out():
    # out sits 1.5 mV (0.1 px) above vc in the stand-in log
    text = (INPUTS / "uniform_stdout.txt").read_text()
    assert records.uniform_offset(text, "case") == pytest.approx(0.1554129, abs=1e-6)


@pytest.mark.parametrize("name", ["uniform_nan.txt", "uniform_unfinished.txt"])
def test_uniform_offset_bad_print(name):
    with pytest.raises(BenchError):
        records.uniform_offset((INPUTS / name).read_text(), name)


# DECKS

def test_light_steps_hold_each_case_for_one_step():
    lines = records.light_steps([Case(4, 8, 1 / 9), Case(8, 1, 1.0)])
    assert "iph4 ph4 0 pwl(0u 9e-08 149u 9e-08 150u 0 299u 0)" in lines
    assert "iph8 ph8 0 pwl(0u 0 149u 0 150u 9e-08 299u 9e-08)" in lines
    assert "iph12 ph12 0 pwl(0u 1e-08 149u 1e-08 150u 0 299u 0)" in lines
    assert "iph1 ph1 0 dc 0" in lines
    assert sum(line.startswith("cph") for line in lines) == 16


def test_model_uniform_deck(run_folder):
    corner = records.Corner("tt", run_folder / "tt", 1.8)
    deck = records.model_uniform_deck((ROOT / "benches/uniform.sp").read_text(), corner, 10e-9, 5)
    lines = deck.splitlines()
    assert lines[lines.index(".control") + 1] == f"pre_osdi {(run_folder / 'tt/icentra.osdi').resolve()}"
    assert ".param iph=1e-08 code=5 spot=0 vb_first_v=0.25 vb_last_v=0.475" in lines
    assert ".param vdd=1.8" in lines
    assert not any(line.startswith(("let vdiode", "print vdiode", ".include cells/")) for line in lines)


def test_deck_without_its_code_line_fails(run_folder):
    corner = records.Corner("tt", run_folder / "tt", 1.8)
    template = (ROOT / "benches/uniform.sp").read_text().replace(".param iph=10n code=16", ".param iph=10n")
    with pytest.raises(records.RecordError, match="exactly one is needed"):
        records.model_uniform_deck(template, corner, 10e-9, 5)


def test_bandwidth_deck_writes_its_table(run_folder):
    corner = records.Corner("tt", run_folder / "tt", 1.8)
    deck = records.transistor_bandwidth_deck((ROOT / "benches/bandwidth.sp").read_text(), corner, 2.2, "bw.txt")
    lines = deck.splitlines()
    assert ".param idc=2.2e-09 iac=5.87931e-10" in lines
    assert lines[lines.index(".endc") - 1] == "wrdata bw.txt mag"


# WINDOW

def test_window_points_of_an_eleven_pixel_window():
    points = records.window_points((11,))
    assert [(point.stray, point.on) for point in points] == [
        (None, True), (1, True), (2, True), (14, True), (15, True), (16, True),
        (None, False), (1, False), (2, False), (14, False), (15, False), (16, False)]
    assert list(points[0].pixels) == list(range(3, 14))
    assert points[1].shut == {1, 2, 14, 15, 16}
    assert points[7].shut == set()
    assert points[1].lit == {8: 50e-9, 1: 90e-9}


def test_window_rows_against_the_spot_alone():
    # Stand-in log: the spot alone at 8 px, a shut stray moving it 0.01 px towards itself, an
    # enabled stray giving the weighted mean of 50 nA at pixel 8 and 90 nA at its own pixel.
    points = records.window_points((11,))
    rows = records.window_rows(points, (INPUTS / "window_stdout.txt").read_text(), "case")
    shifts = {(point.stray, point.on): at - alone for point, alone, at in rows}
    assert len(rows) == 10
    assert all(alone == pytest.approx(8.0, abs=1e-6) for _, alone, _ in rows)
    for stray in (1, 2, 14, 15, 16):
        assert shifts[(stray, True)] == pytest.approx(0.01 if stray > 8 else -0.01, abs=1e-4)
        assert shifts[(stray, False)] == pytest.approx((50 * 8 + 90 * stray) / 140 - 8, abs=1e-4)


@pytest.mark.parametrize("name, message", [("window_unfinished.txt", "0 'case_9 = ...' lines"),
                                           ("window_nan.txt", "not a finite number")])
def test_window_rows_from_a_bad_log(name, message):
    with pytest.raises(BenchError, match=message):
        records.window_rows(records.window_points((11,)), (INPUTS / name).read_text(), name)


def test_window_line():
    point = records.WindowPoint(5, 14, True)
    assert records.window_lines("tt", [(point, 8.0012, 8.0021)]) == ["tt,5,6,10,8,14,on,8.0012,8.0021,0.0009"]


# RUN FOLDER

def test_run_folder(run_folder):
    (corner,) = records.find_corners(run_folder)
    assert (corner.name, corner.vdd) == ("tt", 1.8)
    assert records.netlist_kind(corner.netlist.read_text()) == "extracted"
    assert records.netlist_kind("* The cells of bench model\n* core\n.subckt core a b\n") == "schematic"


def test_header_without_vdd_fails(run_folder):
    header = run_folder / "tt/header.spice"
    header.write_text(header.read_text().replace(".param vdd=1.8", ""))
    with pytest.raises(records.RecordError, match="'.param vdd=' lines"):
        records.find_corners(run_folder)


@pytest.mark.parametrize("name", ["model_cell.spice", "icentra.osdi", "header.spice", "cells.spice"])
def test_missing_run_file_fails(run_folder, name):
    (run_folder / "tt" / name).unlink()
    with pytest.raises(records.RecordError, match=name):
        records.find_corners(run_folder)


def test_run_without_ss_cold_fails(run_folder, tmp_path):
    completed = run_tool("--run", run_folder, "--out", tmp_path / "out", "--work", tmp_path / "work")
    assert completed.returncode == 1
    assert "has no ss_cold folder" in completed.stderr
    assert not (tmp_path / "out").exists()


def test_run_without_tt_fails(run_folder, tmp_path):
    (run_folder / "tt").rename(run_folder / "ss_cold")
    completed = run_tool("--run", run_folder, "--out", tmp_path / "out", "--work", tmp_path / "work")
    assert completed.returncode == 1
    assert "has no tt folder" in completed.stderr
    assert not (tmp_path / "out").exists()


def test_missing_run_folder_fails(tmp_path):
    completed = run_tool("--run", tmp_path / "absent", "--out", tmp_path / "out", "--work", tmp_path / "work")
    assert completed.returncode == 1
    assert "does not exist" in completed.stderr


# RECORDS

def test_two_spot_line():
    rows = [(Case(4, 8, 1 / 9), 4.94176, 4.8)]
    assert records.two_spot_lines("tt", rows, "extracted") == ["tt,4,8,0.1111,90,10,4.9418,4.8,0.1418,extracted"]


def test_separation_rows_set_the_model_beside_the_transistors():
    cases = [Case(1, 15, 1 / 9), Case(8, 1, 1 / 9)]
    results = {("two_spot", "model", "ss_cold"): [(case, 5.0 + case.separation, 0.0) for case in cases]
               + [(Case(2, 1, 1 / 9), 2.0, 0.0)]}
    results.update({("two_spot", "wide", ratio): [] for ratio in records.WIDE_RATIOS})
    results[("two_spot", "wide", 1 / 9)] = [(Case(1, 15, 1 / 9), 2.5, 2.5), (Case(8, 1, 1 / 9), 8.2, 8.1)]
    rows = records.separation_rows(results)
    assert [(case.separation, model, drawn) for case, _, model, drawn in rows] == [(1, 6.0, 8.2), (15, 20.0, 2.5)]
    assert records.separation_lines(rows[:1], "drawn") == [
        "ss_cold,8,1,0.1111,90,10,8.1,6.0000,8.2000,-2.1,0.1,drawn"]


def test_separation_missing_from_the_model_fails():
    results = {("two_spot", "model", "ss_cold"): []}
    results.update({("two_spot", "wide", ratio): [] for ratio in records.WIDE_RATIOS})
    results[("two_spot", "wide", 1.0)] = [(Case(4, 8, 1.0), 8.0, 8.0)]
    with pytest.raises(records.RecordError, match="has no Case"):
        records.separation_rows(results)


def test_wide_cases_light_one_pixel_from_dark_a_step():
    cases = [Case((1 + 16 - separation) // 2, separation, 1.0) for separation in records.WIDE_SEPARATIONS]
    assert [case.separation for case in cases] == list(range(15, 0, -1))
    for before, after in zip(cases, cases[1:]):
        assert len(set(after.currents) - set(before.currents)) <= 1


def test_code_step():
    assert records.least_squares_step({0: 0.8, 8: 0.4, 16: 0.0, 31: -0.75}) == pytest.approx(-0.05)


# NGSPICE

@pytest.mark.ngspice
def test_stand_in_run_fails_without_records(run_folder, tmp_path, ngspice_kit):
    completed = run_tool("--run", run_folder, "--out", tmp_path / "out", "--work", tmp_path / "work")
    assert completed.returncode == 1
    assert completed.stderr.startswith("model_records: ")
    assert not (tmp_path / "out").exists()


@pytest.mark.ngspice
def test_compiled_model_on_the_benches(run_folder, tmp_path, ngspice_kit):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH; this test needs it")
    folder = run_folder / "tt"
    model_bench.compile_model(ROOT, folder)
    corner = records.Corner("tt", folder, 1.8)
    f3db = records.bandwidth(corner, tmp_path, 11.6, False)
    assert math.isfinite(f3db) and 5 < f3db < 500
    offsets = [records.trim_offset(corner, tmp_path, code, False) for code in (0, 16, 31)]
    assert offsets[0] > offsets[1] > offsets[2]


@pytest.mark.ngspice
def test_compiled_model_rejects_a_stray_outside_its_window(run_folder, tmp_path, ngspice_kit):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH; this test needs it")
    folder = run_folder / "tt"
    model_bench.compile_model(ROOT, folder)
    rows = records.model_window(records.Corner("tt", folder, 1.8), tmp_path)
    assert len(rows) == 2 * sum(16 - width for width in records.WINDOW_WIDTHS)
    assert max(abs(at - alone) for point, alone, at in rows if point.on) < 1e-3
    assert min(abs(at - alone) for point, alone, at in rows if not point.on) > 1
