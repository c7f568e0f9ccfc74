"""Cell netlists and logic"""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from onpole.kit import SUPPLY_PINS

GROUND_NETS = ("VGND", "VNB")
POWER_NETS = ("VPWR", "VPB")


class NetlistError(Exception):
    """A cell is missing from the netlist, or its subcircuit cannot be read."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: tuple = ()


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple
    path: Path
    text: str = field(default="", repr=False, compare=False)

    @property
    def inputs(self):
        """Ports that reach only transistor gates."""
        channel = {net for device in self.devices for net in (device.drain, device.source)}
        return tuple(p for p in self.ports if p not in SUPPLY_PINS and p not in channel)

    @property
    def outputs(self):
        channel = {net for device in self.devices for net in (device.drain, device.source)}
        return tuple(p for p in self.ports if p not in SUPPLY_PINS and p in channel)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_subcircuit(path, cell):
    """Read one .subckt of a SPICE netlist with its transistors."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    inside = None
    devices = []
    block = []
    for line in _logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = tuple(words[2:])
            block.append(line)
            continue
        if inside is None:
            continue
        block.append(line)
        if keyword == ".ends":
            if not devices:
                raise NetlistError(f"{path}: subcircuit {cell} has no transistors")
            return Subcircuit(name=cell, ports=inside, devices=tuple(devices), path=path, text="\n".join(block))
        if keyword.startswith(("x", "m")) and len(words) >= 6 and "fet" in words[5]:
            devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5], tuple(words[6:])))
        else:
            raise NetlistError(f"{path}: subcircuit {cell}: line not understood: {line}")
    if inside is not None:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    raise NetlistError(f"{path}: no subcircuit {cell}")


def channel_connected_components(subcircuit):
    """Group transistors whose channels connect through non-supply nets."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in subcircuit.devices:
        ends = [n for n in (device.drain, device.source) if n not in SUPPLY_PINS]
        for net in ends:
            find(net)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
    components = {}
    for device in subcircuit.devices:
        ends = [n for n in (device.drain, device.source) if n not in SUPPLY_PINS]
        if not ends:
            raise NetlistError(f"{subcircuit.name}: {device.name} connects only supplies")
        components.setdefault(find(ends[0]), []).append(device)
    return list(components.values())


def stages(subcircuit):
    """Each stage as (output node, gate nets, internal nodes)."""
    gates = {device.gate for device in subcircuit.devices}
    result = []
    for component in channel_connected_components(subcircuit):
        nodes = {n for d in component for n in (d.drain, d.source) if n not in SUPPLY_PINS}
        outputs = sorted(n for n in nodes if n in gates or n in subcircuit.outputs)
        if len(outputs) != 1:
            raise NetlistError(f"{subcircuit.name}: a stage drives {len(outputs)} nodes: {outputs}")
        inputs = sorted({d.gate for d in component})
        result.append((outputs[0], tuple(inputs), tuple(sorted(nodes - set(outputs)))))
    return result


# Logic function

def vectors(inputs):
    """All input states, as dicts, in binary counting order."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def arcs_from_truth(inputs, truth):
    """Sensitised arcs: (pin, side state, sense) wherever toggling pin toggles the output.

    truth maps a tuple of input bits (in the order of inputs) to 0 or 1.
    """
    arcs = []
    for index, pin in enumerate(inputs):
        others = [p for p in inputs if p != pin]
        for side_bits in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, side_bits))
            low = truth[tuple(state.get(p, 0) if p != pin else 0 for p in inputs)]
            high = truth[tuple(state.get(p, 0) if p != pin else 1 for p in inputs)]
            if low != high:
                sense = "positive_unate" if high > low else "negative_unate"
                arcs.append((pin, state, sense))
    return arcs


def liberty_function(inputs, truth):
    """A Liberty function string for a truth table, in its shorter of the true and the inverted form."""
    from sympy import Symbol
    from sympy.logic import SOPform

    symbols = [Symbol(p) for p in inputs]
    ones = [list(bits) for bits, value in sorted(truth.items()) if value == 1]
    zeros = [list(bits) for bits, value in sorted(truth.items()) if value == 0]
    if not ones or not zeros:
        raise NetlistError(f"constant output over inputs {inputs}")
    direct = _liberty_text(SOPform(symbols, ones))
    inverted = "!(" + _liberty_text(SOPform(symbols, zeros)) + ")"
    return inverted if _weight(inverted) < _weight(direct) else direct


def _weight(text):
    return sum(text.count(operator) for operator in "&|!")


def _liberty_text(expression):
    from sympy.logic.boolalg import Or

    if isinstance(expression, Or):
        return " | ".join(_liberty_term(arg, Or) for arg in _sorted(expression.args))
    return _liberty_term(expression, None)


def _liberty_term(expression, parent):
    from sympy.logic.boolalg import And, Not, Or

    if isinstance(expression, Not):
        return "!" + str(expression.args[0])
    if isinstance(expression, And):
        text = "&".join(_liberty_term(arg, And) for arg in _sorted(expression.args))
        return f"({text})" if parent is Or else text
    if isinstance(expression, Or):
        return "(" + _liberty_text(expression) + ")"
    return str(expression)


def _sorted(args):
    return sorted(args, key=lambda a: str(a).lstrip("~"))


def when_condition(state):
    """Liberty when string of a side state, such as !A1&A2."""
    return "&".join(("" if value else "!") + pin for pin, value in sorted(state.items()))


def sdf_condition(state):
    """SDF condition of a side state, such as A1 == 1'b0 && A2 == 1'b1."""
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in sorted(state.items()))


# Modelled internal nodes

def _conducts(device, pin, state):
    """Whether the side inputs hold a transistor on."""
    if device.gate == pin or device.gate not in state:
        return False
    return state[device.gate] == (1 if "nfet" in device.model else 0)


def _reach(subcircuit, start, pin, state):
    """Internal nodes reached from start through transistors that the side inputs hold on,
    and whether a supply rail is reached too."""
    seen = set()
    frontier = [start]
    rail = False
    while frontier:
        current = frontier.pop()
        for device in subcircuit.devices:
            if not _conducts(device, pin, state) or current not in (device.drain, device.source):
                continue
            other = device.source if current == device.drain else device.drain
            if other in POWER_NETS + GROUND_NETS:
                rail = True
            elif other not in subcircuit.ports and other not in seen and other != start:
                seen.add(other)
                frontier.append(other)
    return seen, rail


def _held_at_rail(subcircuit, node, pin, state):
    """Whether transistors that the side inputs turn on tie a node to a supply rail."""
    return _reach(subcircuit, node, pin, state)[1]


def modelled_nodes(subcircuit, pin, state):
    """Internal nodes to model for an arc, sorted by name.

    A candidate is an internal node that no transistor held on by the side inputs ties
    to a rail, and that a channel terminal of a switching transistor or the output
    reaches through such transistors. It carries charge that a quasi-static model
    would lump into the output through a transistor that is off or only weakly on.
    Every other internal node is tied to a rail and stays quasi-static, except an
    internal stage output that the switching input drives (see driven_outputs).
    """
    # Take no output that the input drives as held, since that input's gate charge moves it
    driven = driven_outputs(subcircuit, pin)
    state = {name: level for name, level in state.items() if name not in driven}
    starts = set(subcircuit.outputs)
    for device in subcircuit.devices:
        if device.gate == pin:
            starts |= {t for t in (device.drain, device.source) if t not in subcircuit.ports}
    reached = set()
    for start in starts:
        if start not in subcircuit.ports:
            reached.add(start)
        reached |= _reach(subcircuit, start, pin, state)[0]
    gates = {device.gate for device in subcircuit.devices}
    return tuple(sorted(n for n in reached if n in driven or not _held_at_rail(subcircuit, n, pin, state)
                        and (n in gates or _joins_output(subcircuit, n, pin, state))))


def driven_outputs(subcircuit, pin):
    """Internal stage outputs whose own stage the switching input drives.

    Such an output is modelled even where a transistor held on by a side input ties it to a rail, because the
    input's gate charge moves it faster than that transistor restores it. On xnor2_1 with A low, B rising in
    10 ps into 0.5 fF lifts the NAND output a_47_47# to 2.01 V in ngspice, and the output stage's pull-down,
    which that node drives, is stronger for it.
    """
    driven = set()
    for output, gates, _ in stages(subcircuit):
        if output not in subcircuit.outputs and pin in gates:
            driven.add(output)
    return driven


def _joins_output(subcircuit, node, pin, state):
    """Whether a path of transistors that the side inputs do not hold off joins node to an output.

    A stack node that no such path joins to an output, such as one of a first stage behind a held gate, lumps its
    charge into that stage's output and never into the cell's.
    """
    outputs = set(subcircuit.outputs)
    rails = set(POWER_NETS + GROUND_NETS)
    seen = {node}
    frontier = [node]
    while frontier:
        current = frontier.pop()
        for device in subcircuit.devices:
            if current not in (device.drain, device.source):
                continue
            if device.gate != pin and device.gate in state and not _conducts(device, pin, state):
                continue
            other = device.source if current == device.drain else device.drain
            if other in outputs:
                return True
            if other not in rails and other not in subcircuit.ports and other not in seen:
                seen.add(other)
                frontier.append(other)
    return False


def arc_nodes(subcircuit, pin, state, held=None):
    """The modelled nodes of an arc and the terms of its node-local tables, or None for one node or none.

    held gives the level, 0 or 1, of each internal stage output that the arc leaves at a rail, so that the
    transistors it drives count as on or off like those of a side input. Where some group of transistors that
    share a free node would see more than three modelled voltages, no table can hold the arc with every node, and
    an arc that moves an internal stage output models that output alone, as one coupled system over
    (V_in, V_node, V_out), with the stack nodes quasi-static as every internal stack node starts (the
    architecture, Current-source model).
    """
    nodes = modelled_nodes(subcircuit, pin, {**state, **(held or {})})
    if len(nodes) <= 1:
        return nodes, None
    outputs = {output for output, _, _ in stages(subcircuit)} - set(subcircuit.outputs)
    moving = tuple(node for node in nodes if node in outputs)
    try:
        return nodes, local_terms(subcircuit, pin, nodes)
    except NetlistError:
        if not moving:
            raise
    if len(moving) > 1:
        raise NetlistError(f"{subcircuit.name}: arc {pin} moves {len(moving)} internal stage outputs "
                           f"{list(moving)}; one is modelled")
    return moving, None


@dataclass(frozen=True)
class Term:
    """One node-local table: the current and charge that a group of transistors puts on a state.

    target is a modelled node or "out", state its index among the nodes and the output, devices the
    transistors on the target that the term holds (every one when the target has a single term), and variables
    the three voltages it is tabled over, each "in", a node name or "out".
    """

    target: str
    state: int
    devices: tuple
    variables: tuple
    split: bool


def _free_cluster(subcircuit, device, target, modelled):
    """The transistors that share free nodes with device, through channels, and device itself.

    A free node is an internal node that is neither modelled nor the target. Its voltage follows every transistor
    on it, so those transistors belong to one table.
    """
    ports = set(subcircuit.ports)
    cluster = {device.name: device}
    frontier = [device]
    while frontier:
        current = frontier.pop()
        for net in (current.drain, current.source):
            if net == target or net in ports or net in modelled:
                continue
            for other in subcircuit.devices:
                if other.name not in cluster and net in (other.drain, other.source):
                    cluster[other.name] = other
                    frontier.append(other)
    return cluster


def local_terms(subcircuit, pin, nodes):
    """The node-local tables of an arc: for each state (the nodes, then the output) one or more terms.

    A state's current and charge are sums over the transistors on it, and each transistor's share depends only
    on its own terminals and on the free nodes it shares with others. The transistors on a state therefore split
    into clusters joined by free nodes, each over the modelled voltages on its terminals. Clusters are merged in
    netlist order while the merged term sees three voltages at most, so a state that sees four or more is split
    into several terms. A cluster that alone sees four or more is refused.
    """
    output = subcircuit.outputs[0]
    names = {pin: "in", output: "out"}
    names.update({n: n for n in nodes})
    order = ["in"] + list(nodes) + ["out"]
    modelled = set(nodes)
    terms = []
    for number, target in enumerate(list(nodes) + [output]):
        label = names[target]
        touching = [d for d in subcircuit.devices if target in (d.drain, d.source, d.gate)]
        clusters = []
        placed = set()
        for device in touching:
            if device.name in placed:
                continue
            cluster = _free_cluster(subcircuit, device, target, modelled)
            members = tuple(d.name for d in touching if d.name in cluster)
            placed.update(members)
            seen = {label}
            for member in cluster.values():
                seen |= {names[t] for t in (member.gate, member.drain, member.source) if t in names}
            if len(seen) > 3:
                raise NetlistError(f"{subcircuit.name}: the current at {target} depends on {len(seen)} modelled "
                                   f"voltages through {', '.join(sorted(cluster))}: {[v for v in order if v in seen]}")
            clusters.append((members, seen))

        # Merge the clusters in netlist order while three voltages hold them
        groups = []
        for members, seen in clusters:
            for group in groups:
                if len(group[1] | seen) <= 3:
                    group[0].extend(members)
                    group[1].update(seen)
                    break
            else:
                groups.append([list(members), set(seen)])

        for members, seen in groups:
            variables = [v for v in order if v in seen]
            # Pad to three axes; the table is then constant along the added one.
            for name in order:
                if len(variables) < 3 and name not in variables:
                    variables = [v for v in order if v in set(variables) | {name}]
            terms.append(Term(label, number, tuple(members), tuple(variables), len(groups) > 1))
    return terms
