"""Wire delay and noise metrics of every load"""

import math
from dataclasses import dataclass, field

from onpole.wire import classes, moments, prima, s2p, table
from onpole.wire.spef import WireError

# A net keeps S2P only where every load's [2/2] ramp delay and slew lie within this share of the PRIMA figure,
# or within the floor, which is the load's 1.5 % share of the stage budget applied to the 2 ps floor.
CHOICE_SHARE = 0.015
CHOICE_FLOOR = 0.6e-12


@dataclass
class Counts:
    nets: int = 0
    loads: int = 0
    table: int = 0
    root_solve: int = 0
    failed: int = 0
    orders: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)


def _seconds(delay):
    return None if delay.failure else float(delay.value)


def _failure(*results):
    messages = [result.failure for result in results if result is not None and result.failure]
    return "; ".join(messages) or None


def coupled_nets(spef, net):
    """The nets that share a coupling capacitor with this one, in SPEF order."""
    own = net.nodes()
    others = {}
    for candidate in spef.nets:
        if candidate is net:
            continue
        theirs = candidate.nodes()
        if any(other in theirs for _, other, _ in net.couplings) or \
                any(other in own for _, other, _ in candidate.couplings):
            others[candidate.name] = candidate
    return list(others.values())


def _pins_of(pin_caps, *nets):
    """The receiver capacitances of these nets' loads alone."""
    if pin_caps is None:
        return None
    names = {load.name for net in nets for load in net.loads()}
    return {name: value for name, value in pin_caps.items() if name in names}


@dataclass
class Reduced:
    network: moments.Network
    traced: moments.Moments
    point: s2p.DrivingPoint
    transfers: dict


def reduce(net, pin_caps=None):
    """The S2P model of a net with its coupling capacitors grounded: both transfers of every load."""
    network = moments.network(net, _pins_of(pin_caps, net))
    traced = moments.path_moments(network)
    point = s2p.driving_point(traced.y, network.rc_max)
    transfers = {}
    for load in net.loads():
        m = traced.at(network.loads[load.name])
        transfers[load.name] = (s2p.transfer_one_two(point, m), s2p.transfer_two_two(point, m))
    return Reduced(network, traced, point, transfers)


def agrees(value, reference):
    return abs(value - reference) <= max(CHOICE_SHARE * abs(reference), CHOICE_FLOOR)


def _excess(value, reference):
    return abs(value - reference) / max(CHOICE_SHARE * abs(reference), CHOICE_FLOOR)


@dataclass
class Choice:
    model: str
    figures: dict
    worst: tuple | None
    failure: str | None = None


def choose(reduced, ramp, slew_levels):
    """S2P or PRIMA for a net: S2P only where every load's [2/2] delay and slew agree with the PRIMA model's.

    A failed S2P fit is a failure and never falls back to PRIMA, and a PRIMA figure that fails leaves the
    choice undecided, which is a failure too.
    """
    lower, upper = slew_levels
    reduction = prima.reduce(reduced.network)
    figures = {}
    failures = []
    worst = None
    for name, (_, two_two) in reduced.transfers.items():
        results = {
            "two_two_s": s2p.ramp_delay(two_two, ramp),
            "two_two_slew_s": s2p.ramp_slew(two_two, ramp, lower, upper),
            "prima_s": reduction.ramp_delay(name, ramp),
            "prima_slew_s": reduction.ramp_slew(name, ramp, lower, upper),
        }
        figures[name] = {key: _seconds(result) for key, result in results.items()}
        failure = _failure(*results.values())
        if failure:
            failures.append(f"{name}: {failure}")
            continue

        # Keep the load that lies furthest outside its agreement
        for what, mine, theirs in (("delay", "two_two_s", "prima_s"), ("slew", "two_two_slew_s", "prima_slew_s")):
            excess = _excess(figures[name][mine], figures[name][theirs])
            if worst is None or excess > worst[3]:
                worst = (name, what, figures[name][mine] - figures[name][theirs], excess)

    if reduced.point.failure:
        return Choice("s2p", figures, worst, f"S2P fit: {reduced.point.failure}")
    if failures:
        return Choice("undecided", figures, worst, "; ".join(failures))
    keep = worst is None or worst[3] <= 1.0
    return Choice("s2p" if keep else "prima", figures, worst)


def load_rows(net, ramp, slew_levels, pin_caps=None, counts=None):
    """Order, poles, the delays of every load and the model choice of a net, with its coupling capacitors grounded."""
    counts = counts if counts is not None else Counts()
    net_class = classes.classify(net)
    reduced = reduce(net, pin_caps)
    point = reduced.point
    choice = choose(reduced, ramp, slew_levels)
    counts.nets += 1
    counts.orders[point.order] = counts.orders.get(point.order, 0) + 1
    counts.models[choice.model] = counts.models.get(choice.model, 0) + 1

    rows = []
    for load in net.loads():
        m = reduced.traced.at(reduced.network.loads[load.name])
        one_two, two_two = reduced.transfers[load.name]
        root = s2p.ramp_delay(one_two, ramp)
        paired = s2p.ramp_delay(two_two, ramp)

        # Look the paper's delay up in the table, which holds two-pole responses only
        looked_up, inside = (None, False)
        if point.order == 2 and not one_two.failure:
            looked_up, inside = table.delay(one_two, ramp)
        elif not root.failure:
            looked_up = root.value
        counts.loads += 1
        counts.table += bool(inside)
        counts.root_solve += not inside
        failure = "; ".join(text for text in (_failure(point, one_two, two_two, root, paired), choice.failure) if text)
        counts.failed += bool(failure)
        figures = choice.figures[load.name]
        product = figures["two_two_s"] if choice.model == "s2p" else figures["prima_s"]
        product_slew = figures["two_two_slew_s"] if choice.model == "s2p" else figures["prima_slew_s"]

        rows.append({
            "net": net.name,
            "class": net_class,
            "load": load.name,
            "order": point.order,
            "poles": [float(p) for p in point.poles],
            "s2p_table_s": None if looked_up is None else float(looked_up),
            "s2p_root_s": _seconds(root),
            "two_two_s": _seconds(paired),
            "elmore_s": float(s2p.elmore(m)),
            "elmore07_s": float(s2p.elmore07(m)),
            "m3_traced_s3": float(m[3]),
            "m3_two_two_s3": None if two_two.failure else float(two_two.moment(3)),
            "in_table": bool(inside),
            "model": choice.model,
            "product_s": None if failure else product,
            "product_slew_s": None if failure else product_slew,
            **figures,
            "choice_worst": None if choice.worst is None else {
                "load": choice.worst[0], "figure": choice.worst[1], "difference_s": choice.worst[2],
                "share_of_allowed": choice.worst[3]},
            "failure": failure or None,
        })
    return rows


def noise(aggressor, victim, ramp, hold, pin_caps=None):
    """The paper's closed-form peak at each victim load for a 1 V aggressor ramp, by load name."""
    network = moments.network(aggressor, _pins_of(pin_caps, aggressor, victim), victim=victim, hold=hold)
    traced = moments.path_moments(network)
    point = s2p.driving_point(traced.y, network.rc_max)
    reduction = prima.reduce(network)
    peaks = {}
    for name, node in network.held_loads.items():
        m = traced.at(node)
        transfer = s2p.transfer_one_two(point, m)
        peak = s2p.peak_noise(transfer, ramp)
        reduced = reduction.peak(name, ramp)
        peaks[name] = {
            "aggressor": aggressor.name,
            "noise_closed_form_v": None if peak.failure else float(peak.value),
            "noise_time_s": None if peak.failure else float(peak.time),
            "noise_bound_v": float(s2p.noise_bound(m, ramp)),
            "noise_prima_v": None if reduced.failure else float(reduced.value),
            "noise_prima_time_s": None if reduced.failure else float(reduced.time),
            "failure": _failure(point, transfer, peak, reduced),
        }
    return peaks


def _larger(first, second):
    """The entry with the greater PRIMA peak; a failed entry wins, so that it is seen."""
    if first is None:
        return second
    if first["failure"] or second["failure"]:
        return first if first["failure"] else second
    return second if abs(second["noise_prima_v"]) > abs(first["noise_prima_v"]) else first


def rows(spef, ramp, slew_levels, pin_caps=None, hold=None, names=None, counts=None):
    """Every load of the chosen nets; a victim load carries the largest peak over its aggressors."""
    if not math.isfinite(ramp) or ramp < 0:
        raise WireError(f"ramp time {ramp} s must be zero or positive")
    chosen = [spef.net(name) for name in names] if names else list(spef.nets)
    counts = counts if counts is not None else Counts()
    result = []
    for net in chosen:
        net_rows = load_rows(net, ramp, slew_levels, pin_caps, counts)
        aggressors = coupled_nets(spef, net)
        if aggressors and hold is None:
            raise WireError(f"net {net.name} is coupled to {aggressors[0].name}; give the victim holder with --hold OHMS")

        # Keep the largest peak at each victim load
        worst = {}
        for aggressor in aggressors:
            for name, entry in noise(aggressor, net, ramp, hold, pin_caps).items():
                worst[name] = _larger(worst.get(name), entry)
        for row in net_rows:
            entry = worst.get(row["load"])
            if entry is None:
                continue
            row.update({key: value for key, value in entry.items() if key != "failure"})
            if entry["failure"]:
                counts.failed += row["failure"] is None
                row["failure"] = "; ".join(text for text in (row["failure"], entry["failure"]) if text)
        result += net_rows
    return result
