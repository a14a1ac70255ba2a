import pytest

from icentra.trim import CODE_MAX, CODE_NEUTRAL, LSB_PX, search

NOMINAL = (1, 2, 4, 8, 16)
SHORT_MSB = (1, 2, 4, 8, 14.5)  # 16-unit bit 1.5 LSB short


def dac(untrimmed, weights, offset_falls=True):
    """Offset in px at each code, for an untrimmed offset and the DAC's bit weights in LSB."""
    def units(code):
        return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    sign = -1 if offset_falls else 1
    return {code: untrimmed + sign * LSB_PX * (units(code) - units(CODE_NEUTRAL)) for code in range(CODE_MAX + 1)}


def run(offsets, offset_falls=True):
    calls = []

    def measure(code):
        calls.append(code)
        return offsets[code]

    result = search(measure, offset_falls)
    assert len(calls) == len(set(calls)), "a code was measured twice"
    assert len(calls) <= 7
    assert result.measurements == {code: offsets[code] for code in calls}
    assert result.residual == offsets[result.code]
    return result


def best_code(offsets):
    return min(offsets, key=lambda code: abs(offsets[code]))


@pytest.mark.parametrize("weights", [NOMINAL, SHORT_MSB], ids=["nominal", "short_msb"])
@pytest.mark.parametrize("untrimmed", [0.37, -0.23, 0.012, -0.61, 0.71, -0.71, 0.0, -0.004, 0.026])
def test_lands_on_best_code(untrimmed, weights):
    offsets = dac(untrimmed, weights)
    result = run(offsets)
    assert abs(result.code - best_code(offsets)) <= 1
    assert abs(result.residual) <= LSB_PX / 2 + 1e-12
    assert result.measurements[CODE_NEUTRAL] == pytest.approx(untrimmed)


@pytest.mark.parametrize("weights", [NOMINAL, SHORT_MSB], ids=["nominal", "short_msb"])
def test_every_offset_in_range_trims_to_half_an_lsb(weights):
    for step in range(-700, 731, 7):
        offsets = dac(step / 1000, weights)
        result = run(offsets)
        assert abs(result.residual) <= LSB_PX / 2 + 1e-12, step


@pytest.mark.parametrize("untrimmed", [0.43, -0.52])
def test_offset_rising_with_code(untrimmed):
    offsets = dac(untrimmed, SHORT_MSB, offset_falls=False)
    result = run(offsets, offset_falls=False)
    assert abs(result.code - best_code(offsets)) <= 1
    assert abs(result.residual) <= LSB_PX / 2 + 1e-12


@pytest.mark.parametrize("untrimmed, code", [(1.3, CODE_MAX), (-1.2, 0)])
def test_offset_beyond_range_lands_on_end_code(untrimmed, code):
    assert run(dac(untrimmed, NOMINAL)).code == code
    assert run(dac(-untrimmed, NOMINAL, offset_falls=False), offset_falls=False).code == code


def test_wrong_direction_misses():
    offsets = dac(0.37, NOMINAL)
    assert abs(search(lambda code: offsets[code], offset_falls=False).residual) > 0.3


def test_nan_offset_fails():
    with pytest.raises(ValueError, match="code 16"):
        search(lambda code: float("nan"))
