"""Net classes"""

import math
from dataclasses import asdict, dataclass

from onpole.wire import moments

# Classes in order of priority: a net takes the first whose rule it meets, and short takes the rest
CLASSES = ("coupled", "star", "tree", "resistive", "long", "short")

# Coupling capacitance share of the net's wire capacitance that makes a net coupled
COUPLED_SHARE = 0.05

# Largest over smallest branch time constant that makes a single split point a star
STAR_SPREAD = 4.0

# The sky130hd platform's setRC.tcl gives li1 71.76 ohm/um over 0.1499 fF/um (479 ohm/fF) and met1
# 0.8929 ohm/um over 0.1724 fF/um (5.18 ohm/fF). A resistor is li1-like at or above 50 ohm/fF, near the
# geometric mean of the two, since SPEF carries no layer.
LI1_RATIO = 50.0 / 1e-15

# No via in that file exceeds 9.25 ohm (mcon). A via has no capacitance of its own, so its ratio means
# nothing, and a resistor of 10 ohm or less never counts as li1.
VIA_RESISTANCE = 10.0

# Share of the net's resistance in li1-like resistors that makes a net resistive
RESISTIVE_SHARE = 0.5

# Largest driver-to-load resistance times the wire capacitance that makes a net long; 50 um of met1
# gives about 0.5 ps and 0.5 mm of met2 about 30 ps by setRC.tcl
LONG_RC = 4e-12


@dataclass(frozen=True)
class Features:
    """Load count, wire capacitance (F) and its coupling share, largest driver-to-load resistance (ohm) and its
    product with the capacitance (s), li1-like share of the resistance, and the split points where the paths to
    two loads part, with the branch count and the spread of branch time constants at the first of them."""
    loads: int
    capacitance: float
    coupling: float
    resistance: float
    rc: float
    li1_share: float
    splits: int
    branches: int
    spread: float


@dataclass
class ResistorTree:
    nodes: list
    parent: dict
    resistance: dict
    capacitance: dict
    degree: dict


def resistor_tree(net):
    """The net's resistor tree rooted at its driver, parents before children."""
    nodes, parent, resistance = moments.tree(net)

    # Sum each node's own capacitance
    capacitance = dict.fromkeys(nodes, 0.0)
    for node, value in net.caps:
        capacitance[node] += value
    for node, _, value in net.couplings:
        capacitance[node] += value

    # Count resistors at each node
    degree = dict.fromkeys(nodes, 0)
    for first, second, _ in net.resistors:
        degree[first] += 1
        degree[second] += 1
    return ResistorTree(nodes, parent, resistance, capacitance, degree)


def features(net):
    """The values that the class rule reads, from the net's R and C alone."""
    shape = resistor_tree(net)
    loads = [connection.name for connection in net.loads()]
    load_set = set(loads)

    # Sum capacitance and coupling
    ground = sum(value for _, value in net.caps)
    coupling = sum(value for _, _, value in net.couplings)
    capacitance = ground + coupling
    coupling_share = coupling / capacitance if capacitance > 0 else 0.0

    # Accumulate downstream capacitance, path resistance and Elmore delay
    downstream = dict(shape.capacitance)
    for node in reversed(shape.nodes[1:]):
        downstream[shape.parent[node]] += downstream[node]
    path = {}
    elmore = {}
    for node in shape.nodes:
        above = shape.parent[node]
        path[node] = 0.0 if above is None else path[above] + shape.resistance[node]
        elmore[node] = 0.0 if above is None else elmore[above] + shape.resistance[node] * downstream[node]
    resistance = max((path[load] for load in loads), default=0.0)

    # Share the resistance of li1-like resistors
    total = 0.0
    li1 = 0.0
    for first, second, value in net.resistors:
        total += value
        own = shape.capacitance[first] / shape.degree[first] + shape.capacitance[second] / shape.degree[second]
        if value > VIA_RESISTANCE and value >= LI1_RATIO * own:
            li1 += value
    li1_share = li1 / total if total > 0 else 0.0

    # Find the loads below every node
    below = {node: [] for node in shape.nodes}
    for node in reversed(shape.nodes):
        if node in load_set:
            below[node].append(node)
        if shape.parent[node] is not None:
            below[shape.parent[node]].extend(below[node])
    children = {node: [] for node in shape.nodes}
    for node in shape.nodes[1:]:
        if below[node]:
            children[shape.parent[node]].append(node)

    # Count split points, where the paths to two loads part
    def branches_at(node):
        return len(children[node]) + (1 if node in load_set and children[node] else 0)
    splits = [node for node in shape.nodes if branches_at(node) >= 2]

    # Spread the branch time constants at the first split point
    branches = 0
    spread = 1.0
    if splits:
        first = splits[0]
        branches = branches_at(first)
        times = [max(elmore[load] - elmore[first] for load in below[child]) for child in children[first]]
        if first in load_set:
            times.append(0.0)
        largest, smallest = max(times), min(times)
        if smallest > 0:
            spread = largest / smallest
        elif largest > 0:
            spread = math.inf

    return Features(
        loads=len(loads), capacitance=capacitance, coupling=coupling_share, resistance=resistance,
        rc=resistance * capacitance, li1_share=li1_share, splits=len(splits), branches=branches, spread=spread)


def rule(values):
    """The class of a net's features, by the order of CLASSES."""
    if values.coupling >= COUPLED_SHARE:
        return "coupled"
    if values.splits == 1 and values.branches >= 3 and values.spread >= STAR_SPREAD:
        return "star"
    if values.loads >= 3:
        return "tree"
    if values.li1_share >= RESISTIVE_SHARE:
        return "resistive"
    if values.rc >= LONG_RC:
        return "long"
    return "short"


def classify(net):
    return rule(features(net))


def spans(nets):
    """The range of every feature over a set of nets, by class."""
    ranges = {}
    for net in nets:
        values = features(net)
        own = ranges.setdefault(rule(values), {})
        for name, value in asdict(values).items():
            low, high = own.get(name, (value, value))
            own[name] = (min(low, value), max(high, value))
    return ranges


def outside(net, ranges):
    """The features of a net that lie outside its class's ranges; every feature when the class has none."""
    values = features(net)
    own = ranges.get(rule(values))
    result = {}
    for name, value in asdict(values).items():
        if own is None or not own[name][0] <= value <= own[name][1]:
            result[name] = value
    return result
