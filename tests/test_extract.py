import pytest

from icentra.extract import best_fit, position, weighted_mean, worst_deviation, worst_error
from icentra.geometry import CENTRE_PX, PITCH_V, VB_FIRST_V, VB_LAST_V

PIXELS = list(range(1, 17))


def bow(xs, peak, first):
    """Deviation orthogonal to any line, largest (equal to peak) at the first or last point."""
    count = len(xs)
    mean = sum(xs) / count
    t = [x - mean for x in xs]
    s2 = sum(v ** 2 for v in t)
    s4 = sum(v ** 4 for v in t)
    quadratic = [v ** 2 - s2 / count for v in t]
    cubic = [v ** 3 - s4 / s2 * v for v in t]
    tilt = -0.3 if first else 0.3
    shape = [q / quadratic[-1] + tilt * c / cubic[-1] for q, c in zip(quadratic, cubic)]
    scale = peak / max(abs(v) for v in shape)
    return [v * scale for v in shape]


# POSITION

def test_position_known_voltages():
    assert position(VB_FIRST_V) == pytest.approx(1.0)
    assert position(VB_LAST_V) == pytest.approx(16.0)
    assert position(0.295) == pytest.approx(4.0)
    assert position(VB_FIRST_V + PITCH_V / 2) == pytest.approx(1.5)
    assert position(0.235) == pytest.approx(0.0)
    assert position(0.3625) == pytest.approx(CENTRE_PX)


def test_position_uses_given_ends():
    assert position(0.5, 0.0, 1.5) == pytest.approx(6.0)
    assert position(0.5, 1.5, 0.0) == pytest.approx(11.0)


def test_position_rejects_bad_input():
    with pytest.raises(ValueError, match="equal"):
        position(0.3, 0.25, 0.25)
    with pytest.raises(ValueError, match="finite"):
        position(float("nan"))


# WEIGHTED MEAN

def test_weighted_mean_known_patterns():
    assert weighted_mean({7: 1e-8}) == pytest.approx(7.0)
    assert weighted_mean({4: 70e-9, 12: 10e-9}) == pytest.approx(5.0)
    assert weighted_mean({12: 10e-9, 4: 70e-9}) == pytest.approx(5.0)
    assert weighted_mean({4: 70e-9, 12: 90e-9}) == pytest.approx(8.5)
    assert weighted_mean({k: 1e-8 for k in PIXELS}) == pytest.approx(CENTRE_PX)


@pytest.mark.parametrize("pattern", [{}, {17: 1e-8}, {0: 1e-8}, {3: 0.0}, {3: -1e-8}])
def test_weighted_mean_rejects_bad_pattern(pattern):
    with pytest.raises(ValueError):
        weighted_mean(pattern)


# LINE FIT

def test_best_fit_known_line():
    slope, intercept = best_fit(PIXELS, [2.0 * x + 1.0 for x in PIXELS])
    assert slope == pytest.approx(2.0)
    assert intercept == pytest.approx(1.0)


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_bow_recovered_at_either_end(first, sign):
    deviation = bow(PIXELS, 0.2 * sign, first)
    assert max(abs(v) for v in deviation) == pytest.approx(abs(deviation[0 if first else -1]))
    measured = [0.3 + 0.97 * x + d for x, d in zip(PIXELS, deviation)]

    value, index = worst_deviation(PIXELS, measured)
    assert value == pytest.approx(0.2 * sign, abs=1e-9)
    assert index == (0 if first else len(PIXELS) - 1)
    assert best_fit(PIXELS, measured)[0] == pytest.approx(0.97)


def test_reversed_pixel_order_flips_slope_only():
    measured = [x + d for x, d in zip(PIXELS, bow(PIXELS, 0.2, first=True))]
    mirrored = [17 - y for y in measured]

    slope, _ = best_fit(PIXELS, measured)
    slope_mirrored, _ = best_fit(PIXELS, mirrored)
    assert slope == pytest.approx(1.0)
    assert slope_mirrored == pytest.approx(-1.0)

    value, index = worst_deviation(PIXELS, measured)
    value_mirrored, index_mirrored = worst_deviation(PIXELS, mirrored)
    assert abs(value_mirrored) == pytest.approx(abs(value))
    assert index_mirrored == index


def test_steps_listed_backwards_give_the_same_deviation():
    measured = [x + d for x, d in zip(PIXELS, bow(PIXELS, 0.2, first=False))]
    value, index = worst_deviation(PIXELS[::-1], measured[::-1])
    assert value == pytest.approx(0.2)
    assert index == 0


def test_line_fit_rejects_bad_input():
    with pytest.raises(ValueError, match="three"):
        worst_deviation([1, 2], [1, 2])
    with pytest.raises(ValueError):
        worst_deviation([1, 2, 3], [1, 2])
    with pytest.raises(ValueError, match="same"):
        best_fit([4, 4, 4], [1, 2, 3])


# TWO-SPOT ERROR

@pytest.mark.parametrize("errors, expected", [
    ({1: 0.3, 3: -0.4}, (-0.4, 3)),
    ({1: -0.4, 3: 0.3}, (-0.4, 1)),
    ({1: 0.4, 3: -0.3}, (0.4, 1)),
    ({1: -0.3, 3: 0.4}, (0.4, 3)),
])
def test_worst_error_picks_largest_in_either_order(errors, expected):
    patterns = [{4: 70e-9, 12: current * 1e-9} for current in (10, 30, 50, 70)]
    measured = [weighted_mean(p) + errors.get(i, 0.0) for i, p in enumerate(patterns)]
    value, index = worst_error(measured, patterns)
    assert value == pytest.approx(expected[0])
    assert index == expected[1]


def test_worst_error_rejects_length_mismatch():
    with pytest.raises(ValueError):
        worst_error([5.0, 6.0], [{4: 70e-9, 12: 10e-9}])
