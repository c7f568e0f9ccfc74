"""Played tables against ngspice on the table grid"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from onpole import truth
from onpole.csm import build, playback

LIMITS = Path("signoff/onpole.limits.toml")


class VerifyError(Exception):
    """The bound or a comparison cannot be established."""


@dataclass(frozen=True)
class Bound:
    percent: float
    seconds: float

    def ratio(self, model, reference):
        """Error as a share of the bound; above 1 is a miss."""
        model = np.asarray(model, dtype=float)
        reference = np.asarray(reference, dtype=float)
        if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
            raise VerifyError("a compared value is not finite")
        return np.abs(model - reference) / np.maximum(self.percent / 100 * np.abs(reference), self.seconds)


def specification_bound(path=LIMITS):
    """The arcs bound of the locked specification: arc_error_pct and arc_error_ps."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: specification limits not found")
    try:
        limits = tomllib.loads(path.read_text())["limits"]
        return Bound(float(limits["arc_error_pct"]), float(limits["arc_error_ps"]) * 1e-12)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise VerifyError(f"{path}: no readable arc_error_pct and arc_error_ps: {error}") from None


@dataclass
class Miss:
    pin: str
    state: dict
    edge: str
    quantity: str
    slew: float
    load: float
    model: float
    reference: float
    ratio: float

    def text(self):
        side = " ".join(f"{p}={v}" for p, v in sorted(self.state.items())) or "no side inputs"
        return (
            f"{self.pin} ({side}) {self.edge} {self.quantity} at {self.slew * 1e12:.4g} ps, {self.load * 1e15:.4g} fF: "
            f"{self.model * 1e12:.2f} ps against ngspice {self.reference * 1e12:.2f} ps "
            f"({(self.model - self.reference) * 1e12:+.2f} ps, {self.ratio:.2f} of the bound)"
        )


@dataclass
class CellCheck:
    cell: str
    points: int = 0
    worst: Miss = None
    misses: list = field(default_factory=list)
    failed: list = field(default_factory=list)
    compared: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses and not self.failed

    def arcs(self):
        """Worst entry and miss count of each pin and side state."""
        result = {}
        for item in self.compared:
            key = item.pin + " " + (" ".join(f"{p}={v}" for p, v in sorted(item.state.items())) or "no side inputs")
            count, worst_item = result.get(key, (0, None))
            count += item.ratio > 1.0
            if worst_item is None or item.ratio > worst_item.ratio:
                worst_item = item
            result[key] = (count, worst_item)
        for pin, state, edge, slew, load in self.failed:
            key = pin + " " + (" ".join(f"{p}={v}" for p, v in sorted(state.items())) or "no side inputs")
            count, worst_item = result.get(key, (0, None))
            result[key] = (count + 1, worst_item)
        return result


def _truth_job(cell, corner, pin, state, sense, input_rises, slew, loads, window):
    setup = build._setup(cell, corner)
    edge = playback.edge(setup.header.thresholds, input_rises, sense)
    try:
        return truth.lumped(setup, pin, state, edge, slew, loads, window)
    except truth.TruthError:
        # Rerun with the generous default window where the model settled much earlier than ngspice.
        return truth.lumped(setup, pin, state, edge, slew, loads)


def window(duration, delays, transitions):
    """Simulated time for a row: half again the model's latest settling, and 50 ps more."""
    finite = np.isfinite(delays) & np.isfinite(transitions)
    if not np.any(finite):
        return None
    latest = np.max(delays[finite] + 2.0 * transitions[finite])
    return 1.5 * (duration + max(latest, 0.0)) + 50e-12


def worst(misses):
    """The entry with the largest share of the bound."""
    if not misses:
        raise VerifyError("no compared entries")
    return max(misses, key=lambda miss: miss.ratio)


def check_cell(cell, corner, slews, loads, tables, bound, pool):
    """Compare every entry of a cell's played tables with ngspice on the same grid."""
    thresholds = build._setup(cell, corner).header.thresholds
    futures = []
    for entry in tables:
        for input_rises in (True, False):
            edge = playback.edge(thresholds, input_rises, entry.sense)
            name = "rise" if edge.output_rises else "fall"
            for i, slew in enumerate(slews):
                duration = float(playback.ramp_duration(slew, edge))
                span = window(duration, getattr(entry, f"{name}_delay")[i], getattr(entry, f"{name}_transition")[i])
                future = pool.submit(
                    _truth_job, cell, corner, entry.pin, entry.state, entry.sense, input_rises, float(slew),
                    list(loads), span,
                )
                futures.append((entry, name, i, future))
    result = CellCheck(cell)
    compared = []
    for entry, name, i, future in futures:
        delays, transitions = future.result()
        for quantity, model_row, reference_row in (
            ("delay", getattr(entry, f"{name}_delay")[i], delays),
            ("transition", getattr(entry, f"{name}_transition")[i], transitions),
        ):
            for j in range(len(loads)):
                # A point whose playback failed is a miss, kept apart from the measured worst.
                if not np.isfinite(model_row[j]):
                    result.failed.append((entry.pin, entry.state, name, float(slews[i]), float(loads[j])))
                    continue
                ratio = float(bound.ratio(model_row[j], reference_row[j]))
                item = Miss(entry.pin, entry.state, name, quantity, float(slews[i]), float(loads[j]),
                            float(model_row[j]), float(reference_row[j]), ratio)
                compared.append(item)
                if ratio > 1.0:
                    result.misses.append(item)
    result.points = len(compared)
    result.compared = compared
    result.worst = worst(compared)
    return result
