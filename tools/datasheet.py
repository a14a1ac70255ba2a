#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icentra.extract import position  # noqa: E402
from icentra.geometry import FIRST_PIXEL, LAST_PIXEL, VB_FIRST_V, VB_LAST_V  # noqa: E402
from icentra.post import NUMBER, RunLogError, parse_run_log  # noqa: E402
from icentra.trim import CODE_NEUTRAL  # noqa: E402

CONFIG = "signoff/icentra.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
MARKERS = {"schematic": "o", "extracted": "s", "drawn": "D"}
TRIM_CORNER = "tt"

WAVES = (("10 nA step", "spec/large_step/tt/large_step_10n.txt"), ("1 nA step", "spec/large_step/tt/large_step_1n.txt"),
         ("spot hop", "spec/spot_hop/tt/spot_hop.txt"))

TWO_SPOT = "corner,first_pixel,separation_px,ratio,first_na,second_na"
RECORDS = {name: tuple(columns.split(",")) for name, columns in (
    ("two_spot_model", TWO_SPOT + ",position_px,mean_px,error_px"),
    ("two_spot_transistors", TWO_SPOT + ",position_px,mean_px,error_px,netlist"),
    ("two_spot_separations", TWO_SPOT + ",mean_px,model_px,transistor_px,model_error_px,transistor_error_px,netlist"),
    ("bandwidth_model", "corner,iph_na,f3db_khz,source"),
    ("trim_codes_model", "corner,code,offset_px"),
    ("trim_codes_transistors", "corner,code,offset_px,netlist"),
    ("window_model", "corner,window_px,first_pixel,last_pixel,tracked_pixel,stray_pixel,window,alone_px,"
                     "position_px,shift_px"))}
WORDS = ("corner", "netlist", "source", "window")


class DatasheetError(Exception):
    pass


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read(path: Path, what: str) -> str:
    if not path.is_file():
        raise DatasheetError(f"{what} {path} does not exist")
    return path.read_text(errors="replace")


def printed(path: Path, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", read(path, "bench log"), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} '{name} = ...' lines, one is expected")
    return number(found[0], f"{path}: {name}")


def listed(names) -> str:
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# RUN

class Run:
    def __init__(self, folder: Path):
        self.folder = folder
        report_path = folder / "report.json"
        try:
            report = json.loads(read(report_path, "signoff report"))
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report_path} is not JSON: {error}") from None
        if report.get("name") != "icentra":
            raise DatasheetError(f"{report_path} is a run of '{report.get('name')}', not of {CONFIG}")
        self.verdict = report.get("verdict")
        if self.verdict not in ("PASS", "OPEN") or report.get("not_run"):
            raise DatasheetError(f"{report_path}: verdict {self.verdict}, a datasheet needs a whole run "
                                 "that ended SIGNOFF PASS or SIGNOFF OPEN")
        # report.json holds no date, so the file's time stands for the run's end
        self.date = datetime.fromtimestamp(report_path.stat().st_mtime, tz=timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

        table_path = folder / "spec/table.md"
        self.table = [line.rstrip() for line in read(table_path, "specification table").splitlines() if line.strip()]
        if len(self.table) < 3 or self.table[0] != "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |":
            raise DatasheetError(f"{table_path} does not start with signoff's header")
        cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in self.table[2:]]
        if any(len(row) != 8 for row in cells):
            raise DatasheetError(f"{table_path} has a row that is not of eight cells")
        self.statuses = [(row[0], row[7]) for row in cells]

        values_path = folder / "spec/values.csv"
        rows = list(csv.reader(read(values_path, "value list").splitlines()))
        if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{values_path} line 1: not signoff's header")
        self.values: dict[str, list[tuple[str, float]]] = {}
        for line_number, fields in enumerate(rows[1:], start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{values_path} line {line_number}: {len(fields)} fields, expected 5")
            self.values.setdefault(fields[0], []).append(
                (fields[1], number(fields[2], f"{values_path} line {line_number}")))

        netlists = sorted((folder / "netlists").glob("*.spice"))
        if not netlists:
            raise DatasheetError(f"{folder / 'netlists'} holds no netlists")
        self.schematic = [path.name.removesuffix(".schematic.spice") for path in netlists
                          if path.name.endswith(".schematic.spice")]

    def row(self, name: str) -> list[tuple[str, float]]:
        if name not in self.values:
            raise DatasheetError(f"{self.folder / 'spec/values.csv'} has no row {name}")
        return self.values[name]

    def worst(self, name: str) -> tuple[str, float]:
        return max(self.row(name), key=lambda item: abs(item[1]))

    def at_corners(self, name: str) -> list[float]:
        found = dict(self.row(name))
        if set(found) != set(CORNERS):
            raise DatasheetError(f"row {name} is not given at each of {listed(CORNERS)}")
        return [found[corner] for corner in CORNERS]


# {model.copy_ratio:.4f} in the template gives that figure's cells at tt, ss_cold and ff_hot
class Figures:
    def __init__(self, read_at, values: tuple = ()):
        self.read_at, self.values = read_at, values

    def __getattr__(self, name: str) -> "Figures":
        return Figures(self.read_at, tuple(self.read_at(name)))

    def __format__(self, spec: str) -> str:
        return " | ".join(format(value, spec) for value in self.values)


def read_record(folder: Path, name: str) -> list[dict]:
    columns = RECORDS[name]
    path = folder / f"{name}.csv"
    lines = read(path, f"record {name}").splitlines()
    if not lines or not lines[0].startswith("# Generated by"):
        raise DatasheetError(f"{path} line 1: expected '# Generated by ...'")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != columns:
        raise DatasheetError(f"{path} line 2: expected the header {','.join(columns)}")
    records = []
    for line_number, fields in enumerate(rows[1:], start=3):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path} line {line_number}: {len(fields)} fields, expected {len(columns)}")
        records.append({column: text if column in WORDS else number(text, f"{path} line {line_number}")
                        for column, text in zip(columns, fields)})
    if not records:
        raise DatasheetError(f"{path} holds no data")
    return records


def read_columns(path: Path, count: int) -> list[list[float]]:
    rows = []
    for line_number, line in enumerate(read(path, "waveform").splitlines(), start=1):
        fields = line.split()
        if line_number == 1 and fields and not re.fullmatch(NUMBER, fields[0]):
            continue
        if len(fields) != count:
            raise DatasheetError(f"{path} line {line_number}: {len(fields)} columns, expected {count}")
        rows.append([number(field, f"{path} line {line_number}") for field in fields])
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    return [list(column) for column in zip(*rows)]


def read_wave(path: Path) -> tuple[list[float], list[float]]:
    times, vc = read_columns(path, 2)
    return [time * 1e6 for time in times], [position(value) for value in vc]


def trace(run: Run, bench: str, name: str) -> tuple[list[float], list[float], list[float]]:
    found = sorted((run.folder / "spec" / bench).glob(f"tt*/{name}"))
    if len(found) != 1:
        raise DatasheetError(f"{run.folder / 'spec' / bench}: {len(found)} tt runs hold {name}, one is needed")
    time, first, _, second = read_columns(found[0], 4)
    return [value * 1e6 for value in time], first, second


def worst(rows: list[dict], key: str, value: str = "error_px") -> tuple[list, list]:
    found = {}
    for row in rows:
        found[row[key]] = max(found.get(row[key], 0.0), abs(row[value]))
    return sorted(found), [found[item] for item in sorted(found)]


def separation_table(rows: list[dict]) -> str:
    separations, model = worst(rows, "separation_px", "model_error_px")
    drawn = worst(rows, "separation_px", "transistor_error_px")[1]
    if separations != list(range(1, LAST_PIXEL - FIRST_PIXEL + 1)):
        raise DatasheetError("the two-spot record does not hold every separation from 1 to 15 px")
    lines = ["| Separation (px) | Model at {0} (px) | Transistors at {0} (px) |".format(rows[0]["corner"]),
             "|---|---|---|"]
    return "\n".join(lines + [f"| {key:.0f} | {a:.3f} | {b:.3f} |" for key, a, b in zip(separations, model, drawn)])


def scan(run: Run, corner: str) -> tuple[list[int], list[float]]:
    path = run.folder / f"spec/scan/{corner}/run.log"
    log = parse_run_log(read(path, f"scan log at {corner}"))
    pixels = [next(iter(step.lit)) for step in log.steps if len(step.lit) == 1]
    if sorted(pixels) != list(range(FIRST_PIXEL, LAST_PIXEL + 1)):
        raise DatasheetError(f"{path}: the spot does not visit each of the sixteen pixels once")
    return pixels, [step.vc for step in log.steps]


def trim_samples(run: Run) -> list[tuple[int, float, float]]:
    samples = []
    for where, residual in run.row("trimmed_offset"):
        sample = int(where.rsplit(" ", 1)[-1])
        path = run.folder / f"spec/trim/{TRIM_CORNER}_sample_{sample}/command.log"
        if abs(printed(path, "residual_px") - residual) > 1e-5:
            raise DatasheetError(f"{path}: its residual is not that of values.csv for sample {sample}")
        samples.append((sample, printed(path, "untrimmed_px"), residual))
    return sorted(samples)


def code_step(rows: list[dict], corner: str) -> float:
    points = [(row["code"], row["offset_px"]) for row in rows if row["corner"] == corner]
    if len({code for code, _ in points}) < 2:
        raise DatasheetError(f"the trim record has fewer than two codes at {corner}")
    codes, offsets = zip(*points)
    return statistics.linear_regression(codes, offsets).slope


# PLOTS

def plots(run: Run, records: dict, samples: list, folder: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7})
    folder.mkdir(parents=True, exist_ok=True)

    def figure(columns=1, height=2.8, **options):
        return plt.subplots(1, columns, figsize=(7.0, height), layout="constrained", **options)

    def save(made, name):
        made.savefig(folder / f"datasheet_{name}.png", dpi=100, metadata={"Software": None})
        plt.close(made)

    made, (left, right) = figure(2)
    for corner in CORNERS:
        pixels, voltages = scan(run, corner)
        left.plot(pixels, voltages, "o-", color=COLOURS[corner], markersize=3, linewidth=1, label=corner)
        right.plot(pixels, [position(v) - p for p, v in zip(pixels, voltages)], "o-", color=COLOURS[corner],
                   markersize=3, linewidth=1)
    taps = [VB_FIRST_V + (p - 1) * (VB_LAST_V - VB_FIRST_V) / 15 for p in range(1, 17)]
    left.plot(range(1, 17), taps, "k:", linewidth=0.8, label="ladder tap")
    left.set(xlabel="lit pixel", ylabel="vC (V)")
    right.set(xlabel="lit pixel", ylabel="position minus lit pixel (px)")
    left.legend()
    save(made, "scan")

    made, axes = figure(2, sharey=True)
    wide = [{**row, "error_px": row["transistor_error_px"]} for row in records["two_spot_separations"]]
    for corner in CORNERS:
        curves = [row for row in records["two_spot_model"] if row["corner"] == corner]
        points = [row for row in records["two_spot_transistors"] + wide if row["corner"] == corner]
        for axis, key in zip(axes, ("ratio", "separation_px")):
            axis.plot(*worst(curves, key), "-", color=COLOURS[corner], linewidth=1, label=f"{corner} model")
            if points:
                axis.plot(*worst(points, key), MARKERS[points[0]["netlist"]], color=COLOURS[corner],
                          markersize=4, fillstyle="none", label=f"{corner} transistors")
    axes[0].set_xscale("log")
    axes[0].set_xticks([1 / 9, 1 / 3, 1, 3, 9], ["1/9", "1/3", "1", "3", "9"])
    axes[0].set(xlabel="second spot / first spot", ylabel="worst |error| (px)")
    axes[1].set(xlabel="separation (px)")
    axes[1].legend(ncol=2)
    save(made, "two_spot")

    made, axis = figure()
    for corner, source in ((corner, source) for corner in CORNERS for source in ("model", *MARKERS)):
        chosen = sorted((row["iph_na"], row["f3db_khz"]) for row in records["bandwidth_model"]
                        if (row["corner"], row["source"]) == (corner, source))
        if chosen:
            axis.plot(*zip(*chosen), MARKERS.get(source, "-"), color=COLOURS[corner], linewidth=1,
                      markersize=4, fillstyle="none", label=f"{corner} {source}")
    axis.set(xscale="log", yscale="log", xlabel="photocurrent a pixel (nA)", ylabel="-3 dB bandwidth (kHz)")
    axis.legend(ncol=3)
    save(made, "bandwidth")

    made, (left, right) = figure(2)
    numbers, untrimmed, trimmed = zip(*samples)
    left.plot(numbers, untrimmed, "o", color="#7f7f7f", markersize=4, fillstyle="none", label="untrimmed (code 16)")
    left.plot(numbers, trimmed, "o", color="#1f77b4", markersize=4, label="trimmed")
    left.set(xlabel=f"mismatch sample at {TRIM_CORNER}", ylabel="offset (px)")
    left.legend()
    for corner in CORNERS:
        rows = sorted((row["code"], row["offset_px"]) for row in records["trim_codes_model"] if row["corner"] == corner)
        right.plot(*zip(*rows), "-", color=COLOURS[corner], linewidth=1, label=f"{corner} model")
    for row in records["trim_codes_transistors"]:
        right.plot(row["code"], row["offset_px"], MARKERS[row["netlist"]], markersize=5, fillstyle="none",
                   color=COLOURS[row["corner"]])
    right.axvline(CODE_NEUTRAL, color="black", linestyle=":", linewidth=0.8)
    right.set(xlabel="trim code", ylabel="offset (px)")
    right.legend()
    save(made, "trim")

    made, axis = figure(height=2.4)
    settled = [point for point in zip(*read_wave(run.folder / "spec/window_rejection/tt/window_rejection.txt"))
               if point[0] >= 20]
    axis.plot(*zip(*settled), linewidth=1)
    axis.set(xlabel="time (us)", ylabel="position (px)")
    save(made, "window")

    made, (left, right) = figure(2)
    time, line, capacitor = trace(run, "readout_sample", "readout_sample_trace.txt")
    left.plot(time, capacitor, color="#7f7f7f", linewidth=0.8, label="sampling capacitor")
    left.plot(time, line, linewidth=1, label="out")
    left.set(xlabel="time (us)", ylabel="voltage (V)")
    left.legend()
    time, line, enable = trace(run, "readout_switch", "readout_switch_trace.txt")
    right.plot(time, [position(value) for value in line], linewidth=1)
    right.set(xlabel="time (us)", ylabel="line position (px)")
    right.twinx().plot(time, enable, color="#7f7f7f", linewidth=0.8, linestyle=":")
    save(made, "readout")

    made, axes = figure(len(WAVES), 2.4)
    for axis, (title, name) in zip(axes, WAVES):
        axis.plot(*read_wave(run.folder / name), linewidth=1)
        axis.set(title=title, xlabel="time (us)")
    axes[0].set_ylabel("position (px)")
    save(made, "large_signal")


# DOCUMENT

def signed_range(values: list[float]) -> str:
    return f"{min(values):+.3f} to {max(values):+.3f} px"


def write(args) -> str:
    run = Run(args.run)
    records = {name: read_record(args.records, name) for name in RECORDS}
    samples = trim_samples(run)
    plots(run, records, samples, args.plots)
    unmet = [f"- {row}: {status}" for row, status in run.statuses if not status.startswith(("met", "measured"))]
    schematic = ("Every block was simulated from its drawn layout, extracted by Magic with capacitance, "
                 "and the top level's wire loads come from the extraction of the whole drawn channel."
                 if not run.schematic else f"The {listed(run.schematic)} were simulated from their schematics.")
    fields = {
        "run": os.path.relpath(run.folder, ROOT), "date": run.date, "verdict": run.verdict, "samples": len(samples),
        "records": os.path.relpath(args.records, ROOT), "netlists": schematic, "table": "\n".join(run.table),
        "unmet": "\nRows not met in this run:\n\n" + "\n".join(unmet) + "\n" if unmet else "",
        "resistance": listed(f"{printed(run.folder / f'spec/vc_load/{corner}/run.log', 'rout_mohm'):.1f} Mohm "
                             f"at {corner}" for corner in CORNERS),
        "load_shift": "{1:.4f} px ({0})".format(*run.worst("vc_load_shift")),
        "held": signed_range([value for _, value in run.row("held_trim_offset")]),
        "centred": signed_range([value for _, value in run.row("centred_spot_offset")]),
        "residual": "{2:+.4f} px (sample {0})".format(*max(samples, key=lambda sample: abs(sample[2]))),
        "steps": listed(f"{code_step(records['trim_codes_model'], corner):+.4f} px a code at {corner}"
                        for corner in CORNERS),
        "wide": "{1:.3f} px at worst ({0})".format(*run.worst("two_spot_wide")),
        "model_wide": f"{max(abs(row['error_px']) for row in records['two_spot_model']):.3f} px",
        "window_on": max(abs(row["shift_px"]) for row in records["window_model"] if row["window"] == "on"),
        "window_off": max(abs(row["shift_px"]) for row in records["window_model"] if row["window"] == "off"),
        "separations": separation_table(records["two_spot_separations"]), "row": Figures(run.at_corners),
    }
    logs = {"model": "command.log", "large_step": "post.log", "spot_hop": "post.log", "enable_step": "post.log"}
    fields.update({bench: Figures(lambda name, path=f"spec/{bench}/{{}}/{log}": [
        printed(run.folder / path.format(corner), name) for corner in CORNERS]) for bench, log in logs.items()})
    gains = [format(gain, ".3f") for gain in sorted(fields["model"].buffer_gain.values)]
    fields["gain"] = gains[0] if gains[0] == gains[-1] else f"{gains[0]} to {gains[-1]}"
    return (ROOT / "tools/datasheet_template.md").read_text().format(**fields)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet.py")
    parser.add_argument("--run", type=Path, required=True, help=f"folder of a whole signoff run of {CONFIG}")
    parser.add_argument("--records", type=Path, default=ROOT / "doc/records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    args = parser.parse_args(argv)
    try:
        text = write(args)
    except (DatasheetError, RunLogError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out} from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
