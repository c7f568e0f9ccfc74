"""S2P derivation checks"""

import math

import numpy as np
import pytest
import scipy.linalg
import scipy.signal
from scipy.integrate import quad

from onpole.wire import moments, s2p

PS = 1e-12
FF = 1e-15

# Slow and fast time constants in ps, unequal, from nearly equal to far apart
POLE_PAIRS = [(90.0, 60.0), (200.0, 21.0), (40.0, 1.5)]

# Ramp times in units of the slow time constant
NOISE_RAMPS = [0.05, 0.7, 3.0, 12.0]


def foster_moments(near, branches):
    """y0 to y4 of a capacitor at the driving point beside series-RC branches (ohms, farads)."""
    y = np.zeros(5)
    y[1] = near + sum(c for _, c in branches)
    for k in range(1, 4):
        y[k + 1] = sum(c * (-r * c) ** k for r, c in branches)
    return y


def foster_rc_max(near, branches):
    return max(r for r, _ in branches) * (near + sum(c for _, c in branches))


def two_pole_point(slow_ps, fast_ps, slow_cap=40 * FF, fast_cap=25 * FF):
    """A driving point whose poles are exactly -1/slow and -1/fast."""
    branches = [(slow_ps * PS / slow_cap, slow_cap), (fast_ps * PS / fast_cap, fast_cap)]
    point = s2p.driving_point(foster_moments(0.0, branches), foster_rc_max(0.0, branches))
    assert point.order == 2 and point.failure is None
    return point


def load_moments(m0, m1, m2=0.0, m3=0.0):
    return np.array([m0, m1, m2, m3])


def series(numerator, denominator, count):
    """Power series coefficients of numerator/denominator, both in ascending powers of s."""
    numerator = list(numerator) + [0.0] * count
    coefficients = []
    for n in range(count):
        terms = range(1, min(n, len(denominator) - 1) + 1)
        value = numerator[n] - sum(denominator[j] * coefficients[n - j] for j in terms)
        coefficients.append(value / denominator[0])
    return np.array(coefficients)


def pole_form_series(direct, residues, poles, count):
    """Series of k0 + sum k_i/(s - p_i) by long division of its numerator by (s - p1)(s - p2)."""
    p1, p2 = poles
    k1, k2 = residues
    denominator = [p1 * p2, -(p1 + p2), 1.0]
    numerator = [direct * p1 * p2 - k1 * p2 - k2 * p1, -direct * (p1 + p2) + k1 + k2, direct]
    return series(numerator, denominator, count)


def refined_crossing(function, end, level=0.5, points=20001, width=1e-13):
    """First time that function reaches level, on a grid refined around its first sign change."""
    start = 0.0
    while end - start > width * abs(end):
        times = np.linspace(start, end, points)
        reached = np.flatnonzero(function(times) >= level)
        assert len(reached), f"no crossing of {level} before {end:.6g}"
        if reached[0] == 0:
            return times[0]
        start, end = times[reached[0] - 1], times[reached[0]]
        points = 101
    return 0.5 * (start + end)


def refined_maximum(function, end, points=20001, width=1e-11):
    """Time and value of the largest sample, on a grid refined around it."""
    start, stop = 0.0, end
    while True:
        times = np.linspace(start, stop, points)
        values = function(times)
        best = int(np.argmax(values))
        if stop - start <= width * end:
            return times[best], values[best]
        start, stop = times[max(best - 1, 0)], times[min(best + 1, points - 1)]
        points = 101


def closed_form_peak(slow, fast, m1, T):
    """t* and N of the derived closed form, in the time constants."""
    after = slow * fast / (slow - fast) * math.log(-math.expm1(-T / fast) / -math.expm1(-T / slow))
    return T + after, m1 / T * -math.expm1(-T / slow) * math.exp(-after / slow)


def noise_transfer(slow_ps, fast_ps, m1=25 * PS):
    point = two_pole_point(slow_ps, fast_ps)
    return point, s2p.transfer_one_two(point, load_moments(0.0, m1))


def swapped(transfer):
    """The same transfer with its poles listed fast first."""
    return s2p.Transfer(transfer.form, transfer.direct, transfer.residues[::-1], transfer.poles[::-1])


# Pade of Y(s)/s

def test_pade_reproduces_four_admittance_moments():
    near = 6 * FF
    branches = [(1200.0, 30 * FF), (300.0, 18 * FF), (90.0, 11 * FF)]
    y = foster_moments(near, branches)
    point = s2p.driving_point(y, foster_rc_max(near, branches))
    assert point.order == 2 and point.failure is None

    # Expand (b0 + b1 s)/(1 + a1 s + a2 s^2) by long division
    b0, b1 = y[1], y[2] + point.a1 * y[1]
    expanded = series([b0, b1], [1.0, point.a1, point.a2], 4)
    print(f"y1..y4 {y[1:]}, Padé series {expanded}")
    assert expanded == pytest.approx(y[1:], rel=1e-9)

    # Take the poles as roots of the denominator
    roots = np.sort(np.roots([point.a2, point.a1, 1.0]))
    print(f"poles {point.poles} /s, roots {roots} /s")
    assert sorted(point.poles) == pytest.approx(roots, rel=1e-9)
    assert abs(point.poles[0]) < abs(point.poles[1])

    # Check a1 = tau1 + tau2 and a2 = tau1 tau2
    slow, fast = (-1 / p for p in point.poles)
    assert point.a1 == pytest.approx(slow + fast, rel=1e-12)
    assert point.a2 == pytest.approx(slow * fast, rel=1e-12)


def gauss_rule(points, weights):
    """Two-point Gauss rule of a discrete measure by the Stieltjes procedure and the Jacobi matrix."""
    total = weights.sum()
    alpha0 = (weights * points).sum() / total
    first = points - alpha0
    norm1 = (weights * first**2).sum()
    beta1 = norm1 / total
    alpha1 = (weights * points * first**2).sum() / norm1
    nodes, vectors = np.linalg.eigh(np.array([[alpha0, math.sqrt(beta1)], [math.sqrt(beta1), alpha1]]))
    return nodes[::-1], (total * vectors[0] ** 2)[::-1]


def test_poles_are_the_gauss_nodes_of_the_branch_spectrum():
    generator = np.random.default_rng(8)
    worst = 0.0
    for _ in range(40):
        count = int(generator.integers(2, 6))
        taus = 10 ** generator.uniform(-12, -9, count)
        caps = 10 ** generator.uniform(-15, -13, count)
        near = 0.0 if generator.random() < 0.5 else 10 ** generator.uniform(-15, -13)
        branches = [(tau / cap, cap) for tau, cap in zip(taus, caps)]
        point = s2p.driving_point(foster_moments(near, branches), foster_rc_max(near, branches))
        assert point.order == 2 and point.failure is None, point

        # Compare with the Gauss nodes and weights of the measure
        points = np.append(taus, 0.0) if near else taus
        weights = np.append(caps, near) if near else caps
        nodes, gauss_weights = gauss_rule(points, weights)
        time_constants = np.array([-1 / p for p in point.poles])
        capacitances = np.array([c for _, c in point.branches])
        resistances = np.array([r for r, _ in point.branches])
        worst = max(worst, np.max(np.abs(time_constants / nodes - 1)), np.max(np.abs(capacitances / gauss_weights - 1)))
        assert time_constants == pytest.approx(nodes, rel=1e-7)
        assert capacitances == pytest.approx(gauss_weights, rel=1e-7)
        assert resistances * capacitances == pytest.approx(time_constants, rel=1e-12)
        assert np.all(capacitances > 0) and np.all(resistances > 0)
        if len(points) >= 3:
            assert points.min() < time_constants[1] < time_constants[0] < points.max()
    print(f"40 random RC admittances: largest relative difference from the Gauss rule {worst:.2e}")


# Order and the pi load

def small_network(resistances, caps):
    """A single line from the driving point: node i hangs from node i - 1 through resistances[i]."""
    count = len(caps)
    parent = np.arange(-1, count - 1)
    path = np.cumsum(resistances)
    return moments.Network(
        nodes=[f"n{i}" for i in range(count)], parent=parent, resistance=np.array(resistances, float),
        ground_cap=np.array(caps, float), couplings=[], driving=0, loads={f"n{count - 1}": count - 1},
        held_loads={}, rc_max=float(path.max() * sum(caps)))


def test_order_of_small_nets():
    cases = {
        "lone 50 fF capacitor": (small_network([0.0], [50 * FF]), 0),
        "1 kohm into 50 fF, no driver capacitor": (small_network([0.0, 1000.0], [0.0, 50 * FF]), 1),
        "pi of 12 fF, 800 ohm, 35 fF": (small_network([0.0, 800.0], [12 * FF, 35 * FF]), 1),
        "two sections": (small_network([0.0, 400.0, 900.0], [5 * FF, 20 * FF, 30 * FF]), 2),
    }
    for name, (network, order) in cases.items():
        y = moments.path_moments(network).y
        point = s2p.driving_point(y, network.rc_max)
        ratio = abs(y[2]) / (y[1] * network.rc_max) if network.rc_max else 0.0
        print(f"{name}: order {point.order}, Hankel {point.hankel}, |y2|/(y1 RC max) {ratio:.3g}")
        assert point.order == order and point.failure is None

    # Show that the determinants cannot tell a lone capacitor from 1 kohm into 50 fF
    network = cases["1 kohm into 50 fF, no driver capacitor"][0]
    single = s2p.driving_point(moments.path_moments(network).y, network.rc_max)
    assert all(abs(h) <= s2p.ORDER_TOLERANCE for h in single.hankel)
    assert single.branches[0][1] == 0.0
    assert single.branches[1] == pytest.approx((1000.0, 50 * FF), rel=1e-12)


def random_tree(generator, count):
    """A tree on node 0 with random parents, resistances and capacitances."""
    parent = np.array([-1] + [int(generator.integers(0, node)) for node in range(1, count)])
    resistance = np.append(0.0, 10 ** generator.uniform(0, 4, count - 1))
    caps = 10 ** generator.uniform(-17, -13, count)
    path = np.zeros(count)
    for node in range(1, count):
        path[node] = path[parent[node]] + resistance[node]
    return moments.Network(
        nodes=[f"n{i}" for i in range(count)], parent=parent, resistance=resistance, ground_cap=caps, couplings=[],
        driving=0, loads={}, held_loads={}, rc_max=float(path.max() * caps.sum()))


def test_order_zero_bounds_every_elmore_delay():
    generator = np.random.default_rng(1)
    tightest = 0.0
    for _ in range(30):
        network = random_tree(generator, int(generator.integers(2, 12)))
        traced = moments.path_moments(network)
        ratio = abs(traced.y[2]) / (traced.y[1] * network.rc_max)
        largest = np.max(-traced.voltage[1]) / network.rc_max
        tightest = max(tightest, largest / math.sqrt(ratio))
        assert largest <= math.sqrt(ratio) * (1 + 1e-12)
    print(f"30 random trees: largest Elmore/(RC)max over the square root of the ratio {tightest:.4f}")

    # Reach equality on a single resistor
    single = small_network([0.0, 2000.0], [80 * FF, 3 * FF])
    traced = moments.path_moments(single)
    ratio = abs(traced.y[2]) / (traced.y[1] * single.rc_max)
    assert -traced.voltage[1, 1] / single.rc_max == pytest.approx(math.sqrt(ratio), rel=1e-12)

    # Drop a far capacitor just inside the order-zero limit
    near, resistance = 1e-12, 5000.0
    far = near * math.sqrt(0.9 * s2p.ORDER_TOLERANCE) / (1 - math.sqrt(0.9 * s2p.ORDER_TOLERANCE))
    tiny = small_network([0.0, resistance], [near, far])
    traced = moments.path_moments(tiny)
    point = s2p.driving_point(traced.y, tiny.rc_max)
    dropped = -traced.voltage[1, 1]
    print(f"far capacitor {far:.3g} F behind {resistance:g} ohm: order {point.order}, dropped Elmore delay "
          f"{dropped:.3g} s against the bound {math.sqrt(s2p.ORDER_TOLERANCE) * tiny.rc_max:.3g} s")
    assert point.order == 0
    assert dropped <= math.sqrt(s2p.ORDER_TOLERANCE) * tiny.rc_max


def test_pi_load_from_three_moments():
    generator = np.random.default_rng(27)
    for _ in range(20):
        near, resistance, far = 10 ** generator.uniform(-15, -13), 10 ** generator.uniform(1, 4), \
            10 ** generator.uniform(-15, -13)
        y = foster_moments(near, [(resistance, far)])
        point = s2p.driving_point(y, foster_rc_max(near, [(resistance, far)]))
        assert point.order == 1 and point.failure is None
        (_, got_near), (got_resistance, got_far) = point.branches
        assert (got_near, got_resistance, got_far) == pytest.approx((near, resistance, far), rel=1e-9)
        assert point.poles[0] == pytest.approx(y[2] / y[3], rel=1e-12)
        assert got_near == pytest.approx(point.hankel[0] * y[1], rel=1e-6)
    print(f"last pi: {near:.4g} F, {resistance:.4g} ohm, {far:.4g} F, fitted {point.branches}")

    # Follow the one-pole transfer at both ends of the last pi
    tau = resistance * far
    times = np.linspace(0.0, 5 * tau, 11)
    end = s2p.transfer_one_two(point, load_moments(1.0, -tau, tau**2, -tau**3))
    start = s2p.transfer_two_two(point, load_moments(1.0, 0.0))
    print(f"far end: k0 {end.direct:.3g}, k1 {end.residues}; driving point: k0 {start.direct}, k1 {start.residues}")
    assert end.form == start.form == "1/1"
    assert s2p.step_response(end, times) == pytest.approx(1 - np.exp(-times / tau), abs=1e-12)
    assert s2p.step_response(start, times) == pytest.approx(np.ones_like(times), abs=1e-12)


def test_two_branches_reproduce_the_moments():
    near = 4 * FF
    branches = [(2500.0, 14 * FF), (700.0, 33 * FF), (150.0, 9 * FF)]
    y = foster_moments(near, branches)
    point = s2p.driving_point(y, foster_rc_max(near, branches))
    realised = foster_moments(0.0, point.branches)
    print(f"branches {point.branches}: moments {realised[1:]} against {y[1:]}")
    assert realised[1:] == pytest.approx(y[1:], rel=1e-9)

    # Recover an exact two-branch star
    star = [(3000.0, 20 * FF), (400.0, 45 * FF)]
    exact = s2p.driving_point(foster_moments(0.0, star), foster_rc_max(0.0, star))
    print(f"two-branch star {star}, fitted {exact.branches}")
    assert np.array(exact.branches).ravel() == pytest.approx(np.array(star).ravel(), rel=1e-9)


# Residues at a load

def test_one_two_residues_match_two_moments():
    point = two_pole_point(80.0, 17.0)
    slow, fast = (-1 / p for p in point.poles)
    for m in (load_moments(1.0, -63 * PS, 5e3 * PS**2), load_moments(0.0, 25 * PS, -9e2 * PS**2)):
        transfer = s2p.transfer_one_two(point, m)
        assert transfer.form == "1/2" and transfer.direct == 0.0

        # Expand the pole form and compare its first two moments
        expanded = pole_form_series(transfer.direct, transfer.residues, transfer.poles, 2)
        print(f"m0*, m1* {m[:2]}, series of the [1/2] form {expanded}")
        assert expanded == pytest.approx(m[:2], rel=1e-9, abs=1e-12 * PS)

        # Compare with the derived r_i
        r = np.array(transfer.residues) / np.array(transfer.poles)
        derived = [(m[1] + m[0] * fast) / (slow - fast), -(m[1] + m[0] * slow) / (slow - fast)]
        assert r == pytest.approx(derived, rel=1e-12, abs=1e-15)


def test_two_two_residues_and_predicted_third_moment():
    point = two_pole_point(80.0, 17.0)
    slow, fast = (-1 / p for p in point.poles)
    m = load_moments(1.0, -21 * PS, 1.3e3 * PS**2, -9e4 * PS**3)
    transfer = s2p.transfer_two_two(point, m)
    assert transfer.form == "2/2"

    # Expand the pole form and compare its first three moments
    expanded = pole_form_series(transfer.direct, transfer.residues, transfer.poles, 4)
    print(f"m* {m[:3]}, series of the [2/2] form {expanded[:3]}, direct term {transfer.direct:.4f}")
    assert expanded[:3] == pytest.approx(m[:3], rel=1e-9)

    # Compare with the derived r_i and k0
    r = np.array(transfer.residues) / np.array(transfer.poles)
    derived = [(m[2] + m[1] * fast) / (slow * (fast - slow)), -(m[2] + m[1] * slow) / (fast * (fast - slow))]
    assert r == pytest.approx(derived, rel=1e-12)
    assert transfer.direct == pytest.approx(m[0] + r.sum(), rel=1e-12)

    # Predict m3* three ways
    recurrence = -point.a1 * m[2] - point.a2 * m[1]
    from_residues = r[0] * slow**3 + r[1] * fast**3
    print(f"predicted m3*: series {expanded[3]:.6g}, -a1 m2* - a2 m1* {recurrence:.6g}, moment(3) "
          f"{transfer.moment(3):.6g}, path-traced value given {m[3]:.6g}")
    assert transfer.moment(3) == pytest.approx(expanded[3], rel=1e-9)
    assert transfer.moment(3) == pytest.approx(recurrence, rel=1e-9)
    assert transfer.moment(3) == pytest.approx(from_residues, rel=1e-9)


# Step and ramp responses

def sample_transfers():
    point = two_pole_point(80.0, 17.0)
    return {
        "[1/2] far load": s2p.transfer_one_two(point, load_moments(1.0, -63 * PS)),
        "[2/2] near load": s2p.transfer_two_two(point, load_moments(1.0, -21 * PS, 1.3e3 * PS**2)),
        "[1/2] victim": s2p.transfer_one_two(point, load_moments(0.0, 25 * PS)),
    }


def test_step_response_against_state_space():
    for name, transfer in sample_transfers().items():
        # Simulate the rational transfer in ps by scipy.signal
        poles = np.array(transfer.poles) * PS
        residues = np.array(transfer.residues) * PS
        denominator = np.poly(poles)
        numerator = np.polyadd(transfer.direct * denominator,
                               np.polyadd(residues[0] * np.poly(poles[1:]), residues[1] * np.poly(poles[:1])))
        numerator = np.trim_zeros(numerator, "f")
        times = np.linspace(0.0, 600.0, 301)
        _, simulated = scipy.signal.step(scipy.signal.lti(numerator, denominator), T=times)
        derived = s2p.step_response(transfer, times * PS)
        print(f"{name}: largest difference from scipy.signal.step {np.max(np.abs(derived - simulated)):.2e}")
        assert derived == pytest.approx(simulated, abs=1e-9)


def test_ramp_response_against_quadrature():
    for name, transfer in sample_transfers().items():
        for T in (5 * PS, 60 * PS, 400 * PS):
            times = T * np.array([0.1, 0.5, 0.99, 1.0, 1.3, 2.5, 6.0])
            derived = s2p.ramp_response(transfer, T, times)

            # Integrate the step response over the window of the ramp
            def step(u):
                return float(s2p.step_response(transfer, np.array([u]))[0])

            numeric = np.array([quad(step, max(0.0, t - T), t, epsabs=0.0, epsrel=1e-12, limit=200)[0] / T
                                for t in times])
            print(f"{name}, T = {T / PS:g} ps: largest difference {np.max(np.abs(derived - numeric)):.2e}")
            assert derived == pytest.approx(numeric, rel=1e-9, abs=1e-12)


# The 50 % delay

def dense_delay(transfer, T, end):
    crossing = refined_crossing(lambda t: s2p.ramp_response(transfer, T, t), end)
    return crossing - T / 2


def dipping_near_load(point):
    """A [2/2] load whose step starts at 0.8, dips to 0.28 and rises again: three crossings of 50 %."""
    slow, fast = (-1 / p for p in point.poles)
    r1, r2 = -0.9, 0.7
    return s2p.transfer_two_two(point, load_moments(1.0, r1 * slow + r2 * fast, -(r1 * slow**2 + r2 * fast**2)))


def test_ramp_delay_against_dense_grid():
    point = two_pole_point(80.0, 17.0)
    late = two_pole_point(60.0, 25.0)
    cases = [
        ("[1/2] E = 63 ps", s2p.transfer_one_two(point, load_moments(1.0, -63 * PS)), (24 * PS, 160 * PS, 720 * PS)),
        ("[1/2] E past tau1 + tau2", s2p.transfer_one_two(late, load_moments(1.0, -120 * PS)), (30 * PS,)),
        ("[2/2] dipping near load", dipping_near_load(two_pole_point(100.0, 5.0)), (1 * PS, 40 * PS)),
    ]
    for name, transfer, ramps in cases:
        for T in ramps:
            solved = s2p.ramp_delay(transfer, T)
            assert solved.failure is None, solved.failure
            grid = dense_delay(transfer, T, T + 2000 * PS)
            print(f"{name}, T = {T / PS:g} ps: root solve {solved.value / PS:.9f} ps, grid {grid / PS:.9f} ps")
            assert solved.value == pytest.approx(grid, abs=1e-6 * PS)

    # Show that the dipping load has a later crossing, which the delay must not take
    dipping = dipping_near_load(two_pole_point(100.0, 5.0))
    later = 100.0 * math.log(1.8) * PS
    assert s2p.ramp_response(dipping, 1 * PS, np.array([20 * PS]))[0] < 0.5
    assert s2p.ramp_delay(dipping, 1 * PS).value < 1 * PS < later


# Limits

def test_step_limit():
    point = two_pole_point(80.0, 17.0)
    transfer = s2p.transfer_one_two(point, load_moments(1.0, -63 * PS))
    step_delay = refined_crossing(lambda t: s2p.step_response(transfer, t), 2000 * PS)
    for T in (1e-2 * PS, 1e-4 * PS, 0.0):
        delay = s2p.ramp_delay(transfer, T).value
        print(f"T = {T / PS:g} ps: ramp delay {delay / PS:.9f} ps, step delay {step_delay / PS:.9f} ps")
        assert delay == pytest.approx(step_delay, abs=max(T, 1e-6 * PS))

    # Find RC ln 2 for a single RC far end
    tau = 1000.0 * 50 * FF
    single = s2p.driving_point(foster_moments(0.0, [(1000.0, 50 * FF)]), tau)
    far = s2p.transfer_one_two(single, load_moments(1.0, -tau, tau**2, -tau**3))
    delay = s2p.ramp_delay(far, 0.0).value
    print(f"single RC: step delay {delay / PS:.6f} ps, RC ln 2 {tau * math.log(2) / PS:.6f} ps")
    assert delay == pytest.approx(tau * math.log(2), rel=1e-12)


def test_long_ramp_limit():
    cases = [
        ("[1/2] E below tau1", s2p.transfer_one_two(two_pole_point(80.0, 17.0), load_moments(1.0, -63 * PS))),
        ("[1/2] E above tau1", s2p.transfer_one_two(two_pole_point(60.0, 25.0), load_moments(1.0, -95 * PS))),
        ("[2/2]", s2p.transfer_two_two(two_pole_point(80.0, 17.0), load_moments(1.0, -63 * PS, 6.1e3 * PS**2))),
    ]
    for name, transfer in cases:
        slow = -1 / transfer.poles[0]
        elmore = -transfer.moment(1)
        r = np.array(transfer.residues) / np.array(transfer.poles)
        taus = -1 / np.array(transfer.poles)
        gaps = []
        for multiple in (7.0, 20.0, 40.0):
            T = multiple * slow
            delay = s2p.ramp_delay(transfer, T).value
            assert delay <= T / 2

            # Check the exact relation for a crossing inside the ramp
            relation = elmore + np.sum(r * taus * np.exp(-(delay + T / 2) / taus))
            print(f"{name}, T = {multiple:g} tau1: delay {delay / PS:.6f} ps, Elmore {elmore / PS:.6f} ps, "
                  f"relation {relation / PS:.6f} ps")
            assert delay == pytest.approx(relation, abs=1e-9 * slow)
            gaps.append(abs(delay - elmore))
        assert gaps[0] <= math.exp(-3.5) * np.sum(np.abs(r) * taus)
        assert gaps[0] > gaps[1] > gaps[2]
        assert gaps[2] < 1e-8 * slow


# Normalisation

def test_delay_scales_with_tau1():
    branches = [(2000.0, 40 * FF), (680.0, 25 * FF)]
    m = load_moments(1.0, -63 * PS, 5.2e3 * PS**2, -4.4e5 * PS**3)
    T = 35 * PS
    ratios = {}
    for factor in (1.0, 3.7, 0.21):
        # Scale every resistance, so every time scales by the factor
        scaled = [(r * factor, c) for r, c in branches]
        point = s2p.driving_point(foster_moments(0.0, scaled), foster_rc_max(0.0, scaled))
        moments_scaled = m * factor ** np.arange(4)
        slow = -1 / point.poles[0]
        for form in (s2p.transfer_one_two, s2p.transfer_two_two):
            delay = s2p.ramp_delay(form(point, moments_scaled), T * factor).value
            ratios.setdefault(form.__name__, []).append(delay / slow)
    print(f"delay/tau1 at scale factors 1, 3.7 and 0.21: {ratios}")
    for values in ratios.values():
        assert values == pytest.approx([values[0]] * 3, rel=1e-9)


def test_normalised_residues():
    point = two_pole_point(80.0, 17.0)
    slow, fast = (-1 / p for p in point.poles)
    for elmore_ps in (10.0, 63.0, 140.0):
        transfer = s2p.transfer_one_two(point, load_moments(1.0, -elmore_ps * PS))
        e, rho = elmore_ps * PS / slow, fast / slow
        r1, r2 = (rho - e) / (1 - rho), (e - 1) / (1 - rho)
        r = np.array(transfer.residues) / np.array(transfer.poles)
        assert r == pytest.approx([r1, r2], rel=1e-12)

        # Cross 50 % on the normalised response, with time in units of tau1
        def integral(theta):
            theta = np.maximum(theta, 0.0)
            return theta + r1 * -np.expm1(-theta) + r2 * rho * -np.expm1(-theta / rho)

        for ramp in (0.4, 2.5):
            normalised = refined_crossing(lambda theta: (integral(theta) - integral(theta - ramp)) / ramp, 60.0)
            delay = s2p.ramp_delay(transfer, ramp * slow).value
            print(f"E/tau1 {e:.3f}, tau2/tau1 {rho:.4f}, T/tau1 {ramp}: normalised delay {normalised - ramp / 2:.9f}, "
                  f"root solve {delay / slow:.9f}")
            assert delay / slow == pytest.approx(normalised - ramp / 2, abs=1e-9)


# Peak coupling noise

def test_peak_noise_against_dense_maximum():
    for slow_ps, fast_ps in POLE_PAIRS:
        for multiple in NOISE_RAMPS:
            T = multiple * slow_ps * PS
            for m1 in (25 * PS, -25 * PS):
                _, transfer = noise_transfer(slow_ps, fast_ps, m1)
                peak = s2p.peak_noise(transfer, T)
                assert peak.failure is None, peak.failure

                # Refine a grid around the largest deviation of g
                sense = math.copysign(1.0, m1)
                time, value = refined_maximum(lambda t: sense * s2p.ramp_response(transfer, T, t),
                                              T + 20 * slow_ps * PS)
                print(f"tau {slow_ps:g}/{fast_ps:g} ps, T = {multiple:g} tau1, m1* {m1 / PS:+g} ps: "
                      f"t* {peak.time / PS:.9f} against {time / PS:.9f} ps, "
                      f"N {peak.value:.9f} against {sense * value:.9f}")
                assert peak.time == pytest.approx(time, rel=1e-6)
                assert peak.value == pytest.approx(sense * value, rel=1e-6)
                assert peak.time > T

                # Check the derived closed form and the order of the poles
                expected = closed_form_peak(slow_ps * PS, fast_ps * PS, m1, T)
                assert (peak.time, peak.value) == pytest.approx(expected, rel=1e-9)
                reverse = s2p.peak_noise(swapped(transfer), T)
                assert (reverse.time, reverse.value) == pytest.approx((peak.time, peak.value), rel=1e-12)


def printed_peak_time(transfer, T):
    """The paper's printed (13), with the ratio of the two exponentials inverted."""
    p1, p2 = transfer.poles
    return T + math.log(math.expm1(p1 * T) / math.expm1(p2 * T)) / (p1 - p2)


def test_printed_peak_time_is_not_the_maximum():
    # Long ramps bring both times to T, so compare at ramps up to 3 tau1
    for slow_ps, fast_ps in POLE_PAIRS:
        for multiple in NOISE_RAMPS[:3]:
            T = multiple * slow_ps * PS
            _, transfer = noise_transfer(slow_ps, fast_ps)
            peak = s2p.peak_noise(transfer, T)
            printed = printed_peak_time(transfer, T)
            at_printed = s2p.ramp_response(transfer, T, np.array([printed]))[0]
            print(f"tau {slow_ps:g}/{fast_ps:g} ps, T = {multiple:g} tau1: printed t* {printed / PS:.4f} ps, "
                  f"derived {peak.time / PS:.4f} ps, g there {at_printed:.6f} against N {peak.value:.6f}")
            assert printed == pytest.approx(2 * T - peak.time, rel=1e-9)
            assert printed < T < peak.time
            assert at_printed < (1 - 1e-4) * peak.value


def test_printed_peak_value_has_wrong_units():
    slow, fast, T = 200 * PS, 21 * PS, 0.7 * 200 * PS
    values = []
    for factor in (1.0, 10.0):
        _, transfer = noise_transfer(slow / PS * factor, fast / PS * factor, 25 * PS * factor)
        k, p = np.array(transfer.residues), np.array(transfer.poles)
        printed = np.sum(k * p * np.exp(p * T * factor) * np.expm1(p * T * factor)) / (T * factor)
        values.append((printed, s2p.peak_noise(transfer, T * factor).value))
    print(f"printed (14) at time scales 1 and 10: {values[0][0]:.6g} and {values[1][0]:.6g}; "
          f"derived N {values[0][1]:.6f} and {values[1][1]:.6f}")
    assert values[1][0] / values[0][0] == pytest.approx(1e-3, rel=1e-9)
    assert values[1][1] == pytest.approx(values[0][1], rel=1e-12)


def coupled_lines():
    """Two-section aggressor and victim lines, coupled section by section, the victim held by 800 ohm."""
    return moments.Network(
        nodes=["a0", "v0", "a1", "a2", "v1", "v2"], parent=np.array([-1, -1, 0, 2, 1, 4]),
        resistance=np.array([0.0, 800.0, 300.0, 500.0, 250.0, 400.0]),
        ground_cap=np.array([3.0, 2.0, 10.0, 14.0, 9.0, 12.0]) * FF,
        couplings=[(2, 4, 6 * FF), (3, 5, 8 * FF)], driving=0, loads={"a2": 3}, held_loads={"v2": 5},
        rc_max=800.0 * 64 * FF)


def exact_coupled_response(network, node):
    """Exact ramp response and moments at a node, from the modes of the dense G and C."""
    count = len(network.nodes)
    conductance = np.zeros((count, count))
    capacitance = np.diag(network.ground_cap)
    for child, (up, ohms) in enumerate(zip(network.parent, network.resistance)):
        if up >= 0:
            conductance[[child, up, child, up], [child, up, up, child]] += np.array([1, 1, -1, -1]) / ohms
        elif ohms > 0:
            conductance[child, child] += 1 / ohms
    for first, second, farads in network.couplings:
        capacitance[[first, second, first, second], [first, second, second, first]] += np.array([1, 1, -1, -1]) * farads
    free = np.arange(count) != network.driving
    g, c = conductance[np.ix_(free, free)], capacitance[np.ix_(free, free)]
    source = -conductance[free, network.driving]
    assert not np.any(capacitance[free, network.driving])
    pick = np.flatnonzero(free).tolist().index(node)

    # Take the moments at the node
    m0 = np.linalg.solve(g, source)
    m1 = -np.linalg.solve(g, c @ m0)

    # Integrate the step response of each mode over the ramp
    rates, shapes = scipy.linalg.eigh(g, c)
    gains = shapes[pick] * (shapes.T @ source) / rates

    def integral(t):
        t = np.maximum(t, 0.0)[:, None]
        return (gains * (t + np.expm1(-rates * t) / rates)).sum(axis=1)

    def step(t):
        return (gains * -np.expm1(-rates * np.asarray(t)[:, None])).sum(axis=1)

    def ramp(T, t):
        return (integral(np.asarray(t)) - integral(np.asarray(t) - T)) / T

    return m0[pick], m1[pick], step, ramp


def test_noise_bound_above_the_peak():
    # Compare with the two-pole peak
    for slow_ps, fast_ps in POLE_PAIRS:
        for multiple in NOISE_RAMPS:
            T = multiple * slow_ps * PS
            _, transfer = noise_transfer(slow_ps, fast_ps)
            peak = s2p.peak_noise(transfer, T)
            bound = s2p.noise_bound(load_moments(0.0, 25 * PS), T)
            _, grid = refined_maximum(lambda t: s2p.ramp_response(transfer, T, t), T + 20 * slow_ps * PS)
            ratio = -math.expm1(-T / (slow_ps * PS)) * math.exp(-(peak.time - T) / (slow_ps * PS))
            print(f"tau {slow_ps:g}/{fast_ps:g} ps, T = {multiple:g} tau1: bound {bound:.6f}, peak {grid:.6f}")
            assert bound >= grid
            assert peak.value / bound == pytest.approx(ratio, rel=1e-9)

    # Compare with the exact response of two coupled lines
    network = coupled_lines()
    victim = network.held_loads["v2"]
    m0, m1, step, ramp = exact_coupled_response(network, victim)
    traced = moments.path_moments(network).at(victim)
    print(f"victim v2: m0* {m0:.3g}, m1* {m1 / PS:.6f} ps, path-traced {traced[1] / PS:.6f} ps")
    assert abs(m0) < 1e-12 and m1 > 0
    assert traced[1] == pytest.approx(m1, rel=1e-9)
    assert np.all(step(np.linspace(0.0, 2000 * PS, 4001)) >= -1e-12)
    for T in (2 * PS, 20 * PS, 200 * PS, 2000 * PS):
        _, exact = refined_maximum(lambda t: ramp(T, t), T + 2000 * PS)
        bound = s2p.noise_bound(traced, T)
        print(f"coupled lines, T = {T / PS:g} ps: exact peak {exact:.6f} V, bound m1*/T {bound:.6f} V")
        assert bound >= exact


# Path tracing

def test_path_tracing_gives_total_capacitance_and_elmore():
    # Tree: 0 drives 1; 1 feeds 2 and 3
    network = moments.Network(
        nodes=["d", "x", "l1", "l2"], parent=np.array([-1, 0, 1, 1]), resistance=np.array([0.0, 200.0, 700.0, 350.0]),
        ground_cap=np.array([4.0, 11.0, 17.0, 23.0]) * FF, couplings=[], driving=0, loads={"l1": 2, "l2": 3},
        held_loads={}, rc_max=900.0 * 55 * FF)
    traced = moments.path_moments(network)
    caps = network.ground_cap

    # Sum R_shared C_j by hand
    shared = np.array([[0, 0, 0, 0], [0, 200, 200, 200], [0, 200, 900, 200], [0, 200, 200, 550]], float)
    elmore = shared @ caps
    print(f"y1 {traced.y[1]:.6g} F against {caps.sum():.6g} F; -m1* {-traced.voltage[1] / PS} ps "
          f"against {elmore / PS} ps")
    assert traced.y[1] == pytest.approx(caps.sum(), rel=1e-12)
    assert -traced.voltage[1] == pytest.approx(elmore, rel=1e-12)
    assert traced.y[2] == pytest.approx(-(caps * elmore).sum(), rel=1e-12)
