"""Transistor-level truth of a stage"""

import functools
import hashlib
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from onpole import cells, kit, ngspice, stage, waveform
from onpole.wire import metrics, moments, spef
from onpole.wire import truth as wire_truth

TEMPLATE = "stage"
MAX_STEP = 1e-12
RECEIVER_LOAD = 5e-15
INPUT = "driver input"

# The run ends RUN_TIME_CONSTANTS stage time constants after the input waveform's last point. A run whose driving
# point or a receiver input has not come within SETTLE_SHARE of the supply of its final rail by then runs again with
# twice that time, at most EXTENSION_LIMIT times. No run may ask for more than STEP_LIMIT maximum steps.
RUN_TIME_CONSTANTS = 4
SETTLE_SHARE = 0.1
EXTENSION_LIMIT = 2
STEP_LIMIT = 200_000

# The stage time constant is an estimate: the net's slowest time constant bound (onpole.wire.truth.slowest_bound)
# plus the driver's resistance times all the capacitance, coupling capacitors counted twice and the receivers' gate
# capacitance included. For a resistor driver and gate capacitance at the driving point it would be the bound of the
# whole stage. The resistance is that of the driver's conducting transistors from the output to the final rail, each
# at an effective square resistance. The estimate only sets the run length, which the settling check guards.
# Square resistances: inv_1 at tt_025C_1v80, under a 62.5 ps rail-to-rail ramp into 50 fF and a second inv_1, gave
# 50 % delays of 186 ps falling (nfet, W/L 4.33) and 412 ps rising (pfet, W/L 6.67), taken as ln 2 times R times
# 50 fF. Gate capacitance per square micron: onpole's charge over swing of a21oi_1 pin A1 at tt_025C_1v80 (2.03 fF)
# over that pin's gate area (0.2475 um2).
SQUARE_RESISTANCE = {"nfet": 23e3, "pfet": 79e3}
GATE_CAPACITANCE = 8.2e-15

CACHE = Path("truth") / "stage"
LOADS = ("net", "reduced", "lumped")

# The reduced load's transfer states are nodes of TRANSFER_FARADS each, so that their conductances come out near
# 10 mS for poles near 1e10 /s, where ngspice's default tolerances are at home.
TRANSFER_FARADS = 1e-12
MEASURED_KEYS = {"delay_s", "slew_s", "bumps", "crossings", "failure"}


class StageTruthError(Exception):
    """A stage that the truth cannot build or run, a raw file that cannot be read, or a garbled cache file."""


@dataclass
class Case:
    """One stage: the driver arc, its input waveform, the SPEF net and each load's cell.

    The waveform's rises (or else its first and last values) gives the input edge, and the input instant is
    waveform.input_instant of it. state holds the driver's side inputs as 0 or 1, or is None for the first state
    that passes the edge. receivers maps each load of the net, as the SPEF names it, to its cell. receiver_states
    gives a load's side inputs; a load left out gets the first state in which its pin's edge reaches an output.

    The error budget swaps one part at a time. pin_caps, when given, replaces each receiver by a capacitor of that
    many farads at its load. load is "net" for the SPEF's RC network, "reduced" for the reduced model of the net
    with the pin capacitors folded in (S2P or PRIMA as model says, realised as branches at the driving point and one
    transfer circuit a load), or "lumped" for the net's whole capacitance and the pin capacitors as one capacitor at
    the driving point, where every load then reads the driving point. The last two need pin_caps.
    """

    cell: str
    pin: str
    state: dict | None
    corner: str
    waveform: waveform.Waveform
    net: spef.Net
    receivers: dict
    receiver_states: dict = field(default_factory=dict)
    pin_caps: dict | None = None
    load: str = "net"
    model: str | None = None


def receivers_of(net):
    """Each load of a net with its cell as *CONN gives it after *D, None for a port."""
    return {connection.name: connection.cell for connection in net.loads()}


# Cells

def subcircuit(cell):
    """The cell's subcircuit in the kit netlist, with each transistor's W and L in microns."""
    return _read_subcircuit(kit.netlist_path(), cell)


@functools.lru_cache(maxsize=64)
def _read_subcircuit(path, cell):
    try:
        circuit = cells.read_subcircuit(path, cell)
    except cells.NetlistError as error:
        raise StageTruthError(f"cell {cell}: {error}") from None
    return circuit, _sizes(circuit)


def _sizes(circuit):
    """W and L of each transistor in microns, from its line in the netlist, which runs at .option scale=1e-6."""
    sizes = {}
    inside = False
    for line in cells._logical_lines(circuit.path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == circuit.name
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            try:
                sizes[words[0]] = (_spice_number(values["w"]), _spice_number(values["l"]))
            except (KeyError, ValueError):
                raise StageTruthError(f"{circuit.path}: {circuit.name} transistor {words[0]} has no W and L: "
                                      f"{line}") from None
    return sizes


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)


# Cell logic

@functools.lru_cache(maxsize=64)
def logic(circuit):
    """Each output's truth table, keyed by the input bits in the order of circuit.inputs.

    Each channel-connected stage is evaluated at switch level once its gates are known: its output is high when
    conducting transistors join it to a power rail and low when they join it to a ground rail. A node that joins
    both or neither, and stages that wait on each other, are refused, so only static CMOS cells pass.
    """
    inputs = circuit.inputs
    try:
        stages = cells.stages(circuit)
    except cells.NetlistError as error:
        raise StageTruthError(f"cell {circuit.name}: {error}; only static CMOS cells are evaluated") from None
    tables = {output: {} for output in circuit.outputs}
    for vector in cells.vectors(inputs):
        values = _levels(circuit, stages, vector)
        for output in circuit.outputs:
            tables[output][tuple(vector[pin] for pin in inputs)] = values[output]
    return inputs, tables


def _levels(circuit, stages, vector):
    """The level of every input and stage output in one input state."""
    values = dict(vector)
    pending = list(stages)
    while pending:
        ready = [stage for stage in pending if all(gate in values for gate in stage[1])]
        if not ready:
            raise StageTruthError(f"cell {circuit.name}: the stages driving {', '.join(s[0] for s in pending)} wait "
                                  f"on each other; only cells without feedback are evaluated")
        for output, _, _ in ready:
            rails = _reached_rails(circuit, output, values)
            if len(rails) != 1:
                state = " ".join(f"{pin}={bit}" for pin, bit in vector.items())
                how = "joins both rails" if rails else "floats"
                raise StageTruthError(f"cell {circuit.name}: node {output} {how} with {state}; only static CMOS "
                                      f"cells are evaluated")
            values[output] = rails.pop()
        pending = [stage for stage in pending if stage not in ready]
    return values


def _conducting(circuit, values):
    return [device for device in circuit.devices
            if device.gate in values and values[device.gate] == (1 if "nfet" in device.model else 0)]


def _reached_rails(circuit, start, values):
    """Levels of the rails that conducting transistors join to start."""
    on = _conducting(circuit, values)
    reached = {start}
    frontier = [start]
    rails = set()
    while frontier:
        node = frontier.pop()
        for device in on:
            if node not in (device.drain, device.source):
                continue
            other = device.source if node == device.drain else device.drain
            if other in cells.POWER_NETS:
                rails.add(1)
            elif other in cells.GROUND_NETS:
                rails.add(0)
            elif other not in reached:
                reached.add(other)
                frontier.append(other)
    return rails


def passing_state(cell, pin):
    """The first side state, in binary counting order, in which an edge at pin switches an output."""
    circuit, _ = subcircuit(cell)
    if pin not in circuit.inputs:
        raise StageTruthError(f"cell {cell}: no input pin {pin}; its inputs are {', '.join(circuit.inputs)}")
    inputs, tables = logic(circuit)
    for output in circuit.outputs:
        for arc_pin, state, _ in cells.arcs_from_truth(inputs, tables[output]):
            if arc_pin == pin:
                return state
    raise StageTruthError(f"cell {cell}: no side state lets an edge at {pin} reach an output")


def _check_state(circuit, pin, state, who):
    if pin not in circuit.inputs:
        raise StageTruthError(f"{who}: cell {circuit.name} has no input pin {pin}; its inputs are "
                              f"{', '.join(circuit.inputs)}")
    expected = set(circuit.inputs) - {pin}
    if not isinstance(state, dict) or set(state) != expected or any(v not in (0, 1) for v in state.values()):
        raise StageTruthError(f"{who}: side state {state} must set exactly the side inputs {sorted(expected)} of "
                              f"{circuit.name} pin {pin}, each to 0 or 1")


def _final_level(circuit, pin, state, rises, output, who):
    """The output's level after the input edge; a side state that holds the output is an error."""
    inputs, tables = logic(circuit)
    before, after = (tables[output][tuple(state[p] if p != pin else bit for p in inputs)]
                     for bit in (int(not rises), int(rises)))
    if before == after:
        edge = "rising" if rises else "falling"
        raise StageTruthError(f"{who}: a {edge} edge at {pin} with {_state_text(state)} leaves {output} at {after}")
    return after


def _state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in sorted(state.items())) or "no side inputs"


def _pin_of(name, circuit, who):
    """The pin of a connection name such as u1:A, which must be a port of the cell."""
    pin = re.split(r"[:/.|]", name)[-1]
    if pin not in circuit.ports:
        raise StageTruthError(f"{who}: pin {pin} of {name} is not a pin of cell {circuit.name}")
    return pin


# Stage plan

@dataclass
class _Receiver:
    load: str
    cell: str
    circuit: cells.Subcircuit
    pin: str
    state: dict
    gate_area: float


@dataclass
class _Plan:
    text: str
    nodes: dict
    vdd: float
    thresholds: kit.Thresholds
    instant: float
    rises: bool
    output_rises: bool
    stop: float
    network: moments.Network
    saved: dict
    inputs: dict


def _waveform(case):
    """The input waveform's points and the direction of its main edge."""
    wave = case.waveform
    if not isinstance(wave, waveform.Waveform):
        raise StageTruthError(f"net {case.net.name}: the input waveform must be an onpole.waveform.Waveform, "
                              f"is a {type(wave).__name__}")
    if wave.times[0] < 0:
        raise StageTruthError(f"net {case.net.name}: the input waveform starts at {wave.times[0]!r} s, before 0 s")
    rises = wave.rises
    if rises is None:
        if wave.volts[-1] == wave.volts[0]:
            raise StageTruthError(f"net {case.net.name}: the input waveform ends where it starts and states no "
                                  f"edge")
        rises = bool(wave.volts[-1] > wave.volts[0])
    return wave.times, wave.volts, bool(rises)


def _driver(case, rises):
    """The driver's subcircuit, side state and output pin, and whether the output rises."""
    driver = case.net.driver()
    who = f"net {case.net.name}: driver {driver.name}"
    if driver.cell is not None and driver.cell != case.cell:
        raise StageTruthError(f"{who} is a {driver.cell}, not a {case.cell}")
    circuit, _ = subcircuit(case.cell)
    state = passing_state(case.cell, case.pin) if case.state is None else dict(case.state)
    _check_state(circuit, case.pin, state, who)
    output = _pin_of(driver.name, circuit, who)
    if output not in circuit.outputs:
        raise StageTruthError(f"{who}: pin {output} is not an output of cell {case.cell}")
    return circuit, state, output, bool(_final_level(circuit, case.pin, state, rises, output, who))


def _receivers(case, loads):
    """Each load's cell, input pin and side state, in the net's load order."""
    name = case.net.name
    if set(case.receivers) != set(loads):
        missing = sorted(set(loads) - set(case.receivers))
        extra = sorted(set(case.receivers) - set(loads))
        raise StageTruthError(f"net {name}: receivers must name each load of the net; missing {missing}, "
                              f"not loads {extra}")
    unknown = sorted(set(case.receiver_states) - set(loads))
    if unknown:
        raise StageTruthError(f"net {name}: side states given for {unknown}, which are not loads of the net")
    receivers = []
    for load in loads:
        cell = case.receivers[load]
        who = f"net {name}: load {load}"
        if not cell:
            raise StageTruthError(f"{who} has no cell (a port, or *CONN without *D)")
        try:
            circuit, sizes = subcircuit(cell)
        except StageTruthError as error:
            raise StageTruthError(f"{who}: {error}") from None
        pin = _pin_of(load, circuit, who)
        if pin not in circuit.inputs:
            raise StageTruthError(f"{who}: pin {pin} is not an input of cell {cell}")
        state = case.receiver_states.get(load)
        state = passing_state(cell, pin) if state is None else dict(state)
        _check_state(circuit, pin, state, who)
        if not _passes(circuit, pin, state):
            raise StageTruthError(f"{who}: with {_state_text(state)} an edge at {pin} reaches no output of {cell}")
        area = sum(sizes[device.name][0] * sizes[device.name][1] for device in circuit.devices if device.gate == pin)
        receivers.append(_Receiver(load, cell, circuit, pin, state, area))
    return receivers


def _passes(circuit, pin, state):
    """Whether an edge at pin switches an output with the side inputs at state."""
    inputs, tables = logic(circuit)
    return any(
        tables[output][tuple(state[p] if p != pin else 0 for p in inputs)] !=
        tables[output][tuple(state[p] if p != pin else 1 for p in inputs)]
        for output in circuit.outputs)


def _instance(name, circuit, connect):
    """An instance line with supplies on the rails and every other port on connect(port)."""
    words = [name]
    for port in circuit.ports:
        if port in cells.POWER_NETS:
            words.append("vpwr")
        elif port in cells.GROUND_NETS:
            words.append("0")
        else:
            words.append(connect(port))
    return " ".join(words + [circuit.name])


def _rail(value):
    return "vpwr" if value else "0"


def _elements(network, spice, name):
    """The net's resistors and capacitors, coupling capacitors to other nets already grounded by the network."""
    lines = []
    for node, (up, ohms) in enumerate(zip(network.parent, network.resistance)):
        if up >= 0:
            lines.append(f"R{node} {spice[network.nodes[up]]} {spice[network.nodes[node]]} {float(ohms)!r}")
        elif node != network.driving:
            raise StageTruthError(f"net {name}: node {network.nodes[node]} is not reached from the driver")
    for node, farads in enumerate(network.ground_cap):
        if farads > 0:
            lines.append(f"C{node} {spice[network.nodes[node]]} 0 {float(farads)!r}")
    for number, (first, second, farads) in enumerate(network.couplings):
        if farads > 0:
            lines.append(f"Ccouple{number} {spice[network.nodes[first]]} {spice[network.nodes[second]]} "
                         f"{float(farads)!r}")
    return lines


def _stop(case, network, receivers, circuit, state, output, rises, extension):
    """End of the run: the waveform's last point, then RUN_TIME_CONSTANTS stage time constants, doubled for each
    extension."""
    capacitance = float(np.sum(network.ground_cap)) + 2 * sum(farads for _, _, farads in network.couplings)
    capacitance += GATE_CAPACITANCE * sum(receiver.gate_area for receiver in receivers)
    capacitance += sum((case.pin_caps or {}).values())
    values = _levels(circuit, cells.stages(circuit), {**state, case.pin: int(rises)})
    resistance = _drive_resistance(circuit, subcircuit(case.cell)[1], values, output)
    time_constant = wire_truth.slowest_bound(network) + resistance * capacitance
    stop = float(case.waveform.times[-1] + RUN_TIME_CONSTANTS * time_constant * 2 ** extension)
    if stop / MAX_STEP > STEP_LIMIT:
        raise StageTruthError(f"net {case.net.name}: a run of {stop:.6g} s asks for {stop / MAX_STEP:.0f} steps of "
                              f"{MAX_STEP:g} s, above the limit of {STEP_LIMIT}")
    return stop


def _plan(case, extension=0):
    """Everything one run needs: the deck, the node map and the measurement's references."""
    corner = kit.corner(case.corner)
    header = kit.read_liberty_header(kit.liberty_path(corner.name))
    kit.check_corner(header, corner)
    vdd = corner.voltage
    times, volts, rises = _waveform(case)
    try:
        instant = waveform.input_instant(case.waveform, vdd, header.thresholds, rises)
    except waveform.WaveformError as error:
        raise StageTruthError(f"net {case.net.name}: input waveform: {error}") from None
    circuit, state, output, output_rises = _driver(case, rises)
    network = moments.network(case.net)
    if case.load not in LOADS:
        raise StageTruthError(f"net {case.net.name}: no load kind {case.load!r}; the kinds are {', '.join(LOADS)}")
    if case.pin_caps is None:
        if case.load != "net":
            raise StageTruthError(f"net {case.net.name}: a {case.load} load needs the receivers' pin capacitances")
        receivers = _receivers(case, list(network.loads))
    else:
        _check_pin_caps(case, list(network.loads))
        receivers = []

    # Name the nodes
    spice = {node: f"n{number}" for number, node in enumerate(network.nodes)}
    nodes = {INPUT: "input", **spice}
    driving = spice[network.nodes[network.driving]]

    # Write the driver
    def driver_node(port):
        if port == case.pin:
            return "input"
        if port == output:
            return driving
        return _rail(state[port]) if port in state else f"driver_{port.lower()}"

    driver = [f"* Xdriver: {_state_text(state)}", _instance("Xdriver", circuit, driver_node)]
    driver += [f"Cdriver_{port.lower()} driver_{port.lower()} 0 {RECEIVER_LOAD!r}"
               for port in circuit.outputs if port != output]

    # Write each receiver with its outputs into RECEIVER_LOAD
    lines = []
    for number, receiver in enumerate(receivers):
        node = spice[receiver.load]

        def receiver_node(port, receiver=receiver, node=node, number=number):
            if port == receiver.pin:
                return node
            return _rail(receiver.state[port]) if port in receiver.state else f"r{number}_{port.lower()}"

        lines.append(f"* Xr{number}: {receiver.load}, {_state_text(receiver.state)}")
        lines.append(_instance(f"Xr{number}", receiver.circuit, receiver_node))
        lines += [f"Cr{number}_{port.lower()} r{number}_{port.lower()} 0 {RECEIVER_LOAD!r}"
                  for port in receiver.circuit.outputs]

    # Write the load, and the pin capacitors in the receivers' place
    if case.load == "net":
        elements = _elements(network, spice, case.net.name)
        at = {load: spice[load] for load in network.loads}
        lines += [f"Cpin{number} {at[load]} 0 {float(farads)!r}"
                  for number, (load, farads) in enumerate(sorted((case.pin_caps or {}).items()))]
    else:
        elements, at = _reduced_elements(case, network, driving)

    # Save the driver input, the driving point and each receiver input
    saved = {INPUT: "input", network.nodes[network.driving]: driving}
    saved.update({load: at[load] for load in network.loads})
    labels = {"input": "driver input", driving: "driving point"}
    for load in network.loads:
        node = at[load]
        labels[node] = f"{labels[node]}, {load}" if node in labels else load

    stop = _stop(case, network, receivers, circuit, state, output, rises, extension)
    text = ngspice.render(
        TEMPLATE, cell=case.cell, pin=case.pin, state=_state_text(state), net=case.net.name,
        edge="rising" if rises else "falling", corner=corner.name, models="\n".join(kit.model_lines(corner.process)),
        netlist=str(circuit.path), temperature=f"{corner.temperature:g}", vdd=f"{vdd:.6g}", in_node="input",
        pwl="\n".join(f"+ {t!r} {v!r}" for t, v in zip(times.tolist(), volts.tolist())),
        driver="\n".join(driver), elements="\n".join(elements),
        receivers="\n".join(lines) or "* none",
        saved="\n".join(f"* {node}: {label}" for node, label in labels.items()),
        max_step=repr(MAX_STEP), stop=repr(stop), raw=f"{TEMPLATE}.raw",
        vectors=" ".join(f"v({node})" for node in dict.fromkeys(saved.values())),
    )
    inputs = {
        "net": case.net.name, "cell": case.cell, "pin": case.pin, "state": state, "corner": corner.name,
        "times": times.tolist(), "volts": volts.tolist(), "instant": instant,
        "receivers": {r.load: {"cell": r.cell, "pin": r.pin, "state": r.state} for r in receivers},
        "pin_caps": case.pin_caps, "load": case.load, "model": case.model,
    }
    return _Plan(text=text, nodes=nodes, vdd=vdd, thresholds=header.thresholds, instant=instant, rises=rises,
                 output_rises=output_rises, stop=stop, network=network, saved=saved, inputs=inputs)


def _check_pin_caps(case, loads):
    name = case.net.name
    if not isinstance(case.pin_caps, dict) or set(case.pin_caps) != set(loads):
        given = sorted(case.pin_caps) if isinstance(case.pin_caps, dict) else case.pin_caps
        raise StageTruthError(f"net {name}: pin capacitances must name each load of the net {sorted(loads)}, "
                              f"not {given}")
    for load, farads in case.pin_caps.items():
        if not (isinstance(farads, (int, float)) and math.isfinite(farads) and farads > 0):
            raise StageTruthError(f"net {name}: load {load}: pin capacitance {farads!r} is not a positive number")


def _reduced_elements(case, network, driving):
    """The reduced or lumped load's lines and the node that carries each load's voltage.

    A reduced load is the model's near capacitor and series-RC branches at the driving point, unmerged. Each load's
    transfer H(s) = direct + sum k_i/(s - p_i) is a behavioural source over one state a pole, where
    C dx/dt = C k_i v(dp) + C p_i x, so that x_i is that pole's part of the load's voltage.
    """
    name = case.net.name
    reduced = metrics.reduce(case.net, case.pin_caps)
    if case.load == "lumped":
        total = float(reduced.traced.y[1])
        return [f"Clumped {driving} 0 {total!r}"], {load: driving for load in network.loads}
    if reduced.point.failure:
        raise StageTruthError(f"net {name}: the S2P fit failed: {reduced.point.failure}")
    if case.model not in ("s2p", "prima"):
        raise StageTruthError(f"net {name}: a reduced load needs the model s2p or prima, not {case.model!r}")
    try:
        load = stage.load_model(reduced, case.model, 0.0)
    except stage.StageError as error:
        raise StageTruthError(f"net {name}: {case.model} load: {error}") from None
    if any(not (math.isfinite(pole) and pole < 0) for pole in load.poles):
        raise StageTruthError(f"net {name}: the {case.model} model has a pole that is not negative and real: "
                              f"{list(load.poles)}")

    # Write the driving-point load
    lines = [f"* {case.model} load of order {len(load.poles)}, driving point {driving}",
             f"Cnear {driving} 0 {load.near!r}"]
    for number, (ohms, farads) in enumerate(load.branches):
        lines.append(f"Rbranch{number} {driving} b{number} {ohms!r}")
        lines.append(f"Cbranch{number} b{number} 0 {farads!r}")

    # Write one transfer circuit a load
    at = {}
    for row, load_name in enumerate(network.loads):
        direct, residues = load.transfers[load_name]
        terms = [f"({direct!r})*v({driving})"]
        lines.append(f"* {load_name}: direct {direct:.6g}, residues {', '.join(f'{k:.6g}' for k in residues)}")
        for column, (residue, pole) in enumerate(zip(residues, load.poles)):
            state = f"t{row}_{column}"
            lines.append(f"Gt{row}_{column} 0 {state} {driving} 0 {residue * TRANSFER_FARADS!r}")
            lines.append(f"Ct{row}_{column} {state} 0 {TRANSFER_FARADS!r}")
            lines.append(f"Rt{row}_{column} {state} 0 {1.0 / (-pole * TRANSFER_FARADS)!r}")
            terms.append(f"v({state})")
        lines.append(f"Bload{row} l{row} 0 V = {' + '.join(terms)}")
        at[load_name] = f"l{row}"
    return lines, at


def _drive_resistance(circuit, sizes, values, output):
    """Resistance from output to the rails through the conducting transistors, each at its square resistance."""
    rails = set(cells.POWER_NETS + cells.GROUND_NETS)
    on = [device for device in _conducting(circuit, values) if device.drain != device.source]

    # Keep the transistors that conduct to the output
    names = {output}
    grown = True
    while grown:
        reached = {n for d in on if {d.drain, d.source} & names for n in (d.drain, d.source)} - rails
        grown = not reached <= names
        names |= reached
    on = [device for device in on if {device.drain, device.source} & names]
    index = {node: number for number, node in enumerate(sorted(names))}

    # Solve for the output voltage under 1 A
    laplacian = np.zeros((len(index), len(index)))
    for device in on:
        width, length = sizes[device.name]
        conductance = width / length / SQUARE_RESISTANCE["nfet" if "nfet" in device.model else "pfet"]
        ends = [index.get(device.drain), index.get(device.source)]
        for end in ends:
            if end is not None:
                laplacian[end, end] += conductance
        if None not in ends:
            laplacian[ends[0], ends[1]] -= conductance
            laplacian[ends[1], ends[0]] -= conductance
    current = np.zeros(len(index))
    current[index[output]] = 1.0
    try:
        return float(np.linalg.solve(laplacian, current)[index[output]])
    except np.linalg.LinAlgError:
        raise StageTruthError(f"cell {circuit.name}: output {output} has no conducting path to a rail") from None


def stage_deck(case):
    """The stage's deck and its node map: SPICE node by network node name, and the driver input under INPUT."""
    plan = _plan(case)
    return plan.text, plan.nodes


# Run and measure

def _measure(times, volts, instant, vdd, thresholds, rises):
    """One waveform measured by onpole's own rules (the architecture, Stage calculation), as a JSON-ready dict."""
    result = waveform.measure(times, volts, instant, vdd, thresholds, rises)
    return {
        "delay_s": _finite(result.delay),
        "slew_s": _finite(result.slew),
        "bumps": [[float(time), float(peak)] for time, peak in result.bumps],
        "crossings": [float(time) for time in result.crossings],
        "failure": None if result.failure is None else str(result.failure),
    }


def _finite(value):
    return float(value) if value is not None and math.isfinite(value) else None


def _waves(plan, run):
    """Time and each saved node's voltage from the run's raw file."""
    plot = run.plots[0]
    time = plot["time"].real
    if len(time) < 3 or np.any(np.diff(time) <= 0) or not math.isclose(time[-1], plan.stop, rel_tol=1e-9):
        raise StageTruthError(f"net {plan.inputs['net']}: {run.raw}: time does not rise over {len(time)} points to "
                              f"the stop time {plan.stop!r} s")
    waves = {}
    for name, node in plan.saved.items():
        volts = plot[f"v({node})"].real
        if len(volts) != len(time) or not np.all(np.isfinite(volts)):
            raise StageTruthError(f"net {plan.inputs['net']}: {run.raw}: node {name} has a value that is not finite")
        waves[name] = volts
    return time, waves


def _simulate(case, folder=None):
    """Run the stage until every saved net node has settled, and measure it.

    Returns the results, the plan and run of the last try, and the number of extensions it took.
    """
    for extension in range(EXTENSION_LIMIT + 1):
        plan = _plan(case, extension)
        run = ngspice.run(plan.text, TEMPLATE, folder)
        time, waves = _waves(plan, run)
        final = plan.vdd if plan.output_rises else 0.0
        unsettled = [name for name, volts in waves.items()
                     if name != INPUT and abs(volts[-1] - final) > SETTLE_SHARE * plan.vdd]
        if not unsettled:
            break
    else:
        last = waves[unsettled[0]][-1]
        raise StageTruthError(f"net {case.net.name}: {unsettled[0]} ends a {plan.stop:.6g} s run at {last:.6g} V, "
                              f"more than {SETTLE_SHARE:g} of the supply from its final level of {final:g} V, after "
                              f"{EXTENSION_LIMIT} extensions of the run")

    # Measure the driving point and each receiver input
    driving = plan.network.nodes[plan.network.driving]
    arguments = (plan.instant, plan.vdd, plan.thresholds, plan.output_rises)
    results = {
        "driving_point": _measure(time, waves[driving], *arguments),
        "receivers": {load: _measure(time, waves[load], *arguments) for load in plan.network.loads},
    }
    return results, plan, run, extension


# Cache

def key(case):
    """The sha256 of everything a stage truth depends on.

    That is the driver arc and corner, the input waveform, the net's elements, the receivers with their pins and
    side states, the deck template, the rendered deck (which carries the step, the run length and the model files),
    and the source of this module and of the measurement, so that a change to either also misses the cache.
    """
    plan = _plan(case)
    network = plan.network
    inputs = {
        **plan.inputs,
        **wire_truth.elements(network),
        "template": ngspice.template(TEMPLATE).template,
        "deck": plan.text,
        "source": Path(__file__).read_text(),
        "measurement": Path(waveform.__file__).read_text(),
    }
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


def _good_measured(value):
    if not isinstance(value, dict) or value.keys() != MEASURED_KEYS:
        return False
    numbers = all(value[k] is None or (isinstance(value[k], float) and math.isfinite(value[k]))
                  for k in ("delay_s", "slew_s"))
    bumps = isinstance(value["bumps"], list) and all(
        isinstance(bump, list) and len(bump) == 2 and all(isinstance(v, float) for v in bump)
        for bump in value["bumps"])
    crossings = isinstance(value["crossings"], list) and all(isinstance(v, float) for v in value["crossings"])
    failure = value["failure"] is None or isinstance(value["failure"], str)
    return numbers and bumps and crossings and failure


def _read_cache(path, digest, loads):
    try:
        stored = json.loads(path.read_text())
        results = stored["results"]
        good = (stored["key"] == digest and isinstance(results, dict) and
                results.keys() == {"driving_point", "receivers"} and _good_measured(results["driving_point"]) and
                isinstance(results["receivers"], dict) and results["receivers"].keys() == set(loads) and
                all(_good_measured(value) for value in results["receivers"].values()))
    except (OSError, ValueError, KeyError, TypeError):
        good = False
    if not good:
        raise StageTruthError(f"{path}: stage truth cache file is garbled or does not match its name; delete it to "
                              f"run again")
    return results


def stage_truth(case, build="build"):
    """The measured driving point and receiver inputs of a stage, cached as one JSON file under BUILD/truth/stage.

    Returns {"driving_point": measured, "receivers": {load: measured}}, each measured holding delay_s and slew_s
    (None when the waveform missed its main edge), bumps as [time, peak] pairs, crossings and failure. The file is
    named by key(case); a second call with the same case reads it and runs no ngspice.
    """
    digest = key(case)
    folder = Path(build) / CACHE
    path = folder / f"{digest}.json"
    if path.exists():
        return _read_cache(path, digest, [connection.name for connection in case.net.loads()])

    results, plan, run, extension = _simulate(case)
    stored = {
        "key": digest,
        **plan.inputs,
        "edge": "rise" if plan.rises else "fall",
        "output_edge": "rise" if plan.output_rises else "fall",
        "max_step_s": MAX_STEP,
        "stop_s": plan.stop,
        "extensions": extension,
        "ngspice": ngspice.version(run.log),
        "results": results,
    }
    del stored["times"], stored["volts"]
    stored["waveform_points"] = len(plan.inputs["times"])

    ngspice.write_json(path, stored)
    return results


def stage_truths(cases, pool, build="build"):
    """stage_truth of every case on a concurrent.futures executor such as onpole.ngspice.executor, in order.

    The first case in order that fails raises StageTruthError naming it, with the case's own error as its cause.
    """
    cases = list(cases)
    build = str(Path(build).resolve())
    futures = [pool.submit(stage_truth, case, build) for case in cases]

    def describe(number):
        return f"stage truth {number} (net {cases[number].net.name}, {cases[number].cell} pin {cases[number].pin})"

    return ngspice.in_order(futures, describe, StageTruthError)
