import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from icentra.extract import best_fit, position, weighted_mean, worst_deviation, worst_error
from icentra.geometry import FIRST_PIXEL, LAST_PIXEL

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ENDS_LINE = re.compile(rf"centroid_ends vb_first=({NUMBER}) vb_last=({NUMBER})")
STEP_LINE = re.compile(rf"centroid_step (\d+) vc=({NUMBER}) lit=(\S+)")
LIT_ENTRY = re.compile(rf"(\d+):({NUMBER})")

# Every corner's supply lies inside this range, so a voltage outside it is a broken run.
SANE_MIN_V = 0.0
SANE_MAX_V = 2.0

MIN_STEPS = 3


class RunLogError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    number: int
    vc: float
    lit: dict[int, float]


@dataclass(frozen=True)
class RunLog:
    vb_first: float
    vb_last: float
    steps: list[Step]


def _voltage(text: str, name: str, line_number: int) -> float:
    value = float(text)
    if not (math.isfinite(value) and SANE_MIN_V <= value <= SANE_MAX_V):
        raise RunLogError(f"line {line_number}: {name}={text} is outside {SANE_MIN_V} to {SANE_MAX_V} V")
    return value


def _lit(text: str, line_number: int) -> dict[int, float]:
    lit: dict[int, float] = {}
    for entry in text.split(","):
        match = LIT_ENTRY.fullmatch(entry)
        if not match:
            raise RunLogError(f"line {line_number}: lit entry '{entry}' is not PIXEL:CURRENT")
        pixel, current = int(match.group(1)), float(match.group(2))
        if not FIRST_PIXEL <= pixel <= LAST_PIXEL:
            raise RunLogError(f"line {line_number}: pixel {pixel} is outside {FIRST_PIXEL} to {LAST_PIXEL}")
        if pixel in lit:
            raise RunLogError(f"line {line_number}: pixel {pixel} is listed twice")
        if not (math.isfinite(current) and current > 0):
            raise RunLogError(f"line {line_number}: pixel {pixel} has photocurrent {match.group(2)}")
        lit[pixel] = current
    return lit


def parse_run_log(text: str) -> RunLog:
    ends = None
    steps: dict[int, Step] = {}

    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        keyword = line.split(maxsplit=1)[0] if line.strip() else ""

        if keyword == "centroid_ends":
            match = ENDS_LINE.fullmatch(line)
            if not match:
                raise RunLogError(f"line {line_number}: garbled ladder ends: '{line}'")
            if ends is not None:
                raise RunLogError(f"line {line_number}: a second centroid_ends line")
            ends = (_voltage(match.group(1), "vb_first", line_number),
                    _voltage(match.group(2), "vb_last", line_number))

        elif keyword == "centroid_step":
            match = STEP_LINE.fullmatch(line)
            if not match:
                raise RunLogError(f"line {line_number}: garbled step: '{line}'")
            number = int(match.group(1))
            if number in steps:
                raise RunLogError(f"line {line_number}: step {number} is repeated")
            vc = _voltage(match.group(2), "vc", line_number)
            steps[number] = Step(number, vc, _lit(match.group(3), line_number))

    if ends is None:
        raise RunLogError("no centroid_ends line")
    if ends[1] <= ends[0]:
        raise RunLogError(f"ladder ends out of order: vb_first={ends[0]} V, vb_last={ends[1]} V")
    if len(steps) < MIN_STEPS:
        raise RunLogError(f"{len(steps)} centroid_step lines, at least {MIN_STEPS} are needed")
    missing = sorted(set(range(1, max(steps) + 1)) - set(steps))
    if missing:
        raise RunLogError(f"step {missing[0]} is missing, steps must run from 1 without a gap")
    if 0 in steps:
        raise RunLogError("step 0 found, steps are numbered from 1")

    return RunLog(ends[0], ends[1], [steps[number] for number in sorted(steps)])


def _positions(log: RunLog) -> list[float]:
    return [position(step.vc, log.vb_first, log.vb_last) for step in log.steps]


def linearity_figures(log: RunLog) -> list[tuple[str, float]]:
    measured = _positions(log)
    intended = [weighted_mean(step.lit) for step in log.steps]
    deviation, _ = worst_deviation(intended, measured)
    slope, _ = best_fit(intended, measured)

    figures = [("worst_dev_px", abs(deviation)), ("slope", slope)]
    figures += [(f"pos_{step.number}", value) for step, value in zip(log.steps, measured)]
    return figures


def two_spot_figures(log: RunLog) -> list[tuple[str, float]]:
    measured = _positions(log)
    error, _ = worst_error(measured, [step.lit for step in log.steps])

    figures = [("worst_err_px", abs(error))]
    figures += [(f"pos_{step.number}", value) for step, value in zip(log.steps, measured)]
    figures += [(f"mean_{step.number}", weighted_mean(step.lit)) for step in log.steps]
    return figures


BENCHES = {
    "scan": linearity_figures,
    "straddle": linearity_figures,
    "two_spot": two_spot_figures,
    "dim_scan": two_spot_figures,
}


def run_post(module: str, benches, figures_of, errors, argv: list[str] | None = None) -> int:
    """Entry of a post script: one bench name, figures from the run folder in $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m {module} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise errors[0]("SIGNOFF_DIR is not set")
        figures = figures_of(Path(folder), bench)
    except (*errors, ValueError) as error:
        print(f"{module} {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if not math.isfinite(value):
            print(f"{module} {bench}: {name} is not a finite number", file=sys.stderr)
            return 1

    for name, value in figures:
        print(f"{name} = {value:.6f}")
    return 0


def _run_log_figures(folder: Path, bench: str) -> list[tuple[str, float]]:
    path = folder / "run.log"
    if not path.is_file():
        raise RunLogError(f"{path} does not exist")
    return BENCHES[bench](parse_run_log(path.read_text(errors="replace")))


def main(argv: list[str] | None = None) -> int:
    return run_post("icentra.post", BENCHES, _run_log_figures, (RunLogError,), argv)


if __name__ == "__main__":
    sys.exit(main())
