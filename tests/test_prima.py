"""PRIMA against the dense solve and the full network's time response"""

import math
import re
import time
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from onpole.wire import metrics, moments, prima, spef
from onpole.wire.prima import Prima
from onpole.wire.spef import Connection, Net, WireError

CASES = Path(__file__).resolve().parent / "cases" / "nets"
CLASSES = ["coupled", "star", "tree", "resistive", "long", "short"]
REVIEW = ["mixed_star", "met1_star", "lumped_star", "line_li1_branch", "slow_li1_tree", "met2_two_loads"]
FEMTO = 1e-15
PICO = 1e-12


def make_net(name, resistors, caps, loads, couplings=(), driver="u1:Y"):
    connections = [Connection(driver, "I", "O")] + [Connection(load, "I", "I") for load in loads]
    total = sum(farads for _, farads in caps) + sum(farads for _, _, farads in couplings)
    return Net(name, total, connections, list(caps), list(couplings), list(resistors))


def relative(a, b):
    return abs(a - b) / abs(b)


# Dense reference

def dense_system(network):
    """Dense G and C on the free nodes, the DC node voltages w for 1 V at the driving point, and b' = -(C w)."""
    conductance, capacitance, fixed = moments._matrices(network)
    free = ~fixed
    factor = scipy.linalg.cho_factor(conductance[np.ix_(free, free)])
    dc = np.zeros(len(network.nodes))
    dc[fixed] = 1.0
    dc[free] = scipy.linalg.cho_solve(factor, -conductance[np.ix_(free, fixed)] @ dc[fixed])
    return conductance[np.ix_(free, free)], capacitance[np.ix_(free, free)], dc, -(capacitance @ dc)[free], free, factor


def dense_admittance(network, count):
    """y0 to y[count - 1] and node moments m0 to m[count - 2] by the moment recursion on the full matrices."""
    conductance, capacitance, fixed = moments._matrices(network)
    free = ~fixed
    factor = scipy.linalg.cho_factor(conductance[np.ix_(free, free)])
    voltage = np.zeros((count - 1, len(network.nodes)))
    voltage[0, network.driving] = 1.0
    voltage[0, free] = scipy.linalg.cho_solve(factor, -conductance[np.ix_(free, fixed)] @ voltage[0, fixed])
    y = np.zeros(count)
    previous = voltage[0]
    for order in range(1, count):
        present = np.zeros(len(network.nodes))
        present[free] = scipy.linalg.cho_solve(factor, -(capacitance @ previous)[free])
        y[order] = (conductance @ present + capacitance @ previous)[network.driving]
        if order < count - 1:
            voltage[order] = present
        previous = present
    return y, voltage


def dense_port_moments(network, count):
    """Block moments of B^T (G + s C)^-1 B on the full free-node matrices, B = [b', e at the victim root]."""
    _, capacitance, _, drive, free, factor = dense_system(network)
    ports = [drive]
    for root in np.flatnonzero((network.parent < 0) & (np.arange(len(network.nodes)) != network.driving)):
        column = np.zeros(len(network.nodes))
        column[root] = 1.0
        ports.append(column[free])
    inputs = np.column_stack(ports)
    vector = scipy.linalg.cho_solve(factor, inputs)
    blocks = []
    for _ in range(count):
        blocks.append(inputs.T @ vector)
        vector = -scipy.linalg.cho_solve(factor, capacitance @ vector)
    return np.array(blocks)


class FullModes:
    """The full network's ramp response from the modes of its dense G and C on the free nodes.

    Modes at a time constant of at most 1e-12 of the slowest come from nodes without capacitance; the drive does not
    reach them (b' has no component on them), and the test prints their largest weight before leaving them out.
    """

    def __init__(self, network):
        conductance, capacitance, dc, drive, free, _ = dense_system(network)
        taus, shapes = scipy.linalg.eigh(capacitance, conductance)
        position = np.full(len(network.nodes), -1)
        position[free] = np.arange(free.sum())
        self.position, self.dc = position, dc
        self.kept = taus > 1e-12 * taus.max()
        self.taus, self.shapes, self.drive = taus[self.kept], shapes[:, self.kept], shapes.T @ drive
        self.dropped = shapes[:, ~self.kept] * self.drive[~self.kept]

    def ramp(self, node, T, times):
        weights = self.shapes[self.position[node]] * self.drive[self.kept]
        t = np.asarray(times, dtype=float)[:, None]
        rising = (self.dc[node] * t[:, 0] - np.expm1(-np.minimum(t, T) / self.taus) @ weights) / T
        after = np.exp(-np.maximum(t - T, 0.0) / self.taus) * -np.expm1(-T / self.taus)
        settled = self.dc[node] + after @ weights / T
        return np.where(t[:, 0] < T, rising, settled)

    def crossing(self, node, T, level, end, count=20001):
        times = np.linspace(0.0, end, count)
        first = int(np.argmax(self.ramp(node, T, times) >= level))
        low, high = times[first - 1], times[first]
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if self.ramp(node, T, [middle])[0] < level else (low, middle)
        return 0.5 * (low + high)

    def peak(self, node, T, end, count=20001):
        times = np.linspace(0.0, end, count)
        best = int(np.argmax(np.abs(self.ramp(node, T, times))))
        low, high = times[best - 1], times[best + 1]
        size = lambda t: abs(self.ramp(node, T, [t])[0])
        for _ in range(100):
            first, second = low + (high - low) / 3, high - (high - low) / 3
            low, high = (first, high) if size(first) < size(second) else (low, second)
        return 0.5 * (low + high), self.ramp(node, T, [0.5 * (low + high)])[0]


class FullRamp:
    """The full network's response to a ramp at the driving point on a uniform time step, a check of FullModes.

    Nodes without capacitance are eliminated, and the state [v, u, 1] is carried exactly by one matrix exponential of
    a step while the ramp rises and another after it.
    """

    def __init__(self, network, T, step, end):
        conductance, capacitance, fixed = moments._matrices(network)
        free = ~fixed
        g_free = conductance[np.ix_(free, free)]
        c_free = capacitance[np.ix_(free, free)]
        source = -conductance[np.ix_(free, fixed)].sum(axis=1)
        coupled = -capacitance[np.ix_(free, fixed)].sum(axis=1)
        dynamic = np.flatnonzero(np.any(c_free != 0, axis=1))
        static = np.flatnonzero(~np.any(c_free != 0, axis=1))

        # Eliminate nodes without capacitance
        to_static = np.linalg.solve(g_free[np.ix_(static, static)], np.column_stack(
            (g_free[np.ix_(static, dynamic)], source[static]))) if len(static) else np.zeros((0, len(dynamic) + 1))
        reduced = g_free[np.ix_(dynamic, dynamic)] - g_free[np.ix_(dynamic, static)] @ to_static[:, :-1]
        drive = source[dynamic] - g_free[np.ix_(dynamic, static)] @ to_static[:, -1]

        # Step the state [v, u, 1]
        size = len(dynamic)
        c_dynamic = c_free[np.ix_(dynamic, dynamic)]
        rising = np.zeros((size + 2, size + 2))
        rising[:size, :size] = -np.linalg.solve(c_dynamic, reduced)
        rising[:size, size] = np.linalg.solve(c_dynamic, drive)
        rising[:size, size + 1] = np.linalg.solve(c_dynamic, coupled[dynamic]) / T
        rising[size, size + 1] = 1.0 / T
        settled = rising.copy()
        settled[:size, size + 1] = 0.0
        settled[size, size + 1] = 0.0
        during = int(round(T / step))
        assert abs(during * step - T) < 1e-9 * T
        count = int(math.ceil(end / step)) + 1
        states = np.zeros((count, size + 2))
        states[0, -1] = 1.0
        up, on = scipy.linalg.expm(rising * step), scipy.linalg.expm(settled * step)
        for number in range(1, count):
            states[number] = (up if number <= during else on) @ states[number - 1]

        # Recover every free node
        voltage = np.zeros((count, len(network.nodes)))
        voltage[:, fixed] = states[:, size:size + 1]
        columns = np.flatnonzero(free)
        voltage[:, columns[dynamic]] = states[:, :size]
        if len(static):
            voltage[:, columns[static]] = states[:, size:size + 1] * to_static[:, -1] - states[:, :size] @ \
                to_static[:, :-1].T
        self.times = np.arange(count) * step
        self.voltage = voltage


# Moments

def moment_nets():
    """One net of every development class, each alone, and every review net."""
    chosen = [(f"development_{name}", spef.read(CASES / f"development_{name}.spef").nets[0]) for name in CLASSES]
    review = spef.read(CASES / "review.spef")
    return chosen + [("review", review.net(name)) for name in REVIEW]


@pytest.mark.parametrize("file, net", moment_nets(), ids=lambda value: getattr(value, "name", value))
def test_admittance_and_load_moments(file, net):
    network = moments.network(net)
    model = prima.reduce(network)
    q = model.states
    count = 2 * q + 2
    traced = moments.path_moments(network, orders=count - 1)
    full_y, full_voltage = dense_admittance(network, count)
    four = moments.dense_moments(network)
    y = model.admittance_moments(count)
    print(f"{file} {net.name}: {len(network.nodes)} nodes, {q} states, {model.deflated} deflated")

    # Match y1 exactly and the next 2q moments
    errors = np.abs(y - full_y)[1:] / np.abs(full_y[1:])
    traced_errors = np.abs(y - traced.y)[2:] / np.abs(traced.y[2:])
    print(f"  y1 {y[1]:.12g} F, path tracing {traced.y[1]:.12g} F, dense_moments {four.y[1]:.12g} F; y2..y{count - 1} "
          f"worst relative difference {errors[1:].max():.2e} from the dense recursion, {traced_errors.max():.2e} from "
          f"path tracing")
    total = network.ground_cap.sum() + sum(farads for _, _, farads in network.couplings)
    assert relative(y[1], total) < 1e-14 and relative(y[1], traced.y[1]) < 1e-14

    # Allow dense_moments the roundoff of taking y1 from branch currents
    assert relative(y[1], four.y[1]) < 1e-11
    np.testing.assert_allclose(y[:5], four.y, rtol=1e-10, atol=0)
    np.testing.assert_allclose(y, traced.y, rtol=1e-10, atol=0)
    np.testing.assert_allclose(y, full_y, rtol=1e-10, atol=0)

    # Match q load moments, each order against its largest over the net: a fast branch's own moments sit far below
    # the slow modes that the reduced recursion carries, and lose digits to them
    scale = np.abs(traced.voltage[:q + 1]).max(axis=1)
    for name, node in network.loads.items():
        m = model.load_moments(name, q + 1)
        errors = np.abs(m - traced.voltage[:q + 1, node]) / scale
        print(f"  {name}: m0..m{q} {m}, differences from path tracing {errors.max():.1e} of each order's largest")
        assert errors.max() < 1e-9
        assert np.all(np.abs(m - full_voltage[:q + 1, node]) < 1e-9 * scale)
        assert np.all(np.abs(m[:4] - four.at(node)) < 1e-9 * scale[:4])


def test_moments_past_2q_differ():
    """A two-state model of the row 18 star matches y2 to y5, and y6 is off, so the moment check can fail."""
    network = moments.network(spef.read(CASES / "review.spef").net("mixed_star"))
    model = prima.reduce(network, states=2)
    full_y, _ = dense_admittance(network, 8)
    errors = np.abs(model.admittance_moments(8) - full_y)[1:] / np.abs(full_y[1:])
    print(f"two states: relative differences y1..y7 {errors}")
    assert model.states == 2 and errors[:5].max() < 1e-10
    assert errors[5] > 1e-6 and errors[6] > 1e-6


def reduced_nets(name):
    """Every net of a development class alone, and each coupled net with its partner held at 300 ohm as victim."""
    parsed = spef.read(CASES / f"development_{name}.spef")
    for net in parsed.nets:
        yield net.name, moments.network(net)
        for victim in metrics.coupled_nets(parsed, net):
            yield f"{net.name} with victim {victim.name}", moments.network(net, victim=victim, hold=300.0)


@pytest.mark.parametrize("name", CLASSES)
def test_passive_on_every_class(name):
    worst_g = worst_c = math.inf
    for label, network in reduced_nets(name):
        model = prima.reduce(network)
        g = np.linalg.eigvalsh(model.conductance)
        c = np.linalg.eigvalsh(model.capacitance)
        assert np.array_equal(model.conductance, model.conductance.T)
        assert np.array_equal(model.capacitance, model.capacitance.T)
        assert g.min() > 0, f"{label}: Gr eigenvalues {g}"
        assert c.min() >= -1e-12 * c.max(), f"{label}: Cr eigenvalues {c}"
        assert model.time_constants.min() >= -1e-12 * model.time_constants.max()
        worst_g = min(worst_g, g.min() / g.max())
        worst_c = min(worst_c, c.min() / c.max())
    print(f"{name}: smallest eigenvalue over largest, Gr {worst_g:.3e}, Cr {worst_c:.3e}")


# Two ports

def coupled_pair(hold=300.0):
    parsed = spef.read(CASES / "development_coupled.spef")
    return moments.network(parsed.net("coupled_1000a"), victim=parsed.net("coupled_1000b"), hold=hold)


def test_two_port_block_moments():
    network = coupled_pair()
    model = prima.reduce(network)
    dense = dense_port_moments(network, 8)
    reduced = model.port_moments(8)
    print(f"coupled_1000a with victim coupled_1000b at 300 ohm: {model.states} states, {model.ports} ports")
    assert model.states == 6 and model.ports == 2

    # Match three block moments on each side, six in all
    for k in range(8):
        error = np.abs(reduced[k] - dense[k]).max() / np.abs(dense[k]).max()
        print(f"  M{k}: largest difference {error:.2e} of the block's largest entry")
        if k < 6:
            assert error < 1e-9
        else:
            assert error > 1e-8

    # Hold the victim root at the holder alone at DC
    print(f"  victim port DC impedance {reduced[0][1, 1]:.12g} ohm against the 300 ohm holder")
    assert relative(reduced[0][1, 1], 300.0) < 1e-12

    # Match path tracing with the victim port open
    traced = moments.path_moments(network, orders=7)
    np.testing.assert_allclose(model.admittance_moments(8), traced.y, rtol=1e-10, atol=0)
    for name, node in network.held_loads.items():
        m = model.load_moments(name, 4)
        print(f"  victim load {name}: m0..m3 {m} against path tracing {traced.at(node)[:4]}")
        assert m[0] == 0.0
        np.testing.assert_allclose(m, traced.voltage[:4, node], rtol=1e-9, atol=1e-300)


@pytest.fixture(scope="module")
def pair_modes():
    """The coupled pair's network and the modes of its full matrices, which both ramps share."""
    network = coupled_pair()
    return network, FullModes(network)


@pytest.mark.parametrize("T", [20 * PICO, 200 * PICO], ids=["20 ps", "200 ps"])
def test_victim_peak_against_full_network(T, pair_modes):
    network, full = pair_modes
    model = prima.reduce(network)
    for name, node in network.held_loads.items():
        peak = model.peak(name, T)
        when, value = full.peak(node, T, T + 300 * PICO)
        print(f"T {T / PICO:g} ps, {name}: PRIMA {peak.value * 1e3:.4f} mV at {peak.time / PICO:.3f} ps, full network "
              f"{value * 1e3:.4f} mV at {when / PICO:.3f} ps, {100 * (peak.value - value) / value:+.3f} %")
        assert peak.failure is None
        assert relative(peak.value, value) < 0.005


def victim_by_hand(coupling=20 * FEMTO, ground=30 * FEMTO, series=100.0, hold=300.0):
    """A victim load behind a resistor from its held root, coupled to the driving point: one mode."""
    driven = make_net("n1", [], [], [], couplings=[("u1:Y", "u4:A", coupling)])
    victim = make_net("n2", [("u3:Y", "u4:A", series)], [("u4:A", ground)], ["u4:A"], driver="u3:Y")
    return moments.network(driven, victim=victim, hold=hold)


@pytest.mark.parametrize("T", [0.0, 5 * PICO, 20 * PICO], ids=["step", "5 ps", "20 ps"])
def test_victim_peak_by_hand(T):
    coupling, ground, series, hold = 20 * FEMTO, 30 * FEMTO, 100.0, 300.0
    model = prima.reduce(victim_by_hand(coupling, ground, series, hold))

    # Write V/U = s Cc (Rs + Rh)/(1 + s tau), tau = (Rs + Rh)(Cc + Cg); a ramp peaks as it ends
    tau = (series + hold) * (coupling + ground)
    share = coupling / (coupling + ground)
    expected = share if T == 0 else share * tau / T * -math.expm1(-T / tau)
    peak = model.peak("u4:A", T)
    print(f"T {T / PICO:g} ps: peak {peak.value:.15g} V at {peak.time:.6g} s, by hand {expected:.15g} V at {T:g} s; "
          f"time constants {model.time_constants}, direct {model.direct}")
    assert peak.failure is None and relative(peak.value, expected) < 1e-12 and peak.time == pytest.approx(T, abs=1e-18)

    # The victim root has no capacitance, so its port adds a mode at zero time constant that the drive never reaches
    assert model.states == 2 and list(model.direct) == [True, False]
    assert relative(model.time_constants[1], tau) < 1e-12


# Time responses against the full network

@pytest.mark.parametrize("file, name", [("development_long", "long_1000"), ("hand", "victim")])
def test_full_modes_against_propagation(file, name):
    T = 20 * PICO
    network = victim_by_hand() if file == "hand" else moments.network(spef.read(CASES / f"{file}.spef").net(name))
    modes = FullModes(network)
    stepped = FullRamp(network, T, 0.1 * PICO, 150 * PICO)
    nodes = list(network.loads.values()) + list(network.held_loads.values())
    difference = max(np.abs(modes.ramp(node, T, stepped.times) - stepped.voltage[:, node]).max() for node in nodes)
    print(f"{file} {name}: modal ramp response against matrix exponential steps, largest difference "
          f"{difference:.1e} V over {len(stepped.times)} steps")
    assert difference < 1e-9


@pytest.mark.parametrize("file, name", [("development_long", "long_1000"), ("review", "mixed_star"),
                                        ("review", "met1_star")])
def test_delay_against_full_network(file, name):
    T = 20 * PICO
    network = moments.network(spef.read(CASES / f"{file}.spef").net(name))
    model = prima.reduce(network)
    full = FullModes(network)
    end = T + 10 * full.taus.max()
    print(f"{name}: largest weight of the modes left out of the full network {np.abs(full.dropped).max(initial=0):.1e}")
    for load, node in network.loads.items():
        delay = model.ramp_delay(load, T)
        slew = model.ramp_slew(load, T, 0.2, 0.8)
        full_delay = full.crossing(node, T, 0.5, end) - T / 2
        full_slew = full.crossing(node, T, 0.8, end) - full.crossing(node, T, 0.2, end)
        print(f"{name} {load}, 20 ps ramp: delay PRIMA {delay.value / PICO:.4f} ps, full network "
              f"{full_delay / PICO:.4f} ps, {100 * (delay.value - full_delay) / full_delay:+.3f} %; 20-80 % slew "
              f"{slew.value / PICO:.4f} ps against {full_slew / PICO:.4f} ps, "
              f"{100 * (slew.value - full_slew) / full_slew:+.3f} %")
        assert delay.failure is None and slew.failure is None
        assert relative(delay.value, full_delay) < 0.005

        # Follow the full network's waveform
        times = np.linspace(0.0, end, 401)
        difference = np.abs(model.ramp_response(load, T, times) - full.ramp(node, T, times)).max()
        print(f"  largest waveform difference {difference * 1e3:.3f} mV")
        assert difference < 0.005


# Small networks

def test_fewer_nodes_than_states():
    parsed = spef.read(CASES / "degenerate.spef")

    # Reduce one resistor into the load capacitance to one state
    network = moments.network(parsed.net("one_resistor"))
    model = prima.reduce(network)
    load = "one_resistor_load1:A"
    ohms = parsed.net("one_resistor").resistors[0][2]
    farads = dict(parsed.net("one_resistor").caps)[load]
    tau = ohms * farads
    step_delay, step_slew = model.ramp_delay(load, 0.0), model.ramp_slew(load, 0.0, 0.2, 0.8)
    print(f"one resistor: {model.states} state, tau {model.time_constants} s by hand {tau:.9g} s; step delay "
          f"{step_delay.value:.9g} s by hand {tau * math.log(2):.9g} s, slew {step_slew.value:.9g} s by hand "
          f"{tau * math.log(4):.9g} s")
    assert model.states == 1 and model.deflated == 0
    assert relative(model.time_constants[0], tau) < 1e-12
    assert relative(step_delay.value, tau * math.log(2)) < 1e-9 and relative(step_slew.value, tau * math.log(4)) < 1e-9
    np.testing.assert_allclose(model.admittance_moments(10), moments.path_moments(network, orders=9).y, rtol=1e-12)

    # Reduce two equal branches to one state by deflation
    network = moments.network(parsed.net("two_branches"))
    model = prima.reduce(network)
    print(f"two equal branches: {len(network.nodes)} nodes, {model.states} state, {model.deflated} deflated")
    assert model.states == 1 and model.deflated == 1
    np.testing.assert_allclose(model.admittance_moments(10), moments.path_moments(network, orders=9).y, rtol=1e-12)

    # Take 1 kohm into 50 fF through a 20 ps ramp, crossing after the ramp: t = tau ln(2 tau (e^(T/tau) - 1)/T)
    model = prima.reduce(moments.network(parsed.net("kilohm_50ff")))
    T, tau = 20 * PICO, 1000.0 * 50 * FEMTO
    expected = tau * math.log(2 * tau * math.expm1(T / tau) / T) - T / 2
    delay = model.ramp_delay("kilohm_50ff_load1:A", T)
    print(f"1 kohm into 50 fF: delay {delay.value:.12g} s by hand {expected:.12g} s")
    assert relative(delay.value, expected) < 1e-9


def test_lone_capacitor_and_missing_load():
    network = moments.network(spef.read(CASES / "degenerate.spef").net("lone_capacitor"))
    model = prima.reduce(network)
    y = model.admittance_moments(6)
    print(f"lone capacitor: {model.states} states, y {y}")
    assert model.states == 0 and list(y) == [0.0, 5 * FEMTO, 0.0, 0.0, 0.0, 0.0]
    assert model.rows == {}
    with pytest.raises(WireError, match="no load named u9:A"):
        model.ramp_delay("u9:A", 20 * PICO)

    model = prima.reduce(moments.network(spef.read(CASES / "review.spef").net("lumped_star")))
    for call in (lambda: model.ramp_delay("u9:A", 20 * PICO), lambda: model.peak("u9:A", 20 * PICO),
                 lambda: model.load_moments("u9:A", 3), lambda: model.step_response("u9:A", 0.0)):
        with pytest.raises(WireError, match="no load named u9:A") as raised:
            call()
    print(f"missing load: {raised.value}")


def test_bad_network_and_states():
    def garbled(change):
        network = victim_by_hand()
        change(network)
        return network

    with pytest.raises(ValueError, match="states must be 1 or more"):
        prima.reduce(victim_by_hand(), states=0)
    cases = {
        "nan capacitance": (garbled(lambda n: n.ground_cap.__setitem__(2, math.nan)), "non-finite capacitance"),
        "negative coupling": (garbled(lambda n: n.couplings.__setitem__(0, (0, 2, -1e-15))), "negative"),
        "zero resistor": (garbled(lambda n: n.resistance.__setitem__(2, 0.0)), "not positive and finite"),
        "victim root without holder": (garbled(lambda n: n.resistance.__setitem__(1, 0.0)), "holding resistance"),
        "driving point with a parent": (
            garbled(lambda n: (n.parent.__setitem__(0, 2), n.resistance.__setitem__(0, 5.0))),
            "driving point must be a root"),
        "parent loop": (garbled(lambda n: (n.parent.__setitem__(1, 2), n.resistance.__setitem__(1, 5.0))),
                        "loop"),
    }
    for label, (network, message) in cases.items():
        with pytest.raises(ValueError, match=message) as raised:
            prima.reduce(network)
        print(f"{label}: {raised.value}")


# Crossings and peaks of hand-built models

def hand_model(taus, amplitudes, final=1.0):
    """A model with Gr = I and Cr = diag(taus) whose step response at load x is final + sum a e^(-t/tau)."""
    taus = np.asarray(taus, dtype=float)
    return Prima(np.eye(len(taus)), np.diag(taus), np.asarray(amplitudes) * taus, 1e-15, {"x": np.ones(len(taus))},
                 {"x": final})


def first_crossing(model, T, level, end, count=2_000_001):
    times = np.linspace(0.0, end, count)
    above = model.ramp_response("x", T, times) >= level
    crossings = np.count_nonzero(np.diff(above.astype(int)))
    first = int(np.argmax(above))
    low, high = times[first - 1], times[first]
    for _ in range(80):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if model.ramp_response("x", T, middle) < level else (low, middle)
    return crossings, high


@pytest.mark.parametrize("tau1", [10 * PICO, 100 * PICO], ids=["slow 10 ps", "slow 100 ps"])
def test_first_of_three_crossings(tau1):
    # Rise past 50 % in the ramp, dip below it on the fast mode, then settle on the slow one
    T, tau2 = 2 * PICO, 1 * PICO
    settled = [-math.expm1(-T / tau) / (T / tau) for tau in (tau1, tau2)]
    model = hand_model([tau1, tau2], [-2.0 / settled[0], 1.6 / settled[1]])
    crossings, expected = first_crossing(model, T, 0.5, T + 20 * tau1)
    crossing = model.ramp_crossing("x", T, 0.5)
    print(f"tau1 {tau1:g}: {crossings} crossings, the first at {expected:.12g} s; "
          f"PRIMA crossing {crossing.value:.12g} s")
    assert crossings == 3
    assert crossing.failure is None and relative(crossing.value, expected) < 1e-9
    assert model.ramp_delay("x", T).value == crossing.value - T / 2


def test_never_crossing_and_bad_levels():
    # Start 1e30 below the final value, so that 50 % comes 69.7 time constants after the ramp
    tau, T = 10 * PICO, 20 * PICO
    model = hand_model([tau], [-1e30])
    delay = model.ramp_delay("x", T)
    print(f"never crossing: {delay.failure}")
    assert math.isnan(delay.value) and "no 50 % crossing within 64 slow time constants" in delay.failure
    when, last = (float(v) for v in re.search(r"\(([-+\de.]+) s\): last value ([-+\de.]+)", delay.failure).groups())
    assert relative(when, T + 64 * tau) < 1e-9
    assert relative(last, float(model.ramp_response("x", T, when))) < 1e-5

    # Fail a zero final value, levels out of range or order, and a garbled ramp time
    victim = hand_model([tau], [1.0], final=0.0)
    failures = {
        "zero final value": victim.ramp_delay("x", T),
        "level 1": model.ramp_crossing("x", T, 1.0),
        "level 0": model.ramp_crossing("x", T, 0.0),
        "level nan": model.ramp_crossing("x", T, math.nan),
        "slew 0.8 to 0.2": model.ramp_slew("x", T, 0.8, 0.2),
        "slew 0.5 to 0.5": model.ramp_slew("x", T, 0.5, 0.5),
        "negative ramp": model.ramp_delay("x", -1 * PICO),
        "infinite ramp": model.ramp_slew("x", math.inf, 0.2, 0.8),
        "peak of a driven load": model.peak("x", T),
        "peak at a nan ramp": victim.peak("x", math.nan),
    }
    for label, result in failures.items():
        print(f"{label}: {result.failure}")
        assert result.failure and math.isnan(result.value)


def test_slew_in_both_orders_of_its_levels():
    tau = 30 * PICO
    model = hand_model([tau], [-1.0])
    forward = model.ramp_slew("x", 0.0, 0.2, 0.8)
    backward = model.ramp_slew("x", 0.0, 0.8, 0.2)
    print(f"one pole step: 20-80 % slew {forward.value:.12g} s by hand {tau * math.log(4):.12g} s; "
          f"80-20 %: {backward.failure}")
    assert relative(forward.value, tau * math.log(4)) < 1e-9
    assert backward.failure and "0 < lower < upper < 1" in backward.failure


def test_direct_term():
    """A mode below DIRECT_SHARE of the slow time constant adds w/T during a ramp and nothing to a step after 0."""
    slow, T = 50 * PICO, 20 * PICO
    for share, direct in ((0.5 * prima.DIRECT_SHARE, True), (2 * prima.DIRECT_SHARE, False)):
        fast = share * slow
        model = hand_model([slow, fast], [-1.0, 0.3])
        weight = 0.3 * fast
        assert list(model.direct) == [direct, False]
        times = np.array([1 * PICO, 10 * PICO, 19 * PICO, 21 * PICO, 100 * PICO])

        # Write out both modes by hand
        ramp = np.where(times < T, (times + slow * np.expm1(-times / slow) - weight * np.expm1(-times / fast)) / T,
                        1 - slow / T * -np.expm1(-T / slow) * np.exp(-(times - T) / slow))
        step = 1 - np.exp(-times / slow)
        print(f"fast mode at {share:g} of the slow one, direct {direct}: ramp {model.ramp_response('x', T, times)} "
              f"by hand {ramp}")
        np.testing.assert_allclose(model.ramp_response("x", T, times), ramp, rtol=1e-12, atol=1e-15)
        np.testing.assert_allclose(model.step_response("x", times), step, rtol=1e-12, atol=1e-15)


# Cost

def test_every_development_load_and_cost():
    nets = loads = 0
    reduce_seconds = load_seconds = 0.0
    for name in CLASSES:
        for net in spef.read(CASES / f"development_{name}.spef").nets:
            network = moments.network(net)
            start = time.perf_counter()
            model = prima.reduce(network)
            middle = time.perf_counter()
            for load in network.loads:
                delay = model.ramp_delay(load, 20 * PICO)
                slew = model.ramp_slew(load, 20 * PICO, 0.2, 0.8)
                assert delay.failure is None and slew.failure is None, (net.name, load, delay, slew)
                assert delay.value > -10 * PICO and slew.value > 0
            reduce_seconds += middle - start
            load_seconds += time.perf_counter() - middle
            nets += 1
            loads += len(network.loads)
    print(f"{nets} development nets, {loads} loads: reduce {1e3 * reduce_seconds / nets:.3f} ms a net, delay and "
          f"slew {1e3 * load_seconds / loads:.3f} ms a load")
