import math
from collections.abc import Mapping, Sequence

from icentra.geometry import FIRST_PIXEL, LAST_PIXEL, VB_FIRST_V, VB_LAST_V


def position(vc: float, vb_first: float = VB_FIRST_V, vb_last: float = VB_LAST_V) -> float:
    """Position in pixels of a centroid voltage, from the ladder's end voltages."""
    for name, value in (("vc", vc), ("vb_first", vb_first), ("vb_last", vb_last)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value}")
    if vb_last == vb_first:
        raise ValueError(f"ladder ends are equal ({vb_first} V), no position can be taken")
    span_px = LAST_PIXEL - FIRST_PIXEL
    return FIRST_PIXEL + span_px * (vc - vb_first) / (vb_last - vb_first)


def _check_points(x: Sequence[float], y: Sequence[float]) -> None:
    if len(x) != len(y):
        raise ValueError(f"{len(x)} intended positions against {len(y)} measured ones")
    if len(x) < 3:
        raise ValueError(f"a line fit needs at least three points, got {len(x)}")
    if not all(math.isfinite(value) for value in (*x, *y)):
        raise ValueError("a position is not a finite number")


def best_fit(x: Sequence[float], y: Sequence[float]) -> tuple[float, float]:
    """Least-squares line y = slope * x + intercept, returned as (slope, intercept)."""
    _check_points(x, y)
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    sxx = sum((xi - mean_x) ** 2 for xi in x)
    if sxx == 0:
        raise ValueError("every intended position is the same, the line is undefined")
    sxy = sum((xi - mean_x) * (yi - mean_y) for xi, yi in zip(x, y))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def worst_deviation(x: Sequence[float], y: Sequence[float]) -> tuple[float, int]:
    """Signed deviation of y from its best-fit line at the worst point, and that point's index."""
    slope, intercept = best_fit(x, y)
    residuals = [yi - (slope * xi + intercept) for xi, yi in zip(x, y)]
    index = max(range(len(residuals)), key=lambda i: abs(residuals[i]))
    return residuals[index], index


def weighted_mean(pattern: Mapping[int, float]) -> float:
    """Intensity-weighted mean position of a light pattern (pixel to photocurrent)."""
    if not pattern:
        raise ValueError("the light pattern is empty")
    for pixel, current in pattern.items():
        if not FIRST_PIXEL <= pixel <= LAST_PIXEL:
            raise ValueError(f"pixel {pixel} is outside {FIRST_PIXEL} to {LAST_PIXEL}")
        if not (math.isfinite(current) and current > 0):
            raise ValueError(f"pixel {pixel} has photocurrent {current}, a lit pixel needs a positive one")
    total = sum(pattern.values())
    return sum(pixel * current for pixel, current in pattern.items()) / total


def worst_error(measured: Sequence[float], patterns: Sequence[Mapping[int, float]]) -> tuple[float, int]:
    """Signed distance of the measured positions from each pattern's weighted mean, at the worst step."""
    if len(measured) != len(patterns):
        raise ValueError(f"{len(measured)} positions against {len(patterns)} light patterns")
    if not measured:
        raise ValueError("no positions to judge")
    if not all(math.isfinite(value) for value in measured):
        raise ValueError("a position is not a finite number")
    errors = [value - weighted_mean(pattern) for value, pattern in zip(measured, patterns)]
    index = max(range(len(errors)), key=lambda i: abs(errors[i]))
    return errors[index], index
