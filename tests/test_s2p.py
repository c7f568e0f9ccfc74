"""S2P wire model tests"""

import math
import re

import mpmath
import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm

from onpole.wire import s2p
from onpole.wire.s2p import ORDER_TOLERANCE, DrivingPoint, Transfer

# Two-section RC ladder: driving point, R1, node 1 with C1, R2, node 2 with C2
R1, R2, C1, C2 = 200.0, 800.0, 30e-15, 50e-15
A1 = R1 * C1 + R1 * C2 + R2 * C2
A2 = R1 * R2 * C1 * C2

# Star of single-resistor branches: a near load, a met1 branch and a slow li1 branch
STAR = {"near": (5.0, 2e-15), "met1": (200.0, 100e-15), "li1": (5e3, 50e-15)}


def series(numerator, a1, a2, count=4):
    """Taylor coefficients of numerator(s)/(1 + a1 s + a2 s^2)."""
    numerator = list(numerator) + [0.0] * count
    terms = []
    for n in range(count):
        terms.append(numerator[n] - a1 * (terms[n - 1] if n >= 1 else 0.0) - a2 * (terms[n - 2] if n >= 2 else 0.0))
    return terms


def ladder_moments():
    # Write Y(s)/s = (C1 + C2 + s R2 C1 C2)/D(s), node 1 as (1 + s R2 C2)/D(s) and node 2 as 1/D(s),
    # with D(s) = 1 + A1 s + A2 s^2, by hand
    y = [0.0] + series((C1 + C2, R2 * C1 * C2), A1, A2)
    far = series((1.0,), A1, A2)
    middle = series((1.0, R2 * C2), A1, A2)
    return y, middle, far


def ladder_point():
    y, middle, far = ladder_moments()
    return s2p.driving_point(y, (R1 + R2) * (C1 + C2)), middle, far


def branch_moments(branches):
    """y0 to y4 of parallel series-RC branches: Y(s)/s = sum C/(1 + s R C)."""
    return [0.0] + [sum(c * (-r * c) ** n for r, c in branches) for n in range(4)]


def pi_moments(near, resistance, far):
    return [0.0, near + far, -resistance * far**2, resistance**2 * far**3, -resistance**3 * far**4]


def relative(a, b):
    return abs(a - b) / abs(b)


# Driving point

def test_ladder_poles_and_branches():
    dp, _, _ = ladder_point()
    assert dp.failure is None and dp.order == 2

    # Take the exact poles from the node equations with the driving point grounded
    conductance = np.array([[1 / R1 + 1 / R2, -1 / R2], [-1 / R2, 1 / R2]])
    exact = sorted(np.linalg.eigvals(-np.linalg.solve(np.diag([C1, C2]), conductance)).real, key=abs)
    print(f"poles {dp.poles} against eigenvalues {exact}")
    print(f"a1 {dp.a1} against {A1}, a2 {dp.a2} against {A2}")
    for pole, eigenvalue in zip(dp.poles, exact):
        assert relative(pole, eigenvalue) < 1e-12
    assert relative(dp.a1, A1) < 1e-12 and relative(dp.a2, A2) < 1e-12

    # Split (b0 + b1 s)/((1 + s tau1)(1 + s tau2)) by hand
    b0, b1 = C1 + C2, R2 * C1 * C2
    tau1, tau2 = -1 / exact[0], -1 / exact[1]
    first = (b0 * tau1 - b1) / (tau1 - tau2)
    second = (b1 - b0 * tau2) / (tau1 - tau2)
    expected = ((tau1 / first, first), (tau2 / second, second))
    print(f"branches {dp.branches} against {expected}")
    for branch, hand in zip(dp.branches, expected):
        assert relative(branch[0], hand[0]) < 1e-12 and relative(branch[1], hand[1]) < 1e-12


def test_ladder_residues_both_forms():
    dp, middle, far = ladder_point()
    p1, p2 = dp.poles
    hand = {
        "node 2": (far, (1 / (A2 * (p1 - p2)), 1 / (A2 * (p2 - p1)))),
        "node 1": (middle, ((1 + p1 * R2 * C2) / (A2 * (p1 - p2)), (1 + p2 * R2 * C2) / (A2 * (p2 - p1)))),
    }
    for name, (m, residues) in hand.items():
        for tr in (s2p.transfer_one_two(dp, m), s2p.transfer_two_two(dp, m)):
            print(f"{name} {tr.form}: residues {tr.residues} against {residues}, direct {tr.direct:.3g}")
            print(f"  m3* predicted {tr.moment(3):.9g} against {m[3]:.9g}")
            assert tr.failure is None
            for k, exact in zip(tr.residues, residues):
                assert relative(k, exact) < 1e-9
            assert abs(tr.direct) < 1e-9
            assert relative(tr.moment(3), m[3]) < 1e-9


def test_ladder_step_response_against_node_equations():
    dp, middle, far = ladder_point()
    conductance = np.array([[1 / R1 + 1 / R2, -1 / R2], [-1 / R2, 1 / R2]])
    system = -np.linalg.solve(np.diag([C1, C2]), conductance)
    times = np.array([0.0, 5e-12, 20e-12, 56e-12, 150e-12, 400e-12])

    # Solve the node equations for a unit step: v = 1 - e^(A t) 1
    exact = np.array([1.0 - expm(system * t) @ np.ones(2) for t in times])
    for column, m in ((0, middle), (1, far)):
        tr = s2p.transfer_one_two(dp, m)
        response = s2p.step_response(tr, times)
        print(f"node {column + 1}: {response} against {exact[:, column]}")
        assert np.max(np.abs(response - exact[:, column])) < 1e-12


def test_pi_network_gives_order_one():
    near, resistance, far = 20e-15, 300.0, 40e-15
    dp = s2p.driving_point(pi_moments(near, resistance, far), resistance * (near + far))
    print(f"order {dp.order}, hankel {dp.hankel}, branches {dp.branches}, poles {dp.poles}")
    assert dp.failure is None and dp.order == 1 and dp.a1 is None
    (zero, got_near), (got_resistance, got_far) = dp.branches
    assert zero == 0.0
    assert relative(got_near, near) < 1e-12
    assert relative(got_resistance, resistance) < 1e-12
    assert relative(got_far, far) < 1e-12
    assert relative(dp.poles[0], -1 / (resistance * far)) < 1e-12

    # Check that both forms give the exact far-node transfer 1/(1 + s R C_far)
    tau = resistance * far
    for transfer in (s2p.transfer_one_two, s2p.transfer_two_two):
        tr = transfer(dp, [1.0, -tau, tau**2, -tau**3])
        print(f"far node {tr.form}: direct {tr.direct:.3g}, residue {tr.residues[0]:.9g} against {1 / tau:.9g}")
        assert tr.form == "1/1" and abs(tr.direct) < 1e-12
        assert relative(tr.residues[0], 1 / tau) < 1e-12
        assert relative(tr.moment(2), tau**2) < 1e-12

        # Check that the driving point itself follows its input
        tr = transfer(dp, [1.0, 0.0, 0.0, 0.0])
        assert tr.direct == 1.0 and tr.residues[0] == 0.0


def just(limit, side):
    return limit * (1.01 if side == "above" else 0.99)


@pytest.mark.parametrize("side, order", [("above", 2), ("below", 1)])
def test_order_by_second_determinant(side, order):
    # Keep the pi's y1 to y3 and choose y4 for the target h2 = 1 - y3^2/(y2 y4)
    y = pi_moments(20e-15, 300.0, 40e-15)
    target = just(ORDER_TOLERANCE, side)
    y[4] = y[3] ** 2 / ((1 - target) * y[2])
    dp = s2p.driving_point(y, 300.0 * 60e-15)
    print(f"h2 {dp.hankel[1]:.6g} {side} {ORDER_TOLERANCE:g}: order {dp.order}, failure {dp.failure}")
    assert relative(dp.hankel[1], target) < 1e-5
    assert dp.order == order and dp.failure is None


@pytest.mark.parametrize("side, order", [("above", 2), ("below", 1)])
def test_order_by_first_determinant(side, order):
    # Only a vanishing branch with a time constant of milliseconds puts h1 at the limit with h2 at 0.5
    y = pi_moments(20e-15, 300.0, 40e-15)
    target = just(ORDER_TOLERANCE, side)
    y[1] = y[2] ** 2 / ((1 - target) * y[3])
    y[4] = 2 * y[3] ** 2 / y[2]
    dp = s2p.driving_point(y, 300.0 * y[1])
    print(f"h1 {dp.hankel[0]:.6g} {side} {ORDER_TOLERANCE:g}, h2 {dp.hankel[1]:.6g}: order {dp.order}, "
          f"failure {dp.failure}")
    assert relative(dp.hankel[0], target) < 1e-5
    assert dp.order == order


@pytest.mark.parametrize("side, order", [("above", 1), ("below", 0)])
def test_order_zero_by_y2(side, order):
    # Choose C_far so that |y2| = R C_far^2 sits at the limit times y1 rc_max
    total, resistance = 60e-15, 300.0
    rc_max = resistance * total
    far = math.sqrt(just(ORDER_TOLERANCE, side) * total * rc_max / resistance)
    y = pi_moments(total - far, resistance, far)
    dp = s2p.driving_point(y, rc_max)
    ratio = abs(y[2]) / (y[1] * rc_max)
    print(f"|y2|/(y1 rc_max) {ratio:.6g} {side} {ORDER_TOLERANCE:g}: order {dp.order}, branches {dp.branches}")
    assert dp.order == order and dp.failure is None
    if order == 0:
        assert dp.branches == ((0.0, y[1]),)
    else:
        assert relative(dp.branches[1][1], far) < 1e-9


def test_row_1_lone_capacitor_and_single_resistor():
    # Lone capacitor
    dp = s2p.driving_point([0.0, 50e-15, 0.0, 0.0, 0.0], 0.0)
    print(f"lone capacitor: order {dp.order}, branches {dp.branches}")
    assert dp.order == 0 and dp.failure is None and dp.branches == ((0.0, 50e-15),)
    tr = s2p.transfer_two_two(dp, [1.0, 0.0, 0.0, 0.0])
    assert tr.form == "0" and tr.direct == 1.0
    assert s2p.ramp_delay(tr, 20e-12).value == pytest.approx(0.0, abs=1e-25)

    # One resistor with a driver-node capacitor, and 2000 drawn ones, some without
    rng = np.random.default_rng(1)
    cases = [(10e-15, 20.0, 5e-15)] + list(zip(
        np.where(rng.uniform(size=2000) < 0.3, 0.0, rng.uniform(0.1e-15, 50e-15, 2000)),
        rng.uniform(1.0, 2000.0, 2000), rng.uniform(0.1e-15, 100e-15, 2000)))
    worst = 0.0
    for near, resistance, far in cases:
        dp = s2p.driving_point(pi_moments(near, resistance, far), resistance * (near + far))
        assert dp.order == 1 and dp.failure is None, dp
        (_, got_near), (got_resistance, got_far) = dp.branches
        worst = max(worst, relative(got_resistance, resistance), relative(got_far, far),
                    abs(got_near - near) / (near + far))
    print(f"{len(cases)} single-resistor nets: all order one, worst relative element error {worst:.3g}")
    assert worst < 1e-12


def test_row_27_resistor_without_driver_capacitor():
    dp = s2p.driving_point(pi_moments(0.0, 1e3, 50e-15), 1e3 * 50e-15)
    print(f"1 kohm into 50 fF: order {dp.order}, hankel {dp.hankel}, branches {dp.branches}, poles {dp.poles}")
    assert dp.order == 1 and dp.failure is None
    assert abs(dp.hankel[0]) <= ORDER_TOLERANCE and abs(dp.hankel[1]) <= ORDER_TOLERANCE
    (_, near), (resistance, far) = dp.branches
    assert near == 0.0 and relative(resistance, 1e3) < 1e-12 and relative(far, 50e-15) < 1e-12

    # Keep the wire delay: a step reaches 50 % at R C ln 2
    tr = s2p.transfer_two_two(dp, [1.0, -50e-12, 2500e-24, -125000e-36])
    delay = s2p.ramp_delay(tr, 0.0)
    print(f"step delay {delay.value:.12g} against {50e-12 * math.log(2):.12g}")
    assert relative(delay.value, 50e-12 * math.log(2)) < 1e-12


# Failures carry values

def test_moments_shifted_to_y0_give_an_unstable_failure():
    y, middle, _ = ladder_moments()
    shifted = [0.0, 0.0, y[1], y[2], y[3]]
    dp = s2p.driving_point(shifted, (R1 + R2) * (C1 + C2))
    hand = -(y[1] * y[3] - y[2] ** 2) / y[1] ** 2
    print(f"shifted moments: {dp.failure}; a2 against hand {hand:.6g}")
    assert dp.failure and "unstable" in dp.failure
    assert dp.order == 2 and relative(dp.a2, hand) < 1e-12 and dp.a2 < 0
    assert max(dp.poles) > 0 and abs(dp.poles[0]) <= abs(dp.poles[1])
    assert f"{max(dp.poles):+.6g}" in dp.failure

    # Pass the failure on through every result
    tr = s2p.transfer_two_two(dp, middle)
    delay = s2p.ramp_delay(tr, 20e-12)
    noise = s2p.peak_noise(s2p.transfer_one_two(dp, [0.0, 1e-12, 0.0, 0.0]), 20e-12)
    print(f"transfer: {tr.failure}\ndelay: {delay.failure}\nnoise: {noise.failure}")
    assert tr.failure.startswith("driving point: unstable")
    assert math.isnan(delay.value) and "unstable" in delay.failure
    assert math.isnan(noise.value) and "unstable" in noise.failure
    assert np.isnan(s2p.ramp_response(tr, 20e-12, [0.0, 1e-11])).all()


def test_complex_and_garbled_moments_fail():
    # Take Y(s)/s = (1 + s/2)/(1 + s + s^2) in units of 1 pF and 1 ns, whose poles are complex
    y = [0.0] + [c * 1e-12 * 1e-9**n for n, c in enumerate(series((1.0, 0.5), 1.0, 1.0))]
    dp = s2p.driving_point(y, 1e-9)
    print(f"complex: {dp.failure}")
    assert dp.failure and "complex" in dp.failure and isinstance(dp.poles[0], complex)
    assert abs(dp.poles[0].imag) > 0

    for garbled in ([0.0, math.nan, -1e-24, 1e-36, -1e-48], [0.0, -1e-15, 0.0, 0.0, 0.0]):
        dp = s2p.driving_point(garbled, 1e-12)
        print(f"garbled: {dp.failure}")
        assert dp.failure and "garbled" in dp.failure

    # A zero total capacitance with resistive moments gives a negative near capacitance
    dp = s2p.driving_point(pi_moments(0.0, 300.0, 40e-15)[:1] + [0.0] + pi_moments(0.0, 300.0, 40e-15)[2:], 1e-12)
    print(f"no capacitance: {dp.failure}")
    assert dp.failure and "C_near = -4e-14" in dp.failure

    with pytest.raises(ValueError):
        s2p.driving_point([1e-15, -1e-27], 1e-12)


def test_negative_branch_fails_with_values():
    # A positive and a negative branch: stable real poles, but not an RC admittance
    dp = s2p.driving_point(branch_moments([(40e-12 / 60e-15, 60e-15), (4e-12 / -15e-15, -15e-15)]), 1e-10)
    print(f"negative branch: {dp.failure}; poles {dp.poles}")
    assert dp.order == 2 and dp.failure and "negative branch" in dp.failure
    assert relative(dp.poles[0], -1 / 40e-12) < 1e-12 and relative(dp.poles[1], -1 / 4e-12) < 1e-12
    assert relative(dp.branches[1][1], -15e-15) < 1e-12
    assert "C2 = -1.5e-14 F" in dp.failure
    assert s2p.ramp_delay(s2p.transfer_two_two(dp, [1.0, -1e-11, 1e-22, -1e-33]), 1e-11).failure


# Ramp delay

def one_pole_crossing(tau, T):
    """50 % crossing of a ramp through 1/(1 + s tau), exactly, checked by bisection at 40 digits."""
    with mpmath.workdps(40):
        return _one_pole_crossing(mpmath.mpf(tau), mpmath.mpf(T))


def _one_pole_crossing(tau, T):
    if T == 0:
        exact = tau * mpmath.log(2)
        response = lambda t: 1 - mpmath.exp(-t / tau)
    else:
        # After the ramp: 0.5 = (tau/T)(e^(T/tau) - 1) e^(-t/tau); during it: t - tau + tau e^(-t/tau) = T/2
        exact = tau * mpmath.log(2 * tau * mpmath.expm1(T / tau) / T)
        if exact < T:
            level = 1 + T / (2 * tau)
            exact = tau * (level + mpmath.lambertw(-mpmath.exp(-level)).real)

        def response(t):
            if t < T:
                return (t - tau * (1 - mpmath.exp(-t / tau))) / T
            return 1 - (tau / T) * mpmath.expm1(T / tau) * mpmath.exp(-t / tau)

    low, high = mpmath.mpf(0), T + 10 * tau
    for _ in range(160):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < mpmath.mpf(1) / 2 else (low, middle)
    assert abs(low - exact) < mpmath.mpf(10) ** -30 * tau
    return float(exact - T / 2)


@pytest.mark.parametrize("share", [0.0, 0.5, 1.0, 2.5, 3.0, 10.0])
def test_root_solve_against_one_pole_closed_form(share):
    tau = 30e-12
    dp = s2p.driving_point(pi_moments(0.0, 600.0, 50e-15), tau)
    tr = s2p.transfer_one_two(dp, [1.0, -tau, tau**2, -tau**3])
    delay = s2p.ramp_delay(tr, share * tau)
    exact = one_pole_crossing(tau, share * tau)
    print(f"T = {share} tau: delay {delay.value:.15g} against {exact:.15g}")
    assert delay.failure is None and relative(delay.value, exact) < 1e-9


def three_crossings(tau1, tau2, T, after):
    """A [2/2]-shaped transfer whose ramp response is 1 + A e^(p1 u) + B e^(p2 u) for u = t - T past the ramp."""
    poles = np.array([-1 / tau1, -1 / tau2])
    ratios = np.array(after) / (np.expm1(poles * T) / (poles * T))
    return Transfer("2/2", float(1 + ratios.sum()), tuple(ratios * poles), tuple(poles))


def first_crossing(tr, T, end, count=2_000_001):
    times = np.linspace(0.0, end, count)
    above = s2p.ramp_response(tr, T, times) >= 0.5
    crossings = np.count_nonzero(np.diff(above.astype(int)))
    first = np.argmax(above)
    low, high = times[first - 1], times[first]
    for _ in range(80):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if s2p.ramp_response(tr, T, middle) < 0.5 else (low, middle)
    return crossings, high


@pytest.mark.parametrize("tau1", [10e-12, 100e-12], ids=["slow 10 ps", "slow 100 ps"])
def test_first_of_three_crossings(tau1):
    # Rise past 50 % in the ramp, dip below it on the fast mode, then settle on the slow one
    T = 2e-12
    tr = three_crossings(tau1, 1e-12, T, (-2.0, 1.6))
    crossings, expected = first_crossing(tr, T, T + 20 * tau1)
    delay = s2p.ramp_delay(tr, T)
    print(f"tau1 {tau1:g}: {crossings} crossings, the first at {expected:.12g} s; "
          f"delay {delay.value:.12g} s + T/2 against it")
    assert crossings == 3
    assert delay.failure is None and relative(delay.value + T / 2, expected) < 1e-9


def test_never_crossing_fails_with_last_value():
    # Put residues r = -2^95 and 2^95 on modes at -2^34 and -2^37 /s, so that sums of k/p cancel exactly
    tr = Transfer("2/2", 1.0, (2.0**129, -(2.0**132)), (-(2.0**34), -(2.0**37)))
    assert tr.moment(0) == 1.0
    delay = s2p.ramp_delay(tr, 10e-12)
    print(f"never crossing: {delay.failure}")
    assert math.isnan(delay.value) and "no 50 % crossing" in delay.failure
    time, last = (float(v) for v in re.search(r"\(([-+\de.]+) s\): last value ([-+\de.]+)", delay.failure).groups())
    assert time > 10e-12 + 64 * 2.0**-34
    assert relative(last, float(s2p.ramp_response(tr, 10e-12, time))) < 1e-5

    # A zero final value has no 50 % level
    delay = s2p.ramp_delay(Transfer("1/2", 0.0, (1e10, -1e10), (-1e10, -1e10)), 10e-12)
    print(f"zero final value: {delay.failure}")
    assert math.isnan(delay.value) and "no 50 % level" in delay.failure


def one_pole_level(tau, T, level):
    """First crossing of level by a ramp through 1/(1 + s tau), from the closed forms at 40 digits."""
    with mpmath.workdps(40):
        tau, T, level = mpmath.mpf(tau), mpmath.mpf(T), mpmath.mpf(level)
        if T == 0:
            return tau * mpmath.log(1 / (1 - level))

        # After the ramp: level = 1 - (tau/T)(e^(T/tau) - 1) e^(-t/tau); during it: t - tau + tau e^(-t/tau) = level T
        exact = tau * mpmath.log(tau * mpmath.expm1(T / tau) / (T * (1 - level)))
        if exact < T:
            shifted = 1 + level * T / tau
            exact = tau * (shifted + mpmath.lambertw(-mpmath.exp(-shifted)).real)
            assert abs(exact - tau * (1 - mpmath.exp(-exact / tau)) - level * T) < mpmath.mpf(10) ** -30 * T
        return exact


@pytest.mark.parametrize("share", [0.0, 0.2, 3.0, 10.0])
def test_slew_against_one_pole_closed_form(share):
    # A step or a short ramp crosses 20 % after the ramp ends, where the slew is tau ln 4 whatever the ramp
    tau = 30e-12
    T = share * tau
    dp = s2p.driving_point(pi_moments(0.0, 600.0, 50e-15), tau)
    tr = s2p.transfer_one_two(dp, [1.0, -tau, tau**2, -tau**3])
    lower, upper = float(one_pole_level(tau, T, 0.2)), float(one_pole_level(tau, T, 0.8))
    slew = s2p.ramp_slew(tr, T, 0.2, 0.8)
    crossing = s2p.ramp_crossing(tr, T, 0.2)
    print(f"T = {share} tau: 20 % at {crossing.value:.15g} s against {lower:.15g} s, slew {slew.value:.15g} s "
          f"against {upper - lower:.15g} s (tau ln 4 = {tau * math.log(4):.15g} s)")
    assert relative(crossing.value, lower) < 1e-9 and relative(slew.value, upper - lower) < 1e-9
    if share < 1:
        assert relative(slew.value, tau * math.log(4)) < 1e-9
    assert relative(s2p.ramp_crossing(tr, T, 0.5).value, s2p.ramp_delay(tr, T).value + T / 2) < 1e-15


def test_slew_levels_out_of_order_fail():
    tau = 30e-12
    tr = s2p.transfer_one_two(s2p.driving_point(pi_moments(0.0, 600.0, 50e-15), tau), [1.0, -tau, tau**2, -tau**3])
    results = {
        "20 to 80 %": s2p.ramp_slew(tr, 10e-12, 0.2, 0.8),
        "80 to 20 %": s2p.ramp_slew(tr, 10e-12, 0.8, 0.2),
        "50 to 50 %": s2p.ramp_slew(tr, 10e-12, 0.5, 0.5),
        "0 to 80 %": s2p.ramp_slew(tr, 10e-12, 0.0, 0.8),
        "20 % to nan": s2p.ramp_slew(tr, 10e-12, 0.2, math.nan),
        "level 1": s2p.ramp_crossing(tr, 10e-12, 1.0),
    }
    for label, result in results.items():
        print(f"{label}: {result}")
    assert results["20 to 80 %"].failure is None and results["20 to 80 %"].value > 0
    for label in list(results)[1:]:
        assert math.isnan(results[label].value) and results[label].failure

    # Carry a missing crossing's level and last value
    never = Transfer("2/2", 1.0, (2.0**129, -(2.0**132)), (-(2.0**34), -(2.0**37)))
    slew = s2p.ramp_slew(never, 10e-12, 0.2, 0.8)
    print(f"never crossing: {slew.failure}")
    assert math.isnan(slew.value) and "no 20 % crossing within 64 slow time constants" in slew.failure


def test_ramp_response_against_convolution():
    dp, middle, _ = ladder_point()
    T = 30e-12
    for tr in (s2p.transfer_two_two(dp, middle), three_crossings(10e-12, 1e-12, 2e-12, (-2.0, 1.6))):
        times = np.array([[-1e-12, 0.0, 1e-12, 7e-12], [29e-12, 30e-12, 45e-12, 200e-12]])
        response = s2p.ramp_response(tr, T, times)
        step = lambda t: float(s2p.step_response(tr, t))
        direct = np.array([[quad(lambda x: step(t - x), 0.0, min(max(t, 0.0), T), epsabs=1e-14, epsrel=1e-12)[0] / T
                            for t in row] for row in times])
        print(f"{tr.form}: {response.ravel()} against {direct.ravel()}")
        assert response.shape == times.shape
        assert np.max(np.abs(response - direct)) < 1e-10
        assert np.array_equal(s2p.ramp_response(tr, 0.0, times), s2p.step_response(tr, times))


# Transfer forms

def star_point():
    branches = list(STAR.values())
    rc_max = max(r for r, _ in branches) * sum(c for _, c in branches)
    return s2p.driving_point(branch_moments(branches), rc_max)


@pytest.mark.parametrize("load", list(STAR))
def test_forms_match_their_moments(load):
    dp = star_point()
    resistance, capacitance = STAR[load]
    tau = resistance * capacitance
    m = [(-tau) ** n for n in range(4)]
    assert dp.order == 2 and dp.failure is None
    u = 1 / np.array(dp.poles)

    # Solve r1 + r2 = -m0*, r1/p1 + r2/p2 = -m1* and r/p, r/p^2 for -m1*, -m2* by a second route
    pairs = {"1/2": (np.array([np.ones(2), u]), [-m[0], -m[1]]), "2/2": (np.array([u, u**2]), [-m[1], -m[2]])}
    for transfer, count in ((s2p.transfer_one_two, 2), (s2p.transfer_two_two, 3)):
        tr = transfer(dp, m)
        matrix, right = pairs[tr.form]
        ratios = np.linalg.solve(matrix, right)
        print(f"{load} {tr.form}: moments {[tr.moment(n) for n in range(4)]} against {m}, "
              f"residues {tr.residues} against {tuple(ratios / u)}")
        assert tr.failure is None
        for n in range(count):
            assert abs(tr.moment(n) - m[n]) <= 1e-9 * abs(m[n]) + 1e-12 * tau**n
        for k, hand in zip(tr.residues, ratios / u):
            assert relative(k, hand) < 1e-9
        assert tr.direct == (0.0 if tr.form == "1/2" else pytest.approx(m[0] + ratios.sum(), rel=1e-12))


def test_direct_term_on_near_load():
    dp = star_point()
    resistance, capacitance = STAR["near"]
    tau = resistance * capacitance
    m = [(-tau) ** n for n in range(4)]
    paper, product = s2p.transfer_one_two(dp, m), s2p.transfer_two_two(dp, m)
    T = 10e-12
    exact = one_pole_crossing(tau, T)
    paper_delay, product_delay = s2p.ramp_delay(paper, T).value, s2p.ramp_delay(product, T).value
    print(f"near load: direct {product.direct:.6g} ([1/2] {paper.direct}), delay [2/2] {product_delay:.4g} s, "
          f"[1/2] {paper_delay:.4g} s, exact {exact:.4g} s")
    assert paper.direct == 0.0 and 0.999 < product.direct < 1.0
    assert abs(product_delay - exact) < 0.05e-12
    assert paper_delay - exact > 10e-12


def test_delay_does_not_depend_on_pole_order():
    _, middle, far = ladder_point()
    for m in (middle, far):
        for T in (0.0, 20e-12, 300e-12):
            delays = {order: s2p.ramp_delay(s2p.transfer_two_two(dp, m), T).value
                      for order, dp in noise_points().items()}
            print(f"T {T:g}: {delays}")
            assert relative(delays["fast first"], delays["slow first"]) < 1e-12


def test_garbled_load_inputs_fail():
    dp, middle, _ = ladder_point()
    tr = s2p.transfer_two_two(dp, [1.0, math.nan, 0.0, 0.0])
    delay = s2p.ramp_delay(s2p.transfer_two_two(dp, middle), -1e-12)
    print(f"nan moment: {tr.failure}\nnegative ramp: {delay.failure}")
    assert tr.failure and "garbled" in tr.failure
    assert math.isnan(delay.value) and "ramp time" in delay.failure
    with pytest.raises(ValueError):
        s2p.transfer_one_two(dp, [1.0, -1e-11])


# Noise

NOISE_M = [0.0, 4e-12, -3e-22, 2e-32]


def noise_points():
    dp, _, _ = ladder_point()
    swapped = DrivingPoint(2, dp.poles[::-1], dp.a1, dp.a2, dp.hankel, dp.branches[::-1])
    return {"slow first": dp, "fast first": swapped}


@pytest.mark.parametrize("T", [1e-12, 5e-12, 50e-12, 250e-12])
def test_peak_noise_against_grid(T):
    found = {}
    for order, dp in noise_points().items():
        tr = s2p.transfer_one_two(dp, NOISE_M)
        noise = s2p.peak_noise(tr, T)
        assert noise.failure is None

        # Find the grid maximum, then refine it on a finer grid around it
        slow = max(-1 / p for p in dp.poles)
        times = np.linspace(0.0, T + 10 * slow, 400_001)
        response = s2p.ramp_response(tr, T, times)
        top = np.argmax(response)
        fine = np.linspace(times[max(top - 1, 0)], times[top + 1], 20_001)
        peak = s2p.ramp_response(tr, T, fine)
        grid_time, grid_value = fine[np.argmax(peak)], peak.max()
        print(f"T {T:g}, {order}: closed form {noise.value:.12g} at {noise.time:.6g} s, "
              f"grid {grid_value:.12g} at {grid_time:.6g} s")
        assert relative(noise.value, grid_value) < 1e-6
        assert abs(noise.time - grid_time) < 1e-3 * slow
        assert noise.time >= T
        found[order] = noise
    assert relative(found["slow first"].value, found["fast first"].value) < 1e-12

    # Show that the paper's printed ratio puts the peak before the end of the ramp
    p1, p2 = noise_points()["slow first"].poles
    printed = T + math.log(math.expm1(p1 * T) / math.expm1(p2 * T)) / (p1 - p2)
    print(f"printed form of the paper: t* = {printed:.6g} s, before T = {T:g} s")
    assert printed < T


def test_peak_noise_of_one_pole_and_wrong_forms():
    tau = 20e-12
    dp = s2p.driving_point(pi_moments(0.0, 400.0, 50e-15), tau)
    tr = s2p.transfer_one_two(dp, [0.0, 3e-12, 0.0, 0.0])
    T = 40e-12
    noise = s2p.peak_noise(tr, T)
    times = np.linspace(0.0, 10 * T, 400_001)
    grid = s2p.ramp_response(tr, T, times)
    hand = (3e-12 / T) * (1 - math.exp(-T / tau))
    print(f"one pole: {noise.value:.12g} at {noise.time:g} s, grid {grid.max():.12g} at {times[np.argmax(grid)]:g}, "
          f"hand {hand:.12g}")
    assert noise.time == T and relative(noise.value, hand) < 1e-12 and relative(grid.max(), hand) < 1e-12

    dp, _, _ = ladder_point()
    wrong = s2p.peak_noise(s2p.transfer_two_two(dp, NOISE_M), T)
    not_zero = s2p.peak_noise(s2p.transfer_one_two(dp, [1.0, -4e-12, 0.0, 0.0]), T)
    print(f"[2/2]: {wrong.failure}\nm0* = 1: {not_zero.failure}")
    assert math.isnan(wrong.value) and "[2/2]" in wrong.failure
    assert math.isnan(not_zero.value) and "m0* = 0" in not_zero.failure


def test_noise_bound_and_elmore_by_hand():
    m = np.array([[1.0, 1.0, 0.0], [-42e-12, -7e-12, 3e-12], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]])
    print(f"elmore {s2p.elmore(m)}, 0.7 elmore {s2p.elmore07(m)}, bound {s2p.noise_bound(m, 60e-12)}")
    assert np.allclose(s2p.elmore(m), [42e-12, 7e-12, -3e-12], rtol=1e-15, atol=0)
    assert np.allclose(s2p.elmore07(m), [29.4e-12, 4.9e-12, -2.1e-12], rtol=1e-14, atol=0)
    assert s2p.noise_bound(m[:, 2], 60e-12) == pytest.approx(0.05, rel=1e-15)
    assert s2p.elmore(m[:, 0]) == 42e-12
