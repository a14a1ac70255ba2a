#!/usr/bin/env python3
import argparse
import math
import os
import re
import shlex
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icentra import deck  # noqa: E402
from icentra.extract import position, weighted_mean  # noqa: E402
from icentra.geometry import CENTRE_PX, FIRST_PIXEL, LAST_PIXEL, VB_FIRST_V, VB_LAST_V  # noqa: E402
from icentra.model_bench import (EXTRACTED_CORE, MODEL_RATIOS, TWO_SPOT_DECK, BenchError, Case, _load_model,  # noqa: E402
                                 model_points_deck, model_sweep_deck, model_two_spot_deck, printed, read_table,
                                 run_ngspice, transistor_two_spot_deck, two_spot_cases)
from icentra.model_fit import FitError, crossing_down  # noqa: E402
from icentra.trim import CODE_MAX, CODE_MIN  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TRANSISTOR_CORNER = "tt"
RUN_FILES = ("model_cell.spice", "icentra.osdi", "header.spice", "cells.spice")
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
WORKERS = 2

BANDWIDTH_DECK = Path("benches/bandwidth.sp")
UNIFORM_DECK = Path("benches/uniform.sp")

# TWO SPOTS
SEPARATIONS = range(1, LAST_PIXEL - FIRST_PIXEL + 1)
# The widest pair goes first, so that its point is the operating point at t = 0. Lit from dark
# after another case, its end pixel is the slowest of all to settle.
TRANSISTOR_SEPARATIONS = (15, 1, 2, 4, 8, 10, 12)
TRANSISTOR_RATIOS = (1 / 9, 1 / 3, 1.0, 3.0, 9.0)
STEP_S = 150e-6                      # as benches/two_spot.sp
EDGE_S = 1e-6
SAMPLE_BEFORE_S = 2e-6
SETTLE_WINDOW_S = 30e-6
SETTLE_PX = 0.002                    # largest movement of vc over the window before the sample

# Every separation on the transistors at the two_spot row's worst corner, window off. Each case
# shares a lit pixel with the one before, so only one pixel a step comes on from dark.
WIDE_CORNER = "ss_cold"
WIDE_SEPARATIONS = tuple(range(LAST_PIXEL - FIRST_PIXEL, 0, -1))
WIDE_RATIOS = MODEL_RATIOS

# BANDWIDTH
BANDWIDTH_NA = (1, 1.5, 2.2, 3.3, 4.7, 6.8, 11.6, 15, 22, 30, 47, 68, 100)
TRANSISTOR_BANDWIDTH_NA = (1, 2.2, 11.6, 30, 100)
AC_SHARE = 3.1 / 11.6
DECK_AGREEMENT = 0.01                # our crossing against the deck's own meas, relative

# TRIM
TRIM_LIGHT_A = 10e-9
CODES = range(CODE_MIN, CODE_MAX + 1)
TRANSISTOR_CODES = (0, 8, 16, 24, 31)

# WINDOW
WINDOW_WIDTHS = (3, 5, 7, 9, 11)
TRACKED_PIXEL = 8
TRACKED_A = 50e-9
STRAY_A = 90e-9

# RECORDS
TWO_SPOT_COLUMNS = "corner,first_pixel,separation_px,ratio,first_na,second_na,position_px,mean_px,error_px"
BANDWIDTH_COLUMNS = "corner,iph_na,f3db_khz,source"
TRIM_COLUMNS = "corner,code,offset_px"
SEPARATION_COLUMNS = ("corner,first_pixel,separation_px,ratio,first_na,second_na,mean_px,model_px,transistor_px,"
                      "model_error_px,transistor_error_px,netlist")
WINDOW_COLUMNS = ("corner,window_px,first_pixel,last_pixel,tracked_pixel,stray_pixel,window,alone_px,position_px,"
                  "shift_px")

NETLIST_WORDS = {
    "drawn": "every block extracted by Magic",
    "extracted": "the core extracted by Magic and the bias, TIAs and DAC on the schematic",
    "schematic": "every block on the schematic",
}
BLOCKS = ("bias", "tia", "core", "trim_dac")


class RecordError(Exception):
    pass


def significant(value: float, digits: int) -> str:
    if not math.isfinite(value):
        raise RecordError(f"{value} is not a finite number")
    return f"{value:.{digits}g}"


# RUN FOLDER

@dataclass(frozen=True)
class Corner:
    name: str
    folder: Path
    vdd: float

    @property
    def cell(self) -> Path:
        return self.folder / "model_cell.spice"

    @property
    def osdi(self) -> Path:
        return self.folder / "icentra.osdi"

    @property
    def header(self) -> Path:
        return self.folder / "header.spice"

    @property
    def netlist(self) -> Path:
        return self.folder / "cells.spice"


def header_vdd(text: str, source: str) -> float:
    found = VDD_LINE.findall(text)
    if len(found) != 1:
        raise RecordError(f"{source}: {len(found)} '.param vdd=' lines, one is needed")
    try:
        vdd = float(found[0])
    except ValueError:
        raise RecordError(f"{source}: vdd={found[0]} is not a number") from None
    if not 1.0 < vdd < 2.5:
        raise RecordError(f"{source}: vdd={vdd} V is not a supply of this process")
    return vdd


def netlist_kind(text: str) -> str:
    if all(re.search(rf"^\*\s*{block}, extracted by Magic\b", text, re.IGNORECASE | re.MULTILINE)
           for block in BLOCKS):
        return "drawn"
    return "extracted" if EXTRACTED_CORE.search(text) else "schematic"


def find_corners(run: Path) -> list[Corner]:
    if not run.is_dir():
        raise RecordError(f"run folder {run} does not exist; make it with "
                          "signoff sim signoff/icentra.toml model --corner tt,ss_cold,ff_hot")
    if not (run / TRANSISTOR_CORNER).is_dir():
        raise RecordError(f"{run} has no {TRANSISTOR_CORNER} folder, the records need it")
    corners = []
    for name in CORNERS:
        folder = run / name
        if not folder.is_dir():
            continue
        for filename in RUN_FILES:
            path = folder / filename
            if not path.is_file() or path.stat().st_size == 0:
                raise RecordError(f"{path} is missing or empty, the model bench run did not finish")
        header = folder / "header.spice"
        corners.append(Corner(name, folder, header_vdd(header.read_text(errors="replace"), str(header))))
    return corners


def run_date(corners: list[Corner]) -> str:
    newest = max(corner.cell.stat().st_mtime for corner in corners)
    return datetime.fromtimestamp(newest, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# DECK EDITS

def replace_lines(template: str, edits: list[tuple[str, list[str]]], source: Path) -> str:
    try:
        return deck.replace_lines(template, edits, source)
    except deck.DeckError as error:
        raise RecordError(str(error)) from None


def uniform_light_edits(iph: float, code: int) -> list[tuple[str, list[str]]]:
    return [(r"^\.param\s+iph=\S+\s+code=\S+\s+spot=\S+\s+vb_first_v=\S+\s+vb_last_v=\S+\s*$",
             [f".param iph={iph:.6g} code={code} spot=0 vb_first_v={VB_FIRST_V} vb_last_v={VB_LAST_V}"])]


def model_uniform_deck(template: str, corner: Corner, iph: float, code: int) -> str:
    edits = [
        (r"^\.include\s+header\.spice\s*$", [f".param vdd={corner.vdd}"]),
        (r"^\.include\s+netlist\.spice\s*$", [f'.include "{corner.cell.resolve()}"']),
        (r"^\.include\s+cells/centroid\.spice\s*$", []),
        (r"^\.include\s+benches/centroid_wires\.spice\s*$", []),
        (r"^let\s+vdiode\s*=.*$", []),
        (r"^print\s+vdiode\s*$", []),
    ] + uniform_light_edits(iph, code)
    return _load_model(replace_lines(template, edits, UNIFORM_DECK), corner.osdi)


def transistor_uniform_deck(template: str, corner: Corner, iph: float, code: int) -> str:
    edits = [
        (r"^\.include\s+header\.spice\s*$", [f'.include "{corner.header.resolve()}"']),
        (r"^\.include\s+netlist\.spice\s*$", [f'.include "{corner.netlist.resolve()}"']),
        (r"^\.include\s+cells/centroid\.spice\s*$", [f'.include "{(ROOT / "cells/centroid.spice").resolve()}"']),
        (r"^\.include\s+benches/centroid_wires\.spice\s*$",
         [f'.include "{(ROOT / "benches/centroid_wires.spice").resolve()}"']),
        (r"^let\s+vdiode\s*=.*$", []),
        (r"^print\s+vdiode\s*$", []),
    ] + uniform_light_edits(iph, code)
    return replace_lines(template, edits, UNIFORM_DECK)


def bandwidth_edits(idc_na: float, table: str) -> list[tuple[str, list[str]]]:
    idc = idc_na * 1e-9
    return [(r"^\.param\s+idc=\S+\s+iac=\S+\s*$", [f".param idc={idc:.6g} iac={idc * AC_SHARE:.6g}"]),
            (r"^\.endc\s*$", [f"wrdata {table} mag", ".endc"])]


def model_bandwidth_deck(template: str, corner: Corner, idc_na: float, table: str) -> str:
    deck = replace_lines(template, bandwidth_edits(idc_na, table), BANDWIDTH_DECK)
    return model_two_spot_deck(deck, corner.vdd, corner.cell, corner.osdi, BANDWIDTH_DECK)


def transistor_bandwidth_deck(template: str, corner: Corner, idc_na: float, table: str) -> str:
    deck = replace_lines(template, bandwidth_edits(idc_na, table), BANDWIDTH_DECK)
    return transistor_two_spot_deck(deck, ROOT, corner.header, corner.netlist, BANDWIDTH_DECK)


def light_steps(cases: list[Case]) -> list[str]:
    """Photodiode lines that hold each case for one step, with a 1 us edge at its end."""
    lines = ["* PHOTODIODES"]
    for pixel in range(FIRST_PIXEL, LAST_PIXEL + 1):
        levels = [case.currents.get(pixel, 0.0) for case in cases]
        if any(levels):
            points = []
            for k, level in enumerate(levels):
                points += [f"{k * STEP_S * 1e6:g}u {level:.6g}", f"{((k + 1) * STEP_S - EDGE_S) * 1e6:g}u {level:.6g}"]
            lines.append(f"iph{pixel} ph{pixel} 0 pwl({' '.join(points)})")
        else:
            lines.append(f"iph{pixel} ph{pixel} 0 dc 0")
        lines.append(f"cph{pixel} ph{pixel} 0 200f")
    return lines


def transistor_steps_deck(template: str, corner: Corner, cases: list[Case], table: str) -> str:
    deck = transistor_two_spot_deck(template, ROOT, corner.header, corner.netlist)
    lines = deck.splitlines()
    cut = [n for n, line in enumerate(lines) if line.strip().upper() == "* PHOTODIODES"]
    if len(cut) != 1:
        raise RecordError(f"{TWO_SPOT_DECK} has {len(cut)} '* PHOTODIODES' lines, one is needed")
    lines = lines[:cut[0]] + light_steps(cases)
    lines += ["", ".control", "set num_threads=1", "save v(vc)",
              f"tran 0.5u {len(cases) * STEP_S * 1e6:g}u", f"wrdata {table} v(vc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def settled_samples(time_s: np.ndarray, vc: np.ndarray, steps: int) -> list[float]:
    """vc 2 us before the end of each step, after checking that it has stopped moving."""
    if np.any(np.diff(time_s) < 0):
        raise RecordError("transient: time does not rise")
    tolerance_v = SETTLE_PX * (VB_LAST_V - VB_FIRST_V) / (LAST_PIXEL - FIRST_PIXEL)
    samples = []
    for k in range(steps):
        sample_s = (k + 1) * STEP_S - SAMPLE_BEFORE_S
        if time_s[0] > sample_s - SETTLE_WINDOW_S or time_s[-1] < sample_s:
            raise RecordError(f"transient: step {k + 1} at {sample_s * 1e6:g} us is outside the "
                              f"simulated {time_s[0] * 1e6:g} to {time_s[-1] * 1e6:g} us")
        sample = float(np.interp(sample_s, time_s, vc))
        inside = (time_s >= sample_s - SETTLE_WINDOW_S) & (time_s <= sample_s)
        window = np.concatenate([vc[inside], [float(np.interp(sample_s - SETTLE_WINDOW_S, time_s, vc))]])
        drift = float(np.max(np.abs(window - sample)))
        if drift > tolerance_v:
            raise RecordError(f"transient: vc moves {drift * 1e3:.3f} mV in the {SETTLE_WINDOW_S * 1e6:g} us "
                              f"before the sample of step {k + 1}, more than {tolerance_v * 1e3:.3f} mV "
                              f"({SETTLE_PX} px), so it has not settled")
        samples.append(sample)
    return samples


def bandwidth_khz(table: np.ndarray, deck_khz: float, source: str) -> float:
    frequency, magnitude = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise RecordError(f"{source}: the frequency response is garbled")
    try:
        f3db = crossing_down(frequency, magnitude, magnitude[0] / math.sqrt(2)) / 1e3
    except FitError as error:
        raise RecordError(f"{source}: {error}") from None
    if abs(f3db / deck_khz - 1) > DECK_AGREEMENT:
        raise RecordError(f"{source}: -3 dB at {f3db:.4g} kHz from the table, {deck_khz:.4g} kHz from the "
                          "deck's own meas")
    return f3db


def uniform_offset(text: str, source: str) -> float:
    """Offset at out, where the trim is searched."""
    out, first, last = (printed(text, name, source) for name in ("out", "vb_first", "vb_last"))
    return position(out, first, last) - CENTRE_PX


def two_spot_row(corner: str, case: Case, vc: float) -> tuple[Case, float, float]:
    if not 0.0 <= vc <= 2.0:
        raise RecordError(f"{corner}: vc = {vc} V for {case}, outside any sane range")
    at = position(vc, VB_FIRST_V, VB_LAST_V)
    return case, at, weighted_mean(case.currents)


@dataclass(frozen=True)
class WindowPoint:
    width: int
    stray: int | None      # None for the tracked spot alone
    on: bool

    @property
    def pixels(self) -> range:
        first = TRACKED_PIXEL - (self.width - 1) // 2
        return range(first, first + self.width)

    @property
    def lit(self) -> dict[int, float]:
        return {TRACKED_PIXEL: TRACKED_A} | ({} if self.stray is None else {self.stray: STRAY_A})

    @property
    def shut(self) -> frozenset[int]:
        if not self.on:
            return frozenset()
        return frozenset(range(FIRST_PIXEL, LAST_PIXEL + 1)) - frozenset(self.pixels)


def window_points(widths=WINDOW_WIDTHS) -> list[WindowPoint]:
    points = []
    for width in widths:
        for on in (True, False):
            alone = WindowPoint(width, None, on)
            points.append(alone)
            points += [WindowPoint(width, stray, on) for stray in range(FIRST_PIXEL, LAST_PIXEL + 1)
                       if stray not in alone.pixels]
    return points


def window_rows(points: list[WindowPoint], text: str, source: str) -> list[tuple[WindowPoint, float, float]]:
    """Each point with a stray, its reading and the reading of the tracked spot alone, in px."""
    readings = {}
    for n, point in enumerate(points):
        vc = printed(text, f"case_{n}", source)
        if not 0.0 <= vc <= 2.0:
            raise RecordError(f"{source}: vc = {vc} V for {point}, outside any sane range")
        readings[point] = position(vc, VB_FIRST_V, VB_LAST_V)
    rows = []
    for point in points:
        if point.stray is None:
            continue
        alone = WindowPoint(point.width, None, point.on)
        if alone not in readings:
            raise RecordError(f"{source}: no reading of the tracked spot alone in the {point.width} px window")
        rows.append((point, readings[alone], readings[point]))
    return rows


# JOBS

def model_two_spot(corner: Corner, work: Path) -> list[tuple[Case, float, float]]:
    cases = two_spot_cases(SEPARATIONS, MODEL_RATIOS)
    text = run_ngspice(work, "two_spot", model_sweep_deck(corner.vdd, corner.cell, corner.osdi, cases))
    return [two_spot_row(corner.name, case, printed(text, f"case_{n}", f"{work}/two_spot.log"))
            for n, case in enumerate(cases)]


def model_window(corner: Corner, work: Path) -> list[tuple[WindowPoint, float, float]]:
    points = window_points()
    deck = model_points_deck("Icentra model, a tracked spot in a window and a stray spot outside it", corner.vdd,
                             corner.cell, corner.osdi, [(point.lit, point.shut) for point in points])
    return window_rows(points, run_ngspice(work, "window", deck), f"{work}/window.log")


def transistor_two_spot(corner: Corner, work: Path, ratio: float,
                        separations=TRANSISTOR_SEPARATIONS) -> list[tuple[Case, float, float]]:
    cases = [Case((FIRST_PIXEL + LAST_PIXEL - separation) // 2, separation, ratio) for separation in separations]
    name = f"two_spot_{ratio:.4f}"
    table = work / f"{name}.txt"
    table.unlink(missing_ok=True)
    run_ngspice(work, name, transistor_steps_deck((ROOT / TWO_SPOT_DECK).read_text(), corner, cases, table.name))
    wave = read_table(table, 1)
    try:
        samples = settled_samples(wave[:, 0], wave[:, 1], len(cases))
    except RecordError as error:
        raise RecordError(f"{table}: {error}") from None
    return [two_spot_row(corner.name, case, vc) for case, vc in zip(cases, samples)]


def bandwidth(corner: Corner, work: Path, idc_na: float, transistors: bool) -> float:
    name = f"bandwidth_{'transistors' if transistors else 'model'}_{idc_na:g}n"
    table = work / f"{name}.txt"
    table.unlink(missing_ok=True)
    template = (ROOT / BANDWIDTH_DECK).read_text()
    deck = (transistor_bandwidth_deck if transistors else model_bandwidth_deck)(template, corner, idc_na, table.name)
    text = run_ngspice(work, name, deck)
    return bandwidth_khz(read_table(table, 1), printed(text, "f3db_khz", f"{work}/{name}.log"), str(table))


def trim_offset(corner: Corner, work: Path, code: int, transistors: bool) -> float:
    name = f"trim_{'transistors' if transistors else 'model'}_{code:02d}"
    template = (ROOT / UNIFORM_DECK).read_text()
    deck = (transistor_uniform_deck if transistors else model_uniform_deck)(template, corner, TRIM_LIGHT_A, code)
    return uniform_offset(run_ngspice(work, name, deck), f"{work}/{name}.log")


def run_jobs(jobs: dict) -> dict:
    """Runs every job at most WORKERS at a time. On the first failure the queue is dropped and
    the simulations already running are let finish, so no ngspice is left behind."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(function, *args): key for key, (function, *args) in jobs.items()}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            for future in pending:
                future.cancel()
            wait(pending)
            raise failed[0].exception()
    return {key: future.result() for future, key in futures.items()}


# RECORDS

def write_record(path: Path, comment: str, columns: str, rows: list[str]) -> int:
    text = f"# {comment}\n{columns}\n" + "".join(row + "\n" for row in rows)
    partial = path.with_suffix(".csv.partial")
    partial.write_text(text)
    partial.replace(path)
    return len(text.encode())


def two_spot_lines(corner: str, rows, netlist: str | None = None) -> list[str]:
    lines = []
    for case, at, mean in rows:
        first, second = case.currents[case.first_pixel], case.currents[case.first_pixel + case.separation]
        fields = [corner, str(case.first_pixel), str(case.separation), significant(case.ratio, 4),
                  significant(first * 1e9, 5), significant(second * 1e9, 5), f"{at:.4f}", significant(mean, 6),
                  significant(at - mean, 4)]
        lines.append(",".join(fields + ([netlist] if netlist else [])))
    return lines


def window_lines(corner: str, rows) -> list[str]:
    lines = []
    for point, alone, at in rows:
        fields = [corner, str(point.width), str(point.pixels[0]), str(point.pixels[-1]), str(TRACKED_PIXEL),
                  str(point.stray), "on" if point.on else "off", f"{alone:.4f}", f"{at:.4f}",
                  significant(at - alone, 4)]
        lines.append(",".join(fields))
    return lines


def transistor_two_spot_rows(results: dict) -> list:
    rows = [row for ratio in TRANSISTOR_RATIOS for row in results[("two_spot", "transistors", ratio)]]
    return sorted(rows, key=lambda row: (row[0].separation, row[0].ratio))


def separation_rows(results: dict) -> list[tuple[Case, float, float, float]]:
    """Each case at the wide corner with the model's position and the transistors'."""
    model = {case: at for case, at, _ in results[("two_spot", "model", WIDE_CORNER)]}
    rows = []
    for ratio in WIDE_RATIOS:
        for case, at, mean in results[("two_spot", "wide", ratio)]:
            if case not in model:
                raise RecordError(f"the model's sweep at {WIDE_CORNER} has no {case}")
            rows.append((case, mean, model[case], at))
    return sorted(rows, key=lambda row: (row[0].separation, row[0].ratio))


def separation_lines(rows, netlist: str) -> list[str]:
    lines = []
    for case, mean, model, drawn in rows:
        first, second = case.currents[case.first_pixel], case.currents[case.first_pixel + case.separation]
        fields = [WIDE_CORNER, str(case.first_pixel), str(case.separation), significant(case.ratio, 4),
                  significant(first * 1e9, 5), significant(second * 1e9, 5), significant(mean, 6), f"{model:.4f}",
                  f"{drawn:.4f}", significant(model - mean, 4), significant(drawn - mean, 4), netlist]
        lines.append(",".join(fields))
    return lines


def write_records(out: Path, results: dict, names: list[str], netlist: str, source: str,
                  wide_netlist: str) -> dict[str, int]:
    transistors = f"the transistors at {TRANSISTOR_CORNER} without mismatch ({NETLIST_WORDS[netlist]})"
    out.mkdir(parents=True, exist_ok=True)
    sizes = {}

    def record(filename: str, what: str, columns: str, rows: list[str]) -> None:
        sizes[filename] = write_record(out / filename, f"{source}; {what}", columns, rows)

    record("two_spot_model.csv",
           "every row is the fitted Verilog-A model at its corner, a DC operating point with the trim at code 16 "
           "and the brighter spot at 90 nA; the transistors are in two_spot_transistors.csv",
           TWO_SPOT_COLUMNS,
           [line for name in names for line in two_spot_lines(name, results[("two_spot", "model", name)])])

    record("two_spot_transistors.csv",
           f"every row is {transistors}, vc read 2 us before the end of a 150 us step of a transient after "
           "moving less than 0.002 px in the 30 us before; the model is in two_spot_model.csv",
           TWO_SPOT_COLUMNS + ",netlist",
           two_spot_lines(TRANSISTOR_CORNER, transistor_two_spot_rows(results), netlist))

    record("two_spot_separations.csv",
           f"every separation from 1 to 15 px with the window off at {WIDE_CORNER}, the trim at code 16 and the "
           "brighter spot at 90 nA, the pair centred on the array; model_px is the fitted Verilog-A model's DC "
           f"operating point and transistor_px the transistors at {WIDE_CORNER} without mismatch "
           f"({NETLIST_WORDS[wide_netlist]}), vc read as in two_spot_transistors.csv",
           SEPARATION_COLUMNS, separation_lines(separation_rows(results), wide_netlist))

    lines = []
    for name in names:
        lines += [f"{name},{idc_na:g},{significant(results[('bandwidth', name, idc_na)], 5)},model"
                  for idc_na in BANDWIDTH_NA]
        if name == TRANSISTOR_CORNER:
            lines += [f"{name},{idc_na:g},{significant(results[('bandwidth', 'transistors', idc_na)], 5)},{netlist}"
                      for idc_na in TRANSISTOR_BANDWIDTH_NA]
    record("bandwidth_model.csv",
           "benches/bandwidth.sp with pixels 5 and 12 at iph_na and iac = iph_na*3.1/11.6 in antiphase, source "
           f"model is the fitted Verilog-A model at each corner and source {netlist} is {transistors}",
           BANDWIDTH_COLUMNS, lines)

    record("trim_codes_model.csv",
           "every row is the fitted Verilog-A model at its corner on benches/uniform.sp, uniform 10 nA on all "
           "sixteen pixels, offset at out from 8.5 px; the transistors are in trim_codes_transistors.csv",
           TRIM_COLUMNS,
           [f"{name},{code},{significant(results[('trim', name, code)], 5)}" for name in names for code in CODES])

    record("trim_codes_transistors.csv",
           f"every row is {transistors} on benches/uniform.sp, uniform 10 nA on all sixteen pixels, offset at out "
           "from 8.5 px; the model is in trim_codes_model.csv",
           TRIM_COLUMNS + ",netlist",
           [f"{TRANSISTOR_CORNER},{code},{significant(results[('trim', 'transistors', code)], 5)},{netlist}"
            for code in TRANSISTOR_CODES])

    record("window_model.csv",
           f"every row is the fitted Verilog-A model at its corner, a DC operating point with the trim at code 16, "
           f"a tracked spot of {TRACKED_A * 1e9:g} nA on pixel {TRACKED_PIXEL} in the middle of a window of window_px "
           f"pixels and a stray spot of {STRAY_A * 1e9:g} nA outside it; with the window on every pixel outside it "
           "is shut, with it off every pixel is enabled; shift_px is the reading less that of the tracked spot "
           "alone in the same state",
           WINDOW_COLUMNS,
           [line for name in names for line in window_lines(name, results[("window", name)])])
    return sizes


# SUMMARY

def least_squares_step(points: dict[int, float]) -> float:
    codes = np.array(list(points), dtype=float)
    offsets = np.array(list(points.values()))
    return float(np.polyfit(codes, offsets, 1)[0])


def print_summary(results: dict, names: list[str]) -> None:
    print("worst two-spot |error| on the model, px")
    print("separation " + " ".join(f"{name:>8}" for name in names))
    for separation in SEPARATIONS:
        worst = [max(abs(at - mean) for case, at, mean in results[("two_spot", "model", name)]
                     if case.separation == separation) for name in names]
        print(f"{separation:>10} " + " ".join(f"{value:8.4f}" for value in worst))

    model = {case: at - mean for case, at, mean in results[("two_spot", "model", TRANSISTOR_CORNER)]}
    print(f"two-spot error at {TRANSISTOR_CORNER}, px")
    print("separation    ratio    model transistors")
    gaps: dict[int, float] = {}
    for case, at, mean in transistor_two_spot_rows(results):
        gaps[case.separation] = max(gaps.get(case.separation, 0.0), abs(model[case] - (at - mean)))
        print(f"{case.separation:>10} {case.ratio:8.4f} {model[case]:8.4f} {at - mean:11.4f}")
    two_spot_gap = max(gaps.values())

    print(f"worst two-spot |error| at {WIDE_CORNER}, window off, over ratios 1/9 to 9, px")
    print("separation    model transistors")
    worst: dict[int, list[float]] = {}
    for case, mean, model_at, drawn_at in separation_rows(results):
        pair = worst.setdefault(case.separation, [0.0, 0.0])
        pair[0] = max(pair[0], abs(model_at - mean))
        pair[1] = max(pair[1], abs(drawn_at - mean))
    for separation, (model_worst, drawn_worst) in sorted(worst.items()):
        print(f"{separation:>10} {model_worst:8.4f} {drawn_worst:11.4f}")

    print("worst two-spot gap of the model from the transistors, px")
    print("separation      gap")
    for separation, gap in sorted(gaps.items()):
        print(f"{separation:>10} {gap:8.4f}")

    print("worst shift of the reading by a stray spot outside the window, px")
    print("    corner   window       on      off")
    for name in names:
        for width in WINDOW_WIDTHS:
            worst = {on: max(abs(at - alone) for point, alone, at in results[("window", name)]
                             if point.width == width and point.on == on) for on in (True, False)}
            print(f"{name:>10} {width:>8} {worst[True]:8.4f} {worst[False]:8.4f}")

    print(f"bandwidth at {TRANSISTOR_CORNER}, kHz")
    print("    iph_na    model transistors")
    bandwidth_gap = 0.0
    for idc_na in TRANSISTOR_BANDWIDTH_NA:
        fitted = results[("bandwidth", TRANSISTOR_CORNER, idc_na)]
        drawn = results[("bandwidth", "transistors", idc_na)]
        bandwidth_gap = max(bandwidth_gap, abs(fitted / drawn - 1))
        print(f"{idc_na:>10g} {fitted:8.2f} {drawn:11.2f}")

    print(f"offset at {TRANSISTOR_CORNER} under uniform 10 nA, px")
    print("      code    model transistors")
    trim_gap = 0.0
    for code in TRANSISTOR_CODES:
        fitted = results[("trim", TRANSISTOR_CORNER, code)]
        drawn = results[("trim", "transistors", code)]
        trim_gap = max(trim_gap, abs(fitted - drawn))
        print(f"{code:>10} {fitted:8.4f} {drawn:11.4f}")

    print(f"worst gap of the model from the transistors at {TRANSISTOR_CORNER}: two-spot error {two_spot_gap:.4f} px, "
          f"bandwidth {100 * bandwidth_gap:.1f} %, offset {trim_gap:.4f} px")
    steps = [f"{name} model {least_squares_step({code: results[('trim', name, code)] for code in CODES}):.4f}"
             for name in names]
    drawn_step = least_squares_step({code: results[("trim", "transistors", code)] for code in TRANSISTOR_CODES})
    print("code step, px: " + ", ".join(steps) + f", {TRANSISTOR_CORNER} transistors {drawn_step:.4f}")


# ENTRY

def plan_jobs(corners: list[Corner], work: Path) -> dict:
    """Every simulation, keyed by what it measures, the longest first."""
    typical = next(corner for corner in corners if corner.name == TRANSISTOR_CORNER)
    folders = {corner.name: work / corner.name for corner in corners}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    typical_folder = folders[TRANSISTOR_CORNER]

    wide = next(corner for corner in corners if corner.name == WIDE_CORNER)
    jobs = {}
    for ratio in WIDE_RATIOS:
        jobs[("two_spot", "wide", ratio)] = (transistor_two_spot, wide, folders[WIDE_CORNER], ratio, WIDE_SEPARATIONS)
    for ratio in TRANSISTOR_RATIOS:
        jobs[("two_spot", "transistors", ratio)] = (transistor_two_spot, typical, typical_folder, ratio)
    for corner in corners:
        jobs[("two_spot", "model", corner.name)] = (model_two_spot, corner, folders[corner.name])
        jobs[("window", corner.name)] = (model_window, corner, folders[corner.name])
    for idc_na in TRANSISTOR_BANDWIDTH_NA:
        jobs[("bandwidth", "transistors", idc_na)] = (bandwidth, typical, typical_folder, idc_na, True)
    for code in TRANSISTOR_CODES:
        jobs[("trim", "transistors", code)] = (trim_offset, typical, typical_folder, code, True)
    for corner in corners:
        for idc_na in BANDWIDTH_NA:
            jobs[("bandwidth", corner.name, idc_na)] = (bandwidth, corner, folders[corner.name], idc_na, False)
        for code in CODES:
            jobs[("trim", corner.name, code)] = (trim_offset, corner, folders[corner.name], code, False)
    return jobs


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 tools/model_records.py")
    parser.add_argument("--run", type=Path, required=True, help="model bench run, holding one folder a corner")
    parser.add_argument("--out", type=Path, default=Path("doc/records"), help="folder of the records")
    parser.add_argument("--work", type=Path, default=Path("build/model_records"), help="folder of the decks and logs")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "tools/model_records.py", *argv])
    os.environ["OMP_NUM_THREADS"] = "1"
    started = time.monotonic()

    try:
        corners = find_corners(args.run)
        if shutil.which("ngspice") is None:
            raise RecordError("ngspice is not on PATH")
        typical = next(corner for corner in corners if corner.name == TRANSISTOR_CORNER)
        wide = next((corner for corner in corners if corner.name == WIDE_CORNER), None)
        if wide is None:
            raise RecordError(f"{args.run} has no {WIDE_CORNER} folder, the two-spot record at every separation "
                              "needs it")
        netlist = netlist_kind(typical.netlist.read_text(errors="replace"))
        wide_netlist = netlist_kind(wide.netlist.read_text(errors="replace"))
        date = run_date(corners)
        names = [corner.name for corner in corners]
        results = run_jobs(plan_jobs(corners, args.work))
        source = f"Generated by {command} from the model bench run of {date} at {', '.join(names)}"
        sizes = write_records(args.out, results, names, netlist, source, wide_netlist)
    except (RecordError, BenchError, FitError, ValueError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    print(f"model records from {args.run} ({date}) at {', '.join(names)}, transistors at {TRANSISTOR_CORNER} "
          f"({netlist}), {time.monotonic() - started:.0f} s")
    print_summary(results, names)
    print("records in " + str(args.out) + ": "
          + ", ".join(f"{name} {size / 1e3:.0f} kB" for name, size in sizes.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
