"""CSM playback into lumped loads"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from onpole.csm.model import Table2D, Table3D

# Integrator limits, as counts and voltages
VOLTAGE_STEP = 0.01
RAMP_STEPS = 150
MAX_STEPS = 20000
NEWTON_ITERATIONS = 12
NEWTON_TOLERANCE = 1e-7
JACOBIAN_STEPS = 3
BISECTIONS = 32


@dataclass
class Edge:
    """Thresholds of one input edge and the output edge it causes, as shares of the supply."""

    input_rises: bool
    output_rises: bool
    input_threshold: float
    output_threshold: float
    input_slew_span: float
    output_lower: float
    output_upper: float
    slew_derate: float


def edge(thresholds, input_rises, sense):
    if sense not in ("positive_unate", "negative_unate"):
        raise ValueError(f"arc sense {sense!r} has no single output edge")
    output_rises = input_rises if sense == "positive_unate" else not input_rises
    t = thresholds
    return Edge(
        input_rises=input_rises,
        output_rises=output_rises,
        input_threshold=t.input_rise if input_rises else t.input_fall,
        output_threshold=t.output_rise if output_rises else t.output_fall,
        input_slew_span=(t.slew_upper_rise - t.slew_lower_rise) if input_rises else (t.slew_upper_fall - t.slew_lower_fall),
        output_lower=t.slew_lower_rise if output_rises else t.slew_lower_fall,
        output_upper=t.slew_upper_rise if output_rises else t.slew_upper_fall,
        slew_derate=t.slew_derate,
    )


@dataclass
class Result:
    """Per point: delay and transition in seconds, or a failure with the last output voltage."""

    delay: np.ndarray
    transition: np.ndarray
    failed: np.ndarray
    last_voltage: np.ndarray
    reason: list
    steps: np.ndarray


def ramp_duration(slew, edge):
    """0 to 100 % duration of the ramp whose table slew is slew."""
    return np.asarray(slew, dtype=float) * edge.slew_derate / edge.input_slew_span


def rest_voltage(arc, v_in):
    """Output voltage where the DC current is zero with the input held at v_in."""
    current = arc.table("current")
    grid = np.linspace(arc.low, arc.high, 401)
    values = current.value(np.full_like(grid, v_in), grid)
    # Count a zero that falls on a scan point once, as the interval that ends there.
    positive = values > 0
    changes = np.nonzero(positive[:-1] != positive[1:])[0]
    if len(changes) != 1:
        raise ValueError(f"arc {arc.pin}: {len(changes)} rest points at input {v_in:.3f} V")
    k = changes[0]
    if values[k + 1] == 0.0:
        return float(grid[k + 1])
    return brentq(lambda v: float(current.value(v_in, v)), grid[k], grid[k + 1], xtol=1e-12)


class Batch:
    """Tables of several arcs of one cell, stacked so that one evaluation serves them all."""

    states = 1

    def __init__(self, arcs):
        axes = {(tuple(a.current_axis), tuple(a.capacitance_axis)) for a in arcs}
        if len(axes) != 1 or any(a.node for a in arcs):
            raise ValueError("arcs of one batch must share their grids and model no internal node")
        first = arcs[0]
        self.arcs = arcs
        self.current = Table2D(
            first.current_axis, first.current_axis,
            np.stack([a.tables["current"][..., None] for a in arcs]),
        )
        self.output = Table2D(
            first.capacitance_axis, first.capacitance_axis,
            np.stack([np.stack([a.tables["c22"], a.tables["c21"]], axis=-1) for a in arcs]),
        )
        self.low = first.low
        self.high = first.high

    def start(self, member, input_high, vdd):
        return np.array([rest_voltage(self.arcs[member], vdd if input_high else 0.0)])

    def rate(self, member, v_in, x, slope, load, jacobian=True, drawn=None):
        """dV_out/dt and its derivative by V_out: (C22 + C_L) dV_out/dt = -I_out - C21 dV_in/dt.

        With drawn, a current in amperes that the load draws from the output node beside C_L, it is
        subtracted on the right, and the states' rates per ampere drawn are returned as a third value.
        """
        v_out = x[:, 0]
        current, current_v = self.current.evaluate(v_in, v_out, member)
        capacitance, capacitance_v = self.output.evaluate(v_in, v_out, member)
        i, i_v = current[..., 0], current_v[..., 0]
        c = capacitance[..., 0] + load
        c_v = capacitance_v[..., 0]
        m, m_v = capacitance[..., 1], capacitance_v[..., 1]
        numerator = -(i + m * slope)
        if drawn is not None:
            numerator = numerator - drawn
        f = numerator / c
        f_v = -(i_v + m_v * slope) / c - numerator * c_v / (c * c)
        if drawn is not None:
            return f[:, None], f_v[:, None, None], -1.0 / c[:, None]
        return f[:, None], f_v[:, None, None]


def _merged(arc, current, capacitance):
    """One tricubic table over the current grid holding the current and capacitance layers.

    The capacitance spline is sampled at every point of the finer current grid, whose
    axis holds every capacitance grid point, so the merged spline passes through each
    measured capacitance. One evaluation then serves both.
    """
    axis = arc.current_axis
    if any(np.min(np.abs(axis - point)) > 1e-9 for point in arc.capacitance_axis):
        raise ValueError(f"arc {arc.pin}: a capacitance grid point lies off the current grid")
    coarse = Table3D([arc.capacitance_axis] * 3, capacitance)
    grid = np.stack(np.meshgrid(axis, axis, axis, indexing="ij"), axis=-1).reshape(-1, 3)
    layers = coarse.value(grid).reshape(len(axis), len(axis), len(axis), -1)
    current = current.reshape(len(axis), len(axis), len(axis), -1)
    return Table3D([axis] * 3, np.concatenate([current, layers], axis=-1))


def _rest_point(arc, input_high, states):
    """Node and output voltages of an arc at rest, from its DC operating point."""
    key = str(int(input_high))
    if not arc.rest or key not in arc.rest or len(arc.rest[key]) != states:
        raise ValueError(f"arc {arc.pin} has no rest point for every state")
    return np.array(arc.rest[key], dtype=float)


class NodeBatch:
    """One arc with a modelled internal node: states (V_node, V_out)."""

    states = 2

    def __init__(self, arc):
        if not isinstance(arc.node, str):
            raise ValueError(f"arc {arc.pin} does not model exactly one internal node")
        self.arcs = [arc]
        capacitance = arc.tables["capacitance"][..., 1:, :]
        m = len(arc.capacitance_axis)
        self.table = _merged(arc, arc.tables["current"], capacitance.reshape(m, m, m, 6))
        self.low = arc.low
        self.high = arc.high

    def start(self, member, input_high, vdd):
        return _rest_point(self.arcs[member], input_high, self.states)

    def rate(self, member, v_in, x, slope, load, jacobian=True, drawn=None):
        """Rates of (V_node, V_out) from C [dV_node, dV_out]/dt = -(I + C_input dV_in/dt).

        The Jacobian leaves out the voltage derivatives of the capacitances, which only
        slows Newton's convergence a little. drawn is as for Batch.rate.
        """
        points = np.column_stack([v_in, x[:, 0], x[:, 1]])
        if jacobian:
            values, along_node, along_out = self.table.evaluate(points)
            current_node, current_out = along_node[:, :2], along_out[:, :2]
        else:
            values = self.table.value(points)
        current = values[:, :2]
        c = values[:, 2:].reshape(-1, 2, 3)
        # Capacitance rows are (node, output); columns are (input, node, output).
        m00, m01 = c[:, 0, 1], c[:, 0, 2]
        m10, m11 = c[:, 1, 1], c[:, 1, 2] + load
        b0 = -(current[:, 1] + c[:, 0, 0] * slope)
        b1 = -(current[:, 0] + c[:, 1, 0] * slope)
        if drawn is not None:
            b1 = b1 - drawn
        det = m00 * m11 - m01 * m10
        f = np.column_stack([(m11 * b0 - m01 * b1) / det, (m00 * b1 - m10 * b0) / det])
        per_ampere = None if drawn is None else np.column_stack([m01 / det, -m00 / det])
        if not jacobian:
            return (f, None) if drawn is None else (f, None, per_ampere)
        db = -np.stack(
            [np.column_stack([current_node[:, 1], current_out[:, 1]]),
             np.column_stack([current_node[:, 0], current_out[:, 0]])], axis=1)
        inverse = np.stack([np.column_stack([m11, -m01]), np.column_stack([-m10, m00])], axis=1) / det[:, None, None]
        if drawn is not None:
            return f, inverse @ db, per_ampere
        return f, inverse @ db


class LocalBatch:
    """One arc with several modelled nodes: states are the nodes, then the output.

    Each state's current and capacitances are the sums over its node-local terms, each
    over the three voltages that the arc's variables name for that term.
    """

    def __init__(self, arc):
        if arc.node is None or isinstance(arc.node, str):
            raise ValueError(f"arc {arc.pin} does not model several internal nodes")
        self.arcs = [arc]
        self.states = len(arc.node) + 1
        self.names = list(arc.node) + ["out"]
        self.variables = arc.variables
        self.targets = arc.terms
        self.tables = [
            _merged(arc, arc.tables[f"current_{t}"], arc.tables[f"capacitance_{t}"]) for t in range(len(self.targets))
        ]
        self.low = arc.low
        self.high = arc.high

    def start(self, member, input_high, vdd):
        return _rest_point(self.arcs[member], input_high, self.states)

    def rate(self, member, v_in, x, slope, load, jacobian=True, drawn=None):
        """Rates of the states, and the Jacobian without the capacitances' voltage derivatives.

        drawn is as for Batch.rate.
        """
        size = len(v_in)
        values = {"in": v_in}
        values.update({name: x[:, k] for k, name in enumerate(self.names)})
        matrix = np.zeros((size, self.states, self.states))
        derivative = np.zeros((size, self.states, self.states))
        b = np.zeros((size, self.states))
        for term, (s, names) in enumerate(zip(self.targets, self.variables)):
            points = np.column_stack([values[v] for v in names])
            state_axes = [axis for axis, name in enumerate(names) if name != "in"]
            if jacobian:
                layers, slopes = self.tables[term].gradient(points, state_axes)
                slopes = slopes[:, 0, :]
            else:
                layers = self.tables[term].value(points)
            current, capacitance = layers[:, 0], layers[:, 1:]
            b[:, s] -= current
            for axis, name in enumerate(names):
                if name == "in":
                    b[:, s] -= capacitance[:, axis] * slope
                    continue
                j = self.names.index(name)
                matrix[:, s, j] += capacitance[:, axis]
                if jacobian:
                    derivative[:, s, j] -= slopes[:, state_axes.index(axis)]
        matrix[:, -1, -1] += load
        if drawn is None:
            f = np.linalg.solve(matrix, b[:, :, None])[:, :, 0]
        else:
            # Solve for the rates and for the rates per ampere drawn at once
            b[:, -1] -= drawn
            right = np.zeros((size, self.states, 2))
            right[:, :, 0] = b
            right[:, -1, 1] = -1.0
            solved = np.linalg.solve(matrix, right)
            f, per_ampere = solved[:, :, 0], solved[:, :, 1]
        if not jacobian:
            return (f, None) if drawn is None else (f, None, per_ampere)
        jacobian_matrix = np.linalg.solve(matrix, derivative)
        return (f, jacobian_matrix) if drawn is None else (f, jacobian_matrix, per_ampere)


def batch_for(arcs):
    """The batch class that plays these arcs: plain arcs together, a node arc alone."""
    if all(a.node is None for a in arcs):
        return Batch(arcs)
    if len(arcs) != 1:
        raise ValueError("an arc with a modelled node plays in a batch of its own")
    return NodeBatch(arcs[0]) if isinstance(arcs[0].node, str) else LocalBatch(arcs[0])


def _solve(matrix, vector):
    if matrix.shape[-1] == 1:
        return vector / matrix[:, :, 0]
    if matrix.shape[-1] > 2:
        return np.linalg.solve(matrix, vector[:, :, None])[:, :, 0]
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    det = a * d - b * c
    return np.column_stack([(d * vector[:, 0] - b * vector[:, 1]) / det, (a * vector[:, 1] - c * vector[:, 0]) / det])


def _hermite(v0, v1, f0, f1, h, u):
    u2 = u * u
    u3 = u2 * u
    return (2 * u3 - 3 * u2 + 1) * v0 + (u3 - 2 * u2 + u) * h * f0 + (-2 * u3 + 3 * u2) * v1 + (u3 - u2) * h * f1


def _crossing(v0, v1, f0, f1, h, level):
    """Time share within a step where the cubic Hermite segment meets level."""
    low = np.zeros_like(v0)
    high = np.ones_like(v0)
    rising = v1 > v0
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        above = _hermite(v0, v1, f0, f1, h, middle) > level
        move_high = np.where(rising, above, ~above)
        high = np.where(move_high, middle, high)
        low = np.where(move_high, low, middle)
    return 0.5 * (low + high)


def play(arc, vdd, edge, slews, loads, max_steps=MAX_STEPS):
    """Play one arc and input edge into lumped loads; see play_batch."""
    slews = np.asarray(slews, dtype=float)
    n = len(slews)
    batch = batch_for([arc])
    return play_batch(batch, vdd, [edge], np.zeros(n, dtype=int), np.zeros(n, dtype=int), slews, loads, max_steps)


def play_batch(batch, vdd, edges, members, edge_index, slews, loads, max_steps=MAX_STEPS):
    """Integrate the output of each point's arc into its lumped load for a ramp of its table slew.

    Point k plays arc batch.arcs[members[k]] with edge edges[edge_index[k]], a ramp of
    table slew slews[k] in seconds and a load of loads[k] farads. Each point takes its
    own trapezoidal steps, sized so that no state moves more than VOLTAGE_STEP a step
    and the ramp gets at least RAMP_STEPS steps. Crossings are found on the cubic
    Hermite interpolant of each step, never on the step points.
    """
    members = np.asarray(members, dtype=int)
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    edge_index = np.asarray(edge_index, dtype=int)
    n = len(slews)
    k_states = batch.states
    rises = np.array([e.input_rises for e in edges])[edge_index]
    out_rises = np.array([e.output_rises for e in edges])[edge_index]
    derate = np.array([e.slew_derate for e in edges])[edge_index]
    duration = slews * derate / np.array([e.input_slew_span for e in edges])[edge_index]
    v_start = np.where(rises, 0.0, vdd)
    v_end = np.where(rises, vdd, 0.0)
    slope_ramp = (v_end - v_start) / duration
    input_share = np.array([e.input_threshold if e.input_rises else 1 - e.input_threshold for e in edges])
    input_cross = duration * input_share[edge_index]

    sign = np.where(out_rises, 1.0, -1.0)
    levels = np.array(
        [
            [e.output_lower, e.output_threshold, e.output_upper]
            if e.output_rises
            else [e.output_upper, e.output_threshold, e.output_lower]
            for e in edges
        ]
    )[edge_index] * vdd
    crossed = np.full((n, 3), np.nan)

    rest = {}
    x = np.empty((n, k_states))
    for k in range(n):
        key = (members[k], bool(rises[k]))
        if key not in rest:
            rest[key] = batch.start(members[k], not rises[k], vdd)
        x[k] = rest[key]

    t = np.zeros(n)
    steps = np.zeros(n, dtype=int)
    active = np.ones(n, dtype=bool)
    failed = np.zeros(n, dtype=bool)
    reason = [""] * n
    dt_ramp = duration / RAMP_STEPS
    dt_floor = duration * 1e-6
    low, high = batch.low, batch.high
    rate = np.zeros((n, k_states))
    rate_known = np.zeros(n, dtype=bool)
    scale = np.ones(n)
    identity = np.eye(k_states)
    stored = np.zeros((n, k_states, k_states))
    age = np.full(n, JACOBIAN_STEPS)

    while np.any(active):
        index = np.nonzero(active)[0]
        ti, xi, li, mi = t[index], x[index], loads[index], members[index]
        end = duration[index]
        on_ramp = ti < end * (1 - 1e-12)
        slope = np.where(on_ramp, slope_ramp[index], 0.0)

        # Reuse the rate at the end of the last step unless the ramp has just ended.
        unknown = ~rate_known[index]
        if np.any(unknown):
            v_in = np.where(on_ramp, v_start[index] + slope_ramp[index] * ti, v_end[index])
            fresh, _ = batch.rate(mi[unknown], v_in[unknown], xi[unknown], slope[unknown], li[unknown], jacobian=False)
            rate[index[unknown]] = fresh
            rate_known[index[unknown]] = True
        f0 = rate[index]

        # Size the step from the present rate, and land exactly on the end of the ramp.
        dt = VOLTAGE_STEP / np.maximum(np.max(np.abs(f0), axis=1), 1e-30)
        dt = scale[index] * np.minimum(dt, np.where(on_ramp, dt_ramp[index], 50 * dt_ramp[index]))
        dt = np.maximum(dt, dt_floor[index])
        dt = np.where(on_ramp, np.minimum(dt, end - ti), dt)
        t1 = ti + dt
        v_in1 = np.where(on_ramp & (t1 < end), v_start[index] + slope_ramp[index] * t1, v_end[index])

        # Solve the trapezoidal step by a chord iteration: the Jacobian is taken afresh
        # every JACOBIAN_STEPS steps and after a rejected step, which saves table slopes.
        x1 = np.minimum(np.maximum(xi + dt[:, None] * f0, low), high)
        converged = np.zeros(len(index), dtype=bool)
        fresh_jacobian = bool(np.any(age[index] >= JACOBIAN_STEPS))
        newton = None
        for _ in range(NEWTON_ITERATIONS):
            f1, jacobian = batch.rate(mi, v_in1, x1, slope, li, jacobian=fresh_jacobian and newton is None)
            if newton is None:
                if fresh_jacobian:
                    stored[index] = jacobian
                    age[index] = 0
                newton = identity - 0.5 * dt[:, None, None] * stored[index]
            residual = x1 - xi - 0.5 * dt[:, None] * (f0 + f1)
            change = _solve(newton, residual)
            x1 = np.minimum(np.maximum(x1 - change, low), high)
            converged = np.max(np.abs(change), axis=1) < NEWTON_TOLERANCE
            if np.all(converged):
                break

        # Reject steps that moved too far or did not converge, and halve them next time round.
        # A step that ends on the grid's edge from close by is the waveform leaving the grid.
        near = np.max(np.abs(x1 - xi), axis=1) <= 2.5 * VOLTAGE_STEP
        accept = converged & near
        off_grid = near & np.any((x1 <= low) | (x1 >= high), axis=1)
        for position in np.nonzero(off_grid)[0]:
            k = index[position]
            failed[k] = True
            active[k] = False
            reason[k] = f"a state left the table grid at {np.round(x1[position], 4).tolist()} V"
        accept &= ~off_grid
        stuck = ~accept & ~off_grid & (dt <= dt_floor[index] * 1.0001)
        for position in np.nonzero(stuck)[0]:
            k = index[position]
            failed[k] = True
            active[k] = False
            reason[k] = f"step rejected at the smallest step, output at {xi[position, -1]:.4f} V"

        # Record output threshold crossings on the dense solution.
        v0, v1, g0, g1 = xi[:, -1], x1[:, -1], f0[:, -1], f1[:, -1]
        for j in range(3):
            level = levels[index, j]
            hit = accept & np.isnan(crossed[index, j])
            hit &= (sign[index] * (v0 - level) < 0) & (sign[index] * (v1 - level) >= 0)
            if np.any(hit):
                share = _crossing(v0[hit], v1[hit], g0[hit], g1[hit], dt[hit], level[hit])
                crossed[index[hit], j] = ti[hit] + share * dt[hit]

        scale[index] = np.where(accept, np.minimum(1.0, 2.0 * scale[index]), 0.5 * scale[index])
        age[index] = np.where(accept, age[index] + 1, JACOBIAN_STEPS)
        moved = index[accept]
        t[moved] = t1[accept]
        x[moved] = x1[accept]
        rate[moved] = f1[accept]
        ramp_ended = accept & on_ramp & (t1 >= end * (1 - 1e-12))
        rate_known[index[ramp_ended]] = False
        steps[index] += 1
        done = accept & ~np.isnan(crossed[index, 2])
        active[index[done]] = False
        out_of_steps = active[index] & (steps[index] >= max_steps)
        for k in index[out_of_steps]:
            failed[k] = True
            active[k] = False
            reason[k] = f"output did not reach its thresholds in {max_steps} steps, last at {x[k, -1]:.4f} V"

    delay = crossed[:, 1] - input_cross
    transition = (crossed[:, 2] - crossed[:, 0]) / derate
    delay[failed] = np.nan
    transition[failed] = np.nan
    return Result(delay=delay, transition=transition, failed=failed, last_voltage=x[:, -1].copy(), reason=reason, steps=steps)
