"""Passive reduction of an RC net (PRIMA)"""

import math

import numpy as np
import scipy.linalg
import scipy.sparse
import scipy.sparse.linalg
from scipy.optimize import brentq

from onpole.wire import s2p
from onpole.wire.s2p import RELATIVE_TOLERANCE, ROOT_ITERATIONS, ROOT_TOLERANCE, Delay, Noise
from onpole.wire.spef import WireError

# Default states: three block moments of a coupled pair, six moments of a lone net
STATES = 6

# A Krylov column whose remainder after orthogonalisation against the basis is at most this share of its norm before
# is dependent on the basis and is dropped (deflated). Over every generated net, alone and as each coupled pair at
# 300 ohm and 3 kohm, a dependent column kept at most 1.2e-12 of its norm and a kept column at least 1.6e-4, so the
# limit sits four decades from both.
DEFLATION_TOLERANCE = 1e-8

# A mode whose time constant is at most this share of the model's largest one is taken as a direct term (time
# constant 0): it adds w u'(t) to the output, w/T while a ramp rises and nothing to a step response after t = 0.
# Such modes are roundoff on directions without capacitance, such as the port of a victim root that has no
# capacitor, and the drive does not reach them, so w is roundoff too. A real mode this fast would settle within
# 1e-9 of the slow time constant, so taking it as instantaneous moves no crossing.
DIRECT_SHARE = 1e-9

# The crossing and peak scans resolve every mode whose step amplitude is at least this share of the larger of the
# final value and the largest amplitude. Smaller modes still enter every value and root solve.
RELEVANT_SHARE = 1e-6

# The scans step geometrically away from the ramp start and from the ramp end, from an eighth of the fastest relevant
# time constant at 16 steps an octave, with at most SCAN_POINTS steps from each; a wider span starts coarser instead.
SCAN_START = 0.125
SCAN_STEPS_PER_OCTAVE = 16
SCAN_POINTS = 1024

# Give up on a crossing or a peak this many slow time constants after the ramp, when the slow mode is down by e^-64
CROSSING_TIME_CONSTANTS = 64

_SCAN_STEPS = 2.0 ** (np.arange(SCAN_POINTS) / SCAN_STEPS_PER_OCTAVE)


class Prima:
    """A reduced RC network: Cr x' + Gr x = Br [u', i], with node outputs y = d u + row . x.

    u is the driving-point voltage and i the current injected at each victim driving point (the second port). The
    first input column is b' = -(C w) on the free nodes, with w the DC node voltages for u = 1, so the current that
    the driver delivers is y1 u' - b'^T x' and the driving-point admittance is Y(s) = s y1 - s^2 b'^T (Gr + s Cr)^-1 b'.
    """

    def __init__(self, conductance, capacitance, inputs, y1, rows, gains, held=(), deflated=0):
        inputs = np.asarray(inputs, dtype=float)
        self.inputs = inputs[:, None] if inputs.ndim == 1 else inputs
        states = len(self.inputs)
        self.conductance = np.asarray(conductance, dtype=float).reshape(states, states)
        self.capacitance = np.asarray(capacitance, dtype=float).reshape(states, states)
        self.y1 = float(y1)
        self.rows = {name: np.asarray(row, dtype=float).reshape(states) for name, row in rows.items()}
        self.gains = {name: float(gain) for name, gain in gains.items()}
        self.held = frozenset(held)
        self.deflated = deflated
        self.states = states

        # Take modes from Cr phi = lambda Gr phi, with phi^T Gr phi = 1
        if states:
            self.time_constants, self.modes = scipy.linalg.eigh(self.capacitance, self.conductance)
        else:
            self.time_constants, self.modes = np.zeros(0), np.zeros((0, 0))
        largest = self.time_constants.max(initial=0.0)
        self.direct = self.time_constants <= DIRECT_SHARE * largest
        self._drive = self.modes.T @ self.inputs[:, 0] if states else np.zeros(0)
        self._loads = {}

    @property
    def ports(self):
        return self.inputs.shape[1]

    def _row(self, name):
        if name not in self.rows:
            known = ", ".join(sorted(self.rows)[:5]) or "none"
            raise WireError(f"no load named {name} in the reduced network; its loads are {known}"
                            f"{' and more' if len(self.rows) > 5 else ''}")
        return self.rows[name]

    def _load(self, name):
        """Final value, time constants, step amplitudes r and ramp weights w of the modes, and the direct weight."""
        if name not in self._loads:
            weights = (self.modes.T @ self._row(name)) * self._drive
            keep = ~self.direct
            taus = self.time_constants[keep]
            self._loads[name] = (self.gains[name], taus, weights[keep] / taus, weights[keep],
                                 float(weights[self.direct].sum()))
        return self._loads[name]

    # Moments

    def _series(self, left, right, count):
        """left^T (-(Gr^-1 Cr))^k Gr^-1 right for k = 0 to count - 1."""
        left = left[:, None] if left.ndim == 1 else left
        right = right[:, None] if right.ndim == 1 else right
        terms = np.zeros((count, left.shape[1], right.shape[1]))
        if not self.states:
            return terms
        factor = scipy.linalg.cho_factor(self.conductance)
        vector = scipy.linalg.cho_solve(factor, right)
        for k in range(count):
            terms[k] = left.T @ vector
            vector = -scipy.linalg.cho_solve(factor, self.capacitance @ vector)
        return terms

    def admittance_moments(self, count):
        """y0 to y[count - 1] of the driving-point admittance, with any victim port open."""
        y = np.zeros(count)
        if count > 1:
            y[1] = self.y1
        if count > 2:
            y[2:] = 0.0 - self._series(self.inputs[:, 0], self.inputs[:, 0], count - 2)[:, 0, 0]
        return y

    def port_moments(self, count):
        """Block moments M_k of Br^T (Gr + s Cr)^-1 Br, shape (count, ports, ports)."""
        return self._series(self.inputs, self.inputs, count)

    def load_moments(self, name, count):
        """m0* to m[count - 1]* at a load for the driving-point voltage as input."""
        row = self._row(name)
        m = np.zeros(count)
        if count:
            m[0] = self.gains[name]
        if count > 1:
            m[1:] = self._series(row, self.inputs[:, 0], count - 1)[:, 0, 0]
        return m

    # Time responses

    def step_response(self, name, t):
        """Response at a load to a unit step at the driving point at t = 0; t = 0 gives the value just after."""
        final, taus, amplitudes, _, _ = self._load(name)
        t = np.asarray(t, dtype=float)
        after = np.maximum(t, 0.0).ravel()
        value = final + amplitudes @ np.exp(-np.outer(1.0 / taus, after))
        return np.where(t >= 0, value.reshape(t.shape), 0.0)

    def ramp_response(self, name, T, t):
        """Response at a load to a 0 to 1 ramp of duration T at the driving point from t = 0; T = 0 is a step."""
        if T == 0:
            return self.step_response(name, t)
        load = self._load(name)
        t = np.asarray(t, dtype=float)
        if not (math.isfinite(T) and T > 0):
            return np.full(t.shape, math.nan)
        return _ramp(load, T, t.ravel()).reshape(t.shape)

    def ramp_crossing(self, name, T, level):
        """First crossing of level x final value at a load, in seconds from the start of a ramp of duration T."""
        load = self._load(name)
        if not (math.isfinite(level) and 0 < level < 1):
            return Delay(math.nan, f"level {level!r} is not between 0 and 1")
        return _first_crossing(load, T, level)

    def ramp_delay(self, name, T):
        """First 50 % crossing at a load for a ramp of duration T at the driving point, minus T/2."""
        load = self._load(name)
        return s2p.delay_from(lambda level: _first_crossing(load, T, level), T)

    def ramp_slew(self, name, T, lower, upper):
        """Time from the first crossing of lower to the first of upper at a load; levels out of order fail."""
        load = self._load(name)
        return s2p.slew_from(lambda level: _first_crossing(load, T, level), lower, upper)

    def peak(self, name, T):
        """Time and value of the largest |response| at a victim load (final value 0) for a ramp of duration T."""
        load = self._load(name)
        final, taus, amplitudes, _, _ = load
        if final != 0:
            return Noise(math.nan, math.nan, f"load {name} settles at {final:.6g} of the driving point, "
                                             f"so it is no victim load")
        if not (math.isfinite(T) and T >= 0):
            return Noise(math.nan, math.nan, f"ramp time {T!r} s is not a finite value of zero or more")
        if not np.any(amplitudes):
            return Noise(T, 0.0)

        # Scan for the largest value
        times = _scan_times(load, T, 0.0)
        values = _ramp(load, T, times)
        best = int(np.argmax(np.abs(values)))
        if best == len(times) - 1:
            return Noise(math.nan, math.nan, f"no peak within {CROSSING_TIME_CONSTANTS} slow time constants after "
                                             f"the ramp ({times[-1]:.9g} s): last value {values[-1]:.6g}")
        if best == 0:
            return Noise(float(times[0]), float(values[0]))

        # Solve for a zero slope on each side of the ramp end
        start, end = times[best - 1], times[best + 1]
        pieces = [(start, T), (T, end)] if start < T < end else [(start, end)]
        candidates = [start, end] + ([T] if start < T < end else [])
        scale = T + taus.max()
        _, slope = _scalar(load, T)
        for low, high in pieces:
            during = high <= T
            low_slope, high_slope = slope(low, during), slope(high, during)
            if low_slope == 0 or high_slope == 0 or (low_slope > 0) == (high_slope > 0):
                continue
            root, result = brentq(slope, low, high, args=(during,), xtol=ROOT_TOLERANCE * scale,
                                  rtol=RELATIVE_TOLERANCE, maxiter=ROOT_ITERATIONS, full_output=True, disp=False)
            if not result.converged:
                return Noise(math.nan, math.nan, f"slope root solve did not converge in {ROOT_ITERATIONS} "
                                                 f"iterations between {low:.6g} and {high:.6g} s")
            candidates.append(root)
        candidates = np.array(candidates)
        values = _ramp(load, T, candidates)
        best = int(np.argmax(np.abs(values)))
        return Noise(float(candidates[best]), float(values[best]))


def _settled(taus, T):
    """The share of a mode's step amplitude left at the end of a ramp of duration T: -expm1(-x)/x with x = T/tau."""
    if T == 0:
        return np.ones(len(taus))
    x = T / taus
    return -np.expm1(-x) / x


def _ramp(load, T, t):
    """Ramp response at times t (T = 0 for a step, the value just after t = 0 at t = 0)."""
    final, taus, amplitudes, weights, direct = load
    value = np.zeros(len(t))

    # Carry each mode on from the end of the ramp
    after = t >= T
    value[after] = final + (amplitudes * _settled(taus, T)) @ np.exp(-np.outer(1.0 / taus, t[after] - T))

    # Integrate the step response while the ramp rises
    rising = (t >= 0) & ~after
    if rising.any():
        moving = t[rising]
        value[rising] = (final * moving - weights @ np.expm1(-np.outer(1.0 / taus, moving))
                         + direct * (moving > 0)) / T
    return value


def _scalar(load, T):
    """The ramp response and its slope as functions of one time t >= 0, for root solves.

    The slope is taken on the rising side of T when during is set.
    """
    final, taus, amplitudes, weights, direct = load
    rates = 1.0 / taus
    settled = amplitudes * _settled(taus, T)
    falling = -settled * rates

    def value(t):
        if t >= T:
            return final + float(settled @ np.exp((T - t) * rates))
        return (final * t - float(weights @ np.expm1(-t * rates)) + (direct if t > 0 else 0.0)) / T

    def slope(t, during):
        if during:
            return (final + float(amplitudes @ np.exp(-t * rates))) / T
        return float(falling @ np.exp((T - t) * rates))

    return value, slope


def _scan_times(load, T, final):
    """Scan points from the ramp start to CROSSING_TIME_CONSTANTS slow time constants after the ramp.

    A response with no relevant mode is a line while the ramp rises and flat after it, so the ramp's ends suffice.
    """
    _, taus, amplitudes, _, _ = load
    size = np.abs(amplitudes)
    relevant = taus[size >= RELEVANT_SHARE * max(abs(final), size.max(initial=0.0))]
    if not relevant.size:
        return np.array([0.0, T]) if T > 0 else np.array([0.0])

    # Step geometrically from each origin
    horizon = CROSSING_TIME_CONSTANTS * relevant.max()
    start = max(SCAN_START * relevant.min(), max(horizon, T) / _SCAN_STEPS[-1])
    offsets = start * _SCAN_STEPS
    during = offsets[offsets < T]
    after = T + np.append(offsets[offsets < horizon], horizon)
    return np.concatenate(([0.0], during, after)) if T > 0 else np.concatenate(([0.0], after))


def _first_crossing(load, T, level):
    final, taus, _, _, _ = load
    name = f"{100 * level:g} %"
    if not (math.isfinite(T) and T >= 0):
        return Delay(math.nan, f"ramp time {T!r} s is not a finite value of zero or more")
    if final == 0:
        return Delay(math.nan, f"final value {final:.6g}, so the response has no {name} level")
    sense = math.copysign(1.0, final)
    target = level * final

    # Scan for the first point at or past the level
    times = _scan_times(load, T, final)
    excess = sense * (_ramp(load, T, times) - target)
    reached = np.flatnonzero(excess >= 0)
    if not reached.size:
        return Delay(math.nan, f"no {name} crossing within {CROSSING_TIME_CONSTANTS} slow time constants after the "
                               f"ramp ({times[-1]:.9g} s): last value {excess[-1] * sense + target:.6g} of final "
                               f"{final:.6g}")
    first = int(reached[0])
    if first == 0:
        return Delay(float(times[0]))

    # Solve between the last point short of the level and the first past it
    low, high = times[first - 1], times[first]
    scale = T + taus.max(initial=0.0)
    value, _ = _scalar(load, T)
    root, result = brentq(lambda t: sense * (value(t) - target), low, high, xtol=ROOT_TOLERANCE * scale,
                          rtol=RELATIVE_TOLERANCE, maxiter=ROOT_ITERATIONS, full_output=True, disp=False)
    if not result.converged:
        return Delay(math.nan, f"root solve did not converge in {ROOT_ITERATIONS} iterations between {low:.6g} and "
                               f"{high:.6g} s")
    return Delay(float(root))


def _forest(network):
    """DC node voltages for 1 V at the driving point, and the roots held through a resistance to ground."""
    parent = np.asarray(network.parent, dtype=int)
    resistance = np.asarray(network.resistance, dtype=float)
    count = len(parent)
    driving = int(network.driving)
    number = np.arange(count)

    # Check the roots
    if not (0 <= driving < count) or parent[driving] >= 0 or resistance[driving] != 0:
        raise ValueError("prima: the driving point must be a root with no source resistance")
    roots = parent < 0
    held = np.flatnonzero(roots & (number != driving))
    if not np.all(resistance[held] > 0):
        raise ValueError("prima: every root other than the driving point needs a holding resistance above 0 ohm")

    # Find each node's root by pointer jumping
    top = np.where(roots, number, parent)
    for _ in range(max(1, count).bit_length() + 1):
        top = top[top]
    if not roots[top].all():
        raise ValueError("prima: the parent links hold a loop")
    return (top == driving).astype(float), held


def reduce(network, states=STATES):
    """The PRIMA model of a network with at most states states.

    The driving point is the first port. Each other root, a victim driving point held to ground through its
    holder, is one more port, and the holder's conductance is part of G, so the Krylov basis is expanded about it.
    """
    if states < 1:
        raise ValueError(f"prima: states must be 1 or more, is {states}")
    parent = np.asarray(network.parent, dtype=int)
    resistance = np.asarray(network.resistance, dtype=float)
    ground_cap = np.asarray(network.ground_cap, dtype=float)
    couplings = np.array(network.couplings, dtype=float).reshape(-1, 3)
    first, second, farads = couplings[:, 0].astype(int), couplings[:, 1].astype(int), couplings[:, 2]
    count = len(parent)

    # Check the element values
    wires = resistance[parent >= 0]
    capacitors = np.concatenate((ground_cap, farads))
    if not (np.all((wires > 0) & (wires < math.inf)) and np.all((capacitors >= 0) & (capacitors < math.inf))):
        raise ValueError("prima: the network holds a resistance that is not positive and finite, or a negative or "
                         "non-finite capacitance")
    driven, held = _forest(network)

    # Number the free nodes
    free = np.arange(count) != network.driving
    size = int(free.sum())
    position = np.full(count, -1)
    position[free] = np.arange(size)

    # Stamp resistors and holders into G
    child = np.flatnonzero(parent >= 0)
    up = parent[child]
    siemens = 1.0 / resistance[child]
    rows = np.concatenate((child, up, child, up, held))
    columns = np.concatenate((child, up, up, child, held))
    values = np.concatenate((siemens, siemens, -siemens, -siemens, 1.0 / resistance[held]))
    conductance = _stamp(position, rows, columns, values, size)

    # Stamp grounded and coupling capacitors into C
    rows = np.concatenate((np.arange(count), first, second, first, second))
    columns = np.concatenate((np.arange(count), first, second, second, first))
    values = np.concatenate((ground_cap, farads, farads, -farads, -farads))
    capacitance = _stamp(position, rows, columns, values, size)

    # Charge the DC node voltages: C w over every node
    flow = farads * (driven[first] - driven[second])
    charge = ground_cap * driven + np.bincount(first, flow, count) - np.bincount(second, flow, count)
    y1 = float(driven @ charge)
    inputs = np.zeros((size, 1 + len(held)))
    inputs[:, 0] = -charge[free]
    inputs[position[held], np.arange(1, 1 + len(held))] = 1.0

    # Expand the Krylov basis about s = 0
    basis, deflated = _block_arnoldi(conductance, capacitance, inputs, min(states, size))

    # Project by congruence
    reduced_g = basis.T @ (conductance @ basis)
    reduced_c = basis.T @ (capacitance @ basis)
    names = {**network.loads, **network.held_loads}
    outputs = {name: basis[position[node]] if position[node] >= 0 else np.zeros(basis.shape[1])
               for name, node in names.items()}
    gains = {name: driven[node] for name, node in names.items()}
    return Prima(0.5 * (reduced_g + reduced_g.T), 0.5 * (reduced_c + reduced_c.T), basis.T @ inputs, y1, outputs,
                 gains, held=network.held_loads, deflated=deflated)


def _stamp(position, rows, columns, values, size):
    """A sparse matrix over the free nodes from stamps over every node; stamps on the driving point are dropped."""
    rows, columns = position[rows], position[columns]
    keep = (rows >= 0) & (columns >= 0)
    return scipy.sparse.csc_matrix((values[keep], (rows[keep], columns[keep])), shape=(size, size))


def _block_arnoldi(conductance, capacitance, inputs, states):
    """An orthonormal basis of the block Krylov space of G^-1 C from G^-1 B, and the count of deflated columns.

    Each column is orthogonalised twice against the basis (classical Gram-Schmidt twice), and a column whose
    remainder is at most DEFLATION_TOLERANCE of its norm is dropped.
    """
    size = conductance.shape[0]
    basis = np.zeros((size, states))
    if not states:
        return basis, 0
    factor = scipy.sparse.linalg.splu(conductance)
    block = factor.solve(inputs)
    kept = deflated = 0
    while kept < states and block.shape[1]:
        added = []
        for column in block.T:
            before = np.linalg.norm(column)
            for _ in range(2):
                column = column - basis[:, :kept] @ (basis[:, :kept].T @ column)
            after = np.linalg.norm(column)
            if after <= DEFLATION_TOLERANCE * before:
                deflated += 1
                continue
            basis[:, kept] = column / after
            added.append(kept)
            kept += 1
            if kept == states:
                break
        block = factor.solve(capacitance @ basis[:, added]) if added and kept < states else np.zeros((size, 0))
    return basis[:, :kept], deflated
