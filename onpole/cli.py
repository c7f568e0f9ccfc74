"""The onpole command"""

import argparse
import functools
import json
import re
import signal
import sys
import time
from pathlib import Path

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


def left_out(corner, pending=PENDING):
    """Cells that signoff/pending lists as not present in the corner's Liberty, with their reasons."""
    pending = Path(pending)
    if not pending.is_file():
        raise PendingError(f"{pending}: pending list not found")
    rows = {}
    pattern = re.compile(r"^onpole:liberty:(\S+)/(\S+)/present(?:\s+(.*))?$")
    for number, line in enumerate(pending.read_text().splitlines(), 1):
        match = pattern.match(line.strip())
        if not match or match.group(2) != corner:
            continue
        if not (match.group(3) or "").strip():
            raise PendingError(f"{pending}:{number}: row for {match.group(1)} has no reason")
        rows[match.group(1)] = match.group(3).strip()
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


def liberty_command(args):
    header = kit.read_liberty_header(kit.liberty_path(args.corner))
    kit.check_corner(header, kit.corner(args.corner))
    listed = left_out(args.corner, args.pending)
    entries = []
    errors = []
    played = 0
    started = time.perf_counter()
    for cell in args.cells:
        if cell in listed:
            print(f"{cell}: left out, listed in {args.pending}: {listed[cell]}")
            continue
        path = build.model_path(args.build, args.corner, cell)
        if not path.is_file():
            raise model.ModelError(
                f"{path}: model file not found; run onpole characterise --corner {args.corner} --cells {cell} first"
            )
        cell_model = model.load(path)
        slews, loads = liberty.grid(header, cell)
        slews, loads, tables = liberty.play_cell(cell_model, header.thresholds, slews, loads)
        played += sum(2 * t.rise_delay.size for t in tables if t.rise_delay is not None)
        failures = [f for t in tables for f in t.failures]
        written, error = membership(cell, args.corner, failures, args.pending)
        if written:
            entries.append((cell_model, slews, loads, tables))
            print(f"{cell}: {len(tables)} arcs played on {len(slews)} x {len(loads)} points, "
                  f"{slews[-1] * 1e12:.4g} ps and {loads[-1] * 1e15:.4g} fF at most")
        else:
            errors.append(error)
    seconds = time.perf_counter() - started
    print(f"playback: {played} waveforms in {seconds:.1f} s, {1e3 * seconds / max(played, 1):.2f} ms a waveform")
    out = Path(args.build) / "lib" / args.corner / f"{liberty.library_name(args.corner)}.lib"
    generator = f"Generated by onpole liberty --corner {args.corner} from onpole's own ngspice runs; do not edit."
    liberty.write(out, header, args.corner, entries, generator)
    print(f"wrote {out} with {len(entries)} cells")
    for error in errors:
        print(f"onpole liberty: error: {error}", file=sys.stderr)
    return 1 if errors else 0


def parse_time(text, unit):
    """Seconds from '20ps', '0.02ns' or a bare number in the SPEF's time unit."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([a-zA-Z]*)\s*", text)
    suffix = match.group(2).lower() if match else ""
    if not match or (suffix and suffix not in TIME_SUFFIXES):
        raise spef.WireError(f"--ramp {text!r}: give a time such as 20ps, 0.02ns or a number in the SPEF's time unit")
    try:
        value = float(match.group(1))
    except ValueError:
        raise spef.WireError(f"--ramp {text!r}: {match.group(1)!r} is not a number") from None
    return value * (TIME_SUFFIXES[suffix] if suffix else unit)


def receiver_capacitance(nets, corner, build_folder, edge):
    """onpole's own pin capacitance of every instance load, for the edge that arrives there."""
    models = {}
    capacitance = {}
    for net in nets:
        for load in net.loads():
            if load.kind != "I":
                continue
            if not load.cell:
                raise spef.WireError(f"net {net.name}: load {load.name} has no cell (*D) in *CONN; "
                                     f"give --no-pin-cap to take the SPEF's capacitance alone")
            pins = _cell_model(models, build_folder, corner, load.cell).meta["pins"]
            pin = load.name.rsplit(":", 1)[-1]
            if pin not in pins:
                raise spef.WireError(f"net {net.name}: load {load.name}: {load.cell} has no input pin {pin}")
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
    ramp = parse_time(args.ramp, unit)
    names = [args.net] if args.net else None
    chosen = [design.net(name) for name in names] if names else design.nets
    nets = {net.name: net for net in chosen}
    for net in chosen:
        nets.update((other.name, other) for other in metrics.coupled_nets(design, net))
    pin_caps = None if args.no_pin_cap else receiver_capacitance(nets.values(), args.corner, args.build, args.edge)
    counts = metrics.Counts()
    rows = metrics.rows(design, ramp, slew_levels(args.corner, args.edge), pin_caps, args.hold, names, counts)

    if args.json:
        print(json.dumps(rows, indent=1))
        return 1 if counts.failed else 0

    # Print one block a net
    columns = ("product_s", "s2p_table_s", "s2p_root_s", "two_two_s", "prima_s", "elmore_s", "elmore07_s")
    print(f"{args.spef}: ramp {ramp / unit:.4g} {unit_name} (0 to 100 %), times in {unit_name} from the ramp's 50 % point, "
          f"receiver pins {'left out' if args.no_pin_cap else args.edge + ' capacitance at ' + args.corner}")
    width = max([len(row["load"]) for row in rows] + [16])
    current = None
    for row in rows:
        if row["net"] != current:
            current = row["net"]
            poles = " ".join(f"{p:.4g}" for p in row["poles"]) or "none"
            print(f"net {current}  class {row['class']}  order {row['order']}  poles {poles} /s  model {row['model']}")
            print(f"  {'load':<{width}} {'product':>9} {'table':>9} {'root':>9} {'[2/2]':>9} {'prima':>9} "
                  f"{'elmore':>9} {'0.7 elm':>9} {'noise V':>9} {'closed V':>9}")
        noise = "".join(f" {_volts(row.get(key)):>9}" for key in ("noise_prima_v", "noise_closed_form_v"))
        print(f"  {row['load']:<{width}} " + " ".join(f"{_time(row[key], unit):>9}" for key in columns)
              + noise + (f"  FAILED: {row['failure']}" if row["failure"] else ""))
    orders = ", ".join(f"order {order}: {count}" for order, count in sorted(counts.orders.items()))
    models = ", ".join(f"{model}: {count}" for model, count in sorted(counts.models.items()))
    print(f"{counts.loads} loads on {counts.nets} nets ({orders}; {models}); "
          f"table {counts.table}, root solve {counts.root_solve} (outside the table or below order two), failed {counts.failed}")
    return 1 if counts.failed else 0


def study_command(args):
    args.ramps = None if args.ramps is None else [parse_time(text, 1e-12) for text in args.ramps]
    args.paths = args.spef or None
    return study.run(args)


def own_liberty(build_folder, corner):
    return Path(build_folder) / "lib" / corner / f"{liberty.library_name(corner)}.lib"


def budget_command(args):
    thresholds = kit.read_liberty_header(kit.liberty_path(args.corner)).thresholds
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
    return 1 if any(record.failure for record in records) else 0


def _cell_model(models, build_folder, corner, cell):
    if cell not in models:
        path = build.model_path(build_folder, corner, cell)
        if not path.is_file():
            raise model.ModelError(f"{path}: model file not found; run onpole characterise --corner {corner} "
                                   f"--cells {cell} first")
        models[cell] = model.load(path)
    return models[cell]


def _state(text):
    """Side inputs from 'A=1,B=0'."""
    state = {}
    for item in filter(None, (text or "").split(",")):
        pin, _, value = item.partition("=")
        if value not in ("0", "1") or not pin:
            raise stage.StageError(f"--state {text!r}: give side inputs as PIN=0 or PIN=1, separated by commas")
        state[pin.strip()] = int(value)
    return state


def _arc(cell_model, pin, state):
    """The model's arc of a pin in the given side state, or its first state when none is given."""
    arcs = [arc for arc in cell_model.arcs if arc.pin == pin]
    if not arcs:
        raise stage.StageError(f"{cell_model.cell} has no arc from pin {pin}")
    for arc in arcs:
        if not state or arc.state == state:
            return arc
    known = "; ".join(",".join(f"{k}={v}" for k, v in arc.state.items()) for arc in arcs)
    raise stage.StageError(f"{cell_model.cell} pin {pin} has no arc in side state {state}; its states are {known}")


def _waveform(description, rises, vdd, thresholds):
    """The input waveform of a stage description: a Liberty ramp, a ramp with a tail or with a glitch."""
    kind, slew = description.get("waveform", "ramp"), description["slew_s"]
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
    raise stage.StageError(f"stage {description.get('name')}: unknown waveform kind {kind!r}")


def descriptions(args):
    """Stage descriptions from the case set, or the one that the options give."""
    if args.cases:
        path = Path(args.cases)
        try:
            stages = json.loads(path.read_text())["stages"]
        except (ValueError, KeyError, TypeError) as error:
            raise stage.StageError(f"{path}: not a stage set ({error})") from None
        chosen = [d for d in stages if (not args.sample or d.get("sample")) and (not args.name or d["name"] in args.name)]
        if not chosen:
            raise stage.StageError(f"{path}: no stage matches the options")
        return chosen
    if not (args.spef and args.net and args.cell and args.pin):
        raise stage.StageError("give SPEF, --net, --cell and --pin, or --cases FILE")
    if (args.ramp is None) == (args.pwl is None):
        raise stage.StageError("give one of --ramp TIME and --pwl FILE")
    edges = [args.edge] if args.edge else ["rise", "fall"]
    return [{"name": f"{args.net} {edge}", "spef": args.spef, "net": args.net, "cell": args.cell, "pin": args.pin,
             "edge": edge, "state": _state(args.state), "ramp": args.ramp, "pwl": args.pwl,
             "waveform": "ramp" if args.ramp else "user"} for edge in edges]


def stage_of(description, args, models, designs, thresholds):
    """A Stage and its truth case from a description."""
    path = description["spef"]
    designs.setdefault(path, spef.read(path))
    net = designs[path].net(description["net"])
    driver = net.driver()
    if driver.cell != description["cell"]:
        raise stage.StageError(f"net {net.name} is driven by {driver.cell or 'no cell'} ({driver.name}), "
                               f"not {description['cell']}")
    cell_model = _cell_model(models, args.build, args.corner, description["cell"])
    arc = _arc(cell_model, description["pin"], description.get("state"))
    rises = description["edge"] == "rise"
    vdd = float(cell_model.vdd)
    if description.get("pwl"):
        shape = waveform.read_pwl(description["pwl"])
        rises = bool(shape.volts[-1] > shape.volts[0])
    elif "ramp" in description:
        shape = waveform.ramp(rises, parse_time(description["ramp"], 1e-12), vdd, thresholds)
    else:
        shape = _waveform(description, rises, vdd, thresholds)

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


def stage_command(args):
    thresholds = kit.read_liberty_header(kit.liberty_path(args.corner)).thresholds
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
        for load in item.net.loads():
            receiver = result.receivers.get(load.name) if result.receivers else None
            mine = receiver.measured if receiver is not None else None
            failure = result.failure or (mine.failure if mine is not None else "no receiver result")
            row = {
                "stage": description["name"], "net": item.net.name, "class": classes.classify(item.net),
                "cell": item.cell_model.cell, "pin": item.arc.pin, "waveform": description.get("waveform", "user"),
                "load": load.name, "input_edge": edge, "order": result.order, "model": result.model,
                "delay_s": None if failure else float(mine.delay), "slew_s": None if failure else float(mine.slew),
                "failure": failure,
            }
            if measured is not None:
                theirs = measured["receivers"][load.name]
                row["truth_delay_s"], row["truth_slew_s"] = theirs["delay_s"], theirs["slew_s"]
                if theirs["failure"]:
                    row["failure"] = "; ".join(filter(None, (row["failure"], f"truth: {theirs['failure']}")))
                for key in ("delay", "slew"):
                    mine_value, truth_value = row[f"{key}_s"], row[f"truth_{key}_s"]
                    row[f"{key}_error_s"] = None if None in (mine_value, truth_value) else mine_value - truth_value
            rows.append(row)
    failed = sum(bool(row["failure"]) for row in rows)

    if args.json:
        print(json.dumps(rows, indent=1))
        return 1 if failed else 0
    for row in rows:
        line = (f"{row['stage']:<14} {row['load']:<24} {row['input_edge']:<4} order {row['order']} "
                f"{row['model'] or '-':<5} delay {_time(row['delay_s'], 1e-12):>8} ps  slew {_time(row['slew_s'], 1e-12):>8} ps")
        if "truth_delay_s" in row:
            line += (f"  ngspice {_time(row['truth_delay_s'], 1e-12):>8} ps, {_time(row['truth_slew_s'], 1e-12):>8} ps"
                     f"  error {_time(row['delay_error_s'], 1e-12):>7} ps, {_time(row['slew_error_s'], 1e-12):>7} ps")
        print(line + (f"  FAILED: {row['failure']}" if row["failure"] else ""))
    print(f"{len(built)} stages, {len(rows)} receivers, {failed} failed; integration {1e3 * seconds / max(len(built), 1):.1f} ms a stage")
    if args.truth:
        _print_worst(rows)
    return 1 if failed else 0


def _print_worst(rows):
    """The worst delay and slew error against ngspice per net class."""
    for key in ("delay", "slew"):
        worst = {}
        for row in rows:
            error = row.get(f"{key}_error_s")
            if error is None:
                continue
            share = abs(error) / max(0.05 * abs(row[f"truth_{key}_s"]), 2e-12)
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
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise OptionError(f"--workers {text}: give a whole number of 1 or more, or leave --workers out for one a core")
    return value


def interrupted(command, interrupt):
    """The line that an interrupted command prints."""
    stopped = getattr(interrupt, "stopped", None)
    if stopped is None:
        return f"onpole {command}: interrupted"
    return f"onpole {command}: interrupted; {stopped} ngspice {'run' if stopped == 1 else 'runs'} stopped"


def first_line(error):
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__


def main(argv=None):
    parser = argparse.ArgumentParser(prog="onpole", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    base = argparse.ArgumentParser(add_help=False)
    base.add_argument("--corner", default="tt_025C_1v80")
    base.add_argument("--build", default="build")
    base.add_argument("--debug", action="store_true", help="show the traceback of an error")
    common = argparse.ArgumentParser(add_help=False, parents=[base])
    common.add_argument("--cells", nargs="+", default=CELLS)

    characterise = commands.add_parser("characterise", parents=[common], help="build CSM models of cells with ngspice")
    characterise.add_argument("--workers", help="ngspice workers, 1 or more (default: one a core)")
    characterise.add_argument("--force", action="store_true", help="redo every cell, even one whose model file is kept")
    characterise.set_defaults(run=characterise_command)

    liberty_parser = commands.add_parser(
        "liberty", parents=[common], help="write Liberty by playing the models into lumped loads"
    )
    liberty_parser.add_argument("--pending", default=str(PENDING))
    liberty_parser.set_defaults(run=liberty_command)

    wire = commands.add_parser("wire", parents=[base], help="S2P, Elmore and noise metrics of every load of a SPEF")
    wire.add_argument("spef")
    wire.add_argument("--net", help="one net only")
    wire.add_argument("--ramp", required=True, help="0 to 100 %% ramp time at the driving point: 20ps, or a number in the SPEF's time unit")
    wire.add_argument("--no-pin-cap", action="store_true", help="take the SPEF's capacitance alone, without receiver pins")
    wire.add_argument("--edge", choices=("rise", "fall"), default="rise", help="edge whose pin capacitance the receivers get")
    wire.add_argument("--hold", type=float, help="victim holding resistance in ohms, for coupled nets")
    wire.add_argument("--json", action="store_true", help="print one JSON list of objects")
    wire.set_defaults(run=wire_command)

    studies = commands.add_parser("study", help="studies against ngspice").add_subparsers(dest="study", required=True)
    study_parser = studies.add_parser(
        "wire", parents=[base], help="the wire models against ngspice on linear RC nets, and the wire gate")
    study_parser.add_argument("spef", nargs="*", help="SPEF files (default: the validation nets)")
    study_parser.add_argument("--ramps", nargs="+", help="ramp times such as 20ps (default: 20ps 200ps)")
    study_parser.add_argument("--holders", nargs="+", type=float, help="victim holders in ohms (default: 300 3000)")
    study_parser.add_argument("--gate", action="store_true", help="judge the wire gate against signoff/pending")
    study_parser.add_argument("--pending", default=str(PENDING))
    study_parser.add_argument("--workers", help="ngspice workers, 1 or more (default: one a core)")
    study_parser.set_defaults(run=study_command)

    budget_parser = studies.add_parser(
        "budget", parents=[base], help="each stage's error split into driver, load, receiver and integration shares")
    budget_parser.add_argument("--cases", default=budget.CASES, help="a stage set (default: the development stages)")
    budget_parser.add_argument("--sample", action="store_true", help="only the stages marked as the CI sample")
    budget_parser.add_argument("--name", nargs="+", help="only these stages")
    budget_parser.add_argument("--workers", help="ngspice workers, 1 or more (default: one a core)")
    budget_parser.set_defaults(run=budget_command)

    stage_parser = commands.add_parser("stage", parents=[base], help="the CSM driver into its net's reduced load")
    stage_parser.add_argument("spef", nargs="?")
    stage_parser.add_argument("--net")
    stage_parser.add_argument("--cell")
    stage_parser.add_argument("--pin")
    stage_parser.add_argument("--state", help="driver side inputs, such as B=1,C=1 (default: the first state that passes the edge)")
    stage_parser.add_argument("--edge", choices=("rise", "fall"), help="the input's edge (default: both)")
    stage_parser.add_argument("--ramp", help="the input ramp's table slew, such as 50ps, by the header's slew thresholds")
    stage_parser.add_argument("--pwl", help="a piecewise-linear input waveform file (time in s, volts)")
    stage_parser.add_argument("--cases", help="a stage set such as tests/cases/stages/development.json")
    stage_parser.add_argument("--sample", action="store_true", help="with --cases, only the stages marked as the CI sample")
    stage_parser.add_argument("--name", nargs="+", help="with --cases, only these stages")
    stage_parser.add_argument("--truth", action="store_true", help="run ngspice on the transistor netlists too")
    stage_parser.add_argument("--workers", help="ngspice workers, 1 or more (default: one a core)")
    stage_parser.add_argument("--json", action="store_true")
    stage_parser.set_defaults(run=stage_command)

    args = parser.parse_args(argv)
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
