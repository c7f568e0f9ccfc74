"""Transistor-level reference runs"""

import numpy as np

from onpole import ngspice
from onpole.csm import characterise as ch
from onpole.csm.playback import ramp_duration

MAX_STEP = 1e-12
SETTLE_SHARE = 0.02


class TruthError(Exception):
    """A reference waveform did not reach a threshold."""


def first_crossing(t, v, level, rising, after=0.0):
    """First crossing of level in the given direction after a time, by linear interpolation."""
    above = v >= level if rising else v <= level
    start = np.searchsorted(t, after)
    for k in range(max(start, 1), len(t)):
        if above[k] and not above[k - 1]:
            share = (level - v[k - 1]) / (v[k] - v[k - 1])
            return t[k - 1] + share * (t[k] - t[k - 1])
    return None


def lumped(setup, pin, state, edge, slew, loads, window=None):
    """ngspice delay and transition of the cell into each lumped load for one input ramp.

    window is the simulated time after the ramp starts; by default it allows 50 kohm
    times the largest load after the ramp, which is generous for every cell built.
    """
    vdd = setup.vdd
    duration = float(ramp_duration(slew, edge))
    delay = 20e-12
    start, finish = (0.0, vdd) if edge.input_rises else (vdd, 0.0)
    out = ch.node(setup.output)
    instances = []
    vectors = [f"v({ch.node(pin)})"]
    for k, load in enumerate(loads):
        ports = [f"{out}{k}" if p == setup.output else ch.node(p) for p in setup.subcircuit.ports]
        instances.append(f"Xdut{k} " + " ".join(ports) + f" {setup.cell}")
        instances.append(f"Cload{k} {out}{k} 0 {load:.6g}")
        vectors.append(f"v({out}{k})")
    if window is None:
        window = duration + 400e-12 + 5e4 * max(loads)
    stop = delay + window
    name = ch._run_name(setup, "lumped", pin, "rise" if edge.input_rises else "fall", f"{slew * 1e12:.4g}ps")
    values = ch._frame(
        setup, pin=pin, state=ch._state_text(state), inputs=ch._side_sources(setup, state),
        in_node=ch.node(pin), start=f"{start:.6g}", finish=f"{finish:.6g}", delay=f"{delay:.6g}",
        end_ramp=f"{delay + duration:.9g}", instances="\n".join(instances), step=f"{MAX_STEP:.3g}",
        stop=f"{stop:.6g}", raw=f"{name}.raw", vectors=" ".join(vectors),
    )
    deck = ngspice.render("lumped", **values)
    plot = ngspice.run(deck, name).plots[0]
    t = plot["time"].real
    input_time = delay + duration * (edge.input_threshold if edge.input_rises else 1 - edge.input_threshold)
    levels = [edge.output_lower, edge.output_threshold, edge.output_upper]
    if not edge.output_rises:
        levels = levels[::-1]
    delays, transitions = [], []
    for k in range(len(loads)):
        v = plot[f"v({out}{k})"].real
        times = [first_crossing(t, v, level * vdd, edge.output_rises, after=delay) for level in levels]
        if any(time is None for time in times):
            raise TruthError(f"{name}: output {k} stops at {v[-1]:.4f} V short of its thresholds")
        delays.append(times[1] - input_time)
        transitions.append((times[2] - times[0]) / edge.slew_derate)
    return np.array(delays), np.array(transitions)
