"""Cell models from ngspice runs"""

import concurrent.futures
import functools
import hashlib
import time
from pathlib import Path

from onpole import cells, kit, ngspice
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


def _sweeps(pin, state, nodes, terms, voltages, inputs):
    """The sweeps an arc needs, by key: (kind,) or (kind, target), each as a job.

    With several modelled nodes each node-local term gets its sweeps, with the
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
    for number, term in enumerate(terms):
        devices = term.devices if term.split else None
        names = list(term.variables)
        jobs[("current", number)] = ("local_dc", pin, state, nodes, term.target, names, held, devices)
        jobs[("capacitance", number)] = ("local_ac", pin, state, nodes, term.target, names, held, devices)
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


# Provenance of a model file

# Deck templates and modules whose every change can change a model
TEMPLATES = (
    "states", "leakage", "csm_dc", "csm_ac", "csm_dc3", "csm_ac3", "csm_local_dc", "csm_local_ac", "pin_charge",
)
SOURCES = (Path(cells.__file__), Path(ch.__file__), Path(__file__))

# Meta keys that must match for a model file to be kept, with their names in the reason for a redo
PROVENANCE = (
    ("corner", "corner"), ("netlist", "netlist path"), ("subcircuit_sha256", "subcircuit text"),
    ("models", "device model lines"), ("grids", "grids"), ("code_sha256", "characterisation code"),
)


def grids():
    return {
        "current_points": ch.CURRENT_POINTS,
        "capacitance_points": ch.CAPACITANCE_POINTS,
        "node_current_points": ch.NODE_CURRENT_POINTS,
        "node_capacitance_points": ch.NODE_CAPACITANCE_POINTS,
        "rail_margin_v": ch.RAIL_MARGIN,
        "ac_frequency_hz": ch.AC_FREQUENCY,
        "leakage_gmin_s": ch.LEAKAGE_GMIN,
    }


@functools.lru_cache(maxsize=None)
def code_digest():
    """SHA-256 over the characterisation deck templates, the run settings and the modules that build a model."""
    digest = hashlib.sha256(ngspice.SPICEINIT.encode())
    for name in TEMPLATES:
        digest.update(ngspice.template(name).template.encode())
    for path in SOURCES:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def provenance(setup):
    """The meta values that say what made a cell's model."""
    return {
        "corner": setup.corner.name,
        "netlist": str(setup.subcircuit.path),
        "subcircuit_sha256": hashlib.sha256(setup.subcircuit.text.encode()).hexdigest(),
        "models": list(setup.models),
        "grids": grids(),
        "code_sha256": code_digest(),
    }


def redo_reason(path, cell, corner):
    """Why a cell's model file must be made again, or None when it is complete and was made the same way."""
    path = Path(path)
    if not path.is_file():
        return "it has no model file"
    try:
        meta = model.load(path).meta
    except model.ModelError as error:
        return str(error).removeprefix(f"{path}: ")
    if meta.get("cell") != cell:
        return f"it holds another cell ({meta.get('cell')})"
    expected = provenance(_setup(cell, corner))
    for key, name in PROVENANCE:
        if key not in meta:
            return f"it records no {name}"
        if meta[key] != expected[key]:
            return f"its {name} changed"
    return None


# Progress

_KINDS = {
    "states": "states", "leakage": "leakage", "current": "current", "capacitance": "capacitance",
    "current3": "node current", "capacitance3": "node capacitance", "local_dc": "local current",
    "local_ac": "local capacitance", "charge": "pin charge",
}


def _label(cell, job):
    """A job's cell, kind, pin and side state, such as 'nand2_1 pin charge A rise with B=1'."""
    kind, arguments = job[0], job[1:]
    words = [cell.removeprefix("sky130_fd_sc_hd__"), _KINDS[kind]]
    if kind == "charge":
        words += [arguments[0], arguments[2]]
    elif arguments:
        words.append(arguments[0])
    if arguments:
        words += ["with", ch._state_text(arguments[1])]
    if kind in ("current3", "capacitance3"):
        words.append(f"at node {arguments[2]}")
    elif kind in ("local_dc", "local_ac"):
        words.append(f"into {arguments[3]}")
        if len(arguments) > 6 and arguments[6]:
            words.append(f"through {' '.join(arguments[6])}")
    return " ".join(words)


class Progress:
    """One line a finished ngspice run, with the count done and left, printed by the waiting process."""

    def __init__(self, report):
        self.report = report
        self.pending = {}
        self.done = 0
        self.total = 0

    def watch(self, labelled):
        """Count each future of (future, label) as a run."""
        self.pending.update(labelled)
        self.total += len(labelled)

    def result(self, future):
        """The future's result, after reporting every run that has finished by then; a failed run is not counted."""
        while self.pending:
            waiting = [*self.pending, future]
            finished, _ = concurrent.futures.wait(waiting, return_when=concurrent.futures.FIRST_COMPLETED)
            for each in [f for f in self.pending if f in finished]:
                label = self.pending.pop(each)
                if not each.cancelled() and each.exception() is None:
                    self.done += 1
                    self.report(f"characterise: {self.done} of {self.total} ngspice runs done, "
                                f"{self.total - self.done} left ({label})")
            if future.done():
                break
        return future.result()


def characterise(cell_names, corner, pool, build="build", progress=print):
    """Characterise cells at one corner on a pool of workers and write their model files."""
    started = time.perf_counter()
    setups = {cell: _setup(cell, corner) for cell in cell_names}

    # Find the logic and the arcs first; every other sweep depends on them.
    states = {cell: pool.submit(_job, "states", cell, corner) for cell in cell_names}
    leakage = {cell: pool.submit(_job, "leakage", cell, corner) for cell in cell_names}
    labelled = [(future, _label(cell, ("states",))) for cell, future in states.items()]
    labelled += [(future, _label(cell, ("leakage",))) for cell, future in leakage.items()]
    plans = {}
    for cell, future in states.items():
        truth, voltages, record = future.result()
        subcircuit = setups[cell].subcircuit
        inputs = subcircuit.inputs
        arcs = cells.arcs_from_truth(inputs, truth)
        chosen = [cells.arc_nodes(subcircuit, pin, state, _held_outputs(setups[cell], pin, state, voltages))
                  for pin, state, _ in arcs]
        nodes = [node for node, _ in chosen]
        terms = [found for _, found in chosen]
        _check_stage_outputs(cell, setups[cell], arcs, nodes, voltages)
        plans[cell] = dict(truth=truth, voltages=voltages, arcs=arcs, nodes=nodes, terms=terms, runs=[record])
        progress(f"{cell}: {len(arcs)} arcs, function {cells.liberty_function(inputs, truth)}")

    # Sweep every arc and pin charge in parallel.
    futures = {}
    for cell, plan in plans.items():
        inputs = setups[cell].subcircuit.inputs
        for index, (pin, state, _) in enumerate(plan["arcs"]):
            sweeps = _sweeps(pin, state, plan["nodes"][index], plan["terms"][index], plan["voltages"], inputs)
            for key, job in sweeps.items():
                futures[(cell, index) + key] = pool.submit(_job, job[0], cell, corner, *job[1:])
                labelled.append((futures[(cell, index) + key], _label(cell, job)))
            for edge in ("rise", "fall"):
                futures[(cell, "charge", index, edge)] = pool.submit(_job, "charge", cell, corner, pin, state, edge)
                labelled.append((futures[(cell, "charge", index, edge)], _label(cell, ("charge", pin, state, edge))))

    # Report every run from here on, when the total is known
    runs = Progress(progress)
    runs.watch(labelled)

    written = {}
    for cell, plan in plans.items():
        setup = setups[cell]
        plan["leakage"], record = runs.result(leakage[cell])
        plan["runs"].append(record)
        inputs = setup.subcircuit.inputs
        arcs = []
        charges = {}
        for index, (pin, state, sense) in enumerate(plan["arcs"]):
            nodes = plan["nodes"][index]
            results = {}
            terms = plan["terms"][index]
            for key in _sweeps(pin, state, nodes, terms, plan["voltages"], inputs):
                axis, table, record = runs.result(futures[(cell, index) + key])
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
                tables = {}
                for number in range(len(terms)):
                    current_axis, tables[f"current_{number}"] = results[("current", number)]
                    capacitance_axis, tables[f"capacitance_{number}"] = results[("capacitance", number)]
                split = any(term.split for term in terms)
                arcs.append(model.Arc(pin, state, sense, current_axis, capacitance_axis, tables,
                                      node=tuple(nodes), rest=rest, variables=[list(t.variables) for t in terms],
                                      targets=[t.state for t in terms] if split else None))
            for edge in ("rise", "fall"):
                value, record = runs.result(futures[(cell, "charge", index, edge)])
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
            "vdd": setup.vdd,
            "temperature": setup.corner.temperature,
            **provenance(setup),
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
            "runs": plan["runs"],
        }
        path = model_path(build, corner, cell)
        model.save(path, model.CellModel(cell, corner, meta, arcs))
        written[cell] = path
        progress(f"{cell}: {len(plan['runs'])} ngspice runs, model {path}")
    progress(f"characterised {len(cell_names)} cells in {time.perf_counter() - started:.1f} s")
    return written
