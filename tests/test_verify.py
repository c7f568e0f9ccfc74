"""Grid comparison of played tables with ngspice"""

from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

from onpole.csm import verify
from onpole.liberty import ArcTables

ROOT = Path(__file__).resolve().parent.parent
INV = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"
BOUND = verify.Bound(5.0, 2e-12)
SLEWS = np.array([20e-12, 200e-12])
LOADS = np.array([1e-15, 10e-15, 50e-15])


# Bound

@pytest.mark.parametrize("model, reference, miss", [
    (104.9e-12, 100e-12, False),
    (105.1e-12, 100e-12, True),
    (94.9e-12, 100e-12, True),
    (11.9e-12, 10e-12, False),
    (12.1e-12, 10e-12, True),
    (-12.1e-12, -10e-12, True),
], ids=["5 % inside", "5 % past", "5 % past below", "2 ps inside", "2 ps past", "2 ps past, negative delay"])
def test_bound_just_either_side(model, reference, miss):
    ratio = BOUND.ratio(model, reference)
    print(f"model {model * 1e12:.1f} ps, ngspice {reference * 1e12:.1f} ps: {ratio:.3f} of the bound")
    assert (ratio > 1.0) == miss


@pytest.mark.parametrize("model, reference", [(np.nan, 1e-12), (1e-12, np.inf)])
def test_bound_refuses_values_that_are_not_finite(model, reference):
    with pytest.raises(verify.VerifyError):
        BOUND.ratio(model, reference)


def test_specification_bound_reads_the_locked_limits():
    bound = verify.specification_bound(ROOT / "signoff" / "onpole.limits.toml")
    assert bound == verify.Bound(5.0, 2e-12)


@pytest.mark.parametrize("text", [
    "[limits\narc_error_pct = 5\n",
    "[limits]\narc_error_pct = 5\n",
    "[limits]\narc_error_pct = \"five\"\narc_error_ps = 2\n",
    "kind = \"models\"\n",
], ids=["not TOML", "no arc_error_ps", "not a number", "no limits table"])
def test_specification_bound_refuses_garbled_limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(verify.VerifyError, match="arc_error"):
        verify.specification_bound(path)


def test_specification_bound_refuses_a_missing_file(tmp_path):
    with pytest.raises(verify.VerifyError, match="not found"):
        verify.specification_bound(tmp_path / "absent.toml")


# Worst entry

def miss(ratio):
    return verify.Miss("A", {}, "rise", "delay", 1e-11, 1e-15, 1e-11, 1e-11, ratio)


@pytest.mark.parametrize("order", [(0.3, 1.7, 0.9), (1.7, 0.9, 0.3), (0.9, 0.3, 1.7)])
def test_worst_picks_the_largest_share_in_any_order(order):
    assert verify.worst([miss(r) for r in order]).ratio == 1.7


def test_worst_of_nothing_fails():
    with pytest.raises(verify.VerifyError):
        verify.worst([])


# Simulated window

def test_window_follows_the_latest_settling():
    delays = np.array([10e-12, 40e-12, np.nan])
    transitions = np.array([20e-12, 30e-12, 5e-12])
    span = verify.window(100e-12, delays, transitions)
    assert span == pytest.approx(1.5 * (100e-12 + 40e-12 + 60e-12) + 50e-12)


def test_window_without_a_played_point_is_the_default():
    assert verify.window(100e-12, np.full(3, np.nan), np.full(3, np.nan)) is None


# Whole cell

class FakePool:
    """Stands in for the worker pool: answers each reference row from the played tables."""

    def __init__(self, tables, changes=None, error=None):
        self.tables = {(t.pin, tuple(sorted(t.state.items()))): t for t in tables}
        self.changes = changes or {}
        self.error = error

    def submit(self, function, cell, corner, pin, state, sense, input_rises, slew, loads, window):
        future = Future()
        if self.error:
            future.set_exception(self.error)
            return future
        entry = self.tables[(pin, tuple(sorted(state.items())))]
        name = "fall" if input_rises else "rise"
        row = int(np.argmin(np.abs(SLEWS - slew)))
        delays = np.array(getattr(entry, f"{name}_delay")[row], dtype=float)
        transitions = np.array(getattr(entry, f"{name}_transition")[row], dtype=float)
        for (edge, quantity, i, j), value in self.changes.items():
            if edge == name and i == row:
                (delays if quantity == "delay" else transitions)[j] = value
        delays = np.where(np.isfinite(delays), delays, 50e-12)
        future.set_result((delays, transitions))
        return future


def played():
    base = np.array([[20e-12, 40e-12, 120e-12], [60e-12, 80e-12, 160e-12]])
    return [ArcTables("A", {}, "negative_unate", rise_delay=base, rise_transition=1.2 * base,
                      fall_delay=0.9 * base, fall_transition=1.1 * base)]


def test_identical_tables_pass():
    tables = played()
    result = verify.check_cell(INV, CORNER, SLEWS, LOADS, tables, BOUND, FakePool(tables))
    print(f"{result.points} entries, worst {result.worst.ratio:.3f}")
    assert result.passed and result.points == 24 and result.worst.ratio == 0.0


@pytest.mark.parametrize("reference, passed", [(84.1e-12, True), (84.3e-12, False)], ids=["inside", "past"])
def test_one_entry_just_either_side_of_the_bound(reference, passed):
    tables = played()
    pool = FakePool(tables, {("rise", "delay", 1, 1): reference})
    result = verify.check_cell(INV, CORNER, SLEWS, LOADS, tables, BOUND, pool)
    print(result.worst.text())
    assert result.passed == passed
    assert result.worst.slew == SLEWS[1] and result.worst.load == LOADS[1]


def test_failed_point_fails_the_cell():
    tables = played()
    tables[0].fall_delay[0, 2] = np.nan
    result = verify.check_cell(INV, CORNER, SLEWS, LOADS, tables, BOUND, FakePool(tables))
    assert not result.passed and len(result.failed) == 1 and result.points == 23


def test_failed_reference_run_fails_the_check():
    tables = played()
    with pytest.raises(RuntimeError, match="no raw file"):
        verify.check_cell(INV, CORNER, SLEWS, LOADS, tables, BOUND, FakePool(tables, error=RuntimeError("no raw file")))
