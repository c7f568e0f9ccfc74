"""Net class rule tests"""

import itertools
import math
import re
from dataclasses import asdict
from pathlib import Path

import pytest

from onpole.wire import classes, spef
from onpole.wire.spef import Connection, Net, WireError

CASES = Path(__file__).resolve().parent / "cases" / "nets"
SETS = ("development", "validation")
FEMTO = 1e-15

# Relative step either side of a threshold
STEP = 1e-6


def make_net(resistors, caps, loads=1, couplings=(), name="n", drivers=1):
    """A net with driver pins d1:Y.. and load pins l1:A..; other nodes are NAME:NUMBER."""
    connections = [Connection(f"d{number}:Y", "I", "O") for number in range(1, drivers + 1)]
    connections += [Connection(f"l{number}:A", "I", "I") for number in range(1, loads + 1)]
    caps = list(caps.items()) if isinstance(caps, dict) else list(caps)
    total = sum(value for _, value in caps) + sum(value for _, _, value in couplings)
    return Net(name, total, connections, caps, list(couplings), list(resistors))


def lumped_star(branches):
    """One resistor into one capacitor a branch, all from the driver."""
    resistors = [("d1:Y", f"l{number}:A", resistance) for number, (resistance, _) in enumerate(branches, 1)]
    caps = {f"l{number}:A": capacitance for number, (_, capacitance) in enumerate(branches, 1)}
    return make_net(resistors, caps, loads=len(branches))


def distributed(layer_ohms, layer_farads, length, segments, start="d1:Y", end="l1:A", name="n", first=1):
    """A pi-segment line in per-um values; returns resistors and caps."""
    resistors, caps = [], {}
    nodes = [start] + [f"{name}:{number}" for number in range(first, first + segments - 1)] + [end]
    for near, far in zip(nodes, nodes[1:]):
        resistors.append((near, far, layer_ohms * length / segments))
        for node in (near, far):
            caps[node] = caps.get(node, 0.0) + layer_farads * length / segments / 2
    return resistors, caps


# Per-um values of the sky130hd platform's setRC.tcl
LI1 = (71.76, 0.1499 * FEMTO)
MET1 = (0.8929, 0.172375 * FEMTO)
MET2 = (0.8929, 0.136233 * FEMTO)


def show(net):
    values = classes.features(net)
    print(f"{net.name}: {classes.rule(values)} {values}")
    return values


# One net of each class

def tree_net():
    resistors = [("d1:Y", "n:1", 100.0), ("n:1", "l1:A", 200.0), ("n:1", "n:2", 150.0),
                 ("n:2", "l2:A", 120.0), ("n:2", "l3:A", 300.0)]
    caps = {"n:1": 10 * FEMTO, "n:2": 10 * FEMTO, "l1:A": 20 * FEMTO, "l2:A": 15 * FEMTO, "l3:A": 25 * FEMTO}
    return make_net(resistors, caps, loads=3)


def each_class():
    nets = {}

    # Couple 10 % of a short line
    nets["coupled"] = make_net([("d1:Y", "l1:A", 20.0)], {"l1:A": 9 * FEMTO}, couplings=[("l1:A", "m:1", 1 * FEMTO)])

    # Star of the design review's row 22
    nets["star"] = lumped_star([(4e3, 100 * FEMTO), (1.2e3, 50 * FEMTO), (200.0, 50 * FEMTO)])

    nets["tree"] = tree_net()

    # Run 50 um of li1 into 100 um of met1
    li1_resistors, li1_caps = distributed(*LI1, 50, 5, end="n:9", first=1)
    met1_resistors, met1_caps = distributed(*MET1, 100, 10, start="n:9", first=10)
    caps = {node: li1_caps.get(node, 0.0) + met1_caps.get(node, 0.0) for node in {**li1_caps, **met1_caps}}
    nets["resistive"] = make_net(li1_resistors + met1_resistors, caps)

    nets["long"] = make_net(*distributed(*MET1, 1000, 100))
    nets["short"] = make_net(*distributed(*MET1, 20, 2))
    return nets


@pytest.mark.parametrize("expected", classes.CLASSES)
def test_one_net_of_each_class(expected):
    net = each_class()[expected]
    show(net)
    assert classes.classify(net) == expected


def test_classes_are_in_priority_order():
    print(classes.CLASSES)
    assert classes.CLASSES == ("coupled", "star", "tree", "resistive", "long", "short")


# Nets outside the generator's shapes

def met2_two_loads():
    """200 um of met2 with a load at the middle and one at the far end, the design review's row 33."""
    first_resistors, first_caps = distributed(*MET2, 100, 10, end="l1:A", first=1)
    second_resistors, second_caps = distributed(*MET2, 100, 10, start="l1:A", end="l2:A", first=20)
    caps = {node: first_caps.get(node, 0.0) + second_caps.get(node, 0.0) for node in {**first_caps, **second_caps}}
    return make_net(first_resistors + second_resistors, caps, loads=2)


def test_net_of_no_generated_shape_gets_one_class():
    net = met2_two_loads()
    values = show(net)
    assert classes.classify(net) in classes.CLASSES
    assert classes.classify(net) == "long"
    assert values.loads == 2 and values.splits == 1 and values.branches == 2


def test_net_fitting_two_shapes_takes_the_first_in_priority():
    """A tree with an li1 run fits tree and resistive; with coupling it fits coupled as well."""
    net = tree_net()
    net.resistors[0] = ("d1:Y", "n:1", 5000.0)
    net.caps[0] = ("n:1", 0.1 * FEMTO)
    values = show(net)
    assert values.li1_share >= classes.RESISTIVE_SHARE and values.loads >= 3
    assert classes.classify(net) == "tree"
    net.couplings.append(("n:2", "m:1", 10 * FEMTO))
    show(net)
    assert classes.classify(net) == "coupled"


# Thresholds, just either side

def coupled_at(share):
    total = 10 * FEMTO
    return make_net([("d1:Y", "l1:A", 20.0)], {"l1:A": total * (1 - share)},
                    couplings=[("l1:A", "m:1", total * share)])


def star_at(spread, count=3):
    """Branches of 1 pF behind 100 ohm times spread, 200 ohm and 100 ohm, all metal-like."""
    resistances = [100.0 * spread, 200.0, 100.0][:count]
    return lumped_star([(resistance, 1000 * FEMTO) for resistance in resistances])


def li1_at(ratio):
    """One 1 kohm resistor whose R over its end capacitance is ratio ohm per fF."""
    capacitance = 1000.0 / ratio * FEMTO
    return make_net([("d1:Y", "l1:A", 1000.0)], {"d1:Y": capacitance / 2, "l1:A": capacitance / 2})


def via_at(resistance):
    return make_net([("d1:Y", "l1:A", resistance)], {"l1:A": 0.001 * FEMTO})


def resistive_at(share):
    """An li1-like resistor into a metal-like one; share is the li1-like part of the resistance."""
    metal = 1000.0 * (1 - share) / share
    return make_net([("d1:Y", "n:1", 1000.0), ("n:1", "l1:A", metal)], {"n:1": 2 * FEMTO, "l1:A": 500 * FEMTO})


def long_at(rc):
    return make_net([("d1:Y", "l1:A", 100.0)], {"l1:A": rc / 100.0})


THRESHOLDS = [
    ("coupled share", coupled_at, classes.COUPLED_SHARE, "short", "coupled"),
    ("star spread", star_at, classes.STAR_SPREAD, "tree", "star"),
    ("li1 ratio", li1_at, classes.LI1_RATIO * FEMTO, "long", "resistive"),
    ("via resistance", via_at, classes.VIA_RESISTANCE, "short", "resistive"),
    ("resistive share", resistive_at, classes.RESISTIVE_SHARE, "long", "resistive"),
    ("long rc", long_at, classes.LONG_RC, "short", "long"),
]


@pytest.mark.parametrize("name, make, threshold, below, above", THRESHOLDS, ids=[row[0] for row in THRESHOLDS])
def test_threshold_either_side(name, make, threshold, below, above):
    under = make(threshold * (1 - STEP))
    over = make(threshold * (1 + STEP))
    print(f"{name} at {threshold:.6g}: below {classes.classify(under)}, above {classes.classify(over)}")
    show(under)
    show(over)
    assert classes.classify(under) == below
    assert classes.classify(over) == above


def test_tree_needs_three_loads():
    """Equal branches, so no star: three loads make a tree and two do not."""
    two = lumped_star([(1e3, 50 * FEMTO)] * 2)
    three = lumped_star([(1e3, 50 * FEMTO)] * 3)
    print(f"two loads {classes.classify(two)}, three loads {classes.classify(three)}")
    assert classes.classify(two) == "long"
    assert classes.classify(three) == "tree"


def test_star_needs_three_branches():
    """The spread of the first two branches alone is 50, far above the bound."""
    two = star_at(50.0, count=2)
    three = star_at(50.0, count=3)
    show(two)
    show(three)
    assert classes.classify(two) == "long"
    assert classes.classify(three) == "star"


def test_star_needs_a_single_split_point():
    net = star_at(50.0)
    net.resistors[0] = ("d1:Y", "n:1", net.resistors[0][2])
    net.caps[0] = ("n:1", net.caps[0][1])
    net.connections.append(Connection("l4:A", "I", "I"))
    net.resistors += [("n:1", "l1:A", 1.0), ("n:1", "l4:A", 1.0)]
    values = show(net)
    assert values.splits == 2
    assert classes.classify(net) == "tree"


def test_load_at_the_split_point_is_a_branch_of_no_delay():
    """A chain from the driver through l1 to l2: l1 is a split point whose own branch has no time constant."""
    net = make_net([("d1:Y", "l1:A", 100.0), ("l1:A", "l2:A", 100.0)], {"l1:A": 5 * FEMTO, "l2:A": 5 * FEMTO}, loads=2)
    values = show(net)
    assert values.splits == 1 and values.branches == 2 and values.spread == math.inf


# Both orders wherever a rule picks a largest or smallest

def reordered(net, order):
    return Net(net.name, net.total_cap, [net.connections[0]] + [net.connections[1:][i] for i in order],
               list(net.caps), list(net.couplings), [net.resistors[i] for i in order])


def test_star_spread_is_the_same_in_every_branch_order():
    net = star_at(10.0)
    for order in itertools.permutations(range(3)):
        values = classes.features(reordered(net, order))
        print(f"branch order {order}: spread {values.spread:.6g}, resistance {values.resistance:.6g}")
        assert values.spread == pytest.approx(10.0)
        assert values.resistance == 1000.0
        assert classes.rule(values) == "star"


def test_largest_path_resistance_in_both_orders():
    slow_first = make_net([("d1:Y", "l1:A", 300.0), ("d1:Y", "l2:A", 100.0)], {"l1:A": 5 * FEMTO, "l2:A": 5 * FEMTO}, loads=2)
    slow_last = make_net([("d1:Y", "l1:A", 100.0), ("d1:Y", "l2:A", 300.0)], {"l1:A": 5 * FEMTO, "l2:A": 5 * FEMTO}, loads=2)
    for net in (slow_first, slow_last):
        values = show(net)
        assert values.resistance == 300.0
        assert values.spread == pytest.approx(3.0)


def test_first_split_point_in_both_orders():
    net = tree_net()
    forward = classes.features(net)
    net.resistors.reverse()
    net.caps.reverse()
    backward = classes.features(net)
    print(f"forward {forward}\nbackward {backward}")
    assert asdict(forward) == pytest.approx(asdict(backward))
    assert forward.splits == 2 and classes.rule(backward) == "tree"


# Garbled nets

GARBLED = {
    "no driver": lambda: make_net([("d1:Y", "l1:A", 10.0)], {"l1:A": FEMTO}, drivers=0),
    "two drivers": lambda: make_net([("d1:Y", "l1:A", 10.0), ("d2:Y", "l1:A", 10.0)], {"l1:A": FEMTO}, drivers=2),
    "negative resistance": lambda: make_net([("d1:Y", "l1:A", -10.0)], {"l1:A": FEMTO}),
    "resistance not a number": lambda: make_net([("d1:Y", "l1:A", math.nan)], {"l1:A": FEMTO}),
    "negative capacitance": lambda: make_net([("d1:Y", "l1:A", 10.0)], {"l1:A": -FEMTO}),
    "negative coupling": lambda: make_net([("d1:Y", "l1:A", 10.0)], {}, couplings=[("l1:A", "m:1", -FEMTO)]),
    "load not reached": lambda: make_net([("d1:Y", "n:1", 10.0)], {"n:1": FEMTO}),
    "node not reached": lambda: make_net([("d1:Y", "l1:A", 10.0), ("n:1", "n:2", 10.0)], {"l1:A": FEMTO}),
    "capacitor off the tree": lambda: make_net([("d1:Y", "l1:A", 10.0)], {"n:5": FEMTO}),
    "resistor loop": lambda: make_net([("d1:Y", "n:1", 10.0), ("n:1", "l1:A", 10.0), ("l1:A", "d1:Y", 10.0)], {}),
    "parallel resistors": lambda: make_net([("d1:Y", "l1:A", 10.0), ("l1:A", "d1:Y", 10.0)], {}),
    "resistor to itself": lambda: make_net([("d1:Y", "l1:A", 10.0), ("l1:A", "l1:A", 10.0)], {}),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_net_fails(name):
    with pytest.raises(WireError) as error:
        classes.classify(GARBLED[name]())
    print(f"{name}: {error.value}")
    assert "net n" in str(error.value)


# Spans and the nets outside them

def test_spans_take_the_least_and_greatest_in_either_order():
    small = make_net(*distributed(*MET1, 10, 1))
    large = make_net(*distributed(*MET1, 40, 4))
    for nets in ([small, large], [large, small]):
        ranges = classes.spans(nets)
        low, high = ranges["short"]["capacitance"]
        print(f"short capacitance span {low:.4g} to {high:.4g} F")
        assert set(ranges) == {"short"}
        assert low == pytest.approx(10 * MET1[1]) and high == pytest.approx(40 * MET1[1])


def test_net_inside_and_outside_the_spans():
    ranges = classes.spans([make_net(*distributed(*MET1, 10, 1)), make_net(*distributed(*MET1, 40, 4))])
    inside = make_net(*distributed(*MET1, 20, 2))
    longer = make_net(*distributed(*MET1, 45, 5))
    print(f"inside {classes.outside(inside, ranges)}, longer {classes.outside(longer, ranges)}")
    assert classes.outside(inside, ranges) == {}
    assert set(classes.outside(longer, ranges)) == {"capacitance", "resistance", "rc"}


def test_class_without_span_is_wholly_outside():
    ranges = classes.spans([make_net(*distributed(*MET1, 10, 1))])
    net = make_net(*distributed(*MET1, 1000, 100))
    result = classes.outside(net, ranges)
    print(f"long net against short spans only: {sorted(result)}")
    assert set(result) == set(asdict(classes.features(net)))


def test_row_33_net_lies_outside_the_validation_set():
    nets = [net for class_name in classes.CLASSES for net in spef.read(CASES / f"validation_{class_name}.spef").nets]
    ranges = classes.spans(nets)
    result = classes.outside(met2_two_loads(), ranges)
    print(f"long span of capacitance {ranges['long']['capacitance']}, outside: {result}")
    assert "capacitance" in result and "rc" in result


# Generated nets

def generated():
    """Every SPEF file of the generator with the class that each of its nets was made for."""
    files = sorted(CASES.glob("*.spef"))
    assert files, f"no SPEF files in {CASES}"
    result = []
    for path in files:
        stated = dict(re.findall(r"^// (\S+): (\w+), ", path.read_text(), flags=re.MULTILINE))
        result.append((path, stated))
    return result


def test_generated_nets_come_back_as_their_class():
    counts = {}
    for path, stated in generated():
        design = spef.read(path)
        assert sorted(stated) == sorted(net.name for net in design.nets), f"{path.name}: a net lacks its class comment"
        for net in design.nets:
            found = classes.classify(net)
            assert found == stated[net.name], f"{path.name}: {net.name} made for {stated[net.name]}, classifies as {found}"
            counts[path.stem, found] = counts.get((path.stem, found), 0) + 1
    for (stem, found), count in sorted(counts.items()):
        print(f"{stem}: {found} {count}")

    # Check the class files
    for set_name in SETS:
        for class_name in classes.CLASSES:
            assert counts.get((f"{set_name}_{class_name}", class_name), 0) >= 12


def test_generated_sets_come_from_disjoint_seeds():
    seeds = {}
    for set_name in SETS:
        for class_name in classes.CLASSES:
            for net in spef.read(CASES / f"{set_name}_{class_name}.spef").nets:
                seed = int(re.fullmatch(rf"{class_name}_(\d+)[ab]?", net.name).group(1))
                seeds.setdefault(set_name, set()).add(seed)
    print({name: (min(values), max(values)) for name, values in seeds.items()})
    assert max(seeds["development"]) < 2000 <= min(seeds["validation"])
    assert not seeds["development"] & seeds["validation"]
