import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, run_module
from icentra import model_bench
from icentra.extract import position
from icentra.geometry import VB_FIRST_V, VB_LAST_V
from icentra.model_fit import (FitError, SplitFit, SplitSweep, crossing_down, drive_current, fit_buffer, fit_dac_unit,
                               fit_power_law, fit_split, fit_summer, fit_tia, LINE_LOAD_F, TAIL_REF_A)

TAP_MID = 0.3625
TAPS = [0.25 + 0.015 * k for k in range(16)]
CURRENTS = (4e-9, 40e-9, 360e-9)
SWEEP = np.linspace(-0.225, 0.225, 31)   # 15 px either side of the tap, one pixel a step


def known_split() -> SplitFit:
    s = np.zeros((6, 5))
    s[0, :3] = [0.002, 0.0005, -0.0001]
    s[1, :3] = [-8.9, 1.0, -0.05]
    s[2, :3] = [0.01, 0.002, 0.0]
    s[3, :3] = [-95.0, 22.0, 1.5]
    s[5, :3] = [990.0, -350.0, 30.0]
    t = np.array([-0.02, 0.1, 0.0, 0.0, 0.0, 0.0])
    return SplitFit(s, t, np.array([0.9988, 0.002, -0.0009]), 0, 0, 0.225, TAP_MID, 0.0)


def synthetic_sweeps(fit: SplitFit, currents=CURRENTS, taps=TAPS) -> list[SplitSweep]:
    sweeps = []
    for current in currents:
        lt = math.log(current / TAIL_REF_A)
        share = fit.q[0] + fit.q[1] * lt + fit.q[2] * lt ** 2
        for pixel, tap in enumerate(taps, start=1):
            vc = tap + SWEEP
            balance = fit.balance(vc - tap, lt, tap - TAP_MID)
            ib = current * share * (1 + balance) / 2
            ia = current * share * (1 - balance) / 2
            sweeps.append(SplitSweep(pixel, tap, current, vc, ia, ib))
    return sweeps


# PAIR SPLIT

def test_split_fit_recovers_known_coefficients():
    known = known_split()
    fit = fit_split(synthetic_sweeps(known), TAP_MID)

    assert np.allclose(fit.s[:, :3], known.s[:, :3], rtol=1e-4, atol=1e-6)
    assert np.allclose(fit.t, known.t, rtol=1e-4, atol=1e-6)
    assert np.allclose(fit.q, known.q, atol=1e-9)
    assert fit.worst_residual < 1e-9
    assert fit.slope_per_v() == pytest.approx(8.9, rel=1e-6)


def test_split_fit_sees_a_halved_slope():
    known = known_split()
    halved = SplitFit(known.s / 2, known.t / 2, known.q, 0, 0, 0.225, TAP_MID, 0.0)
    fit = fit_split(synthetic_sweeps(halved), TAP_MID)
    assert fit.slope_per_v() == pytest.approx(4.45, rel=1e-5)


def test_split_fit_needs_three_tail_currents():
    with pytest.raises(FitError, match="3 are needed"):
        fit_split(synthetic_sweeps(known_split(), currents=CURRENTS[:2]), TAP_MID)


def test_split_fit_needs_more_than_one_tap():
    with pytest.raises(FitError, match="one tap"):
        fit_split(synthetic_sweeps(known_split(), taps=TAPS[:1]), TAP_MID)


def test_split_fit_refuses_a_lost_tail():
    sweeps = synthetic_sweeps(known_split())
    broken = sweeps[5]
    sweeps[5] = SplitSweep(broken.pixel, broken.tap, broken.itail, broken.vc, broken.ia * 0.2, broken.ib * 0.2)
    with pytest.raises(FitError, match="loses over half"):
        fit_split(sweeps, TAP_MID)


def test_split_fit_refuses_nan():
    sweeps = synthetic_sweeps(known_split())
    broken = sweeps[0]
    ia = broken.ia.copy()
    ia[3] = float("nan")
    sweeps[0] = SplitSweep(broken.pixel, broken.tap, broken.itail, broken.vc, ia, broken.ib)
    with pytest.raises(FitError, match="not finite"):
        fit_split(sweeps, TAP_MID)


def test_split_fit_refuses_a_split_that_turns_back():
    known = known_split()
    s = known.s.copy()
    s[5, 0] = 4000.0                      # u turns back near 0.17 V from the tap, inside the sweep
    bent = SplitFit(s, known.t, known.q, 0, 0, 0.225, TAP_MID, 0.0)
    with pytest.raises(FitError, match="turns back"):
        fit_split(synthetic_sweeps(bent), TAP_MID)


def test_split_is_monotonic_outside_the_fitted_sweep():
    fit = known_split()
    x = np.linspace(-2.0, 2.0, 401)
    balance = fit.balance(x, 0.0, 0.0)
    assert np.all(np.diff(balance) <= 0)


# TIA, SUMMER, DAC AND POLES

def test_tia_fit_recovers_copy_ratio_and_pole():
    iph = np.array([1e-9, 3e-9, 10e-9, 30e-9, 100e-9])
    lp = np.log(iph / 10e-9)
    itail = iph * 3.9 * (1 + 0.01 * lp - 0.002 * lp ** 2)
    pole = 210e3 * np.exp(0.87 * lp - 0.05 * lp ** 2)
    fit = fit_tia(iph, itail, pole, 1.19)
    assert fit.copy_ratio == pytest.approx(3.9, rel=1e-9)
    assert fit.m[1:] == pytest.approx([0.01, -0.002], abs=1e-9)
    assert fit.fp == pytest.approx([210e3, 0.87, -0.05], rel=1e-9)


def test_tia_fit_needs_three_points():
    with pytest.raises(FitError, match="at least 3"):
        fit_tia([1e-9, 10e-9], [4e-9, 40e-9], [2e4, 2e5], 1.2)


def test_summer_fit_recovers_ratio_and_offset():
    vc = np.repeat([0.22, 0.34, 0.46, 0.52], 20)
    i_in = np.tile(np.logspace(-8.5, -5.5, 20), 4)
    x = vc - TAP_MID
    level = np.log(i_in / 40e-9)
    ratio = 0.99 + 0.08 * x - 0.002 * level + 0.01 * x * level + 0.0003 * level ** 2
    fit = fit_summer(vc, i_in, ratio * i_in + 2e-11, TAP_MID)
    assert fit.r == pytest.approx([0.99, 0.08, -0.002, 0.01, 0.0003], abs=1e-8)
    assert fit.i_offset == pytest.approx(2e-11, abs=1e-14)
    assert fit.ratio(TAP_MID, 40e-9, TAP_MID) == pytest.approx(0.99, rel=1e-8)


def test_dac_unit_fit():
    i3 = np.logspace(-9, -6, 12)
    unit = i3 * (0.014 - 0.0008 * np.log(i3 / 40e-9))
    assert fit_dac_unit(i3, unit) == pytest.approx([0.014, -0.0008], abs=1e-10)


def test_power_law_fit():
    current = np.array([20e-9, 60e-9, 180e-9])
    assert fit_power_law(current, 2e5 * (current / 100e-9) ** 0.9, 100e-9) == pytest.approx([2e5, 0.9], rel=1e-9)


def test_crossing_of_a_first_order_pole():
    frequency = np.logspace(2, 8, 121)
    magnitude = 4 / np.sqrt(1 + (frequency / 207e3) ** 2)
    assert crossing_down(frequency, magnitude, 4 / math.sqrt(2)) == pytest.approx(207e3, rel=0.01)


def test_crossing_never_reached_fails():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(FitError, match="never falls"):
        crossing_down(frequency, np.ones_like(frequency), 0.5)


# OUTPUT BUFFER

def buffer_data(offset=0.2e-3, gain=0.985, r_out=11e3, r_pass=2e3, pole=1.4e6, current=12e-6, step=0.225,
                curve=0.03):
    vin = np.linspace(0.25, 0.475, 16)
    vout = vin + offset + (gain - 1) * (vin - TAP_MID) + curve * (vin - TAP_MID) ** 2
    load_a = np.linspace(-1e-6, 1e-6, 5)
    load_v = TAP_MID + offset + r_out * load_a
    load_drive_v = TAP_MID + offset + (r_out - r_pass) * load_a
    frequency = np.logspace(3, 9, 121)
    magnitude = gain / np.sqrt(1 + (frequency / pole) ** 2)
    c_total = 1 / (2 * math.pi * r_out * pole)
    low, high = 0.0, step / r_out
    for _ in range(100):
        line = (low + high) / 2
        if line < current * math.tanh((step - line * r_pass) / (current * (r_out - r_pass))):
            low = line
        else:
            high = line
    rate = low / c_total
    return vin, vout, TAP_MID, load_a, load_v, load_drive_v, frequency, magnitude, step, rate, -rate


def test_buffer_fit_recovers_its_figures():
    fit = fit_buffer(*buffer_data())
    assert fit.offset == pytest.approx(0.2e-3, abs=1e-9)
    assert fit.gain == pytest.approx(0.985, rel=1e-9)
    assert fit.curve == pytest.approx(0.03, rel=1e-6)
    assert fit.worst_residual < 1e-12
    assert fit.r_out == pytest.approx(11e3, rel=1e-9)
    assert fit.r_pass == pytest.approx(2e3, rel=1e-9)
    assert fit.pole == pytest.approx(1.4e6, rel=0.01)
    c_total = 1 / (2 * math.pi * fit.r_out * fit.pole)
    assert fit.slew * c_total == pytest.approx(12e-6, rel=0.01)
    assert set(fit.values()) == {"buf_offset", "buf_gain", "buf_curve", "buf_r_out", "r_pass", "buf_pole", "buf_slew"}


def test_drive_current_inverts_the_tanh_stage():
    rate = 16e-6 * math.tanh(0.225 / (16e-6 * 7.4e3))
    assert drive_current(rate, 0.225, 7.4e3) == pytest.approx(16e-6, rel=1e-9)


def test_buffer_that_never_slews_fails():
    data = list(buffer_data())
    data[9], data[10] = 1e9, -1e9
    with pytest.raises(FitError, match="no slew limit"):
        fit_buffer(*data)


def test_buffer_pole_above_the_line_fails():
    # 11 kohm into 10 pF alone puts the pole at 1.447 MHz, and 5 % above it the fit holds
    fit_buffer(*buffer_data(pole=1.5e6))
    with pytest.raises(FitError, match="less than the line's 10 pF"):
        fit_buffer(*buffer_data(pole=1.55e6))


@pytest.mark.parametrize("r_pass", [-100.0, 12e3])
def test_buffer_pass_switch_outside_the_output_resistance_fails(r_pass):
    with pytest.raises(FitError, match="pass switch of"):
        fit_buffer(*buffer_data(r_pass=r_pass))


def test_buffer_deck_drives_the_cell_from_its_bias_branch(tmp_path):
    deck = model_bench.buffer_deck(tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    (bias,) = [line.split() for line in deck if line.startswith("xbias ")]
    (buffer,) = [line.split() for line in deck if line.startswith("xbuf ")]
    assert bias[1:-1] == ["ibias", "vref", "nbias", "ncas", "pbuf", "vdd", "0"]
    assert buffer[1:-1] == ["in", "out", "oe", "pbuf", "vdd", "0"]
    assert len(buffer) - 2 == len(subckt_ports(ROOT / "cells/buffer.spice", "buffer"))
    assert len(bias) - 2 == len(subckt_ports(ROOT / "cells/bias.spice", "bias"))
    assert f"cline out 0 {LINE_LOAD_F:g}" in deck
    for table in ("buffer_dc.txt", "buffer_ac.txt", "buffer_step.txt"):
        assert any(line.startswith(f"wrdata {table} ") for line in deck)
    assert "wrdata buffer_load.txt v(out) v(xbuf.drv)" in deck


def test_bench_refuses_a_netlist_without_the_buffer(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in ("core", "tia", "bias", "trim_dac")))
    with pytest.raises(model_bench.BenchError, match="no .subckt buffer"):
        model_bench.run_bench(ROOT, tmp_path / "run", header, netlist, 1.8)


# BENCH INPUTS

def test_missing_block_run_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="was not written"):
        model_bench.read_table(tmp_path / "pair_3_1.txt", 2)


def test_garbled_block_run_fails(tmp_path):
    path = tmp_path / "pair_3_1.txt"
    path.write_text(" 1.0e-01 -2.0e-09 1.0e-01 -3.0e-09\n 1.05e-01 -2.1e-09 garbage -3.1e-09\n")
    with pytest.raises(model_bench.BenchError, match="garbled"):
        model_bench.read_table(path, 2)


def test_short_block_run_fails(tmp_path):
    path = tmp_path / "summer_0.txt"
    path.write_text(" 1.0e-01 -2.0e-09 1.0e-01 -3.0e-09\n")
    with pytest.raises(model_bench.BenchError, match="1 rows, 71 expected"):
        model_bench.read_table(path, 2, 71)


def test_printed_figure_must_be_a_number():
    with pytest.raises(model_bench.BenchError, match="not a finite number"):
        model_bench.printed("c_vc = nan\n", "c_vc", "capacitance.log")
    with pytest.raises(model_bench.BenchError, match="0 'c_vc = ...' lines"):
        model_bench.printed("c_vcx = 1e-12\n", "c_vc", "capacitance.log")


def test_bench_refuses_a_netlist_without_the_core(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt tia ph tail en vref nbias ncas vdd vss\n.ends tia\n")
    with pytest.raises(model_bench.BenchError, match="no .subckt core"):
        model_bench.run_bench(ROOT, tmp_path / "run", header, netlist, 1.8)


def test_bench_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    with pytest.raises(model_bench.BenchError, match="netlist file"):
        model_bench.run_bench(ROOT, tmp_path / "run", header, tmp_path / "absent.spice", 1.8)


def test_copy_bench_refuses_a_netlist_without_the_core(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt tia ph tail en vref nbias ncas vdd vss\n.ends tia\n"
                       ".subckt bias ibias vref nbias ncas vdd vss\n.ends bias\n")
    with pytest.raises(model_bench.BenchError, match="no .subckt core"):
        model_bench.copy_bench(ROOT, tmp_path / "run", header, netlist, 1.8)


def test_tail_deck_holds_the_fitted_pixel_on_its_tap(tmp_path):
    deck = model_bench.tail_deck(tmp_path / "header.spice", tmp_path / "netlist.spice",
                                 [0.5 + 0.01 * j for j in range(len(model_bench.TAIL_CURRENTS_A))])
    pixel = model_bench.DEFAULT_FIT_PIXEL
    assert f"vvc vc 0 dc {model_bench.tap_voltage(pixel):.4f} ac 0" in deck
    for j, current in enumerate(model_bench.TAIL_CURRENTS_A):
        assert f"alter it{pixel} dc={current:g}" in deck
        assert f'echo "tail_v_{j} = $&vt"' in deck
    assert deck.count("\nop\n") == len(model_bench.TAIL_CURRENTS_A)


def test_bench_takes_only_the_copy_mode():
    completed = run_module("icentra.model_bench", "whole")
    assert completed.returncode == 2
    assert "usage" in completed.stderr


def test_bench_outside_signoff_fails():
    completed = run_module("icentra.model_bench", env={"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "",
                                                        "SIGNOFF_NETLIST": "", "SIGNOFF_VDD": ""})
    assert completed.returncode == 1
    assert "SIGNOFF_DIR is not set" in completed.stderr


# DECKS

def subckt_ports(path: Path, name: str) -> list[str]:
    lines = [line.split() for line in path.read_text().splitlines()]
    (ports,) = [line[2:] for line in lines if line[:2] == [".subckt", name]]
    return ports


def test_model_cell_takes_the_channel_ports():
    cell = model_bench.model_cell("")
    (ports,) = [line.split()[2:] for line in cell.splitlines() if line.startswith(".subckt centroid ")]
    assert ports == subckt_ports(ROOT / "cells/centroid.spice", "centroid")
    assert ports[18:21] == ["vc", "out", "oe"]
    assert [f"en{k}" for k in range(1, 17)] == ports[26:42]


def test_tia_fixture_enables_its_pixel(tmp_path):
    deck = model_bench.tia_deck(tmp_path / "header.spice", tmp_path / "cells.spice", [1.4] * 5).splitlines()
    (instance,) = [line.split() for line in deck if line.startswith("xtia ")]
    assert instance[1:-1] == ["ph", "tail", "en", "vref", "nbias", "ncas", "vdd", "0"]
    assert len(instance) - 2 == len(subckt_ports(ROOT / "cells/tia.spice", "tia"))
    assert "ren en vdd 1k" in deck
    (bias,) = [line.split() for line in deck if line.startswith("xbias ")]
    assert len(bias) - 2 == len(subckt_ports(ROOT / "cells/bias.spice", "bias"))


def test_points_deck_shuts_pixels_for_one_point_only(tmp_path):
    points = [({8: 50e-9, 3: 90e-9}, frozenset({1, 2, 3})), ({8: 50e-9}, frozenset())]
    lines = model_bench.model_points_deck("t", 1.8, tmp_path / "cell.spice", tmp_path / "m.osdi", points).splitlines()
    first, second = [n for n, line in enumerate(lines) if line == "op"]
    assert lines[first - 3:first] == ["alter rshut1 r=1", "alter rshut2 r=1", "alter rshut3 r=1"]
    assert {"alter rshut1 r=1g", "alter rshut2 r=1g", "alter rshut3 r=1g"} <= set(lines[first:second])
    assert not any(line.startswith("alter rshut") for line in lines[second:])
    assert "ren5 en5 high 1k" in lines and "rshut5 en5 0 1g" in lines


# COMPILED MODEL

@pytest.mark.ngspice
def test_compiled_model_puts_one_spot_on_its_pixel(tmp_path, ngspice_kit):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH; this test needs it")
    osdi = model_bench.compile_model(ROOT, tmp_path)
    cell = tmp_path / "model_cell.spice"
    cell.write_text(model_bench.model_cell(f".model {model_bench.MODEL_NAME} icentra\n"))
    cases = [model_bench.Case(4, 8, 1.0), model_bench.Case(2, 1, 1 / 9)]
    deck = model_bench.model_sweep_deck(1.8, cell, osdi, cases)
    log = model_bench.run_ngspice(tmp_path, "sweep", deck)
    first = position(model_bench.printed(log, "case_0", "sweep.log"), VB_FIRST_V, VB_LAST_V)
    second = position(model_bench.printed(log, "case_1", "sweep.log"), VB_FIRST_V, VB_LAST_V)
    assert first == pytest.approx(8.0, abs=0.05)
    assert second == pytest.approx(2.1, abs=0.1)


@pytest.mark.ngspice
def test_compiled_model_shuts_a_pixel_by_its_enable(tmp_path, ngspice_kit):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH; this test needs it")
    osdi = model_bench.compile_model(ROOT, tmp_path)
    cell = tmp_path / "model_cell.spice"
    cell.write_text(model_bench.model_cell(f".model {model_bench.MODEL_NAME} icentra\n"))
    # The stray's enable at 0, 0.3, 0.7 and 1 times vdd, set by its shunt against 1 kohm to vdd
    points = [({8: 50e-9}, frozenset())] + [({8: 50e-9, 3: 90e-9}, frozenset({3}))] * 3 \
        + [({8: 50e-9, 3: 90e-9}, frozenset())]
    lines = model_bench.model_points_deck("t", 1.8, cell, osdi, points).splitlines()
    shut = [n for n, line in enumerate(lines) if line == "alter rshut3 r=1"]
    lines[shut[1]] = f"alter rshut3 r={1e3 * 0.3 / 0.7:.6g}"
    lines[shut[2]] = f"alter rshut3 r={1e3 * 0.7 / 0.3:.6g}"
    log = model_bench.run_ngspice(tmp_path, "enable", "\n".join(lines) + "\n")
    at = [position(model_bench.printed(log, f"case_{n}", "enable.log"), VB_FIRST_V, VB_LAST_V) for n in range(5)]
    assert at[0] == pytest.approx(8.0, abs=0.05)
    assert at[1] == pytest.approx(at[0], abs=1e-4)
    assert at[2] == pytest.approx(at[0], abs=1e-4)
    assert at[3] == pytest.approx(at[4], abs=1e-4)
    assert at[4] < at[0] - 2


@pytest.mark.ngspice
def test_compiled_model_follows_its_buffer_card(tmp_path, ngspice_kit):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH; this test needs it")
    osdi = model_bench.compile_model(ROOT, tmp_path)
    card = (f".model {model_bench.MODEL_NAME} icentra\n+ tap_mid={TAP_MID}\n+ buf_offset=0.5m\n+ buf_gain=0.98\n"
            "+ buf_curve=0.04\n+ buf_r_out=11k\n+ r_pass=2k\n+ buf_pole=1.4meg\n+ buf_slew=1.05meg\n")
    cell = tmp_path / "model_cell.spice"
    cell.write_text(model_bench.model_cell(card))
    model_bench.run_ngspice(tmp_path, "model_buffer", model_bench.model_buffer_deck(1.8, cell, osdi))
    fit = model_bench.buffer_fit(tmp_path, "model_buffer")
    assert fit.offset == pytest.approx(0.5e-3, abs=5e-6)
    assert fit.gain == pytest.approx(0.98, abs=1e-5)
    assert fit.curve == pytest.approx(0.04, abs=1e-4)
    assert fit.r_out == pytest.approx(11e3, rel=0.01)
    assert fit.r_pass == pytest.approx(2e3, rel=0.01)
    assert fit.pole == pytest.approx(1.4e6, rel=0.05)
    assert fit.slew == pytest.approx(1.05e6, rel=0.07)


@pytest.mark.ngspice
def test_compiled_model_gives_the_line_away_when_oe_is_low(tmp_path, ngspice_kit):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH; this test needs it")
    osdi = model_bench.compile_model(ROOT, tmp_path)
    cell = tmp_path / "model_cell.spice"
    cell.write_text(model_bench.model_cell(f".model {model_bench.MODEL_NAME} icentra\n"))
    lines = model_bench.model_points_deck("t", 1.8, cell, osdi, [({8: 50e-9}, frozenset())]).splitlines()
    # A second source holds the line at 1 V through 1 Mohm, and out follows it once oe is low.
    lines[lines.index("roe oe high 1k")] = "roe oe high 1k\nroff oe 0 1\nvline line 0 1\nrline line out 1meg"
    lines[lines.index('echo "case_0 = $&vcase"')] += '\nlet vline = v(out)\necho "line = $&vline"'
    log = model_bench.run_ngspice(tmp_path, "oe", "\n".join(lines) + "\n")
    assert model_bench.printed(log, "line", "oe.log") == pytest.approx(1.0, abs=1e-3)
    assert position(model_bench.printed(log, "case_0", "oe.log"), VB_FIRST_V, VB_LAST_V) == pytest.approx(8.0, abs=0.05)
