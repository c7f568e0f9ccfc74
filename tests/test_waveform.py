"""Input waveforms and the stage delay measurement"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from onpole import kit, waveform

VDD = 1.8
PS = 1e-12
EXACT = 1e-9 * PS

# The kit header's thresholds at tt_025C_1v80
KIT = kit.Thresholds(
    input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
    slew_lower_rise=0.2, slew_upper_rise=0.8, slew_lower_fall=0.2, slew_upper_fall=0.8, slew_derate=1.0,
)

# Every rise threshold differs from its fall threshold, so a swapped edge or sense shows
SKEWED = kit.Thresholds(
    input_rise=0.45, input_fall=0.55, output_rise=0.4, output_fall=0.6,
    slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.3, slew_upper_fall=0.7, slew_derate=0.5,
)

EDGES = pytest.mark.parametrize("rises", [True, False], ids=["rise", "fall"])
INPUT_EDGES = pytest.mark.parametrize("input_rises", [True, False], ids=["input rise", "input fall"])


def oriented(rises, volts):
    """Volts of a case drawn for a rising waveform, mirrored for a falling one."""
    volts = np.asarray(volts, dtype=float)
    return volts if rises else VDD - volts


def drawn(rises, points):
    """Times and volts from (ps, volts) points drawn for a rising output."""
    return np.array([p[0] for p in points]) * PS, oriented(rises, [p[1] for p in points])


def show(name, measured, instant=None):
    crossings = ", ".join(f"{t / PS:.4f}" for t in measured.crossings)
    bumps = ", ".join(f"({t / PS:.4f} ps, {v:.4f} V)" for t, v in measured.bumps)
    start = f" from {instant / PS:.4f} ps" if instant is not None else ""
    print(f"{name}: delay{start} {measured.delay / PS:.4f} ps, slew {measured.slew / PS:.4f} ps, "
          f"crossings [{crossings}] ps, bumps [{bumps}], failure {measured.failure!r}")


def input_crossings(source):
    times, _ = waveform.crossings(source.times, source.volts, 0.5 * VDD)
    print(f"{source.kind} input crossings: {', '.join(f'{t / PS:.4f}' for t in times)} ps")
    return times


def close(found, expected):
    assert found == pytest.approx(expected, rel=0, abs=EXACT)


# Generated waveforms

@EDGES
def test_ramp_by_hand(rises):
    source = waveform.ramp(rises, 40 * PS, VDD, SKEWED, start=50 * PS)

    # Duration 40 ps * 0.5 / (0.9 - 0.1) rising, / (0.7 - 0.3) falling
    duration = 25 * PS if rises else 50 * PS
    instant = 50 * PS + duration * (0.45 if rises else 1 - 0.55)
    print(f"ramp points {source.times / PS} ps, {source.volts} V; instant {source.instant / PS:.4f} ps, "
          f"by hand {instant / PS:.4f} ps")
    np.testing.assert_allclose(source.times, [0, 50 * PS, 50 * PS + duration], rtol=0, atol=EXACT)
    np.testing.assert_array_equal(source.volts, oriented(rises, [0, 0, VDD]))
    close(source.instant, instant)
    assert source.kind == "ramp" and source.rises == rises

    # Second calculation: the instant by the user's rule, and the table slew measured back
    user = waveform.Waveform(source.times, source.volts)
    close(waveform.input_instant(user, VDD, SKEWED, final_high=rises), instant)
    back = waveform.measure(source.times, source.volts, 0.0, VDD, SKEWED, output_rises=rises)
    show("ramp measured as an output", back)
    close(back.slew, 40 * PS)


@EDGES
def test_ramp_starting_at_zero_has_two_points(rises):
    source = waveform.ramp(rises, 30 * PS, VDD, KIT)
    print(f"ramp points {source.times / PS} ps")
    np.testing.assert_allclose(source.times, [0, 50 * PS], rtol=0, atol=EXACT)


@EDGES
def test_tail(rises):
    source = waveform.ramp_with_tail(
        rises, 30 * PS, VDD, KIT, start=20 * PS, tail_share=0.7, tail_time_constant=50 * PS, points=15,
    )

    # Ramp of 50 ps from 20 ps, knee at 70 % (55 ps, 1.26 V rising), 15 tail points over 7 time constants
    knee = 55 * PS
    tail = np.linspace(knee, knee + 350 * PS, 15)
    expected = VDD - 0.3 * VDD * np.exp(-(tail - knee) / (50 * PS))
    expected[-1] = VDD
    print(f"tail times {source.times / PS} ps")
    print(f"tail volts {source.volts} V; by hand {oriented(rises, expected)} V")
    np.testing.assert_allclose(source.times, np.concatenate([[0, 20 * PS], tail]), rtol=0, atol=EXACT)
    np.testing.assert_allclose(source.volts, oriented(rises, np.concatenate([[0, 0], expected])), rtol=0, atol=1e-12)

    # Instant from the ramp part, on the waveform
    print(f"instant {source.instant / PS:.4f} ps, volts there {source.at(source.instant):.6f} V")
    close(source.instant, 45 * PS)
    assert source.at(source.instant) == pytest.approx(0.5 * VDD, abs=1e-12)
    user = waveform.Waveform(source.times, source.volts)
    close(waveform.input_instant(user, VDD, KIT, final_high=rises), 45 * PS)
    assert source.kind == "tail"


@pytest.mark.parametrize("share, fails", [(0.5, True), (0.5001, False), (1.0, True)])
def test_tail_share_must_leave_the_threshold_on_the_ramp(share, fails):
    print(f"tail share {share}: fails {fails}")
    make = lambda: waveform.ramp_with_tail(True, 30 * PS, VDD, KIT, 0.0, share, 50 * PS, 10)
    if fails:
        with pytest.raises(waveform.WaveformError, match="tail_share"):
            make()
    else:
        assert make().instant == pytest.approx(25 * PS, abs=EXACT)


@INPUT_EDGES
def test_glitch_waveform_instants(input_rises):
    before = waveform.ramp_with_glitch(
        input_rises, 24 * PS, VDD, KIT, start=80 * PS, where="before", depth=0.7, width=40 * PS, gap=10 * PS,
    )
    after = waveform.ramp_with_glitch(
        input_rises, 24 * PS, VDD, KIT, start=80 * PS, where="after", depth=0.4, width=40 * PS, gap=0.0,
    )

    # Ramp of 40 ps from 80 ps; the bump before peaks at 50 ps and 1.26 V, the dip after at 140 ps and 1.08 V
    print(f"glitch before: {before.times / PS} ps, {before.volts} V")
    print(f"glitch after: {after.times / PS} ps, {after.volts} V")
    np.testing.assert_allclose(before.times / PS, [0, 30, 50, 70, 80, 120], rtol=0, atol=1e-9)
    np.testing.assert_allclose(before.volts, oriented(input_rises, [0, 0, 1.26, 0, 0, VDD]), rtol=0, atol=1e-12)
    np.testing.assert_allclose(after.times / PS, [0, 80, 120, 140, 160], rtol=0, atol=1e-9)
    np.testing.assert_allclose(after.volts, oriented(input_rises, [0, 0, VDD, 1.08, VDD]), rtol=0, atol=1e-12)

    # The bump before crosses 50 % at 30 + 20 * 0.9 / 1.26 ps and back; the instant stays the ramp's
    glitch = 30 + 20 * 0.9 / 1.26
    np.testing.assert_allclose(input_crossings(before) / PS, [glitch, 70 - (glitch - 30), 100], rtol=0, atol=1e-9)
    close(before.instant, 100 * PS)
    close(after.instant, 100 * PS)
    close(waveform.input_instant(before, VDD, KIT, final_high=input_rises), 100 * PS)
    user = waveform.Waveform(before.times, before.volts)
    by_rule = waveform.input_instant(user, VDD, KIT, final_high=input_rises)
    print(f"the same points as a user's waveform: instant {by_rule / PS:.4f} ps, by hand {glitch:.4f} ps")
    close(by_rule, glitch * PS)


@pytest.mark.parametrize("gap, fails", [(30.001 * PS, True), (30 * PS, False)])
def test_glitch_before_time_zero_fails(gap, fails):
    print(f"glitch of 50 ps with gap {gap / PS:.3f} ps before a ramp at 80 ps: fails {fails}")
    make = lambda: waveform.ramp_with_glitch(True, 24 * PS, VDD, KIT, 80 * PS, "before", 0.5, 50 * PS, gap)
    if fails:
        with pytest.raises(waveform.WaveformError, match="before time 0"):
            make()
    else:
        assert make().times[0] == 0.0


@pytest.mark.parametrize("arguments, message", [
    ({"where": "during"}, "not before or after"),
    ({"depth": 0.0}, "depth"),
    ({"depth": 1.0001}, "depth"),
    ({"width": 0.0}, "width"),
    ({"gap": -1 * PS}, "gap"),
    ({"slew": math.nan}, "slew"),
])
def test_glitch_arguments_fail(arguments, message):
    values = dict(rises=True, slew=24 * PS, vdd=VDD, thresholds=KIT, start=200 * PS, where="after",
                  depth=0.5, width=40 * PS, gap=0.0)
    values.update(arguments)
    print(f"glitch with {arguments}: must fail naming {message}")
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.ramp_with_glitch(**values)


# Delay definition

@INPUT_EDGES
def test_glitch_after_the_edge_that_the_driver_filters(input_rises):
    source = waveform.ramp_with_glitch(
        input_rises, 24 * PS, VDD, KIT, start=80 * PS, where="after", depth=1.0, width=80 * PS, gap=260 * PS,
    )
    np.testing.assert_allclose(input_crossings(source) / PS, [100, 400, 440], rtol=0, atol=1e-9)
    instant = waveform.input_instant(source, VDD, KIT, final_high=input_rises)

    # Inverting driver: one output crossing at 200 ps, and the filtered glitch as a dip to 1.5 V
    output_rises = not input_rises
    times, volts = drawn(output_rises, [(0, 0), (180, 0), (220, VDD), (400, VDD), (430, 1.5), (460, VDD), (600, VDD)])
    measured = waveform.measure(times, volts, instant, VDD, KIT, output_rises)
    show("filtered glitch", measured, instant)
    close(measured.delay, 100 * PS)
    assert measured.extra_crossings == 0
    assert measured.bumps == [(pytest.approx(430 * PS), pytest.approx(oriented(output_rises, 1.5)))]
    assert measured.bumps_after == measured.bumps and measured.bumps_before == []


@INPUT_EDGES
def test_dip_just_after_the_edge(input_rises):
    source = waveform.ramp_with_glitch(
        input_rises, 24 * PS, VDD, KIT, start=80 * PS, where="after", depth=1.0, width=60 * PS, gap=5 * PS,
    )
    np.testing.assert_allclose(input_crossings(source) / PS, [100, 140, 170], rtol=0, atol=1e-9)
    instant = waveform.input_instant(source, VDD, KIT, final_high=input_rises)

    # Outputs 2 ps apart on either side of the input's return at 170 ps
    output_rises = not input_rises
    delays = []
    for crossing in (169, 171):
        times, volts = drawn(output_rises, [(0, 0), (crossing - 20, 0), (crossing + 20, VDD), (400, VDD)])
        measured = waveform.measure(times, volts, instant, VDD, KIT, output_rises)
        show(f"output at {crossing} ps", measured, instant)
        delays.append(measured.delay)
    close(delays[0], 69 * PS)
    close(delays[1], 71 * PS)
    close(delays[1] - delays[0], 2 * PS)


@INPUT_EDGES
def test_glitch_before_the_edge(input_rises):
    source = waveform.ramp_with_glitch(
        input_rises, 24 * PS, VDD, KIT, start=80 * PS, where="before", depth=0.7, width=40 * PS, gap=10 * PS,
    )
    instant = waveform.input_instant(source, VDD, KIT, final_high=input_rises)

    # The output answers the input's bump with a bump to 1.2 V crossing 50 % at 71.25 and 78.75 ps
    output_rises = not input_rises
    times, volts = drawn(output_rises, [(0, 0), (60, 0), (75, 1.2), (90, 0), (140, 0), (180, VDD), (300, VDD)])
    measured = waveform.measure(times, volts, instant, VDD, KIT, output_rises)
    show("glitch before", measured, instant)
    close(measured.delay, 60 * PS)
    np.testing.assert_allclose(np.array(measured.crossings) / PS, [71.25, 78.75, 160], rtol=0, atol=1e-9)
    assert measured.extra_crossings == 2
    assert measured.bumps == [(pytest.approx(75 * PS), pytest.approx(oriented(output_rises, 1.2)))]
    assert measured.bumps_before == measured.bumps

    # From the user's rule's instant, the output bump still fails the far-threshold rule
    user = waveform.Waveform(source.times, source.volts)
    early = waveform.input_instant(user, VDD, KIT, final_high=input_rises)
    from_early = waveform.measure(times, volts, early, VDD, KIT, output_rises)
    show("glitch before, from the user's rule", from_early, early)
    close(from_early.main_time, 160 * PS)


@EDGES
@pytest.mark.parametrize("where", ["before", "after"])
@pytest.mark.parametrize("peak, reaches", [(0.9005, True), (0.8995, False)], ids=["reaches 50 %", "misses 50 %"])
def test_bump_that_reaches_or_misses_the_threshold(rises, where, peak, reaches):
    if where == "before":
        bump_time = 60
        points = [(0, 0), (40, 0), (60, peak), (80, 0), (140, 0), (180, VDD), (300, VDD)]
    else:
        bump_time, peak = 260, VDD - peak
        points = [(0, 0), (140, 0), (180, VDD), (240, VDD), (260, peak), (280, VDD), (400, VDD)]
    times, volts = drawn(rises, points)
    measured = waveform.measure(times, volts, 100 * PS, VDD, KIT, rises)
    show(f"bump {where} the edge to {oriented(rises, peak):.4f} V", measured, 100 * PS)
    close(measured.delay, 60 * PS)
    assert measured.extra_crossings == (2 if reaches else 0)
    assert measured.bumps == [(pytest.approx(bump_time * PS), pytest.approx(oriented(rises, peak)))]
    if reaches:
        # Crossings by hand on the bump's rise and fall of 20 ps
        rise = 20 * 0.9 / 0.9005
        first = 40 + rise if where == "before" else 240 + rise
        np.testing.assert_allclose(np.array(measured.crossings) / PS, sorted([first, first + 2 * (20 - rise), 160]),
                                   rtol=0, atol=1e-9)


@EDGES
@pytest.mark.parametrize("peak, first_is_main", [(1.441, True), (1.439, False)], ids=["reaches far", "misses far"])
def test_far_threshold_rule(rises, peak, first_is_main):
    times, volts = drawn(rises, [(0, 0), (120, 0), (160, peak), (200, 0), (280, 0), (320, VDD), (400, VDD)])
    measured = waveform.measure(times, volts, 100 * PS, VDD, KIT, rises)
    show(f"first crossing peaking at {oriented(rises, peak):.4f} V", measured, 100 * PS)

    # The far threshold is 1.44 V rising (0.36 V falling)
    first = 120 + 40 * 0.9 / peak
    assert measured.extra_crossings == 2
    if first_is_main:
        close(measured.main_time, first * PS)
        close(measured.slew, 40 * (1.44 - 0.36) / peak * PS)
        assert measured.bumps == [(pytest.approx(200 * PS), pytest.approx(oriented(rises, 0.0)))]
    else:
        close(measured.main_time, 300 * PS)
        close(measured.slew, 0.6 * 40 * PS)
        assert measured.bumps == [(pytest.approx(160 * PS), pytest.approx(oriented(rises, peak)))]


@pytest.mark.parametrize("offset, found", [(-1e-15, True), (1e-15, False)], ids=["just before", "just after"])
def test_crossing_at_the_instant(offset, found):
    times, volts = drawn(True, [(0, 0), (80, 0), (120, VDD), (200, VDD)])
    instant = 100 * PS + offset
    measured = waveform.measure(times, volts, instant, VDD, KIT, True)
    show(f"instant {offset:+.0e} s from the crossing", measured, instant)
    assert measured.failed != found
    assert (measured.failure is None) == found
    if not found:
        assert "an output edge at 1e-10 s precedes the input instant (a negative delay)" in measured.failure
    if found:
        assert measured.delay == pytest.approx(1e-15, abs=1e-22)


@EDGES
def test_slews_by_hand_on_a_linear_ramp(rises):
    times, volts = drawn(rises, [(0, 0), (200, 0), (300, VDD), (400, VDD)])
    measured = waveform.measure(times, volts, 150 * PS, VDD, SKEWED, rises)
    show("linear ramp of 100 ps", measured, 150 * PS)

    # Rising: 40 % at 240 ps, 10 % at 210 ps, 90 % at 290 ps. Falling: 60 % at 240 ps, 70 % at 230 ps, 30 % at 270 ps.
    # Derate 0.5.
    close(measured.delay, 90 * PS)
    close(measured.slew, (160 if rises else 80) * PS)


def test_hermite_crossings_off_the_grid():
    # A cubic edge with exact slopes: the Hermite segments are the cubic itself
    duration = 100 * PS
    share = np.array([0.0, 0.3, 0.6, 1.0])
    times = share * duration
    volts = VDD * (3 * share**2 - 2 * share**3)
    slopes = VDD * 6 * share * (1 - share) / duration

    def root(level):
        return brentq(lambda u: VDD * (3 * u * u - 2 * u**3) - level * VDD, 0.0, 1.0, xtol=1e-15) * duration

    # Near (20 %) in the first interval, 50 % in the second, far (80 %) in the last
    near, middle, far = root(0.2), root(0.5), root(0.8)
    cubic = waveform.measure(times, volts, 0.0, VDD, KIT, True, slopes=slopes)
    linear = waveform.measure(times, volts, 0.0, VDD, KIT, True)
    show("cubic edge, Hermite", cubic)
    show("cubic edge, linear", linear)
    print(f"by root: 20 % at {near / PS:.4f} ps, 50 % at {middle / PS:.4f} ps, 80 % at {far / PS:.4f} ps")
    assert cubic.main_time == pytest.approx(middle, abs=1e-6 * PS)
    assert cubic.slew == pytest.approx(far - near, abs=1e-6 * PS)
    assert abs(linear.main_time - middle) > 0.2 * PS


@EDGES
def test_never_crossing_fails_with_its_last_value(rises):
    times, volts = drawn(rises, [(0, 0), (100, 0), (200, 0.6), (300, 0.6)])
    measured = waveform.measure(times, volts, 50 * PS, VDD, KIT, rises)
    show("output stuck below 50 %", measured, 50 * PS)
    assert measured.failed and math.isnan(measured.delay) and math.isnan(measured.slew)
    assert measured.last == pytest.approx(oriented(rises, 0.6))
    assert "no rising" in measured.failure if rises else "no falling" in measured.failure
    assert f"last at {oriented(rises, 0.6):.4f} V" in measured.failure


@EDGES
def test_edge_short_of_the_far_threshold_fails(rises):
    times, volts = drawn(rises, [(0, 0), (150, 0), (250, 1.2), (400, 1.2)])
    measured = waveform.measure(times, volts, 50 * PS, VDD, KIT, rises)
    show("output stuck at 1.2 V", measured, 50 * PS)
    assert measured.failed and "far slew threshold" in measured.failure
    assert measured.last == pytest.approx(oriented(rises, 1.2))
    assert measured.extra_crossings == 1


@EDGES
def test_edge_from_inside_the_slew_window_fails(rises):
    times, volts = drawn(rises, [(0, 0.5), (150, 0.5), (250, VDD), (400, VDD)])
    measured = waveform.measure(times, volts, 50 * PS, VDD, KIT, rises)
    show("output starting at 0.5 V", measured, 50 * PS)
    assert measured.failed and "near slew threshold" in measured.failure


# Bump rule

@EDGES
@pytest.mark.parametrize("dip, counts", [(0.0046, True), (0.0044, False)], ids=["past the return", "short of it"])
def test_bump_return_limit(rises, dip, counts):
    # BUMP_RETURN of 0.25 % is 4.5 mV on 1.8 V
    times, volts = drawn(rises, [(0, 0), (140, 0), (180, VDD), (240, VDD), (260, VDD - dip), (280, VDD), (400, VDD)])
    measured = waveform.measure(times, volts, 100 * PS, VDD, KIT, rises)
    show(f"dip of {dip * 1e3:.1f} mV", measured, 100 * PS)
    expected = [(pytest.approx(260 * PS), pytest.approx(oriented(rises, VDD - dip)))] if counts else []
    assert measured.bumps == expected


@EDGES
@pytest.mark.parametrize("heights", [(1.0, 1.2), (1.2, 1.0)], ids=["higher second", "higher first"])
def test_bump_peak_is_the_farthest_sample(rises, heights):
    first, second = heights
    times, volts = drawn(rises, [(0, 0), (40, 0), (50, first), (60, 0.95), (70, second), (80, 0), (140, 0),
                                 (180, VDD), (300, VDD)])
    measured = waveform.measure(times, volts, 100 * PS, VDD, KIT, rises)
    show(f"crossing bump of two humps {heights} V", measured, 100 * PS)
    at = 50 if first > second else 70
    assert measured.bumps == [(pytest.approx(at * PS), pytest.approx(oriented(rises, 1.2)))]


@EDGES
@pytest.mark.parametrize("heights", [(0.5, 0.7), (0.7, 0.5)], ids=["higher second", "higher first"])
def test_each_bump_below_the_threshold_counts(rises, heights):
    first, second = heights
    times, volts = drawn(rises, [(0, 0), (40, 0), (50, first), (60, 0), (70, second), (80, 0), (140, 0),
                                 (180, VDD), (300, VDD)])
    measured = waveform.measure(times, volts, 100 * PS, VDD, KIT, rises)
    show(f"two bumps of {heights} V", measured, 100 * PS)
    assert measured.extra_crossings == 0
    assert measured.bumps == [
        (pytest.approx(50 * PS), pytest.approx(oriented(rises, first))),
        (pytest.approx(70 * PS), pytest.approx(oriented(rises, second))),
    ]


@EDGES
def test_undershoot_and_overshoot_make_no_bump(rises):
    times, volts = drawn(rises, [(0, 0), (130, -0.05), (140, 0), (180, 1.85), (200, VDD), (400, VDD)])
    measured = waveform.measure(times, volts, 100 * PS, VDD, KIT, rises)
    show("edge with undershoot and overshoot", measured, 100 * PS)
    assert measured.bumps == [] and measured.extra_crossings == 0


# Input instant

def test_instant_of_the_wrong_direction_fails():
    source = waveform.ramp(True, 30 * PS, VDD, KIT)
    print("a rising ramp asked for a falling input's instant")
    with pytest.raises(waveform.WaveformError, match="ramp waveform rises"):
        waveform.input_instant(source, VDD, KIT, final_high=False)


@pytest.mark.parametrize("stated", [None, 90 * PS], ids=["by rule", "stated"])
def test_user_instant(stated):
    # Two rising crossings, at 50 and 150 ps: the rule takes the first
    user = waveform.Waveform([0.0, 100 * PS, 200 * PS, 300 * PS], [0.0, VDD, 0.0, VDD], instant=stated)
    instant = waveform.input_instant(user, VDD, KIT, final_high=True)
    print(f"user's waveform, instant {stated}: {instant / PS:.4f} ps")
    close(instant, stated if stated is not None else 50 * PS)


def test_user_waveform_that_never_crosses_fails():
    user = waveform.Waveform([0.0, 100 * PS, 200 * PS], [0.0, 0.85, 0.0])
    print("a user's pulse to 0.85 V asked for a rising input's instant")
    with pytest.raises(waveform.WaveformError, match="never crosses the input threshold 0.9 V rising"):
        waveform.input_instant(user, VDD, KIT, final_high=True)


@pytest.mark.parametrize("times, volts, kind, message", [
    ([0.0, 1e-12, 1e-12], [0, 1, 1], "user", "does not increase"),
    ([0.0], [0.0], "user", "at least two points"),
    ([0.0, 1e-12], [0.0, math.nan], "user", "finite"),
    ([0.0, 1e-12], [0.0, 1.0], "nokind", "kind"),
])
def test_garbled_waveform_fails(times, volts, kind, message):
    print(f"waveform {times}, {volts}, {kind}: must fail naming {message}")
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.Waveform(times, volts, kind=kind)


# Waveform files

@EDGES
def test_pwl_round_trip(tmp_path, rises):
    source = waveform.ramp_with_tail(rises, 30 * PS, VDD, KIT, 20 * PS, 0.7, 50 * PS, 15)
    path = tmp_path / "tail.pwl"
    waveform.write_pwl(path, source, title="ramp with tail")
    back = waveform.read_pwl(path)
    print(f"{len(source.times)} points written, {len(back.times)} read; rises {back.rises}")
    np.testing.assert_array_equal(back.times, source.times)
    np.testing.assert_array_equal(back.volts, source.volts)
    assert back.kind == "user" and back.instant is None and back.rises == rises


def test_pwl_with_comments(tmp_path):
    path = tmp_path / "input.pwl"
    path.write_text("# input of a stage\n\n0 1.8\n100e-12 1.8  # hold\n   \n150e-12 0.0\n")
    read = waveform.read_pwl(path)
    print(f"read {read.times} s, {read.volts} V, rises {read.rises}")
    np.testing.assert_array_equal(read.times, [0.0, 100e-12, 150e-12])
    np.testing.assert_array_equal(read.volts, [1.8, 1.8, 0.0])
    assert read.rises is False
    close(waveform.input_instant(read, VDD, KIT, final_high=False), 125 * PS)


@pytest.mark.parametrize("text, line, message", [
    ("0 0\n1e-12\n", 2, "expected two columns"),
    ("0 0\n1e-12 0.9 1.8\n", 2, "expected two columns"),
    ("0 0\n# ramp\n100p 1.8\n", 3, "not a number"),
    ("0 0\n1e-12 nan\n", 2, "not a finite number"),
    ("-1e-12 0\n0 1.8\n", 1, "negative"),
    ("0 0\n2e-12 0.9\n2e-12 1.8\n", 3, "does not increase from 2e-12 s on line 2"),
    ("0 0\n2e-12 0.9\n1e-12 1.8\n", 3, "does not increase"),
], ids=["one column", "three columns", "unit suffix", "nan", "negative time", "repeated time", "time going back"])
def test_garbled_pwl_fails_with_file_and_line(tmp_path, text, line, message):
    path = tmp_path / "bad.pwl"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError) as error:
        waveform.read_pwl(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert message in str(error.value)


def test_missing_or_short_pwl_fails(tmp_path):
    missing = tmp_path / "none.pwl"
    with pytest.raises(waveform.WaveformError) as error:
        waveform.read_pwl(missing)
    print(error.value)
    assert str(error.value) == f"{missing}: waveform file not found"

    short = tmp_path / "short.pwl"
    short.write_text("# one point\n0 0\n")
    with pytest.raises(waveform.WaveformError) as error:
        waveform.read_pwl(short)
    print(error.value)
    assert str(error.value) == f"{short}: needs at least two points, has 1"


# Slew range of an input

FASTEST, SLOWEST = 10 * PS, 1500 * PS


@EDGES
@pytest.mark.parametrize("thresholds", [KIT, SKEWED], ids=["kit", "skewed"])
@pytest.mark.parametrize("slew", [FASTEST, SLOWEST], ids=["fastest", "slowest"])
def test_ramp_on_each_limit_of_the_slew_range_passes(rises, thresholds, slew):
    made = waveform.ramp(rises, slew, VDD, thresholds)
    print(f"table slews {waveform.table_slews(made, VDD, thresholds) / PS} ps")
    assert waveform.table_slews(made, VDD, thresholds) == pytest.approx([slew], rel=1e-12)
    assert waveform.slew_range_error(made, VDD, thresholds, FASTEST, SLOWEST, "the range") is None


@EDGES
@pytest.mark.parametrize("slew, expected", [
    (FASTEST * 0.999, "the ramp has a table slew of 9.99 ps, faster than the range of 10 ps to 1.5 ns"),
    (SLOWEST * 1.002, "the ramp has a table slew of 1.503 ns, slower than the range of 10 ps to 1.5 ns"),
], ids=["just faster", "just slower"])
def test_ramp_just_past_each_limit_fails(rises, slew, expected):
    made = waveform.ramp(rises, slew, VDD, SKEWED)
    assert waveform.slew_range_error(made, VDD, SKEWED, FASTEST, SLOWEST, "the range") == expected


def test_slow_end_of_a_tail_beyond_the_band_is_not_judged():
    made = waveform.ramp_with_tail(True, 100 * PS, VDD, KIT, 0.0, 0.85, 200 * PS, 12)
    slews = waveform.table_slews(made, VDD, KIT)
    print(f"slowest segment {slews.max() / PS:.4g} ps, beyond the band from {made.volts[1]:.4g} V")
    assert slews.max() > SLOWEST
    assert waveform.slew_range_error(made, VDD, KIT, FASTEST, SLOWEST, "the range") is None


@pytest.mark.parametrize("times, share", [((10, 2010), 0.79), ((2000, 2010), 0.21)],
                         ids=["slow segment starts in the band", "slow segment ends in the band"])
def test_slow_segment_through_the_band_fails(times, share):
    # A rising input whose slow segment crosses only the edge of the 20 to 80 % band
    made = waveform.Waveform(np.array([0.0, times[0] * PS, times[1] * PS]), np.array([0.0, share * VDD, VDD]))
    found = waveform.slew_range_error(made, VDD, KIT, 1 * PS, SLOWEST, "the range")
    print(found)
    assert found.startswith("the slowest segment") and "slower than the range" in found


@pytest.mark.parametrize("order", ["steeper first", "steeper second"])
def test_steepest_of_two_segments_is_named(order):
    steep, gentle = 5 * PS, 50 * PS
    first, second = (steep, gentle) if order == "steeper first" else (gentle, steep)
    made = waveform.Waveform(np.array([0.0, first, first + 100 * PS, first + 100 * PS + second]),
                             np.array([0.0, VDD, VDD, 0.0]))
    found = waveform.slew_range_error(made, VDD, KIT, FASTEST, SLOWEST, "the range")
    print(found)
    points = "points 1 to 2" if order == "steeper first" else "points 3 to 4"
    assert found.startswith(f"the steepest segment, {points}") and "table slew of 3 ps" in found


def test_flat_waveform_has_no_slew():
    made = waveform.Waveform(np.array([0.0, 10 * PS]), np.array([0.0, 0.0]))
    assert waveform.slew_range_error(made, VDD, KIT, FASTEST, SLOWEST, "the range") == "it never moves"


@pytest.mark.parametrize("seconds, text", [(1e-15, "0.001 ps"), (9.99e-12, "9.99 ps"), (1.5e-9, "1.5 ns"),
                                           (2e-6, "2 us"), (3e-3, "3 ms"), (30.0, "30 s")])
def test_duration_text(seconds, text):
    assert waveform.duration_text(seconds) == text
