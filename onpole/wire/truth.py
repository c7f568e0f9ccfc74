"""ngspice truth of a linear RC network"""

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onpole import ngspice
from onpole.wire import moments

TEMPLATE = "rc_net"

# The ramp starts after this share of its own duration, so that the raw file holds the flat input before the first
# corner and the input's 50 % point is measured on the same time points as the loads.
START_SHARE = 0.1

# The run ends this many times the slowest_bound after the ramp, which leaves the slowest mode at e^-5 of its size.
RUN_TIME_CONSTANTS = 5

# The maximum step resolves the ramp by RAMP_STEPS steps unless that would ask for more than POINT_LIMIT points over
# the run; the maximum step is then the run over POINT_LIMIT. Fast modes and the curved parts of each waveform are
# left to ngspice's truncation-error control at reltol 1e-6, which cuts the step wherever a waveform curves. The
# fastest modes of wire cut into 10 um segments last femtoseconds, and a maximum step that resolved them would ask
# for about a million points on a 5 ns run.
RAMP_STEPS = 200
POINT_LIMIT = 2000

CACHE = Path("truth") / "wire"
RESULT_KEYS = {"delay_s", "slew_s"}
HELD_KEYS = {"peak_v", "peak_time_s"}


class TruthError(Exception):
    """A network that the truth cannot run, a load whose waveform never reaches a level, or a garbled cache file."""


@dataclass(frozen=True)
class Job:
    """One truth run: a network, its ramp and the slew thresholds, with the net name for messages."""

    network: moments.Network
    ramp: float
    lower: float
    upper: float
    net: str | None = None
    key_extra: str = ""


# Time scales

def slowest_bound(network):
    """An upper bound on the slowest time constant of the network with the driving point grounded.

    Replacing each coupling capacitor by twice its value to ground at both of its nodes only grows the capacitance
    matrix (c (a - b)^2 <= 2 c (a^2 + b^2)), so every mode slows. The slowest time constant of that grounded forest is
    the Perron root of R C, with R the matrix of shared path resistance from ground, and that root is at most the
    largest row sum (Collatz and Wielandt), which is the largest Elmore delay from ground.
    """
    capacitance = np.array(network.ground_cap, dtype=float)
    for first, second, farads in network.couplings:
        capacitance[[first, second]] += 2.0 * farads

    # Sum the capacitance below each node
    parent = np.asarray(network.parent)
    below = capacitance.copy()
    for node in range(len(parent) - 1, -1, -1):
        if parent[node] >= 0:
            below[parent[node]] += below[node]

    # Sum resistance times capacitance away from the roots
    elmore = np.zeros(len(parent))
    for node, up in enumerate(parent):
        elmore[node] = (elmore[up] if up >= 0 else 0.0) + network.resistance[node] * below[node]
    return float(elmore.max())


def timing(network, ramp):
    """Ramp start, run length and maximum step of the truth run, in seconds."""
    start = START_SHARE * ramp
    stop = start + ramp + RUN_TIME_CONSTANTS * slowest_bound(network)
    return start, stop, max(ramp / RAMP_STEPS, stop / POINT_LIMIT)


# Deck

def _name(network, net):
    return net or f"driven from {network.nodes[network.driving]}"


def _check(network, ramp, name):
    if not (math.isfinite(ramp) and ramp > 0):
        raise TruthError(f"net {name}: ramp time {ramp!r} s must be above 0 s, since a PWL source needs a rising "
                         f"segment")
    count = len(network.nodes)
    parent = np.asarray(network.parent)
    if count == 0 or len(parent) != count or np.any(parent >= np.arange(count)) or parent.min() < -1:
        raise TruthError(f"net {name}: every parent must come before its children")
    if parent[network.driving] >= 0 or network.resistance[network.driving] != 0:
        raise TruthError(f"net {name}: the driving point {network.nodes[network.driving]} must be a root with no "
                         f"resistance")

    # Check element values
    for node, (up, ohms) in enumerate(zip(parent, network.resistance)):
        if node != network.driving and not 0 < ohms < math.inf:
            held = "its holder" if up < 0 else "its parent"
            raise TruthError(f"net {name}: node {network.nodes[node]} has {ohms} ohm to {held}; it needs a positive "
                             f"resistance")
    for node, farads in zip(network.nodes, network.ground_cap):
        if not 0 <= farads < math.inf:
            raise TruthError(f"net {name}: node {node} has {farads} F to ground")
    for first, second, farads in network.couplings:
        if not 0 <= farads < math.inf:
            raise TruthError(f"net {name}: coupling capacitor from {network.nodes[first]} to {network.nodes[second]} "
                             f"has {farads} F")
    if not network.loads:
        raise TruthError(f"net {name}: no load to measure")


def deck(network, ramp, net=None):
    """The deck of a network under a 0 to 1 V ramp of ramp seconds, and the SPICE name of every network node."""
    name = _name(network, net)
    _check(network, ramp, name)
    spice = {node: f"n{number}" for number, node in enumerate(network.nodes)}
    names = list(spice.values())

    # List resistors, holders and capacitors
    lines = []
    for node, (up, ohms) in enumerate(zip(network.parent, network.resistance)):
        if up >= 0:
            lines.append(f"R{node} {names[up]} {names[node]} {float(ohms)!r}")
        elif node != network.driving:
            lines.append(f"Rhold{node} {names[node]} 0 {float(ohms)!r}")
    for node, farads in enumerate(network.ground_cap):
        if farads > 0:
            lines.append(f"C{node} {names[node]} 0 {float(farads)!r}")
    for number, (first, second, farads) in enumerate(network.couplings):
        if farads > 0:
            lines.append(f"Ccouple{number} {names[first]} {names[second]} {float(farads)!r}")

    # Name the saved nodes
    saved = {network.driving: "driving point"}
    for label, node in {**network.loads, **network.held_loads}.items():
        saved[node] = f"{saved[node]}, {label}" if node in saved else label
    comments = [f"* {names[node]}: {label}" for node, label in saved.items()]
    vectors = " ".join(f"v({names[node]})" for node in saved)

    start, stop, step = timing(network, ramp)
    text = ngspice.render(
        TEMPLATE, net=name, ramp_text=f"{ramp * 1e12:.6g} ps", elements="\n".join(lines),
        driving=names[network.driving], start=repr(start), end=repr(start + ramp), saved="\n".join(comments),
        max_step=repr(step), stop=repr(stop), raw=f"{TEMPLATE}.raw", vectors=vectors,
    )
    return text, spice


# Measurement

def _crossing(time, volts, level):
    """First time the waveform reaches level, linearly interpolated between raw points, or None."""
    reached = np.flatnonzero(volts >= level)
    if len(reached) == 0:
        return None
    after = reached[0]
    if after == 0:
        return float(time[0])
    before = after - 1
    share = (level - volts[before]) / (volts[after] - volts[before])
    return float(time[before] + share * (time[after] - time[before]))


def _peak(time, volts):
    """Time and value of the largest |v|, refined by the parabola through that point and its neighbours, or None
    when the largest |v| is the first or last point."""
    top = int(np.argmax(np.abs(volts)))
    if top == 0 or top == len(volts) - 1:
        return None
    t = time[top - 1:top + 2] - time[top]
    v = volts[top - 1:top + 2]
    a, b, c = np.polyfit(t, v, 2)
    if a == 0 or not t[0] < -b / (2 * a) < t[2]:
        return float(time[top]), float(volts[top])
    return float(time[top] - b / (2 * a)), float(c - b * b / (4 * a))


def _thresholds(lower, upper):
    if not 0 < lower < upper < 1:
        raise TruthError(f"slew thresholds {lower!r} and {upper!r} must satisfy 0 < lower < upper < 1")


def _measure(network, ramp, lower, upper, folder, net):
    """The results by load and the ngspice version line of one run."""
    name = _name(network, net)
    _thresholds(lower, upper)
    text, spice = deck(network, ramp, net)
    run = ngspice.run(text, TEMPLATE, folder)
    plot = run.plots[0]
    time = plot["time"].real
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise TruthError(f"net {name}: {run.raw}: time does not increase over its {len(time)} points")

    def waveform(node):
        volts = plot[f"v({spice[network.nodes[node]]})"].real
        if not np.all(np.isfinite(volts)):
            raise TruthError(f"net {name}: {run.raw}: node {network.nodes[node]} has a non-finite value")
        return volts

    # Find the input's 50 % point
    start, _, _ = timing(network, ramp)
    middle = _crossing(time, waveform(network.driving), 0.5)
    if middle is None:
        raise TruthError(f"net {name}: the driving point never reaches 0.5 V")

    # Measure the driven loads
    results = {}
    for load, node in network.loads.items():
        volts = waveform(node)
        crossings = {}
        for level in (lower, 0.5, upper):
            crossings[level] = _crossing(time, volts, level)
            if crossings[level] is None:
                raise TruthError(f"net {name}: load {load} never reaches {level:g} V in the {time[-1]:.6g} s run, "
                                 f"last value {volts[-1]:.9g} V")
        results[load] = {"delay_s": crossings[0.5] - middle, "slew_s": crossings[upper] - crossings[lower]}

    # Find the held loads' peaks
    for load, node in network.held_loads.items():
        volts = waveform(node)
        peak = _peak(time, volts)
        if peak is None:
            end = "start" if np.argmax(np.abs(volts)) == 0 else "end"
            raise TruthError(f"net {name}: held load {load} has its largest value at the {end} of the "
                             f"{time[-1]:.6g} s run, last value {volts[-1]:.9g} V")
        results[load] = {"peak_v": peak[1], "peak_time_s": peak[0] - start}
    return results, ngspice.version(run.log)


def measure(network, ramp, lower, upper, folder=None, net=None):
    """Run the network in ngspice under a 0 to 1 V ramp at the driving point and measure every load.

    A load of the driven net gets delay_s (its 50 % crossing less the input's) and slew_s (from its first crossing
    of lower to its first of upper, in volts of the 1 V swing). A held load gets peak_v, the value of its largest
    |v|, and peak_time_s, its time from the start of the ramp.
    """
    return _measure(network, ramp, lower, upper, folder, net)[0]


# Cache

def elements(network):
    """The network's nodes and elements as plain values, for a cache key."""
    return {
        "nodes": list(network.nodes),
        "parent": np.asarray(network.parent).tolist(),
        "resistance": np.asarray(network.resistance, dtype=float).tolist(),
        "ground_cap": np.asarray(network.ground_cap, dtype=float).tolist(),
        "couplings": [[int(first), int(second), float(farads)] for first, second, farads in network.couplings],
    }


def key(network, ramp, lower, upper, key_extra=""):
    """The sha256 of everything a truth result depends on.

    That is the network's elements, the ramp and thresholds, the deck template, the rendered deck (which carries
    the step and run length) and this module's source, so that a change to the measurement also misses the cache.
    """
    text, _ = deck(network, ramp)
    inputs = {
        **elements(network),
        "driving": int(network.driving),
        "loads": {name: int(node) for name, node in network.loads.items()},
        "held_loads": {name: int(node) for name, node in network.held_loads.items()},
        "ramp": float(ramp),
        "lower": float(lower),
        "upper": float(upper),
        "template": ngspice.template(TEMPLATE).template,
        "deck": text,
        "source": Path(__file__).read_text(),
        "key_extra": key_extra,
    }
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


def _read_cache(path, digest, network):
    try:
        stored = json.loads(path.read_text())
        results = stored["results"]
        good = stored["key"] == digest and isinstance(results, dict)
    except (OSError, ValueError, KeyError, TypeError):
        good = False
    if good:
        expected = {**{load: RESULT_KEYS for load in network.loads}, **{load: HELD_KEYS for load in network.held_loads}}
        good = results.keys() == expected.keys() and all(
            isinstance(results[load], dict) and results[load].keys() == keys and
            all(isinstance(value, float) and math.isfinite(value) for value in results[load].values())
            for load, keys in expected.items())
    if not good:
        raise TruthError(f"{path}: truth cache file is garbled or does not match its name; delete it to run again")
    return results


def truth(network, ramp, lower, upper, build="build", key_extra="", net=None):
    """measure, cached as one JSON file under BUILD/truth/wire named by the inputs' key; a hit runs no ngspice."""
    _thresholds(lower, upper)
    _check(network, ramp, _name(network, net))
    digest = key(network, ramp, lower, upper, key_extra)
    folder = Path(build) / CACHE
    path = folder / f"{digest}.json"
    if path.exists():
        return _read_cache(path, digest, network)

    results, version = _measure(network, ramp, lower, upper, None, net)
    start, stop, step = timing(network, ramp)
    stored = {
        "key": digest,
        "net": net,
        "ramp_s": float(ramp),
        "lower": float(lower),
        "upper": float(upper),
        "key_extra": key_extra,
        "nodes": len(network.nodes),
        "start_s": start,
        "stop_s": stop,
        "max_step_s": step,
        "ngspice": version,
        "results": results,
    }

    ngspice.write_json(path, stored)
    return results


def truths(jobs, pool, build="build"):
    """truth of every job on a concurrent.futures executor such as onpole.ngspice.executor, in the jobs' order.

    The first job in order that fails raises TruthError naming the job, with the job's own error as its cause.
    """
    jobs = list(jobs)
    build = str(Path(build).resolve())
    futures = [pool.submit(truth, job.network, job.ramp, job.lower, job.upper, build, job.key_extra, job.net)
               for job in jobs]

    def describe(number):
        job = jobs[number]
        extra = f", {job.key_extra}" if job.key_extra else ""
        return f"truth job {number} (net {_name(job.network, job.net)}, ramp {job.ramp:.6g} s{extra})"

    return ngspice.in_order(futures, describe, TruthError)
