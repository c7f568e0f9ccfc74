"""Stage error budget"""

import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from onpole import nldm, stage, truth, waveform
from onpole.histogram import counts, draw
from onpole.wire import classes, metrics, s2p

CASES = "tests/cases/stages/development.json"

# The budget lines of the architecture's Accuracy gates section, as shares of a stage's scale
BUDGET = {"driver": 0.015, "load": 0.015, "receiver": 0.01, "integration": 0.01}
GATE_SHARE = 0.05
GATE_FLOOR = 2e-12

# A share is divided by the larger of the truth's delay and the delay at which the stage bound's floor takes over,
# so that each budget line holds the same share of the bound at every delay.
SCALE_FLOOR = GATE_FLOOR / GATE_SHARE

# onpole's own split adds up to its total error, and so does today's
SHARES = ("receiver", "load", "driver", "integration", "total")
TODAY = ("kit_table", "own_table", "netlist", "wire", "today_total")
SLEW_SHARES = SHARES
LABELS = {
    "receiver": "receiver (transistors against pin capacitance)",
    "load": "load (full net against reduced model)",
    "driver": "driver (transistors against CSM)",
    "integration": "integration (step against half step)",
    "total": "onpole against ngspice",
    "kit_table": "kit table at the lumped load",
    "own_table": "onpole's Liberty at the lumped load",
    "netlist": "kit table less onpole's Liberty",
    "wire": "lumped load plus Elmore",
    "today_total": "kit table plus Elmore against ngspice",
}
BINS = (-20.0, -10.0, -5.0, -2.0, -1.5, -1.0, -0.5, 0.5, 1.0, 1.5, 2.0, 5.0, 10.0, 20.0)

# The runs of one stage, in the order the truth runs them
RUNS = ("truth", "pin_caps", "reduced", "lumped")


class BudgetError(Exception):
    """A study that cannot be made: a missing or failed truth result, or a garbled case."""


# Shares

def receiver_share(truth_value, pin_caps_value):
    """Receivers as pin capacitors against receivers as transistors, on the full net with the transistor driver."""
    return pin_caps_value - truth_value


def load_share(pin_caps_value, reduced_value):
    """The reduced model against the full net, both with the transistor driver and pin capacitors."""
    return reduced_value - pin_caps_value


def driver_share(reduced_value, half_step_value):
    """The CSM, integrated at half onpole's step, against the transistor driver, both into the reduced model."""
    return half_step_value - reduced_value


def integration_share(onpole_value, half_step_value):
    """onpole's integration against the same CSM and load at half the step."""
    return onpole_value - half_step_value


def table_share(table_value, lumped_value):
    """A Liberty table at the lumped load against the transistor driver into that load in ngspice."""
    return table_value - lumped_value


def wire_share(lumped_value, elmore, truth_value):
    """The lumped driving-point delay plus the load's Elmore delay against the truth on the full net."""
    return lumped_value + elmore - truth_value


def shares(figures):
    """Delay shares of onpole's split and today's, and slew shares of onpole's split, in seconds.

    figures holds the delays truth_s, pin_caps_s, reduced_s, lumped_s, onpole_s, half_step_s, kit_s, own_s and
    elmore_s, and the slews truth_slew_s, pin_caps_slew_s, reduced_slew_s, onpole_slew_s and half_step_slew_s.
    own_s may be None (the cell is not in onpole's Liberty); the shares that need it are then None.
    """
    def split(suffix):
        f = {key: figures[f"{key}{suffix}"] for key in ("truth", "pin_caps", "reduced", "onpole", "half_step")}
        return {
            "receiver": receiver_share(f["truth"], f["pin_caps"]),
            "load": load_share(f["pin_caps"], f["reduced"]),
            "driver": driver_share(f["reduced"], f["half_step"]),
            "integration": integration_share(f["onpole"], f["half_step"]),
            "total": f["onpole"] - f["truth"],
        }

    delay = split("_s")
    own = figures["own_s"]
    delay.update({
        "kit_table": table_share(figures["kit_s"], figures["lumped_s"]),
        "own_table": None if own is None else table_share(own, figures["lumped_s"]),
        "netlist": None if own is None else figures["kit_s"] - own,
        "wire": wire_share(figures["lumped_s"], figures["elmore_s"], figures["truth_s"]),
        "today_total": figures["kit_s"] + figures["elmore_s"] - figures["truth_s"],
    })
    return delay, split("_slew_s")


def scale(truth_value):
    return max(abs(truth_value), SCALE_FLOOR)


# Records

@dataclass
class Record:
    """One load of one stage, with its figures and shares; failure names what is missing."""

    stage: str
    net: str
    net_class: str
    cell: str
    pin: str
    edge: str
    waveform: str
    load: str
    model: str | None
    figures: dict = field(default_factory=dict)
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    failure: str | None = None

    def relative(self, kind, name):
        """A share over the load's scale, or None when the share is missing."""
        values = self.delay if kind == "delay" else self.slew
        value = values.get(name)
        if value is None:
            return None
        return value / scale(self.figures["truth_s" if kind == "delay" else "truth_slew_s"])

    def where(self):
        return (f"{self.stage}: {self.load} of {self.net} ({self.net_class}), {self.cell} {self.pin} {self.edge}, "
                f"{self.waveform}")


def worst(records, kind, name):
    """The record with the largest share in size, and its signed relative share; the first on a tie."""
    found, top = None, None
    for record in records:
        value = record.relative(kind, name)
        if value is not None and (found is None or abs(value) > abs(top)):
            found, top = record, value
    return found, top


def median(records, kind, name):
    values = [v for v in (record.relative(kind, name) for record in records) if v is not None]
    return float(np.median(values)) if values else None


def by_class(records):
    grouped = {name: [] for name in classes.CLASSES}
    for record in records:
        grouped.setdefault(record.net_class, []).append(record)
    return {name: group for name, group in grouped.items() if group}


def over_budget(records):
    """(share, record, relative) for each onpole share whose worst delay share exceeds its budget line."""
    found = []
    for name, line in BUDGET.items():
        record, value = worst(records, "delay", name)
        if record is not None and abs(value) > line:
            found.append((name, record, value))
    return found


# Collection

def _input_slew(item, thresholds):
    """The input waveform's slew by the header's thresholds, as the table of a driving stage would give it."""
    wave = item.waveform
    rises = bool(wave.volts[-1] > wave.volts[0])
    measured = waveform.measure(wave.times, wave.volts, float(wave.times[0]), float(item.cell_model.vdd),
                                thresholds, rises)
    if measured.failure:
        raise BudgetError(f"net {item.net.name}: the input waveform has no slew: {measured.failure}")
    return measured.slew


def _table(path, item, output_rises, slew, load, what):
    """Delay of a Liberty's table for the stage's arc, or None with the reason when the file lacks the cell."""
    try:
        delay, _ = nldm.arc_tables(path, item.cell_model.cell, item.arc.pin, output_rises, when=dict(item.arc.state),
                                   sense=item.arc.sense)
    except nldm.NldmError as error:
        if what == "kit":
            raise BudgetError(f"kit table of {item.cell_model.cell} pin {item.arc.pin}: {error}") from None
        return None, str(error)
    return delay.lookup(slew, load), None


def truth_cases(case, receivers, model):
    """The four truth runs of a stage in the order of RUNS; the reduced one needs onpole's model choice."""
    variants = {
        "truth": case,
        "pin_caps": replace(case, pin_caps=dict(receivers)),
        "reduced": replace(case, pin_caps=dict(receivers), load="reduced", model=model),
        "lumped": replace(case, pin_caps=dict(receivers), load="lumped"),
    }
    return [variants[name] for name in RUNS]


def collect(built, descriptions, truth_function, kit_liberty, own_liberty, thresholds):
    """The records of every load of every stage.

    built holds (Stage, truth.Case, input edge) as onpole.cli.stage_of makes them. truth_function runs a list of
    truth.Case in order, as truth.stage_truths does on a pool, and raises naming the first case that fails. A stage
    whose onpole result or truth measurement failed gives records that carry the failure.
    """
    items = [item for item, _, _ in built]
    results = stage.integrate(items)
    forced = [replace(item, model=result.model) for item, result in zip(items, results)]
    half = stage.integrate(forced, 2 * stage.MAX_STEPS, stage.VOLTAGE_STEP / 2)

    # Run the truth of every stage that onpole could reduce
    cases, owners = [], []
    for number, ((item, case, _), result) in enumerate(zip(built, results)):
        if result.model in ("s2p", "prima"):
            cases += truth_cases(case, item.receivers, result.model)
            owners += [number] * len(RUNS)
    measured = truth_function(cases)
    if len(measured) != len(cases):
        raise BudgetError(f"the truth returned {len(measured)} results for {len(cases)} runs")
    runs = {}
    for number, name, value in zip(owners, RUNS * (len(cases) // len(RUNS)), measured):
        runs.setdefault(number, {})[name] = value

    records = []
    for number, ((item, case, edge), result, halved) in enumerate(zip(built, results, half)):
        description = descriptions[number]
        output_rises = (edge == "rise") == (item.arc.sense == "positive_unate")
        reduced = metrics.reduce(item.net, item.receivers)
        lumped = float(reduced.traced.y[1])
        slew = _input_slew(item, thresholds)
        kit_value, _ = _table(kit_liberty, item, output_rises, slew, lumped, "kit")
        own_value, own_reason = _table(own_liberty, item, output_rises, slew, lumped, "own")

        # Take the driving pin of a net with no receivers, such as a lumped load, as its one load
        loads = [load.name for load in item.net.loads()] or [None]
        for load in loads:
            record = Record(description["name"], item.net.name, classes.classify(item.net), item.cell_model.cell,
                            item.arc.pin, edge, description.get("waveform", "user"),
                            load or item.net.driver().name, result.model)
            records.append(record)
            problems = []
            if own_reason:
                record.figures["own_reason"] = own_reason
            for label, value in (("onpole", result), ("half step", halved)):
                failure = value.failure or _onpole_at(value, load).failure
                if failure:
                    problems.append(f"{label}: {failure}")
            if number not in runs:
                record.failure = "; ".join(problems) or "no truth runs"
                continue
            for name in RUNS:
                theirs = _truth_at(runs[number][name], load)
                if theirs["failure"]:
                    problems.append(f"truth with {name.replace('_', ' ')}: {theirs['failure']}")
            if problems:
                record.failure = "; ".join(problems)
                continue

            # Gather the figures
            mine, halved_mine = _onpole_at(result, load), _onpole_at(halved, load)
            figures = {f"{name}_s": _truth_at(runs[number][name], load)["delay_s"] for name in RUNS}
            figures.update({f"{name}_slew_s": _truth_at(runs[number][name], load)["slew_s"] for name in RUNS})
            elmore = 0.0 if load is None else float(s2p.elmore(reduced.traced.at(reduced.network.loads[load])))
            figures.update({
                "onpole_s": float(mine.delay), "onpole_slew_s": float(mine.slew),
                "half_step_s": float(halved_mine.delay), "half_step_slew_s": float(halved_mine.slew),
                "kit_s": float(kit_value), "own_s": None if own_value is None else float(own_value),
                "elmore_s": elmore, "input_slew_s": float(slew), "lumped_farads": lumped,
            })
            record.figures.update(figures)
            record.delay, record.slew = shares(figures)
    return records


def _onpole_at(result, load):
    """onpole's measurement at a receiver, or at the driving point where load is None."""
    return result.driving_point if load is None else result.receivers[load].measured


def _truth_at(measured, load):
    """The truth's figures at a receiver, or at the driving point where load is None."""
    return measured["driving_point"] if load is None else measured["receivers"][load]


# Report

def _percent(value):
    return "-" if value is None else f"{100 * value:+.3g} %"


def _table_lines(group, kind, names):
    lines = [f"  {'share':<46} {'budget':>7} {'worst':>10} {'median':>10}"]
    for name in names:
        _, top = worst(group, kind, name)
        line = f"  {LABELS[name]:<46} {_budget_text(name, kind):>7} {_percent(top):>10} " \
               f"{_percent(median(group, kind, name)):>10}"
        if kind == "delay" and name in BUDGET and top is not None and abs(top) > BUDGET[name]:
            line += "  over its budget line"
        lines.append(line)
    return lines


def _budget_text(name, kind):
    if kind != "delay":
        return ""
    if name in BUDGET:
        return f"{100 * BUDGET[name]:g} %"
    return f"{100 * GATE_SHARE:g} %" if name == "total" else ""


def report(records):
    """The study's text: the table of each net class, the worst stage of each share, and the lines exceeded."""
    good = [record for record in records if not record.failure]
    lines = [f"error budget: {len(records)} loads of {len({r.stage for r in records})} stages, {len(good)} with "
             f"every figure; shares are signed and divided by the larger of ngspice's delay (or slew) and "
             f"{SCALE_FLOOR * 1e12:g} ps", ""]
    for net_class, group in by_class(good).items():
        models = sorted({str(record.model) for record in group})
        lines.append(f"class {net_class}: {len(group)} loads, load model {', '.join(models)}")
        lines.append(" 50 % delay, onpole's split")
        lines += _table_lines(group, "delay", SHARES)
        lines.append(" 50 % delay, today's split")
        lines += _table_lines(group, "delay", TODAY)
        lines.append(" slew, onpole's split")
        lines += _table_lines(group, "slew", SLEW_SHARES)
        lines.append("")

    # Name the worst stage of each share
    lines.append("worst load of each delay share over every class:")
    for name in SHARES + TODAY:
        record, top = worst(good, "delay", name)
        if record is not None:
            lines.append(f"  {LABELS[name]}: {_percent(top)} ({record.delay[name] * 1e12:+.3g} ps of "
                         f"{record.figures['truth_s'] * 1e12:.4g} ps) at {record.where()}")
    lines.append("")

    # Say which budget lines are exceeded
    for name, record, value in over_budget(good):
        lines.append(f"over budget: the {name} share reaches {_percent(value)} against its line of "
                     f"{100 * BUDGET[name]:g} %, at {record.where()}")
    missing = sorted({record.figures.get("own_reason") for record in good if record.figures.get("own_reason")})
    lines += [f"onpole's Liberty gives no table: {reason}" for reason in missing]
    lines += [f"FAILED: {record.where()}: {record.failure}" for record in records if record.failure]
    return lines


def verdict(records, listed, pending):
    """The study's verdict as lines, the last one the verdict itself, and whether it fails.

    listed holds the budget lines that the pending list (the file pending) names as not met. The study fails when a
    line is exceeded that the list does not name. A named line that holds on these stages is noted, since a sample
    of the stages cannot show that it holds on all of them.
    """
    judged = [record for record in records if not record.failure]
    if not judged:
        raise BudgetError(f"no load of these {len(records)} records has every figure, so no share can be judged")
    exceeded = [name for name, _, _ in over_budget(judged)]
    lines = [f"note: {pending} lists the {name} share as not met, and it lies within its line on these stages"
             for name in BUDGET if name in listed and name not in exceeded]
    unlisted = [name for name in exceeded if name not in listed]

    def shares(names):
        return f"the {' and '.join(names)} share{'s' if len(names) > 1 else ''}"

    if not exceeded:
        lines.append("verdict: within budget, every onpole share lies within its budget line on these stages")
    elif unlisted:
        lines.append(f"verdict: over budget on {shares(unlisted)}, which {pending} does not list")
    else:
        keys = ", ".join(f"project:budget:{name}_share" for name in exceeded)
        lines.append(f"verdict: over budget on {shares(exceeded)}, listed in {pending} as {keys}")
    return lines, bool(unlisted)


def histogram(records, kind, name):
    found = [record.relative(kind, name) for record in records]
    return counts([100.0 * value for value in found if value is not None], BINS)


def plot(records, folder):
    """One PNG a net class with histograms of the delay shares of both splits; the paths written."""
    # Import matplotlib here, because it costs about half a second and only the study draws
    from matplotlib.figure import Figure

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for net_class, group in by_class([r for r in records if not r.failure]).items():
        figure = Figure(figsize=(12, 8))
        for number, (title, names) in enumerate((("onpole's split", SHARES[:-1]), ("today's split", TODAY[:-1])), 1):
            series = [(LABELS[name], histogram(group, "delay", name)) for name in names]
            draw(figure.add_subplot(2, 1, number), series, BINS,
                 f"signed share of the larger of the ngspice delay and {SCALE_FLOOR * 1e12:g} ps, in %", "loads",
                 f"{net_class}: 50 % delay error by part, {title}", legend_outside=True)

        # Place the axes by hand, since tight_layout costs more than the drawing
        figure.subplots_adjust(left=0.06, right=0.7, top=0.95, bottom=0.14, hspace=0.9)
        path = folder / f"{net_class}.png"
        figure.savefig(path, format="png", dpi=80)
        written.append(path)
    return written


def write_records(records, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [{**record.__dict__} for record in records]
    path.write_text(json.dumps(rows, indent=1, default=_plain) + "\n")
    return path


def _plain(value):
    if isinstance(value, float) and not math.isfinite(value):
        return None
    raise TypeError(type(value).__name__)
