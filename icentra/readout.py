import math
import re
import sys
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

from icentra.extract import position
from icentra.geometry import PITCH_V
from icentra.post import NUMBER, SANE_MAX_V, run_post

SAMPLE_LINE = re.compile(
    rf"readout_trace (\S+) pixel=(\d+) start=({NUMBER}) period=({NUMBER}) width=({NUMBER}) count=(\d+)")
SWITCH_LINE = re.compile(
    rf"switch_trace (\S+) spot=(\S+) first=({NUMBER}) to_a=({NUMBER}) to_b=({NUMBER}) wait=({NUMBER})")

BAND_PX = 0.05

# The sampling capacitor is precharged to 0 V through a 1 ohm switch and rings a few
# nanovolts below it, so the sane range starts below ground.
SANE_MIN_V = -0.05

# A reading taken before a switch must be still, so the last quarter of the time ahead of
# it may move by a fifth of the band at most. Otherwise the hold is too short.
STILL_FRACTION = 0.25
STILL_PX = 0.01

MIN_POINTS = 10


class TraceError(Exception):
    pass


@dataclass(frozen=True)
class Trace:
    name: str
    times: list[float]
    columns: dict[str, list[float]]

    def at(self, column: str, time: float) -> float:
        """Value of a column at a time, linear between the simulator's points."""
        times, values = self.times, self.columns[column]
        if not times[0] <= time <= times[-1]:
            raise TraceError(f"{self.name}: {time:.4g} s is outside the trace, {times[0]:.4g} to {times[-1]:.4g} s")
        index = bisect_left(times, time)
        if times[index] == time:
            return values[index]
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1], values[index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def span(self, column: str, begin: float, end: float) -> tuple[list[float], list[float]]:
        """Points of a column from begin to end, both ends included by interpolation."""
        first, last = bisect_right(self.times, begin), bisect_left(self.times, end)
        times = [begin, *self.times[first:last], end]
        values = [self.at(column, begin), *self.columns[column][first:last], self.at(column, end)]
        return times, values


@dataclass(frozen=True)
class SampleRun:
    pixel: int
    start: float
    period: float
    width: float
    count: int


@dataclass(frozen=True)
class SwitchRun:
    spot: str
    first: float
    to_a: float
    to_b: float
    wait: float


# RUN LOG

def _positive(text: str, name: str, line_number: int) -> float:
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise TraceError(f"run.log line {line_number}: {name}={text} must be a positive number")
    return value


def parse_log(text: str) -> tuple[dict[str, SampleRun], dict[str, SwitchRun]]:
    samples: dict[str, SampleRun] = {}
    switches: dict[str, SwitchRun] = {}
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        keyword = line.split(maxsplit=1)[0] if line else ""

        if keyword == "readout_trace":
            match = SAMPLE_LINE.fullmatch(line)
            if not match:
                raise TraceError(f"run.log line {line_number}: garbled readout trace: '{line}'")
            name = match.group(1)
            if name in samples:
                raise TraceError(f"run.log line {line_number}: a second readout_trace line for {name}")
            start, period, width = (_positive(match.group(index), label, line_number)
                                    for index, label in ((3, "start"), (4, "period"), (5, "width")))
            count = int(match.group(6))
            if width >= period or count < 1:
                raise TraceError(f"run.log line {line_number}: {count} samples of {width:.4g} s every {period:.4g} s")
            samples[name] = SampleRun(int(match.group(2)), start, period, width, count)

        elif keyword == "switch_trace":
            match = SWITCH_LINE.fullmatch(line)
            if not match:
                raise TraceError(f"run.log line {line_number}: garbled switch trace: '{line}'")
            name = match.group(1)
            if name in switches:
                raise TraceError(f"run.log line {line_number}: a second switch_trace line for {name}")
            first, to_a, to_b, wait = (_positive(match.group(index), label, line_number)
                                       for index, label in ((3, "first"), (4, "to_a"), (5, "to_b"), (6, "wait")))
            if not first < to_a < to_a + wait <= to_b:
                raise TraceError(f"run.log line {line_number}: switches at {first:.4g}, {to_a:.4g} and {to_b:.4g} s "
                                 f"are out of order for a wait of {wait:.4g} s")
            switches[name] = SwitchRun(match.group(2), first, to_a, to_b, wait)

    return samples, switches


# TRACES

def parse_trace(text: str, name: str, columns: list[str]) -> Trace:
    """A wrdata file of the given vectors, each written beside its own copy of the time."""
    header = [word for column in columns for word in ("time", column)]
    lines = text.splitlines()
    if not lines or lines[0].split() != header:
        raise TraceError(f"{name}: the first line must name the columns {' '.join(header)}")

    times: list[float] = []
    values: dict[str, list[float]] = {column: [] for column in columns}
    for line_number, raw in enumerate(lines[1:], start=2):
        fields = raw.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise TraceError(f"{name} line {line_number}: {len(fields)} columns, expected {len(header)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise TraceError(f"{name} line {line_number}: garbled numbers: '{raw.strip()}'") from None
        if not all(math.isfinite(number) for number in numbers):
            raise TraceError(f"{name} line {line_number}: not a finite number: '{raw.strip()}'")
        time, row = numbers[0], numbers[1::2]
        if any(copy != time for copy in numbers[2::2]):
            raise TraceError(f"{name} line {line_number}: the time columns differ")
        for column, value in zip(columns, row):
            if not SANE_MIN_V <= value <= SANE_MAX_V:
                raise TraceError(f"{name} line {line_number}: {column}={value} is outside "
                                 f"{SANE_MIN_V} to {SANE_MAX_V} V")
        if times and time < times[-1]:
            raise TraceError(f"{name} line {line_number}: time {fields[0]} goes back")

        # Steps at a switch edge can be shorter than the printed digits resolve, so a
        # repeated time keeps the later point.
        if times and time == times[-1]:
            for column, value in zip(columns, row):
                values[column][-1] = value
            continue
        times.append(time)
        for column, value in zip(columns, row):
            values[column].append(value)

    if len(times) < MIN_POINTS:
        raise TraceError(f"{name}: {len(times)} points, at least {MIN_POINTS} are needed")
    return Trace(name, times, values)


def _read_trace(folder: Path, name: str, columns: list[str]) -> Trace:
    path = folder / name
    if not path.is_file():
        raise TraceError(f"{path} does not exist")
    return parse_trace(path.read_text(errors="replace"), name, columns)


def _shift_px(value: float, reference: float) -> float:
    return abs(position(value) - position(reference))


# SAMPLING

def time_to_band(times: list[float], values: list[float], reference: float, band_v: float) -> float:
    """Time from the first point until the values enter the band for good, or the whole span if they end outside it."""
    outside = [i for i, value in enumerate(values) if abs(value - reference) > band_v]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        return times[-1] - times[0]
    boundary = reference + math.copysign(band_v, values[last] - reference)
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    return t0 + (t1 - t0) * (boundary - v0) / (v1 - v0) - times[0]


def sample_run_figures(trace: Trace, run: SampleRun) -> tuple[float, float, float]:
    """Line position before the first conversion, worst sample error and the sample each conversion needs."""
    reference = trace.at("v(out)", run.start)
    band_v = BAND_PX * PITCH_V

    worst_error = 0.0
    needed = 0.0
    for conversion in range(run.count):
        begin = run.start + conversion * run.period
        end = begin + run.width
        worst_error = max(worst_error, _shift_px(trace.at("v(adc)", end), reference))

        # Read from the 2 us run. A shorter sample would leave the line in another state
        # at the next conversion, which this figure does not see.
        times, values = trace.span("v(adc)", begin, end)
        needed = max(needed, time_to_band(times, values, reference, band_v))

    return position(reference), worst_error, needed


# Trace file of each spot that the deck writes
SAMPLE_TRACES = ("readout_sample_trace.txt", "readout_sample_12.txt")
SAMPLE_COLUMNS = ["v(out)", "v(adc)"]


def sample_figures(folder: Path) -> list[tuple[str, float]]:
    samples, _ = parse_log(_read_log(folder))

    figures: list[tuple[str, float]] = []
    worst_error = 0.0
    shortest = 0.0
    for name in SAMPLE_TRACES:
        if name not in samples:
            raise TraceError(f"run.log has no readout_trace line for {name}, the deck did not finish it")
        run = samples[name]
        line_px, error_px, needed_s = sample_run_figures(_read_trace(folder, name, SAMPLE_COLUMNS), run)
        worst_error = max(worst_error, error_px)
        shortest = max(shortest, needed_s)
        figures += [
            (f"line_{run.pixel}_px", line_px),
            (f"worst_err_{run.pixel}_px", error_px),
            (f"shortest_sample_{run.pixel}_us", needed_s * 1e6),
        ]

    return [("worst_err_px", worst_error), ("shortest_sample_us", shortest * 1e6), *figures]


# SWITCHING BETWEEN CHANNELS

def _check_still(trace: Trace, column: str, begin: float, end: float) -> None:
    _, values = trace.span(column, end - STILL_FRACTION * (end - begin), end)
    moved = abs(position(max(values)) - position(min(values)))
    if moved > STILL_PX:
        raise TraceError(f"{trace.name}: {column} moves by {moved:.4f} px before the switch at {end:.4g} s, "
                         "it has not settled")


def switch_run_figures(trace: Trace, run: SwitchRun) -> tuple[float, float, float]:
    """Worst line error, worst vC shift and peak vC excursion of the two judged switches."""
    _check_still(trace, "v(line)", trace.times[0], run.first)
    _check_still(trace, "v(line)", run.first, run.to_a)
    readings = {"a": trace.at("v(line)", run.first), "b": trace.at("v(line)", run.to_a)}

    line_error = vc_shift = excursion = 0.0
    for moment, channel in ((run.to_a, "a"), (run.to_b, "b")):
        judged = moment + run.wait
        line_error = max(line_error, _shift_px(trace.at("v(line)", judged), readings[channel]))
        for column in ("v(vc)", "v(vc_b)"):
            before = trace.at(column, moment)
            vc_shift = max(vc_shift, _shift_px(trace.at(column, judged), before))
            _, values = trace.span(column, moment, judged)
            excursion = max(excursion, *(_shift_px(value, before) for value in values))

    return line_error, vc_shift, excursion


# Figure suffix and trace file of each spot current that the deck writes
SWITCH_TRACES = (("10n", "readout_switch_10n.txt"), ("1n", "readout_switch_1n.txt"))
SWITCH_COLUMNS = ["v(line)", "v(vc)", "v(vc_b)"]


def switch_figures(folder: Path) -> list[tuple[str, float]]:
    _, switches = parse_log(_read_log(folder))

    figures: list[tuple[str, float]] = []
    worst = {"line": 0.0, "shift": 0.0, "excursion": 0.0}
    for suffix, name in SWITCH_TRACES:
        if name not in switches:
            raise TraceError(f"run.log has no switch_trace line for {name}, the deck did not finish it")
        line_error, vc_shift, excursion = switch_run_figures(_read_trace(folder, name, SWITCH_COLUMNS), switches[name])
        worst = {"line": max(worst["line"], line_error), "shift": max(worst["shift"], vc_shift),
                 "excursion": max(worst["excursion"], excursion)}
        figures += [
            (f"line_err_{suffix}_px", line_error),
            (f"vc_shift_{suffix}_px", vc_shift),
            (f"vc_excursion_{suffix}_px", excursion),
        ]

    return [
        ("worst_px", max(worst["line"], worst["shift"])),
        ("line_err_px", worst["line"]),
        ("vc_shift_px", worst["shift"]),
        ("vc_excursion_px", worst["excursion"]),
        *figures,
    ]


# BENCHES

def _read_log(folder: Path) -> str:
    path = folder / "run.log"
    if not path.is_file():
        raise TraceError(f"{path} does not exist")
    return path.read_text(errors="replace")


BENCHES = {
    "sample": sample_figures,
    "switch": switch_figures,
}


def bench_figures(folder: Path, bench: str) -> list[tuple[str, float]]:
    return BENCHES[bench](folder)


def main(argv: list[str] | None = None) -> int:
    return run_post("icentra.readout", BENCHES, bench_figures, (TraceError,), argv)


if __name__ == "__main__":
    sys.exit(main())
