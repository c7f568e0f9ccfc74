"""S2P two-pole wire model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

# Path-traced moments carry roundoff near 1e-15 relative, up to about 1e-13 on a thousand-node path, and the
# normalised Hankel determinant of a net with fewer poles is that roundoff left after cancellation. At 1e-9 such a
# net is never taken for order two, while a real second pole at the limit still gets its a2 within about 1e-4.
ORDER_TOLERANCE = 1e-9

# Give up on a crossing this many slow time constants after the response's last turning point. The slow mode has
# then decayed by e^-64, so only a fit with absurd residues is still short of the level. The tail is scanned at 1, 2,
# 4 and on to 64 time constants, seven points.
DELAY_TIME_CONSTANTS = 64

# Root solve limits
ROOT_ITERATIONS = 100
ROOT_TOLERANCE = 1e-15
RELATIVE_TOLERANCE = 4 * np.finfo(float).eps


@dataclass(frozen=True)
class DrivingPoint:
    order: int
    poles: tuple
    a1: float | None
    a2: float | None
    hankel: tuple
    branches: tuple
    failure: str | None = None


@dataclass(frozen=True)
class Transfer:
    form: str
    direct: float
    residues: tuple
    poles: tuple
    failure: str | None = None

    def moment(self, n):
        """The transfer's own moment m_n, so moment(3) is the m3* that the fit predicts."""
        value = -sum(k / p ** (n + 1) for k, p in zip(self.residues, self.poles))
        if n == 0:
            value += self.direct
        return float(value)


@dataclass(frozen=True)
class Delay:
    value: float
    failure: str | None = None


@dataclass(frozen=True)
class Noise:
    time: float
    value: float
    failure: str | None = None


def _normalised(product, square):
    largest = max(abs(product), square)
    return float((product - square) / largest) if largest > 0 else 0.0


def _finite(*values):
    return all(math.isfinite(v) for v in values)


def _quadratic_roots(a1, a2):
    """Roots of 1 + a1 s + a2 s^2, slow first; complex when the discriminant is negative."""
    a1, a2 = np.float64(a1), np.float64(a2)
    discriminant = a1 * a1 - 4.0 * a2
    if discriminant < 0:
        root = complex(-a1, math.sqrt(-discriminant)) / (2.0 * a2)
        return (root, root.conjugate())

    # Take the pair from q so that neither root comes from a difference of near-equal terms
    q = -0.5 * (a1 + np.copysign(np.sqrt(discriminant), a1))
    return tuple(sorted((float(q / a2), float(1.0 / q)), key=abs))


def _order_two(y, hankel):
    # Pade coefficients of Y(s)/s
    determinant = y[1] * y[3] - y[2] ** 2
    a1 = float((y[2] * y[3] - y[1] * y[4]) / determinant)
    a2 = float((y[2] * y[4] - y[3] ** 2) / determinant)
    values = f"a1 = {a1:.6g} s, a2 = {a2:.6g} s^2"

    # Check the poles
    poles = _quadratic_roots(a1, a2)
    if any(isinstance(p, complex) for p in poles):
        failure = f"complex poles {poles[0]:.6g} and {poles[1]:.6g} /s ({values})"
        return DrivingPoint(2, poles, a1, a2, hankel, (), failure)
    if not _finite(*poles) or not all(p < 0 for p in poles):
        failure = f"unstable fit: poles {poles[0]:+.6g} and {poles[1]:+.6g} /s ({values})"
        return DrivingPoint(2, poles, a1, a2, hankel, (), failure)

    # Realise Y(s) as two series-RC branches: C1 + C2 = y1, C1 tau1 + C2 tau2 = -y2
    slow, fast = -1.0 / np.float64(poles[0]), -1.0 / np.float64(poles[1])
    first = (-y[2] - y[1] * fast) / (slow - fast)
    second = (y[1] * slow + y[2]) / (slow - fast)
    branches = ((float(slow / first), float(first)), (float(fast / second), float(second)))
    if not all(c > 0 and _finite(r, c) for r, c in branches):
        failure = (f"negative branch: R1 = {branches[0][0]:.6g} ohm, C1 = {branches[0][1]:.6g} F, "
                   f"R2 = {branches[1][0]:.6g} ohm, C2 = {branches[1][1]:.6g} F "
                   f"(poles {poles[0]:.6g} and {poles[1]:.6g} /s)")
        return DrivingPoint(2, poles, a1, a2, hankel, branches, failure)
    return DrivingPoint(2, poles, a1, a2, hankel, branches)


def _order_one(y1, y2, y3, hankel):
    # Exact pi load from y1, y2 and y3
    far = y2 * y2 / y3
    resistance = -y3 * y3 / (y2 * y2 * y2)
    near = y1 - far
    if abs(near) <= ORDER_TOLERANCE * y1:
        near = 0.0
    pole = float(-1.0 / (resistance * far))
    branches = ((0.0, float(near)), (float(resistance), float(far)))

    # Check the pi elements
    if not (_finite(near, resistance, far, pole) and near >= 0 and resistance > 0 and far > 0):
        failure = (f"pi load with a negative or non-finite element: C_near = {near:.6g} F, "
                   f"R = {resistance:.6g} ohm, C_far = {far:.6g} F")
        return DrivingPoint(1, (pole,), None, None, hankel, branches, failure)
    return DrivingPoint(1, (pole,), None, None, hankel, branches)


def driving_point(y, rc_max):
    """Order, poles and branch realisation of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + y4 s^4."""
    y = np.asarray(y, dtype=np.float64)
    if y.shape != (5,):
        raise ValueError(f"driving-point moments need the five values y0 to y4, got shape {y.shape}")
    y1, y2, y3, y4 = y[1:]
    rc_max = np.float64(rc_max)

    with np.errstate(all="ignore"):
        hankel = (_normalised(y1 * y3, y2 * y2), _normalised(y2 * y4, y3 * y3))

        # Check the moments
        if not _finite(y1, y2, y3, y4, rc_max) or y1 < 0 or rc_max < 0:
            failure = (f"garbled moments: y1 to y4 = {float(y1):.6g}, {float(y2):.6g}, {float(y3):.6g}, "
                       f"{float(y4):.6g}, rc_max = {float(rc_max):.6g} s")
            return DrivingPoint(0, (), None, None, hankel, (), failure)

        # Choose the order
        if abs(y2) <= ORDER_TOLERANCE * y1 * rc_max:
            return DrivingPoint(0, (), None, None, hankel, ((0.0, float(y1)),))
        if abs(hankel[0]) <= ORDER_TOLERANCE or abs(hankel[1]) <= ORDER_TOLERANCE:
            return _order_one(y1, y2, y3, hankel)
        return _order_two(y, hankel)


def _transfer(dp, m, form):
    if len(m) != 4:
        raise ValueError(f"load moments need the four values m0* to m3*, got {len(m)}")
    m0, m1, m2 = float(m[0]), float(m[1]), float(m[2])

    # Check the inputs
    if dp.failure:
        return Transfer(form, math.nan, (), dp.poles, f"driving point: {dp.failure}")
    if not (math.isfinite(m0) and math.isfinite(m1) and math.isfinite(m2)):
        return Transfer(form, math.nan, (), dp.poles, f"garbled load moments: {m0:.6g}, {m1:.6g}, {m2:.6g}")
    if dp.order == 0:
        return Transfer("0", m0, (), ())

    # Match m0* and m1* with one pole and a direct term
    if dp.order == 1:
        pole = dp.poles[0]
        ratio = -m1 * pole
        return Transfer("1/1", m0 + ratio, (ratio * pole,), (pole,))

    # Solve for r_i = k_i/p_i; a driving point without failure has two distinct negative poles
    p1, p2 = dp.poles
    u1, u2 = 1.0 / p1, 1.0 / p2
    if form == "1/2":
        r1 = (m0 * u2 - m1) / (u1 - u2)
        r2 = (m1 - m0 * u1) / (u1 - u2)
        direct = 0.0
    else:
        r1 = (m2 - m1 * u2) / (u1 * (u2 - u1))
        r2 = (m1 * u1 - m2) / (u2 * (u2 - u1))
        direct = m0 + r1 + r2
    residues = (r1 * p1, r2 * p2)
    if not (math.isfinite(direct) and math.isfinite(residues[0]) and math.isfinite(residues[1])):
        failure = f"non-finite residues {residues[0]:.6g} and {residues[1]:.6g} at poles {p1:.6g} and {p2:.6g} /s"
        return Transfer(form, direct, residues, dp.poles, failure)
    return Transfer(form, direct, residues, dp.poles)


def transfer_one_two(dp, m):
    """The paper's form k1/(s - p1) + k2/(s - p2), matching m0* and m1* at a load."""
    return _transfer(dp, m, "1/2")


def transfer_two_two(dp, m):
    """The form k0 + k1/(s - p1) + k2/(s - p2), matching m0*, m1* and m2* at a load."""
    return _transfer(dp, m, "2/2")


def _modes(tr):
    """Final value, r_i = k_i/p_i and poles: the step response is final + sum r_i e^(p_i t)."""
    poles = np.array(tr.poles, dtype=float)
    ratios = np.array(tr.residues, dtype=float) / poles
    return tr.moment(0), ratios, poles


def _ramp_factor(pole, T):
    """(e^(p T) - 1)/(p T), the factor that a ramp of duration T puts on a mode; 1 for a step."""
    x = pole * T
    return math.expm1(x) / x if x != 0 else 1.0


def step_response(tr, t):
    """Response at the load to a unit step at the driving point at t = 0."""
    t = np.asarray(t, dtype=float)
    if tr.failure:
        return np.full(t.shape, math.nan)
    final, ratios, poles = _modes(tr)
    after = np.maximum(t, 0.0)
    value = final + np.sum(ratios[:, None] * np.exp(np.outer(poles, after.ravel())), axis=0).reshape(t.shape)
    return np.where(t >= 0, value, 0.0)


def ramp_response(tr, T, t):
    """Response at the load to a 0 to 1 ramp of duration T at the driving point from t = 0; T = 0 is a step."""
    if T == 0:
        return step_response(tr, t)
    t = np.asarray(t, dtype=float)
    if tr.failure or not (math.isfinite(T) and T > 0):
        return np.full(t.shape, math.nan)
    final, ratios, poles = _modes(tr)
    flat = t.ravel()

    # Integrate the step response while the ramp rises
    rising = np.clip(flat, 0.0, T)
    integral = final * rising + np.sum(ratios[:, None] * np.expm1(np.outer(poles, rising)) / poles[:, None], axis=0)

    # Carry each mode on from the end of the ramp
    after = np.maximum(flat - T, 0.0)
    weights = ratios * np.expm1(poles * T) / (poles * T)
    settled = final + np.sum(weights[:, None] * np.exp(np.outer(poles, after)), axis=0)

    value = np.where(flat < 0, 0.0, np.where(flat < T, integral / T, settled))
    return value.reshape(t.shape)


def _turning_point(a, p, b, q):
    """Time t > 0 where a e^(p t) + b e^(q t) is zero, or None."""
    if a == 0 or b == 0 or p == q or (a > 0) == (b > 0):
        return None
    t = math.log(-b / a) / (p - q)
    return t if t > 0 else None


def _root(function, start, end, scale):
    root, result = brentq(function, start, end, xtol=ROOT_TOLERANCE * scale, rtol=RELATIVE_TOLERANCE,
                          maxiter=ROOT_ITERATIONS, full_output=True, disp=False)
    return root if result.converged else None


def ramp_crossing(tr, T, level):
    """First crossing of level x final value at the load for a ramp of duration T, in seconds from the ramp start."""
    if not (math.isfinite(level) and 0 < level < 1):
        return Delay(math.nan, f"level {level!r} is not between 0 and 1")
    return _first_crossing(tr, T, level)


def delay_from(crossing, T):
    """The 50 % delay from the ramp's 50 % point, given the first crossing as a function of the level."""
    middle = crossing(0.5)
    if middle.failure:
        return middle
    return Delay(middle.value - 0.5 * T)


def slew_from(crossing, lower, upper):
    """Time from the first crossing of lower to the first crossing of upper, given the crossing as a function of the level.

    Levels out of the order 0 < lower < upper < 1 give a failed result, as does a missing crossing.
    """
    if not (math.isfinite(lower) and math.isfinite(upper) and 0 < lower < upper < 1):
        return Delay(math.nan, f"slew levels {lower!r} and {upper!r} are not in the order 0 < lower < upper < 1")
    first = crossing(lower)
    if first.failure:
        return first
    second = crossing(upper)
    if second.failure:
        return second
    return Delay(second.value - first.value)


def ramp_delay(tr, T):
    """First 50 % crossing at the load for a ramp of duration T at the driving point, minus T/2."""
    return delay_from(lambda level: _first_crossing(tr, T, level), T)


def ramp_slew(tr, T, lower, upper):
    """Time from the first crossing of lower to the first crossing of upper, both as shares of the final value."""
    return slew_from(lambda level: _first_crossing(tr, T, level), lower, upper)


def _first_crossing(tr, T, level):
    if tr.failure:
        return Delay(math.nan, f"transfer: {tr.failure}")
    if not (math.isfinite(T) and T >= 0):
        return Delay(math.nan, f"ramp time {T!r} s is not a finite value of zero or more")
    final = tr.moment(0)
    name = f"{100 * level:g} %"
    if not (math.isfinite(final) and final != 0):
        return Delay(math.nan, f"final value m0* = {final:.6g}, so the response has no {name} level")
    sense = math.copysign(1.0, final)
    target = level * final

    # Pad to two modes; a missing mode has no residue
    poles = list(tr.poles) + [-1.0] * (2 - len(tr.poles))
    ratios = [k / p for k, p in zip(tr.residues, tr.poles)] + [0.0] * (2 - len(tr.poles))
    (p1, p2), (r1, r2) = poles, ratios
    w1, w2 = r1 * _ramp_factor(p1, T), r2 * _ramp_factor(p2, T)
    slow = max((-1.0 / p for p in tr.poles), default=0.0)
    scale = T + slow

    # Evaluate the step and ramp responses
    def step(t):
        return final + r1 * math.exp(p1 * t) + r2 * math.exp(p2 * t)

    def excess(t):
        if t < T:
            value = (final * t + r1 * math.expm1(p1 * t) / p1 + r2 * math.expm1(p2 * t) / p2) / T
        else:
            value = final + w1 * math.exp(p1 * (t - T)) + w2 * math.exp(p2 * (t - T))
        return sense * (value - target)

    # Take a direct term at or past the level as a crossing at once
    if T == 0 and excess(0.0) >= 0:
        return Delay(0.0)

    # Split at the turning points of the step response during the ramp and of the response after it
    knots = [0.0]
    if T > 0:
        turn = _turning_point(r1 * p1, p1, r2 * p2, p2)
        if turn is not None and turn < T:
            knots.append(turn)
        knots.append(T)
    turn = _turning_point(w1 * p1, p1, w2 * p2, p2)
    if turn is not None:
        knots.append(T + turn)

    # Scan the monotone tail at doubling steps of the slow time constant
    last = knots[-1]
    span = 1.0
    while span < DELAY_TIME_CONSTANTS and excess(last + span * slow) < 0:
        span *= 2
    knots += [last + 0.5 * span * slow, last + span * slow]

    # Solve on the first piece that ends past the level
    for start, end in zip(knots, knots[1:]):
        if end <= start:
            continue
        if excess(end) < 0:
            # During the ramp g' = step/T, so a step response that falls through zero leaves a maximum inside
            if not (end <= T and step(start) > 0 > step(end)):
                continue
            top = _root(step, start, end, scale)
            if top is None or excess(top) < 0:
                continue
            end = top
        crossing = _root(excess, start, end, scale)
        if crossing is None:
            return Delay(math.nan, f"root solve did not converge in {ROOT_ITERATIONS} iterations "
                                   f"between {start:.6g} and {end:.6g} s")
        return Delay(crossing)
    last = knots[-1]
    return Delay(math.nan, f"no {name} crossing within {DELAY_TIME_CONSTANTS} slow time constants "
                           f"({last:.9g} s): last value {sense * excess(last) + target:.6g} of final {final:.6g}")


def elmore(m):
    """Elmore delay -m1*; m may hold one load or a column per load."""
    return -np.asarray(m, dtype=float)[1]


def elmore07(m):
    return 0.7 * elmore(m)


def peak_noise(tr, T):
    """Closed-form peak of the paper's [1/2] form with m0* = 0 for a ramp of duration T at the aggressor."""
    if tr.failure:
        return Noise(math.nan, math.nan, f"transfer: {tr.failure}")
    if tr.form == "2/2":
        return Noise(math.nan, math.nan, "the closed-form peak is for the paper's [1/2] form, not the [2/2] form")
    if not (math.isfinite(T) and T >= 0):
        return Noise(math.nan, math.nan, f"ramp time {T!r} s is not a finite value of zero or more")
    final = tr.moment(0)
    ratios = [k / p for k, p in zip(tr.residues, tr.poles)]
    if abs(final) > ORDER_TOLERANCE * sum(abs(r) for r in ratios):
        return Noise(math.nan, math.nan, f"the closed-form peak needs m0* = 0, the transfer has {final:.6g}")
    if tr.form == "0":
        return Noise(T, 0.0)

    # Take one mode's peak at the end of the ramp
    weights = [r * _ramp_factor(p, T) for r, p in zip(ratios, tr.poles)]
    if len(weights) == 1:
        return Noise(T, weights[0])

    # Place two modes' peak where g'(t) = 0; with r2 = -r1 that is (e^(p1 T) - 1) e^(p1 u) = (e^(p2 T) - 1) e^(p2 u)
    p1, p2 = tr.poles
    if T > 0:
        after = math.log(math.expm1(p2 * T) / math.expm1(p1 * T)) / (p1 - p2)
    else:
        after = math.log(p2 / p1) / (p1 - p2)
    value = weights[0] * math.exp(p1 * after) + weights[1] * math.exp(p2 * after)
    return Noise(T + after, value)


def noise_bound(m, T):
    """The bound m1*/T on coupling noise; m may hold one load or a column per load."""
    return np.asarray(m, dtype=float)[1] / T
