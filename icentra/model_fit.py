import math
from dataclasses import dataclass

import numpy as np

# Reference currents of the model's fitted laws, as in model/icentra.va
IPH_REF_A = 10e-9
TAIL_REF_A = 40e-9
DIODE_REF_A = 40e-9
POLE_REF_A = 100e-9

# Line load of the buffer's fits, not fitted
LINE_LOAD_F = 10e-12

# The follower's loop puts its pole close to that of buf_r_out and the line alone, so the
# capacitance left for drv can come out a little below zero. Up to this share of the line the
# model keeps a token capacitance on drv, beyond it the fit fails.
LINE_SHARE_ABOVE_POLE = 0.05

SPLIT_X_DEGREE = 5
SPLIT_LT_DEGREE = 4
DAC_SLICES_ON_DIODE = 16

# A split beyond this is too close to one side for atanh to be fitted.
SPLIT_LIMIT = 0.995


class FitError(Exception):
    pass


def _finite(name: str, *arrays) -> None:
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise FitError(f"{name}: the data hold a value that is not finite")


def _solve(basis: np.ndarray, target: np.ndarray, weight: np.ndarray, name: str) -> np.ndarray:
    rows, columns = basis.shape
    if rows < columns:
        raise FitError(f"{name}: {rows} points for {columns} coefficients")
    # Columns span many decades (x**5 against 1), so each is scaled to unit norm first.
    scaled = basis * weight[:, None]
    norms = np.linalg.norm(scaled, axis=0)
    if np.any(norms == 0):
        raise FitError(f"{name}: a coefficient has no point that depends on it")
    coefficients, _, rank, _ = np.linalg.lstsq(scaled / norms, target * weight, rcond=None)
    if rank < columns:
        raise FitError(f"{name}: the points do not fix all {columns} coefficients (rank {rank})")
    return coefficients / norms


# PAIR SPLIT

@dataclass(frozen=True)
class SplitSweep:
    """One tail fed at itail, vc swept about one pixel's tap; ia to ndiode, ib to vcd."""
    pixel: int
    tap: float
    itail: float
    vc: np.ndarray
    ia: np.ndarray
    ib: np.ndarray


@dataclass(frozen=True)
class SplitFit:
    s: np.ndarray          # s[i][p]: coefficient of x**i * lt**p
    t: np.ndarray          # t[i]: coefficient of x**i * (tap - tap_mid)
    q: np.ndarray          # (ia + ib) / itail = q0 + q1 lt + q2 lt**2
    lt_min: float
    lt_max: float
    x_max: float
    tap_mid: float
    worst_residual: float  # largest miss of (ib - ia) / (ia + ib)

    def u(self, x, lt, dtap):
        x = np.asarray(x, dtype=float)
        inside = np.clip(x, -self.x_max, self.x_max)
        total = np.zeros_like(x)
        for i in range(self.s.shape[0]):
            coefficient = np.polyval(self.s[i][::-1], lt) + self.t[i] * dtap
            total = total + coefficient * inside ** i
            if i == 1:
                total = total + coefficient * (x - inside)
        return total

    def balance(self, x, lt, dtap):
        return np.tanh(self.u(x, lt, dtap))

    def slope_per_v(self, lt: float = 0.0) -> float:
        """Magnitude of d((ib - ia) / itail) / dvc at the tap, mid-ladder."""
        return abs(float(np.polyval(self.s[1][::-1], lt)))


def _split_basis(x, lt, dtap, lt_degree):
    columns = []
    for i in range(SPLIT_X_DEGREE + 1):
        for p in range(lt_degree + 1):
            columns.append(x ** i * lt ** p)
    for i in range(SPLIT_X_DEGREE + 1):
        columns.append(x ** i * dtap)
    return np.column_stack(columns)


def fit_split(sweeps: list[SplitSweep], tap_mid: float) -> SplitFit:
    if not sweeps:
        raise FitError("pair split: no sweep")
    currents = sorted({sweep.itail for sweep in sweeps})
    if len(currents) < 3:
        raise FitError(f"pair split: {len(currents)} tail currents, at least 3 are needed")
    taps = {sweep.tap for sweep in sweeps}
    if len(taps) < 2:
        raise FitError("pair split: every sweep sits on one tap, the tap term is not fixed")
    lt_degree = min(SPLIT_LT_DEGREE, len(currents) - 1)

    xs, lts, dtaps, targets, weights, totals, total_lts = [], [], [], [], [], [], []
    for sweep in sweeps:
        _finite(f"pair split, pixel {sweep.pixel} at {sweep.itail:g} A", sweep.vc, sweep.ia, sweep.ib)
        if sweep.itail <= 0:
            raise FitError(f"pair split: pixel {sweep.pixel} has tail current {sweep.itail}")
        total = sweep.ia + sweep.ib
        if np.any(total <= 0.5 * sweep.itail):
            raise FitError(f"pair split: pixel {sweep.pixel} at {sweep.itail:g} A loses over half its tail")
        balance = (sweep.ib - sweep.ia) / total
        keep = np.abs(balance) < SPLIT_LIMIT
        if keep.sum() < 2 * (SPLIT_X_DEGREE + 1):
            raise FitError(f"pair split: pixel {sweep.pixel} at {sweep.itail:g} A has too few points off the rails")
        lt = math.log(sweep.itail / TAIL_REF_A)
        x = sweep.vc[keep] - sweep.tap
        xs.append(x)
        lts.append(np.full(x.size, lt))
        dtaps.append(np.full(x.size, sweep.tap - tap_mid))
        targets.append(np.arctanh(balance[keep]))
        weights.append(1 - balance[keep] ** 2)  # fits the balance itself, not its atanh
        totals.append(total / sweep.itail)
        total_lts.append(np.full(total.size, lt))

    x = np.concatenate(xs)
    lt = np.concatenate(lts)
    dtap = np.concatenate(dtaps)
    target = np.concatenate(targets)
    weight = np.concatenate(weights)
    coefficients = _solve(_split_basis(x, lt, dtap, lt_degree), target, weight, "pair split")

    s = np.zeros((SPLIT_X_DEGREE + 1, SPLIT_LT_DEGREE + 1))
    count = (SPLIT_X_DEGREE + 1) * (lt_degree + 1)
    s[:, :lt_degree + 1] = coefficients[:count].reshape(SPLIT_X_DEGREE + 1, lt_degree + 1)
    t = coefficients[count:]

    share_lt = np.concatenate(total_lts)
    share = np.concatenate(totals)
    q = _solve(np.column_stack([np.ones_like(share_lt), share_lt, share_lt ** 2]), share,
               np.ones_like(share), "pair share")

    x_max = float(np.max(np.abs(x)))
    fit = SplitFit(s, t, q, math.log(currents[0] / TAIL_REF_A), math.log(currents[-1] / TAIL_REF_A), x_max,
                   tap_mid, 0.0)
    residual = float(np.max(np.abs(np.tanh(target) - fit.balance(x, lt, dtap))))

    # A split that turns back inside the sweep gives a pair a second equilibrium
    grid = np.linspace(-2 * x_max, 2 * x_max, 801)
    for level in np.linspace(fit.lt_min, fit.lt_max, 4 * len(currents)):
        for offset in (min(taps) - tap_mid, max(taps) - tap_mid):
            steps = np.diff(fit.u(grid, level, offset))
            if np.any(steps * steps[grid.size // 2] <= 0):
                raise FitError(f"pair split: the fit turns back at tail {TAIL_REF_A * math.exp(level):.3g} A, "
                               f"tap {offset + tap_mid:.4f} V")
    return SplitFit(s, t, q, fit.lt_min, fit.lt_max, x_max, tap_mid, residual)


# TIA

@dataclass(frozen=True)
class TiaFit:
    m: np.ndarray          # copy ratio = m0 (1 + m1 lp + m2 lp**2), lp = ln(iph / 10 nA)
    fp: np.ndarray         # ln fp = ln fp0 + fp1 lp + fp2 lp**2
    v_ph: float

    @property
    def copy_ratio(self) -> float:
        return float(self.m[0])


def fit_tia(iph, itail, pole_hz, v_ph_at_ref: float) -> TiaFit:
    iph = np.asarray(iph, dtype=float)
    itail = np.asarray(itail, dtype=float)
    pole_hz = np.asarray(pole_hz, dtype=float)
    _finite("TIA", iph, itail, pole_hz)
    if iph.size < 3 or not (iph.size == itail.size == pole_hz.size):
        raise FitError(f"TIA: {iph.size} photocurrents, {itail.size} copies, {pole_hz.size} poles; "
                       "at least 3 of each, equal in number")
    if np.any(iph <= 0) or np.any(itail <= 0) or np.any(pole_hz <= 0):
        raise FitError("TIA: a photocurrent, copy or pole is not positive")
    lp = np.log(iph / IPH_REF_A)
    basis = np.column_stack([np.ones_like(lp), lp, lp ** 2])
    ratio = _solve(basis, itail / iph, np.ones_like(lp), "copy ratio")
    pole = _solve(basis, np.log(pole_hz), np.ones_like(lp), "TIA pole")
    m0 = ratio[0]
    return TiaFit(np.array([m0, ratio[1] / m0, ratio[2] / m0]),
                  np.array([math.exp(pole[0]), pole[1], pole[2]]), float(v_ph_at_ref))


# SUMMER, DAC AND DIODE POLE

@dataclass(frozen=True)
class SummerFit:
    r: np.ndarray          # ratio = r0 + r1 X + r2 L + r3 X L + r4 L**2, X = vc - tap_mid, L = ln(i3 / 40 nA)
    i_offset: float
    vc_span: float         # fitted vc range about tap_mid
    ls_min: float          # fitted range of L
    ls_max: float
    worst_residual: float  # largest relative miss of the output current

    def ratio(self, vc: float, i3: float, tap_mid: float) -> float:
        x = min(max(vc - tap_mid, -self.vc_span), self.vc_span)
        level = min(max(math.log(i3 / DIODE_REF_A), self.ls_min), self.ls_max)
        return float(self.r[0] + self.r[1] * x + self.r[2] * level + self.r[3] * x * level + self.r[4] * level ** 2)


def fit_summer(vc, i_in, i_out, tap_mid: float) -> SummerFit:
    vc, i_in, i_out = (np.asarray(value, dtype=float) for value in (vc, i_in, i_out))
    _finite("summer", vc, i_in, i_out)
    if not (vc.size == i_in.size == i_out.size) or vc.size < 12:
        raise FitError(f"summer: {vc.size} points, at least 12 with equal lengths are needed")
    if np.any(i_in <= 0):
        raise FitError("summer: a diode current is not positive")
    x = vc - tap_mid
    level = np.log(i_in / DIODE_REF_A)
    basis = np.column_stack([i_in, i_in * x, i_in * level, i_in * x * level, i_in * level ** 2, np.ones_like(x)])
    coefficients = _solve(basis, i_out, 1 / i_in, "summer ratio")
    residual = float(np.max(np.abs(basis @ coefficients - i_out) / i_in))
    return SummerFit(coefficients[:5], float(coefficients[5]), float(np.max(np.abs(x))),
                     float(level.min()), float(level.max()), residual)


def _positive_pairs(name: str, first, second, least: int) -> tuple[np.ndarray, np.ndarray]:
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    _finite(name, first, second)
    if first.size < least or first.size != second.size:
        raise FitError(f"{name}: {first.size} and {second.size} points, at least {least} of each")
    if np.any(first <= 0) or np.any(second <= 0):
        raise FitError(f"{name}: a value is not positive")
    return first, second


def fit_dac_unit(i3, i_unit) -> np.ndarray:
    """Unit current over the diode's, a0 + a1 ln(i3 / 40 nA)."""
    i3, i_unit = _positive_pairs("DAC", i3, i_unit, 3)
    level = np.log(i3 / DIODE_REF_A)
    return _solve(np.column_stack([np.ones_like(level), level]), i_unit / i3, np.ones_like(level), "DAC unit")


def fit_power_law(current, pole_hz, reference: float) -> np.ndarray:
    """ln f = ln f0 + f1 ln(i / reference), returned as (f0, f1)."""
    current, pole_hz = _positive_pairs("pole", current, pole_hz, 2)
    level = np.log(current / reference)
    coefficients = _solve(np.column_stack([np.ones_like(level), level]), np.log(pole_hz),
                          np.ones_like(level), "pole")
    return np.array([math.exp(coefficients[0]), coefficients[1]])


def crossing_down(frequency, magnitude, level: float) -> float:
    """First frequency at which magnitude falls through level, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    _finite("frequency response", frequency, magnitude)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("frequency response: the magnitude never falls through its -3 dB level in the sweep")
    k = below[0]
    f0, f1 = math.log(frequency[k - 1]), math.log(frequency[k])
    m0, m1 = magnitude[k - 1], magnitude[k]
    return math.exp(f0 + (level - m0) * (f1 - f0) / (m1 - m0))


# OUTPUT BUFFER

@dataclass(frozen=True)
class BufferFit:
    offset: float          # out less in at tap_mid
    gain: float            # d out / d in at tap_mid
    curve: float           # second-order term of out less in, per V
    r_out: float           # at out, pass switch on
    r_pass: float          # pass switch on, from drv to out
    pole: float            # -3 dB of out over in with the line's load
    slew: float            # V/s into the line once the drive current is used up
    rise: float            # largest rate of the rising and falling steps, V/s
    fall: float
    worst_residual: float  # largest miss of the second-order DC transfer, V

    def values(self) -> dict[str, float]:
        return {"buf_offset": self.offset, "buf_gain": self.gain, "buf_curve": self.curve, "buf_r_out": self.r_out,
                "r_pass": self.r_pass, "buf_pole": self.pole, "buf_slew": self.slew}


def drive_current(rate_a: float, step_v: float, r_drive: float) -> float:
    """Drive current i whose tanh stage, i tanh(step / (i r_drive)), gives rate_a."""
    linear_a = step_v / r_drive
    if not 0 < rate_a < linear_a:
        raise FitError(f"buffer: a step of {step_v * 1e3:.0f} mV moves the line as fast as {rate_a * 1e6:.3g} uA "
                       f"would, and a linear follower gives at most {linear_a * 1e6:.3g} uA, so no slew limit "
                       "is seen")
    low, high = rate_a, 1e6 * rate_a
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * math.tanh(step_v / (middle * r_drive)) < rate_a:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_buffer(vin, vout, tap_mid: float, load_a, load_v, load_drive_v, frequency, magnitude, step_v: float,
               rise: float, fall: float, c_line: float = LINE_LOAD_F) -> BufferFit:
    """load_drive_v is drv under the same load currents, where the pass switch begins."""
    vin, vout, load_a, load_v, load_drive_v = (np.asarray(value, dtype=float)
                                               for value in (vin, vout, load_a, load_v, load_drive_v))
    _finite("buffer", vin, vout, load_a, load_v, load_drive_v, [rise, fall])
    if vin.size < 3 or vin.size != vout.size:
        raise FitError(f"buffer: {vin.size} inputs and {vout.size} outputs, at least 3 of each")
    if load_a.size < 2 or not load_a.size == load_v.size == load_drive_v.size:
        raise FitError(f"buffer: {load_a.size} load currents, {load_v.size} outputs and {load_drive_v.size} "
                       "drv levels, at least 2 of each")
    # The mirror runs short of headroom at the bottom of the ladder at ff_hot, where a straight
    # line through out less in missed by 0.75 mV.
    transfer = np.polyfit(vin - tap_mid, vout - vin, 2)
    residual = float(np.max(np.abs(np.polyval(transfer, vin - tap_mid) - (vout - vin))))
    r_out = float(np.polyfit(load_a, load_v, 1)[0])
    if not 0 < r_out < 1e6:
        raise FitError(f"buffer: output resistance of {r_out:g} ohm")
    r_pass = r_out - float(np.polyfit(load_a, load_drive_v, 1)[0])
    if not 0 < r_pass < r_out:
        raise FitError(f"buffer: a pass switch of {r_pass:g} ohm within an output resistance of {r_out:g} ohm")
    magnitude = np.asarray(magnitude, dtype=float)
    pole = crossing_down(frequency, magnitude, magnitude[0] / math.sqrt(2))
    c_total = 1 / (2 * math.pi * r_out * pole)
    if c_total < (1 - LINE_SHARE_ABOVE_POLE) * c_line:
        raise FitError(f"buffer: a pole of {pole:.4g} Hz at {r_out:.4g} ohm needs {c_total * 1e12:.3g} pF, "
                       f"less than the line's {c_line * 1e12:g} pF")
    if rise <= 0 or fall >= 0:
        raise FitError(f"buffer: the step rates {rise:g} and {fall:g} V/s do not follow the steps")
    # Right after the step drv carries the line's current through the pass switch, which takes its
    # drop from the step that the tanh stage sees.
    line_a = c_total * (rise - fall) / 2
    current = drive_current(line_a, step_v - line_a * r_pass, r_out - r_pass)
    return BufferFit(float(transfer[2]), float(1 + transfer[1]), float(transfer[0]), r_out, r_pass, pole,
                     current / c_total, rise, fall, residual)


# MODEL CARD

def model_card(name: str, split: SplitFit, tia: TiaFit, summer: SummerFit, dac: np.ndarray,
               diode_pole: np.ndarray, r_ladder: float, c_vc: float, buffer: BufferFit) -> str:
    values = {
        "v_ph": tia.v_ph, "m0": tia.m[0], "m1": tia.m[1], "m2": tia.m[2],
        "fp0": tia.fp[0], "fp1": tia.fp[1], "fp2": tia.fp[2],
        "r_ladder": r_ladder,
    }
    for i in range(split.s.shape[0]):
        for p in range(split.s.shape[1]):
            values[f"s{i}{p}"] = split.s[i][p]
    for i, value in enumerate(split.t):
        values[f"t{i}"] = value
    for i, value in enumerate(split.q):
        values[f"q{i}"] = value
    values.update({"lt_min": split.lt_min, "lt_max": split.lt_max, "x_max": split.x_max,
                   "tap_mid": split.tap_mid})
    for i, value in enumerate(summer.r):
        values[f"r{i}"] = value
    values.update({"i_offset": summer.i_offset, "vc_span": summer.vc_span,
                   "ls_min": summer.ls_min, "ls_max": summer.ls_max, "a0": dac[0], "a1": dac[1],
                   "fd0": diode_pole[0], "fd1": diode_pole[1], "c_vc": c_vc})
    values.update(buffer.values())
    values["c_line"] = LINE_LOAD_F
    lines = [f".model {name} icentra"]
    lines += [f"+ {key}={float(value):.10g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"
