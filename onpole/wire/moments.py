"""Moments of an RC net by path tracing"""

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from onpole.wire.spef import WireError

# Nets of up to this many nodes are traced node by node in plain Python, because NumPy's fixed cost a call makes the
# chain passes slower on small nets. Of the limits tried (0 to 500 nodes), this one gave the least total time over the
# generated test nets; the cost test prints both ways at several node counts.
NODE_BY_NODE_LIMIT = 300


@dataclass
class Network:
    nodes: list[str]
    parent: np.ndarray
    resistance: np.ndarray
    ground_cap: np.ndarray
    couplings: list[tuple[int, int, float]]
    driving: int
    loads: dict[str, int]
    held_loads: dict[str, int]
    rc_max: float


@dataclass
class Moments:
    y: np.ndarray
    voltage: np.ndarray

    def at(self, node):
        """m0*, m1*, m2*, m3* at one node (as many as were computed)."""
        return self.voltage[:, node]


def network(net, pin_caps=None, victim=None, hold=None):
    """The RC forest of a driven net, with a victim net held to ground through hold ohms when given."""
    pin_caps = dict(pin_caps or {})

    # Check the holder
    if victim is None and hold is not None:
        raise WireError(f"net {net.name}: holding resistance {hold} ohm given without a victim net")
    if victim is not None and not (hold is not None and 0 < hold < math.inf):
        raise WireError(f"net {net.name}: victim net {victim.name} needs a holding resistance above 0 ohm "
                        f"at {victim.driver().name}, has {hold}")

    # Trace each resistor tree from its driver
    nets = [net] if victim is None else [net, victim]
    trees = [tree(each) for each in nets]
    roots = [order[0] for order, _, _ in trees]
    nodes = roots + [name for order, _, _ in trees for name in order[1:]]
    index = {}
    for number, name in enumerate(nodes):
        if name in index:
            raise WireError(f"nets {net.name} and {victim.name}: both hold node {name}")
        index[name] = number

    # Number parents and resistances
    parent = [-1] * len(nodes)
    resistance = [0.0] * len(nodes)
    for _, above, ohms in trees:
        for name, up in above.items():
            if up is not None:
                parent[index[name]] = index[up]
                resistance[index[name]] = ohms[name]
    if victim is not None:
        resistance[1] = hold

    # Ground the wire and pin capacitance
    ground_cap = [0.0] * len(nodes)
    for each in nets:
        for node, farads in each.caps:
            ground_cap[index[node]] += farads
    load_names = {connection.name for each in nets for connection in each.loads()}
    for name, farads in pin_caps.items():
        if name not in load_names:
            raise WireError(f"net {net.name}: pin capacitance given for {name}, which is not a load of the net")
        if not 0 <= farads < math.inf:
            raise WireError(f"net {net.name}: node {name} has a pin capacitance of {farads} F; the wire model needs "
                            f"0 F or more")
        ground_cap[index[name]] += farads

    # Sort coupling capacitors by their two nodes
    listed = {}
    for each in nets:
        for own, other, farads in each.couplings:
            if other in index:
                pair = tuple(sorted((own, other)))
                listed.setdefault(pair, {}).setdefault(each.name, []).append(farads)
            else:
                ground_cap[index[own]] += farads

    # Count a capacitor listed by both nets once
    couplings = []
    for (first, second), by_net in listed.items():
        values = [sorted(farads) for farads in by_net.values()]
        if len(values) == 2 and (len(values[0]) != len(values[1]) or not all(
                math.isclose(one, two, rel_tol=1e-9) for one, two in zip(*values))):
            listings = " and ".join(f"{farads} in {name}" for name, farads in by_net.items())
            raise WireError(f"nets {net.name} and {victim.name}: coupling capacitors between nodes {first} and "
                            f"{second} disagree, {listings}")
        couplings.extend((index[first], index[second], farads) for farads in values[0])

    # Find the largest RC product
    path = resistance.copy()
    for number, up in enumerate(parent):
        if up >= 0:
            path[number] += path[up]
    total = sum(ground_cap) + sum(farads for _, _, farads in couplings)

    return Network(
        nodes=nodes, parent=np.array(parent), resistance=np.array(resistance), ground_cap=np.array(ground_cap),
        couplings=couplings,
        driving=0, loads={connection.name: index[connection.name] for connection in net.loads()},
        held_loads={} if victim is None else {connection.name: index[connection.name] for connection in victim.loads()},
        rc_max=max(path) * total)


def _entry(kind, number):
    return kind if number is None else f"{kind} {number}"


def check_values(net):
    """Refuse a capacitor below 0 F, a resistor that is not above 0 ohm and an element from a node to itself,
    naming its entry and value as the file gives them."""
    for index, (node, farads) in enumerate(net.caps):
        if not 0 <= farads < math.inf:
            line, number = net.entry("caps", index)
            raise net.fault(f"{_entry('capacitor', number)} at node {node} has {net.capacitance_text(farads)}; "
                            f"the wire model needs 0 or more", line)
    for index, (own, other, farads) in enumerate(net.couplings):
        line, number = net.entry("couplings", index)
        if not 0 <= farads < math.inf:
            raise net.fault(f"{_entry('coupling capacitor', number)} between node {own} and node {other} has "
                            f"{net.capacitance_text(farads)}; the wire model needs 0 or more", line)
        if own == other:
            raise net.fault(f"{_entry('coupling capacitor', number)} runs from node {own} to itself", line)
    for index, (first, second, ohms) in enumerate(net.resistors):
        line, number = net.entry("resistors", index)
        if not 0 < ohms < math.inf:
            raise net.fault(f"{_entry('resistor', number)} from node {first} to node {second} has "
                            f"{net.resistance_text(ohms)}; the wire model needs a positive resistance", line)
        if first == second:
            raise net.fault(f"{_entry('resistor', number)} runs from node {first} to itself, a resistor loop", line)


def _loop(net, number, node, other, above, through):
    """The error of a resistor that joins two nodes already joined, naming every resistor of the loop."""
    ancestors = set()
    walk = node
    while walk is not None:
        ancestors.add(walk)
        walk = above[walk]
    loop = [number]
    join = other
    while join not in ancestors:
        loop.append(through[join])
        join = above[join]
    walk = node
    while walk != join:
        loop.append(through[walk])
        walk = above[walk]

    # Point at the last of them in the file
    entries = sorted((net.entry("resistors", index)[0] or 0, index) for index in set(loop))
    names = [net.entry("resistors", index)[1] or str(index + 1) for _, index in entries]
    listed = ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]
    return net.fault(f"resistors {listed} form a loop through node {other}", entries[-1][0] or None)


def tree(net):
    """One net's resistor tree in depth-first order, the child with the largest subtree first."""
    root = net.driver().name
    check_values(net)

    # Collect resistors by node
    neighbours = {}
    for number, (first, second, ohms) in enumerate(net.resistors):
        neighbours.setdefault(first, []).append((second, ohms, number))
        neighbours.setdefault(second, []).append((first, ohms, number))

    # Walk outward from the driver
    above = {root: None}
    ohms_above = {root: 0.0}
    through = {root: None}
    reached = [root]
    for node in reached:
        for other, ohms, number in neighbours.get(node, ()):
            if number == through[node]:
                continue
            if other in above:
                raise _loop(net, number, node, other, above, through)
            above[other] = node
            ohms_above[other] = ohms
            through[other] = number
            reached.append(other)

    # Name the first unreached node in file order
    missing = net.nodes() - above.keys()
    if missing:
        lines = net.node_lines()
        first = min(missing, key=lambda node: (lines.get(node, 0), node))
        more = f", nor are {len(missing) - 1} more nodes" if len(missing) > 1 else ""
        raise net.fault(f"node {first} is not reached from the driver {root} through resistors{more}",
                        lines.get(first))

    # Refuse a resistor that ends at a node with nothing on it
    pins = {connection.name for connection in net.connections}
    charged = {node for node, _ in net.caps} | {own for own, _, _ in net.couplings}
    for node in reached[1:]:
        if len(neighbours[node]) == 1 and node not in pins and node not in charged:
            number = through[node]
            line, name = net.entry("resistors", number)
            raise net.fault(f"{_entry('resistor', name)} from node {above[node]} ends at node {node}, which has "
                            f"no capacitor, no pin and no other resistor", line)

    # Count subtree sizes
    size = dict.fromkeys(reached, 1)
    children = {node: [] for node in reached}
    for node in reversed(reached[1:]):
        size[above[node]] += size[node]
        children[above[node]].append(node)

    # Order depth first, largest subtree first
    order = []
    stack = [root]
    while stack:
        node = stack.pop()
        order.append(node)
        below = children[node]
        stack.extend(below if len(below) < 2 else sorted(below, key=size.get))
    return order, above, ohms_above


def path_moments(network, orders=4):
    """Driving-point admittance moments y1 to y[orders] and node voltage moments m0 to m[orders - 1] by path tracing.

    The cost is linear in the node count. orders=4 gives everything the S2P model uses; orders=2 gives y1, y2 and
    m0*, m1*, which is all an Elmore delay needs.
    """
    if orders < 1:
        raise ValueError(f"path_moments: orders must be 1 or more, is {orders}")
    parent = np.asarray(network.parent)
    if len(parent) == 0 or parent[0] != -1 or np.any(parent >= np.arange(len(parent))) or parent.min() < -1:
        raise ValueError("path_moments: the network's first node must be a root, and every parent must come "
                         "before its children")
    if len(parent) <= NODE_BY_NODE_LIMIT:
        return _trace_nodes(network, orders)
    return _trace_chains(network, orders)


def _trace_nodes(network, orders):
    """Path tracing one node at a time in plain Python."""
    parent = np.asarray(network.parent).tolist()
    resistance = np.asarray(network.resistance, float).tolist()
    ground_cap = np.asarray(network.ground_cap, float).tolist()
    count = len(parent)

    # Hold the driving point at 1 V
    present = [0.0] * count
    for number, up in enumerate(parent):
        present[number] = present[up] if up >= 0 else float(number == network.driving)
    voltage = [present]
    y = [0.0]

    # Trace one order at a time
    for order in range(1, orders + 1):
        previous = voltage[-1]
        through = [farads * volts for farads, volts in zip(ground_cap, previous)]
        for first, second, farads in network.couplings:
            flow = farads * (previous[first] - previous[second])
            through[first] += flow
            through[second] -= flow
        for number in range(count - 1, 0, -1):
            if parent[number] >= 0:
                through[parent[number]] += through[number]
        y.append(through[network.driving])
        if order < orders:
            present = [0.0] * count
            for number, up in enumerate(parent):
                present[number] = (present[up] if up >= 0 else 0.0) - resistance[number] * through[number]
            voltage.append(present)
    return Moments(y=np.array(y), voltage=np.array(voltage))


def _trace_chains(network, orders):
    """Path tracing with NumPy, a chain of nodes at a time."""
    count = len(network.nodes)
    levels = _levels(np.asarray(network.parent))

    # Extend every array by the source node at index count
    resistance = np.zeros(count + 1)
    resistance[:count] = network.resistance
    ground_cap = np.zeros(count + 1)
    ground_cap[:count] = network.ground_cap
    if network.couplings:
        first, second, coupling = (np.array(column) for column in zip(*network.couplings))
        first, second = first.astype(int), second.astype(int)

    # Hold the driving point at 1 V
    voltage = np.zeros((orders, count + 1))
    y = np.zeros(orders + 1)
    source = np.zeros(count + 1)
    source[network.driving] = -1.0
    voltage[0] = _upstream(levels, source)

    # Trace one order at a time
    for order in range(1, orders + 1):
        previous = voltage[order - 1]
        current = ground_cap * previous
        if network.couplings:
            flow = coupling * (previous[first] - previous[second])
            current += np.bincount(first, flow, count + 1) - np.bincount(second, flow, count + 1)
        through = _downstream(levels, current)
        y[order] = through[network.driving]
        if order < orders:
            voltage[order] = _upstream(levels, resistance * through)
    return Moments(y=y, voltage=voltage[:, :count])


@dataclass
class _Group:
    chains: np.ndarray
    reversed_chains: np.ndarray
    parents: np.ndarray


@dataclass
class _Level:
    heads: np.ndarray
    parents: np.ndarray
    groups: list[_Group]


def _levels(parent):
    """Chains of consecutive nodes, grouped by their depth among chains and then by length.

    A chain is a run of nodes in which each node is the parent of the next. Within a chain the two passes are
    cumulative sums, and every chain at one depth and of one length is summed in one call. Index count stands for
    the source behind every root.
    """
    count = len(parent)
    number = np.arange(count)

    # Cut the order into chains
    heads = np.flatnonzero(np.concatenate(([True], parent[1:] != number[:-1])))
    above = parent[heads]
    lengths = np.diff(heads, append=count)

    # Number the depth of each chain
    depth = [0] * len(heads)
    for chain, up in enumerate((np.searchsorted(heads, above, side="right") - 1).tolist()):
        if up >= 0:
            depth[chain] = depth[up] + 1
    depth = np.array(depth)

    # Group chains by depth and then by length
    key = depth * (count + 1) + lengths
    order = np.argsort(key, kind="stable")
    cuts = (np.flatnonzero(np.diff(key[order])) + 1).tolist()
    sentinel = np.where(above >= 0, above, count)
    levels = []
    groups = []
    level_start = 0
    for start, end in zip([0] + cuts, cuts + [len(heads)]):
        members = order[start:end]
        chains = heads[members][:, None] + np.arange(lengths[members[0]])
        groups.append(_Group(chains, chains[:, ::-1].copy(), sentinel[members][:, None]))
        if end == len(heads) or depth[order[end]] != depth[members[0]]:
            at_level = order[level_start:end]
            levels.append(_Level(heads[at_level], sentinel[at_level], groups))
            groups = []
            level_start = end
    return levels


def _downstream(levels, through):
    """Sum currents toward the roots, in place: the current through each node's resistor to its parent."""
    for level in reversed(levels):
        for group in level.groups:
            through[group.reversed_chains] = np.cumsum(through[group.reversed_chains], axis=1)
        if level is not levels[0]:
            np.add.at(through, level.parents, through[level.heads])
    return through


def _upstream(levels, drop):
    """Sum voltage drops away from the roots; a root's drop is taken from 0 V."""
    voltage = np.zeros(len(drop))
    for level in levels:
        for group in level.groups:
            voltage[group.chains] = voltage[group.parents] - np.cumsum(drop[group.chains], axis=1)
    return voltage


def _matrices(network):
    """Dense G and C over every node, and the nodes held at a fixed voltage (roots with no source resistance)."""
    count = len(network.nodes)
    conductance = np.zeros((count, count))
    capacitance = np.diag(np.asarray(network.ground_cap, float))
    for node, (up, ohms) in enumerate(zip(network.parent, network.resistance)):
        if up >= 0:
            conductance[[node, up], [node, up]] += 1.0 / ohms
            conductance[[node, up], [up, node]] -= 1.0 / ohms
        elif ohms > 0:
            conductance[node, node] += 1.0 / ohms
    for first, second, farads in network.couplings:
        capacitance[[first, second], [first, second]] += farads
        capacitance[[first, second], [second, first]] -= farads
    fixed = np.array([up < 0 and ohms == 0 for up, ohms in zip(network.parent, network.resistance)])
    return conductance, capacitance, fixed


def dense_moments(network):
    """The same moments as path_moments from a dense MNA solve over every node; for tests only."""
    conductance, capacitance, fixed = _matrices(network)
    free = ~fixed
    count = len(network.nodes)
    reduced = conductance[np.ix_(free, free)]

    # Solve the moment recursion
    voltage = np.zeros((5, count))
    voltage[0, network.driving] = 1.0
    voltage[0, free] = np.linalg.solve(reduced, -conductance[np.ix_(free, fixed)] @ voltage[0, fixed])
    for order in range(1, 5):
        voltage[order, free] = np.linalg.solve(reduced, -(capacitance @ voltage[order - 1])[free])

    # Sum the currents leaving the driving point
    y = np.zeros(5)
    for order in range(1, 5):
        y[order] = (conductance @ voltage[order] + capacitance @ voltage[order - 1])[network.driving]
    return Moments(y=y, voltage=voltage[:4])


def dense_poles(network):
    """Natural frequencies in 1/s with the driving point grounded, slowest first; for tests only.

    Modes of nodes with no capacitance are at infinite frequency and are left out: an eigenvalue of C x = mu G x
    below the rank tolerance of numpy.linalg.matrix_rank (size x epsilon x largest) counts as zero.
    """
    conductance, capacitance, fixed = _matrices(network)
    free = ~fixed
    if not free.any():
        return np.zeros(0)
    mu = scipy.linalg.eigh(capacitance[np.ix_(free, free)], conductance[np.ix_(free, free)], eigvals_only=True)
    mu = np.sort(mu)[::-1]
    mu = mu[mu > len(mu) * np.finfo(float).eps * mu[0]]
    return -1.0 / mu
