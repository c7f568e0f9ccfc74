"""Wire delay and noise metrics of every load"""

import math
from dataclasses import dataclass, field

from onpole.wire import classes, moments, s2p, table
from onpole.wire.spef import WireError


@dataclass
class Counts:
    nets: int = 0
    loads: int = 0
    table: int = 0
    root_solve: int = 0
    failed: int = 0
    orders: dict = field(default_factory=dict)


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


def load_rows(net, ramp, pin_caps=None, counts=None):
    """Order, poles and the delays of every load of a net, with its coupling capacitors grounded."""
    counts = counts if counts is not None else Counts()
    net_class = classes.classify(net)
    reduced = reduce(net, pin_caps)
    point = reduced.point
    counts.nets += 1
    counts.orders[point.order] = counts.orders.get(point.order, 0) + 1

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
        failure = _failure(point, one_two, two_two, root, paired)
        counts.failed += failure is not None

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
            "failure": failure,
        })
    return rows


def noise(aggressor, victim, ramp, hold, pin_caps=None):
    """The paper's closed-form peak at each victim load for a 1 V aggressor ramp, by load name."""
    network = moments.network(aggressor, _pins_of(pin_caps, aggressor, victim), victim=victim, hold=hold)
    traced = moments.path_moments(network)
    point = s2p.driving_point(traced.y, network.rc_max)
    peaks = {}
    for name, node in network.held_loads.items():
        m = traced.at(node)
        transfer = s2p.transfer_one_two(point, m)
        peak = s2p.peak_noise(transfer, ramp)
        peaks[name] = {
            "aggressor": aggressor.name,
            "noise_closed_form_v": None if peak.failure else float(peak.value),
            "noise_time_s": None if peak.failure else float(peak.time),
            "noise_bound_v": float(s2p.noise_bound(m, ramp)),
            "failure": _failure(point, transfer, peak),
        }
    return peaks


def _larger(first, second):
    """The entry with the greater closed-form peak; a failed entry wins, so that it is seen."""
    if first is None:
        return second
    if first["failure"] or second["failure"]:
        return first if first["failure"] else second
    return second if second["noise_closed_form_v"] > first["noise_closed_form_v"] else first


def rows(spef, ramp, pin_caps=None, hold=None, names=None, counts=None):
    """Every load of the chosen nets; a victim load carries the largest peak over its aggressors."""
    if not math.isfinite(ramp) or ramp < 0:
        raise WireError(f"ramp time {ramp} s must be zero or positive")
    chosen = [spef.net(name) for name in names] if names else list(spef.nets)
    counts = counts if counts is not None else Counts()
    result = []
    for net in chosen:
        net_rows = load_rows(net, ramp, pin_caps, counts)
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
