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
    raise ValueError(f"unknown job {kind}")


def model_path(build, corner, cell):
    return Path(build) / "models" / corner / f"{cell}.npz"


def characterise(cell_names, corner, pool, build="build", progress=print):
    """Characterise cells at one corner on a pool of workers and write their model files."""
    started = time.perf_counter()
    setups = {cell: _setup(cell, corner) for cell in cell_names}

    # Find the logic and the arcs first; every other sweep depends on them.
    states = {cell: pool.submit(_job, "states", cell, corner) for cell in cell_names}
    plans = {}
    for cell, future in states.items():
        truth, leakage, voltages, record = future.result()
        subcircuit = setups[cell].subcircuit
        inputs = subcircuit.inputs
        arcs = cells.arcs_from_truth(inputs, truth)
        nodes = [cells.modelled_nodes(subcircuit, pin, state) for pin, state, _ in arcs]
        plans[cell] = dict(truth=truth, leakage=leakage, voltages=voltages, arcs=arcs, nodes=nodes, runs=[record])
        progress(f"{cell}: {len(arcs)} arcs, function {cells.liberty_function(inputs, truth)}")

    # Sweep every arc and pin charge in parallel.
    futures = {}
    for cell, plan in plans.items():
        for index, (pin, state, _) in enumerate(plan["arcs"]):
            for internal in sorted({n for n in plan["nodes"][index].values() if n}):
                futures[(cell, "current3", index, internal)] = pool.submit(
                    _job, "current3", cell, corner, pin, state, internal)
                futures[(cell, "capacitance3", index, internal)] = pool.submit(
                    _job, "capacitance3", cell, corner, pin, state, internal)
            if not any(plan["nodes"][index].values()):
                futures[(cell, "current", index)] = pool.submit(_job, "current", cell, corner, pin, state)
                futures[(cell, "capacitance", index)] = pool.submit(_job, "capacitance", cell, corner, pin, state)
            for edge in ("rise", "fall"):
                futures[(cell, "charge", index, edge)] = pool.submit(_job, "charge", cell, corner, pin, state, edge)

    written = {}
    for cell, plan in plans.items():
        setup = setups[cell]
        inputs = setup.subcircuit.inputs
        arcs = []
        charges = {}
        for index, (pin, state, sense) in enumerate(plan["arcs"]):
            nodes = plan["nodes"][index]
            if not any(nodes.values()):
                current_axis, current, record = futures[(cell, "current", index)].result()
                plan["runs"].append(record)
                capacitance_axis, matrix, record = futures[(cell, "capacitance", index)].result()
                plan["runs"].append(record)
                tables = {"current": current, **matrix}
                arcs.append(model.Arc(pin, state, sense, current_axis, capacitance_axis, tables))
            for internal in sorted({n for n in nodes.values() if n}):
                current_axis, current, record = futures[(cell, "current3", index, internal)].result()
                plan["runs"].append(record)
                capacitance_axis, matrix, record = futures[(cell, "capacitance3", index, internal)].result()
                plan["runs"].append(record)
                rest = {}
                for level in (0, 1):
                    bits = tuple(level if p == pin else state[p] for p in inputs)
                    rest[str(level)] = [plan["voltages"][bits][internal], plan["voltages"][bits][setup.output]]
                edges = tuple(edge for edge in ("rise", "fall") if nodes[edge] == internal)
                tables = {"current": current, "capacitance": matrix}
                arcs.append(model.Arc(pin, state, sense, current_axis, capacitance_axis, tables,
                                      node=internal, edges=edges, rest=rest))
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
            },
            "runs": plan["runs"],
        }
        path = model_path(build, corner, cell)
        model.save(path, model.CellModel(cell, corner, meta, arcs))
        written[cell] = path
        progress(f"{cell}: {len(plan['runs'])} ngspice runs, model {path}")
    progress(f"characterised {len(cell_names)} cells in {time.perf_counter() - started:.1f} s")
    return written
