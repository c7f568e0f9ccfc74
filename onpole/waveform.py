"""Input waveforms and stage delay measurement"""

import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onpole.csm.playback import _crossing

KINDS = ("ramp", "tail", "glitch_before", "glitch_after", "user")

# Tail sampling, in time constants after the knee; the last point is then put on the rail.
TAIL_SPAN = 7.0

# Bumps that stay on the rail's side of the output threshold must move away from the rail and come back
# by this share of the supply (4.5 mV at 1.8 V), so that solver noise is not reported as a bump. It lies
# below the 5 mV floor of the noise bound, so a bump too small to report cannot fail that bound.
BUMP_RETURN = 0.0025


class WaveformError(ValueError):
    """A waveform file or argument is garbled, or a waveform lacks the edge asked of it."""


@dataclass
class Waveform:
    """A piecewise-linear waveform, held at its first value before its first point and at its last value after.

    instant is the input instant in seconds, or None for a user's waveform whose instant is
    found by rule (input_instant). rises is the main edge's direction, or None if unknown.
    """

    times: np.ndarray
    volts: np.ndarray
    instant: float | None = None
    kind: str = "user"
    rises: bool | None = None

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.volts = np.asarray(self.volts, dtype=float)
        _check_samples(self.times, self.volts, "waveform")
        if self.kind not in KINDS:
            raise WaveformError(f"waveform kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if self.instant is not None and not math.isfinite(self.instant):
            raise WaveformError(f"waveform instant {self.instant!r} is not a finite time")

    def at(self, times):
        """Volts at the given times."""
        return np.interp(times, self.times, self.volts)


@dataclass
class Measured:
    """One output waveform measured against one input instant.

    delay and slew are in seconds. failure is None when measured, and otherwise says why, with
    delay, slew and main_time NaN and no bumps. crossings are the times of every output
    threshold crossing, the main edge's included. bumps are (time, volts) at the peak of each
    bump before and after the main edge. last is the output's last value.
    """

    delay: float
    slew: float
    main_time: float
    crossings: list
    bumps: list
    failure: str | None
    last: float

    @property
    def failed(self):
        return bool(self.failure)

    @property
    def extra_crossings(self):
        """Output threshold crossings other than the main edge."""
        return len(self.crossings) - (0 if self.failed else 1)

    @property
    def bumps_before(self):
        return [bump for bump in self.bumps if bump[0] < self.main_time]

    @property
    def bumps_after(self):
        return [bump for bump in self.bumps if bump[0] > self.main_time]


# Checks

def _check_samples(times, volts, name):
    if times.ndim != 1 or volts.shape != times.shape:
        raise WaveformError(f"{name}: times and volts must be one-dimensional and of equal length")
    if len(times) < 2:
        raise WaveformError(f"{name}: needs at least two points, has {len(times)}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise WaveformError(f"{name}: times and volts must be finite")
    steps = np.diff(times)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{name}: time {times[first]:.6g} s of point {first} does not increase from {times[first - 1]:.6g} s"
        )


def _positive(name, value):
    if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise WaveformError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _not_negative(name, value):
    if not (isinstance(value, numbers.Real) and math.isfinite(value) and value >= 0):
        raise WaveformError(f"{name} must be a number not below zero, got {value!r}")
    return float(value)


# Thresholds of one edge

def input_level(thresholds, rises):
    """Input threshold of an edge as a share of the supply."""
    return thresholds.input_rise if rises else thresholds.input_fall


def output_level(thresholds, rises):
    """Output threshold of an edge as a share of the supply."""
    return thresholds.output_rise if rises else thresholds.output_fall


def slew_levels(thresholds, rises):
    """Lower and upper slew thresholds of an edge as shares of the supply."""
    if rises:
        return thresholds.slew_lower_rise, thresholds.slew_upper_rise
    return thresholds.slew_lower_fall, thresholds.slew_upper_fall


def ramp_time(rises, slew, thresholds):
    """0 to 100 % duration of the ramp whose table slew is slew, by that edge's slew thresholds."""
    lower, upper = slew_levels(thresholds, rises)
    return _positive("slew", slew) * thresholds.slew_derate / (upper - lower)


def _instant_share(thresholds, rises):
    """Share of a rail-to-rail ramp's duration at which it meets the input threshold."""
    level = input_level(thresholds, rises)
    return level if rises else 1.0 - level


# Slew range

# A segment on a limit of the slew range by the caller's figures passes despite round-off of this share
RANGE_TOLERANCE = 1e-9


def duration_text(seconds):
    """A time in the unit that suits it, such as 10 ps, 1.5 ns or 30 s."""
    for unit, name in ((1e-9, "ps"), (1e-6, "ns"), (1e-3, "us"), (1.0, "ms")):
        if abs(seconds) < unit:
            return f"{seconds / unit * 1e3:.4g} {name}"
    return f"{seconds:.4g} s"


def _slew_band(waveform, thresholds):
    """Each segment's slew thresholds as shares of the supply, by the edge of its own slope."""
    rising = np.diff(waveform.volts) > 0
    lower = np.where(rising, thresholds.slew_lower_rise, thresholds.slew_lower_fall)
    upper = np.where(rising, thresholds.slew_upper_rise, thresholds.slew_upper_fall)
    return lower, upper


def table_slews(waveform, vdd, thresholds):
    """The table slew of each segment: that of the Liberty ramp with the segment's slope, inf where it is flat."""
    lower, upper = _slew_band(waveform, thresholds)
    swing = np.abs(np.diff(waveform.volts))
    with np.errstate(divide="ignore"):
        return (upper - lower) * vdd * np.diff(waveform.times) / (swing * thresholds.slew_derate)


def slew_range_error(waveform, vdd, thresholds, fastest, slowest, name):
    """Why a waveform lies outside a slew range of fastest to slowest (s), or None when it lies inside.

    Each segment counts as the Liberty ramp of its slope (table_slews). The steepest segment must not be faster than
    fastest. The slowest segment that crosses part of the band between its edge's slew thresholds must not be
    slower than slowest, so the slow end of a tail beyond the band is not judged. name names the range in the
    message, such as "sky130_fd_sc_hd__inv_1's slew range".
    """
    slews = table_slews(waveform, vdd, thresholds)
    moving = np.flatnonzero(np.isfinite(slews))
    if not len(moving):
        return "it never moves"
    span = f"{name} of {duration_text(fastest)} to {duration_text(slowest)}"

    def segment(k, which):
        if len(moving) == 1:
            return "the ramp"
        return (f"the {which} segment, points {k + 1} to {k + 2} at {waveform.times[k]:.4g} to "
                f"{waveform.times[k + 1]:.4g} s,")

    # Judge the steepest segment
    steepest = int(moving[np.argmin(slews[moving])])
    if slews[steepest] < fastest * (1 - RANGE_TOLERANCE):
        return (f"{segment(steepest, 'steepest')} has a table slew of {duration_text(slews[steepest])}, faster "
                f"than {span}")

    # Judge the slowest segment through the slew band
    volts = waveform.volts
    lower, upper = (vdd * share for share in _slew_band(waveform, thresholds))
    top = np.maximum(volts[1:], volts[:-1])
    bottom = np.minimum(volts[1:], volts[:-1])
    through = moving[(top[moving] > lower[moving]) & (bottom[moving] < upper[moving])]
    if not len(through):
        return f"it never enters the band between its slew thresholds, so it has no slew in {span}"
    slowest_segment = int(through[np.argmax(slews[through])])
    if slews[slowest_segment] > slowest * (1 + RANGE_TOLERANCE):
        return (f"{segment(slowest_segment, 'slowest')} has a table slew of "
                f"{duration_text(slews[slowest_segment])}, slower than {span}")
    return None


# Generated waveforms

def _build(points, first, instant, kind, rises):
    """Waveform from (time, volts) points, starting at time 0 and merging points that coincide."""
    if points[0][0] > 0:
        points = [(0.0, first)] + points
    times, volts = [points[0][0]], [points[0][1]]
    for time, value in points[1:]:
        if time == times[-1] and value == volts[-1]:
            continue
        times.append(time)
        volts.append(value)
    return Waveform(np.array(times), np.array(volts), instant=instant, kind=kind, rises=rises)


def ramp(rises, slew, vdd, thresholds, start=0.0):
    """The Liberty ramp of table slew slew (s) from one rail to the other, beginning at start (s)."""
    duration = ramp_time(rises, slew, thresholds)
    start = _not_negative("start", start)
    first, last = (0.0, vdd) if rises else (vdd, 0.0)
    instant = start + duration * _instant_share(thresholds, rises)
    return _build([(start, first), (start + duration, last)], first, instant, "ramp", rises)


def ramp_with_tail(rises, slew, vdd, thresholds, start, tail_share, tail_time_constant, points):
    """The Liberty ramp up to tail_share of the swing, then an exponential approach to the rail.

    The tail is sampled at points times evenly spaced over TAIL_SPAN time constants from the
    knee, the knee included, and its last point is put on the rail. The input threshold must
    lie on the ramp part, so tail_share must exceed that threshold's share of the swing.
    """
    duration = ramp_time(rises, slew, thresholds)
    start = _not_negative("start", start)
    tau = _positive("tail_time_constant", tail_time_constant)
    share = _instant_share(thresholds, rises)
    if not (isinstance(tail_share, numbers.Real) and share < tail_share < 1.0):
        raise WaveformError(
            f"tail_share must lie above the input threshold's share of the swing ({share:g}) and below 1, "
            f"got {tail_share!r}"
        )
    if not (isinstance(points, numbers.Integral) and points >= 2):
        raise WaveformError(f"points must be a whole number of at least 2, got {points!r}")
    first, last = (0.0, vdd) if rises else (vdd, 0.0)

    # Sample the tail from the knee
    knee_time = start + duration * tail_share
    knee_volts = first + (last - first) * tail_share
    elapsed = tau * TAIL_SPAN * np.arange(points) / (points - 1)
    tail = last - (last - knee_volts) * np.exp(-elapsed / tau)
    tail[-1] = last

    instant = start + duration * share
    samples = [(start, first)] + list(zip((knee_time + elapsed).tolist(), tail.tolist()))
    return _build(samples, first, instant, "tail", rises)


def ramp_with_glitch(rises, slew, vdd, thresholds, start, where, depth, width, gap=0.0):
    """The Liberty ramp with a triangular glitch before or after its edge.

    Before the edge the glitch is a bump from the starting rail toward the final rail; after the
    edge it is a dip from the final rail back toward the starting rail. depth is the triangle's
    height as a share of the supply, width its base in s, and gap the time between the glitch
    and the ramp (from the glitch's end to the ramp's start, or from the ramp's end to the
    glitch's start). A depth above the input threshold's share crosses the threshold twice;
    the instant is always the main ramp's.
    """
    duration = ramp_time(rises, slew, thresholds)
    start = _not_negative("start", start)
    width = _positive("width", width)
    gap = _not_negative("gap", gap)
    if where not in ("before", "after"):
        raise WaveformError(f"glitch place {where!r} is not before or after")
    if not (isinstance(depth, numbers.Real) and 0.0 < depth <= 1.0):
        raise WaveformError(f"glitch depth must lie above 0 and at most 1 (a share of the supply), got {depth!r}")
    first, last = (0.0, vdd) if rises else (vdd, 0.0)
    toward_final = vdd if rises else -vdd
    end = start + duration

    # Place the triangle
    if where == "before":
        # Let a glitch that begins at time 0 by the caller's sum pass the round-off of that sum
        begin = start - gap - width
        if begin < -1e-9 * start:
            raise WaveformError(
                f"a glitch of width {width:g} s and gap {gap:g} s before a ramp at {start:g} s would begin before time 0"
            )
        begin = max(begin, 0.0)
        samples = [
            (begin, first), (begin + 0.5 * width, first + depth * toward_final), (start - gap, first),
            (start, first), (end, last),
        ]
    else:
        begin = end + gap
        samples = [
            (start, first), (end, last),
            (begin, last), (begin + 0.5 * width, last - depth * toward_final), (begin + width, last),
        ]

    instant = start + duration * _instant_share(thresholds, rises)
    return _build(samples, first, instant, f"glitch_{where}", rises)


# Waveform files

def read_pwl(path, rises=None):
    """A user's waveform from a file of two columns, time in s and volts; text after # is a comment.

    Times must not be negative and must increase. rises, when not given, is taken from the
    ends: True if the last value lies above the first, False if below, None if they are equal.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: waveform file cannot be read as text: {error}") from None

    # Read the points
    times, volts, previous = [], [], 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2:
            raise WaveformError(f"{path}:{number}: expected two columns, time in s and volts, got {len(words)}: {line}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in: {line}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveformError(f"{path}:{number}: not a finite number in: {line}")
        if time < 0:
            raise WaveformError(f"{path}:{number}: time {time:.6g} s is negative")
        if times and time <= times[-1]:
            raise WaveformError(
                f"{path}:{number}: time {time:.6g} s does not increase from {times[-1]:.6g} s on line {previous}"
            )
        times.append(time)
        volts.append(value)
        previous = number
    if len(times) < 2:
        raise WaveformError(f"{path}: needs at least two points, has {len(times)}")

    if rises is None and volts[-1] != volts[0]:
        rises = volts[-1] > volts[0]
    return Waveform(np.array(times), np.array(volts), instant=None, kind="user", rises=rises)


def write_pwl(path, waveform, title=None):
    """Write a waveform in the form read_pwl reads, with every digit needed to read it back exactly."""
    lines = [f"# {title}"] if title else []
    lines.append("# time (s)  volts")
    lines += [f"{time!r} {value!r}" for time, value in zip(waveform.times.tolist(), waveform.volts.tolist())]
    Path(path).write_text("\n".join(lines) + "\n")


# Crossings

def _sides(values, level):
    """+1 above level and -1 below, a sample on the level taking the side of the one before; None if all are on it."""
    side = np.sign(values - level)
    on_side = np.nonzero(side)[0]
    if len(on_side) == 0:
        return None
    source = np.where(side != 0, np.arange(len(side)), on_side[0])
    return side[np.maximum.accumulate(source)]


def crossings(times, volts, level, slopes=None):
    """Times and directions (+1 rising, -1 falling) where the samples cross level.

    A sample exactly on the level takes the side of the sample before it, so a waveform that
    touches the level and turns back does not cross it. The time is interpolated linearly
    between the two samples, or on the cubic Hermite segment when slopes (dV/dt at each
    sample) are given.
    """
    side = _sides(volts, level)
    if side is None:
        return np.zeros(0), np.zeros(0, dtype=int)
    change = np.nonzero(side[1:] != side[:-1])[0]
    v0, v1 = volts[change], volts[change + 1]
    t0, t1 = times[change], times[change + 1]
    if slopes is None:
        share = (level - v0) / (v1 - v0)
    else:
        share = _crossing(v0, v1, slopes[change], slopes[change + 1], t1 - t0, np.full(len(change), level))
    return t0 + share * (t1 - t0), side[change + 1].astype(int)


def input_instant(waveform, vdd, thresholds, final_high):
    """The input instant: the waveform's stated instant, or its first input threshold crossing toward final_high.

    final_high is the input's level after its main edge (for an inverting arc, the output
    then falls). A waveform whose own direction disagrees with final_high fails.
    """
    if waveform.rises is not None and waveform.rises != final_high:
        raise WaveformError(
            f"{waveform.kind} waveform {'rises' if waveform.rises else 'falls'}, "
            f"but its instant was asked for an input that {'rises' if final_high else 'falls'}"
        )
    if waveform.instant is not None:
        return float(waveform.instant)
    level = input_level(thresholds, final_high) * vdd
    times, directions = crossings(waveform.times, waveform.volts, level)
    toward = times[directions == (1 if final_high else -1)]
    if len(toward) == 0:
        raise WaveformError(
            f"{waveform.kind} waveform never crosses the input threshold {level:.4g} V "
            f"{'rising' if final_high else 'falling'}"
        )
    return float(toward[0])


# Measurement

def measure(times, volts, instant, vdd, thresholds, output_rises, slopes=None):
    """Delay, slew, crossings and bumps of an output waveform against the input instant.

    The main edge is the first output threshold crossing at or after instant in the direction
    of output_rises after which the output reaches the far slew threshold before it crosses
    the output threshold again. delay is the main edge less instant. slew runs from the last
    near slew threshold crossing before the far one to the far one, over the slew derate.
    A waveform without a main edge, or one that does not cross the near slew threshold between
    its last crossing back and the main edge, is a failed result.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    _check_samples(times, volts, "output waveform")
    if slopes is not None:
        slopes = np.asarray(slopes, dtype=float)
        if slopes.shape != times.shape or not np.all(np.isfinite(slopes)):
            raise WaveformError("output waveform: slopes must be finite and one for each sample")
    if not (isinstance(instant, numbers.Real) and math.isfinite(instant)):
        raise WaveformError(f"input instant {instant!r} is not a finite time")
    sign = 1 if output_rises else -1
    edge = "rising" if output_rises else "falling"
    middle = output_level(thresholds, output_rises) * vdd
    lower, upper = slew_levels(thresholds, output_rises)
    near, far = (lower * vdd, upper * vdd) if output_rises else (upper * vdd, lower * vdd)
    last = float(volts[-1])

    # Cross each level
    middle_times, directions = crossings(times, volts, middle, slopes)
    far_times, far_directions = crossings(times, volts, far, slopes)
    far_times = far_times[far_directions == sign]
    near_times, near_directions = crossings(times, volts, near, slopes)
    near_times = near_times[near_directions == sign]

    def failed(reason):
        message = f"{reason}; output last at {last:.4f} V"
        return Measured(math.nan, math.nan, math.nan, middle_times.tolist(), [], message, last)

    def far_reached(position):
        """First far slew crossing after this threshold crossing and before the next, or None."""
        following = middle_times[position + 1] if position + 1 < len(middle_times) else math.inf
        reached = far_times[(far_times >= middle_times[position]) & (far_times < following)]
        return float(reached[0]) if len(reached) else None

    # Find the main edge
    toward = directions == sign
    candidates = np.nonzero(toward & (middle_times >= instant))[0]
    main = next((position for position in candidates if far_reached(position) is not None), None)
    if main is None:
        if len(candidates) == 0:
            reason = f"no {edge} output crossing of {middle:.4g} V at or after the input instant {instant:.6g} s"
        else:
            reason = (
                f"none of the {len(candidates)} {edge} output crossings of {middle:.4g} V after the input instant "
                f"{instant:.6g} s reaches the far slew threshold {far:.4g} V before crossing back"
            )
        early = [middle_times[position] for position in np.nonzero(toward & (middle_times < instant))[0]
                 if far_reached(position) is not None]
        if early:
            reason += f"; an output edge at {early[-1]:.6g} s precedes the input instant (a negative delay)"
        return failed(reason)
    main_time = float(middle_times[main])
    far_time = far_reached(main)

    # Take the near slew crossing since the output last crossed back
    since = middle_times[main - 1] if main > 0 else -math.inf
    starting = near_times[(near_times <= far_time) & (near_times > since)]
    if len(starting) == 0:
        return failed(
            f"the output does not cross the near slew threshold {near:.4g} V {edge} on its way to the main edge "
            f"at {main_time:.6g} s"
        )
    slew = (far_time - float(starting[-1])) / thresholds.slew_derate

    bumps = _bumps(times, volts, middle, main, vdd, output_rises)
    return Measured(main_time - instant, slew, main_time, middle_times.tolist(), bumps, None, last)


def _bumps(times, volts, middle, main, vdd, output_rises):
    """Peak (time, volts) of each bump before and after the main edge, in time order.

    The samples split into runs at the output threshold crossings. Runs up to the main edge
    belong to the starting rail and later runs to the final rail. A run on the far side of the
    threshold from its rail is one bump, peaking at its sample farthest from the rail. On a
    run on its rail's side, a bump is each peak that rises at least BUMP_RETURN of the supply
    from the lowest point before it and comes back by as much afterwards (a zigzag with that
    hysteresis on the samples); the main edge's own rise and settling never come back and so
    make no bump.
    """
    side = _sides(volts, middle)
    change = np.nonzero(side[1:] != side[:-1])[0]
    starts = np.concatenate([[0], change + 1])
    ends = np.concatenate([change + 1, [len(volts)]])
    toward_final = 1.0 if output_rises else -1.0
    hysteresis = BUMP_RETURN * vdd

    found = []
    for run, (begin, end) in enumerate(zip(starts, ends)):
        before = run <= main
        away_sign = toward_final if before else -toward_final
        rail = (0.0 if output_rises else vdd) if before else (vdd if output_rises else 0.0)
        away = away_sign * (volts[begin:end] - rail)
        if side[begin] == away_sign:
            peak = begin + int(np.argmax(away))
            found.append((float(times[peak]), float(volts[peak])))
        else:
            found += [(float(times[begin + i]), float(volts[begin + i])) for i in _zigzag_peaks(away, hysteresis)]
    return found


def _zigzag_peaks(away, hysteresis):
    """Indices of the peaks of away that stand at least hysteresis above the troughs on both sides."""
    if len(away) < 3:
        return []

    # Keep the turning points and the ends
    step = _sides(np.diff(away), 0.0)
    if step is None:
        return []
    turning = np.nonzero(step[1:] != step[:-1])[0] + 1
    points = [0] + turning.tolist() + [len(away) - 1]

    peaks = []
    seeking_peak = False
    extreme = points[0]
    for index in points[1:]:
        if not seeking_peak:
            if away[index] < away[extreme]:
                extreme = index
            elif away[index] - away[extreme] >= hysteresis:
                seeking_peak, extreme = True, index
        else:
            if away[index] > away[extreme]:
                extreme = index
            elif away[extreme] - away[index] >= hysteresis:
                peaks.append(extreme)
                seeking_peak, extreme = False, index
    return peaks
