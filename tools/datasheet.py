#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import shlex
import statistics
import sys
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icentra.extract import position  # noqa: E402
from icentra.geometry import FIRST_PIXEL, LAST_PIXEL, VB_FIRST_V, VB_LAST_V  # noqa: E402
from icentra.post import NUMBER, RunLogError, parse_run_log  # noqa: E402
from icentra.trim import CODE_MAX, CODE_MIN, CODE_NEUTRAL  # noqa: E402

CONFIG = "signoff/icentra.toml"
RUN_NAME = "icentra"
VERDICTS = ("PASS", "OPEN")

# RUN FOLDER
TABLE = "spec/table.md"
VALUES = "spec/values.csv"
REPORT = "report.json"
NETLISTS = "netlists"
SCAN_LOG = "spec/scan/{corner}/run.log"
VC_LOAD_LOG = "spec/vc_load/{corner}/run.log"
TRIM_SAMPLES = "spec/trim"
LARGE_STEP_10N = "spec/large_step/tt/large_step_10n.txt"
LARGE_STEP_1N = "spec/large_step/tt/large_step_1n.txt"
SPOT_HOP = "spec/spot_hop/tt/spot_hop.txt"
WRDATA_NAMES = ["time", "v(vc)"]  # header line under wr_vecnames
MODEL_LOG = "spec/model/{corner}/command.log"
LARGE_STEP_LOG = "spec/large_step/{corner}/post.log"
SPOT_HOP_LOG = "spec/spot_hop/{corner}/post.log"

# Figures of the model bench, as it prints them
MODEL_FIGURES = (
    ("gap_px", "Largest gap between the model's and the transistors' two-spot errors", "px", 4),
    ("transistor_two_spot_px", "Transistors' worst two-spot error, specification case", "px", 3),
    ("model_two_spot_px", "Model's worst two-spot error, specification case", "px", 3),
    ("model_worst_two_spot_px", "Model's worst two-spot error, separations 1 to 8 px, ratios 1/9 to 9", "px", 3),
    ("copy_ratio", "Copy ratio at 10 nA", "", 4),
    ("tia_pole_10n_khz", "TIA pole at 10 nA", "kHz", 0),
    ("pair_slope_per_v", "Pair slope at the tap, 40 nA tail", "1/V", 3),
    ("summer_ratio", "Summer ratio at 40 nA, mid-ladder", "", 4),
    ("dac_unit_pct", "DAC unit against the summer diode's current", "%", 3),
    ("c_vc_ff", "Capacitance at vc of the core and the DAC", "fF", 0),
)
LARGE_SIGNAL_FIGURES = (
    (LARGE_STEP_LOG, "settle_10n_us", "Dark to 10 nA, settling to 0.1 px", "us", 1),
    (LARGE_STEP_LOG, "excursion_10n_px", "Dark to 10 nA, largest excursion", "px", 3),
    (LARGE_STEP_LOG, "settle_1n_us", "Dark to 1 nA, settling to 0.1 px", "us", 1),
    (LARGE_STEP_LOG, "excursion_1n_px", "Dark to 1 nA, largest excursion", "px", 3),
    (SPOT_HOP_LOG, "settle_us", "Spot hop, settling to 0.1 px", "us", 1),
    (SPOT_HOP_LOG, "excursion_px", "Spot hop, largest excursion", "px", 3),
)

# signoff drops a deck's title line from run.sp, so the light of the two step benches is
# restated here from their decks and must follow them.
LARGE_STEP_LIGHT = "pixel 12 lit from dark beside a steady spot on pixel 4"
SPOT_HOP_LIGHT = "one 10 nA spot moved from pixel 8 to pixel 9"

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
TRIM_CORNER = "tt"
SCAN_SPOT_A = 10e-9

# RECORDS
TWO_SPOT_COLUMNS = ("corner", "first_pixel", "separation_px", "ratio", "first_na", "second_na",
                    "position_px", "mean_px", "error_px")
RECORDS = {
    "two_spot_model": ("two_spot_model.csv", TWO_SPOT_COLUMNS),
    "two_spot_transistors": ("two_spot_transistors.csv", TWO_SPOT_COLUMNS + ("netlist",)),
    "bandwidth_model": ("bandwidth_model.csv", ("corner", "iph_na", "f3db_khz", "source")),
    "trim_codes_model": ("trim_codes_model.csv", ("corner", "code", "offset_px")),
    "trim_codes_transistors": ("trim_codes_transistors.csv", ("corner", "code", "offset_px", "netlist")),
}
TEXT_COLUMNS = {
    "corner": CORNERS,
    "netlist": ("schematic", "extracted", "drawn"),
    "source": ("model", "schematic", "extracted", "drawn"),
}
RATIO_RANGE = (1 / 9, 9)
RATIO_SLACK = 1e-3  # ratios are printed to a few digits, 1/9 among them

# PLOTS
PLOT_WIDTH_IN = 7.0
PLOT_DPI = 100
PLOTS = {
    "scan": "vC against spot position",
    "two_spot": "two-spot error",
    "bandwidth": "bandwidth against photocurrent",
    "trim": "offset before and after trim",
    "large_signal": "large-signal steps",
    "layout": "drawn core",
}
PLOT_RECORDS = {
    "two_spot": ("two_spot_model", "two_spot_transistors"),
    "bandwidth": ("bandwidth_model",),
    "trim": ("trim_codes_model", "trim_codes_transistors"),
}

CELL_WORDS = {"core": "core", "bias": "bias", "tia": "TIAs", "trim_dac": "DAC"}
NETLIST_MARKERS = {"schematic": "o", "extracted": "s", "drawn": "D"}
NETLIST_WORDS = {
    "schematic": "circles on the schematic",
    "extracted": "squares with the core from its extraction and the other blocks on the schematic",
    "drawn": "diamonds with every block from its extraction",
}


class DatasheetError(Exception):
    pass


def _finite(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def _read(path: Path, what: str) -> str:
    if not path.is_file():
        raise DatasheetError(f"{what} {path} does not exist")
    return path.read_text(errors="replace")


def _words(names: list[str]) -> str:
    if len(names) <= 1:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


# RUN

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    folder: Path
    shown: str
    date: str
    verdict: str
    table: list[str]
    statuses: list[tuple[str, str]]
    values: list[Value]
    extracted: list[str]
    schematic: list[str]

    def rows(self, name: str) -> list[Value]:
        found = [value for value in self.values if value.row == name]
        if not found:
            raise DatasheetError(f"{self.folder / VALUES} has no row {name}")
        return found


def _report(folder: Path) -> tuple[str, str]:
    path = folder / REPORT
    try:
        report = json.loads(_read(path, "signoff report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if report.get("name") != RUN_NAME:
        raise DatasheetError(f"{path} is a run of '{report.get('name')}', not of {CONFIG}")
    verdict = report.get("verdict")
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {verdict}, a datasheet needs a whole run that ended "
                             f"SIGNOFF {' or SIGNOFF '.join(VERDICTS)}")
    if report.get("not_run"):
        raise DatasheetError(f"{path}: checks {', '.join(report['not_run'])} were not run, "
                             "a datasheet needs a whole run")

    # report.json carries no date of its own, so the file's time stands for the run's end
    stamp = datetime.fromtimestamp(path.stat().st_mtime, tz=timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC"), verdict


def _table(folder: Path) -> tuple[list[str], list[tuple[str, str]]]:
    path = folder / TABLE
    lines = [line.rstrip() for line in _read(path, "specification table").splitlines() if line.strip()]
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if len(lines) < 3 or lines[0] != header or not re.fullmatch(r"\|(?:---\|)+", lines[1]):
        raise DatasheetError(f"{path} does not start with signoff's header '{header}' and its rule")
    statuses = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != 8:
            raise DatasheetError(f"{path} line {number}: not a row of eight cells: '{line}'")
        statuses.append((cells[0], cells[7]))
    return lines, statuses


def _values(folder: Path) -> list[Value]:
    path = folder / VALUES
    lines = _read(path, "value list").splitlines()
    header = ["row", "where", "value", "unit", "netlist"]
    reader = csv.reader(lines)
    try:
        first = next(reader)
    except StopIteration:
        raise DatasheetError(f"{path} is empty") from None
    if first != header:
        raise DatasheetError(f"{path} line 1: header {first}, expected {header}")
    values = []
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        where = f"{path} line {number}"
        if len(fields) != len(header):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(header)}")
        row, place, text, unit, netlist = (item.strip() for item in fields)
        if not row or not place:
            raise DatasheetError(f"{where}: the row or its place is empty")
        values.append(Value(row, place, _finite(text, where), unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def _netlists(folder: Path) -> tuple[list[str], list[str]]:
    path = folder / NETLISTS
    if not path.is_dir():
        raise DatasheetError(f"netlist folder {path} does not exist")
    extracted, schematic = [], []
    for netlist in sorted(path.glob("*.spice")):
        if netlist.name.endswith(".schematic.spice"):
            schematic.append(netlist.name.removesuffix(".schematic.spice"))
        elif "extracted" in (netlist.read_text(errors="replace").splitlines() or [""])[0]:
            extracted.append(netlist.stem)
        else:
            raise DatasheetError(f"{netlist} is neither a schematic nor an extraction")
    if not extracted and not schematic:
        raise DatasheetError(f"{path} holds no netlists")
    return extracted, schematic


def read_run(folder: Path) -> Run:
    if not folder.is_dir():
        raise DatasheetError(f"run folder {folder} does not exist; make it with 'signoff run {CONFIG}'")
    date, verdict = _report(folder)
    table, statuses = _table(folder)
    extracted, schematic = _netlists(folder)
    shown = os.path.relpath(folder) if not os.path.relpath(folder).startswith("..") else str(folder)
    return Run(folder, shown, date, verdict, table, statuses, _values(folder), extracted, schematic)


def bench_source(cells: Path) -> str:
    """Which blocks of a bench's run were extracted and which were schematics, from its cells.spice."""
    text = _read(cells, "bench netlist")
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    extracted = [name for name in names
                 if re.search(rf"^\*\s*{re.escape(name)}, extracted\b", text, re.MULTILINE)]
    schematic = [name for name in names if name in CELL_WORDS and name not in extracted]
    if not names:
        raise DatasheetError(f"{cells} defines no subcircuit")
    if not extracted:
        return "transistors, every block on the schematic"
    if not schematic:
        return "transistors, every block from its extraction"
    words = _words([CELL_WORDS.get(name, name) for name in extracted])
    return (f"transistors, with the {words} from its extraction and the "
            f"{_words([CELL_WORDS[name] for name in schematic])} on the schematic")


# RECORDS

@dataclass
class Record:
    path: Path
    comment: str
    rows: list[dict] = field(default_factory=list)

    @property
    def standin(self) -> bool:
        return "stand-in" in self.comment.lower()

    def describe(self) -> str:
        if self.standin:
            return f"`{self.path.name}`, a synthetic stand-in"
        origin = self.comment.split(";")[0]
        return f"`{self.path.name}`, {origin[0].lower()}{origin[1:]}"


def _check_row(row: dict, where: str) -> None:
    if "ratio" in row:
        low, high = RATIO_RANGE
        if not low * (1 - RATIO_SLACK) <= row["ratio"] <= high * (1 + RATIO_SLACK):
            raise DatasheetError(f"{where}: ratio {row['ratio']} is outside 1/9 to 9")
        if not 1 <= row["separation_px"] <= LAST_PIXEL - FIRST_PIXEL:
            raise DatasheetError(f"{where}: separation {row['separation_px']} px is outside 1 to 15")
        if not FIRST_PIXEL <= row["first_pixel"] <= LAST_PIXEL - row["separation_px"]:
            raise DatasheetError(f"{where}: the second spot of first pixel {row['first_pixel']} is off the array")
    if "code" in row and not (CODE_MIN <= row["code"] <= CODE_MAX and row["code"] == int(row["code"])):
        raise DatasheetError(f"{where}: code {row['code']} is not a 5-bit code")
    if "iph_na" in row and row["iph_na"] <= 0:
        raise DatasheetError(f"{where}: photocurrent {row['iph_na']} nA is not positive")


def read_record(folder: Path, name: str) -> Record:
    filename, columns = RECORDS[name]
    path = folder / filename
    lines = _read(path, f"record {name}").splitlines()
    if not lines or not lines[0].startswith("# Generated by"):
        raise DatasheetError(f"{path} line 1: expected '# Generated by ...'")
    record = Record(path, lines[0].removeprefix("#").strip())
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or tuple(item.strip() for item in header) != columns:
        raise DatasheetError(f"{path} line 2: header {header}, expected {','.join(columns)}")
    for number, fields in enumerate(reader, start=3):
        if not fields:
            continue
        where = f"{path} line {number}"
        if len(fields) != len(columns):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(columns)}")
        row = {}
        for column, text in zip(columns, (item.strip() for item in fields)):
            if column in TEXT_COLUMNS:
                allowed = TEXT_COLUMNS[column]
                if text not in allowed:
                    raise DatasheetError(f"{where}: {column} '{text}' is not one of {', '.join(allowed)}")
                row[column] = text
            else:
                row[column] = _finite(text, f"{where}, {column}")
        _check_row(row, where)
        record.rows.append(row)
    if not record.rows:
        raise DatasheetError(f"{path} holds no data")
    return record


# SCAN

def scan_points(run_folder: Path, corner: str) -> tuple[list[int], list[float], list[float]]:
    """Lit pixel, vC and position of each step of one corner's scan."""
    path = run_folder / SCAN_LOG.format(corner=corner)
    try:
        log = parse_run_log(_read(path, f"scan log at {corner}"))
    except RunLogError as error:
        raise DatasheetError(f"{path}: {error}") from None
    pixels, voltages, positions = [], [], []
    for step in log.steps:
        if len(step.lit) != 1 or not math.isclose(next(iter(step.lit.values())), SCAN_SPOT_A, rel_tol=1e-3):
            raise DatasheetError(f"{path}: step {step.number} is not one 10 nA spot ({step.lit})")
        pixels.append(next(iter(step.lit)))
        voltages.append(step.vc)
        positions.append(position(step.vc, log.vb_first, log.vb_last))
    if sorted(pixels) != list(range(FIRST_PIXEL, LAST_PIXEL + 1)):
        raise DatasheetError(f"{path}: the spot does not visit each of the sixteen pixels once")
    return pixels, voltages, positions


# TRIM

@dataclass(frozen=True)
class TrimSample:
    sample: int
    code: int
    untrimmed: float
    trimmed: float


def trim_samples(run: Run) -> list[TrimSample]:
    trimmed = {}
    for value in run.rows("trimmed_offset"):
        match = re.fullmatch(rf"{TRIM_CORNER} sample (\d+)", value.where)
        if not match:
            raise DatasheetError(f"{run.folder / VALUES}: trimmed_offset at '{value.where}', "
                                 f"expected '{TRIM_CORNER} sample N'")
        trimmed[int(match.group(1))] = value.value

    samples = []
    for sample in sorted(trimmed):
        path = run.folder / TRIM_SAMPLES / f"{TRIM_CORNER}_sample_{sample}" / "command.log"
        text = _read(path, f"trim log of sample {sample}")
        figures = {}
        for name in ("untrimmed_px", "residual_px", "code"):
            found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise DatasheetError(f"{path}: {len(found)} '{name} = ...' lines, one is expected")
            figures[name] = _finite(found[0], f"{path}, {name}")

        # A residual other than that of values.csv means the folder is another sample's or another run's
        if abs(figures["residual_px"] - trimmed[sample]) > 1e-5:
            raise DatasheetError(f"{path}: residual {figures['residual_px']} px, but {VALUES} gives "
                                 f"{trimmed[sample]} px for {TRIM_CORNER} sample {sample}")
        samples.append(TrimSample(sample, int(figures["code"]), figures["untrimmed_px"], trimmed[sample]))
    return samples


def model_steps(record: Record) -> dict[str, float]:
    """Least-squares offset change a code step, px, for each corner of the model's trim record."""
    steps = {}
    for corner in CORNERS:
        points = [(row["code"], row["offset_px"]) for row in record.rows if row["corner"] == corner]
        if len(points) < 2:
            raise DatasheetError(f"{record.path}: {corner} has {len(points)} codes, at least 2 are needed")
        mean_code = statistics.fmean(code for code, _ in points)
        mean_offset = statistics.fmean(offset for _, offset in points)
        spread = sum((code - mean_code) ** 2 for code, _ in points)
        if spread == 0:
            raise DatasheetError(f"{record.path}: {corner} repeats one code")
        steps[corner] = sum((code - mean_code) * (offset - mean_offset) for code, offset in points) / spread
    return steps


# WAVEFORMS

def read_wrdata(path: Path) -> tuple[list[float], list[float]]:
    """Time and v(vc) of an ngspice wrdata file of one vector."""
    lines = _read(path, "waveform").splitlines()
    times, volts = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not re.fullmatch(NUMBER, fields[0]):
            if fields != WRDATA_NAMES:
                raise DatasheetError(f"{path} line 1: vectors {' '.join(fields)}, "
                                     f"expected {' '.join(WRDATA_NAMES)}")
            continue
        if len(fields) != 2:
            raise DatasheetError(f"{path} line {number}: {len(fields)} columns, expected time and v(vc)")
        time = _finite(fields[0], f"{path} line {number}")
        if times and time < times[-1]:
            raise DatasheetError(f"{path} line {number}: time runs backwards")
        times.append(time)
        volts.append(_finite(fields[1], f"{path} line {number}"))
    if len(times) < 2:
        raise DatasheetError(f"{path} holds {len(times)} points, a waveform needs two or more")
    return times, volts


# PLOTTING

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7})
    return plt


def _save(figure, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    figure.clf()


def plot_scan(plt, scans: dict[str, tuple[list[int], list[float], list[float]]], path: Path) -> None:
    figure, (left, right) = plt.subplots(1, 2, figsize=(PLOT_WIDTH_IN, 2.8), layout="constrained")
    for corner, (pixels, voltages, positions) in scans.items():
        colour = CORNER_COLOURS[corner]
        left.plot(pixels, voltages, "o-", color=colour, markersize=3, linewidth=1, label=corner)
        right.plot(pixels, [place - pixel for pixel, place in zip(pixels, positions)], "o-", color=colour,
                   markersize=3, linewidth=1, label=corner)
    pixels = range(FIRST_PIXEL, LAST_PIXEL + 1)
    taps = [VB_FIRST_V + (pixel - FIRST_PIXEL) * (VB_LAST_V - VB_FIRST_V) / (LAST_PIXEL - FIRST_PIXEL)
            for pixel in pixels]
    left.plot(pixels, taps, "k:", linewidth=0.8, label="ladder tap")
    for axis in (left, right):
        axis.set_xticks([1, 4, 8, 12, 16])
    left.set_xlabel("lit pixel")
    left.set_ylabel("vC (V)")
    left.legend()
    right.set_xlabel("lit pixel")
    right.set_ylabel("position minus lit pixel (px)")
    _save(figure, path)


def _worst(rows: list[dict], key: str) -> dict[float, float]:
    worst: dict[float, float] = {}
    for row in rows:
        worst[row[key]] = max(worst.get(row[key], 0.0), abs(row["error_px"]))
    return dict(sorted(worst.items()))


def plot_two_spot(plt, model: Record, transistors: Record, path: Path) -> None:
    figure, axes = plt.subplots(1, 2, figsize=(PLOT_WIDTH_IN, 2.8), layout="constrained", sharey=True)
    for corner in CORNERS:
        colour = CORNER_COLOURS[corner]
        curves = [row for row in model.rows if row["corner"] == corner]
        points = [row for row in transistors.rows if row["corner"] == corner]
        for axis, key in zip(axes, ("ratio", "separation_px")):
            if curves:
                worst = _worst(curves, key)
                axis.plot(list(worst), list(worst.values()), "-", color=colour, linewidth=1,
                          label=f"{corner} model")
            for netlist, marker in NETLIST_MARKERS.items():
                chosen = [row for row in points if row["netlist"] == netlist]
                if chosen:
                    worst = _worst(chosen, key)
                    axis.plot(list(worst), list(worst.values()), marker, color=colour, markersize=4,
                              fillstyle="none", label=f"{corner} {netlist}")
    axes[0].set_xscale("log")
    axes[0].set_xticks([1 / 9, 1 / 3, 1, 3, 9], ["1/9", "1/3", "1", "3", "9"])
    axes[0].set_xlabel("second spot / first spot")
    axes[0].set_ylabel("worst |error| (px)")
    axes[1].set_xlabel("separation (px)")
    axes[1].legend(ncol=2)
    _save(figure, path)


def plot_bandwidth(plt, record: Record, path: Path) -> None:
    figure, axis = plt.subplots(figsize=(PLOT_WIDTH_IN, 2.8), layout="constrained")
    for corner in CORNERS:
        colour = CORNER_COLOURS[corner]
        rows = sorted((row for row in record.rows if row["corner"] == corner), key=lambda row: row["iph_na"])
        curve = [row for row in rows if row["source"] == "model"]
        if curve:
            axis.plot([row["iph_na"] for row in curve], [row["f3db_khz"] for row in curve], "-",
                      color=colour, linewidth=1, label=f"{corner} model")
        for source, marker in NETLIST_MARKERS.items():
            chosen = [row for row in rows if row["source"] == source]
            if chosen:
                axis.plot([row["iph_na"] for row in chosen], [row["f3db_khz"] for row in chosen], marker,
                          color=colour, markersize=4, fillstyle="none", label=f"{corner} {source}")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("photocurrent a pixel (nA)")
    axis.set_ylabel("-3 dB bandwidth (kHz)")
    axis.legend(ncol=3)
    _save(figure, path)


def plot_trim(plt, run: Run, samples: list[TrimSample], record: Record, points: Record, path: Path) -> None:
    figure, (left, right) = plt.subplots(1, 2, figsize=(PLOT_WIDTH_IN, 2.8), layout="constrained")
    numbers = [sample.sample for sample in samples]
    left.plot(numbers, [sample.untrimmed for sample in samples], "o", markersize=4, fillstyle="none",
              color="#7f7f7f", label="untrimmed (code 16)")
    left.plot(numbers, [sample.trimmed for sample in samples], "o", markersize=4, color="#1f77b4",
              label="trimmed")
    worst = max(abs(sample.trimmed) for sample in samples)
    for bound in run.rows("untrimmed_offset"):
        left.axhline(bound.value, color="#7f7f7f", linestyle=":", linewidth=0.8)
    left.axhline(0, color="black", linewidth=0.6)
    left.set_xlabel(f"mismatch sample at {TRIM_CORNER}")
    left.set_ylabel("offset (px)")
    left.set_xticks(numbers[::max(1, len(numbers) // 10)])
    left.legend(title=f"worst trimmed {worst:.3f} px", title_fontsize=7)

    for corner in CORNERS:
        rows = sorted((row for row in record.rows if row["corner"] == corner), key=lambda row: row["code"])
        right.plot([row["code"] for row in rows], [row["offset_px"] for row in rows], "-",
                   color=CORNER_COLOURS[corner], linewidth=1, label=f"{corner} model")
    for row in points.rows:
        right.plot(row["code"], row["offset_px"], NETLIST_MARKERS[row["netlist"]], markersize=5, fillstyle="none",
                   color=CORNER_COLOURS[row["corner"]])
    right.axvline(CODE_NEUTRAL, color="black", linestyle=":", linewidth=0.8)
    right.set_xlabel("trim code")
    right.set_ylabel("offset (px)")
    right.legend()
    _save(figure, path)


def plot_large_signal(plt, waves: dict[str, tuple[list[float], list[float]]], path: Path) -> None:
    figure, axes = plt.subplots(1, len(waves), figsize=(PLOT_WIDTH_IN, 2.4), layout="constrained")
    for axis, (label, (times, volts)) in zip(axes, waves.items()):
        axis.plot([1e6 * time for time in times], [position(volt) for volt in volts], linewidth=1)
        axis.set_title(label)
        axis.set_xlabel("time (us)")
    axes[0].set_ylabel("position (px)")
    _save(figure, path)


# DOCUMENT

DESCRIPTION = """\
Icentra is a trimmed one-axis focal-plane centroid channel in SKY130. It takes the currents of
sixteen photodiodes and gives one voltage, vC, at the intensity-weighted centroid of the light,
for the tracking sensor beside whose pixel array it sits. Each photocurrent enters an
active-input current mirror whose copy, four times the photocurrent, feeds the tail of a PMOS
pair. One gate of each pair sits on a tap of a resistor ladder between vb_first (pixel 1) and
vb_last (pixel 16) and the other on vC, and an NMOS summer closes the loop on vC. A 5-bit
current DAC at vC trims the offset on the production tester."""

PORTS = """\
| Port | Direction | Description |
|---|---|---|
| ph1 … ph16 | input | photodiode cathodes; each photodiode sinks 1 nA to 100 nA from its pin, an unlit pixel none |
| vb_first, vb_last | input | ladder ends, 0.250 V at pixel 1 and 0.475 V at pixel 16 |
| vc | output | centroid voltage, 1 + 15·(vC − vb_first)/(vb_last − vb_first) pixels; capacitive load only (1 pF nominal), at most 10 pA of DC load |
| trim0 … trim4 | input | static trim code, offset binary, code 16 gives no correction; a higher code lowers vC by about 0.05 px a step |
| ibias | input | 1 uA into the pin |
| vdd, vss | supply | 1.71 V to 1.89 V |"""

CONDITIONS = """\
| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd to vss | 1.71 | 1.8 | 1.89 | V |
| Temperature | 0 | 27 | 70 | C |
| Photocurrent of a lit pixel | 1 | | 100 | nA |
| Bias current into ibias | | 1 | | uA |
| vb_first | | 0.250 | | V |
| vb_last | | 0.475 | | V |
| Capacitance on vc | | 1 | | pF |
| DC load on vc | | | 10 | pA |"""


@dataclass
class Inputs:
    run: Run
    records: dict[str, Record]
    leave_out: dict[str, str]
    scans: dict[str, tuple[list[int], list[float], list[float]]] = field(default_factory=dict)
    scan_source: str = ""
    resistances: list[tuple[str, float]] = field(default_factory=list)
    load_source: str = ""
    samples: list[TrimSample] = field(default_factory=list)
    trim_source: str = ""
    steps: dict[str, float] = field(default_factory=dict)
    waves: dict[str, tuple[list[float], list[float]]] = field(default_factory=dict)
    step_source: str = ""
    hop_source: str = ""
    model_table: str = ""
    model_source: str = ""
    large_table: str = ""
    large_source: str = ""


def gather(run: Run, records_folder: Path, layout_plot: Path, leave_out: dict[str, str]) -> Inputs:
    """Reads every input that the kept plots and the text need, before anything is drawn."""
    needed = [name for plot, names in PLOT_RECORDS.items() if plot not in leave_out for name in names]
    inputs = Inputs(run, {name: read_record(records_folder, name) for name in needed}, leave_out)

    for corner in CORNERS:
        path = run.folder / VC_LOAD_LOG.format(corner=corner)
        found = re.findall(rf"^rout_mohm = ({NUMBER})\s*$", _read(path, f"vc_load log at {corner}"), re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} 'rout_mohm = ...' lines, one is expected")
        inputs.resistances.append((corner, _finite(found[0], str(path))))
    inputs.load_source = bench_source((run.folder / VC_LOAD_LOG.format(corner=CORNERS[0])).parent / "cells.spice")

    if "scan" not in leave_out:
        inputs.scans = {corner: scan_points(run.folder, corner) for corner in CORNERS}
        inputs.scan_source = bench_source((run.folder / SCAN_LOG.format(corner=CORNERS[0])).parent / "cells.spice")

    if "trim" not in leave_out:
        inputs.samples = trim_samples(run)
        inputs.trim_source = bench_source(run.folder / TRIM_SAMPLES
                                          / f"{TRIM_CORNER}_sample_{inputs.samples[0].sample}" / "cells.spice")
        inputs.steps = model_steps(inputs.records["trim_codes_model"])

    if "large_signal" not in leave_out:
        inputs.waves = {label: read_wrdata(run.folder / name) for label, name in
                        (("10 nA step", LARGE_STEP_10N), ("1 nA step", LARGE_STEP_1N), ("spot hop", SPOT_HOP))}
        inputs.step_source = bench_source((run.folder / LARGE_STEP_10N).parent / "cells.spice")
        inputs.hop_source = bench_source((run.folder / SPOT_HOP).parent / "cells.spice")

    inputs.model_table = figure_table(run, [(*figure, MODEL_LOG) for figure in MODEL_FIGURES], lambda log: log)
    inputs.model_source = bench_source((run.folder / MODEL_LOG.format(corner=CORNERS[0])).parent / "cells.spice")
    inputs.large_table = figure_table(run, [(name, about, unit, digits, log)
                                            for log, name, about, unit, digits in LARGE_SIGNAL_FIGURES],
                                      lambda log: log)
    inputs.large_source = bench_source((run.folder / LARGE_STEP_LOG.format(corner=CORNERS[0])).parent / "cells.spice")

    if "layout" not in leave_out and not layout_plot.is_file():
        raise DatasheetError(f"layout picture {layout_plot} does not exist; run 'make layout_plot'")
    return inputs


def bench_figure(path: Path, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", _read(path, "bench log"), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} '{name} = ...' lines, one is expected")
    return _finite(found[0], f"{path}: {name}")


def figure_table(run: "Run", rows, log_of) -> str:
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, about, unit, digits, log in rows:
        values = [bench_figure(run.folder / log_of(log).format(corner=corner), name) for corner in CORNERS]
        lines.append(f"| {about} | {unit} | " + " | ".join(f"{value:.{digits}f}" for value in values) + " |")
    return "\n".join(lines)


class Document:
    def __init__(self, out: Path):
        self.out = out
        self.parts: list[str] = []
        self.count = 0

    def add(self, text: str) -> None:
        self.parts.append(text.rstrip() + "\n")

    def figure(self, path: Path, caption: str) -> None:
        self.count += 1
        link = os.path.relpath(path, self.out.parent)
        self.add(f"![Figure {self.count}]({link})\n\n*Figure {self.count}. {caption}*")

    def left_out(self, plot: str, reason: str) -> None:
        self.add(f"The plot of {PLOTS[plot]} is left out of this edition, because {reason}. It was "
                 f"dropped by the generator's option --leave-out {plot}, so its inputs were not read "
                 "or checked.")

    def text(self) -> str:
        return "\n".join(self.parts)


def _point_words(netlists: set[str]) -> str:
    return _words([NETLIST_WORDS[name] for name in sorted(netlists, reverse=True)])


def _run_words(run: Run) -> str:
    return f"run `{run.shown}` of {run.date}"


def _core_words(run: Run) -> str:
    extracted = [CELL_WORDS.get(name, name) for name in run.extracted]
    schematic = [CELL_WORDS.get(name, name) for name in run.schematic]
    if not extracted:
        return "Every block was simulated from its transistor schematic."
    if not schematic:
        return ("Every block (" + _words(extracted) + ") was simulated from its drawn layout, "
                "extracted by Magic with capacitance, and the top level's wire loads come from the "
                "extraction of the whole drawn channel.")
    return (f"The {_words(extracted)} was simulated from its drawn layout, extracted by Magic, "
            f"while the {_words(schematic)} are still transistor schematics with "
            "estimated wire loads, which is why signoff words every status \"on the schematic\".")


def write_datasheet(args, inputs: Inputs) -> str:
    run, records, leave_out = inputs.run, inputs.records, inputs.leave_out
    plt = _pyplot() if set(PLOTS) - set(leave_out) - {"layout"} else None
    document = Document(args.out)
    command = "python3 tools/datasheet.py " + shlex.join(args.argv)
    run_words = _run_words(run)

    # HEAD
    document.add("# Icentra centroid channel")
    document.add(f"Generated by `{command}`. `make datasheet` writes it again, so edits are lost. "
                 f"It was written from {run_words} (the time that report.json was last written, as it "
                 f"holds no date of its own), a "
                 f"whole `signoff run {CONFIG}` that ended SIGNOFF {run.verdict}, and from the "
                 f"model's records in `{os.path.relpath(args.records)}`.")
    standins = [record for record in records.values() if record.standin]
    if standins:
        document.add("Note that the records "
                     + _words([f"`{record.path.name}`" for record in standins])
                     + " are synthetic stand-ins with no simulation behind them. The plots that "
                     "draw on them show the form of the data, not the design.")
    if leave_out:
        document.add("Left out of this edition: "
                     + ", ".join(f"the plot of {PLOTS[name]} ({reason})" for name, reason in leave_out.items())
                     + ".")

    document.add("## Description")
    document.add(DESCRIPTION)

    document.add("## Ports")
    document.add(PORTS)

    document.add("## Operating conditions")
    document.add("The typical figures are those of the tt corner.")
    document.add(CONDITIONS)

    # SPECIFICATION
    document.add("## Specification")
    samples = len({value.where for value in run.rows("trimmed_offset")})
    document.add(f"The table is signoff's own from {run_words}, at the corners tt (1.8 V, 27 C), "
                 "ss_cold (ss, 1.71 V, 0 C) and ff_hot (ff, 1.89 V, 70 C). "
                 f"{_core_words(run)} Trim rows use {samples} fixed-seed mismatch samples.")
    document.add("\n".join(run.table))
    # Rows without a limit read "measured", not "met".
    unmet = [(row, status) for row, status in run.statuses if not status.startswith(("met", "measured"))]
    if unmet:
        document.add("Rows not met in this run:\n\n" + "\n".join(f"- {row}: {status}" for row, status in unmet))

    # OUTPUT LOAD
    document.add("## Output load")
    shift = max(run.rows("vc_load_shift"), key=lambda value: abs(value.value))
    document.add("vc is a high-impedance node. Its output resistance under one 1 nA spot is "
                 + _words([f"{value:.1f} Mohm at {corner}" for corner, value in inputs.resistances])
                 + f" (vc_load bench, {inputs.load_source}, {run_words}). A tester or an ADC must "
                 "therefore read vC through a buffer whose input draws at most 10 pA. That load "
                 f"moves a 1 nA spot by {shift.value:.4f} px at worst ({shift.where}), within the "
                 "0.05 px of the vc_load_shift row.")

    # TRIM
    document.add("## Trim")
    document.add("The offset is trimmed once on the production tester at 1.8 V and 27 C, and the "
                 "code is held on trim4 (MSB) to trim0 from then on. The search runs as follows.")
    document.add("- Light every pixel with a uniform 10 nA, under which an ideal channel reads 8.5 px. "
                 "The offset is the position minus 8.5 px.\n"
                 "- Starting from code 0, try each bit from trim4 down to trim0 and keep it set when "
                 "the offset is still positive with it.\n"
                 "- Measure the codes on either side of the result and of the best code measured so far.\n"
                 "- Keep the code with the smallest residual of all those measured, the lower code on a tie.")
    document.add("A higher code lowers vC by about 0.05 px a step, and code 16 gives no correction. "
                 "`make trim SEED=N` is the reference for the tester program. It writes the code and "
                 "the residual of mismatch sample N to `build/trim/seedN/trim.txt`.")
    held = [value.value for value in run.rows("held_trim_offset")]
    centred = [value.value for value in run.rows("centred_spot_offset")]
    document.add("The trim nulls the mean offset of all sixteen pairs, while a spot sees only the two "
                 f"to four pairs under it. With the code held, uniform light reads {min(held):+.3f} to "
                 f"{max(held):+.3f} px from the centre on every sample and corner (held_trim_offset), and "
                 f"a spot on pixels 8 and 9 at 10 nA each reads {min(centred):+.3f} to {max(centred):+.3f} px "
                 f"at three sigma (centred_spot_offset), both from {run_words}.")
    if "trim" not in leave_out:
        samples = inputs.samples
        codes = sorted({sample.code for sample in samples})
        worst = max(samples, key=lambda sample: abs(sample.trimmed))
        model = records["trim_codes_model"]
        document.add(f"Over the {len(samples)} mismatch samples at {TRIM_CORNER} of {run_words} "
                     f"({inputs.trim_source}), the chosen codes run from {codes[0]} to {codes[-1]} and "
                     f"the largest residual is {worst.trimmed:+.4f} px (sample {worst.sample}). The "
                     "model gives a step of "
                     + _words([f"{inputs.steps[corner]:+.4f} px a code at {corner}" for corner in CORNERS])
                     + f" ({model.describe()}).")
        filename = args.plots / "datasheet_trim.png"
        points = records["trim_codes_transistors"]
        plot_trim(plt, run, samples, model, points, filename)
        document.figure(filename, f"Left, offset of each mismatch sample at {TRIM_CORNER} at code 16 and "
                        "at its trimmed code, with the untrimmed offset's mean plus and minus three sigma "
                        f"dotted ({inputs.trim_source}, trim bench of {run_words}). Right, offset "
                        f"against code, lines from the model ({model.describe()}), points from the transistors "
                        f"({_point_words({row['netlist'] for row in points.rows})}, {points.describe()}).")
    else:
        document.left_out("trim", leave_out["trim"])

    # PERFORMANCE
    document.add("## Performance")

    document.add("### Transfer")
    if "scan" not in leave_out:
        filename = args.plots / "datasheet_scan.png"
        plot_scan(plt, inputs.scans, filename)
        document.figure(filename, "vC against the position of one 10 nA spot stepped across the sixteen "
                        f"pixels, and the read position's distance from the lit pixel, at "
                        f"{_words(list(CORNERS))} ({inputs.scan_source}, scan bench of {run_words}).")
    else:
        document.left_out("scan", leave_out["scan"])

    document.add("### Two spots")
    if "two_spot" not in leave_out:
        model, transistors = records["two_spot_model"], records["two_spot_transistors"]
        filename = args.plots / "datasheet_two_spot.png"
        plot_two_spot(plt, model, transistors, filename)
        netlists = _point_words({row["netlist"] for row in transistors.rows})
        document.figure(filename, "Worst distance of the read position from the intensity-weighted "
                        "mean of two spots, against the ratio of their photocurrents (left) and their "
                        "separation (right), taken over the other parameters. Lines are the model "
                        f"({model.describe()}), points the transistors ({netlists}, {transistors.describe()}).")
    else:
        document.left_out("two_spot", leave_out["two_spot"])

    document.add("### Bandwidth")
    if "bandwidth" not in leave_out:
        record = records["bandwidth_model"]
        filename = args.plots / "datasheet_bandwidth.png"
        plot_bandwidth(plt, record, filename)
        sources = {row["source"] for row in record.rows} - {"model"}
        points = (f"points the transistors ({_point_words(sources)})" if sources
                  else "and the record holds no transistor points")
        document.figure(filename, "-3 dB bandwidth of vC against photocurrent, from "
                        f"{record.describe()}. Lines are the model, {points}.")
    else:
        document.left_out("bandwidth", leave_out["bandwidth"])

    document.add("### Large-signal steps")
    document.add("In a dark pixel the mirror is off, and a dark clamp holds the photodiode node a few "
                 "tens of millivolts above its level at 1 nA. The first light must still pull the "
                 "node down that far and start the mirror, so the channel settles more slowly after "
                 "light appears on a dark pixel than its small-signal bandwidth suggests. The large_step "
                 f"bench has {LARGE_STEP_LIGHT}, at 10 nA and at 1 nA, and the spot_hop bench has "
                 f"{SPOT_HOP_LIGHT} with a 1 us edge ({inputs.large_source}, {run_words}). Settling is counted from the middle "
                 "of the edge to the last time the position is more than 0.1 px from its final value, "
                 "and the excursion is the largest distance by which the position leaves the span "
                 "between its start and its end. No row bounds these figures.")
    document.add(inputs.large_table)
    if "large_signal" not in leave_out:
        filename = args.plots / "datasheet_large_signal.png"
        plot_large_signal(plt, inputs.waves, filename)
        document.figure(filename, "Position read from vC against time at tt, with "
                        f"{LARGE_STEP_LIGHT} at 10 nA and at 1 nA (large_step bench, {inputs.step_source}) "
                        f"and with {SPOT_HOP_LIGHT} (spot_hop bench, {inputs.hop_source}), both from "
                        f"{run_words}.")
    else:
        document.left_out("large_signal", leave_out["large_signal"])

    # MODEL
    document.add("## Model")
    document.add("`model/icentra.va` is a Verilog-A model of the whole channel, compiled by OpenVAF "
                 "(`make model`). Each pixel's current passes a TIA pole that follows the current and "
                 "is copied with the fitted ratio. Each pair's split is a fitted function of vC minus "
                 "its tap and of its tail current, the summer adds a fitted ratio and offset, the DAC "
                 "adds (code - 16) units, and vC integrates the net current on its capacitance. The "
                 "model bench fits the parameters at each corner from the blocks (the core through its "
                 "ports, the TIA with its bias, the DAC), then runs the specification's two-spot case "
                 f"on the compiled model and on the transistors ({inputs.model_source}, {run_words}).")
    document.add(inputs.model_table)
    document.add(f"At every corner the model was set against {inputs.model_source}, and the fits "
                 "were made on the same netlist. The split is fitted "
                 "over 8 px either side of each tap, and the model continues it by its slope beyond, "
                 "so two spots further apart than 8 px lie outside the fitted range, where the records "
                 "set transistor points beside the model.")

    # LAYOUT
    document.add("## Layout")
    document.add("The channel is one macro. The sixteen pairs lie in pixel order over the ladder, "
                 "with the summer at the right end, and each TIA sits over its pair at the same "
                 "33.16 um pitch, its tail dropping straight down on metal3. The bias and the DAC "
                 "sit at the summer's end. Every pin is labelled on metal at the macro's edge, and "
                 "`make layout` writes a LEF abstract of the macro beside its GDS.")
    if "layout" not in leave_out:
        document.figure(args.layout_plot, "The drawn channel with close views of the first TIA over "
                        "its pair and of the DAC, pictured from its GDS by `make layout_plot`. It shows "
                        "the layout and belongs to no simulation run.")
    else:
        document.left_out("layout", leave_out["layout"])

    return document.text()


# ENTRY

def _leave_out(items: list[str]) -> dict[str, str]:
    chosen = {}
    for item in items:
        name, _, reason = item.partition("=")
        if name not in PLOTS:
            raise DatasheetError(f"--leave-out {item}: plot '{name}' is not one of {', '.join(PLOTS)}")
        if not reason.strip():
            raise DatasheetError(f"--leave-out {item}: give the reason after '=', the datasheet prints it")
        chosen[name] = reason.strip()
    return chosen


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet.py")
    parser.add_argument("--run", type=Path, required=True, help=f"folder of a whole signoff run of {CONFIG}")
    parser.add_argument("--records", type=Path, default=Path("doc/records"), help="folder of the model's records")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    parser.add_argument("--layout-plot", type=Path, default=Path("doc/plots/channel_layout.png"))
    parser.add_argument("--leave-out", action="append", default=[], metavar="PLOT=REASON",
                        help=f"drop one plot, stating why; PLOT is one of {', '.join(PLOTS)}")
    args = parser.parse_args(argv)
    args.argv = argv

    try:
        leave_out = _leave_out(args.leave_out)
        run = read_run(args.run)
        inputs = gather(run, args.records, args.layout_plot, leave_out)
        text = write_datasheet(args, inputs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out} from {run.shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
