import os
import shutil
import stat

import pytest

from conftest import CASES, PDK_ROOT, ROOT, run_module
from icentra import trim_bench
from icentra.trim_bench import (PROBE, BenchError, kit_header, mismatch_enabled, parse_ngspice_log,
                                render_deck, typical_header, without_mismatch)

STANDIN = CASES / "standin" / "cells"


def corner_header():
    text = (CASES / "header_ss_cold.spice").read_text()
    return text.replace("/opt/pdk/", f"{PDK_ROOT}/")


@pytest.fixture
def project(tmp_path):
    """A project tree with the real deck and the stand-in cells."""
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "uniform.sp", root / "benches")
    shutil.copy(ROOT / "benches" / "centroid_wires.spice", root / "benches")
    shutil.copytree(STANDIN, root / "cells")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join((STANDIN / f"{cell}.spice").read_text() for cell in trim_bench.SCHEMATIC_CELLS))
    header = tmp_path / "header.spice"
    header.write_text(corner_header())
    env = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_SEED": "2", "SIGNOFF_CORNER": "ss_cold"}
    return root, env


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


# HEADERS

def test_typical_header_keeps_seed_and_switches():
    text = typical_header(corner_header())
    for name in ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
                 "corners/tt.spice", "corners/tt/specialized_cells.spice",
                 "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"):
        assert name in text
    for gone in ("_ss.spice", "corners/ss", "res_high", "cap_high", ".temp 0", "vdd=1.71"):
        assert gone not in text
    lines = text.splitlines()
    assert ".temp 27" in lines and ".param vdd=1.8" in lines
    assert ".option seed=2" in lines and ".param MC_MM_SWITCH=1" in lines
    assert len(lines) == len(corner_header().splitlines())


@pytest.mark.parametrize("line", [".temp 0", "parameters_fet_ss", "res_high__cap_high__lin", ".param vdd=1.71"])
def test_typical_header_fails_on_missing_line(line):
    text = "\n".join(row for row in corner_header().splitlines() if line not in row)
    with pytest.raises(BenchError, match="header has no line"):
        typical_header(text)


def test_mismatch_switch():
    assert mismatch_enabled(corner_header())
    off = without_mismatch(corner_header())
    assert ".param MC_MM_SWITCH=0" in off.splitlines()
    assert not mismatch_enabled(off)
    with pytest.raises(BenchError, match="MC_MM_SWITCH"):
        mismatch_enabled(corner_header().replace(".param MC_MM_SWITCH=1", ""))


def test_kit_header_needs_the_pdk(tmp_path):
    with pytest.raises(BenchError, match="PDK model files not found"):
        kit_header(tmp_path / "nokit", 7)


# DECK

def test_render_deck_substitutes_every_marker(tmp_path):
    template = (ROOT / "benches" / "uniform.sp").read_text()
    deck = render_deck(template, tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1e-9, 7)
    lines = deck.splitlines()
    assert ".param iph=1e-09 code=7 spot=0 vb_first_v=0.25 vb_last_v=0.475" in lines
    assert f'.include "{(tmp_path / "h.spice").resolve()}"' in lines
    assert f'.include "{(tmp_path / "cells/centroid.spice").resolve()}"' in lines
    assert f"let vdiode = {PROBE}" in lines
    assert "print out" in lines and "print vc" in lines
    assert "set num_threads=1" in lines
    statements = [line for line in lines[1:] if line and not line.startswith("*")]
    assert statements[0] == f'.include "{(tmp_path / "h.spice").resolve()}"'
    assert statements[1] == f'.include "{(tmp_path / "n.spice").resolve()}"'


def test_render_deck_fails_on_missing_marker(tmp_path):
    template = (ROOT / "benches" / "uniform.sp").read_text().replace(".param iph=10n code=16", ".param")
    with pytest.raises(BenchError, match="param"):
        render_deck(template, tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1e-9, 7)


# NGSPICE LOGS

def test_log_known_offset():
    point = parse_ngspice_log((CASES / "ngspice_uniform.txt").read_text(), "case")
    assert point.offset_px == pytest.approx(0.35)
    assert point.offset_vc_px == pytest.approx(0.25)
    assert point.vdiode == pytest.approx(6.358252804938e-01)


@pytest.mark.parametrize("case, message", [
    ("ngspice_no_vc.txt", "no 'vc = ...' line"),
    ("ngspice_vc_nan.txt", "vc = nan is not a finite number"),
    ("ngspice_no_out.txt", "no 'out = ...' line"),
    ("ngspice_op_failed.txt", "simulation(s) aborted"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(BenchError) as error:
        parse_ngspice_log((CASES / case).read_text(), case)
    assert message in str(error.value)


# COMMAND

def test_missing_netlist_fails(project, tmp_path):
    root, env = project
    env["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    result = run_module("icentra.trim_bench", cwd=root, env=env)
    assert result.returncode != 0
    assert "netlist file" in result.stderr and "does not exist" in result.stderr
    assert result.stdout == ""


def test_missing_environment_fails(project):
    root, env = project
    result = run_module("icentra.trim_bench", cwd=root, env={**env, "SIGNOFF_HEADER": ""})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


@pytest.mark.parametrize("case, status, message", [
    ("ngspice_no_vc.txt", 0, "no 'vc = ...' line"),
    ("ngspice_uniform.txt", 1, "ngspice exited with status 1"),
])
def test_simulator_failure_stops_before_any_figure(project, tmp_path, case, status, message):
    root, env = project
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f"#!/bin/sh\ncat '{CASES / case}'\nexit {status}\n")
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IXUSR)
    env["PATH"] = f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}"
    result = run_module("icentra.trim_bench", cwd=root, env=env)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


# NGSPICE RUNS ON THE STAND-IN CELLS

@pytest.mark.ngspice
def test_corner_run_on_standin(project, ngspice_kit):
    root, env = project
    result = run_module("icentra.trim_bench", cwd=root, env=env)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert 0 <= values["code"][0] <= 31
    assert abs(values["residual_px"][0]) <= 0.025
    assert abs(values["untrimmed_px"][0]) > 0.1
    # The stand-in buffer adds 0.1 px at out to whatever vc reads.
    assert values["untrimmed_px"][0] == pytest.approx(values["untrimmed_vc_px"][0] + 0.1, abs=1e-3)
    assert len(values["held_px"]) == 3
    assert len(values["centred_px"]) == 1
    assert values["mismatch_shift_typical_mv"][0] != 0
    # The input diode's voltage follows its threshold draw exactly but for its own DIBL, which
    # differs a little between the corners (0.02 % here).
    assert values["mismatch_shift_corner_mv"][0] == pytest.approx(values["mismatch_shift_typical_mv"][0], rel=1e-3)


@pytest.mark.ngspice
def test_known_offset_without_mismatch(project, ngspice_kit):
    root, env = project
    header = env["SIGNOFF_HEADER"]
    with open(header) as file:
        text = file.read()
    with open(header, "w") as file:
        file.write(without_mismatch(text))
    result = run_module("icentra.trim_bench", cwd=root, env=env)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # The stand-in core carries 3 mV (0.2 px) of offset, its buffer 1.5 mV (0.1 px) more, and its
    # DAC 0.05 px a code. The code is searched at out, so it takes back both.
    assert values["untrimmed_px"] == [pytest.approx(0.3, abs=1e-4)]
    assert values["untrimmed_vc_px"] == [pytest.approx(0.2, abs=1e-4)]
    assert values["code"] == [22]
    assert values["residual_px"] == [pytest.approx(0.0, abs=1e-4)]
    assert values["held_px"] == [pytest.approx(0.0, abs=1e-3)] * 3
    # Two pixels alone see the same 3 mV, so the stand-in's centred spot reads the trimmed code's residual.
    assert values["centred_px"] == [pytest.approx(0.0, abs=1e-3)]
    assert values["mismatch_shift_typical_mv"] == values["mismatch_shift_corner_mv"] == [0.0]


@pytest.mark.ngspice
def test_garbled_netlist_fails(project, ngspice_kit):
    root, env = project
    env["SIGNOFF_NETLIST"] = str(CASES / "netlist_garbled.spice")
    result = run_module("icentra.trim_bench", cwd=root, env=env)
    assert result.returncode != 0
    assert "typical_code16.log" in result.stderr
    assert result.stdout == ""


@pytest.mark.ngspice
def test_standalone_seed_writes_trim_file(project, ngspice_kit):
    root, _ = project
    result = run_module("icentra.trim_bench", "--seed", "3", "--corner", "tt", cwd=root)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    trim_file = root / "build" / "trim" / "seed3" / "trim.txt"
    lines = trim_file.read_text().splitlines()
    assert lines[0].startswith("# Generated by")
    assert f"code = {int(values['code'][0])}" in lines
    assert any(line.startswith("residual_px = ") for line in lines)
    assert ".option seed=3" in (root / "build" / "trim" / "seed3" / "header.spice").read_text()


# MISMATCH DRAW

def point(vdiode):
    return trim_bench.Point(vc=0.3625, out=0.3625, vb_first=0.25, vb_last=0.475, vdiode=vdiode)


def test_one_draw_within_the_solver_tolerance():
    assert trim_bench._same_draw([point(0.635825), point(0.635830)], "typical") == 0.635825


@pytest.mark.parametrize("other", [0.635925, 0.635725])
def test_another_draw_fails(other):
    with pytest.raises(BenchError, match="not repeatable"):
        trim_bench._same_draw([point(0.635825), point(other)], "corner")
