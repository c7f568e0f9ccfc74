"""CSM playback tests"""

import numpy as np
import pytest
from scipy.optimize import brentq

from onpole import kit
from onpole.csm import playback
from onpole.csm.model import Arc

VDD = 1.8
CURRENT_AXIS = np.linspace(-0.5, VDD + 0.5, 61)
CAPACITANCE_AXIS = np.linspace(-0.5, VDD + 0.5, 29)

# Node tables need their capacitance points on the current grid
NODE_CAPACITANCE_AXIS = np.linspace(-0.5, VDD + 0.5, 31)
THRESHOLDS = kit.Thresholds(
    input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
    slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2, slew_upper_fall=0.8, slew_derate=1.0,
)

# Linear cell
CONDUCTANCE = 100e-6
OUTPUT_CAPACITANCE = 2e-15
INPUT_CAPACITANCE = 1.5e-15
MILLER = -1e-15

# Rest points of the offset cell sit 0.12 V above each rail, so its rising and falling delays differ.
OFFSETS = {"rail to rail": 0.0, "offset rest": 0.12}

# Two slews and two loads, so that the output crosses 50 % during the ramp at some points and after it at others
SLEWS = np.array([30e-12, 600e-12])
LOADS = np.array([1e-15, 50e-15])

# Closed-form limits
RELATIVE = 2e-3
ABSOLUTE = 20e-15


def linear_arc(sense="negative_unate", conductance=CONDUCTANCE, offset=0.0, miller=0.0, settle=None):
    """Arc with I_out = G (V_out - target(V_in)) and constant capacitances."""
    vi, vo = np.meshgrid(CURRENT_AXIS, CURRENT_AXIS, indexing="ij")
    if settle is not None:
        target = VDD - vi * (VDD - settle) / VDD
    elif sense == "negative_unate":
        target = VDD - vi + offset
    else:
        target = vi + offset
    shape = (len(CAPACITANCE_AXIS), len(CAPACITANCE_AXIS))
    tables = {
        "current": conductance * (vo - target),
        "c11": np.full(shape, INPUT_CAPACITANCE),
        "c12": np.full(shape, -0.3e-15),
        "c21": np.full(shape, miller),
        "c22": np.full(shape, OUTPUT_CAPACITANCE),
    }
    return Arc("A", {}, sense, CURRENT_AXIS, CAPACITANCE_AXIS, tables)


def made_edge(input_rises, sense="negative_unate", thresholds=THRESHOLDS):
    return playback.edge(thresholds, input_rises, sense)


def closed_form(input_rises, slew, load, sense="negative_unate", conductance=CONDUCTANCE, offset=0.0, miller=0.0,
                derate=1.0):
    """Delay, transition and whether the output crosses 50 % during the ramp.

    The output obeys (C0 + CL) dv/dt = -G (v - target(v_in)) - C21 dv_in/dt. On the ramp the
    output is a first-order low-pass of the moving target a + b t, and after it an exponential
    decay towards the final target. Crossing times come from brentq on these expressions.
    """
    duration = slew * derate / (THRESHOLDS.slew_upper_rise - THRESHOLDS.slew_lower_rise)
    tau = (OUTPUT_CAPACITANCE + load) / conductance
    v_start, v_end = (0.0, VDD) if input_rises else (VDD, 0.0)
    slope = (v_end - v_start) / duration

    def target(v_in):
        return (VDD - v_in if sense == "negative_unate" else v_in) + offset

    a = target(v_start) - miller * slope / conductance
    b = (target(v_end) - target(v_start)) / duration
    v0 = target(v_start)

    def on_ramp(t):
        return a + b * t - b * tau + (v0 - a + b * tau) * np.exp(-t / tau)

    v_ramp_end = on_ramp(duration)
    v_final = target(v_end)

    def output(t):
        if t <= duration:
            return on_ramp(t)
        return v_final + (v_ramp_end - v_final) * np.exp(-(t - duration) / tau)

    end = duration + 60 * tau
    times = [brentq(lambda t: output(t) - share * VDD, 0.0, end, xtol=1e-18, rtol=1e-14) for share in (0.2, 0.5, 0.8)]
    delay = times[1] - THRESHOLDS.input_rise * duration
    transition = abs(times[2] - times[0]) / derate
    return delay, transition, times[1] <= duration


def points():
    slews, loads = np.meshgrid(SLEWS, LOADS, indexing="ij")
    return slews.ravel(), loads.ravel()


def expected(input_rises, **cell):
    slews, loads = points()
    rows = [closed_form(input_rises, s, c, **cell) for s, c in zip(slews, loads)]
    return tuple(np.array(column) for column in zip(*rows))


def report(label, result, delay, transition):
    for k in range(len(delay)):
        print(f"{label} point {k}: delay {result.delay[k] * 1e12:.4f} ps (closed form {delay[k] * 1e12:.4f}), "
              f"transition {result.transition[k] * 1e12:.4f} ps (closed form {transition[k] * 1e12:.4f})")


# Hand calculation

@pytest.mark.parametrize("input_rises", [True, False], ids=["input rise", "input fall"])
@pytest.mark.parametrize("offset", list(OFFSETS.values()), ids=list(OFFSETS))
def test_linear_cell_matches_closed_form(input_rises, offset):
    slews, loads = points()
    delay, transition, during = expected(input_rises, offset=offset)
    assert set(during) == {True, False}

    result = playback.play(linear_arc(offset=offset), VDD, made_edge(input_rises), slews, loads)
    report(f"offset {offset} V, input {'rise' if input_rises else 'fall'}", result, delay, transition)
    assert not np.any(result.failed), result.reason
    np.testing.assert_allclose(result.delay, delay, rtol=RELATIVE, atol=ABSOLUTE)
    np.testing.assert_allclose(result.transition, transition, rtol=RELATIVE, atol=ABSOLUTE)


@pytest.mark.parametrize("input_rises", [True, False], ids=["input rise", "input fall"])
def test_miller_cell_matches_closed_form(input_rises):
    slews, loads = points()
    delay, transition, _ = expected(input_rises, miller=MILLER)
    plain_delay, _, _ = expected(input_rises)
    assert np.max(np.abs(delay - plain_delay)) > 5e-12

    arc = linear_arc(miller=MILLER)
    result = playback.play(arc, VDD, made_edge(input_rises), slews, loads)
    report(f"Miller, input {'rise' if input_rises else 'fall'}", result, delay, transition)
    assert not np.any(result.failed), result.reason
    np.testing.assert_allclose(result.delay, delay, rtol=RELATIVE, atol=ABSOLUTE)
    np.testing.assert_allclose(result.transition, transition, rtol=RELATIVE, atol=ABSOLUTE)


@pytest.mark.parametrize("offset", list(OFFSETS.values()), ids=list(OFFSETS))
def test_positive_unate_swaps_edges(offset):
    slews, loads = points()
    negative = linear_arc("negative_unate", offset=offset)
    positive = linear_arc("positive_unate", offset=offset)
    results = {}
    for name, arc in (("negative", negative), ("positive", positive)):
        for input_rises in (True, False):
            results[name, input_rises] = playback.play(arc, VDD, made_edge(input_rises, arc.sense), slews, loads)

    # Check the positive arc against its own closed form, then against the negative arc with the edges swapped
    for input_rises in (True, False):
        delay, transition, _ = expected(input_rises, sense="positive_unate", offset=offset)
        np.testing.assert_allclose(results["positive", input_rises].delay, delay, rtol=RELATIVE, atol=ABSOLUTE)
        np.testing.assert_allclose(results["positive", input_rises].transition, transition, rtol=RELATIVE, atol=ABSOLUTE)
        swapped = results["negative", not input_rises]
        np.testing.assert_allclose(results["positive", input_rises].delay, swapped.delay, rtol=1e-9)
        np.testing.assert_allclose(results["positive", input_rises].transition, swapped.transition, rtol=1e-9)

    # Require unequal edges on the offset cell, so that a swapped edge shows
    rise, fall = results["negative", True].delay, results["negative", False].delay
    if offset:
        assert np.all(np.abs(rise - fall) > 0.05 * np.minimum(rise, fall))


def test_edge_of_each_sense():
    assert (made_edge(True).output_rises, made_edge(False).output_rises) == (False, True)
    assert (made_edge(True, "positive_unate").output_rises, made_edge(False, "positive_unate").output_rises) == (True, False)
    with pytest.raises(ValueError, match="non_unate"):
        made_edge(True, "non_unate")


# Failed points

def test_step_limit_fails_the_point():
    result = playback.play(linear_arc(), VDD, made_edge(True), [600e-12], [50e-15], max_steps=5)
    print(result.reason[0])
    assert result.failed[0]
    assert np.isnan(result.delay[0]) and np.isnan(result.transition[0])
    assert result.steps[0] == 5
    assert "5 steps" in result.reason[0]
    assert f"{result.last_voltage[0]:.4f} V" in result.reason[0]
    assert VDD - 0.1 < result.last_voltage[0] < VDD


def test_output_that_settles_short_fails():
    arc = linear_arc(settle=0.4)
    result = playback.play(arc, VDD, made_edge(True), [100e-12], [5e-15], max_steps=3000)
    print(result.reason[0])
    assert result.failed[0]
    assert np.isnan(result.delay[0]) and np.isnan(result.transition[0])
    assert "3000 steps" in result.reason[0]
    assert result.last_voltage[0] == pytest.approx(0.4, abs=1e-3)


def test_state_leaving_the_grid_fails():
    arc = linear_arc(miller=-40e-15)
    result = playback.play(arc, VDD, made_edge(True), [30e-12, 1.5e-9], [1e-15, 1e-15])
    print(result.reason)
    assert result.failed[0]
    assert np.isnan(result.delay[0])
    assert "left the table grid" in result.reason[0]
    assert f"[{VDD + 0.5}] V" in result.reason[0]
    assert result.last_voltage[0] == pytest.approx(VDD + 0.5, abs=2.5 * playback.VOLTAGE_STEP)

    # Keep the slow ramp on the grid, so the failure belongs to its own point
    assert not result.failed[1]
    assert result.reason[1] == ""


# Batches

@pytest.mark.parametrize("order", [(1, 2), (2, 1)], ids=["G first", "2G first"])
def test_batch_gives_each_point_its_own_arc(order):
    offsets = {1: 0.0, 2: OFFSETS["offset rest"]}
    arcs = {scale: linear_arc(conductance=scale * CONDUCTANCE, offset=offsets[scale]) for scale in (1, 2)}
    batch = playback.Batch([arcs[scale] for scale in order])
    edges = [made_edge(True), made_edge(False)]
    scales = np.array([1, 2, 2, 1, 1, 2, 1, 2])
    edge_index = np.array([0, 0, 1, 1, 0, 1, 1, 0])
    slews = np.array([30e-12, 30e-12, 600e-12, 600e-12, 600e-12, 30e-12, 30e-12, 600e-12])
    loads = np.array([1e-15, 1e-15, 50e-15, 50e-15, 1e-15, 50e-15, 50e-15, 1e-15])
    members = np.array([order.index(scale) for scale in scales])

    result = playback.play_batch(batch, VDD, edges, members, edge_index, slews, loads)
    assert not np.any(result.failed), result.reason
    for k in range(len(slews)):
        input_rises = edge_index[k] == 0
        own, other = scales[k], 3 - scales[k]
        delay, transition, _ = closed_form(input_rises, slews[k], loads[k], conductance=own * CONDUCTANCE,
                                           offset=offsets[own])
        other, _, _ = closed_form(input_rises, slews[k], loads[k], conductance=other * CONDUCTANCE,
                                  offset=offsets[other])
        print(f"point {k}: {scales[k]}G, delay {result.delay[k] * 1e12:.4f} ps, own arc {delay * 1e12:.4f} ps, "
              f"other arc {other * 1e12:.4f} ps")
        assert result.delay[k] == pytest.approx(delay, rel=RELATIVE, abs=ABSOLUTE)
        assert result.transition[k] == pytest.approx(transition, rel=RELATIVE, abs=ABSOLUTE)
        assert abs(delay - other) > 0.1 * delay


# Ramp

@pytest.mark.parametrize("derate, duration", [(1.0, 100e-12), (0.5, 50e-12)])
def test_ramp_duration(derate, duration):
    thresholds = kit.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, derate)
    for input_rises in (True, False):
        edge = made_edge(input_rises, thresholds=thresholds)
        assert playback.ramp_duration(60e-12, edge) == pytest.approx(duration, rel=1e-12)


def test_derated_slew_matches_closed_form():
    thresholds = kit.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)
    slews, loads = points()
    for input_rises in (True, False):
        rows = [closed_form(input_rises, s, c, derate=0.5) for s, c in zip(slews, loads)]
        delay, transition, _ = (np.array(column) for column in zip(*rows))
        result = playback.play(linear_arc(), VDD, made_edge(input_rises, thresholds=thresholds), slews, loads)
        report(f"derate 0.5, input {'rise' if input_rises else 'fall'}", result, delay, transition)
        assert not np.any(result.failed), result.reason
        np.testing.assert_allclose(result.delay, delay, rtol=RELATIVE, atol=ABSOLUTE)
        np.testing.assert_allclose(result.transition, transition, rtol=RELATIVE, atol=ABSOLUTE)


# Integration accuracy

def nonlinear_arc():
    """Saturating inverter with voltage-dependent output and Miller capacitance."""
    vi, vo = np.meshgrid(CURRENT_AXIS, CURRENT_AXIS, indexing="ij")
    ci, co = np.meshgrid(CAPACITANCE_AXIS, CAPACITANCE_AXIS, indexing="ij")
    tables = {
        "current": 150e-6 * np.tanh((vo - VDD + vi) / 0.4) * (1.0 + 0.15 * vo),
        "c11": 1.5e-15 * (1.0 + 0.1 * ci),
        "c12": -0.3e-15 * (1.0 + 0.05 * co),
        "c21": -0.4e-15 * (1.0 + 0.2 * ci - 0.1 * co),
        "c22": 2e-15 * (1.0 + 0.25 * (co - 0.9) ** 2),
    }
    return Arc("A", {}, "negative_unate", CURRENT_AXIS, CAPACITANCE_AXIS, tables)


def test_fine_run_agrees(monkeypatch):
    slews = np.array([20e-12, 20e-12, 300e-12, 300e-12])
    loads = np.array([2e-15, 40e-15, 2e-15, 40e-15])
    coarse, fine = {}, {}
    for input_rises in (True, False):
        coarse[input_rises] = playback.play(nonlinear_arc(), VDD, made_edge(input_rises), slews, loads)
    monkeypatch.setattr(playback, "VOLTAGE_STEP", playback.VOLTAGE_STEP / 2)
    monkeypatch.setattr(playback, "RAMP_STEPS", playback.RAMP_STEPS * 2)
    for input_rises in (True, False):
        fine[input_rises] = playback.play(nonlinear_arc(), VDD, made_edge(input_rises), slews, loads)

    for input_rises in (True, False):
        a, b = coarse[input_rises], fine[input_rises]
        assert not np.any(a.failed) and not np.any(b.failed)
        assert np.all(b.steps > a.steps)
        change = np.abs(a.delay / b.delay - 1)
        print(f"input {'rise' if input_rises else 'fall'}: largest delay change {np.max(change):.2e}, "
              f"transition change {np.max(np.abs(a.transition / b.transition - 1)):.2e}")
        assert np.all(change < 1e-3)
        assert np.all(np.abs(a.transition / b.transition - 1) < 1e-3)


# Arcs with modelled nodes

def node_arc(miller=MILLER):
    """The linear cell with one modelled node clamped at 0.3 V by a large conductance."""
    axis3 = np.meshgrid(CURRENT_AXIS, CURRENT_AXIS, CURRENT_AXIS, indexing="ij")
    v_in, v_node, v_out = axis3
    current = np.stack([CONDUCTANCE * (v_out - (VDD - v_in)), 10 * CONDUCTANCE * (v_node - 0.3)], axis=-1)
    m = len(NODE_CAPACITANCE_AXIS)
    capacitance = np.zeros((m, m, m, 3, 3))
    capacitance[..., 1, 1] = 1e-15
    capacitance[..., 2, 2] = OUTPUT_CAPACITANCE
    capacitance[..., 2, 0] = miller
    rest = {"0": [0.3, VDD], "1": [0.3, 0.0]}
    return Arc("A", {}, "negative_unate", CURRENT_AXIS, NODE_CAPACITANCE_AXIS,
               {"current": current, "capacitance": capacitance}, node="n1", rest=rest)


def local_arc(miller=MILLER):
    """The linear cell with two modelled nodes in node-local tables, clamped at 0.3 and 1.2 V."""
    grid = np.meshgrid(CURRENT_AXIS, CURRENT_AXIS, CURRENT_AXIS, indexing="ij")
    m = len(NODE_CAPACITANCE_AXIS)
    variables = [["in", "n1", "out"], ["n1", "n2", "out"], ["in", "n1", "out"]]
    capacitance = [np.zeros((m, m, m, 3)) for _ in range(3)]
    capacitance[0][..., 1] = 1e-15
    capacitance[1][..., 1] = 1e-15
    capacitance[2][..., 0] = miller
    capacitance[2][..., 2] = OUTPUT_CAPACITANCE
    tables = {
        "current_0": 10 * CONDUCTANCE * (grid[1] - 0.3),
        "current_1": 10 * CONDUCTANCE * (grid[1] - 1.2),
        "current_2": CONDUCTANCE * (grid[2] - (VDD - grid[0])),
    }
    tables.update({f"capacitance_{s}": capacitance[s] for s in range(3)})
    rest = {"0": [0.3, 1.2, VDD], "1": [0.3, 1.2, 0.0]}
    return Arc("A", {}, "negative_unate", CURRENT_AXIS, NODE_CAPACITANCE_AXIS, tables,
               node=("n1", "n2"), rest=rest, variables=variables)


def split_local_arc(miller=MILLER):
    """The two-node linear cell with its output split into two terms over different voltages.

    The output current and capacitances are shared 0.3 and 0.7 between a term over (in, n1, out) and a term over
    (in, n2, out), so the sums are those of local_arc.
    """
    arc = local_arc(miller)
    tables = dict(arc.tables)
    tables["current_3"] = 0.7 * tables["current_2"]
    tables["capacitance_3"] = 0.7 * tables["capacitance_2"]
    tables["current_2"] = 0.3 * tables["current_2"]
    tables["capacitance_2"] = 0.3 * tables["capacitance_2"]
    variables = arc.variables + [["in", "n2", "out"]]
    return Arc("A", {}, "negative_unate", CURRENT_AXIS, NODE_CAPACITANCE_AXIS, tables,
               node=("n1", "n2"), rest=arc.rest, variables=variables, targets=[0, 1, 2, 2])


@pytest.mark.parametrize("make", [node_arc, local_arc, split_local_arc],
                         ids=["one node", "two nodes", "two nodes, split output"])
@pytest.mark.parametrize("input_rises", [True, False], ids=["input rise", "input fall"])
def test_node_arcs_match_closed_form(make, input_rises):
    slews, loads = points()
    delay, transition, _ = expected(input_rises, miller=MILLER)
    result = playback.play(make(), VDD, made_edge(input_rises), slews, loads)
    report(f"{make.__name__}, input {'rise' if input_rises else 'fall'}", result, delay, transition)
    assert not np.any(result.failed), result.reason
    np.testing.assert_allclose(result.delay, delay, rtol=RELATIVE, atol=ABSOLUTE)
    np.testing.assert_allclose(result.transition, transition, rtol=RELATIVE, atol=ABSOLUTE)


def test_local_arc_without_rest_point_fails():
    arc = local_arc()
    arc.rest = {"0": [0.3, VDD]}
    with pytest.raises(ValueError, match="rest point"):
        playback.play(arc, VDD, made_edge(True), SLEWS, LOADS)
