"""ngspice truth of linear RC networks against exact responses"""

import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg
from scipy.optimize import brentq

from onpole import ngspice
from onpole.wire import moments, s2p, spef, truth
from onpole.wire.spef import Connection, Net
from onpole.wire.truth import TruthError

NETS = Path(__file__).resolve().parent / "cases" / "nets"
LOWER, UPPER = 0.2, 0.8
FEMTO = 1e-15


def relative(value, exact):
    return (value - exact) / abs(exact)


def kilohm():
    return moments.network(spef.read(NETS / "degenerate.spef").net("kilohm_50ff"))


def ladder():
    """Two RC sections: 200 ohm into 30 fF, then 800 ohm into 50 fF, a load at each node."""
    connections = [Connection("u1:Y", "I", "O"), Connection("u2:A", "I", "I"), Connection("u3:A", "I", "I")]
    net = Net("ladder", 80 * FEMTO, connections, [("u2:A", 30 * FEMTO), ("u3:A", 50 * FEMTO)], [],
              [("u1:Y", "u2:A", 200.0), ("u2:A", "u3:A", 800.0)])
    return moments.network(net)


def coupled_pair(hold=300.0):
    design = spef.read(NETS / "development_coupled.spef")
    return moments.network(design.net("coupled_1000a"), victim=design.net("coupled_1000b"), hold=hold)


# Exact responses

def one_pole(tau, ramp, t):
    """Response of 1 - e^(-t/tau) to a 0 to 1 ramp of duration ramp from t = 0."""
    if t <= ramp:
        return (t - tau * -math.expm1(-t / tau)) / ramp
    return 1.0 - tau / ramp * math.expm1(ramp / tau) * math.exp(-t / tau)


def first_crossing(function, level, end, points=4001):
    times = np.linspace(0.0, end, points)
    values = np.array([function(t) for t in times])
    after = int(np.flatnonzero(values >= level)[0])
    return brentq(lambda t: function(t) - level, times[after - 1], times[after], xtol=1e-22, rtol=1e-15)


def dense(network):
    """Dense G and C over every node, built here from the network's element lists."""
    count = len(network.nodes)
    conductance = np.zeros((count, count))
    capacitance = np.diag(np.array(network.ground_cap, dtype=float))
    for node, (up, ohms) in enumerate(zip(network.parent, network.resistance)):
        if up >= 0:
            conductance[np.ix_([node, up], [node, up])] += np.array([[1, -1], [-1, 1]]) / ohms
        elif ohms > 0:
            conductance[node, node] += 1.0 / ohms
    for first, second, farads in network.couplings:
        capacitance[np.ix_([first, second], [first, second])] += np.array([[1, -1], [-1, 1]]) * farads
    return conductance, capacitance


class Modal:
    """Exact response of every node to a 0 to 1 ramp at the driving point, from the modes of C x' + G x = b u'.

    With v = d u + x on the free nodes and d the DC gain, the ramp's slope drives each mode z_j of the pencil
    (C, G) through mu_j z_j' + z_j = w_j u'; a mode with mu_j = 0 (a node without capacitance) follows u' at once.
    """

    def __init__(self, network, ramp):
        conductance, capacitance = dense(network)
        free = np.arange(len(network.nodes)) != network.driving
        self.free = np.flatnonzero(free)
        g_ff = conductance[np.ix_(free, free)]
        self.gain = np.linalg.solve(g_ff, -conductance[free, network.driving])
        drive = -(capacitance[np.ix_(free, free)] @ self.gain + capacitance[free, network.driving])
        self.mu, self.shapes = scipy.linalg.eigh(capacitance[np.ix_(free, free)], g_ff)
        self.mu[self.mu < 1e-12 * self.mu.max()] = 0.0
        self.weights = self.shapes.T @ drive
        self.ramp = ramp

    def _modes(self, t, derivative=False):
        ramp, slow = self.ramp, self.mu > 0
        z = np.zeros(len(self.mu))
        tau = self.mu[slow]
        scale = self.weights[slow] / ramp
        if derivative:
            z[slow] = scale * np.exp(-min(t, ramp) / tau) / tau
            if t > ramp:
                z[slow] = -scale * -np.expm1(-ramp / tau) * np.exp(-(t - ramp) / tau) / tau
            return z
        z[slow] = scale * -np.expm1(-min(t, ramp) / tau) * np.exp(-max(t - ramp, 0.0) / tau)
        z[~slow] = self.weights[~slow] / ramp if 0 < t < ramp else 0.0
        return z

    def voltage(self, node, t):
        row = np.flatnonzero(self.free == node)[0]
        return float(self.gain[row] * min(max(t / self.ramp, 0.0), 1.0) + self.shapes[row] @ self._modes(t))

    def slope(self, node, t):
        row = np.flatnonzero(self.free == node)[0]
        return float(self.gain[row] * (0 < t < self.ramp) / self.ramp + self.shapes[row] @ self._modes(t, True))

    def peak(self, node, end, points=4001):
        """Time and value of the largest |v|, where the slope changes sign."""
        times = np.linspace(0.0, end, points)
        top = int(np.argmax(np.abs([self.voltage(node, t) for t in times])))
        when = brentq(lambda t: self.slope(node, t), times[top - 1], times[top + 1], xtol=1e-22, rtol=1e-15)
        return when, self.voltage(node, when)


# Against exact responses

@pytest.mark.ngspice
@pytest.mark.parametrize("ramp", [20e-12, 200e-12])
def test_one_pole_against_hand(run_folder, ramp):
    network = kilohm()
    tau = 1000.0 * 50 * FEMTO
    load = "kilohm_50ff_load1:A"
    measured = truth.measure(network, ramp, LOWER, UPPER, net="kilohm_50ff")[load]

    # Solve the one-pole ramp response by hand
    response = lambda t: one_pole(tau, ramp, t)
    end = ramp + 10 * tau
    delay = first_crossing(response, 0.5, end) - ramp / 2
    slew = first_crossing(response, UPPER, end) - first_crossing(response, LOWER, end)
    print(f"1 kohm into 50 fF at {ramp * 1e12:g} ps: delay {measured['delay_s'] * 1e12:.5f} ps against "
          f"{delay * 1e12:.5f} ps by hand, slew {measured['slew_s'] * 1e12:.5f} ps against {slew * 1e12:.5f} ps")
    assert abs(relative(measured["delay_s"], delay)) < 1e-3
    assert abs(relative(measured["slew_s"], slew)) < 2e-3


@pytest.mark.ngspice
def test_two_sections_against_two_poles(run_folder):
    network = ladder()
    ramp = 20e-12
    traced = moments.path_moments(network)
    point = s2p.driving_point(traced.y, network.rc_max)
    assert point.order == 2 and point.failure is None
    print(f"poles {point.poles[0]:.6g} and {point.poles[1]:.6g} /s, dense {moments.dense_poles(network)}")
    measured = truth.measure(network, ramp, LOWER, UPPER, net="ladder")

    # Two sections have exactly two poles, so the paper's form matching m0* and m1* is the exact transfer
    for load, node in network.loads.items():
        transfer = s2p.transfer_one_two(point, traced.at(node))
        delay = s2p.ramp_delay(transfer, ramp).value
        response = lambda t: float(s2p.ramp_response(transfer, ramp, t))
        end = ramp + 10 * network.rc_max
        slew = first_crossing(response, UPPER, end) - first_crossing(response, LOWER, end)
        print(f"{load}: delay {measured[load]['delay_s'] * 1e12:.5f} ps against {delay * 1e12:.5f} ps, "
              f"slew {measured[load]['slew_s'] * 1e12:.5f} ps against {slew * 1e12:.5f} ps")
        assert abs(relative(measured[load]["delay_s"], delay)) < 1e-3
        assert abs(relative(measured[load]["slew_s"], slew)) < 1e-3


@pytest.mark.ngspice
def test_held_victim_against_modes(run_folder):
    network = coupled_pair()
    ramp = 20e-12
    measured = truth.measure(network, ramp, LOWER, UPPER, net="coupled_1000a")
    exact = Modal(network, ramp)
    _, stop, _ = truth.timing(network, ramp)
    assert set(measured) == set(network.loads) | set(network.held_loads)

    # Compare the aggressor's loads
    for load, node in network.loads.items():
        delay = first_crossing(lambda t: exact.voltage(node, t), 0.5, stop) - ramp / 2
        print(f"aggressor {load}: delay {measured[load]['delay_s'] * 1e12:.5f} ps against {delay * 1e12:.5f} ps")
        assert abs(relative(measured[load]["delay_s"], delay)) < 1e-3

    # Compare the victim's peaks
    for load, node in network.held_loads.items():
        when, value = exact.peak(node, stop)
        print(f"victim {load} at 300 ohm: peak {measured[load]['peak_v'] * 1e3:.5f} mV at "
              f"{measured[load]['peak_time_s'] * 1e12:.4f} ps against {value * 1e3:.5f} mV at {when * 1e12:.4f} ps")
        assert value > 0
        assert abs(relative(measured[load]["peak_v"], value)) < 5e-3
        assert abs(relative(measured[load]["peak_time_s"], when)) < 5e-3


# Deck

def test_deck_names_and_values():
    network = coupled_pair()
    text, names = truth.deck(network, 20e-12, net="coupled_1000a")
    print(text.splitlines()[0])
    assert text.startswith("* onpole: linear RC network of coupled_1000a, 20 ps ramp")
    assert names == {node: f"n{number}" for number, node in enumerate(network.nodes)}
    assert "Rhold1 n1 0 300.0" in text.splitlines()
    corners = re.search(r"^Vdrive n0 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert [float(word) for word in corners] == pytest.approx([0, 0, 2e-12, 0, 22e-12, 1], rel=1e-12, abs=0)
    assert sum(line.startswith("Ccouple") for line in text.splitlines()) == len(network.couplings)
    saved = re.search(r"^write \S+ (.*)$", text, re.MULTILINE).group(1).split()
    assert saved[0] == "v(n0)" and len(saved) == 1 + len(network.loads) + len(network.held_loads)


def test_timing_bounds_the_slowest_mode():
    # The bound must hold over the dense solve's slowest mode, and the maximum step must follow its rules
    for network in (kilohm(), ladder(), coupled_pair(300.0), coupled_pair(3000.0)):
        slowest = -1.0 / moments.dense_poles(network)[0]
        bound = truth.slowest_bound(network)
        print(f"{network.nodes[0]}: slowest mode {slowest * 1e12:.3f} ps, bound {bound * 1e12:.3f} ps")
        assert slowest <= bound * (1 + 1e-9) and bound < 2.0 * slowest
    start, stop, step = truth.timing(kilohm(), 20e-12)
    assert (start, stop, step) == pytest.approx((2e-12, 22e-12 + 250e-12, 272e-12 / 2000), rel=1e-12)
    start, stop, step = truth.timing(kilohm(), 2000e-12)
    assert step == pytest.approx(10e-12, rel=1e-12)


@pytest.mark.parametrize("ramp", [0.0, -1e-12, math.inf, math.nan])
def test_ramp_must_be_positive(ramp):
    with pytest.raises(TruthError, match="ramp time") as caught:
        truth.deck(kilohm(), ramp, net="kilohm_50ff")
    print(caught.value)


@pytest.mark.parametrize("lower, upper", [(0.8, 0.2), (0.0, 0.8), (0.2, 1.0), (0.5, 0.5)])
def test_thresholds_must_be_ordered(tmp_path, lower, upper):
    with pytest.raises(TruthError, match="thresholds") as caught:
        truth.truth(kilohm(), 20e-12, lower, upper, build=tmp_path)
    print(caught.value)


def test_garbled_network():
    network = kilohm()
    network.resistance = np.array([0.0, -5.0])
    with pytest.raises(TruthError, match="-5.0 ohm") as caught:
        truth.deck(network, 20e-12)
    print(caught.value)


# Measurement helpers

def test_crossing_off_grid_and_in_last_interval():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    volts = np.array([0.0, 0.1, 0.7, 1.0])
    assert truth._crossing(time, volts, 0.4) == pytest.approx(2.0)
    assert truth._crossing(time, volts, 0.9) == pytest.approx(3.0 + 2.0 / 3.0)
    assert truth._crossing(time, volts, 1.0) == pytest.approx(4.0)
    assert truth._crossing(time, volts, 1.01) is None

    # Take the first of two crossings
    assert truth._crossing(time, np.array([0.0, 0.6, 0.2, 0.9]), 0.5) == pytest.approx(5.0 / 6.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak_takes_the_larger_lobe(sign):
    time = np.linspace(0.0, 10.0, 41)
    positive = 0.3 - 0.05 * (time - 2.0) ** 2
    negative = -(0.2 * sign + 0.3) + 0.05 * (time - 7.0) ** 2
    volts = np.where(time < 4.5, np.maximum(positive, 0.0), np.minimum(negative, 0.0))
    when, value = truth._peak(time, volts)
    expected = (2.0, 0.3) if sign < 0 else (7.0, -0.5)
    print(f"lobes of 0.3 and {-(0.2 * sign + 0.3):g}: peak {value:.6g} at {when:.6g}")
    assert (when, value) == pytest.approx(expected)

    # Place the vertex off the grid
    shifted = np.maximum(0.4 - 0.2 * (time - 3.1) ** 2, 0.0)
    assert truth._peak(time, shifted) == pytest.approx((3.1, 0.4))


def test_peak_at_either_end_is_refused():
    time = np.linspace(0.0, 1.0, 11)
    assert truth._peak(time, time) is None
    assert truth._peak(time, 1.0 - time) is None


@pytest.mark.ngspice
def test_level_never_reached(run_folder):
    network = kilohm()
    ramp = 20e-12
    start, stop, _ = truth.timing(network, ramp)
    tau = 1000.0 * 50 * FEMTO
    last = one_pole(tau, ramp, stop - start)
    print(f"1 kohm into 50 fF: {last:.6f} V at the end of the run")

    # Measure just below the last value and fail just above it
    below = truth.measure(network, ramp, LOWER, last - 2e-3, net="kilohm_50ff")
    print(f"slew to {last - 2e-3:.6f} V: {below['kilohm_50ff_load1:A']['slew_s'] * 1e12:.4f} ps")
    with pytest.raises(TruthError) as caught:
        truth.measure(network, ramp, LOWER, last + 2e-3, net="kilohm_50ff")
    print(caught.value)
    message = str(caught.value)
    assert "net kilohm_50ff: load kilohm_50ff_load1:A never reaches" in message
    assert float(re.search(r"last value (\S+) V", message).group(1)) == pytest.approx(last, abs=1e-4)


# Cache

@pytest.mark.ngspice
def test_cache(run_folder, tmp_path, counted_runs):
    network = kilohm()
    first = truth.truth(network, 20e-12, LOWER, UPPER, build=tmp_path, net="kilohm_50ff")
    files = list((tmp_path / "truth" / "wire").glob("*.json"))
    assert len(counted_runs) == 1 and len(files) == 1
    stamp = files[0].stat().st_mtime_ns

    # Read the second call from the file
    second = truth.truth(network, 20e-12, LOWER, UPPER, build=tmp_path, net="kilohm_50ff")
    print(f"two calls, {len(counted_runs)} ngspice run: {second}")
    assert second == first and len(counted_runs) == 1
    assert files[0].stat().st_mtime_ns == stamp
    stored = json.loads(files[0].read_text())
    assert files[0].stem == stored["key"]
    assert stored["net"] == "kilohm_50ff" and stored["ramp_s"] == 20e-12
    assert (stored["lower"], stored["upper"]) == (LOWER, UPPER)
    assert stored["ngspice"].startswith("ngspice-")

    # Miss on a changed ramp, threshold, element or extra key
    changed = kilohm()
    changed.ground_cap = changed.ground_cap * 1.001
    truth.truth(network, 21e-12, LOWER, UPPER, build=tmp_path)
    truth.truth(network, 20e-12, 0.1, UPPER, build=tmp_path)
    truth.truth(changed, 20e-12, LOWER, UPPER, build=tmp_path)
    truth.truth(network, 20e-12, LOWER, UPPER, build=tmp_path, key_extra="second")
    assert len(counted_runs) == 5
    assert len(list((tmp_path / "truth" / "wire").glob("*.json"))) == 5


@pytest.mark.ngspice
@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("kilohm_50ff_load1:A", "other:A"),
    lambda text: re.sub(r'"delay_s": ([^,\n]+)', r'"delay_s": "\1"', text),
], ids=["cut short", "wrong load", "value not a number"])
def test_garbled_cache_file(run_folder, tmp_path, garble):
    truth.truth(kilohm(), 20e-12, LOWER, UPPER, build=tmp_path)
    path = next((tmp_path / "truth" / "wire").glob("*.json"))
    path.write_text(garble(path.read_text()))
    with pytest.raises(TruthError, match="garbled") as caught:
        truth.truth(kilohm(), 20e-12, LOWER, UPPER, build=tmp_path)
    print(caught.value)


# Failing runs

def wrap_ngspice(folder, monkeypatch, after):
    """Put an ngspice on PATH that runs the real one and then does after in the run folder."""
    real = shutil.which("ngspice")
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\n"{real}" "$@" || exit $?\n{after}\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.ngspice
@pytest.mark.parametrize("after, words", [
    ("rm rc_net.raw", "no raw file was written"),
    ("truncate -s -9 rc_net.raw", "truncated"),
    ("printf 'Titel: rc\\nBinary:\\n' > rc_net.raw", "header line is garbled"),
], ids=["missing", "truncated", "garbled header"])
def test_damaged_raw_file(run_folder, tmp_path, monkeypatch, after, words):
    wrap_ngspice(tmp_path / "bin", monkeypatch, after)
    with pytest.raises(ngspice.NgspiceError, match=words) as caught:
        truth.truth(kilohm(), 20e-12, LOWER, UPPER, build=tmp_path)
    print(caught.value.reason)
    assert not list((tmp_path / "truth" / "wire").glob("*.json"))


@pytest.mark.ngspice
def test_ngspice_error_line(run_folder, tmp_path, monkeypatch):
    # Give ngspice a template with a resistor line that it ignores with a warning
    text = (ngspice.TEMPLATES / "rc_net.sp").read_text().replace("$elements", "$elements\nRbroken $driving")
    (tmp_path / "rc_net.sp").write_text(text)
    monkeypatch.setattr(ngspice, "TEMPLATES", tmp_path)
    with pytest.raises(ngspice.NgspiceError, match="ignored") as caught:
        truth.measure(kilohm(), 20e-12, LOWER, UPPER)
    print(caught.value.reason)


# Many jobs on a pool

@pytest.mark.ngspice
def test_jobs_on_a_pool(run_folder, tmp_path):
    jobs = [truth.Job(kilohm(), ramp, LOWER, UPPER, net="kilohm_50ff") for ramp in (200e-12, 20e-12)]
    jobs.append(truth.Job(ladder(), 20e-12, LOWER, UPPER, net="ladder"))
    with ngspice.executor(2, base=tmp_path / "run") as pool:
        results = truth.truths(jobs, pool, build=tmp_path)
        alone = [truth.truth(job.network, job.ramp, LOWER, UPPER, build=tmp_path / "alone") for job in jobs]
        print(f"{len(results)} jobs on 2 workers: {[round(r[next(iter(r))]['delay_s'] * 1e12, 4) for r in results]} ps")
        assert results == alone
        assert {path.name for path in (tmp_path / "run" / f"pid{os.getpid()}").iterdir()} <= {"worker0", "worker1"}

        # Name the first failing job
        jobs.insert(1, truth.Job(kilohm(), 0.0, LOWER, UPPER, net="kilohm_50ff"))
        with pytest.raises(TruthError, match=r"truth job 1 \(net kilohm_50ff, ramp 0 s\)") as caught:
            truth.truths(jobs, pool, build=tmp_path)
        print(caught.value)
