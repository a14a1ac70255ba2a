import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from icentra.extract import position
from icentra.post import NUMBER, SANE_MAX_V, SANE_MIN_V, run_post

EDGE_LINE = re.compile(rf"step_edge (\S+) start=({NUMBER}) rise=({NUMBER})")
HEADER = ["time", "v(vc)"]

SETTLE_BAND_PX = 0.1

# The final position is taken at the end of the window, so the last quarter of the window
# after the edge must lie inside the band and hold still to a fifth of it. A run that is
# still moving there gives no settle time.
TAIL_FRACTION = 0.25
STILL_PX = 0.02

MIN_POINTS = 100


class WaveError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    start: float
    rise: float

    @property
    def middle(self) -> float:
        return self.start + self.rise / 2


@dataclass(frozen=True)
class Response:
    start_px: float
    final_px: float
    settle_s: float
    excursion_px: float


# RUN LOG

def parse_edges(text: str) -> dict[str, Edge]:
    edges: dict[str, Edge] = {}
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line.startswith("step_edge"):
            continue
        match = EDGE_LINE.fullmatch(line)
        if not match:
            raise WaveError(f"run.log line {line_number}: garbled step edge: '{line}'")
        name = match.group(1)
        if name in edges:
            raise WaveError(f"run.log line {line_number}: a second step edge for {name}")
        start, rise = float(match.group(2)), float(match.group(3))
        if not (math.isfinite(start) and math.isfinite(rise) and start > 0 and rise >= 0):
            raise WaveError(f"run.log line {line_number}: edge start={match.group(2)} rise={match.group(3)}")
        edges[name] = Edge(start, rise)
    return edges


# WAVEFORM

def parse_wave(text: str, name: str) -> tuple[list[float], list[float]]:
    lines = text.splitlines()
    if not lines or lines[0].split() != HEADER:
        raise WaveError(f"{name}: the first line must name the columns {' '.join(HEADER)}")

    times: list[float] = []
    positions: list[float] = []
    for line_number, raw in enumerate(lines[1:], start=2):
        fields = raw.split()
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise WaveError(f"{name} line {line_number}: {len(fields)} columns, expected {len(HEADER)}")
        try:
            time, vc = float(fields[0]), float(fields[1])
        except ValueError:
            raise WaveError(f"{name} line {line_number}: garbled numbers: '{raw.strip()}'") from None
        if not (math.isfinite(time) and math.isfinite(vc)):
            raise WaveError(f"{name} line {line_number}: not a finite number: '{raw.strip()}'")
        if not SANE_MIN_V <= vc <= SANE_MAX_V:
            raise WaveError(f"{name} line {line_number}: vc={fields[1]} is outside {SANE_MIN_V} to {SANE_MAX_V} V")
        if times and time <= times[-1]:
            raise WaveError(f"{name} line {line_number}: time {fields[0]} does not increase")
        times.append(time)
        positions.append(position(vc))

    if len(times) < MIN_POINTS:
        raise WaveError(f"{name}: {len(times)} points, at least {MIN_POINTS} are needed")
    return times, positions


# SETTLING AND EXCURSION

def _band_exit(t0: float, p0: float, t1: float, p1: float, final: float) -> float:
    """Time between two points at which the position enters the band around the final value."""
    boundary = final + math.copysign(SETTLE_BAND_PX, p0 - final)
    if p1 == p0:
        return t1
    return t0 + (t1 - t0) * (boundary - p0) / (p1 - p0)


def step_response(times: list[float], positions: list[float], edge: Edge, name: str = "wave") -> Response:
    if not times[0] < edge.start < edge.start + edge.rise < times[-1]:
        raise WaveError(f"{name}: the edge at {edge.start} s is not inside the window {times[0]} to {times[-1]} s")

    before = [p for t, p in zip(times, positions) if t <= edge.start]
    if max(before) - min(before) > STILL_PX:
        raise WaveError(f"{name}: the position moves by {max(before) - min(before):.4f} px before the edge, "
                        "the channel has not settled")
    start_px = before[-1]
    final_px = positions[-1]

    after = [i for i, t in enumerate(times) if t >= edge.start]
    tail_start = times[-1] - TAIL_FRACTION * (times[-1] - edge.start)
    tail = [p for t, p in zip(times, positions) if t >= tail_start]
    if max(tail) - min(tail) > STILL_PX:
        raise WaveError(f"{name}: the position still moves by {max(tail) - min(tail):.4f} px over the last "
                        f"{TAIL_FRACTION:.0%} of the window, it never settles")

    outside = [i for i in after if abs(positions[i] - final_px) > SETTLE_BAND_PX]
    if outside:
        last = outside[-1]
        moment = _band_exit(times[last], positions[last], times[last + 1], positions[last + 1], final_px)
        settle_s = max(0.0, moment - edge.middle)
    else:
        settle_s = 0.0

    low, high = min(start_px, final_px), max(start_px, final_px)
    excursion_px = max(0.0, *(max(low - positions[i], positions[i] - high) for i in after))

    return Response(start_px, final_px, settle_s, excursion_px)


# BENCHES

# Figure suffix and waveform file of each step that a deck writes
BENCHES = {
    "large_step": (("_10n", "large_step_10n.txt"), ("_1n", "large_step_1n.txt")),
    "spot_hop": (("", "spot_hop.txt"),),
    "enable_step": (("", "enable_step.txt"),),
}


def bench_figures(folder: Path, bench: str) -> list[tuple[str, float]]:
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise WaveError(f"{log_path} does not exist")
    edges = parse_edges(log_path.read_text(errors="replace"))

    figures: list[tuple[str, float]] = []
    for suffix, file_name in BENCHES[bench]:
        if file_name not in edges:
            raise WaveError(f"run.log has no step_edge line for {file_name}, the deck did not finish it")
        path = folder / file_name
        if not path.is_file():
            raise WaveError(f"{path} does not exist")
        times, positions = parse_wave(path.read_text(errors="replace"), file_name)
        response = step_response(times, positions, edges[file_name], file_name)
        figures += [
            (f"settle{suffix}_us", response.settle_s * 1e6),
            (f"excursion{suffix}_px", response.excursion_px),
            (f"start{suffix}_px", response.start_px),
            (f"final{suffix}_px", response.final_px),
        ]

    return figures


def main(argv: list[str] | None = None) -> int:
    return run_post("icentra.large_signal", BENCHES, bench_figures, (WaveError,), argv)


if __name__ == "__main__":
    sys.exit(main())
