"""Cell models from ngspice runs"""

import functools
import time
from pathlib import Path

from onpole import cells, kit
from onpole.csm import characterise as ch
from onpole.csm import model


@functools.lru_cache(maxsize=None)
def _setup(cell, corner):
    return ch.setup(cell, corner)


def _job(kind, cell, corner, *args):
    setup = _setup(cell, corner)
    if kind == "states":
        return ch.dc_states(setup)
    if kind == "leakage":
        return ch.leakage(setup)
    if kind == "current":
        return ch.dc_current(setup, *args)
    if kind == "capacitance":
        return ch.capacitance(setup, *args)
    if kind == "charge":
        return ch.pin_charge(setup, *args)
    if kind == "current3":
        return ch.dc_current_node(setup, *args)
    if kind == "capacitance3":
        return ch.capacitance_node(setup, *args)
    if kind == "local_dc":
        return ch.dc_local(setup, *args)
    if kind == "local_ac":
        return ch.capacitance_local(setup, *args)
    raise ValueError(f"unknown job {kind}")


def _sweeps(pin, state, nodes, variables, voltages, inputs):
    """The sweeps an arc needs, by key: (kind,) or (kind, target), each as a job.

    With several modelled nodes each state gets its node-local sweeps, with the
    modelled nodes that are not its variables held at their voltages in the arc's
    state with the input low.
    """
    if not nodes:
        return {("current",): ("current", pin, state), ("capacitance",): ("capacitance", pin, state)}
    if len(nodes) == 1:
        return {("current", nodes[0]): ("current3", pin, state, nodes[0]),
                ("capacitance", nodes[0]): ("capacitance3", pin, state, nodes[0])}
    bits = tuple(0 if p == pin else state[p] for p in inputs)
    held = {n: voltages[bits][n] for n in nodes}
    jobs = {}
    for target, names in zip(list(nodes) + ["out"], variables):
        jobs[("current", target)] = ("local_dc", pin, state, nodes, target, names, held)
        jobs[("capacitance", target)] = ("local_ac", pin, state, nodes, target, names, held)
    return jobs


def _stage_outputs(setup, pin, state, voltages):
    """Each internal stage output's DC voltage with the arc's input low and high."""
    subcircuit = setup.subcircuit
    inputs = subcircuit.inputs
    low, high = (voltages[tuple(level if p == pin else state[p] for p in inputs)] for level in (0, 1))
    return {output: (low[output], high[output]) for output, _, _ in cells.stages(subcircuit)
            if output not in subcircuit.outputs}


def _held_outputs(setup, pin, state, voltages):
    """Internal stage outputs that an arc leaves at one rail, with their levels, from the DC operating points."""
    held = {}
    for output, volts in _stage_outputs(setup, pin, state, voltages).items():
        for level, rail in ((0, 0.0), (1, setup.vdd)):
            if max(abs(v - rail) for v in volts) < 0.1 * setup.vdd:
                held[output] = level
    return held


def _check_stage_outputs(cell, setup, arcs, nodes, voltages):
    """Refuse an arc that switches an internal stage's output without modelling it as a node.

    Such a node would be taken as quasi-static, and the stage that it drives would then follow the input at once.
    """
    for (pin, state, _), modelled in zip(arcs, nodes):
        outputs = _stage_outputs(setup, pin, state, voltages)
        missing = [n for n, (low, high) in outputs.items() if abs(low - high) > 0.5 * setup.vdd and n not in modelled]
        if missing:
            raise ch.CharacterisationError(
                f"{cell}: arc {pin} with {ch._state_text(state)} switches the internal stage output "
                f"{', '.join(missing)}, which is not a modelled node")


def model_path(build, corner, cell):
    return Path(build) / "models" / corner / f"{cell}.npz"


def characterise(cell_names, corner, pool, build="build", progress=print):
    """Characterise cells at one corner on a pool of workers and write their model files."""
    started = time.perf_counter()
    setups = {cell: _setup(cell, corner) for cell in cell_names}

    # Find the logic and the arcs first; every other sweep depends on them.
    states = {cell: pool.submit(_job, "states", cell, corner) for cell in cell_names}
    leakage = {cell: pool.submit(_job, "leakage", cell, corner) for cell in cell_names}
    plans = {}
    for cell, future in states.items():
        truth, voltages, record = future.result()
        subcircuit = setups[cell].subcircuit
        inputs = subcircuit.inputs
        arcs = cells.arcs_from_truth(inputs, truth)
        chosen = [cells.arc_nodes(subcircuit, pin, state, _held_outputs(setups[cell], pin, state, voltages))
                  for pin, state, _ in arcs]
        nodes = [node for node, _ in chosen]
        variables = [names for _, names in chosen]
        _check_stage_outputs(cell, setups[cell], arcs, nodes, voltages)
        plans[cell] = dict(truth=truth, voltages=voltages, arcs=arcs, nodes=nodes, variables=variables,
                           runs=[record])
        progress(f"{cell}: {len(arcs)} arcs, function {cells.liberty_function(inputs, truth)}")

    # Sweep every arc and pin charge in parallel.
    futures = {}
    for cell, plan in plans.items():
        inputs = setups[cell].subcircuit.inputs
        for index, (pin, state, _) in enumerate(plan["arcs"]):
            sweeps = _sweeps(pin, state, plan["nodes"][index], plan["variables"][index], plan["voltages"], inputs)
            for key, job in sweeps.items():
                futures[(cell, index) + key] = pool.submit(_job, job[0], cell, corner, *job[1:])
            for edge in ("rise", "fall"):
                futures[(cell, "charge", index, edge)] = pool.submit(_job, "charge", cell, corner, pin, state, edge)

    written = {}
    for cell, plan in plans.items():
        setup = setups[cell]
        plan["leakage"], record = leakage[cell].result()
        plan["runs"].append(record)
        inputs = setup.subcircuit.inputs
        arcs = []
        charges = {}
        for index, (pin, state, sense) in enumerate(plan["arcs"]):
            nodes = plan["nodes"][index]
            results = {}
            for key in _sweeps(pin, state, nodes, plan["variables"][index], plan["voltages"], inputs):
                axis, table, record = futures[(cell, index) + key].result()
                plan["runs"].append(record)
                results[key] = (axis, table)
            rest = {}
            for level in (0, 1):
                bits = tuple(level if p == pin else state[p] for p in inputs)
                rest[str(level)] = [plan["voltages"][bits][n] for n in nodes] + [plan["voltages"][bits][setup.output]]
            if not nodes:
                current_axis, current = results[("current",)]
                capacitance_axis, matrix = results[("capacitance",)]
                arcs.append(model.Arc(pin, state, sense, current_axis, capacitance_axis, {"current": current, **matrix}))
            elif len(nodes) == 1:
                current_axis, current = results[("current", nodes[0])]
                capacitance_axis, matrix = results[("capacitance", nodes[0])]
                arcs.append(model.Arc(pin, state, sense, current_axis, capacitance_axis,
                                      {"current": current, "capacitance": matrix}, node=nodes[0], rest=rest))
            else:
                targets = list(nodes) + ["out"]
                tables = {}
                for number, target in enumerate(targets):
                    current_axis, tables[f"current_{number}"] = results[("current", target)]
                    capacitance_axis, tables[f"capacitance_{number}"] = results[("capacitance", target)]
                arcs.append(model.Arc(pin, state, sense, current_axis, capacitance_axis, tables,
                                      node=tuple(nodes), rest=rest, variables=plan["variables"][index]))
            for edge in ("rise", "fall"):
                value, record = futures[(cell, "charge", index, edge)].result()
                plan["runs"].append(record)
                charges.setdefault((pin, edge), []).append({"state": state, "farad": value})

        pins = {}
        for pin in inputs:
            pins[pin] = {}
            for edge in ("rise", "fall"):
                by_state = charges.get((pin, edge))
                if not by_state:
                    raise ch.CharacterisationError(f"{cell}: pin {pin} has no sensitised state")
                worst = max(by_state, key=lambda item: item["farad"])
                pins[pin][f"{edge}_capacitance"] = worst["farad"]
                pins[pin][f"{edge}_states"] = by_state

        meta = {
            "format": model.FORMAT,
            "cell": cell,
            "corner": corner,
            "vdd": setup.vdd,
            "temperature": setup.corner.temperature,
            "netlist": str(setup.subcircuit.path),
            "models": list(setup.models),
            "inputs": list(inputs),
            "output": setup.output,
            "function": cells.liberty_function(inputs, plan["truth"]),
            "truth": [[list(bits), value] for bits, value in sorted(plan["truth"].items())],
            "leakage": [
                {"state": dict(zip(inputs, bits)), "watt": value} for bits, value in sorted(plan["leakage"].items())
            ],
            "arcs": [a.record() for a in arcs],
            "pins": pins,
            "area": kit.cell_area(cell),
            "grids": {
                "current_points": ch.CURRENT_POINTS,
                "capacitance_points": ch.CAPACITANCE_POINTS,
                "node_current_points": ch.NODE_CURRENT_POINTS,
                "node_capacitance_points": ch.NODE_CAPACITANCE_POINTS,
                "rail_margin_v": ch.RAIL_MARGIN,
                "ac_frequency_hz": ch.AC_FREQUENCY,
                "leakage_gmin_s": ch.LEAKAGE_GMIN,
            },
            "runs": plan["runs"],
        }
        path = model_path(build, corner, cell)
        model.save(path, model.CellModel(cell, corner, meta, arcs))
        written[cell] = path
        progress(f"{cell}: {len(plan['runs'])} ngspice runs, model {path}")
    progress(f"characterised {len(cell_names)} cells in {time.perf_counter() - started:.1f} s")
    return written
