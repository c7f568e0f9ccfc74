"""Stage calculation"""

import math
from dataclasses import dataclass

import numpy as np

from onpole import kit, waveform
from onpole.csm import playback
from onpole.wire import metrics, prima

# Integrator limits, as counts and voltages. A step moves the input, each driver state and each receiver by at
# most VOLTAGE_STEP. While the input is flat a step is at most the time since it became flat plus the step of the
# steepest input segment, so steps at most double there. No step is shorter than SMALLEST_SHARE of the time that
# the steepest input segment takes for a full swing.
VOLTAGE_STEP = 0.02
MAX_STEPS = 20000
NEWTON_ITERATIONS = playback.NEWTON_ITERATIONS
NEWTON_TOLERANCE = playback.NEWTON_TOLERANCE
JACOBIAN_STEPS = playback.JACOBIAN_STEPS
SMALLEST_SHARE = 1e-6

# An item ends after the input's last point once every waveform lies past the far slew threshold and has settled:
# it lies within SETTLE_SHARE of the supply from the driver's rest voltage for the final input, or QUIET_STEPS
# steps in a row have each moved nothing by more than STALL_SHARE of the voltage step (the time since the input
# ended then grows about 2^QUIET_STEPS times). Settling that close keeps a bump after the edge whole. An item that
# is quiet that long short of the far threshold has stalled and fails.
SETTLE_SHARE = 1e-3
STALL_SHARE = 1e-3
QUIET_STEPS = 8

# TR-BDF2 steps: a trapezoidal stage to t + GAMMA h, then a BDF2 stage to t + h, both of the form
# x = base + SHARE h f(x). The trapezoidal rule alone is not L-stable: the driving point's own mode, a few
# femtofarads behind a branch of tens of ohms, lasts femtoseconds, and steps of picoseconds made its rate change
# sign at every step (an inv_1 stage on a 1 mm star took 435 steps instead of 195).
GAMMA = 2 - math.sqrt(2)
SHARE = GAMMA / 2
LATE = 1 / (GAMMA * (2 - GAMMA))
EARLY = (1 - GAMMA) ** 2 / (GAMMA * (2 - GAMMA))

# The lumped first pass only sets the model choice's ramp and the merge's reference step, so it takes steps of
# COARSE voltage steps.
COARSE = 3.0

# A load branch whose time constant is below MERGE_SHARE of the stage's reference step is merged into the driving
# point's capacitance (design review row 16). The reference step is the voltage step over the fastest
# driving-point slope of the lumped first pass, or the steepest input step where that is shorter. Merging a branch
# of time constant tau moves the driving point by at most about tau times the branch's share of the capacitance,
# so no crossing moves by more than a tenth of a step.
MERGE_SHARE = 0.1

# A PRIMA net whose modal branches hold more than y1 by more than this share fails
NEAR_TOLERANCE = 1e-9

# The convolution weights switch to their power series below this |p h|
SERIES_LIMIT = 1e-2


class StageError(Exception):
    """A stage that cannot be set up: a garbled input waveform, an arc with no single output edge, a receiver that
    is not characterised or has no pin capacitance."""


@dataclass
class Stage:
    """A driver arc, its input waveform, its net and the receivers' pin capacitances by load name.

    batch, when given, is a playback batch whose arcs hold arc; otherwise one is made from the cell model.
    thresholds, when given, replace those of the corner's kit Liberty header. model, when given, is the load model
    ("s2p" or "prima") that the second pass takes in place of the model choice's, which is still made and reported.
    """

    cell_model: object
    arc: object
    waveform: object
    net: object
    receivers: dict
    corner: str
    thresholds: kit.Thresholds | None = None
    batch: object = None
    model: str | None = None


@dataclass
class Load:
    """The load at the driving point, a near capacitance and series-RC branches, and the transfer to each load.

    Each transfer is (direct, residues) of H(s) = direct + sum residues_i/(s - poles_i). step is the reference
    step that the merge was judged against.
    """

    model: str
    order: int
    near: float
    branches: tuple
    merged: tuple
    poles: tuple
    transfers: dict
    step: float


@dataclass
class Receiver:
    volts: np.ndarray
    slopes: np.ndarray
    measured: waveform.Measured


@dataclass
class StageResult:
    """The waveforms on the integration's time points with their slopes, and a measurement of each.

    A failed stage carries its failure and the waveforms up to its last values. A stage that failed before the
    second pass carries the lumped first pass's driving point and no receivers.
    """

    times: np.ndarray
    volts: np.ndarray
    slopes: np.ndarray
    driving_point: waveform.Measured | None
    receivers: dict
    order: int
    model: str | None
    load: Load | None
    choice: metrics.Choice | None
    ramp: float
    steps: int
    failure: str | None


# Receivers

def receiver_caps(net, models, output_rises, delimiter=":"):
    """Charge-over-swing pin capacitance of each load of a net for the arriving edge; models maps cell to CellModel."""
    key = "rise_capacitance" if output_rises else "fall_capacitance"
    caps = {}
    for load in net.loads():
        if load.kind != "I" or not load.cell:
            raise StageError(f"net {net.name}: load {load.name} is not an instance pin with a cell, so it has no "
                             f"characterised pin capacitance")
        if load.cell not in models:
            raise StageError(f"net {net.name}: load {load.name} is a {load.cell}, which is not characterised")
        pin = load.name.rpartition(delimiter)[2]
        pins = models[load.cell].meta.get("pins", {})
        if pin not in pins:
            raise StageError(f"net {net.name}: load {load.name}: {load.cell} has no input pin {pin}; its input pins "
                             f"are {', '.join(pins)}")
        if key not in pins[pin]:
            raise StageError(f"net {net.name}: load {load.name}: the model of {load.cell} has no {key} for pin {pin}")
        caps[load.name] = float(pins[pin][key])
    return caps


# Recursive convolution

def _weights(poles, step):
    """e^(p h), and the responses over a step to a unit input held and to a unit slope, for each pole."""
    x = poles * step
    grow = np.expm1(x)
    with np.errstate(divide="ignore", invalid="ignore"):
        held = grow / x
        sloped = (grow - x) / (x * x)

    # Sum the series where the closed forms cancel
    small = np.abs(x) < SERIES_LIMIT
    if np.any(small):
        y = x[small]
        held[small] = 1 + y * (1 / 2 + y * (1 / 6 + y * (1 / 24 + y * (1 / 120 + y / 720))))
        sloped[small] = 1 / 2 + y * (1 / 6 + y * (1 / 24 + y * (1 / 120 + y * (1 / 720 + y / 5040))))
    return grow + 1, step * held, step * step * sloped


def _advance(state, poles, step, start, end):
    """The states s_i = integral of e^(p_i (t - u)) v(u) du carried over one step on which v is linear.

    s(t + h) = e^(p h) s(t) + v(t) (e^(p h) - 1)/p + v' (e^(p h) - 1 - p h)/p^2, which is exact for a linear v.
    """
    decay, held, sloped = _weights(poles, step)
    return decay * state + start * held + (end - start) / step * sloped


def convolve(times, volts, direct, residues, poles):
    """The response of direct + sum k_i/(s - p_i) to a piecewise-linear waveform that rests before its first point.

    The response y = direct v + sum k_i s_i is exact for the waveform as given. Its slope at each point is taken
    with the waveform's slope on the segment that ends there.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    residues = np.asarray(residues, dtype=float)
    poles = np.asarray(poles, dtype=float)
    if len(times) < 2 or volts.shape != times.shape or np.any(np.diff(times) <= 0):
        raise StageError("a piecewise-linear waveform needs two or more points at increasing times")
    state = -volts[0] / poles
    response = np.empty(len(times))
    slopes = np.zeros(len(times))
    response[0] = direct * volts[0] + residues @ state
    for number in range(1, len(times)):
        step = times[number] - times[number - 1]
        state = _advance(state, poles, step, volts[number - 1], volts[number])
        response[number] = direct * volts[number] + residues @ state
        slopes[number] = direct * (volts[number] - volts[number - 1]) / step + residues @ (poles * state
                                                                                           + volts[number])
    return response, slopes


def prima_transfer(reduction, name):
    """(direct, residues, poles) of a PRIMA model's load, leaving out the modes that PRIMA takes as direct."""
    keep = ~reduction.direct
    drive = reduction.modes.T @ reduction.inputs[:, 0]
    weights = (reduction.modes.T @ reduction.rows[name]) * drive
    taus = reduction.time_constants[keep]
    amplitudes = weights[keep] / taus
    poles = -1.0 / taus
    return reduction.gains[name] + float(amplitudes.sum()), amplitudes * poles, poles


# Load models

def load_model(reduced, model, step, reduction=None):
    """The driving-point load and the receiver transfers of a net for its chosen model, "s2p" or "prima".

    For S2P the branches are DrivingPoint.branches: order zero a capacitor, order one the exact pi load, order two
    two series-RC branches; the transfers are the [2/2] forms. For PRIMA each mode of C_r x' + G_r x = b' u' is a
    series-RC branch. With the modes normalised to G_r, mode j has time constant tau_j and drive d_j, and
    Y(s) = s y1 - s^2 sum d_j^2/(1 + s tau_j), so the branch has C_j = d_j^2/tau_j and R_j = tau_j/C_j, and the
    near capacitance is y1 less the branches. Branches faster than MERGE_SHARE of step are then merged into the
    near capacitance.
    """
    point = reduced.point
    if model == "s2p":
        near = sum(c for r, c in point.branches if r == 0)
        branches = [(r, c) for r, c in point.branches if r != 0]
        poles = tuple(float(p) for p in point.poles)
        transfers = {name: (float(pair[1].direct), tuple(float(k) for k in pair[1].residues))
                     for name, pair in reduced.transfers.items()}
    elif model == "prima":
        reduction = reduction if reduction is not None else prima.reduce(reduced.network)
        keep = ~reduction.direct
        drive = (reduction.modes.T @ reduction.inputs[:, 0])[keep]
        taus = reduction.time_constants[keep]
        branches = [(float(tau * tau / (d * d)), float(d * d / tau)) for tau, d in zip(taus, drive) if d != 0]
        near = reduction.y1 - sum(c for _, c in branches)
        if near < -NEAR_TOLERANCE * reduction.y1:
            raise StageError(f"PRIMA branches hold {reduction.y1 - near:.6g} F, more than y1 = {reduction.y1:.6g} F")
        near = max(near, 0.0)
        poles = tuple(float(p) for p in -1.0 / taus)
        transfers = {}
        for name in reduced.transfers:
            direct, residues, _ = prima_transfer(reduction, name)
            transfers[name] = (float(direct), tuple(float(k) for k in residues))
    else:
        raise StageError(f"no load model {model!r}")

    # Merge fast branches into the driving point
    kept, merged = [], []
    for resistance, capacitance in branches:
        if resistance * capacitance < MERGE_SHARE * step:
            merged.append((resistance, capacitance))
            near += capacitance
        else:
            kept.append((resistance, capacitance))
    return Load(model, point.order, float(near), tuple(kept), tuple(merged), poles, transfers, step)


def lumped(capacitance):
    return Load("lumped", 0, capacitance, (), (), (), {}, math.nan)


# Integration

@dataclass
class _Item:
    """One stage's integration: its driver member and rest states, input points, load and stopping levels."""

    member: int
    vdd: float
    times: np.ndarray
    volts: np.ndarray
    load: Load
    far: float
    rising: bool
    start: np.ndarray
    final: float


@dataclass
class _Trace:
    times: np.ndarray
    volts: np.ndarray
    slopes: np.ndarray
    loads: np.ndarray
    load_slopes: np.ndarray
    fastest: float
    steps: int
    failure: str | None


class _Live:
    """Arrays of the items that are still being integrated, one row an item."""

    def keep(self, mask):
        for name, value in vars(self).items():
            setattr(self, name, value[mask])

    def enter(self, rows):
        """Take the input segment that each of these rows has reached, and its rate afresh."""
        segment = self.segment[rows]
        self.begin[rows] = self.edges[rows, segment]
        self.end[rows] = self.edges[rows, segment + 1]
        self.start_in[rows] = self.levels[rows, segment]
        self.end_in[rows] = self.levels[rows, segment + 1]
        self.slope[rows] = self.slopes_in[rows, segment]
        self.rate_known[rows] = False


def _setup(items, states, voltage_step):
    """The live arrays of a batch of items at rest before their inputs move."""
    n = len(items)
    live = _Live()
    live.number = np.arange(n)
    live.member = np.array([item.member for item in items], dtype=int)
    vdd = np.array([item.vdd for item in items])

    # Pad the input points; the segment after the last point is flat and never ends
    length = max(len(item.times) for item in items)
    live.edges = np.full((n, length + 1), np.inf)
    live.levels = np.empty((n, length + 1))
    live.slopes_in = np.zeros((n, length))
    live.last = np.empty(n, dtype=int)
    for k, item in enumerate(items):
        count = len(item.times)
        live.edges[k, :count] = item.times
        live.levels[k, :count] = item.volts
        live.levels[k, count:] = item.volts[-1]
        live.slopes_in[k, :count - 1] = np.diff(item.volts) / np.diff(item.times)
        live.last[k] = count - 1
    steepest = np.max(np.abs(live.slopes_in), axis=1)
    live.input_step = voltage_step / steepest
    live.smallest = SMALLEST_SHARE * vdd / steepest

    # Pad the branches and the transfers
    width = max([len(item.load.branches) for item in items] + [0])
    order = max([len(item.load.poles) for item in items] + [0])
    count = max([len(item.load.transfers) for item in items] + [0])
    live.conductance = np.zeros((n, width))
    live.rate_of = np.zeros((n, width))
    live.near = np.array([item.load.near for item in items])
    live.poles = np.full((n, order), -1.0)
    live.direct = np.zeros((n, count))
    live.residues = np.zeros((n, count, order))
    live.tracked = np.zeros((n, count), dtype=bool)
    for k, item in enumerate(items):
        for j, (resistance, capacitance) in enumerate(item.load.branches):
            live.conductance[k, j] = 1.0 / resistance
            live.rate_of[k, j] = 1.0 / (resistance * capacitance)
        live.poles[k, :len(item.load.poles)] = item.load.poles
        for j, (direct, residues) in enumerate(item.load.transfers.values()):
            live.direct[k, j] = direct
            live.residues[k, j, :len(residues)] = residues
            live.tracked[k, j] = True
    live.untracked = ~live.tracked

    # Set the stopping levels
    live.sign = np.array([1.0 if item.rising else -1.0 for item in items])
    live.far = np.array([item.far for item in items])
    live.final = np.array([item.final for item in items])
    live.settle = SETTLE_SHARE * vdd
    live.quiet = np.zeros(n, dtype=int)

    # Start at rest
    live.x = np.array([item.start for item in items], dtype=float).reshape(n, states)
    live.t = live.edges[:, 0].copy()
    live.branch = np.repeat(live.x[:, -1:], width, axis=1)
    live.convolution = -live.x[:, -1:] / live.poles
    live.loads = live.direct * live.x[:, -1:] + np.einsum("kjp,kp->kj", live.residues, live.convolution)
    live.load_slopes = np.zeros((n, count))

    # Enter the first input segment and start the step control
    live.segment = np.zeros(n, dtype=int)
    live.begin, live.end, live.start_in, live.end_in, live.slope = (np.zeros(n) for _ in range(5))
    live.rate = np.zeros((n, states))
    live.rate_known = np.zeros(n, dtype=bool)
    live.enter(np.arange(n))
    live.steps = np.zeros(n, dtype=int)
    live.fastest = np.zeros(n)
    live.scale = np.ones(n)
    live.stored = np.zeros((n, states, states))
    live.stored_drawn = np.zeros((n, states))
    live.age = np.full(n, JACOBIAN_STEPS)
    return live


def _branches(live, k):
    """1 + k/tau of each branch, and the branches' conductance seen from the driving point over one stage.

    A stage x = base + k f(x) sets each branch voltage to b = (b_base + (k/tau) V)/(1 + k/tau), with b_base from
    the earlier points, so the branches draw effective V - held with held = sum G b_base/(1 + k/tau).
    """
    lag = 1 + k[:, None] * live.rate_of
    return lag, np.sum(live.conductance / lag, axis=1)


def _solve_stage(batch, live, free, due, v_in, base, k, effective, held, guess, low, high):
    """Solve x = base + k f(x) for the driver's states by Newton's method: the states, their rates, converged.

    Where the batch gives the Jacobian with every rate it is taken afresh at each iteration. Otherwise it is taken
    for the items in due, every JACOBIAN_STEPS steps and after a rejected step, which makes a chord iteration. An
    item's iteration stops once it has converged, so that a batch gives each item the values it would get alone.
    """
    a = live
    x = guess
    rate = np.empty_like(x)
    converged = np.zeros(len(x), dtype=bool)
    identity = np.eye(x.shape[1])
    for iteration in range(NEWTON_ITERATIONS):
        wanted = not free and iteration == 0 and bool(np.any(due))
        value, jacobian, per_ampere = batch.rate(a.member, v_in, x, a.slope, a.near, jacobian=wanted,
                                                 drawn=effective * x[:, -1] - held)
        if free or iteration == 0:
            if free or wanted:
                taken = ~converged if free else due
                a.stored[taken] = jacobian[taken]
                a.stored_drawn[taken] = per_ampere[taken]
                a.age[taken] = 0
            coupled = a.stored.copy()
            coupled[:, :, -1] += a.stored_drawn * effective[:, None]
            newton = identity - k[:, None, None] * coupled
        change = _solve(newton, x - base - k[:, None] * value)
        if iteration == 0:
            rate = value
            x = np.minimum(np.maximum(x - change, low), high)
            converged = np.max(np.abs(change), axis=1) < NEWTON_TOLERANCE
        else:
            going = ~converged
            rate[going] = value[going]
            x[going] = np.minimum(np.maximum(x[going] - change[going], low), high)
            converged[going] = np.max(np.abs(change[going]), axis=1) < NEWTON_TOLERANCE
        if np.all(converged):
            break
    return x, rate, converged


def _solve(matrix, vector):
    if matrix.shape[-1] == 1:
        return vector / matrix[:, :, 0]
    return np.linalg.solve(matrix, vector[:, :, None])[:, :, 0]


def _run(batch, items, max_steps, voltage_step=VOLTAGE_STEP):
    """Integrate each item's driver into its load by TR-BDF2 steps; see integrate."""
    n = len(items)
    live = _setup(items, batch.states, voltage_step)
    low, high = batch.low, batch.high
    receivers = live.loads.shape[1] > 0
    failure = [None] * n
    steps = np.zeros(n, dtype=int)
    fastest = np.zeros(n)
    record = [(live.number, live.t.copy(), live.x[:, -1].copy(), np.zeros(n), live.loads.copy(),
               live.load_slopes.copy())]

    # Find whether the batch gives the Jacobian with every rate
    probe = batch.rate(live.member[:1], live.levels[:1, 0], live.x[:1], np.zeros(1), live.near[:1], jacobian=False,
                       drawn=np.zeros(1))
    free = probe[1] is not None

    while len(live.number):
        a = live
        v0 = a.x[:, -1]

        # Take the rate afresh at the start and after each input point
        if not np.all(a.rate_known):
            unknown = ~a.rate_known
            v_in = a.start_in + a.slope * (a.t - a.begin)
            drawn = np.sum(a.conductance * (v0[:, None] - a.branch), axis=1)
            a.rate[unknown] = batch.rate(a.member[unknown], v_in[unknown], a.x[unknown], a.slope[unknown],
                                         a.near[unknown], jacobian=False, drawn=drawn[unknown])[0]
            a.rate_known[:] = True
        f0 = a.rate

        # Size the step by the voltage step on the input and on every waveform, and land on input points
        moving = np.maximum(np.max(np.abs(f0), axis=1), np.abs(a.slope))
        if receivers:
            moving = np.maximum(moving, np.max(np.abs(a.load_slopes), axis=1))
        dt = voltage_step / np.maximum(moving, 1e-300)
        flat = a.slope == 0
        dt = np.where(flat, np.minimum(dt, a.t - a.begin + a.input_step), dt)
        dt = np.maximum(a.scale * dt, a.smallest)
        t1 = a.t + dt
        landing = t1 >= a.end * (1 - 1e-12)
        v_in1 = a.start_in + a.slope * (t1 - a.begin)
        if np.any(landing):
            t1 = np.where(landing, a.end, t1)
            v_in1 = np.where(landing, a.end_in, v_in1)
            dt = t1 - a.t
        v_gamma = a.start_in + a.slope * (a.t + GAMMA * dt - a.begin)

        # Solve the trapezoidal stage
        k = SHARE * dt
        lag, effective = _branches(a, k)
        branch_base = a.branch + k[:, None] * a.rate_of * (v0[:, None] - a.branch)
        held = np.sum(a.conductance * branch_base / lag, axis=1)
        guess = np.minimum(np.maximum(a.x + (2 * k)[:, None] * f0, low), high)
        x_gamma, _, first = _solve_stage(batch, a, free, a.age >= JACOBIAN_STEPS, v_gamma, a.x + k[:, None] * f0, k,
                                         effective, held, guess, low, high)

        # Solve the BDF2 stage
        branch_gamma = (branch_base + (k * x_gamma[:, -1])[:, None] * a.rate_of) / lag
        branch_base = LATE * branch_gamma - EARLY * a.branch
        held = np.sum(a.conductance * branch_base / lag, axis=1)
        guess = np.minimum(np.maximum(x_gamma + (1 / GAMMA - 1) * (x_gamma - a.x), low), high)
        x1, f1, second = _solve_stage(batch, a, free, np.zeros(len(v0), dtype=bool), v_in1,
                                      LATE * x_gamma - EARLY * a.x, k, effective, held, guess, low, high)
        branch = (branch_base + (k * x1[:, -1])[:, None] * a.rate_of) / lag

        # Reject steps that moved too far or did not converge, and halve them next time round.
        # A step that ends on the grid's edge from close by is the waveform leaving the grid.
        moved = np.max(np.abs(x1 - a.x), axis=1)
        near = moved <= 2.5 * voltage_step
        accept = first & second & near
        gamma_off = np.any((x_gamma <= low) | (x_gamma >= high), axis=1)
        off_grid = near & (gamma_off | np.any((x1 <= low) | (x1 >= high), axis=1))
        ended = np.zeros(len(v0), dtype=bool)
        if np.any(off_grid):
            accept &= ~off_grid
            ended |= off_grid
            for row in np.flatnonzero(off_grid):
                outside = x_gamma[row] if gamma_off[row] else x1[row]
                failure[a.number[row]] = (f"a state left the table grid at {np.round(outside, 4).tolist()} V "
                                          f"after {a.t[row]:.6g} s")
        stuck = ~accept & ~off_grid & (dt <= a.smallest * 1.0001)
        if np.any(stuck):
            ended |= stuck
            for row in np.flatnonzero(stuck):
                failure[a.number[row]] = (f"step rejected at the smallest step at {a.t[row]:.6g} s, driving point "
                                          f"at {v0[row]:.4f} V")

        # Carry the receivers over the step
        v1 = x1[:, -1]
        if receivers:
            convolution = _advance(a.convolution, a.poles, dt[:, None], v0[:, None], v1[:, None])
            loads = a.direct * v1[:, None] + np.einsum("kjp,kp->kj", a.residues, convolution)
            load_slopes = a.direct * f1[:, -1:] + np.einsum("kjp,kp->kj", a.residues,
                                                            a.poles * convolution + v1[:, None])
            moved = np.maximum(moved, np.max(np.abs(loads - a.loads) * a.tracked, axis=1))
        else:
            convolution, loads, load_slopes = a.convolution, a.loads, a.load_slopes

        # Take the accepted steps
        if np.all(accept):
            a.branch, a.convolution, a.loads, a.load_slopes = branch, convolution, loads, load_slopes
            a.x, a.rate, a.t = x1, f1, t1
            a.scale = np.minimum(1.0, 2.0 * a.scale)
            a.age += 1
        else:
            pick = accept[:, None]
            a.branch = np.where(pick, branch, a.branch)
            a.convolution = np.where(pick, convolution, a.convolution)
            a.loads = np.where(pick, loads, a.loads)
            a.load_slopes = np.where(pick, load_slopes, a.load_slopes)
            a.x = np.where(pick, x1, a.x)
            a.rate = np.where(pick, f1, a.rate)
            a.t = np.where(accept, t1, a.t)
            a.scale = np.where(accept, np.minimum(1.0, 2.0 * a.scale), 0.5 * a.scale)
            a.age = np.where(accept, a.age + 1, JACOBIAN_STEPS)
        a.fastest = np.where(accept, np.maximum(a.fastest, np.abs(f1[:, -1])), a.fastest)
        a.steps += 1
        record.append((a.number[accept], t1[accept], v1[accept], f1[accept, -1], loads[accept], load_slopes[accept]))
        turned = accept & landing
        if np.any(turned):
            a.segment[turned] = np.minimum(a.segment[turned] + 1, a.last[turned])
            a.enter(np.flatnonzero(turned))

        # Stop once the input has ended and every waveform lies past the far threshold and has settled
        after = a.segment == a.last
        a.quiet = np.where(accept, np.where(after & (moved < STALL_SHARE * voltage_step), a.quiet + 1, 0), a.quiet)
        past = a.sign * (a.x[:, -1] - a.far) >= 0
        settled = np.abs(a.x[:, -1] - a.final) <= a.settle
        if receivers:
            past &= np.all((a.sign[:, None] * (a.loads - a.far[:, None]) >= 0) | a.untracked, axis=1)
            settled &= np.all((np.abs(a.loads - a.final[:, None]) <= a.settle[:, None]) | a.untracked, axis=1)
        done = accept & after & past & (settled | (a.quiet >= QUIET_STEPS))
        stall = ~done & (a.quiet >= QUIET_STEPS)
        ended |= (stall | (a.steps >= max_steps)) & ~done
        for row in np.flatnonzero(ended):
            if failure[a.number[row]] is None:
                failure[a.number[row]] = (f"stalled: {QUIET_STEPS} steps up to one of {dt[row]:.6g} s moved nothing"
                                          if stall[row] else f"no end in {max_steps} steps")
            reached = ", ".join(f"receiver {j} {a.loads[row, j]:.4f} V" for j in np.flatnonzero(a.tracked[row]))
            failure[a.number[row]] += (f"; the driving point and receivers must pass {a.far[row]:.4f} V, last at "
                                       f"{a.t[row]:.6g} s the driving point is at {a.x[row, -1]:.4f} V"
                                       + (f", {reached}" if reached else ""))
        finished = done | ended
        if np.any(finished):
            steps[a.number[finished]] = a.steps[finished]
            fastest[a.number[finished]] = a.fastest[finished]
            live.keep(~finished)

    # Gather each item's points in time order
    owner = np.concatenate([entry[0] for entry in record])
    columns = [np.concatenate([entry[c] for entry in record]) for c in range(1, 6)]
    order_by = np.argsort(owner, kind="stable")
    split = np.cumsum(np.bincount(owner, minlength=n))[:-1]
    parts = [np.split(column[order_by], split) for column in columns]
    traces = []
    for k, item in enumerate(items):
        used = len(item.load.transfers)
        traces.append(_Trace(parts[0][k], parts[1][k], parts[2][k], parts[3][k][:, :used].T,
                             parts[4][k][:, :used].T, float(fastest[k]), int(steps[k]), failure[k]))
    return traces


# Stages

_BATCHES = {}
_HEADERS = {}


def _thresholds(stage):
    if stage.thresholds is not None:
        return stage.thresholds
    if stage.corner not in _HEADERS:
        _HEADERS[stage.corner] = kit.read_liberty_header(kit.liberty_path(stage.corner)).thresholds
    return _HEADERS[stage.corner]


def _driver(stage):
    """The playback batch that plays the stage's arc, and the arc's member number in it.

    The plain arcs of a cell share one batch, and an arc with modelled nodes has one of its own. Batches are kept
    for the life of the process, with their models.
    """
    if stage.batch is not None:
        batch = stage.batch
    else:
        model = stage.cell_model
        if stage.arc.node is None:
            key, arcs = (id(model), None), [arc for arc in model.arcs if arc.node is None]
        else:
            key, arcs = (id(model), id(stage.arc)), [stage.arc]
        if key not in _BATCHES:
            _BATCHES[key] = (model, playback.batch_for(arcs))
        batch = _BATCHES[key][1]
    for member, arc in enumerate(batch.arcs):
        if arc is stage.arc:
            return batch, member
    raise StageError(f"arc {stage.arc.pin} is not in its playback batch")


@dataclass
class _Plan:
    batch: object
    member: int
    vdd: float
    thresholds: kit.Thresholds
    times: np.ndarray
    volts: np.ndarray
    output_rises: bool
    instant: float
    reduced: metrics.Reduced
    start: np.ndarray
    final: float


def _plan(stage, rests):
    vdd = float(stage.cell_model.vdd)
    thresholds = _thresholds(stage)
    times = np.asarray(stage.waveform.times, dtype=float)
    volts = np.asarray(stage.waveform.volts, dtype=float)

    # Check the stage
    if times.ndim != 1 or volts.shape != times.shape or len(times) < 2:
        raise StageError("the input waveform needs two or more points with one voltage each")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))) or np.any(np.diff(times) <= 0):
        raise StageError("the input waveform's times must be finite and increase")
    for where, value in (("starts", volts[0]), ("ends", volts[-1])):
        if min(abs(value), abs(value - vdd)) > VOLTAGE_STEP:
            raise StageError(f"the input waveform {where} at {value:.6g} V, not at a rail of 0 or {vdd:g} V")
    if np.all(np.diff(volts) == 0):
        raise StageError("the input waveform never moves")
    if stage.arc.sense not in ("positive_unate", "negative_unate"):
        raise StageError(f"arc {stage.arc.pin} has sense {stage.arc.sense}, which has no single output edge")
    if stage.corner != stage.cell_model.corner:
        raise StageError(f"stage corner {stage.corner} differs from the model's corner {stage.cell_model.corner}")
    missing = [load.name for load in stage.net.loads() if load.name not in stage.receivers]
    if missing:
        raise StageError(f"net {stage.net.name}: no pin capacitance for the receivers {', '.join(missing)}")

    # Fix the edge and the input instant
    input_high = bool(volts[-1] > 0.5 * vdd)
    output_rises = input_high if stage.arc.sense == "positive_unate" else not input_high
    instant = waveform.input_instant(stage.waveform, vdd, thresholds, input_high)
    batch, member = _driver(stage)
    reduced = metrics.reduce(stage.net, stage.receivers)

    # Find the driver's rest states before and after the input moves
    starting_high = bool(volts[0] > 0.5 * vdd)
    for high in {starting_high, input_high}:
        if (id(batch), member, high) not in rests:
            rests[id(batch), member, high] = np.asarray(batch.start(member, high, vdd), dtype=float)
    start = rests[id(batch), member, starting_high]
    final = float(rests[id(batch), member, input_high][-1])
    return _Plan(batch, member, vdd, thresholds, times, volts, output_rises, float(instant), reduced, start, final)


def _far(plan):
    t = plan.thresholds
    return plan.vdd * (t.slew_upper_rise if plan.output_rises else t.slew_lower_fall)


def _slew_levels(plan):
    """The output edge's slew thresholds as shares of a rising 0 to 1 swing, as metrics.choose takes them."""
    t = plan.thresholds
    if plan.output_rises:
        return t.slew_lower_rise, t.slew_upper_rise
    return 1.0 - t.slew_upper_fall, 1.0 - t.slew_lower_fall


def _measure(plan, times, volts, slopes=None):
    """waveform.measure, or a failed measurement of a waveform that has no step to measure."""
    if len(times) < 2:
        failure = f"the integration ended at its first point, {volts[-1]:.4f} V"
        return waveform.Measured(math.nan, math.nan, math.nan, [], [], failure, float(volts[-1]))
    return waveform.measure(times, volts, plan.instant, plan.vdd, plan.thresholds, plan.output_rises, slopes)


def _grouped(plans, loads, max_steps, voltage_step):
    """Run every plan that has a load, one batch of items for each playback batch."""
    traces = [None] * len(plans)
    groups = {}
    for number, plan in enumerate(plans):
        if loads[number] is not None:
            groups.setdefault(id(plan.batch), []).append(number)
    for numbers in groups.values():
        items = [_Item(plans[k].member, plans[k].vdd, plans[k].times, plans[k].volts, loads[k], _far(plans[k]),
                       plans[k].output_rises, plans[k].start, plans[k].final) for k in numbers]
        for k, trace in zip(numbers, _run(plans[numbers[0]].batch, items, max_steps, voltage_step)):
            traces[k] = trace
    return traces


def _ramp_of(plan, trace):
    """0 to 100 % duration of the ramp whose slew thresholds the driving point crosses as far apart, or a failure.

    The far crossing is the driving point's first one toward its final level, and the near crossing the last one
    before it, both between the coarse pass's points. The ramp only chooses the model, so a waveform that comes
    back across 50 % on its way, which the stage delay's rule may fail, still gets one.
    """
    lower, upper = _slew_levels(plan)
    sign = 1 if plan.output_rises else -1
    near, far = (lower, upper) if plan.output_rises else (1 - lower, 1 - upper)
    far_times, far_directions = waveform.crossings(trace.times, trace.volts, far * plan.vdd)
    far_times = far_times[far_directions == sign]
    near_times, near_directions = waveform.crossings(trace.times, trace.volts, near * plan.vdd)
    if not len(far_times):
        return math.nan, f"the driving point never crosses {far * plan.vdd:.4g} V toward its final level"
    near_times = near_times[(near_directions == sign) & (near_times <= far_times[0])]
    if not len(near_times):
        return math.nan, f"the driving point does not cross {near * plan.vdd:.4g} V before {far_times[0]:.6g} s"
    return (far_times[0] - near_times[-1]) / (upper - lower), None


def _reference_step(plan, trace, voltage_step):
    steepest = np.max(np.abs(np.diff(plan.volts) / np.diff(plan.times)))
    return voltage_step / max(trace.fastest, steepest)


def integrate(stages, max_steps=MAX_STEPS, voltage_step=VOLTAGE_STEP):
    """Integrate each stage's driver into its net's reduced load, and measure the waveform at every receiver.

    A first pass integrates every driver into its net's total capacitance as a lumped load. The driving point's
    slew there, as the 0 to 100 % duration of a ramp, is the ramp at which metrics.choose picks S2P or PRIMA, and
    its fastest slope sets the reference step of the fast-branch merge. The second pass integrates the driver into
    the chosen load, and each receiver's waveform is the driving point's passed through its transfer by recursive
    convolution. Stages that share a playback batch step together in NumPy, each with its own TR-BDF2 steps and
    Newton iterations on the driver's states; the branch states are eliminated from each stage of a step exactly.
    max_steps limits each pass and voltage_step sets the step. A failure is a value that the result carries with
    its last values.
    """
    rests = {}
    plans = [_plan(stage, rests) for stage in stages]
    totals = [lumped(float(plan.reduced.traced.y[1])) for plan in plans]
    first = _grouped(plans, totals, max_steps, COARSE * voltage_step)

    # Choose each net's model at its own driving-point slew
    loads = [None] * len(plans)
    results = [None] * len(plans)
    ramps = [math.nan] * len(plans)
    choices = [None] * len(plans)
    for number, (plan, trace) in enumerate(zip(plans, first)):
        failure = None
        if trace.failure:
            failure = f"lumped first pass: {trace.failure}"
        else:
            ramps[number], failure = _ramp_of(plan, trace)
            failure = failure and f"lumped first pass: {failure}"
        if failure is None:
            choices[number] = metrics.choose(plan.reduced, ramps[number], _slew_levels(plan))
            if choices[number].failure:
                failure = f"model choice: {choices[number].failure}"
        if failure is None:
            model = stages[number].model or choices[number].model
            try:
                loads[number] = load_model(plan.reduced, model, _reference_step(plan, trace, voltage_step))
            except StageError as error:
                failure = f"load model: {error}"
        if failure is not None:
            model = None if choices[number] is None else choices[number].model
            results[number] = StageResult(trace.times, trace.volts, trace.slopes, None, {}, plan.reduced.point.order,
                                          model, None, choices[number], ramps[number], trace.steps, failure)
    second = _grouped(plans, loads, max_steps, voltage_step)

    # Measure the driving point and every receiver
    for number, (plan, trace) in enumerate(zip(plans, second)):
        if trace is None:
            continue
        receivers = {}
        for row, name in enumerate(loads[number].transfers):
            volts, slopes = trace.loads[row], trace.load_slopes[row]
            receivers[name] = Receiver(volts, slopes, _measure(plan, trace.times, volts, slopes))
        results[number] = StageResult(
            trace.times, trace.volts, trace.slopes, _measure(plan, trace.times, trace.volts, trace.slopes), receivers,
            plan.reduced.point.order, loads[number].model, loads[number], choices[number], ramps[number],
            trace.steps, trace.failure)
    return results
