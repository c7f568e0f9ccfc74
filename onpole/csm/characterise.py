"""CSM characterisation by ngspice sweeps"""

import hashlib
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onpole import cells, kit, ngspice

CURRENT_POINTS = 61
CAPACITANCE_POINTS = 29
NODE_CURRENT_POINTS = 45
# Every node capacitance point lies on the node current grid, which playback's merged table needs
NODE_CAPACITANCE_POINTS = 23
# The tables reach RAIL_MARGIN beyond each rail. The architecture's 0.5 V is too little, since xnor2_1's output
# overshoots to 2.32 V through the Miller capacitance when B rises in 17 ps with A low into 0.5 fF, and its model
# passes 2.35 V there. The node tables then need 45 points an axis rather than 41, because the junctions beyond
# the rail conduct: with 41 points the 181-point slice test missed its bound of 0.05 % (0.056 %).
RAIL_MARGIN = 0.6
AC_FREQUENCY = 1e6

# Leakage is measured at this gmin: at ngspice's default of 1e-12 S the conductance
# that ngspice puts across every junction carries more current than the devices leak.
LEAKAGE_GMIN = 1e-15

# Pin charge testbench: 20-80 % input slew, output load, settle time
PIN_SLEW = 100e-12
PIN_LOAD = 5e-15
PIN_STOP = 6e-9
PIN_STEP = 1e-12


class CharacterisationError(Exception):
    """A sweep gave a result that cannot be used."""


@dataclass(frozen=True)
class Setup:
    cell: str
    corner: kit.Corner
    header: kit.LibertyHeader
    subcircuit: cells.Subcircuit
    models: tuple

    @property
    def vdd(self):
        return self.corner.voltage

    @property
    def output(self):
        outputs = self.subcircuit.outputs
        if len(outputs) != 1:
            raise CharacterisationError(f"{self.cell}: {len(outputs)} outputs; one is modelled")
        return outputs[0]


def setup(cell, corner_name):
    corner = kit.corner(corner_name)
    header = kit.read_liberty_header(kit.liberty_path(corner_name))
    kit.check_corner(header, corner)
    subcircuit = cells.read_subcircuit(kit.netlist_path(), cell)
    cells.stages(subcircuit)
    return Setup(cell, corner, header, subcircuit, tuple(kit.model_lines(corner.process)))


def voltage_axis(vdd, points):
    return np.linspace(-RAIL_MARGIN, vdd + RAIL_MARGIN, points)


# Deck pieces

def node(pin):
    return pin.lower()


def _frame(setup, **values):
    supplies = []
    for pin in setup.subcircuit.ports:
        if pin in cells.GROUND_NETS:
            supplies.append(f"V{node(pin)} {node(pin)} 0 dc 0")
        elif pin in cells.POWER_NETS:
            supplies.append(f"V{node(pin)} {node(pin)} 0 dc {setup.vdd:.6g}")
    instance = "Xdut " + " ".join(node(p) for p in setup.subcircuit.ports) + f" {setup.cell}"
    frame = dict(
        cell=setup.cell,
        corner=setup.corner.name,
        models="\n".join(setup.models),
        netlist=str(setup.subcircuit.path),
        temperature=f"{setup.corner.temperature:g}",
        supplies="\n".join(supplies),
        instance=instance,
        output=setup.output,
        out_node=node(setup.output),
    )
    frame.update(values)
    return frame


def _side_sources(setup, state):
    return "\n".join(
        f"V{node(pin)} {node(pin)} 0 dc {setup.vdd * value:.6g}" for pin, value in sorted(state.items())
    )


def _state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in sorted(state.items())) or "no side inputs"


def _record(name, deck_text, started):
    return {
        "deck": name,
        "sha1": hashlib.sha1(deck_text.encode()).hexdigest()[:12],
        "seconds": round(time.perf_counter() - started, 3),
    }


def _run_name(setup, kind, *parts):
    words = [setup.cell.replace("sky130_fd_sc_hd__", ""), kind] + [str(p) for p in parts]
    return "_".join(words)


# DC operating points

def dc_states(setup):
    """Output and internal node voltages in every input state, at ngspice's default gmin.

    The default gmin is kept here because the transient runs that the model is judged
    against start from operating points at that gmin.
    """
    internal = internal_nodes(setup)
    vectors = [f"v({node(setup.output)})"] + [f"v(xdut.{n})" for n in internal]
    points, deck, record = _operating_points(setup, "states", vectors)
    truth = {}
    voltages = {}
    for bits, state, plot in points:
        level = float(plot[f"v({node(setup.output)})"][0].real)
        voltages[bits] = {n: float(plot[f"v(xdut.{n})"][0].real) for n in internal}
        voltages[bits][setup.output] = level
        if level > 0.9 * setup.vdd:
            truth[bits] = 1
        elif level < 0.1 * setup.vdd:
            truth[bits] = 0
        else:
            raise CharacterisationError(
                f"{deck}: output {setup.output} settles at {level:.3f} V in state {_state_text(state)}"
            )
    return truth, voltages, record


def leakage(setup):
    """Power drawn from the supplies in every input state, at gmin LEAKAGE_GMIN."""
    supplies = [p for p in setup.subcircuit.ports if p in cells.POWER_NETS]
    vectors = [f"i(V{node(p)})" for p in supplies]
    points, deck, record = _operating_points(setup, "leakage", vectors, gmin=f"{LEAKAGE_GMIN:g}")
    power = {}
    for bits, state, plot in points:
        # A supply source's branch current flows into its positive node, so the cell draws minus it.
        drawn = sum(-setup.vdd * float(plot[f"i(V{node(p)})"][0].real) for p in supplies)
        if not drawn > 0:
            raise CharacterisationError(f"{deck}: supply power {drawn:.4g} W in state {_state_text(state)}")
        power[bits] = drawn
    return power, record


def _operating_points(setup, template, vectors, **values):
    """Operating points of every input state as (bits, state, plot), with the deck path and its run record."""
    inputs = setup.subcircuit.inputs
    states = cells.vectors(inputs)
    name = _run_name(setup, template)
    steps = []
    for state in states:
        for pin, value in state.items():
            steps.append(f"alter V{node(pin)} dc = {setup.vdd * value:.6g}")
        steps += ["op", f"write {name}.raw " + " ".join(vectors), "destroy"]
    sources = "\n".join(f"V{node(p)} {node(p)} 0 dc 0" for p in inputs)
    deck = ngspice.render(template, **_frame(setup, inputs=sources, steps="\n".join(steps), **values))
    started = time.perf_counter()
    result = ngspice.run(deck, name)
    if len(result.plots) != len(states):
        raise CharacterisationError(f"{result.deck}: {len(result.plots)} operating points, expected {len(states)}")
    points = [(tuple(state[p] for p in inputs), state, plot) for state, plot in zip(states, result.plots)]
    return points, result.deck, _record(name, deck, started)


def internal_nodes(setup):
    ports = set(setup.subcircuit.ports)
    return sorted({n for d in setup.subcircuit.devices for n in (d.drain, d.source) if n not in ports})


# Current table

def dc_current(setup, pin, state):
    """I_out(V_in, V_out) on the current grid: DC current into the cell at its output."""
    points = CURRENT_POINTS
    axis = voltage_axis(setup.vdd, points)
    step = (axis[-1] - axis[0]) / (points - 1)
    name = _run_name(setup, "dc", pin, *(f"{p}{v}" for p, v in sorted(state.items())))
    # Sweep to half a step past the end so that rounding cannot drop the last point.
    values = _frame(
        setup, pin=pin, state=_state_text(state), inputs=_side_sources(setup, state), in_node=node(pin),
        low=f"{axis[0]:.9g}", high=f"{axis[-1] + step / 2:.9g}", step=f"{step:.12g}", raw=f"{name}.raw",
    )
    deck = ngspice.render("csm_dc", **values)
    started = time.perf_counter()
    plot = ngspice.run(deck, name).plots[0]
    expected = points * points
    v_in = plot[f"v({node(pin)})"]
    v_out = plot[f"v({node(setup.output)})"]
    if len(v_in) != expected:
        raise CharacterisationError(f"{name}: {len(v_in)} sweep points, expected {expected}")
    # Vin is the inner sweep: rows of the raw data follow Vout.
    v_in = v_in.reshape(points, points).T
    v_out = v_out.reshape(points, points).T
    current = -plot["i(vout)"].reshape(points, points).T
    if np.max(np.abs(v_in - axis[:, None])) > 1e-6 or np.max(np.abs(v_out - axis[None, :])) > 1e-6:
        raise CharacterisationError(f"{name}: sweep voltages do not follow the grid")
    return axis, current, _record(name, deck, started)


# Capacitance tables

def capacitance(setup, pin, state):
    """C_ij = dQ_i/dV_j between input (1) and output (2) from the imaginary part of Y at 1 MHz."""
    points = CAPACITANCE_POINTS
    axis = voltage_axis(setup.vdd, points)
    name = _run_name(setup, "ac", pin, *(f"{p}{v}" for p, v in sorted(state.items())))
    raw = f"{name}.raw"
    steps = []
    for v_in in axis:
        steps.append(f"alter Vin dc = {v_in:.9g}")
        for v_out in axis:
            steps.append(f"alter Vout dc = {v_out:.9g}")
            for driven, shorted in (("Vin", "Vout"), ("Vout", "Vin")):
                steps += [
                    f"alter {driven} acmag = 1",
                    f"alter {shorted} acmag = 0",
                    f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                    f"write {raw} i(Vin) i(Vout)",
                    "destroy",
                ]
    values = _frame(
        setup, pin=pin, state=_state_text(state), inputs=_side_sources(setup, state), in_node=node(pin),
        steps="\n".join(steps),
    )
    deck = ngspice.render("csm_ac", **values)
    started = time.perf_counter()
    plots = ngspice.run(deck, name).plots
    expected = 2 * points * points
    if len(plots) != expected:
        raise CharacterisationError(f"{name}: {len(plots)} AC points, expected {expected}")
    omega = 2.0 * np.pi * AC_FREQUENCY
    # Current into the cell is minus the source's branch current.
    into = np.array([[-p["i(vin)"][0], -p["i(vout)"][0]] for p in plots]).imag / omega
    shape = (points, points)
    matrix = {
        "c11": into[0::2, 0].reshape(shape),
        "c21": into[0::2, 1].reshape(shape),
        "c12": into[1::2, 0].reshape(shape),
        "c22": into[1::2, 1].reshape(shape),
    }
    return axis, matrix, _record(name, deck, started)


# Pin capacitance

def pin_charge(setup, pin, state, edge):
    """Charge over swing at an input pin while the output switches into a load."""
    thresholds = setup.header.thresholds
    lower = thresholds.slew_lower_rise if edge == "rise" else thresholds.slew_lower_fall
    upper = thresholds.slew_upper_rise if edge == "rise" else thresholds.slew_upper_fall
    ramp = PIN_SLEW * thresholds.slew_derate / (upper - lower)
    start, finish = (0.0, setup.vdd) if edge == "rise" else (setup.vdd, 0.0)
    delay = 50e-12
    name = _run_name(setup, "charge", pin, edge, *(f"{p}{v}" for p, v in sorted(state.items())))
    values = _frame(
        setup, pin=pin, state=_state_text(state), edge=edge, inputs=_side_sources(setup, state),
        in_node=node(pin), start=f"{start:.6g}", finish=f"{finish:.6g}", delay=f"{delay:.6g}",
        end_ramp=f"{delay + ramp:.9g}", load=f"{PIN_LOAD:.6g}", step=f"{PIN_STEP:.6g}",
        stop=f"{PIN_STOP:.6g}", raw=f"{name}.raw",
    )
    deck = ngspice.render("pin_charge", **values)
    started = time.perf_counter()
    plot = ngspice.run(deck, name).plots[0]
    t = plot["time"].real
    out = plot[f"v({node(setup.output)})"].real
    final = out[-1]
    if min(abs(final), abs(final - setup.vdd)) > 0.02 * setup.vdd or abs(out[0] - final) < 0.9 * setup.vdd:
        raise CharacterisationError(f"{name}: output did not switch rail to rail (ends at {final:.3f} V)")
    charge = np.trapezoid(-plot["i(vin)"].real, t)
    return abs(charge) / setup.vdd, _record(name, deck, started)


# Tables with a modelled internal node

def _ac_steps(axis, swept, sources, write):
    """AC runs at every bias point of three swept sources, each driven in turn, the rest AC-shorted."""
    steps = []
    for a in axis:
        steps.append(f"alter {swept[0]} dc = {a:.9g}")
        for b in axis:
            steps.append(f"alter {swept[1]} dc = {b:.9g}")
            for c in axis:
                steps.append(f"alter {swept[2]} dc = {c:.9g}")
                for driven in swept:
                    steps += [f"alter {s} acmag = {1 if s == driven else 0}" for s in sources]
                    steps += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", write, "destroy"]
    return steps


def dc_current_node(setup, pin, state, internal):
    """I_out and I_node over (V_in, V_node, V_out), with the node forced by a source."""
    axis = voltage_axis(setup.vdd, NODE_CURRENT_POINTS)
    points = NODE_CURRENT_POINTS
    step = (axis[-1] - axis[0]) / (points - 1)
    name = _run_name(setup, "dc3", pin, internal.strip("#"), *(f"{p}{v}" for p, v in sorted(state.items())))
    raw = f"{name}.raw"
    steps = []
    for v_node in axis:
        steps += [
            f"alter Vnode dc = {v_node:.9g}",
            f"dc Vin {axis[0]:.9g} {axis[-1] + step / 2:.9g} {step:.12g} Vout {axis[0]:.9g} {axis[-1] + step / 2:.9g} {step:.12g}",
            f"write {raw} v({node(pin)}) v({node(setup.output)}) v(xdut.{internal}) i(Vout) i(Vnode)",
            "destroy",
        ]
    values = _frame(
        setup, pin=pin, state=_state_text(state), inputs=_side_sources(setup, state), in_node=node(pin),
        node=internal, steps="\n".join(steps),
    )
    deck = ngspice.render("csm_dc3", **values)
    started = time.perf_counter()
    plots = ngspice.run(deck, name).plots
    if len(plots) != points:
        raise CharacterisationError(f"{name}: {len(plots)} sweeps, expected {points}")
    current = np.empty((points, points, points, 2))
    for k, plot in enumerate(plots):
        shape = (points, points)
        v_in = plot[f"v({node(pin)})"].real
        if len(v_in) != points * points:
            raise CharacterisationError(f"{name}: sweep {k} has {len(v_in)} points, expected {points * points}")
        # Vin is the inner sweep: rows of the raw data follow Vout.
        v_in = v_in.reshape(shape).T
        v_out = plot[f"v({node(setup.output)})"].real.reshape(shape).T
        v_node = plot[f"v(xdut.{internal})"].real
        if (np.max(np.abs(v_in - axis[:, None])) > 1e-6 or np.max(np.abs(v_out - axis[None, :])) > 1e-6
                or np.max(np.abs(v_node - axis[k])) > 1e-6):
            raise CharacterisationError(f"{name}: sweep {k} voltages do not follow the grid")
        current[:, k, :, 0] = -plot["i(vout)"].real.reshape(shape).T
        current[:, k, :, 1] = -plot["i(vnode)"].real.reshape(shape).T
    return axis, current, _record(name, deck, started)


def capacitance_node(setup, pin, state, internal):
    """C_ij = dQ_i/dV_j among input, node and output (in that order), from Im(Y) at 1 MHz."""
    axis = voltage_axis(setup.vdd, NODE_CAPACITANCE_POINTS)
    points = NODE_CAPACITANCE_POINTS
    name = _run_name(setup, "ac3", pin, internal.strip("#"), *(f"{p}{v}" for p, v in sorted(state.items())))
    raw = f"{name}.raw"
    sources = ("Vin", "Vnode", "Vout")
    steps = _ac_steps(axis, sources, sources, f"write {raw} i(Vin) i(Vnode) i(Vout)")
    values = _frame(
        setup, pin=pin, state=_state_text(state), inputs=_side_sources(setup, state), in_node=node(pin),
        node=internal, steps="\n".join(steps),
    )
    deck = ngspice.render("csm_ac3", **values)
    started = time.perf_counter()
    plots = ngspice.run(deck, name).plots
    expected = 3 * points ** 3
    if len(plots) != expected:
        raise CharacterisationError(f"{name}: {len(plots)} AC points, expected {expected}")
    omega = 2.0 * np.pi * AC_FREQUENCY
    into = np.array([[-p["i(vin)"][0], -p["i(vnode)"][0], -p["i(vout)"][0]] for p in plots]).imag / omega
    # Rows of the raw data run over (V_in, V_node, V_out, driven port); columns are the current's port.
    matrix = into.reshape(points, points, points, 3, 3).swapaxes(-1, -2)
    return axis, matrix, _record(name, deck, started)


# Node-local tables of arcs with several modelled nodes

def _local_sources(setup, pin, nodes):
    """Forcing sources of the input, every modelled node and the output, by variable name."""
    sources = {"in": ("Vin", node(pin)), "out": ("Vout", node(setup.output))}
    for k, internal in enumerate(nodes):
        sources[internal] = (f"Vnode{k}", f"xdut.{internal}")
    lines = [f"{name} {net} 0 dc 0 ac 0" for name, net in sources.values()]
    return sources, "\n".join(lines)


def _local_name(setup, kind, pin, state, target, variables, devices=None):
    parts = [target.strip("#"), "over"] + [v.strip("#") for v in variables]
    if devices:
        parts += ["through"] + list(devices)
    return _run_name(setup, kind, pin, *(f"{p}{v}" for p, v in sorted(state.items())), *parts)


def _split(setup, target, devices):
    """Deck lines that give a term's transistors the target and every other transistor a copy of it.

    The copy follows the target through a unity voltage-controlled source, so that every transistor sees the
    voltages of the whole cell while the target's forcing source carries only the term's current. Empty when the
    term holds every transistor on the target.
    """
    if not devices:
        return ""
    subcircuit = setup.subcircuit
    net = setup.output if target == "out" else target
    lines = [f"* {target} carries the current of {' '.join(devices)} alone",
             f".subckt {subcircuit.name}_term {' '.join(subcircuit.ports)} term_copy"]
    for device in subcircuit.devices:
        terminals = [device.drain, device.gate, device.source, device.body]
        if device.name not in devices:
            terminals = ["term_copy" if t == net else t for t in terminals]
        lines.append(" ".join([device.name, *terminals, device.model, *device.parameters]))
    lines.append(".ends")
    follows = node(setup.output) if target == "out" else f"xdut.{target}"
    lines.append(f"Ecopy copy 0 {follows} 0 1")
    return "\n".join(lines)


def _term_instance(setup, devices):
    if not devices:
        return _frame(setup)["instance"]
    return "Xdut " + " ".join(node(p) for p in setup.subcircuit.ports) + f" copy {setup.cell}_term"


def _held_steps(sources, nodes, variables, held):
    """Hold the modelled nodes that are not swept at their given voltages."""
    return [f"alter {sources[n][0]} dc = {held[n]:.9g}" for n in nodes if n not in variables]


def _run_local(setup, template, name, pin, state, lines, target, variables, steps, devices=None):
    """Render and run a node-local deck; return its plots and the run record."""
    values = _frame(
        setup, pin=pin, state=_state_text(state), inputs=_side_sources(setup, state), sources=lines,
        target=target, variables=" ".join(variables), steps="\n".join(steps),
        split=_split(setup, target, devices), instance=_term_instance(setup, devices),
    )
    deck = ngspice.render(template, **values)
    started = time.perf_counter()
    plots = ngspice.run(deck, name).plots
    return plots, _record(name, deck, started)


def dc_local(setup, pin, state, nodes, target, variables, held, devices=None):
    """Current into the cell at target over three variables, the other modelled nodes held.

    target and variables are "in", "out" or node names; held maps each modelled node
    to the voltage it keeps when it is not a variable. devices, when given, are the
    transistors of a term of a split target, and the current is theirs alone.
    """
    axis = voltage_axis(setup.vdd, NODE_CURRENT_POINTS)
    points = NODE_CURRENT_POINTS
    step = (axis[-1] - axis[0]) / (points - 1)
    sources, lines = _local_sources(setup, pin, nodes)
    name = _local_name(setup, "dcl", pin, state, target, variables, devices)
    raw = f"{name}.raw"
    outer, inner, second = (sources[v][0] for v in variables)
    steps = _held_steps(sources, nodes, variables, held)
    span = f"{axis[0]:.9g} {axis[-1] + step / 2:.9g} {step:.12g}"
    nets = " ".join(f"v({sources[v][1]})" for v in variables)
    for value in axis:
        steps += [
            f"alter {outer} dc = {value:.9g}",
            f"dc {inner} {span} {second} {span}",
            f"write {raw} {nets} i({sources[target][0]})",
            "destroy",
        ]
    plots, record = _run_local(setup, "csm_local_dc", name, pin, state, lines, target, variables, steps, devices)
    if len(plots) != points:
        raise CharacterisationError(f"{name}: {len(plots)} sweeps, expected {points}")
    table = np.empty((points, points, points))
    shape = (points, points)
    for k, plot in enumerate(plots):
        voltages = [plot[f"v({sources[v][1]})"].real for v in variables]
        if len(voltages[1]) != points * points:
            raise CharacterisationError(f"{name}: sweep {k} has {len(voltages[1])} points")
        # The first dc source is the inner sweep: rows of the raw data follow the second.
        first = voltages[1].reshape(shape).T
        second_values = voltages[2].reshape(shape).T
        if (np.max(np.abs(voltages[0] - axis[k])) > 1e-6 or np.max(np.abs(first - axis[:, None])) > 1e-6
                or np.max(np.abs(second_values - axis[None, :])) > 1e-6):
            raise CharacterisationError(f"{name}: sweep {k} voltages do not follow the grid")
        table[k] = -plot[f"i({sources[target][0].lower()})"].real.reshape(shape).T
    return axis, table, record


def capacitance_local(setup, pin, state, nodes, target, variables, held, devices=None):
    """dQ_target/dV_v for each of the three variables, from Im(Y) at 1 MHz, as (m, m, m, 3).

    devices is as for dc_local: the charge is then that of the term's transistors alone.
    """
    axis = voltage_axis(setup.vdd, NODE_CAPACITANCE_POINTS)
    points = NODE_CAPACITANCE_POINTS
    sources, lines = _local_sources(setup, pin, nodes)
    name = _local_name(setup, "acl", pin, state, target, variables, devices)
    raw = f"{name}.raw"
    names = [sources[v][0] for v in variables]
    every = [source for source, _ in sources.values()]
    steps = _held_steps(sources, nodes, variables, held)
    steps += _ac_steps(axis, names, every, f"write {raw} i({sources[target][0]})")
    plots, record = _run_local(setup, "csm_local_ac", name, pin, state, lines, target, variables, steps, devices)
    expected = 3 * points ** 3
    if len(plots) != expected:
        raise CharacterisationError(f"{name}: {len(plots)} AC points, expected {expected}")
    omega = 2.0 * np.pi * AC_FREQUENCY
    key = f"i({sources[target][0].lower()})"
    into = np.array([-p[key][0] for p in plots]).imag / omega
    return axis, into.reshape(points, points, points, 3), record
