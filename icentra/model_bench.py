import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from icentra.deck import DeckError, replace_lines
from icentra.extract import position, weighted_mean
from icentra.geometry import FIRST_PIXEL, LAST_PIXEL, PITCH_V, PIXELS, VB_FIRST_V, VB_LAST_V
from icentra.model_fit import (FitError, SplitSweep, crossing_down, fit_buffer, fit_dac_unit, fit_power_law,
                               fit_split, fit_summer, fit_tia, model_card, DIODE_REF_A, LINE_LOAD_F, POLE_REF_A,
                               TAIL_REF_A)
from icentra.post import NUMBER, RunLogError, parse_run_log

MODEL_SOURCE = Path("model/icentra.va")
TWO_SPOT_DECK = Path("benches/two_spot.sp")
CHANNEL_INCLUDE = "cells/centroid.spice"
WIRES_INCLUDE = "benches/centroid_wires.spice"
MODEL_NAME = "icentra_fit"

TAP_MID_V = (VB_FIRST_V + VB_LAST_V) / 2

# Block runs
TAIL_CURRENTS_A = (4e-9, 13e-9, 40e-9, 120e-9, 360e-9)  # 1 nA to 90 nA of photocurrent
TIA_CURRENTS_A = (1e-9, 3e-9, 10e-9, 30e-9, 100e-9)
DIODE_POLE_CURRENTS_A = (20e-9, 60e-9, 180e-9, 540e-9)
SWEEP_HALF_V = 15 * PITCH_V
SWEEP_STEP_V = PITCH_V               # every tap lies on the grid; half a pixel moved no figure
DARK_TAIL_A = 1e-12                  # a dark tail left open floats and the sweeps jump
DIODE_SWEEP_V = (0.15, 0.85, 0.01)
SUMMER_VC_V = (0.22, 0.28, 0.34, 0.40, 0.46, 0.52)
SUMMER_RANGE_A = (1e-9, 5e-6)        # below it leakage rules, above it no light reaches
CAPACITANCE_FREQUENCY_HZ = 10e3
DEFAULT_FIT_PIXEL = 8

# Buffer runs, in over the ladder's span
BUFFER_SWEEP_V = (VB_FIRST_V, VB_LAST_V, PITCH_V)
BUFFER_LOAD_A = (-1e-6, 1e-6, 0.5e-6)
BUFFER_RISE_S = 1e-6
BUFFER_FALL_S = 5.5e-6
BUFFER_END_S = 10e-6
BUFFER_GRID_S = 2e-9

# Model's own two-spot figure: separations up to 8 px, the brighter spot at 90 nA
MODEL_SEPARATIONS = range(1, 9)
MODEL_RATIOS = (1 / 9, 1 / 5, 1 / 3, 1 / 2, 1.0, 2.0, 3.0, 5.0, 9.0)
BRIGHT_SPOT_A = 90e-9

# signoff heads an extracted cell's netlist with this line
EXTRACTED_CORE = re.compile(r"^\*\s*core, extracted by Magic\b", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|singular matrix|timestep too small", re.IGNORECASE)


class BenchError(Exception):
    pass


def tap_voltage(pixel: int) -> float:
    return VB_FIRST_V + (pixel - FIRST_PIXEL) * PITCH_V


# NGSPICE

def run_ngspice(folder: Path, name: str, deck: str) -> str:
    """Runs a deck and returns its standard output. Notes go to a file of their own, because
    ngspice writes them unbuffered and they would split an echoed number."""
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    notes_path = folder / f"{name}.notes"
    try:
        with log_path.open("w") as log, notes_path.open("w") as notes:
            completed = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=log, stderr=notes)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    text = log_path.read_text(errors="replace")
    if completed.returncode != 0:
        raise BenchError(f"{log_path}: ngspice exited with status {completed.returncode}")
    for path, content in ((log_path, text), (notes_path, notes_path.read_text(errors="replace"))):
        for line in content.splitlines():
            if ERROR_LINE.search(line):
                raise BenchError(f"{path}: ngspice reported '{line.strip()}'")
    return text


def read_table(path: Path, columns: int, rows: int | None = None) -> np.ndarray:
    """A wrdata file: x and value pairs, one pair a vector."""
    if not path.is_file():
        raise BenchError(f"{path} was not written, the run did not finish")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: garbled table ({error})") from None
    if table.shape[1] != 2 * columns:
        raise BenchError(f"{path}: {table.shape[1]} columns, {2 * columns} expected")
    if rows is not None and table.shape[0] != rows:
        raise BenchError(f"{path}: {table.shape[0]} rows, {rows} expected")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    return table


def printed(text: str, name: str, source: str) -> float:
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source}: {len(found)} '{name} = ...' lines, one is expected")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise BenchError(f"{source}: {name} = {found[0]} is not a finite number")
    return float(found[0])


# BLOCK DECKS

def _preamble(title: str, header: Path, netlist: Path) -> list[str]:
    return [title, f'.include "{header.resolve()}"', f'.include "{netlist.resolve()}"', ""]


def _core_fixture(ndiode_source: str, vc: float = TAP_MID_V, vc_ac: int = 0) -> list[str]:
    lines = [
        "* CORE PORTS HELD",
        f"vfirst vb_first 0 {VB_FIRST_V}",
        f"vlast vb_last 0 {VB_LAST_V}",
        f"vvc vc 0 dc {vc:.4f} ac {vc_ac}",
        "vvcd vcd vc 0",
        ndiode_source,
        "vsup sup 0 {vdd}",
    ]
    lines += [f"it{k} sup tail{k} dc {DARK_TAIL_A:g}" for k in range(1, PIXELS + 1)]
    tails = " ".join(f"tail{k}" for k in range(1, PIXELS + 1))
    lines += [f"xcore {tails} vb_first vb_last vc vcd ndiode 0 core"]
    # A dark tail carries 1 pA, as much as the default gmin leaks from it, and the operating
    # point then fails over to a transient one that lands the first sweep point off its curve.
    lines += [".option gmin=1e-15", ""]
    return lines


def _dac_fixture(code: int) -> list[str]:
    lines = ["* TRIM DAC"]
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vt{bit} trim{bit} 0 {level}")
    lines += ["xdac ndiode vc trim0 trim1 trim2 trim3 trim4 0 trim_dac", ""]
    return lines


def _sweep_points(start: float, stop: float, step: float) -> int:
    return int(round((stop - start) / step)) + 1


def summer_deck(header: Path, netlist: Path) -> str:
    lines = _preamble("Icentra model fit, summer through the core's ports", header, netlist)
    lines += _core_fixture(f"vnd ndiode 0 dc {DIODE_SWEEP_V[0]}")
    lines += [".control", "set num_threads=1", "op", "let ladder = i(vfirst)", 'echo "ladder_a = $&ladder"']
    start, stop, step = DIODE_SWEEP_V
    for n, vc in enumerate(SUMMER_VC_V):
        lines += [f"alter vvc dc={vc}", f"dc vnd {start} {stop} {step}", f"wrdata summer_{n}.txt i(vnd) i(vvcd)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_deck(header: Path, netlist: Path, ndiode_v: list[float]) -> str:
    lines = _preamble("Icentra model fit, one tail at a time through the core's ports", header, netlist)
    lines += _core_fixture(f"vnd ndiode 0 dc {ndiode_v[0]:.5f}")
    lines += [".control", "set num_threads=1"]
    dark_start = tap_voltage(FIRST_PIXEL) - SWEEP_HALF_V
    dark_stop = tap_voltage(LAST_PIXEL) + SWEEP_HALF_V
    for j, current in enumerate(TAIL_CURRENTS_A):
        lines += [f"alter vnd dc={ndiode_v[j]:.5f}",
                  f"dc vvc {dark_start:.4f} {dark_stop:.4f} {SWEEP_STEP_V:.4f}",
                  f"wrdata dark_{j}.txt i(vnd) i(vvcd)"]
        for pixel in range(FIRST_PIXEL, LAST_PIXEL + 1):
            tap = tap_voltage(pixel)
            lines += [f"alter it{pixel} dc={current:g}",
                      f"dc vvc {tap - SWEEP_HALF_V:.4f} {tap + SWEEP_HALF_V:.4f} {SWEEP_STEP_V:.4f}",
                      f"wrdata pair_{pixel}_{j}.txt i(vnd) i(vvcd)",
                      f"alter it{pixel} dc={DARK_TAIL_A:g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tail_deck(header: Path, netlist: Path, ndiode_v: list[float]) -> str:
    """The fitted pixel's tail level at each tail current, vc on its tap."""
    pixel = DEFAULT_FIT_PIXEL
    lines = _preamble("Icentra model fit, tail levels through the core's ports", header, netlist)
    lines += _core_fixture(f"vnd ndiode 0 dc {ndiode_v[0]:.5f}", vc=tap_voltage(pixel))
    lines += [".control", "set num_threads=1"]
    for j, current in enumerate(TAIL_CURRENTS_A):
        lines += [f"alter vnd dc={ndiode_v[j]:.5f}", f"alter it{pixel} dc={current:g}", "op",
                  f"let vt = v(tail{pixel})", f'echo "tail_v_{j} = $&vt"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(header: Path, netlist: Path) -> str:
    lines = _preamble("Icentra model fit, trim DAC at full scale and off", header, netlist)
    lines += [f"vvc vc 0 dc {TAP_MID_V}", f"vnd ndiode 0 dc {DIODE_SWEEP_V[0]}", ""]
    lines += _dac_fixture(31)
    start, stop, step = DIODE_SWEEP_V
    lines += [".control", "set num_threads=1",
              f"dc vnd {start} {stop} {step}", "wrdata dac_full.txt i(vnd) i(vvc)"]
    lines += [f"alter vt{bit} dc=0" for bit in range(5)]
    lines += [f"dc vnd {start} {stop} {step}", "wrdata dac_off.txt i(vnd) i(vvc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tia_deck(header: Path, netlist: Path, tail_v: list[float]) -> str:
    lines = _preamble("Icentra model fit, one TIA with its bias", header, netlist)
    # The bias's buffer branch is loaded as the buffer's diode would load it, so pbuf does not float.
    lines += ["vdd vdd 0 {vdd}", "ibias 0 ibias 1u", "rbias ibias 0 100meg",
              "xbias ibias vref nbias ncas pbuf vdd 0 bias", "rpbuf pbuf vdd 700k",
              "xtia ph tail en vref nbias ncas vdd 0 tia", "ren en vdd 1k",
              f"iph ph 0 dc {TIA_CURRENTS_A[0]:g} ac 1", "cph ph 0 200f",
              f"vtail tail 0 {tail_v[0]:.5f}", "",
              ".control", "set num_threads=1"]
    for n, (current, voltage) in enumerate(zip(TIA_CURRENTS_A, tail_v)):
        lines += [f"alter iph dc={current:g}", f"alter vtail dc={voltage:.5f}", "op",
                  "let copy = i(vtail)", "let node = v(ph)",
                  f'echo "copy_{n} = $&copy"', f'echo "ph_v_{n} = $&node"',
                  "ac dec 20 100 100meg", f"wrdata tia_ac_{n}.txt mag(i(vtail))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(header: Path, netlist: Path, ndiode_v: float) -> str:
    tap = tap_voltage(DEFAULT_FIT_PIXEL)
    lines = _preamble("Icentra model fit, capacitance at vc with one pair lit", header, netlist)
    lines += _core_fixture(f"vnd ndiode 0 dc {ndiode_v:.5f}", vc=tap, vc_ac=1)
    lines += _dac_fixture(16)
    lines += ["* BUFFER ON VC", "vdd vdd 0 {vdd}", "ibias 0 ibias 1u", "rbias ibias 0 100meg",
              "xbias ibias vref nbias ncas pbuf vdd 0 bias", "xbuf vc out oe pbuf vdd 0 buffer", "voe oe 0 {vdd}",
              f"cline out 0 {LINE_LOAD_F:g}", ""]
    lines += [".control", "set num_threads=1",
              f"alter it{DEFAULT_FIT_PIXEL} dc={TAIL_REF_A:g}",
              f"ac lin 1 {CAPACITANCE_FREQUENCY_HZ:g} {CAPACITANCE_FREQUENCY_HZ:g}",
              "let c_vc = -imag(i(vvc))/(2*pi*frequency)",
              'echo "c_vc = $&c_vc"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def diode_pole_deck(header: Path, netlist: Path, ndiode_v: float) -> str:
    lines = _preamble("Icentra model fit, summer diode pole", header, netlist)
    lines += _core_fixture(f"ind 0 ndiode dc {DIODE_POLE_CURRENTS_A[0]:g} ac 1")
    lines += _dac_fixture(16)
    # Without a starting point for ndiode the operating point settles on a false state.
    lines += [f".nodeset v(ndiode)={ndiode_v:.4f}", ".control", "set num_threads=1"]
    for n, current in enumerate(DIODE_POLE_CURRENTS_A):
        lines += [f"alter ind dc={current:g}", "ac dec 20 100 100meg", f"wrdata diode_ac_{n}.txt mag(i(vvc))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _buffer_deck(prelude: list[str], prefix: str, drive: str) -> str:
    """The follower from in to out under oe, with the line's load and a current into out, and
    drive the node ahead of the pass switch."""
    low, high = VB_FIRST_V, VB_LAST_V
    edge = 1e-9
    steps = (f"pwl(0 {low} {BUFFER_RISE_S:g} {low} {BUFFER_RISE_S + edge:g} {high} {BUFFER_FALL_S:g} {high} "
             f"{BUFFER_FALL_S + edge:g} {low} {BUFFER_END_S:g} {low})")
    lines = prelude + [f"vin in 0 dc {TAP_MID_V:.4f} ac 1 {steps}", "voe oe 0 {vdd}",
                       f"cline out 0 {LINE_LOAD_F:g}", "iload 0 out dc 0", ""]
    start, stop, step = BUFFER_SWEEP_V
    load_start, load_stop, load_step = BUFFER_LOAD_A
    lines += [".control", "set num_threads=1",
              f"dc vin {start:.4f} {stop:.4f} {step:.4f}", f"wrdata {prefix}_dc.txt v(out) v(in)",
              f"alter vin dc={TAP_MID_V:.4f}",
              f"dc iload {load_start:g} {load_stop:g} {load_step:g}", f"wrdata {prefix}_load.txt v(out) v({drive})",
              "ac dec 20 1k 1g", f"wrdata {prefix}_ac.txt mag(v(out))",
              f"tran {BUFFER_GRID_S:g} {BUFFER_END_S:g}", f"wrdata {prefix}_step.txt v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffer_deck(header: Path, netlist: Path) -> str:
    lines = _preamble("Icentra model fit, output buffer with its bias branch", header, netlist)
    lines += ["vdd vdd 0 {vdd}", "ibias 0 ibias 1u", "rbias ibias 0 100meg",
              "xbias ibias vref nbias ncas pbuf vdd 0 bias", "xbuf in out oe pbuf vdd 0 buffer"]
    return _buffer_deck(lines, "buffer", "xbuf.drv")


def model_buffer_deck(vdd: float, cell: Path, osdi: Path) -> str:
    """The same runs on the model, its vc held by the source that drives the buffer's input."""
    phs = " ".join(f"ph{k}" for k in range(1, PIXELS + 1))
    ens = " ".join(f"en{k}" for k in range(1, PIXELS + 1))
    # The transistors' header sets reltol=1e-5, and the default left the DC sweep 9 uV off.
    lines = ["Icentra model, output buffer", f".param vdd={vdd}", f'.include "{cell.resolve()}"',
             ".option reltol=1e-5", "vdd vdd 0 {vdd}", f"vfirst vb_first 0 {VB_FIRST_V}", f"vlast vb_last 0 {VB_LAST_V}",
             "ibias 0 ibias 1u"]
    lines += [f"rtrim{bit} trim{bit} 0 1k" for bit in range(4)] + ["rtrim4 trim4 vdd 1k"]
    lines += [f"ren{k} en{k} vdd 1k" for k in range(1, PIXELS + 1)]
    lines += [f"xdut {phs} vb_first vb_last in out oe trim0 trim1 trim2 trim3 trim4 {ens} ibias vdd 0 centroid"]
    return _load_model(_buffer_deck(lines, "model_buffer", "n.xdut.nchannel#drv"), osdi)


# TWO-SPOT DECKS

def _replace_include(template: str, replacement: list[str], wires: list[str],
                     source: Path = TWO_SPOT_DECK) -> str:
    edits = [(rf"^\.include\s+{re.escape(CHANNEL_INCLUDE)}\s*$", replacement),
             (rf"^\.include\s+{re.escape(WIRES_INCLUDE)}\s*$", wires)]
    try:
        return replace_lines(template, edits, source)
    except DeckError as error:
        raise BenchError(str(error)) from None


def transistor_two_spot_deck(template: str, root: Path, header: Path, netlist: Path,
                             source: Path = TWO_SPOT_DECK) -> str:
    return _replace_include(template, [f'.include "{header.resolve()}"', f'.include "{netlist.resolve()}"',
                                       f'.include "{(root / CHANNEL_INCLUDE).resolve()}"'],
                            [f'.include "{(root / WIRES_INCLUDE).resolve()}"'], source)


def model_cell(card: str) -> str:
    phs = " ".join(f"ph{k}" for k in range(1, PIXELS + 1))
    ens = " ".join(f"en{k}" for k in range(1, PIXELS + 1))
    ports = f"{phs} vb_first vb_last vc out oe trim0 trim1 trim2 trim3 trim4 {ens} ibias vdd vss"
    return (f".subckt centroid {ports}\nnchannel {ports} {MODEL_NAME}\n.ends centroid\n\n{card}")


def _load_model(template: str, osdi: Path) -> str:
    lines = template.splitlines()
    hits = [n for n, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(hits) != 1:
        raise BenchError("a model deck needs exactly one .control line")
    lines.insert(hits[0] + 1, f"pre_osdi {osdi.resolve()}")
    return "\n".join(lines) + "\n"


def model_two_spot_deck(template: str, vdd: float, cell: Path, osdi: Path, source: Path = TWO_SPOT_DECK) -> str:
    deck = _replace_include(template, [f".param vdd={vdd}", f'.include "{cell.resolve()}"'], [], source)
    return _load_model(deck, osdi)


@dataclass(frozen=True)
class Case:
    first_pixel: int
    separation: int
    ratio: float

    @property
    def currents(self) -> dict[int, float]:
        first = BRIGHT_SPOT_A if self.ratio <= 1 else BRIGHT_SPOT_A / self.ratio
        return {self.first_pixel: first, self.first_pixel + self.separation: first * self.ratio}


def two_spot_cases(separations, ratios) -> list[Case]:
    return [Case(first, separation, ratio)
            for separation in separations
            for first in range(FIRST_PIXEL, LAST_PIXEL - separation + 1)
            for ratio in ratios]


def model_points_deck(title: str, vdd: float, cell: Path, osdi: Path,
                      points: list[tuple[dict[int, float], frozenset[int]]]) -> str:
    """One operating point of the model for each set of lit pixels and of shut pixels."""
    lines = [title, f".param vdd={vdd}",
             f'.include "{cell.resolve()}"', "vdd vdd 0 {vdd}",
             f"vfirst first 0 {VB_FIRST_V}", "rfirst first vb_first 100",
             f"vlast last 0 {VB_LAST_V}", "rlast last vb_last 100",
             "ibias 0 ibias 1u", "vhigh high 0 {vdd}"]
    lines += [f"rtrim{bit} trim{bit} 0 1k" for bit in range(4)] + ["rtrim4 trim4 high 1k"]
    # A pixel is shut by dropping its shunt to 1 ohm (2 mV on en). Sixteen sources in place of
    # the shunts made each operating point a third slower.
    for k in range(1, PIXELS + 1):
        lines += [f"ren{k} en{k} high 1k", f"rshut{k} en{k} 0 1g"]
    phs = " ".join(f"ph{k}" for k in range(1, PIXELS + 1))
    ens = " ".join(f"en{k}" for k in range(1, PIXELS + 1))
    lines += [f"xdut {phs} vb_first vb_last vc out oe trim0 trim1 trim2 trim3 trim4 {ens} ibias vdd 0 centroid",
              "roe oe high 1k", f"cout out 0 {LINE_LOAD_F:g}", "cload vc 0 1p"]
    lines += [f"iph{k} ph{k} 0 dc 0" for k in range(1, PIXELS + 1)]
    lines += [".control", "set num_threads=1"]
    for n, (lit, shut) in enumerate(points):
        lines += [f"alter iph{pixel} dc={current:.6g}" for pixel, current in lit.items()]
        lines += [f"alter rshut{pixel} r=1" for pixel in sorted(shut)]
        lines += ["op", "let vcase = v(vc)", f'echo "case_{n} = $&vcase"']
        lines += [f"alter iph{pixel} dc=0" for pixel in lit]
        lines += [f"alter rshut{pixel} r=1g" for pixel in sorted(shut)]
    lines += [".endc", ".end"]
    return _load_model("\n".join(lines) + "\n", osdi)


def model_sweep_deck(vdd: float, cell: Path, osdi: Path, cases: list[Case]) -> str:
    return model_points_deck("Icentra model, two spots at many separations and ratios", vdd, cell, osdi,
                             [(case.currents, frozenset()) for case in cases])


# FITS FROM THE BLOCK RUNS

def diode_law(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """Summer diode current against ndiode at mid-ladder vc, rising."""
    rows = _sweep_points(*DIODE_SWEEP_V)
    middle = int(np.argmin(np.abs(np.array(SUMMER_VC_V) - TAP_MID_V)))
    table = read_table(folder / f"summer_{middle}.txt", 2, rows)
    voltage, current = table[:, 0], -table[:, 1]
    if np.any(np.diff(current) <= 0):
        raise BenchError("summer: the diode current does not rise with ndiode")
    return voltage, current


def ndiode_for(folder: Path, currents) -> list[float]:
    voltage, current = diode_law(folder)
    values = []
    for target in currents:
        if not current[0] < target < current[-1]:
            raise BenchError(f"summer: {target:g} A is outside the swept diode range")
        values.append(float(np.interp(math.log(target), np.log(current), voltage)))
    return values


def summer_fit(folder: Path):
    rows = _sweep_points(*DIODE_SWEEP_V)
    vcs, inputs, outputs = [], [], []
    for n, vc in enumerate(SUMMER_VC_V):
        table = read_table(folder / f"summer_{n}.txt", 2, rows)
        i_in, i_out = -table[:, 1], -table[:, 3]
        keep = (i_in > SUMMER_RANGE_A[0]) & (i_in < SUMMER_RANGE_A[1])
        vcs.append(np.full(int(keep.sum()), vc))
        inputs.append(i_in[keep])
        outputs.append(i_out[keep])
    return fit_summer(np.concatenate(vcs), np.concatenate(inputs), np.concatenate(outputs), TAP_MID_V)


def split_sweeps(folder: Path) -> list[SplitSweep]:
    sweeps = []
    dark_rows = _sweep_points(tap_voltage(FIRST_PIXEL) - SWEEP_HALF_V, tap_voltage(LAST_PIXEL) + SWEEP_HALF_V,
                              SWEEP_STEP_V)
    rows = _sweep_points(-SWEEP_HALF_V, SWEEP_HALF_V, SWEEP_STEP_V)
    for j, current in enumerate(TAIL_CURRENTS_A):
        dark = read_table(folder / f"dark_{j}.txt", 2, dark_rows)
        for pixel in range(FIRST_PIXEL, LAST_PIXEL + 1):
            lit = read_table(folder / f"pair_{pixel}_{j}.txt", 2, rows)
            vc = lit[:, 0]
            ia = lit[:, 1] - np.interp(vc, dark[:, 0], dark[:, 1])
            ib = lit[:, 3] - np.interp(vc, dark[:, 0], dark[:, 3])
            sweeps.append(SplitSweep(pixel, tap_voltage(pixel), current, vc, ia, ib))
    return sweeps


def pole_of(path: Path) -> float:
    table = read_table(path, 1)
    frequency, magnitude = table[:, 0], table[:, 1]
    return crossing_down(frequency, magnitude, magnitude[0] / math.sqrt(2))


def dac_unit_fit(folder: Path):
    rows = _sweep_points(*DIODE_SWEEP_V)
    full = read_table(folder / "dac_full.txt", 2, rows)
    off = read_table(folder / "dac_off.txt", 2, rows)
    voltage, i3 = diode_law(folder)
    unit = (off[:, 3] - full[:, 3]) / 31
    keep = (i3 > SUMMER_RANGE_A[0]) & (i3 < SUMMER_RANGE_A[1])
    return fit_dac_unit(i3[keep], unit[keep])


def buffer_fit(folder: Path, prefix: str = "buffer"):
    start, stop, step = BUFFER_SWEEP_V
    transfer = read_table(folder / f"{prefix}_dc.txt", 2, _sweep_points(start, stop, step))
    load = read_table(folder / f"{prefix}_load.txt", 2, _sweep_points(*BUFFER_LOAD_A))
    response = read_table(folder / f"{prefix}_ac.txt", 1)
    wave = read_table(folder / f"{prefix}_step.txt", 1)
    grid = np.arange(0.0, BUFFER_END_S, BUFFER_GRID_S)
    if wave[0, 0] > 0 or wave[-1, 0] < BUFFER_END_S * (1 - 1e-6):
        raise BenchError(f"{folder / prefix}_step.txt does not span 0 to {BUFFER_END_S * 1e6:g} us")
    rate = np.diff(np.interp(grid, wave[:, 0], wave[:, 1])) / BUFFER_GRID_S
    middle = grid[:-1] + BUFFER_GRID_S / 2
    rising = (middle > BUFFER_RISE_S) & (middle < BUFFER_FALL_S)
    falling = middle > BUFFER_FALL_S
    return fit_buffer(transfer[:, 3], transfer[:, 1], TAP_MID_V, load[:, 0], load[:, 1], load[:, 3],
                      response[:, 0], response[:, 1], VB_LAST_V - VB_FIRST_V,
                      float(rate[rising].max()), float(rate[falling].min()))


# FIGURES

def errors_px(text: str, source: str) -> list[float]:
    """Read position less the intensity-weighted mean at each step of a two-spot run."""
    try:
        log = parse_run_log(text)
    except RunLogError as error:
        raise BenchError(f"{source}: {error}") from None
    return [position(step.vc, log.vb_first, log.vb_last) - weighted_mean(step.lit) for step in log.steps]


def compile_model(root: Path, folder: Path) -> Path:
    source = root / MODEL_SOURCE
    if not source.is_file():
        raise BenchError(f"{source} does not exist")
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    osdi = folder / "icentra.osdi"
    completed = subprocess.run(["openvaf", str(source.resolve()), "-o", str(osdi.resolve())],
                               capture_output=True, text=True)
    (folder / "openvaf.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {source}, see {folder / 'openvaf.log'}")
    return osdi


def summer_and_tia(folder: Path, header: Path, netlist: Path):
    """Ladder resistance and the TIA's fit. The TIA's tail is held at the level that a pair
    gives it at four times each photocurrent, with the summer's diode at its own level."""
    summer_log = run_ngspice(folder, "summer", summer_deck(header, netlist))
    r_ladder = (VB_LAST_V - VB_FIRST_V) / printed(summer_log, "ladder_a", "summer.log")

    tail_ndiode = ndiode_for(folder, [current / 2 for current in TAIL_CURRENTS_A])
    tail_log = run_ngspice(folder, "tails", tail_deck(header, netlist, tail_ndiode))
    tail_v = [printed(tail_log, f"tail_v_{j}", "tails.log") for j in range(len(TAIL_CURRENTS_A))]
    tail_levels = np.log(np.array(TAIL_CURRENTS_A))
    tia_tail_v = [float(np.interp(math.log(4 * current), tail_levels, tail_v)) for current in TIA_CURRENTS_A]

    tia_log = run_ngspice(folder, "tia", tia_deck(header, netlist, tia_tail_v))
    copies = [printed(tia_log, f"copy_{n}", "tia.log") for n in range(len(TIA_CURRENTS_A))]
    ph_v = [printed(tia_log, f"ph_v_{n}", "tia.log") for n in range(len(TIA_CURRENTS_A))]
    poles = [pole_of(folder / f"tia_ac_{n}.txt") for n in range(len(TIA_CURRENTS_A))]
    return r_ladder, fit_tia(TIA_CURRENTS_A, copies, poles, ph_v[TIA_CURRENTS_A.index(10e-9)])


def check_inputs(header: Path, netlist: Path, cells) -> str:
    for label, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise BenchError(f"{label} file {path} does not exist")
    netlist_text = netlist.read_text(errors="replace")
    for cell in cells:
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{netlist} has no .subckt {cell}")
    return netlist_text


def copy_bench(root: Path, folder: Path, header: Path, netlist: Path, vdd: float) -> list[tuple[str, str]]:
    """The TIA's fit alone, the short bench of the copy-ratio row."""
    check_inputs(header, netlist, ("core", "tia", "bias"))
    folder.mkdir(parents=True, exist_ok=True)
    _, tia = summer_and_tia(folder, header, netlist)
    return [("copy_ratio", f"{tia.copy_ratio:.5f}"), ("tia_pole_10n_khz", f"{tia.fp[0] / 1e3:.3f}")]


def run_bench(root: Path, folder: Path, header: Path, netlist: Path, vdd: float) -> list[tuple[str, str]]:
    for label, path in (("deck", root / TWO_SPOT_DECK), ("channel", root / CHANNEL_INCLUDE),
                        ("wires", root / WIRES_INCLUDE)):
        if not path.is_file():
            raise BenchError(f"{label} file {path} does not exist")
    netlist_text = check_inputs(header, netlist, ("core", "tia", "bias", "trim_dac", "buffer"))
    folder.mkdir(parents=True, exist_ok=True)
    extracted = bool(EXTRACTED_CORE.search(netlist_text))
    # Copies beside the fitted model, for the records that set transistors beside it
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = folder / name
        if not (target.exists() and target.samefile(source)):
            shutil.copyfile(source, target)
    osdi = compile_model(root, folder)

    # BLOCK RUNS AND FITS
    r_ladder, tia = summer_and_tia(folder, header, netlist)
    summer = summer_fit(folder)

    pair_ndiode = ndiode_for(folder, [current / 2 for current in TAIL_CURRENTS_A])
    run_ngspice(folder, "pairs", pair_deck(header, netlist, pair_ndiode))
    split = fit_split(split_sweeps(folder), TAP_MID_V)

    run_ngspice(folder, "dac", dac_deck(header, netlist))
    dac = dac_unit_fit(folder)

    capacitance_log = run_ngspice(folder, "capacitance",
                                  capacitance_deck(header, netlist, ndiode_for(folder, [TAIL_REF_A / 2])[0]))
    c_vc = printed(capacitance_log, "c_vc", "capacitance.log")
    if not 0 < c_vc < 10e-12:
        raise BenchError(f"capacitance at vc of {c_vc:g} F is outside 0 to 10 pF")
    run_ngspice(folder, "diode_pole",
                diode_pole_deck(header, netlist, ndiode_for(folder, DIODE_POLE_CURRENTS_A[:1])[0]))
    diode_poles = [pole_of(folder / f"diode_ac_{n}.txt") for n in range(len(DIODE_POLE_CURRENTS_A))]
    diode_pole = fit_power_law(DIODE_POLE_CURRENTS_A, diode_poles, POLE_REF_A)

    run_ngspice(folder, "buffer", buffer_deck(header, netlist))
    buffer = buffer_fit(folder)

    card = model_card(MODEL_NAME, split, tia, summer, dac, diode_pole, r_ladder, c_vc, buffer)
    cell = folder / "model_cell.spice"
    cell.write_text("* Generated by python3 -m icentra.model_bench from the block runs in this folder\n"
                    + model_cell(card))

    # TWO SPOTS, TRANSISTORS AND MODEL
    template = (root / TWO_SPOT_DECK).read_text()
    transistor_log = run_ngspice(folder, "two_spot_transistors",
                                 transistor_two_spot_deck(template, root, header, netlist))
    model_log = run_ngspice(folder, "two_spot_model", model_two_spot_deck(template, vdd, cell, osdi))
    transistor_errors = errors_px(transistor_log, "two_spot_transistors.log")
    model_errors = errors_px(model_log, "two_spot_model.log")
    if len(transistor_errors) != len(model_errors):
        raise BenchError(f"{len(transistor_errors)} transistor steps against {len(model_errors)} model steps")
    gaps = [abs(m - t) for m, t in zip(model_errors, transistor_errors)]

    # The model's follower through the same runs
    run_ngspice(folder, "model_buffer", model_buffer_deck(vdd, cell, osdi))
    model_buffer = buffer_fit(folder, "model_buffer")

    cases = two_spot_cases(MODEL_SEPARATIONS, MODEL_RATIOS)
    sweep_log = run_ngspice(folder, "model_sweep", model_sweep_deck(vdd, cell, osdi, cases))
    worst_error, worst_case = 0.0, cases[0]
    for n, case in enumerate(cases):
        vc = printed(sweep_log, f"case_{n}", "model_sweep.log")
        error = position(vc, VB_FIRST_V, VB_LAST_V) - weighted_mean(case.currents)
        if abs(error) >= abs(worst_error):
            worst_error, worst_case = error, case

    figures = [
        ("gap_px", f"{max(gaps):.6f}"),
        *((f"gap_{n}_px", f"{gap:.6f}") for n, gap in enumerate(gaps, start=1)),
        ("transistor_two_spot_px", f"{max(abs(e) for e in transistor_errors):.6f}"),
        ("model_two_spot_px", f"{max(abs(e) for e in model_errors):.6f}"),
        ("model_worst_two_spot_px", f"{abs(worst_error):.6f}"),
        ("model_worst_separation_px", str(worst_case.separation)),
        ("model_worst_first_pixel", str(worst_case.first_pixel)),
        ("model_worst_ratio", f"{worst_case.ratio:.4f}"),
        ("copy_ratio", f"{tia.copy_ratio:.5f}"),
        ("pair_slope_per_v", f"{split.slope_per_v():.4f}"),
        ("summer_ratio", f"{summer.ratio(TAP_MID_V, DIODE_REF_A, TAP_MID_V):.5f}"),
        ("dac_unit_pct", f"{100 * dac[0]:.4f}"),
        ("tia_pole_10n_khz", f"{tia.fp[0] / 1e3:.3f}"),
        ("c_vc_ff", f"{c_vc * 1e15:.2f}"),
        ("split_residual", f"{split.worst_residual:.6f}"),
        ("summer_residual", f"{summer.worst_residual:.6f}"),
        ("buffer_offset_mv", f"{1e3 * buffer.offset:.4f}"),
        ("buffer_gain", f"{buffer.gain:.5f}"),
        ("buffer_curve_per_v", f"{buffer.curve:.5f}"),
        ("buffer_r_out_kohm", f"{buffer.r_out / 1e3:.4f}"),
        ("buffer_r_pass_kohm", f"{buffer.r_pass / 1e3:.4f}"),
        ("buffer_pole_mhz", f"{buffer.pole / 1e6:.4f}"),
        ("buffer_slew_v_per_us", f"{buffer.slew / 1e6:.4f}"),
        ("buffer_rise_v_per_us", f"{buffer.rise / 1e6:.4f}"),
        ("buffer_fall_v_per_us", f"{buffer.fall / 1e6:.4f}"),
        ("buffer_residual_mv", f"{1e3 * buffer.worst_residual:.4f}"),
        ("model_buffer_offset_mv", f"{1e3 * model_buffer.offset:.4f}"),
        ("model_buffer_r_out_kohm", f"{model_buffer.r_out / 1e3:.4f}"),
        ("model_buffer_pole_mhz", f"{model_buffer.pole / 1e6:.4f}"),
        ("model_buffer_rise_v_per_us", f"{model_buffer.rise / 1e6:.4f}"),
        ("model_buffer_fall_v_per_us", f"{model_buffer.fall / 1e6:.4f}"),
        ("extracted_core", "1" if extracted else "0"),
    ]
    return figures


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["copy"]):
        print("usage: python3 -m icentra.model_bench [copy] (under signoff, which sets SIGNOFF_DIR, "
              "SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD)", file=sys.stderr)
        return 2
    bench = copy_bench if argv else run_bench
    try:
        values = {}
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            value = os.environ.get(name)
            if not value:
                raise BenchError(f"{name} is not set; the model bench runs under signoff")
            values[name] = value
        try:
            vdd = float(values["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD={values['SIGNOFF_VDD']} is not a number") from None
        figures = bench(Path.cwd(), Path(values["SIGNOFF_DIR"]), Path(values["SIGNOFF_HEADER"]),
                        Path(values["SIGNOFF_NETLIST"]), vdd)
    except (BenchError, FitError) as error:
        print(f"icentra.model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
