"""Wire study and wire gate"""

import contextlib
import functools
import glob
import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from onpole import kit, ngspice
from onpole.histogram import counts as histogram_counts
from onpole.histogram import draw
from onpole.histogram import labels as histogram_labels
from onpole.wire import classes, metrics, moments, spef, truth
from onpole.wire.spef import WireError

VALIDATION = "tests/cases/nets/validation_*.spef"
RAMPS = (20e-12, 200e-12)
HOLDERS = (300.0, 3000.0)
PENDING = Path("signoff/pending")

# Bounds of the specification's gates
DELAY_SHARE = 0.05
DELAY_FLOOR = 2e-12
NOISE_SHARE = 0.05
NOISE_FLOOR = 5e-3

# Models by the product row's key, gated model first
DELAY_MODELS = {"product": "product_s", "s2p": "s2p_root_s", "elmore": "elmore_s", "elmore07": "elmore07_s"}
NOISE_MODELS = {"prima": "noise_prima_v", "closed_form": "noise_closed_form_v"}
MODELS = {"delay": DELAY_MODELS, "noise": NOISE_MODELS}
GATED = {"delay": "product", "noise": "prima"}
TRUTH_KEYS = {"delay": "delay_s", "noise": "peak_v"}
LABELS = {
    "product": "product", "s2p": "paper's S2P", "elmore": "Elmore", "elmore07": "0.7 Elmore",
    "prima": "PRIMA", "closed_form": "closed form",
}

# Histogram bin edges of the signed relative error in %; each bin holds low <= error < high
EDGES = (-50.0, -20.0, -10.0, -5.0, -2.0, -1.0, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 150.0)

MISS_KEY = "project:wire:miss"
TRUTH_ERRORS = (truth.TruthError, ngspice.NgspiceError, ngspice.RawError, WireError, OSError)


class StudyError(Exception):
    """The study has nothing to judge or an option that it cannot take."""


@dataclass
class Record:
    """One load at one ramp (and, for noise, one aggressor and holder): the truth and every model's figure.

    Delays are in s from the ramp's 50 % point and peaks in V for a 1 V aggressor ramp.
    """
    kind: str
    path: str
    net: str
    net_class: str
    load: str
    ramp: float
    truth: float | None
    values: dict
    hold: float | None = None
    aggressor: str | None = None
    model: str | None = None
    failure: str | None = None

    def error(self, name):
        """Model minus truth, or None without both."""
        value = self.values.get(name)
        if value is None or self.truth is None:
            return None
        return value - self.truth

    def relative(self, name):
        """Signed error over the truth's magnitude."""
        error = self.error(name)
        if error is None:
            return None
        if self.truth == 0:
            return 0.0 if error == 0 else math.copysign(math.inf, error)
        return error / abs(self.truth)

    def allowance(self):
        """The gate's bound for this record: the larger of the share of the truth and the floor."""
        if self.kind == "delay":
            return max(DELAY_SHARE * abs(self.truth), DELAY_FLOOR)
        return max(NOISE_SHARE * abs(self.truth), NOISE_FLOOR)

    def excess(self, name):
        """The error in units of the gate's bound, so that 1 is at the limit."""
        error = self.error(name)
        return None if error is None else abs(error) / self.allowance()

    def misses(self):
        """Whether the gated model's error lies past the gate's bound."""
        error = self.error(GATED[self.kind])
        return error is not None and abs(error) > self.allowance()

    def where(self):
        text = f"net {self.net} load {self.load} at ramp {self.ramp * 1e12:.4g} ps"
        if self.kind == "noise":
            text += f", aggressor {self.aggressor}, holder {self.hold:.4g} ohm"
        return text

    def describe(self, name):
        """The model's figure against the truth, with both errors."""
        if self.kind == "delay":
            scale, unit = 1e12, "ps"
        else:
            scale, unit = 1e3, "mV"
        value = self.values.get(name)
        if value is None or self.truth is None:
            return f"{LABELS[name]} {'-' if value is None else f'{value * scale:.4g} {unit}'} against ngspice " \
                   f"{'-' if self.truth is None else f'{self.truth * scale:.4g} {unit}'}"
        return (f"{LABELS[name]} {value * scale:.4g} {unit} against ngspice {self.truth * scale:.4g} {unit}, "
                f"error {100 * self.relative(name):+.3g} % ({self.error(name) * scale:+.3g} {unit}), "
                f"{self.excess(name):.3g} times the gate's bound")


@dataclass
class Job:
    kind: str
    path: str
    design: spef.Spef
    net: spef.Net
    ramp: float
    hold: float | None = None
    aggressor: spef.Net | None = None
    network: moments.Network | None = None


@dataclass
class Verdict:
    passed: bool
    lines: list = field(default_factory=list)


# Collection

def validation_paths(pattern=VALIDATION):
    paths = sorted(glob.glob(pattern))
    if not paths:
        raise StudyError(f"{pattern}: no SPEF file matches")
    return paths


def jobs(paths, ramps, holders):
    """One truth run a net and ramp with its coupling grounded, and one a victim, aggressor, ramp and holder."""
    result = []
    for path in paths:
        design = spef.read(path)
        for net in design.nets:
            for ramp in ramps:
                result.append(Job("delay", str(path), design, net, ramp, network=moments.network(net)))

            # Make each net of a coupled pair the victim of the other
            aggressors = metrics.coupled_nets(design, net)
            if aggressors and not holders:
                raise StudyError(f"{path}: net {net.name} is coupled and no victim holder is given")
            for aggressor in aggressors:
                for ramp in ramps:
                    for hold in holders:
                        network = moments.network(aggressor, victim=net, hold=hold)
                        result.append(Job("noise", str(path), design, net, ramp, hold, aggressor, network))
    return result


def _run_truth(truth_function, work, executor):
    """The truth of every job, or the error that stopped it."""
    if executor is None:
        calls = [functools.partial(truth_function, job.network, job.ramp) for job in work]
    else:
        futures = [executor.submit(truth_function, job.network, job.ramp) for job in work]
        calls = [future.result for future in futures]
    results = []
    for job, call in zip(work, calls):
        try:
            results.append((call(), None))
        except TRUTH_ERRORS as error:
            lines = str(error).strip().splitlines()
            source = job.net.name if job.aggressor is None else f"{job.aggressor.name} into victim {job.net.name}"
            results.append((None, f"ngspice truth of {source}: {lines[0] if lines else type(error).__name__}"))
    return results


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _truth_value(result, error, load, key):
    """The truth at a load, or the reason that there is none."""
    if error:
        return None, error
    if not isinstance(result, dict) or load not in result:
        return None, f"ngspice truth has no result for load {load}"
    value = result[load].get(key) if isinstance(result[load], dict) else None
    if not _finite(value):
        return None, f"ngspice truth {key} at load {load} is {value!r}"
    return float(value), None


def _product_values(row, models, gated, aggressor=None):
    """Each model's figure from a product row, and the reason that the row cannot be judged."""
    if row is None:
        return dict.fromkeys(models), "no product row"
    problems = [row["failure"]] if row.get("failure") else []
    values = {}
    for name, key in models.items():
        if key not in row:
            problems.append(f"product row has no {key}")
            values[name] = None
            continue
        value = row[key]
        if value is not None and not _finite(value):
            problems.append(f"{key} is {value!r}")
            value = None
        values[name] = None if value is None else float(value)
    if aggressor is not None and row.get("aggressor") != aggressor:
        problems.append(f"the product row gives the peak for aggressor {row.get('aggressor')}, not {aggressor}")
        values = dict.fromkeys(models)
    if values[gated] is None and not problems:
        problems.append(f"product row has no {models[gated]}")
    return values, "; ".join(problems) or None


def collect(paths, ramps, holders, truth_function, rows_function, executor=None):
    """The records of every load: truth_function(network, ramp) gives the truth by load name, and
    rows_function(design, ramp, hold) the product's rows (metrics.rows) of every load of a SPEF."""
    work = jobs(paths, ramps, holders)
    truths = _run_truth(truth_function, work, executor)

    # Compute the product rows once a file, ramp and holder
    product = {}

    def rows_of(job, hold):
        key = (job.path, job.ramp, hold)
        if key not in product:
            product[key] = {(row["net"], row["load"]): row for row in rows_function(job.design, job.ramp, hold)}
        return product[key]

    # Take the delays of a file with coupled nets from the rows at its first holder
    coupled = {job.path for job in work if job.kind == "noise"}

    records = []
    for job, (result, error) in zip(work, truths):
        if job.kind == "delay":
            rows = rows_of(job, holders[0] if job.path in coupled else None)
            aggressor = None
        else:
            rows = rows_of(job, job.hold)
            aggressor = job.aggressor.name
        net_class = classes.classify(job.net)
        models = MODELS[job.kind]
        for load in job.net.loads():
            row = rows.get((job.net.name, load.name))
            measured, truth_failure = _truth_value(result, error, load.name, TRUTH_KEYS[job.kind])
            values, product_failure = _product_values(row, models, GATED[job.kind], aggressor)
            failure = "; ".join(text for text in (truth_failure, product_failure) if text) or None
            records.append(Record(
                kind=job.kind, path=job.path, net=job.net.name, net_class=net_class, load=load.name, ramp=job.ramp,
                truth=measured, values=values, hold=job.hold, aggressor=aggressor,
                model=None if row is None else row.get("model"), failure=failure))
    return records


# Figures

def histogram(records, kind, name):
    """Counts of the signed relative error in % over the bins of EDGES, below the first edge first; and the
    number of records without a figure."""
    chosen = [record.relative(name) for record in records if record.kind == kind]
    found = [100.0 * relative for relative in chosen if relative is not None]
    return histogram_counts(found, EDGES), len(chosen) - len(found)


def bin_labels():
    return histogram_labels(EDGES)


def by_class(records):
    """Records by net class, in the order of CLASSES, with the classes that have none left out."""
    grouped = {name: [] for name in classes.CLASSES}
    for record in records:
        grouped[record.net_class].append(record)
    return {name: group for name, group in grouped.items() if group}


def histogram_table(records, kind):
    """A text table of the histograms of every model of a kind."""
    models = list(MODELS[kind])
    labels = bin_labels()
    columns = [histogram(records, kind, name) for name in models]
    width = max(len(label) for label in labels + ["no figure"])
    heads = [LABELS[name] for name in models]
    lines = ["  " + f"{'error in %':<{width}}" + "".join(f" {head:>12}" for head in heads)]
    for number, label in enumerate(labels):
        lines.append("  " + f"{label:<{width}}" + "".join(f" {counts[number]:>12}" for counts, _ in columns))
    lines.append("  " + f"{'no figure':<{width}}" + "".join(f" {missing:>12}" for _, missing in columns))
    return lines


def _first_largest(records, kind, measure):
    found, top = None, None
    for record in records:
        if record.kind != kind:
            continue
        value = measure(record)
        if value is not None and (found is None or value > top):
            found, top = record, value
    return found


def worst(records, kind, name):
    """The record of a kind whose model error is largest against the gate's bound; the first on a tie."""
    return _first_largest(records, kind, lambda record: record.excess(name))


def largest(records, kind, name):
    """The record of a kind with the largest relative model error; the first on a tie."""
    def size(record):
        relative = record.relative(name)
        return None if relative is None else abs(relative)
    return _first_largest(records, kind, size)


def plot(records, folder):
    """One PNG a net class with the histogram of every model; the paths written."""
    # Import matplotlib here, because it costs about half a second and only the study draws
    from matplotlib.figure import Figure

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for net_class, group in by_class(records).items():
        kinds = [kind for kind in MODELS if any(record.kind == kind for record in group)]
        figure = Figure(figsize=(9, 1 + 3.5 * len(kinds)))
        for number, kind in enumerate(kinds, 1):
            series = [(LABELS[name], histogram(group, kind, name)[0]) for name in MODELS[kind]]
            draw(figure.add_subplot(len(kinds), 1, number), series, EDGES, "signed relative error in %",
                 "loads" if kind == "delay" else "victim loads",
                 f"{net_class}: {'50 % delay' if kind == 'delay' else 'peak noise'} against ngspice")

        # Place the axes by hand, since tight_layout costs more than the drawing
        figure.subplots_adjust(left=0.08, right=0.97, top=1 - 0.35 / (1 + 3.5 * len(kinds)),
                               bottom=1.3 / (1 + 3.5 * len(kinds)), hspace=0.9)
        path = folder / f"{net_class}.png"
        figure.savefig(path, format="png", dpi=80)
        written.append(path)
    return written


def _percent(record, name):
    return "-" if record is None else f"{100 * record.relative(name):+.3g} %"


def report(records):
    """The study's text: histograms, the worst case a class and model, the model choice and the paper's claims."""
    lines = []
    for net_class, group in by_class(records).items():
        for kind in MODELS:
            chosen = [record for record in group if record.kind == kind]
            if not chosen:
                continue
            ramps = ", ".join(f"{ramp * 1e12:.4g} ps" for ramp in sorted({record.ramp for record in chosen}))
            what = "50 % delay" if kind == "delay" else "peak noise"
            lines.append(f"class {net_class}, {what}: {len(chosen)} records at ramps {ramps}, "
                         f"loads counted in bins of low <= error < high")
            lines += histogram_table(chosen, kind)
            lines.append("  largest relative error: " + ", ".join(
                f"{LABELS[name]} {_percent(largest(chosen, kind, name), name)}" for name in MODELS[kind]))
            for name in MODELS[kind]:
                found = worst(chosen, kind, name)
                if found is not None:
                    lines.append(f"  worst {LABELS[name]} against the gate's bound: {found.where()}: "
                                 f"{found.describe(name)}")
            failed = [record for record in chosen if record.failure]
            lines += [f"  FAILED: {record.where()}: {record.failure}" for record in failed]
            lines.append("")

    # Count the nets sent to PRIMA
    lines.append("model choice, nets sent to PRIMA of those judged, by ramp:")
    for net_class, group in by_class(records).items():
        choices = {}
        for record in group:
            if record.kind == "delay":
                choices.setdefault(record.ramp, {})[record.net] = record.model
        counts = ", ".join(
            f"{sum(model == 'prima' for model in nets.values())} of {len(nets)} at {ramp * 1e12:.4g} ps"
            for ramp, nets in sorted(choices.items()))
        if counts:
            lines.append(f"  {net_class}: {counts}")
    lines.append("")

    # Set the largest errors beside the paper's claims
    found = {name: largest(records, kind, name) for kind in MODELS for name in MODELS[kind]}
    lines.append(
        "The paper claims Elmore errors of up to 140 %, S2P errors under 5 % and peak noise within 1 % of SPICE. "
        "These are the paper's claims, not pass marks.")
    lines.append(
        f"Here the largest relative errors over every class are {_percent(found['elmore'], 'elmore')} for Elmore, "
        f"{_percent(found['elmore07'], 'elmore07')} for 0.7 Elmore, {_percent(found['s2p'], 's2p')} for the paper's "
        f"S2P, {_percent(found['product'], 'product')} for the product, "
        f"{_percent(found['closed_form'], 'closed_form')} for the paper's closed-form noise and "
        f"{_percent(found['prima'], 'prima')} for PRIMA noise.")
    return lines


# Gate

def read_pending(path=PENDING):
    """The wire-miss rows of the pending list by class, and the problems with the list."""
    path = Path(path)
    if not path.is_file():
        return {}, [f"{path}: pending list not found"]
    listed = {}
    problems = []
    pattern = re.compile(rf"^({re.escape(MISS_KEY)}\S*)(?:\s+(.*))?$")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = pattern.match(line.strip())
        if not match:
            continue
        key, reason = match.group(1), (match.group(2) or "").strip()
        net_class = key[len(MISS_KEY) + 1:] if key.startswith(MISS_KEY + ":") else None
        if net_class not in classes.CLASSES:
            problems.append(f"{path}:{number}: {key} names no net class; the classes are {', '.join(classes.CLASSES)}")
        elif not reason:
            problems.append(f"{path}:{number}: {key} has no reason")
        elif net_class in listed:
            problems.append(f"{path}:{number}: {key} is listed twice")
        else:
            listed[net_class] = reason
    return listed, problems


def _names(reason, record):
    """Whether a pending reason names the record's net, its load and an error figure."""
    tokens = set(re.split(r"[\s,;()]+", reason))
    figure = re.search(r"\d\s*(%|ps|mV)", reason)
    return record.net in tokens and record.load in tokens and figure is not None


def pending_row(net_class, record):
    """The pending row that lists a class by its worst miss."""
    name = GATED[record.kind]
    return f"{MISS_KEY}:{net_class}  {record.where()}: {record.describe(name)}"


def judge(records, listed, problems=()):
    """The wire gate over the records, against the listed classes and the problems of the list."""
    lines = [f"error: {problem}" for problem in problems]
    passed = not problems
    if not records:
        lines.append("error: no records to judge")
        passed = False

    # Fail on every record that cannot be judged
    for record in records:
        if record.failure:
            lines.append(f"error: {record.net_class}: {record.where()}: {record.failure}")
            passed = False

    # Charge each miss to its net class
    misses = {}
    for record in records:
        if not record.failure and record.misses():
            misses.setdefault(record.net_class, []).append(record)
            lines.append(f"miss: {record.net_class}: {record.where()}: {record.describe(GATED[record.kind])}")

    for net_class in classes.CLASSES:
        found = misses.get(net_class, [])
        reason = listed.get(net_class)
        if found:
            top = max(found, key=lambda record: record.excess(GATED[record.kind]))
            if reason is None:
                lines.append(f"error: class {net_class} misses at {len(found)} records and is not listed; "
                             f"list it in the pending list as: {pending_row(net_class, top)}")
                passed = False
                continue
            lines.append(f"listed: {net_class}: {len(found)} misses, worst {top.where()}: "
                         f"{top.describe(GATED[top.kind])}")
            if not any(_names(reason, record) for record in found):
                lines.append(f"error: the row of class {net_class} names no net, load and error of its misses: "
                             f"{reason!r}; write it as: {pending_row(net_class, top)}")
                passed = False
        elif reason is not None:
            judged = [record for record in records if record.net_class == net_class]
            if judged:
                top = max(judged, key=lambda record: record.excess(GATED[record.kind]) or 0.0)
                detail = f"worst {top.where()}: {top.describe(GATED[top.kind])}"
            else:
                detail = "no validation case of the class was judged"
            lines.append(f"error: class {net_class} is listed but no longer misses ({detail}); remove its row")
            passed = False

    counts = {kind: sum(record.kind == kind for record in records) for kind in MODELS}
    lines.append(f"wire gate: {'PASS' if passed else 'FAIL'} on {counts['delay']} load delays and "
                 f"{counts['noise']} victim peaks, delay bound the larger of {100 * DELAY_SHARE:g} % and "
                 f"{DELAY_FLOOR * 1e12:g} ps, noise bound the larger of {100 * NOISE_SHARE:g} % of the peak and "
                 f"{NOISE_FLOOR * 1e3:g} mV")
    return Verdict(passed, lines)


# Command

def product_rows(design, ramp, hold, slew_levels):
    """The product's rows of a SPEF without receiver pins."""
    return metrics.rows(design, ramp, slew_levels, hold=hold)


def _check_positive(values, what):
    values = list(values)
    if not values:
        raise StudyError(f"give at least one {what}")
    for value in values:
        if not _finite(value) or value <= 0:
            raise StudyError(f"{what} {value!r} must be a positive number")
    return values


def run(options, truth_function=None, rows_function=None, executor=None):
    """The study, and with options.gate the wire gate; the exit status.

    options holds paths (SPEF files, or None for the validation nets), ramps (s) and holders (ohm) or None for the
    defaults, gate, pending, build, corner and workers. Without truth_function, ngspice gives the truth through
    onpole.wire.truth on a process pool of options.workers.
    """
    paths = validation_paths() if options.paths is None else list(options.paths)
    if not paths:
        raise StudyError("give at least one SPEF file")
    ramps = _check_positive(RAMPS if options.ramps is None else options.ramps, "ramp time (s)")
    holders = _check_positive(HOLDERS if options.holders is None else options.holders, "victim holder (ohm)")

    # Bind the kit's slew thresholds for a rising ramp
    ngspice_truth = truth_function is None
    if truth_function is None or rows_function is None:
        thresholds = kit.read_liberty_header(kit.liberty_path(options.corner)).thresholds
        levels = (thresholds.slew_lower_rise, thresholds.slew_upper_rise)
        if rows_function is None:
            rows_function = functools.partial(product_rows, slew_levels=levels)
        if truth_function is None:
            truth_function = functools.partial(truth.truth, lower=levels[0], upper=levels[1], build=options.build)

    with contextlib.ExitStack() as stack:
        if ngspice_truth and executor is None:
            executor = stack.enter_context(
                ngspice.executor(options.workers, base=Path(options.build) / "run" / "study"))
        records = collect(paths, ramps, holders, truth_function, rows_function, executor)
    return _finish(records, options)


def _finish(records, options):
    """Print the study, write its figures and records, and judge the gate when asked."""
    for line in report(records):
        print(line)
    folder = Path(options.build) / "study"
    for path in plot(records, folder):
        print(f"wrote {path}")
    out = folder / "records.json"
    out.write_text(json.dumps([asdict(record) for record in records], indent=1) + "\n")
    print(f"wrote {out}")

    failed = sum(bool(record.failure) for record in records)
    print(f"wire study: {len(records)} records, {failed} failed")
    if not records:
        print("wire study: error: the SPEF files hold no load to judge")
        return 1
    if not options.gate:
        return 1 if failed else 0
    listed, problems = read_pending(options.pending)
    verdict = judge(records, listed, problems)
    for line in verdict.lines:
        print(line)
    return 0 if verdict.passed else 1
