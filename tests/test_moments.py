"""Moments by path tracing against hand calculations and the dense solve"""

import time
from pathlib import Path

import numpy as np
import pytest

from onpole.wire import spef
from onpole.wire.moments import (NODE_BY_NODE_LIMIT, _trace_chains, _trace_nodes, dense_moments, dense_poles, network,
                                  path_moments)
from onpole.wire.spef import Connection, Net, WireError

CASES = Path(__file__).resolve().parent / "cases" / "nets"
FEMTO = 1e-15


def make_net(name, resistors, caps, loads, couplings=(), driver="u1:Y"):
    connections = [Connection(driver, "I", "O")] + [Connection(load, "I", "I") for load in loads]
    total = sum(farads for _, farads in caps) + sum(farads for _, _, farads in couplings)
    return Net(name, total, connections, list(caps), list(couplings), list(resistors))


def two_node(near=10 * FEMTO, ohms=1000.0, far=50 * FEMTO):
    return make_net("n1", [("u1:Y", "u2:A", ohms)], [("u1:Y", near), ("u2:A", far)], ["u2:A"])


# Nets of each shape

def line(seed, name="n1", driver="u1:Y", load="u2:A", segments=None):
    rng = np.random.default_rng(seed)
    segments = segments or int(rng.integers(5, 30))
    nodes = [driver] + [f"{name}:{number}" for number in range(1, segments)] + [load]
    resistors = [(nodes[number - 1], nodes[number], rng.uniform(2.0, 40.0)) for number in range(1, len(nodes))]
    caps = [(node, rng.uniform(0.5, 5.0) * FEMTO) for node in nodes]
    return make_net(name, resistors, caps, [load], driver=driver)


def tree(seed):
    rng = np.random.default_rng(seed)
    nodes = ["u1:Y"] + [f"n1:{number}" for number in range(1, int(rng.integers(10, 40)))]
    resistors = [(nodes[int(rng.integers(0, number))], nodes[number], rng.uniform(1.0, 60.0))
                 for number in range(1, len(nodes))]
    caps = [(node, rng.uniform(0.2, 4.0) * FEMTO) for node in nodes]
    loads = [f"u{number}:A" for number in range(2, 2 + int(rng.integers(3, 9)))]
    for load in loads:
        resistors.append((nodes[int(rng.integers(1, len(nodes)))], load, rng.uniform(0.5, 5.0)))
        caps.append((load, rng.uniform(1.0, 3.0) * FEMTO))
    return make_net("n1", resistors, caps, loads)


def star(seed):
    rng = np.random.default_rng(seed)
    resistors = [("u1:Y", "n1:0", 5.0)]
    caps = [("u1:Y", 1.0 * FEMTO), ("n1:0", 0.5 * FEMTO)]
    loads = []
    for branch, (segments, ohms, farads) in enumerate([(10, 9.0, 20.0), (3, 1500.0, 2.0), (6, 2500.0, 3.0),
                                                       (2, 4.0, 1.0)][:int(rng.integers(3, 5))]):
        nodes = ["n1:0"] + [f"n1:{branch}.{number}" for number in range(1, segments)] + [f"u{branch + 2}:A"]
        for number in range(1, len(nodes)):
            resistors.append((nodes[number - 1], nodes[number], ohms * rng.uniform(0.8, 1.2)))
            caps.append((nodes[number], farads * rng.uniform(0.8, 1.2) * FEMTO))
        loads.append(nodes[-1])
    return make_net("n1", resistors, caps, loads)


def resistive(seed):
    """A li1 run with a near load behind it, a via, and a met1 line to the far load."""
    rng = np.random.default_rng(seed)
    li1 = ["u1:Y"] + [f"n1:li{number}" for number in range(1, 4)]
    met1 = [li1[-1]] + [f"n1:m{number}" for number in range(1, 10)] + ["u3:A"]
    resistors = [(li1[number - 1], li1[number], rng.uniform(300.0, 700.0)) for number in range(1, len(li1))]
    resistors += [(met1[number - 1], met1[number], 4.5 if number == 1 else rng.uniform(5.0, 15.0))
                  for number in range(1, len(met1))]
    resistors.append((li1[1], "u2:A", 20.0))
    caps = [(node, rng.uniform(0.1, 0.4) * FEMTO) for node in li1]
    caps += [(node, rng.uniform(1.0, 3.0) * FEMTO) for node in met1[1:]] + [("u2:A", 2.0 * FEMTO)]
    return make_net("n1", resistors, caps, ["u2:A", "u3:A"])


def lone(seed):
    return make_net("n1", [], [("u1:Y", (1.0 + seed) * FEMTO)], [])


def coupled(seed, listed_in="driven"):
    """Two lines of equal length with a coupling capacitor between facing nodes, and one to a third net."""
    driven = line(seed, "n1", "u1:Y", "u2:A", segments=12)
    victim = line(seed + 100, "n2", "u3:Y", "u4:A", segments=12)
    driven_nodes = [first for first, _, _ in driven.resistors] + ["u2:A"]
    victim_nodes = [first for first, _, _ in victim.resistors] + ["u4:A"]
    rng = np.random.default_rng(seed)
    for own, other in zip(driven_nodes[1:], victim_nodes[1:]):
        farads = rng.uniform(0.5, 2.0) * FEMTO
        if listed_in in ("driven", "both"):
            driven.couplings.append((own, other, farads))
        if listed_in in ("victim", "both"):
            victim.couplings.append((other, own, farads))
    driven.couplings.append((driven_nodes[5], "n3:5", 1.5 * FEMTO))
    return driven, victim


SHAPES = {"line": line, "tree": tree, "star": star, "resistive": resistive, "lone": lone}


# Comparisons

def check_network_order(built):
    roots = np.flatnonzero(built.parent < 0)
    assert list(roots) == list(range(len(roots))), "roots come first"
    assert np.all(built.parent < np.arange(len(built.parent))), "every parent comes before its children"


def tracings(built, orders=4):
    """Both ways of path tracing, whatever the node count."""
    return {"node by node": _trace_nodes(built, orders), "by chains": _trace_chains(built, orders)}


def compare(label, built):
    check_network_order(built)
    dense = dense_moments(built)
    scale = np.abs(dense.voltage).max(axis=1, initial=0.0)
    for way, traced in tracings(built).items():
        worst = np.max(np.abs(traced.voltage - dense.voltage).max(axis=1) / np.where(scale > 0, scale, 1.0))
        print(f"{label}, {way}: {len(built.nodes)} nodes, y1..y4 traced {traced.y[1:]} dense {dense.y[1:]}, "
              f"largest voltage difference {worst:.1e} of its order's largest")
        np.testing.assert_allclose(traced.y, dense.y, rtol=1e-9, atol=0)
        np.testing.assert_allclose(traced.voltage, dense.voltage, rtol=1e-9, atol=0)
    return path_moments(built)


# Hand calculations

def test_two_node_rc_by_hand():
    near, ohms, far = 10 * FEMTO, 1000.0, 50 * FEMTO
    built = network(two_node(near, ohms, far))
    expected_y = [0.0, near + far, -ohms * far**2, ohms**2 * far**3, -ohms**3 * far**4]
    expected_far = [1.0, -ohms * far, ohms**2 * far**2, -ohms**3 * far**3]
    for method, moments in {**tracings(built), "dense": dense_moments(built)}.items():
        print(f"{method}: y {moments.y} by hand {expected_y}")
        print(f"{method}: far m* {moments.at(built.loads['u2:A'])} by hand {expected_far}")
        np.testing.assert_allclose(moments.y, expected_y, rtol=1e-12, atol=0)
        np.testing.assert_allclose(moments.at(built.loads["u2:A"]), expected_far, rtol=1e-12, atol=0)
        np.testing.assert_allclose(moments.at(built.driving), [1.0, 0.0, 0.0, 0.0], rtol=0, atol=0)
    poles = dense_poles(built)
    print(f"pole {poles} by hand {-1 / (ohms * far)}")
    np.testing.assert_allclose(poles, [-1 / (ohms * far)], rtol=1e-12)
    assert built.rc_max == pytest.approx(ohms * (near + far), rel=1e-15)


def test_held_victim_by_hand():
    """A coupling capacitor from the driving point to a victim node held through its holder alone."""
    coupling, hold = 20 * FEMTO, 150.0
    driven = make_net("n1", [], [], [], couplings=[("u1:Y", "u3:Y", coupling)])
    victim = make_net("n2", [], [], [], driver="u3:Y")
    built = network(driven, victim=victim, hold=hold)
    tau = hold * coupling
    expected_y = [0.0, coupling, -tau * coupling, tau**2 * coupling, -tau**3 * coupling]
    expected_victim = [0.0, tau, -tau**2, tau**3]
    for method, moments in {**tracings(built), "dense": dense_moments(built)}.items():
        print(f"{method}: y {moments.y} by hand {expected_y}")
        print(f"{method}: victim m* {moments.at(1)} by hand {expected_victim}")
        np.testing.assert_allclose(moments.y, expected_y, rtol=1e-12, atol=0)
        np.testing.assert_allclose(moments.at(1), expected_victim, rtol=1e-12, atol=0)
    np.testing.assert_allclose(dense_poles(built), [-1 / tau], rtol=1e-12)
    assert built.rc_max == pytest.approx(tau, rel=1e-15)


@pytest.mark.parametrize("first, second", [((100.0, 30.0), (2000.0, 5.0)), ((2000.0, 5.0), (100.0, 30.0))],
                         ids=["slow branch second", "slow branch first"])
def test_poles_slowest_first_and_largest_rc(first, second):
    """Two branches from the driving point have one pole each once it is grounded."""
    branches = {"u2:A": first, "u3:A": second}
    net = make_net("n1", [("u1:Y", load, ohms) for load, (ohms, _) in branches.items()],
                   [(load, femtofarads * FEMTO) for load, (_, femtofarads) in branches.items()], list(branches))
    built = network(net)
    expected = sorted((-1 / (ohms * femtofarads * FEMTO) for ohms, femtofarads in branches.values()), key=abs)
    print(f"poles {dense_poles(built)} by hand {expected}, rc_max {built.rc_max}")
    np.testing.assert_allclose(dense_poles(built), expected, rtol=1e-12)
    assert built.rc_max == pytest.approx(2000.0 * 35 * FEMTO, rel=1e-15)


# Path tracing against the dense solve

@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("shape", list(SHAPES))
def test_against_dense(shape, seed):
    compare(f"{shape} {seed}", network(SHAPES[shape](seed)))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_held_victim_against_dense(seed):
    driven, victim = coupled(seed, "driven")
    built = network(driven, victim=victim, hold=150.0)
    assert len(built.couplings) == 12 and built.held_loads == {"u4:A": len(built.nodes) - 1}
    traced = compare(f"coupled {seed}", built)
    assert traced.at(built.held_loads["u4:A"])[0] == 0.0 and traced.at(built.held_loads["u4:A"])[1] > 0.0


@pytest.mark.parametrize("listed_in", ["both", "victim"])
@pytest.mark.parametrize("seed", [1, 2])
def test_coupling_counts_once(seed, listed_in):
    """A coupling capacitor listed by both nets, or by the victim alone, counts as when the driven net lists it."""
    driven, victim = coupled(seed, "driven")
    once = network(driven, victim=victim, hold=150.0)
    driven, victim = coupled(seed, listed_in)
    other = network(driven, victim=victim, hold=150.0)
    print(f"couplings listed in the driven net: {len(once.couplings)}, listed in {listed_in}: {len(other.couplings)}")
    assert sorted(once.couplings) == sorted(other.couplings)
    np.testing.assert_array_equal(once.ground_cap, other.ground_cap)
    compare(f"coupled {seed}, listed in {listed_in}", other)
    np.testing.assert_allclose(path_moments(other).y, path_moments(once).y, rtol=1e-14)


@pytest.mark.parametrize("difference, accepted", [(5e-10, True), (2e-9, False)], ids=["within", "just past"])
def test_coupling_listings_agree_to_nine_digits(difference, accepted):
    driven, victim = coupled(1, "both")
    own, other, farads = victim.couplings[4]
    victim.couplings[4] = (own, other, farads * (1 + difference))
    print(f"listings {farads} and {victim.couplings[4][2]} F, relative difference {difference}")
    if accepted:
        assert len(network(driven, victim=victim, hold=150.0).couplings) == 12
    else:
        with pytest.raises(WireError, match="disagree"):
            network(driven, victim=victim, hold=150.0)


def test_coupling_to_another_net_is_grounded():
    driven, _ = coupled(1, "driven")
    grounded = network(driven)
    plain = Net(driven.name, driven.total_cap, driven.connections,
                driven.caps + [(own, farads) for own, _, farads in driven.couplings], [], driven.resistors)
    print(f"total ground capacitance {grounded.ground_cap.sum()} against {network(plain).ground_cap.sum()}")
    assert grounded.couplings == []
    np.testing.assert_allclose(grounded.ground_cap, network(plain).ground_cap, rtol=1e-15)


def test_fewer_orders_match():
    built = network(tree(4))
    for way, full in tracings(built).items():
        elmore = tracings(built, orders=2)[way]
        print(f"{way}, orders=2: y {elmore.y}, voltage rows {elmore.voltage.shape[0]}")
        assert elmore.y.shape == (3,) and elmore.voltage.shape == (2, len(built.nodes))
        np.testing.assert_array_equal(elmore.y, full.y[:3])
        np.testing.assert_array_equal(elmore.voltage, full.voltage[:2])
    np.testing.assert_array_equal(path_moments(built, orders=2).y, full.y[:3])


def test_pin_capacitance_adds_to_y1():
    net = tree(5)
    load = net.loads()[-1].name
    pin = 2.5 * FEMTO
    bare = path_moments(network(net))
    loaded_network = network(net, pin_caps={load: pin})
    loaded = path_moments(loaded_network)
    print(f"y1 {bare.y[1]} with {pin} F at {load}: {loaded.y[1]}, difference {loaded.y[1] - bare.y[1]}")
    assert loaded.y[1] - bare.y[1] == pytest.approx(pin, rel=1e-12)
    assert loaded.at(loaded_network.loads[load])[1] < bare.at(loaded_network.loads[load])[1]
    in_net = Net(net.name, net.total_cap, net.connections, net.caps + [(load, pin)], [], net.resistors)
    np.testing.assert_allclose(network(in_net).ground_cap, loaded_network.ground_cap, rtol=1e-15)


@pytest.mark.parametrize("pin_caps", [{"u2:A": 0.0}, {"u4:A": 1e-18, "u2:A": 0.0}], ids=["zero", "victim load"])
def test_limits_that_pass(pin_caps):
    """Zero capacitance, a tiny resistance and holder, and a pin capacitance at a victim's load are taken."""
    driven, victim = coupled(1, "driven")
    driven.resistors[0] = (*driven.resistors[0][:2], 1e-9)
    driven.caps.append(("u2:A", 0.0))
    built = network(driven, pin_caps=pin_caps, victim=victim, hold=1e-9)
    compare("least values", built)


# Nets the wire model refuses

def loop_net():
    net = line(1)
    net.resistors.append(("u2:A", "n1:2", 10.0))
    return net


def parallel_net():
    net = two_node()
    net.resistors.append(("u2:A", "u1:Y", 10.0))
    return net


def self_resistor_net():
    net = line(1)
    net.resistors.append(("n1:3", "n1:3", 10.0))
    return net


def floating_net():
    net = line(1)
    net.caps.append(("n1:99", 1.0 * FEMTO))
    return net


def unreached_load_net():
    net = two_node()
    net.connections.append(Connection("u5:A", "I", "I"))
    return net


def resistance_net(ohms):
    net = two_node()
    net.resistors[0] = ("u1:Y", "u2:A", ohms)
    return net


def negative_cap_net():
    net = two_node()
    net.caps[1] = ("u2:A", -1e-18)
    return net


def negative_coupling_nets():
    driven, victim = coupled(1)
    driven.couplings[3] = (*driven.couplings[3][:2], -1e-18)
    return driven, victim


def disagreeing_nets():
    driven, victim = coupled(1, "both")
    own, other, farads = victim.couplings[4]
    victim.couplings[4] = (own, other, farads * 1.01)
    return driven, victim


def self_coupling_net():
    net = two_node()
    net.couplings.append(("u2:A", "u2:A", 1.0 * FEMTO))
    return net


def no_driver_net():
    net = two_node()
    net.connections[0] = Connection("u1:Y", "I", "I")
    return net


WIRE_ERRORS = {
    "resistor loop": (lambda: (loop_net(), {}), ["net n1", "loop", "node"]),
    "two resistors in parallel": (lambda: (parallel_net(), {}), ["net n1", "loop", "node u"]),
    "resistor to its own node": (lambda: (self_resistor_net(), {}), ["net n1", "loop", "node n1:3"]),
    "floating node": (lambda: (floating_net(), {}), ["net n1", "node n1:99", "not reached"]),
    "load not reached": (lambda: (unreached_load_net(), {}), ["net n1", "node u5:A", "not reached"]),
    "zero resistance": (lambda: (resistance_net(0.0), {}), ["net n1", "node u1:Y", "node u2:A", "0.0 ohm"]),
    "negative resistance": (lambda: (resistance_net(-5.0), {}), ["net n1", "node u2:A", "-5.0 ohm"]),
    "negative capacitance": (lambda: (negative_cap_net(), {}), ["net n1", "node u2:A", "-1e-18 F"]),
    "negative coupling": (lambda: (negative_coupling_nets()[0], {}), ["net n1", "node n1:4", "-1e-18 F"]),
    "negative pin capacitance": (lambda: (two_node(), {"pin_caps": {"u2:A": -1e-18}}),
                                 ["net n1", "node u2:A", "-1e-18 F"]),
    "pin capacitance at the driver": (lambda: (two_node(), {"pin_caps": {"u1:Y": 1e-15}}),
                                      ["net n1", "u1:Y", "not a load"]),
    "pin capacitance at no pin": (lambda: (two_node(), {"pin_caps": {"u9:A": 1e-15}}),
                                  ["net n1", "u9:A", "not a load"]),
    "victim without holder": (lambda: (coupled(1)[0], {"victim": coupled(1)[1]}),
                              ["net n1", "victim net n2", "u3:Y", "None"]),
    "holder of 0 ohm": (lambda: (coupled(1)[0], {"victim": coupled(1)[1], "hold": 0.0}),
                        ["net n1", "victim net n2", "u3:Y", "0.0"]),
    "negative holder": (lambda: (coupled(1)[0], {"victim": coupled(1)[1], "hold": -150.0}),
                        ["net n1", "victim net n2", "u3:Y", "-150.0"]),
    "holder without victim": (lambda: (two_node(), {"hold": 150.0}), ["net n1", "150.0 ohm", "without a victim"]),
    "coupling listings disagree": (lambda: (disagreeing_nets()[0], {"victim": disagreeing_nets()[1], "hold": 150.0}),
                                   ["nets n1 and n2", "nodes n1:5 and n2:5", "disagree"]),
    "coupling to its own node": (lambda: (self_coupling_net(), {}), ["net n1", "node u2:A", "to itself"]),
    "victim is the driven net": (lambda: (two_node(), {"victim": two_node(), "hold": 150.0}),
                                 ["nets n1 and n1", "node u"]),
    "no driver": (lambda: (no_driver_net(), {}), ["net n1", "driving pin"]),
}


@pytest.mark.parametrize("case", list(WIRE_ERRORS))
def test_wire_error(case):
    make, expected = WIRE_ERRORS[case]
    net, options = make()
    with pytest.raises(WireError) as raised:
        network(net, **options)
    print(f"{case}: {raised.value}")
    for text in expected:
        assert text in str(raised.value)


# Cost

def uniform_line(count):
    nodes = ["u1:Y"] + [f"n1:{number}" for number in range(1, count - 1)] + ["u2:A"]
    resistors = [(nodes[number - 1], nodes[number], 0.5 + (number % 7)) for number in range(1, count)]
    caps = [(node, (0.1 + 0.01 * (number % 5)) * FEMTO) for number, node in enumerate(nodes)]
    return make_net("n1", resistors, caps, ["u2:A"])


def fastest(action, repeats):
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        action()
        times.append(time.perf_counter() - start)
    return min(times)


def test_cost_is_linear():
    """Time path tracing on lines of 2,000 and 20,000 nodes, the fastest of several runs, and print both ways."""
    chains = {}
    for count in (30, 300, 2000, 20000):
        net = uniform_line(count)
        build = fastest(lambda: network(net), 3)
        built = network(net)
        traced = path_moments(built)

        # Check y1 and y2 against sums along the line
        downstream = np.cumsum(built.ground_cap[::-1])[::-1]
        assert traced.y[1] == pytest.approx(downstream[0], rel=1e-12)
        assert traced.y[2] == pytest.approx(-np.sum(built.resistance * downstream**2), rel=1e-12)

        # Time both ways
        chains[count] = fastest(lambda: _trace_chains(built, 4), 10)
        nodes = fastest(lambda: _trace_nodes(built, 4), 3)
        elmore = fastest(lambda: path_moments(built, orders=2), 10)
        print(f"{count} nodes: network {build * 1e3:.3f} ms; to y4 by chains {chains[count] * 1e3:.3f} ms "
              f"({chains[count] / count * 1e9:.0f} ns a node), node by node {nodes * 1e3:.3f} ms "
              f"({nodes / count * 1e9:.0f} ns a node); path_moments to y2 {elmore * 1e3:.3f} ms")
    ratio = chains[20000] / chains[2000]
    print(f"cost ratio by chains for ten times the nodes: {ratio:.1f}")
    assert ratio < 20


def test_cost_of_small_nets():
    """Print the cost of each shape's first net, for the per-load comparison of S2P with Elmore."""
    for shape, make in SHAPES.items():
        net = make(1)
        built = network(net)
        build = fastest(lambda: network(net), 10)
        full = fastest(lambda: path_moments(built), 10)
        elmore = fastest(lambda: path_moments(built, orders=2), 10)
        print(f"{shape}: {len(built.nodes)} nodes, {len(built.loads)} loads; network {build * 1e6:.0f} us, "
              f"path_moments to y4 {full * 1e6:.0f} us, to y2 {elmore * 1e6:.0f} us")
        assert len(built.nodes) <= NODE_BY_NODE_LIMIT


def test_bad_order_or_order_count():
    built = network(two_node())
    with pytest.raises(ValueError, match="orders must be 1 or more"):
        path_moments(built, orders=0)
    built.parent = np.array([1, -1])
    with pytest.raises(ValueError, match="every parent must come before its children"):
        path_moments(built)


# Generated nets

def test_generated_nets_against_dense():
    """Every net of every generated file as the driven net, and each coupled pair with the other net held."""
    files = sorted(CASES.glob("*.spef"))
    assert files, f"no generated nets in {CASES}; run tools/make_cases.py"
    for path in files:
        design = spef.read(path)
        owner = {node: net.name for net in design.nets for node in net.nodes()}
        runs = 0
        for net in design.nets:
            compare(f"{path.name} {net.name}", network(net))
            runs += 1
            for other in sorted({owner[node] for _, node, _ in net.couplings if owner.get(node, net.name) != net.name}):
                victim = design.net(other)
                built = network(net, victim=victim, hold=150.0)
                listed = [sum(owner.get(node) == second.name for _, node, _ in first.couplings)
                          for first, second in ((net, victim), (victim, net))]
                print(f"{path.name} {net.name} with {other} held: couplings listed {listed}, "
                      f"counted {len(built.couplings)}")
                assert len(built.couplings) == max(listed)
                compare(f"{path.name} {net.name} with {other} held", built)
                runs += 1
        print(f"{path.name}: {len(design.nets)} nets, {runs} comparisons")
