"""Review case figure tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "review_cases.py"
SPEC = importlib.util.spec_from_file_location("review_cases", TOOL)
review = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(review)

# Single branch of 1 kohm into 50 fF
TAU = 50.0
END = 10 * TAU


def single_branch():
    """A branch's own pole beside a second pole that it must not use."""
    poles = np.array([-1 / TAU, -1 / (3 * TAU)])
    direct, residues = review.partial_pade(poles, review.load_moments(TAU))
    return poles, direct, residues


def test_single_branch_collapses_to_its_own_pole():
    poles, direct, residues = single_branch()
    print(f"k0 {direct:.3g}, residues {residues}, exact residue {1 / TAU} at pole {poles[0]}")
    assert abs(direct) < 1e-12
    assert residues[0] == pytest.approx(1 / TAU, rel=1e-12)
    assert abs(residues[1]) < 1e-12
    assert review.predicted_m3(poles, residues) == pytest.approx(-TAU**3, rel=1e-12)


def test_single_branch_step_delay_is_rc_ln_2():
    poles, direct, residues = single_branch()
    delay = review.step_delay(lambda t: review.model_step(t, direct, poles, residues), END)
    print(f"[2/2] step delay {delay:.9f} ps, RC ln 2 {TAU * math.log(2):.9f} ps")
    assert abs(delay - TAU * math.log(2)) < 1e-6


def test_single_branch_ramp_matches_closed_form():
    poles, direct, residues = single_branch()
    duration = 30.0
    model = review.ramp(lambda t: review.model_step_integral(t, direct, poles, residues), duration)
    times = np.array([-5.0, 10.0, 30.0, 45.0, 200.0])

    # Write the ramp response of one RC out by hand
    exact = np.where(times < duration, times - TAU * (1 - np.exp(-times / TAU)),
                     duration - TAU * (np.exp(-(times - duration) / TAU) - np.exp(-times / TAU)))
    exact = np.where(times < 0, 0.0, exact) / duration

    print(f"[2/2] {model(times)}, closed form {exact}")
    assert np.allclose(model(times), exact, rtol=1e-12, atol=1e-12)


def test_two_branch_star_is_exact():
    resistances, capacitances = (1.0, 0.3), (40.0, 20.0)
    poles = review.pade_poles(review.admittance_moments(resistances, capacitances))
    print(f"Padé time constants {-1 / poles} ps, branch time constants {review.time_constants(resistances, capacitances)} ps")
    assert -1 / poles == pytest.approx([40.0, 6.0], rel=1e-9)

    _, loads = review.star_loads(resistances, capacitances)
    for load in loads:
        print(f"{load['tau']:.0f} ps load: k0 {load['direct']:.3g}, m3* {load['predicted_m3']:.6g} against {load['true_m3']:.6g}")
        assert abs(load["direct"]) < 1e-9
        assert load["predicted_m3"] == pytest.approx(load["true_m3"], rel=1e-9)


def test_row_22_figures():
    poles, loads = review.star_loads(review.STAR_RESISTANCES, review.STAR_CAPACITANCES)
    end = review.SETTLING * 400.0
    slow, middle, fast = loads
    waveforms = [review.star_waveforms(poles, load, end) for load in loads]
    errors = [100 * (w["model_delay"] - w["exact_delay"]) / w["exact_delay"] for w in waveforms]
    dip = review.ramp_dip(poles, middle, review.STAR_RAMP, end)
    duration = review.ramp_for_dip(poles, middle, review.STAR_DIP, end)

    print(f"Padé time constants {-1 / poles[0]:.1f} and {-1 / poles[1]:.1f} ps")
    print(f"net-wide ratios {[round(100 * float(load['net_ratio']), 2) for load in loads]} %")
    print(f"60 ps load: m3* ratio {middle['predicted_m3'] / middle['true_m3']:.1f}, k0 {middle['direct']:.2f}")
    print(f"60 ps load: slew {waveforms[1]['model_slew']:.0f} against {waveforms[1]['exact_slew']:.0f} ps")
    print(f"delay errors {[round(float(error)) for error in errors]} %")
    print(f"dip {dip:.3f} V at a 50 ps ramp, -0.22 V at a {duration:.0f} ps ramp")

    assert [round(-1 / pole, 1) for pole in poles] == [398.3, 31.6]
    assert [round(100 * load["net_ratio"], 2) for load in loads] == [0.39, 0.90, 0.13]
    assert round(middle["predicted_m3"] / middle["true_m3"], 1) == 3.7
    assert round(middle["direct"], 2) == -0.76
    assert round(waveforms[1]["model_slew"]) == 45
    assert round(waveforms[1]["exact_slew"]) == 83
    assert round(abs(errors[1])) == 3
    assert round(abs(errors[2])) == 100
    assert round(dip, 3) == -0.125
    assert round(duration) == 28

    # Check that each load's own divisor fails the star at 1 %
    assert middle["own_ratio"] > review.M3_TOLERANCE and fast["own_ratio"] > review.M3_TOLERANCE
    assert slow["own_ratio"] < review.M3_TOLERANCE


def test_row_27_figures():
    y = review.line_moments(review.LINE_RESISTANCE, review.LINE_CAPACITANCE)
    (first, second), (third, fourth) = review.hankel_terms(y)
    near, far, resistance = review.pi_load(y)
    print(f"y {y}, determinants {first - second} and {third - fourth}")
    print(f"pi load {near} fF, {far} fF, {resistance} kohm")

    assert list(y) == [50.0, -2500.0, 125000.0, -6.25e6]
    assert first - second == 0 and third - fourth == 0
    assert review.normalised(first, second) == 0 and review.normalised(third, fourth) == 0
    assert review.order_ratio(y, [50.0]) == -1.0
    assert round(review.LINE_RESISTANCE * review.LINE_CAPACITANCE * math.log(2), 1) == 34.7
    assert (near, far, resistance) == (0.0, 50.0, 1.0)


def test_lone_capacitor_gives_zero_over_zero():
    y = np.array([50.0, 0.0, 0.0, 0.0])
    ratios = [review.normalised(first, second) for first, second in review.hankel_terms(y)]
    print(f"normalised determinants {ratios}, order ratio {review.order_ratio(y, [50.0])}")
    assert all(math.isnan(ratio) for ratio in ratios)
    assert review.order_ratio(y, [50.0]) == 0


def test_largest_m3_in_both_orders():
    resistances, capacitances = review.STAR_RESISTANCES, review.STAR_CAPACITANCES
    _, forward = review.star_loads(resistances, capacitances)
    _, backward = review.star_loads(resistances[::-1], capacitances[::-1])
    forward_ratios = [float(load["net_ratio"]) for load in forward]
    backward_ratios = [float(load["net_ratio"]) for load in backward]
    print(f"net-wide ratios {forward_ratios} forward, {backward_ratios[::-1]} backward")
    assert forward[0]["largest_m3"] == backward[0]["largest_m3"] == 400.0**3
    assert forward_ratios == pytest.approx(backward_ratios[::-1], rel=1e-9)


def test_largest_time_constant_in_both_orders():
    y = review.line_moments(1.0, 50.0)
    print(f"{review.order_ratio(y, [50.0, 10.0])} and {review.order_ratio(y, [10.0, 50.0])}")
    assert review.order_ratio(y, [50.0, 10.0]) == review.order_ratio(y, [10.0, 50.0]) == -1.0


def test_hankel_ratio_just_past_roundoff():
    above = np.array([1.0, -1.0, 1.0 + 2 * review.ROUNDOFF, -10.0])
    below = np.array([1.0, -1.0, 1.0 + 0.5 * review.ROUNDOFF, -10.0])
    print(f"normalised {review.normalised(*review.hankel_terms(above)[0]):.3g} and {review.normalised(*review.hankel_terms(below)[0]):.3g}")
    assert not review.is_degenerate(above)
    assert review.is_degenerate(below)


def test_pade_refuses_a_single_resistor():
    with pytest.raises(ValueError) as caught:
        review.pade_poles(review.line_moments(1.0, 50.0))
    print(caught.value)


def test_level_just_past_the_final_value_is_never_crossed():
    step = lambda t: review.exact_step(t, TAU)
    print(f"0.999 crossed at {review.first_crossing(step, 0.999, END):.3f} ps")
    assert review.first_crossing(step, 0.999, END) == pytest.approx(TAU * math.log(1000), rel=1e-9)
    with pytest.raises(ValueError) as caught:
        review.first_crossing(step, 1.0 + 1e-9, END)
    print(caught.value)


@pytest.mark.parametrize("resistances, capacitances", [
    ((), ()),
    ((1.0, 2.0), (50.0,)),
    ((1.0, -2.0), (50.0, 50.0)),
    ((1.0,), (0.0,)),
    ((math.nan,), (50.0,)),
    (("1 kohm",), (50.0,)),
], ids=["no branch", "unequal counts", "negative resistance", "zero capacitance", "not a number", "text"])
def test_garbled_branches_fail(resistances, capacitances):
    with pytest.raises(ValueError) as caught:
        review.admittance_moments(resistances, capacitances)
    print(caught.value)


def test_ramp_without_duration_fails():
    with pytest.raises(ValueError) as caught:
        review.ramp(lambda t: t, 0.0)
    print(caught.value)
