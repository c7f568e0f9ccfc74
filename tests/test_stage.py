"""Stage calculation tests"""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from onpole import kit, stage, waveform
from onpole.csm import build, model, playback
from onpole.wire import metrics, prima, s2p, spef

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"
CORNER = "tt_025C_1v80"
VDD = 1.8
THRESHOLDS = kit.Thresholds(
    input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
    slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2, slew_upper_fall=0.8, slew_derate=1.0,
)

# Linear driver into a pi load
CONDUCTANCE = 200e-6
OUTPUT_CAPACITANCE = 2e-15
NEAR = 5e-15
RESISTANCE = 1e3
FAR = 20e-15


class LinearDriver:
    """A made-up batch: I = G (V_out - V_target) with V_target = VDD - V_in, a fixed C22 and no Miller term."""

    states = 1
    low, high = -0.5, VDD + 0.5

    def __init__(self, target=None):
        self.arcs = [SimpleNamespace(pin="A", sense="negative_unate", node=None)]
        self.target = target or (lambda v_in: VDD - v_in)

    def start(self, member, input_high, vdd):
        return np.array([self.target(vdd if input_high else 0.0)])

    def rate(self, member, v_in, x, slope, load, jacobian=True, drawn=None):
        c = OUTPUT_CAPACITANCE + load
        numerator = -CONDUCTANCE * (x[:, 0] - self.target(v_in)) - (0.0 if drawn is None else drawn)
        derivative = np.broadcast_to(-CONDUCTANCE / c, (len(c),))[:, None, None].copy()
        if drawn is None:
            return (numerator / c)[:, None], derivative
        return (numerator / c)[:, None], derivative, (-1.0 / c)[:, None]


def pi_net():
    connections = [spef.Connection("d:Y", "I", "O", "linear"), spef.Connection("l:A", "I", "I", "linear")]
    return spef.Net("pi", NEAR + FAR, connections, [("d:Y", NEAR), ("l:A", FAR)], [], [("d:Y", "l:A", RESISTANCE)])


def linear_stage(made_waveform, driver=None, net=None):
    driver = driver or LinearDriver()
    cell = SimpleNamespace(cell="linear", corner="linear", vdd=VDD)
    return stage.Stage(cell, driver.arcs[0], made_waveform, net or pi_net(), {"l:A": 0.0}, "linear",
                       thresholds=THRESHOLDS, batch=driver)


def closed_form(input_rises, slew, offset):
    """Delay and slew at the driving point and the far node, by the modes of the two-node linear system.

    With V_t = VDD - V_in + offset the driver's target, C1 = C22 + C_near and C2 = C_far, the nodes obey
    x' = A x + b V_t(t). Each mode z = P^-1 x answers a linear piece of V_t in closed form, and brentq finds the
    crossings on that answer.
    """
    duration = waveform.ramp_time(input_rises, slew, THRESHOLDS)
    c1, c2 = OUTPUT_CAPACITANCE + NEAR, FAR
    a = np.array([[-(CONDUCTANCE + 1 / RESISTANCE) / c1, 1 / (RESISTANCE * c1)],
                  [1 / (RESISTANCE * c2), -1 / (RESISTANCE * c2)]])
    b = np.array([CONDUCTANCE / c1, 0.0])
    poles, modes = np.linalg.eig(a)
    inverse = np.linalg.inv(modes)
    drive = inverse @ b
    before = VDD + offset if input_rises else offset
    after = offset if input_rises else VDD + offset
    start = inverse @ np.full(2, before)

    def piece(z0, level, slope, time):
        grow = np.expm1(poles * time)
        return (grow + 1) * z0 + drive * (level * grow / poles + slope * (grow - poles * time) / poles ** 2)

    at_end = piece(start, before, (after - before) / duration, duration)

    def nodes(time):
        if time <= duration:
            z = piece(start, before, (after - before) / duration, time)
        else:
            z = piece(at_end, after, 0.0, time - duration)
        return (modes @ z).real

    horizon = duration + 100 * max(-1 / poles)
    figures = []
    for node in (0, 1):
        def crossing(share):
            return brentq(lambda t: nodes(t)[node] - share * VDD, 0.0, horizon, xtol=1e-22, rtol=1e-15)
        figures.append((crossing(0.5) - 0.5 * duration, abs(crossing(0.8) - crossing(0.2))))
    return figures


def lumped_ramp(input_rises, slew, offset):
    """The ramp that metrics.choose gets from the lumped first pass: the driver into C22 + C_near + C_far alone.

    The output is then a first-order low-pass of the moving target; the ramp is its 20 to 80 % time over 0.6.
    """
    duration = waveform.ramp_time(input_rises, slew, THRESHOLDS)
    tau = (OUTPUT_CAPACITANCE + NEAR + FAR) / CONDUCTANCE
    before = VDD + offset if input_rises else offset
    after = offset if input_rises else VDD + offset
    slope = (after - before) / duration
    at_end = after - slope * tau + slope * tau * np.exp(-duration / tau)

    def output(time):
        if time <= duration:
            return before + slope * (time - tau) + slope * tau * np.exp(-time / tau)
        return after + (at_end - after) * np.exp(-(time - duration) / tau)

    horizon = duration + 100 * tau
    times = [brentq(lambda t: output(t) - share * VDD, 0.0, horizon, xtol=1e-22, rtol=1e-15) for share in (0.2, 0.8)]
    return abs(times[1] - times[0]) / 0.6


# Hand calculation

@pytest.mark.parametrize("slew", [20e-12, 300e-12], ids=["20 ps", "300 ps"])
@pytest.mark.parametrize("input_rises", [True, False], ids=["input rise", "input fall"])
def test_linear_driver_into_pi_load_matches_closed_form(input_rises, slew):
    # Rest the driver 0.12 V above each rail, so that the rising and falling delays differ
    driver = LinearDriver(target=lambda v_in: VDD - v_in + 0.12)
    result = stage.integrate([linear_stage(waveform.ramp(input_rises, slew, VDD, THRESHOLDS), driver)])[0]
    assert result.failure is None
    assert (result.model, result.order) == ("s2p", 1)
    expected = closed_form(input_rises, slew, 0.12)
    other = closed_form(not input_rises, slew, 0.12)
    measured = [result.driving_point, result.receivers["l:A"].measured]
    for name, got, (delay, slew_time), (swapped, _) in zip(("driving point", "far node"), measured, expected, other):
        print(f"{name}: delay {got.delay * 1e12:.4f} ps (closed form {delay * 1e12:.4f}, other edge "
              f"{swapped * 1e12:.4f}), slew {got.slew * 1e12:.4f} ps (closed form {slew_time * 1e12:.4f}), "
              f"{result.steps} steps")
        assert abs(delay - swapped) > 0.05 * delay
        assert got.delay == pytest.approx(delay, rel=0.005)
        assert got.slew == pytest.approx(slew_time, rel=0.005)
    ramp = lumped_ramp(input_rises, slew, 0.12)
    print(f"model choice ramp {result.ramp * 1e12:.4f} ps (closed form of the lumped load {ramp * 1e12:.4f})")
    assert result.ramp == pytest.approx(ramp, rel=0.005)


def test_steps_land_on_every_input_breakpoint():
    glitch = waveform.ramp_with_glitch(True, 50e-12, VDD, THRESHOLDS, 100e-12, "after", 0.6, 60e-12, 400e-12)
    result = stage.integrate([linear_stage(glitch)])[0]
    measured = result.receivers["l:A"].measured
    print(f"input points {glitch.times.tolist()}, {len(result.times)} steps, main edge {measured.main_time:.4g} s, "
          f"bumps {measured.bumps}")
    assert result.failure is None
    assert set(glitch.times.tolist()) <= set(result.times.tolist())
    assert len(measured.bumps_after) == 1 and measured.bumps_after[0][0] > glitch.times[-3]


# Recursive convolution

def one_pole_response(times, segments, direct, residue, pole):
    """Closed form of direct + residue/(s - pole) for a sum of ramps: each segment adds (start, duration, rise)."""
    total = np.zeros_like(times)
    for start, duration, rise in segments:
        def integral(t):
            t = np.maximum(t, 0.0)
            return direct * t + residue / pole * (np.expm1(pole * t) / pole - t)
        total += rise / duration * (integral(times - start) - integral(times - start - duration))
    return total


def test_convolution_of_one_pole_is_exact():
    direct, residue, pole = 0.3, -0.7 / 25e-12, -1 / 25e-12
    times = np.array([0.0, 10e-12, 40e-12, 41e-12, 90e-12, 300e-12, 301e-12, 1e-9])
    volts = np.array([0.0, 0.0, 1.8, 1.8, 0.9, 0.9, 1.8, 1.8])
    segments = [(t0, t1 - t0, v1 - v0) for t0, t1, v0, v1 in zip(times, times[1:], volts, volts[1:]) if v1 != v0]
    got, slopes = stage.convolve(times, volts, direct, [residue], [pole])
    expected = one_pole_response(times, segments, direct, residue, pole)
    print(f"one pole: largest difference {np.max(np.abs(got - expected)):.3g} V over {len(times)} points")
    np.testing.assert_allclose(got, expected, rtol=0, atol=1e-9 * VDD)

    # Check the slopes against a finite difference of the closed form from the left
    left = one_pole_response(times[1:] - 1e-18, segments, direct, residue, pole)
    difference = (expected[1:] - left) / 1e-18
    print(f"one pole: slopes {slopes[1:4]} against differences {difference[:3]}")
    np.testing.assert_allclose(slopes[1:], difference, rtol=1e-3, atol=1e6)

    # Refuse times that do not increase
    with pytest.raises(stage.StageError, match="increasing times"):
        stage.convolve(times[::-1], volts, direct, [residue], [pole])


def test_convolution_of_two_poles_matches_the_ramp_response():
    net = spef.read(NETS / "review.spef").net("met2_two_loads")
    reduced = metrics.reduce(net)
    ramp = 40e-12
    times = np.unique(np.concatenate([[0.0, ramp], np.geomspace(1e-14, 2e-9, 300)]))
    volts = np.minimum(times / ramp, 1.0)
    for name, (_, two_two) in reduced.transfers.items():
        got, _ = stage.convolve(times, volts, two_two.direct, two_two.residues, two_two.poles)
        expected = s2p.ramp_response(two_two, ramp, times)
        print(f"{name}: poles {two_two.poles}, largest difference {np.max(np.abs(got - expected)):.3g}")
        np.testing.assert_allclose(got, expected, rtol=0, atol=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["positive", "negative"])
def test_convolution_weights_across_the_series_limit(sign):
    limit = stage.SERIES_LIMIT
    x = sign * np.array([limit * (1 - 1e-9), limit * (1 + 1e-9)])
    decay, held, sloped = stage._weights(x, 1.0)
    print(f"at {x}: held {held}, sloped {sloped}")
    assert decay == pytest.approx(np.exp(x), rel=1e-15)
    assert held[0] == pytest.approx(held[1], rel=1e-9)
    assert sloped[0] == pytest.approx(sloped[1], rel=1e-9)
    assert held[1] == pytest.approx(np.expm1(x[1]) / x[1], rel=1e-15)
    assert sloped[1] == pytest.approx((np.expm1(x[1]) - x[1]) / x[1] ** 2, rel=1e-12)


# Load models

def test_review_row_28_net_takes_prima_at_a_10_ps_ramp():
    net = spef.read(NETS / "review.spef").net("line_li1_branch")
    reduced = metrics.reduce(net)
    choice = metrics.choose(reduced, 10e-12, (0.2, 0.8))
    print(f"line_li1_branch at 10 ps: {choice.model}, worst {choice.worst}")
    assert choice.model == "prima"

    # Compare the modal branches' admittance with PRIMA's own
    reduction = prima.reduce(reduced.network)
    load = stage.load_model(reduced, choice.model, 1e-18, reduction)
    assert len(load.branches) == reduction.states == 6 and not load.merged
    b = reduction.inputs[:, 0]
    for s in 1j * np.array([1e9, 1e10, 1e11, 1e12]):
        branches = load.near * s + sum(s * c / (1 + s * r * c) for r, c in load.branches)
        own = s * reduction.y1 - s * s * b @ np.linalg.solve(reduction.conductance + s * reduction.capacitance, b)
        print(f"Y at {s.imag:.0e} rad/s: branches {branches:.6g}, PRIMA {own:.6g}")
        assert abs(branches - own) <= 1e-9 * abs(own)

    # Compare each load's transfer with PRIMA's ramp response
    times = np.concatenate([[-1e-12], np.linspace(0, 1e-9, 201)])
    volts = np.clip(times / 10e-12, 0.0, 1.0)
    for name, (direct, residues) in load.transfers.items():
        got, _ = stage.convolve(times, volts, direct, residues, load.poles)
        expected = reduction.ramp_response(name, 10e-12, times[1:])
        print(f"{name}: largest difference {np.max(np.abs(got[1:] - expected)):.3g}")
        np.testing.assert_allclose(got[1:], expected, rtol=0, atol=1e-9)


def test_merge_limit():
    net = spef.read(NETS / "development_short.spef").net("short_1011")
    reduced = metrics.reduce(net)
    fast = min(r * c for r, c in reduced.point.branches)
    for factor, merged in ((1 - 1e-6, 0), (1 + 1e-6, 1)):
        step = fast / stage.MERGE_SHARE * factor
        load = stage.load_model(reduced, "s2p", step)
        print(f"fast branch {fast * 1e15:.3f} fs, step {step * 1e15:.4f} fs: {len(load.merged)} merged, "
              f"near {load.near * 1e15:.4f} fF")
        assert len(load.merged) == merged
        assert load.near + sum(c for _, c in load.branches) == pytest.approx(reduced.traced.y[1], rel=1e-12)


@pytest.mark.parametrize("excess, fails", [(0.5 * stage.NEAR_TOLERANCE, False), (2 * stage.NEAR_TOLERANCE, True)],
                         ids=["inside the tolerance", "past the tolerance"])
def test_prima_branches_that_exceed_the_total_capacitance(excess, fails):
    taus, drives = np.array([30e-12, 2e-12]), np.array([4e-13, 1e-13])
    held = float(np.sum(drives ** 2 / taus))
    reduction = SimpleNamespace(direct=np.zeros(2, dtype=bool), modes=np.eye(2), inputs=drives[:, None],
                                time_constants=taus, y1=held / (1 + excess), rows={"l:A": np.array([1.0, 0.5])},
                                gains={"l:A": 1.0})
    reduced = SimpleNamespace(point=SimpleNamespace(order=2), transfers={"l:A": None})
    print(f"branches hold {held:.6g} F, {excess:.2g} of it above y1 = {reduction.y1:.6g} F")
    if fails:
        with pytest.raises(stage.StageError, match="more than y1"):
            stage.load_model(reduced, "prima", 1e-15, reduction)
    else:
        load = stage.load_model(reduced, "prima", 1e-15, reduction)
        assert load.near == 0.0 and len(load.branches) == 2


# Real stages

@pytest.fixture(scope="module")
def models():
    cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__a21oi_1"]
    return {cell: model.load(build.model_path(ROOT / "build", CORNER, cell)) for cell in cells}


def real_stage(models, cell, pin, net, input_rises, slew):
    cell_model = models[cell]
    arc = next(a for a in cell_model.arcs if a.pin == pin)
    output_rises = input_rises if arc.sense == "positive_unate" else not input_rises
    caps = stage.receiver_caps(net, models, output_rises)
    made = waveform.ramp(input_rises, slew, cell_model.vdd, THRESHOLDS)
    return stage.Stage(cell_model, arc, made, net, caps, CORNER)


def describe(label, result):
    print(f"{label}: {result.model} order {result.order}, ramp {result.ramp * 1e12:.2f} ps, {result.steps} steps, "
          f"failure {result.failure}")
    for name, receiver in result.receivers.items():
        m = receiver.measured
        print(f"  {name}: delay {m.delay * 1e12:.3f} ps, slew {m.slew * 1e12:.3f} ps, bumps {m.bumps} {m.failure}")


def test_nand3_2_on_a_long_net(models):
    net = spef.read(NETS / "development_long.spef").nets[0]
    stages = [real_stage(models, "sky130_fd_sc_hd__nand3_2", "A", net, rises, 50e-12) for rises in (True, False)]
    for made, result in zip(stages, stage.integrate(stages)):
        describe(f"nand3_2 A on {net.name}, input {'rise' if made.waveform.rises else 'fall'}", result)
        assert result.failure is None
        assert set(result.receivers) == {load.name for load in net.loads()}
        for receiver in result.receivers.values():
            assert not receiver.measured.failure
            assert receiver.measured.delay > 0 and receiver.measured.slew > 0


def test_fast_branch_merge_on_a_31_um_met1_net(models, monkeypatch):
    net = spef.read(NETS / "development_short.spef").net("short_1011")
    made = real_stage(models, "sky130_fd_sc_hd__nand3_2", "A", net, True, 50e-12)
    merged = stage.integrate([made])[0]
    describe("merged", merged)
    print(f"reference step {merged.load.step * 1e15:.1f} fs, kept {merged.load.branches}, merged {merged.load.merged}")
    assert merged.failure is None
    assert len(merged.load.merged) == 1 and len(merged.load.branches) == 1
    (resistance, capacitance), = merged.load.merged
    assert resistance * capacitance < stage.MERGE_SHARE * merged.load.step

    # Integrate the same stage with both branches
    monkeypatch.setattr(stage, "MERGE_SHARE", 0.0)
    whole = stage.integrate([made])[0]
    describe("both branches", whole)
    assert len(whole.load.branches) == 2
    for name, receiver in merged.receivers.items():
        difference = receiver.measured.delay - whole.receivers[name].measured.delay
        print(f"{name}: merging moves the delay by {difference * 1e15:.3f} fs")
        assert abs(difference) < resistance * capacitance


def test_lumped_load_matches_playback(models):
    cell_model = models["sky130_fd_sc_hd__nand3_2"]
    connections = [spef.Connection("d:Y", "I", "O", "x"), spef.Connection("l:A", "I", "I", "x")]
    net = spef.Net("lumped", 50e-15, connections, [("l:A", 50e-15)], [], [("d:Y", "l:A", 1e-3)])
    stages = [stage.Stage(cell_model, arc, waveform.ramp(rises, 20e-12, VDD, THRESHOLDS), net, {"l:A": 0.0}, CORNER)
              for arc, rises in zip(cell_model.arcs, (True, False, True))]
    for made, result in zip(stages, stage.integrate(stages)):
        edge = playback.edge(THRESHOLDS, made.waveform.rises, made.arc.sense)
        played = playback.play(made.arc, VDD, edge, [20e-12], [50e-15])
        node = made.arc.node or "no node"
        print(f"{made.arc.pin} ({node}): delay {result.driving_point.delay * 1e12:.4f} ps, playback "
              f"{played.delay[0] * 1e12:.4f} ps; slew {result.driving_point.slew * 1e12:.4f} ps, playback "
              f"{played.transition[0] * 1e12:.4f} ps; merged {result.load.merged}")
        assert result.load.merged and not result.load.branches
        assert result.driving_point.delay == pytest.approx(played.delay[0], rel=1e-4)
        assert result.driving_point.slew == pytest.approx(played.transition[0], rel=1e-4)


def test_a_batch_gives_each_stage_its_own_result(models):
    long_net = spef.read(NETS / "development_long.spef").nets[0]
    star = spef.read(NETS / "development_star.spef").net("star_1010")
    short = spef.read(NETS / "development_short.spef")
    stages = [
        real_stage(models, "sky130_fd_sc_hd__nand3_2", "A", long_net, True, 50e-12),
        real_stage(models, "sky130_fd_sc_hd__nand3_2", "A", star, False, 20e-12),
        real_stage(models, "sky130_fd_sc_hd__nand3_2", "B", short.nets[2], False, 30e-12),
        real_stage(models, "sky130_fd_sc_hd__nand3_2", "B", short.nets[4], True, 100e-12),
    ]
    together = stage.integrate(stages)
    assert [result.model for result in together[:2]] == ["s2p", "prima"]

    # Run one stage of each batch alone: a PRIMA load among S2P loads, and a node arc's chord iteration
    for position in (1, 3):
        made, result = stages[position], together[position]
        alone = stage.integrate([made])[0]
        assert result.failure is None and alone.failure is None
        for name, receiver in result.receivers.items():
            mine, theirs = receiver.measured, alone.receivers[name].measured
            print(f"{made.cell_model.cell} {made.arc.pin} {result.model} {name}: delay {mine.delay * 1e12:.6f} ps in "
                  f"the batch, {theirs.delay * 1e12:.6f} ps alone")
            assert mine.delay == pytest.approx(theirs.delay, rel=1e-12)
            assert mine.slew == pytest.approx(theirs.slew, rel=1e-12)
        assert len(result.times) == len(alone.times)


# Failures

def test_step_limit_fails_with_the_last_values(models):
    net = spef.read(NETS / "development_long.spef").nets[2]
    made = real_stage(models, "sky130_fd_sc_hd__inv_1", "A", net, True, 50e-12)
    for limit in (20, 120):
        result = stage.integrate([made], max_steps=limit)[0]
        print(f"{limit} steps: {result.failure}")
        assert result.failure and f"no end in {limit} steps" in result.failure
        assert result.steps == limit
        assert f"driving point is at {result.volts[-1]:.4f} V" in result.failure
        assert result.volts[-1] > 0.2 * VDD
    assert result.failure.startswith("no end") and result.load is not None
    assert all(receiver.measured.failure for receiver in result.receivers.values())


def test_output_that_stalls_fails():
    driver = LinearDriver(target=lambda v_in: VDD - v_in * (VDD - 0.41) / VDD)
    result = stage.integrate([linear_stage(waveform.ramp(True, 50e-12, VDD, THRESHOLDS), driver)])[0]
    print(f"{result.steps} steps: {result.failure}")
    assert result.failure.startswith("lumped first pass: stalled")
    assert result.volts[-1] == pytest.approx(0.41, abs=1e-3)
    assert result.steps < 1000


@pytest.mark.parametrize("edge, value, first", [("low", 0.3, False), ("high", VDD - 0.01, True)],
                         ids=["during the edge", "at the first step"])
def test_state_off_the_grid_fails(edge, value, first):
    driver = LinearDriver()
    setattr(driver, edge, value)
    result = stage.integrate([linear_stage(waveform.ramp(True, 50e-12, VDD, THRESHOLDS), driver)])[0]
    print(f"{len(result.times)} points: {result.failure}")
    assert "left the table grid" in result.failure
    assert (len(result.times) == 1) is first


def test_garbled_stages_fail(models):
    net = spef.read(NETS / "development_long.spef").nets[0]
    made = real_stage(models, "sky130_fd_sc_hd__nand3_2", "A", net, True, 50e-12)
    cases = [
        (dict(waveform=waveform.Waveform([0.0, 1e-10], [0.5, VDD])), "starts at 0.5 V"),
        (dict(receivers={}), "no pin capacitance"),
        (dict(arc=SimpleNamespace(pin="A", sense="non_unate", node=None)), "no single output edge"),
        (dict(corner="ss_100C_1v60"), "differs from the model's corner"),
    ]
    for change, message in cases:
        garbled = stage.Stage(**{**vars(made), **change})
        with pytest.raises(stage.StageError, match=message) as error:
            stage.integrate([garbled])
        print(error.value)


def test_receiver_that_is_not_characterised_fails(models):
    net = spef.read(NETS / "development_long.spef").nets[0]
    partial = {cell: m for cell, m in models.items() if cell != "sky130_fd_sc_hd__a21oi_1"}
    with pytest.raises(stage.StageError, match="a21oi_1, which is not characterised") as error:
        stage.receiver_caps(net, partial, True)
    print(error.value)
    port = spef.Net("port", 0.0, [spef.Connection("d:Y", "I", "O", "linear"), spef.Connection("out", "P", "O")])
    with pytest.raises(stage.StageError, match="not an instance pin") as error:
        stage.receiver_caps(port, models, True)
    print(error.value)
    for output_rises, key in ((True, "rise_capacitance"), (False, "fall_capacitance")):
        caps = stage.receiver_caps(net, models, output_rises)
        print(f"{key}: {caps}")
        assert caps == {load.name: models[load.cell].meta["pins"][load.name.rpartition(":")[2]][key]
                        for load in net.loads()}
    assert stage.receiver_caps(net, models, True) != stage.receiver_caps(net, models, False)
