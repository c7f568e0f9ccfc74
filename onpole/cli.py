"""The onpole command"""

import argparse
import functools
import importlib.metadata
import json
import math
import re
import signal
import sys
import time
from pathlib import Path

import numpy as np

from onpole import budget, cells, kit, liberty, ngspice, stage, truth, waveform
from onpole.csm import build, model
from onpole.csm.characterise import CharacterisationError
from onpole.wire import classes, metrics, spef, study, table

CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__a21oi_1",
         "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_8"]
PENDING = Path("signoff/pending")


class PendingError(Exception):
    """The pending list is missing or holds a row that cannot be read."""


class OptionError(Exception):
    """An option's value cannot be used."""


# The project's own errors; any other exception is a fault of onpole and keeps its traceback.
ERRORS = (
    kit.KitError, cells.NetlistError, ngspice.NgspiceError, ngspice.RawError, CharacterisationError, OptionError,
    model.ModelError, liberty.LibertyError, PendingError, spef.SpefError, spef.WireError, table.TableError, study.StudyError,
    stage.StageError, truth.StageTruthError, waveform.WaveformError, budget.BudgetError, budget.nldm.NldmError, OSError,
)

TAIL_POINTS = 12

TIME_SUFFIXES = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
FEMTOSECOND = 1e-15


def pending_rows(pending, pattern):
    """(line number, match, reason) of each row of the pending list that pattern matches, its reason stripped."""
    pending = Path(pending)
    if not pending.is_file():
        raise PendingError(f"{pending}: pending list not found")
    for number, line in enumerate(pending.read_text().splitlines(), 1):
        match = re.match(rf"^{pattern}(?:\s+(.*))?$", line.strip())
        if match:
            yield number, match, (match.groups()[-1] or "").strip()


def left_out(corner, pending=PENDING):
    """Cells that signoff/pending lists as not present in the corner's Liberty, with their reasons."""
    rows = {}
    for number, match, reason in pending_rows(pending, r"onpole:liberty:(\S+)/(\S+)/present"):
        if match.group(2) != corner:
            continue
        if not reason:
            raise PendingError(f"{pending}:{number}: row for {match.group(1)} has no reason")
        rows[match.group(1)] = reason
    return rows


def membership(cell, corner, failures, pending=PENDING):
    """Whether a played cell goes into the Liberty, and the error when it must be listed.

    A cell whose playback completed is written. A cell with a failed point is left
    out, and it is an error until signoff/pending lists it.
    """
    if not failures:
        return True, None
    return False, (
        f"{cell}: {len(failures)} playback points failed, first: {failures[0]}; "
        f"list it in {pending} as onpole:liberty:{cell}/{corner}/present with this error"
    )


def characterise_command(args):
    started = time.perf_counter()
    report = functools.partial(print, flush=True)

    # Keep each model file that is complete and made the same way
    chosen = []
    for cell in args.cells:
        path = build.model_path(args.build, args.corner, cell)
        reason = "--force was given" if args.force else build.redo_reason(path, cell, args.corner)
        if reason is None:
            report(f"{cell}: kept {path}, complete and made from the same netlist, corner, device models, grids "
                   f"and code; give --force to redo it")
            continue
        if path.is_file():
            report(f"{cell}: redoing {path}: {reason}")
        chosen.append(cell)

    runs = 0
    if chosen:
        with ngspice.executor(args.workers, base=Path(args.build) / "run" / args.corner) as pool:
            paths = build.characterise(chosen, args.corner, pool, build=args.build, progress=report)
        runs = sum(len(model.load(path).meta["runs"]) for path in paths.values())
    kept = len(args.cells) - len(chosen)
    print(f"characterisation: {runs} ngspice runs, {kept} {'cell' if kept == 1 else 'cells'} kept, "
          f"{time.perf_counter() - started:.1f} s wall")
    return 0


def shapes(tables):
    """The table shapes of a cell's arcs, such as '12 x 12' or '12 x 12 to 19 x 14'."""
    sizes = sorted({(len(t.slews), len(t.loads)) for t in tables}, key=lambda size: (size[0] * size[1], size))
    texts = [f"{slews} x {loads}" for slews, loads in sizes]
    return texts[0] if len(texts) == 1 else f"{texts[0]} to {texts[-1]}"


def played_cell(build_folder, corner, cell):
    """Tables of one cell, the waveforms played and the seconds taken, in a pool worker."""
    started = time.perf_counter()
    header = kit.read_liberty_header(kit.liberty_path(corner))
    cell_model = model.load(build.model_path(build_folder, corner, cell))
    tables, waveforms = liberty.play_cell(cell_model, header.thresholds, *liberty.grid(header, cell))
    return tables, waveforms, time.perf_counter() - started


def liberty_command(args):
    header = kit.read_liberty_header(kit.liberty_path(args.corner))
    kit.check_corner(header, kit.corner(args.corner))
    listed = left_out(args.corner, args.pending)
    entries = []
    errors = []
    played = 0
    started = time.perf_counter()

    # Find every model before playing any
    chosen = []
    for cell in args.cells:
        if cell in listed:
            print(f"{cell}: left out, listed in {args.pending}: {listed[cell]}")
            continue
        path = build.model_path(args.build, args.corner, cell)
        if not path.is_file():
            raise model.ModelError(
                f"{path}: model file not found; run onpole characterise --corner {args.corner} --cells {cell} first"
            )
        chosen.append(cell)

    # Play the cells in the pool, and report them in order
    with ngspice.executor(args.workers, base=Path(args.build) / "run" / "liberty") as pool:
        futures = [pool.submit(played_cell, args.build, args.corner, cell) for cell in chosen]
        for cell, future in zip(chosen, futures):
            tables, waveforms, seconds = future.result()
            played += waveforms
            failures = [f for t in tables for f in t.failures]
            written, error = membership(cell, args.corner, failures, args.pending)
            if written:
                entries.append((model.load(build.model_path(args.build, args.corner, cell)), tables))
                print(f"{cell}: {len(tables)} arcs played on {shapes(tables)} points, "
                      f"{tables[0].slews[-1] * 1e12:.4g} ps and {tables[0].loads[-1] * 1e15:.4g} fF at most, "
                      f"in {seconds:.1f} s; between points {liberty.worst_between(tables).text()}", flush=True)
            else:
                print(f"{cell}: left out with {len(failures)} {'failure' if len(failures) == 1 else 'failures'}",
                      flush=True)
                errors.append(error)
    seconds = time.perf_counter() - started
    workers = ngspice.worker_count(args.workers)
    print(f"playback: {played} waveforms in {seconds:.1f} s wall on {workers} {'worker' if workers == 1 else 'workers'}")
    out = Path(args.build) / "lib" / args.corner / f"{liberty.library_name(args.corner)}.lib"
    generator = f"Generated by onpole liberty --corner {args.corner} from onpole's own ngspice runs; do not edit."
    liberty.write(out, header, args.corner, entries, generator)
    print(f"wrote {out} with {len(entries)} cells")
    for error in errors:
        print(f"onpole liberty: error: {error}", file=sys.stderr)
    return 1 if errors else 0


def parse_time(text, option, unit, unit_name, zero):
    """Seconds from '20ps', '0.02ns' or a bare number in unit, for the option named option.

    unit_name says where a bare number's unit comes from, such as "the SPEF's time unit, 1 PS". zero is True where
    a time of zero is a step, or else the reason why the option refuses it. A negative time is refused, and so is a
    positive one under a femtosecond, which is taken for a unit slip.
    """
    said = f"{option} {text!r}"
    match = re.fullmatch(r"\s*([-+0-9.eE]+|[-+]?inf|nan)\s*([a-zA-Z]*)\s*", text, re.IGNORECASE)
    if not match:
        raise spef.WireError(f"{said}: give a time such as 20ps or 0.02ns, or a bare number in {unit_name}")
    number, suffix = match.group(1), match.group(2)
    if suffix and suffix.lower() not in TIME_SUFFIXES:
        raise spef.WireError(f"{said}: {suffix!r} is not a time unit; give fs, ps, ns, us, ms or s, or a bare number "
                             f"in {unit_name}")
    try:
        value = float(number)
    except ValueError:
        raise spef.WireError(f"{said}: {number!r} is not a number") from None
    seconds = value * (TIME_SUFFIXES[suffix.lower()] if suffix else unit)
    read = "" if suffix else f"; {number} in {unit_name}, is {seconds:.4g} s"

    # Refuse what is not a ramp time
    if not math.isfinite(seconds):
        raise spef.WireError(f"{said}: not a finite time")
    if seconds < 0:
        raise spef.WireError(f"{said}: a ramp time cannot be negative{read}")
    if seconds == 0 and zero is not True:
        raise spef.WireError(f"{said}: a ramp of zero time is a step, and {zero}; give a time above zero")
    if 0 < seconds < FEMTOSECOND:
        advice = "" if suffix else f"; give the unit with the number, such as {number}s if you meant seconds"
        raise spef.WireError(f"{said}: under a femtosecond, which is likely a unit slip{read}{advice}")
    return seconds


def receiver_capacitance(nets, corner, build_folder, edge, delimiter=":"):
    """onpole's own pin capacitance of every instance load, for the edge that arrives there."""
    models = {}
    capacitance = {}
    for net in nets:
        for load in net.loads():
            if load.kind != "I":
                continue
            if not load.cell:
                raise net.fault(f"load {load.name} has no cell (*D) in *CONN; give --no-pin-cap to take the SPEF's "
                                f"capacitance alone", load.line)
            pins = _cell_model(models, build_folder, corner, load.cell).meta["pins"]
            pin = load.name.rpartition(delimiter)[2]
            if pin not in pins:
                raise net.fault(f"load {load.name}: {load.cell} has no input pin {pin}; its input pins are "
                                f"{', '.join(pins)}", load.line)
            capacitance[load.name] = pins[pin][f"{edge}_capacitance"]
    return capacitance


def _time(value, unit):
    return "-" if value is None else f"{value / unit:.4g}"


def _volts(value):
    return "-" if value is None else f"{value:.4g}"


def slew_levels(corner, edge):
    """The slew thresholds of the corner's kit Liberty as shares of a rising 0 to 1 swing."""
    thresholds = kit.read_liberty_header(kit.liberty_path(corner)).thresholds
    if edge == "rise":
        return thresholds.slew_lower_rise, thresholds.slew_upper_rise
    return 1.0 - thresholds.slew_upper_fall, 1.0 - thresholds.slew_lower_fall


def wire_command(args):
    design = spef.read(args.spef)
    unit, unit_name = design.time_unit
    ramp = parse_time(args.ramp, "--ramp", unit, f"the SPEF's time unit, 1 {unit_name}", zero=True)
    names = [args.net] if args.net else None
    chosen = [design.net(name) for name in names] if names else design.nets
    nets = {net.name: net for net in chosen}
    for net in chosen:
        nets.update((other.name, other) for other in metrics.coupled_nets(design, net))
    delimiter = design.header.get("DELIMITER", ":")
    pin_caps = None if args.no_pin_cap else receiver_capacitance(nets.values(), args.corner, args.build, args.edge,
                                                                 delimiter)
    counts = metrics.Counts()
    rows = metrics.rows(design, ramp, slew_levels(args.corner, args.edge), pin_caps, args.hold, names, counts)

    if args.json:
        print(json.dumps(rows, indent=1))
        return 1 if counts.failed else 0

    # Print one block a net, in ps whatever the SPEF's unit
    picoseconds = 1e-12
    before = ("product_s", "product_slew_s")
    after = ("s2p_root_s", "two_two_s", "prima_s", "elmore_s", "elmore07_s")
    print(f"{args.spef}: ramp {ramp / picoseconds:.4g} ps (0 to 100 %), times in ps from the ramp's 50 % point, "
          f"receiver pins {'left out' if args.no_pin_cap else args.edge + ' capacitance at ' + args.corner}")
    width = max([len(row["load"]) for row in rows] + [16])
    current = None
    marked = 0
    for row in rows:
        if row["net"] != current:
            current = row["net"]
            poles = " ".join(f"{p:.4g}" for p in row["poles"]) or "none"
            print(f"net {current}  class {row['class']}  order {row['order']}  poles {poles} /s  model {row['model']}")
            print(f"  {'load':<{width}} {'product':>9} {'slew':>9} {'table':>9}  {'root':>9} {'[2/2]':>9} "
                  f"{'prima':>9} {'elmore':>9} {'0.7 elm':>9} {'noise V':>9} {'closed V':>9}")

        # Mark a table figure that is the root solve
        fallback = row["s2p_table_s"] is not None and not row["in_table"]
        marked += fallback
        table_text = _time(row["s2p_table_s"], picoseconds) + ("*" if fallback else " ")
        noise = "".join(f" {_volts(row.get(key)):>9}" for key in ("noise_prima_v", "noise_closed_form_v"))
        print(f"  {row['load']:<{width}} " + " ".join(f"{_time(row[key], picoseconds):>9}" for key in before)
              + f" {table_text:>10} " + " ".join(f"{_time(row[key], picoseconds):>9}" for key in after)
              + noise + (f"  FAILED: {row['failure']}" if row["failure"] else ""))
    orders = ", ".join(f"order {order}: {count}" for order, count in sorted(counts.orders.items()))
    models = ", ".join(f"{model}: {count}" for model, count in sorted(counts.models.items()))
    if marked:
        print("* the load lies outside the delay table or the net is below order two, so the table column holds "
              "the root solve")
    print(f"{counts.loads} loads on {counts.nets} nets ({orders}; {models}); "
          f"table {counts.table}, root solve {counts.root_solve} (outside the table or below order two), failed {counts.failed}")
    return 1 if counts.failed else 0


def spef_time_unit(paths):
    """The time unit that the SPEF files share, as (seconds, name), or an error naming the files that differ."""
    units = {}
    for path in paths:
        units.setdefault(spef.read(path).time_unit, []).append(str(path))
    if len(units) > 1:
        found = "; ".join(f"1 {name} in {', '.join(files)}" for (_, name), files in units.items())
        raise study.StudyError(f"--ramps: a bare number is in the SPEF files' time unit, and theirs differ ({found}); "
                               f"give each ramp with its unit, such as 20ps")
    return next(iter(units))


def study_command(args):
    args.paths = args.spef or None
    if args.ramps is not None:
        paths = args.paths or study.validation_paths()
        bare = [text for text in args.ramps if not re.search(r"[a-zA-Z]\s*$", text)]
        unit, unit_name = spef_time_unit(paths) if bare else (1e-12, "PS")
        why = "the study's ngspice runs need a ramp that takes time"
        args.ramps = [parse_time(text, "--ramps", unit, f"the SPEF's time unit, 1 {unit_name}", why)
                      for text in args.ramps]
    return study.run(args)


def own_liberty(build_folder, corner):
    return Path(build_folder) / "lib" / corner / f"{liberty.library_name(corner)}.lib"


def budget_listed(pending):
    """The budget lines that the pending list names as project:budget:NAME_share, with their reasons."""
    rows = {}
    for number, match, reason in pending_rows(pending, r"project:budget:(\S+)_share"):
        name = match.group(1)
        if name not in budget.BUDGET:
            raise PendingError(f"{pending}:{number}: project:budget:{name}_share names no budget line; the lines are "
                               f"{', '.join(budget.BUDGET)}")
        if not reason:
            raise PendingError(f"{pending}:{number}: row for the {name} share has no reason")
        rows[name] = reason
    return rows


def budget_command(args):
    thresholds = kit.read_liberty_header(kit.liberty_path(args.corner)).thresholds
    listed = budget_listed(args.pending)
    own = own_liberty(args.build, args.corner)
    if not own.is_file():
        raise budget.BudgetError(f"{own}: onpole's Liberty not found; run onpole liberty --corner {args.corner} first")
    chosen = descriptions(args)
    models, designs = {}, {}
    built = [stage_of(d, args, models, designs, thresholds) for d in chosen]
    print(f"error budget: {len(built)} stages from {args.cases}, four ngspice runs a stage")
    with ngspice.executor(args.workers, base=Path(args.build) / "run" / "budget") as pool:
        def run_truth(cases):
            return truth.stage_truths(cases, pool, build=args.build)

        records = budget.collect(built, chosen, run_truth, kit.liberty_path(args.corner), own, thresholds)
    for line in budget.report(records):
        print(line)
    folder = Path(args.build) / "study" / "budget"
    written = budget.plot(records, folder)
    path = budget.write_records(records, folder / "records.json")
    print(f"wrote {', '.join(str(p) for p in written)} and {path}")
    lines, over = budget.verdict(records, listed, args.pending)
    for line in lines:
        print(line)
    return 1 if over or any(record.failure for record in records) else 0


def _cell_model(models, build_folder, corner, cell):
    if cell not in models:
        path = build.model_path(build_folder, corner, cell)
        if not path.is_file():
            raise model.ModelError(f"{path}: model file not found; run onpole characterise --corner {corner} "
                                   f"--cells {cell} first")
        models[cell] = model.load(path)
    return models[cell]


def _header(corner):
    if corner not in _HEADERS:
        _HEADERS[corner] = kit.read_liberty_header(kit.liberty_path(corner))
    return _HEADERS[corner]


def _slew_range(corner, cell):
    """Smallest and largest table slew (s) of the cell's kit tables, the slew axis of the Liberty that onpole plays."""
    if (corner, cell) not in _SLEW_RANGES:
        span = kit.table_range(_header(corner), cell)
        _SLEW_RANGES[corner, cell] = (span.slew_min, span.slew_max)
    return _SLEW_RANGES[corner, cell]


_HEADERS = {}
_SLEW_RANGES = {}


def _state(text):
    """Side inputs from 'A=1,B=0'."""
    state = {}
    for item in filter(None, (text or "").split(",")):
        pin, _, value = item.partition("=")
        if value.strip() not in ("0", "1") or not pin.strip():
            raise stage.StageError(f"--state {text!r}: give side inputs as PIN=0 or PIN=1, separated by commas")
        state[pin.strip()] = int(value)
    return state


def _state_text(state):
    return ",".join(f"{pin}={value}" for pin, value in state.items()) or "no side inputs"


def _arc(cell_model, pin, state, source):
    """The model's arc of a pin in the given side state, or its first state when none is given.

    source names the pin's and the state's origin for an error, by the keys "pin" and "state".
    """
    cell = cell_model.cell
    inputs = list(cell_model.meta.get("inputs") or dict.fromkeys(arc.pin for arc in cell_model.arcs))
    arcs = [arc for arc in cell_model.arcs if arc.pin == pin]
    if not arcs:
        raise stage.StageError(f"{source['pin']}: {cell} has no input pin {pin}; its input pins are "
                               f"{', '.join(inputs)}")
    if not state:
        return arcs[0]

    # Name the side inputs that the pin has
    sides = [name for name in inputs if name != pin]
    unknown = [name for name in state if name not in sides]
    if unknown:
        known = f"its side inputs are {', '.join(sides)}" if sides else "it has no side inputs"
        raise stage.StageError(f"{source['state']}: {cell} pin {pin} has no side input {', '.join(unknown)}; {known}")
    for arc in arcs:
        if arc.state == state:
            return arc
    known = " and ".join(_state_text(arc.state) for arc in arcs)
    raise stage.StageError(f"{source['state']}: {cell} pin {pin} has no arc in side state {_state_text(state)}; "
                           f"its states are {known}")


def _waveform(description, rises, vdd, thresholds):
    """The input waveform of a stage description: a Liberty ramp, a ramp with a tail or with a glitch."""
    kind, slew = description.get("waveform", "ramp"), description["slew_s"]
    try:
        if kind == "ramp":
            return waveform.ramp(rises, slew, vdd, thresholds)
        if kind == "tail":
            return waveform.ramp_with_tail(rises, slew, vdd, thresholds, 0.0, description["tail_share"],
                                           description["tail_time_constant_s"], TAIL_POINTS)
        if kind == "glitch":
            before = description["where"] == "before"
            start = description["width_s"] + description["gap_s"] if before else 0.0
            return waveform.ramp_with_glitch(rises, slew, vdd, thresholds, start, description["where"],
                                             description["depth"], description["width_s"], description["gap_s"])
    except KeyError as error:
        raise stage.StageError(f"stage {description.get('name')}: a {kind} waveform needs {error}") from None
    except TypeError as error:
        raise stage.StageError(f"stage {description.get('name')}: garbled {kind} waveform: {error}") from None
    raise stage.StageError(f"stage {description.get('name')}: unknown waveform kind {kind!r}")


def _file_edge(path, shape):
    """The edge of a PWL file's waveform, from its first and last values."""
    first = float(shape.volts[0])
    if shape.rises is None:
        raise stage.StageError(f"{path}: the waveform starts and ends at {first:.4g} V, so it has no edge to time")
    return "rise" if shape.rises else "fall"


def _contradiction(path, shape, asked, option):
    """An error when the edge asked for is not the PWL file's."""
    edge = _file_edge(path, shape)
    if asked not in (None, edge):
        moves = "rises" if edge == "rise" else "falls"
        raise stage.StageError(f"{option} {asked} contradicts {path}, whose waveform {moves} from "
                               f"{shape.volts[0]:.4g} V to {shape.volts[-1]:.4g} V; leave {option} out to take the "
                               f"file's edge")
    return edge


def _check_rails(path, shape, vdd, arc):
    """A PWL file's waveform must start and end at a rail and stay on the model's input axis."""
    for where, value in (("starts", shape.volts[0]), ("ends", shape.volts[-1])):
        if min(abs(value), abs(value - vdd)) > stage.VOLTAGE_STEP:
            raise stage.StageError(f"{path}: the waveform {where} at {value:.6g} V, not at a rail of 0 or {vdd:g} V")
    outside = np.flatnonzero((shape.volts < arc.low) | (shape.volts > arc.high))
    if len(outside):
        point = int(outside[0])
        raise stage.StageError(f"{path}: point {point + 1} at {shape.times[point]:.6g} s is at "
                               f"{shape.volts[point]:.6g} V, outside the model's input range of {arc.low:.4g} to "
                               f"{arc.high:.4g} V")


def _case_set(args):
    """The chosen stage descriptions of a stage set file, each checked for the keys that it needs."""
    path = Path(args.cases)
    if not path.is_file():
        raise stage.StageError(f"{path}: stage set not found")
    try:
        stages = json.loads(path.read_text())["stages"]
    except OSError as error:
        raise stage.StageError(f"{path}: stage set cannot be read: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise stage.StageError(f"{path}: not a stage set ({error})") from None
    if not isinstance(stages, list):
        raise stage.StageError(f"{path}: not a stage set (stages is not a list)")

    # Check each description
    for number, description in enumerate(stages, 1):
        if not isinstance(description, dict):
            raise stage.StageError(f"{path}: stage {number} is not an object")
        needed = ("name", "spef", "net", "cell", "pin") + (() if description.get("pwl") else ("edge", "slew_s"))
        missing = [key for key in needed if key not in description]
        if missing:
            raise stage.StageError(f"{path}: stage {number} ({description.get('name', 'no name')}) lacks "
                                   f"{', '.join(missing)}")
        where = f"stage {description['name']} of {path}"
        if description.get("edge", "rise") not in ("rise", "fall"):
            raise stage.StageError(f"{where}: edge {description['edge']!r} is not rise or fall")
        state = description.get("state")
        levels = state.values() if isinstance(state, dict) else [None]
        if state is not None and not all(value in (0, 1) and not isinstance(value, bool) for value in levels):
            raise stage.StageError(f"{where}: state {state!r} is not an object of side inputs at 0 or 1")
        description["source"] = dict.fromkeys(("pin", "state", "input"), where)

    chosen = [d for d in stages if (not args.sample or d.get("sample")) and (not args.name or d["name"] in args.name)]
    if not chosen:
        raise stage.StageError(f"{path}: no stage matches the options")
    return chosen


def descriptions(args):
    """Stage descriptions from the case set, or those that the options give.

    A ramp gives one stage an edge, both edges unless --edge names one. A PWL file gives one stage, whose edge is
    the file's.
    """
    if args.cases:
        return _case_set(args)
    if not (args.spef and args.net and args.cell and args.pin):
        raise stage.StageError("give SPEF, --net, --cell and --pin, or --cases FILE")
    if (args.ramp is None) == (args.pwl is None):
        raise stage.StageError("give one of --ramp TIME and --pwl FILE")
    given = {"spef": args.spef, "net": args.net, "cell": args.cell, "pin": args.pin, "state": _state(args.state)}
    source = {"pin": f"--pin {args.pin}", "state": f"--state {args.state!r}"}
    if args.pwl:
        edge = _contradiction(args.pwl, waveform.read_pwl(args.pwl), args.edge, "--edge")
        return [{**given, "name": f"{args.net} {edge}", "edge": edge, "pwl": args.pwl, "waveform": "user",
                 "source": {**source, "input": args.pwl}}]
    header = _header(args.corner)
    unit_name = f"the Liberty header's time unit, {header.text['time_unit']}"
    slew = parse_time(args.ramp, "--ramp", header.time_unit, unit_name, "a step is not a Liberty ramp")
    edges = [args.edge] if args.edge else ["rise", "fall"]
    return [{**given, "name": f"{args.net} {edge}", "edge": edge, "slew_s": slew, "waveform": "ramp",
             "source": {**source, "input": f"--ramp {args.ramp!r}"}} for edge in edges]


def stage_of(description, args, models, designs, thresholds):
    """A Stage, its truth case and its input edge from a description."""
    source = description.get("source") or dict.fromkeys(("pin", "state", "input"), f"stage {description.get('name')}")
    path = description["spef"]
    designs.setdefault(path, spef.read(path))
    net = designs[path].net(description["net"])
    driver = net.driver()
    if driver.cell != description["cell"]:
        raise stage.StageError(f"net {net.name} is driven by {driver.cell or 'no cell'} ({driver.name}), "
                               f"not {description['cell']}")
    cell_model = _cell_model(models, args.build, args.corner, description["cell"])
    arc = _arc(cell_model, description["pin"], description.get("state"), source)
    vdd = float(cell_model.vdd)
    if description.get("pwl"):
        shape = waveform.read_pwl(description["pwl"])
        _check_rails(description["pwl"], shape, vdd, arc)
        rises = _contradiction(description["pwl"], shape, description.get("edge"), f"{source['input']}: edge") == "rise"
    else:
        rises = description["edge"] == "rise"
        shape = _waveform(description, rises, vdd, thresholds)

    # Check the input against the slews that the model is played at
    fastest, slowest = _slew_range(args.corner, description["cell"])
    problem = waveform.slew_range_error(shape, vdd, thresholds, fastest, slowest,
                                        f"{description['cell']}'s slew range")
    if problem:
        raise stage.StageError(f"{source['input']}: {problem} (the slew axis of its kit tables, on which onpole "
                               f"plays its model)")

    # Give each receiver its pin capacitance for the arriving edge
    output_rises = rises if arc.sense == "positive_unate" else not rises
    for load in net.loads():
        if load.kind == "I" and load.cell:
            _cell_model(models, args.build, args.corner, load.cell)
    receivers = stage.receiver_caps(net, models, output_rises)
    item = stage.Stage(cell_model, arc, shape, net, receivers, args.corner, thresholds)
    case = truth.Case(description["cell"], description["pin"], dict(arc.state), args.corner, shape, net,
                      truth.receivers_of(net))
    return item, case, ("rise" if rises else "fall")


def _share(error, truth_value):
    """An error as a share of the stage bound, the larger of 5 % of the truth and 2 ps."""
    return abs(error) / max(budget.GATE_SHARE * abs(truth_value), budget.GATE_FLOOR)


def _stage_rows(description, item, edge, result, measured):
    """One row a receiver, or one for the driving pin of a net with no receivers."""
    output_rises = (edge == "rise") == (item.arc.sense == "positive_unate")
    points = [(load.name, "receivers") for load in item.net.loads()] or [(item.net.driver().name, "driving_point")]
    rows = []
    for name, kind in points:
        if kind == "receivers":
            receiver = result.receivers.get(name) if result.receivers else None
            mine = receiver.measured if receiver is not None else None
        else:
            mine = result.driving_point
        failure = result.failure or (mine.failure if mine is not None else f"no result at {name}")
        row = {
            "stage": description["name"], "net": item.net.name, "class": classes.classify(item.net),
            "cell": item.cell_model.cell, "pin": item.arc.pin, "state": dict(item.arc.state),
            "waveform": description.get("waveform", "user"), "load": name, "input_edge": edge,
            "output_edge": "rise" if output_rises else "fall", "order": result.order, "model": result.model,
            "delay_s": None if failure else float(mine.delay), "slew_s": None if failure else float(mine.slew),
            "failure": failure,
        }
        if measured is not None:
            theirs = measured[kind][name] if kind == "receivers" else measured[kind]
            row["truth_delay_s"], row["truth_slew_s"] = theirs["delay_s"], theirs["slew_s"]
            if theirs["failure"]:
                row["failure"] = "; ".join(filter(None, (row["failure"], f"truth: {theirs['failure']}")))
            shares = []
            for key in ("delay", "slew"):
                mine_value, truth_value = row[f"{key}_s"], row[f"truth_{key}_s"]
                error = None if None in (mine_value, truth_value) else mine_value - truth_value
                row[f"{key}_error_s"] = error
                shares.append(None if error is None else _share(error, truth_value))
            row["miss"] = None if None in shares else max(shares) > 1
        rows.append(row)
    return rows


def _print_stage_rows(rows):
    """The rows as a table with a header row; times in ps."""
    columns = [("stage", "stage", "<"), ("load", "load", "<"), ("state", "state", "<"), ("input", "input_edge", "<"),
               ("output", "output_edge", "<"), ("order", "order", ">"), ("model", "model", "<"),
               ("delay ps", "delay_s", ">"), ("slew ps", "slew_s", ">")]
    if any("truth_delay_s" in row for row in rows):
        columns += [("ngspice delay ps", "truth_delay_s", ">"), ("ngspice slew ps", "truth_slew_s", ">"),
                    ("delay error ps", "delay_error_s", ">"), ("slew error ps", "slew_error_s", ">"),
                    ("miss", "miss", "<")]

    def text(row, key):
        value = row.get(key)
        if key == "state":
            return _state_text(value).replace("no side inputs", "-")
        if key == "miss":
            return {True: "MISS", False: "", None: "-"}[value]
        if key.endswith("_s"):
            return _time(value, 1e-12)
        return "-" if value is None else str(value)

    cells = [[text(row, key) for _, key, _ in columns] for row in rows]
    widths = [max([len(title)] + [len(line[number]) for line in cells]) for number, (title, _, _) in enumerate(columns)]
    print("  ".join(f"{title:{align}{width}}" for (title, _, align), width in zip(columns, widths)).rstrip())
    for row, line in zip(rows, cells):
        joined = "  ".join(f"{value:{align}{width}}" for value, (_, _, align), width in zip(line, columns, widths))
        print(joined.rstrip() + (f"  FAILED: {row['failure']}" if row["failure"] else ""))


def stage_command(args):
    thresholds = _header(args.corner).thresholds
    chosen = descriptions(args)
    models, designs = {}, {}
    built = [stage_of(d, args, models, designs, thresholds) for d in chosen]
    started = time.perf_counter()
    results = stage.integrate([item for item, _, _ in built])
    seconds = time.perf_counter() - started
    truths = [None] * len(built)
    if args.truth:
        with ngspice.executor(args.workers, base=Path(args.build) / "run" / "stage") as pool:
            truths = truth.stage_truths([case for _, case, _ in built], pool, build=args.build)

    # Collect one row a receiver
    rows = []
    for description, (item, _, edge), result, measured in zip(chosen, built, results, truths):
        rows += _stage_rows(description, item, edge, result, measured)
    failed = sum(bool(row["failure"]) for row in rows)
    missed = sum(bool(row.get("miss")) for row in rows)

    if args.json:
        print(json.dumps(rows, indent=1))
        return 1 if failed or missed else 0
    _print_stage_rows(rows)
    summary = f"{len(built)} stages, {len(rows)} rows, {failed} failed"
    if args.truth:
        summary += f", {missed} past the larger of {100 * budget.GATE_SHARE:g} % and {budget.GATE_FLOOR * 1e12:g} ps"
    print(f"{summary}; integration {1e3 * seconds / max(len(built), 1):.1f} ms a stage")
    if args.truth:
        _print_worst(rows)
    return 1 if failed or missed else 0


def _print_worst(rows):
    """The worst delay and slew error against ngspice per net class."""
    for key in ("delay", "slew"):
        worst = {}
        for row in rows:
            error = row.get(f"{key}_error_s")
            if error is None:
                continue
            share = _share(error, row[f"truth_{key}_s"])
            if row["class"] not in worst or share > worst[row["class"]][0]:
                worst[row["class"]] = (share, row)
        for net_class, (share, row) in sorted(worst.items(), key=lambda item: str(item[0])):
            print(f"worst {key} error, class {net_class}: {1e12 * row[f'{key}_error_s']:+.3g} ps against "
                  f"{1e12 * row[f'truth_{key}_s']:.4g} ps ({share:.2f} of the larger of 5 % and 2 ps) at {row['load']} "
                  f"of {row['net']}, {row['cell']} {row['pin']} {row['input_edge']}, {row['waveform']}")


def worker_count(text):
    """The --workers value, a whole number of 1 or more, or None for one worker a core."""
    if text is None:
        return None
    try:
        return ngspice.worker_count(int(text))
    except ValueError:
        raise OptionError(f"--workers {text}: give a whole number of 1 or more, or leave --workers out for one a "
                          f"core") from None


def interrupted(command, interrupt):
    """The line that an interrupted command prints."""
    stopped = getattr(interrupt, "stopped", None)
    if stopped is None:
        return f"onpole {command}: interrupted"
    return f"onpole {command}: interrupted; {stopped} ngspice {'run' if stopped == 1 else 'runs'} stopped"


def first_line(error):
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__


def command_parser():
    """The argument parser of every subcommand."""
    parser = argparse.ArgumentParser(prog="onpole", description=__doc__)
    parser.add_argument("--version", action="version", version=f"%(prog)s {importlib.metadata.version('onpole')}",
                        help="print onpole's version and exit")
    commands = parser.add_subparsers(dest="command", required=True)
    base = argparse.ArgumentParser(add_help=False)
    base.add_argument("--corner", default="tt_025C_1v80", help="kit corner (default: %(default)s)")
    base.add_argument("--build", default="build",
                      help="folder of the models, Liberty, run folders and caches (default: %(default)s)")
    base.add_argument("--debug", action="store_true", help="show the traceback of an error")
    common = argparse.ArgumentParser(add_help=False, parents=[base])
    common.add_argument("--cells", nargs="+", default=CELLS, help="cells to build (default: the eight cells)")

    characterise = commands.add_parser("characterise", parents=[common], help="build CSM models of cells with ngspice")
    characterise.add_argument("--workers", help="ngspice workers, 1 or more (default: one a core)")
    characterise.add_argument("--force", action="store_true", help="redo every cell, even one whose model file is kept")
    characterise.set_defaults(run=characterise_command)

    liberty_parser = commands.add_parser(
        "liberty", parents=[common], help="write Liberty by playing the models into lumped loads"
    )
    liberty_parser.add_argument("--pending", default=str(PENDING),
                                help="pending list whose rows leave cells out (default: %(default)s)")
    liberty_parser.add_argument("--workers", help="playback workers, 1 or more (default: one a core)")
    liberty_parser.set_defaults(run=liberty_command)

    wire = commands.add_parser("wire", parents=[base], help="S2P, Elmore and noise metrics of every load of a SPEF")
    wire.add_argument("spef", help="SPEF file, plain or gzip-compressed")
    wire.add_argument("--net", help="one net only (default: every net)")
    wire.add_argument("--ramp", required=True,
                      help="0 to 100 %% ramp time at the driving point, such as 20ps; a bare number is in the SPEF's "
                           "time unit, and 0 is an ideal step")
    wire.add_argument("--no-pin-cap", action="store_true", help="take the SPEF's capacitance alone, without receiver pins")
    wire.add_argument("--edge", choices=("rise", "fall"), default="rise", help="edge whose pin capacitance the receivers get")
    wire.add_argument("--hold", type=float, help="victim holding resistance in ohms, for coupled nets")
    wire.add_argument("--json", action="store_true", help="print one JSON list of objects, one a load, times in s")
    wire.set_defaults(run=wire_command)

    studies = commands.add_parser("study", help="studies against ngspice").add_subparsers(dest="study", required=True)
    study_parser = studies.add_parser(
        "wire", parents=[base], help="the wire models against ngspice on linear RC nets, and the wire gate")
    study_parser.add_argument("spef", nargs="*", help="SPEF files (default: the validation nets)")
    study_parser.add_argument("--ramps", nargs="+",
                              help="ramp times above zero such as 20ps, or bare numbers in the SPEF files' time unit "
                                   "(default: 20ps 200ps)")
    study_parser.add_argument("--holders", nargs="+", type=float, help="victim holders in ohms (default: 300 3000)")
    study_parser.add_argument("--gate", action="store_true", help="judge the wire gate against signoff/pending")
    study_parser.add_argument("--pending", default=str(PENDING),
                              help="pending list that the gate reads (default: %(default)s)")
    study_parser.add_argument("--workers", help="ngspice workers, 1 or more (default: one a core)")
    study_parser.set_defaults(run=study_command)

    budget_parser = studies.add_parser(
        "budget", parents=[base], help="each stage's error split into driver, load, receiver and integration shares")
    budget_parser.add_argument("--cases", default=budget.CASES, help="a stage set (default: the development stages)")
    budget_parser.add_argument("--sample", action="store_true", help="only the stages marked as the CI sample")
    budget_parser.add_argument("--name", nargs="+", help="only these stages")
    budget_parser.add_argument("--pending", default=str(PENDING),
                               help="the pending list, whose project:budget:NAME_share rows name the lines not met")
    budget_parser.add_argument("--workers", help="ngspice workers, 1 or more (default: one a core)")
    budget_parser.set_defaults(run=budget_command)

    stage_parser = commands.add_parser("stage", parents=[base], help="the CSM driver into its net's reduced load")
    stage_parser.add_argument("spef", nargs="?", help="SPEF file that holds the net, plain or gzip-compressed")
    stage_parser.add_argument("--net", help="the net that the driver drives")
    stage_parser.add_argument("--cell", help="the driver cell, such as sky130_fd_sc_hd__inv_1")
    stage_parser.add_argument("--pin", help="the driver's switching input pin")
    stage_parser.add_argument("--state", help="driver side inputs, such as B=1,C=1 (default: the first state that passes the edge)")
    stage_parser.add_argument("--edge", choices=("rise", "fall"),
                              help="the input's edge (default: both with --ramp, and the file's with --pwl)")
    stage_parser.add_argument("--ramp", help="the input ramp's table slew by the header's slew thresholds, such as "
                                             "50ps; a bare number is in the Liberty header's time unit")
    stage_parser.add_argument("--pwl", help="a piecewise-linear input waveform file, time in s and volts, whose edge "
                                            "sets the stage's")
    stage_parser.add_argument("--cases", help="a stage set such as tests/cases/stages/development.json")
    stage_parser.add_argument("--sample", action="store_true", help="with --cases, only the stages marked as the CI sample")
    stage_parser.add_argument("--name", nargs="+", help="with --cases, only these stages")
    stage_parser.add_argument("--truth", action="store_true", help="run ngspice on the transistor netlists too")
    stage_parser.add_argument("--workers", help="ngspice workers for --truth, 1 or more (default: one a core)")
    stage_parser.add_argument("--json", action="store_true", help="print one JSON list of objects, one a receiver")
    stage_parser.set_defaults(run=stage_command)
    return parser


def main(argv=None):
    args = command_parser().parse_args(argv)
    try:
        if hasattr(args, "workers"):
            args.workers = worker_count(args.workers)
        return args.run(args)
    except ERRORS as error:
        if args.debug:
            raise
        print(f"onpole {args.command}: error: {first_line(error)}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as interrupt:
        if args.debug:
            raise
        print(interrupted(args.command, interrupt), file=sys.stderr)
        return 128 + getattr(interrupt, "signal_number", signal.SIGINT)


if __name__ == "__main__":
    sys.exit(main())
