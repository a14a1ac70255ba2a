import math
from collections.abc import Callable
from dataclasses import dataclass

CODE_BITS = 5
CODE_MIN = 0
CODE_MAX = (1 << CODE_BITS) - 1
CODE_NEUTRAL = 1 << (CODE_BITS - 1)  # 16, no correction
LSB_PX = 0.05


@dataclass(frozen=True)
class TrimResult:
    code: int
    residual: float  # offset at the chosen code, px
    measurements: dict[int, float]  # every code measured, in the order taken


def search(measure: Callable[[int], float], offset_falls: bool = True) -> TrimResult:
    """Successive approximation from the MSB, then the neighbouring codes; keeps the smallest residual.

    measure(code) returns the offset in pixels at that code. offset_falls tells whether
    the offset falls as the code rises, as it does when a higher code sinks more current at vC.
    """
    measurements: dict[int, float] = {}

    def offset(code: int) -> float:
        if code not in measurements:
            value = float(measure(code))
            if not math.isfinite(value):
                raise ValueError(f"offset at code {code} is not a finite number: {value}")
            measurements[code] = value
        return measurements[code]

    def best() -> int:
        return min(measurements, key=lambda code: (abs(measurements[code]), code))

    # SUCCESSIVE APPROXIMATION
    code = CODE_MIN
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if (offset(trial) > 0) == offset_falls:
            code = trial

    # NEIGHBOURS
    # A DAC whose MSB is short is not monotonic at mid-scale, so the smallest residual can
    # sit one code beyond the approximation's result or beyond the best code measured.
    for centre in (code, best()):
        for neighbour in (centre - 1, centre, centre + 1):
            if CODE_MIN <= neighbour <= CODE_MAX:
                offset(neighbour)

    chosen = best()
    return TrimResult(chosen, measurements[chosen], dict(measurements))
