"""S2P delay table tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from onpole.wire import s2p, table
from onpole.wire.table import TOLERANCE, Table, TableError

TOOL = Path(__file__).resolve().parent.parent / "tools" / "make_delay_table.py"
SPEC = importlib.util.spec_from_file_location("make_delay_table", TOOL)
generator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generator)

# Slow time constant of the looked-up loads
TAU1 = 73e-12


def transfer(elmore, ratio, tau1=TAU1, m0=1.0):
    """The paper's [1/2] transfer at a load with Elmore/tau1 = elmore and tau2/tau1 = ratio."""
    tau2 = ratio * tau1
    point = s2p.DrivingPoint(2, (-1.0 / tau1, -1.0 / tau2), tau1 + tau2, tau1 * tau2, (), ())
    return s2p.transfer_one_two(point, (m0, -elmore * tau1, 0.0, 0.0))


def inside_point(cells, fractions):
    """Normalised point at these fractions of these cells of the committed table, and its eight corner values."""
    committed = table.committed()
    point = [axis[c] + f * (axis[c + 1] - axis[c]) for axis, c, f in zip(committed.axes, cells, fractions)]
    i, j, k = cells
    return point, committed.delay[i:i + 2, j:j + 2, k:k + 2].ravel()


# Lookup against the root solve

LAST = (-2, -2, -2)
CELLS = {
    "inside": ((12, 8, 9), (0.37, 0.58, 0.29)),
    "short ramp": ((3, 6, 4), (0.52, 0.47, 0.61)),
    "last interval of every axis": (LAST, (0.41, 0.66, 0.53)),
    "last ramp interval": ((-2, 20, 12), (0.63, 0.35, 0.44)),
    "last Elmore interval": ((30, -2, 7), (0.28, 0.71, 0.39)),
    "last ratio interval": ((45, 33, -2), (0.55, 0.24, 0.67)),
}


@pytest.mark.parametrize("cells, fractions", CELLS.values(), ids=CELLS.keys())
def test_lookup_matches_root_solve_off_the_grid(cells, fractions):
    committed = table.committed()
    cells = tuple(c % axis.size for c, axis in zip(cells, committed.axes))
    (ramp, elmore, ratio), corners = inside_point(cells, fractions)
    assert np.unique(corners).size == 8, corners

    tr = transfer(elmore, ratio)
    seconds, used_table = table.delay(tr, ramp * TAU1)
    root = s2p.ramp_delay(tr, ramp * TAU1)
    looked_up, inside = table.lookup(ramp * TAU1, elmore * TAU1, TAU1, ratio * TAU1)
    print(f"T/tau1 {ramp:.5g}, Elmore/tau1 {elmore:.5g}, tau2/tau1 {ratio:.5g}, corners {corners.min():.5g} to "
          f"{corners.max():.5g}: table {seconds * 1e12:.5f} ps, lookup {float(looked_up) * 1e12:.5f} ps, "
          f"root solve {root.value * 1e12:.5f} ps, difference {(seconds - root.value) / TAU1:+.2e} tau1")
    assert used_table and bool(inside) and root.failure is None
    assert abs(seconds - root.value) <= TOLERANCE * TAU1
    assert float(looked_up) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("ramp, ratio", [(0.0637, 2.3e-4), (1.234, 0.0171), (4.871, 7.7e-4)])
def test_lookup_on_the_ramp_end_crease(ramp, ratio):
    committed = table.committed()
    elmore = float(generator.crease(np.array(ramp), np.array(ratio)))
    cells = [int(np.searchsorted(axis, value)) - 1 for axis, value in zip(committed.axes, (ramp, elmore, ratio))]
    i, j, k = cells
    corners = committed.delay[i:i + 2, j:j + 2, k:k + 2].ravel()
    assert np.unique(corners).size == 8, corners

    tr = transfer(elmore, ratio)
    seconds, used_table = table.delay(tr, ramp * TAU1)
    root = s2p.ramp_delay(tr, ramp * TAU1)
    print(f"T/tau1 {ramp}, tau2/tau1 {ratio}, crease at Elmore/tau1 {elmore:.5f}: 50 % crossing at "
          f"{(root.value / TAU1 + ramp / 2):.5f} tau1, table {seconds * 1e12:.5f} ps, "
          f"root solve {root.value * 1e12:.5f} ps, "
          f"difference {(seconds - root.value) / TAU1:+.2e} tau1")
    assert used_table and math.isclose(root.value / TAU1 + ramp / 2, ramp, rel_tol=1e-9)
    assert abs(seconds - root.value) <= TOLERANCE * TAU1


def test_vectorised_lookup_matches_single_lookups():
    rng = np.random.default_rng(4)
    ramp, elmore = rng.uniform(0, 7, 200), rng.uniform(0, 2.5, 200)
    ratio = np.exp(rng.uniform(np.log(1e-4), np.log(0.9), 200))
    tau1 = rng.uniform(5e-12, 500e-12, 200)
    looked_up, inside = table.lookup(ramp * tau1, elmore * tau1, tau1, ratio * tau1)
    single = np.array([table.delay(transfer(e, x, t), r * t)[0] for r, e, x, t in zip(ramp, elmore, ratio, tau1)])
    print(f"200 random points: largest relative difference {np.max(np.abs(looked_up / single - 1)):.2e}")
    assert np.all(inside)
    np.testing.assert_allclose(looked_up, single, rtol=1e-9)


def test_lookup_without_a_valid_tau1_is_outside():
    tau1 = np.array([TAU1, 0.0, -TAU1, math.nan, TAU1])
    tau2 = np.array([1.2 * TAU1, 0.0, -0.1 * TAU1, 0.1 * TAU1, 0.1 * TAU1])
    looked_up, inside = table.lookup(2 * TAU1, TAU1, tau1, tau2)
    print(f"tau1 {tau1}, tau2 {tau2}: inside {inside}, delays {looked_up}")
    assert inside.tolist() == [False, False, False, False, True]
    assert np.all(np.isnan(looked_up[:4])) and np.isfinite(looked_up[4])


# Outside the table

ENDS = {
    "ramp below zero": ("ramp", -1e-15, 1.2, 0.05),
    "ramp past its end": ("ramp", 7.0 * (1 + 1e-6), 1.2, 0.05),
    "Elmore below its start": ("elmore", 2.0, -1e-6, 0.05),
    "Elmore past its end": ("elmore", 2.0, 2.5 * (1 + 1e-6), 0.05),
    "ratio below its start": ("ratio", 2.0, 1.2, 1e-4 * (1 - 1e-6)),
    "ratio past its end": ("ratio", 2.0, 1.2, 0.9 * (1 + 1e-6)),
}


@pytest.mark.parametrize("reason, ramp, elmore, ratio", ENDS.values(), ids=ENDS.keys())
def test_point_outside_each_end_uses_the_root_solve_and_is_counted(reason, ramp, elmore, ratio):
    tr = transfer(elmore, ratio)
    before = dict(table.outside)
    seconds, used_table = table.delay(tr, ramp * TAU1)
    root = s2p.ramp_delay(tr, ramp * TAU1)
    looked_up, inside = table.lookup(ramp * TAU1, elmore * TAU1, TAU1, ratio * TAU1)
    counted = {key: count - before.get(key, 0) for key, count in table.outside.items() if count != before.get(key, 0)}
    print(f"{reason}: T/tau1 {ramp:.8g}, Elmore/tau1 {elmore:.8g}, tau2/tau1 {ratio:.8g}: {seconds!r} s from the "
          f"root solve {root.value!r} s ({root.failure}), lookup {float(looked_up)}, counted {counted}")
    assert not used_table and not bool(inside) and math.isnan(float(looked_up))
    assert counted == {reason: 1}
    assert seconds == root.value or (math.isnan(seconds) and root.failure)


@pytest.mark.parametrize("ramp, elmore, ratio", [
    (7.0 * (1 - 1e-6), 1.2, 0.05), (0.0, 1.2, 0.05), (2.0, 2.5 * (1 - 1e-6), 0.05), (2.0, 0.0, 0.05),
    (2.0, 1.2, 1e-4 * (1 + 1e-6)), (2.0, 1.2, 0.9 * (1 - 1e-6)),
], ids=["ramp end", "step", "Elmore end", "Elmore start", "ratio start", "ratio end"])
def test_point_just_inside_each_end_uses_the_table(ramp, elmore, ratio):
    tr = transfer(elmore, ratio)
    before = sum(table.outside.values())
    seconds, used_table = table.delay(tr, ramp * TAU1)
    root = s2p.ramp_delay(tr, ramp * TAU1)
    print(f"T/tau1 {ramp:.8g}, Elmore/tau1 {elmore:.8g}, tau2/tau1 {ratio:.8g}: table {seconds * 1e12:.5f} ps, "
          f"root solve {root.value * 1e12:.5f} ps")
    assert used_table and sum(table.outside.values()) == before
    assert abs(seconds - root.value) <= TOLERANCE * TAU1


def test_other_forms_use_the_root_solve_and_are_counted():
    point = s2p.DrivingPoint(2, (-1.0 / TAU1, -10.0 / TAU1), 1.1 * TAU1, 0.1 * TAU1**2, (), ())
    cases = {
        "[2/2] form": s2p.transfer_two_two(point, (1.0, -0.8 * TAU1, 0.7 * TAU1**2, 0.0)),
        "m0* = 0.5": transfer(0.6, 0.1, m0=0.5),
        "one pole": s2p.Transfer("1/1", 0.2, (0.8 / TAU1,), (-1.0 / TAU1,)),
    }
    for name, tr in cases.items():
        before = table.outside["form"]
        seconds, used_table = table.delay(tr, 30e-12)
        root = s2p.ramp_delay(tr, 30e-12).value
        print(f"{name}: {seconds * 1e12:.5f} ps, root solve {root * 1e12:.5f} ps, "
              f"form fallbacks +{table.outside['form'] - before}")
        assert not used_table and seconds == root and table.outside["form"] == before + 1


# Interpolation by hand

def synthetic():
    """A 3 x 3 x 3 table with values 100 i + 10 j + k + i j k at node (i, j, k), so no two corners agree."""
    i, j, k = np.meshgrid(range(3), range(3), range(3), indexing="ij")
    return Table(np.array([0.0, 1.0, 3.0]), np.array([0.0, 0.5, 2.0]), np.array([0.1, 0.2, 0.6]),
                 100.0 * i + 10.0 * j + k + i * j * k)


# In the last interval of every axis, T = 2.5 is 0.75 of the way from 1 to 3, Elmore 1.7 is 0.8 of the way
# from 0.5 to 2 and the ratio 0.5 is 0.75 of the way from 0.2 to 0.6, so the node coordinates are
# (1.75, 1.8, 1.75). Multilinear blending reproduces the sum and the product of coordinates exactly:
# 175 + 18 + 1.75 + 1.75 * 1.8 * 1.75 = 194.75 + 5.5125 = 200.2625.
# In the first cells, (0.4, 0.1, 0.125) sits at (0.4, 0.2, 0.25): 40 + 2 + 0.25 + 0.02 = 42.27.
BY_HAND = {
    "last interval of every axis": ((2.5, 1.7, 0.5), 200.2625),
    "first interval of every axis": ((0.4, 0.1, 0.125), 42.27),
    "a node": ((1.0, 2.0, 0.2), 100 + 20 + 1 + 2),
}


@pytest.mark.parametrize("point, expected", BY_HAND.values(), ids=BY_HAND.keys())
def test_interpolation_against_hand_value(point, expected):
    values, inside = table.interpolate(synthetic(), *point)
    single = table.interpolate_one(synthetic(), *point)
    print(f"point {point}: interpolate {float(values)!r}, interpolate_one {single!r}, by hand {expected}")
    assert bool(inside)
    assert float(values) == pytest.approx(expected, abs=1e-12)
    assert single == pytest.approx(expected, abs=1e-12)


def test_point_outside_the_synthetic_table_is_outside():
    points = ([3.01, 1.0, 0.3], [1.0, -0.01, 0.3], [1.0, 1.0, 0.61], [math.nan, 1.0, 0.3])
    for point in points:
        values, inside = table.interpolate(synthetic(), *point)
        single = table.interpolate_one(synthetic(), *point)
        print(f"point {point}: {float(values)}, inside {bool(inside)}, single {single}")
        assert not bool(inside) and math.isnan(float(values)) and math.isnan(single)


def test_cell_with_a_missing_delay_is_outside(monkeypatch):
    holed = synthetic()
    values = holed.delay.copy()
    values[2, 2, 2] = np.nan
    holed = Table(holed.ramp, holed.elmore, holed.ratio, values)
    near, inside_near = table.interpolate(holed, 2.5, 1.7, 0.5)
    far, inside_far = table.interpolate(holed, 0.4, 0.1, 0.125)
    print(f"cell touching the missing node: {float(near)} inside {bool(inside_near)}; "
          f"first cell: {float(far)} inside {bool(inside_far)}")
    assert not bool(inside_near) and math.isnan(float(near))
    assert bool(inside_far) and float(far) == pytest.approx(42.27, abs=1e-12)

    # Fall back to the root solve through delay() on the holed table
    monkeypatch.setattr(table, "committed", lambda: holed)
    tr = transfer(1.7, 0.5)
    before = table.outside["invalid"]
    seconds, used_table = table.delay(tr, 2.5 * TAU1)
    root = s2p.ramp_delay(tr, 2.5 * TAU1).value
    print(f"delay() in that cell: {seconds * 1e12:.5f} ps, root solve {root * 1e12:.5f} ps")
    assert not used_table and seconds == root and table.outside["invalid"] == before + 1


# Table file

def test_missing_table_fails(tmp_path):
    path = tmp_path / "missing.npz"
    with pytest.raises(TableError) as error:
        table.load(path)
    print(error.value)
    assert str(path) in str(error.value) and "not found" in str(error.value)


def garbled_files(tmp_path):
    committed = np.load(table.TABLE_PATH)
    entries = {name: committed[name] for name in committed.files}
    files = {}

    files["bytes"] = tmp_path / "bytes.npz"
    files["bytes"].write_bytes(b"delay table\n" * 10)

    files["truncated"] = tmp_path / "truncated.npz"
    files["truncated"].write_bytes(table.TABLE_PATH.read_bytes()[:5000])

    files["no delay entry"] = tmp_path / "no_delay.npz"
    np.savez(files["no delay entry"], **{name: value for name, value in entries.items() if name != "delay"})

    files["other generator"] = tmp_path / "other.npz"
    np.savez(files["other generator"], **{**entries, "generator": np.array("Written by hand")})

    files["wrong shape"] = tmp_path / "shape.npz"
    np.savez(files["wrong shape"], **{**entries, "delay": entries["delay"][:, :, :-1]})

    files["unsorted axis"] = tmp_path / "unsorted.npz"
    np.savez(files["unsorted axis"], **{**entries, "elmore": entries["elmore"][::-1]})
    return files


def test_garbled_table_fails(tmp_path):
    for name, path in garbled_files(tmp_path).items():
        with pytest.raises(TableError) as error:
            table.load(path)
        print(f"{name}: {error.value}")
        assert str(error.value).startswith(f"{path}: ")


def test_committed_table_is_the_generators_output():
    committed = table.committed()
    ramp, elmore, ratio = generator.axes()
    print(f"axes {ramp.size} x {elmore.size} x {ratio.size}; generator entry: {committed.generator}")
    assert committed.generator == generator.GENERATOR and "do not edit" in committed.generator
    for stored, built in zip(committed.axes, (ramp, elmore, ratio)):
        np.testing.assert_array_equal(stored, built)

    # Rebuild a few rows over the whole ratio axis
    for i, j in ((0, 0), (0, 5), (7, 9), (31, 40), (-1, -1)):
        rebuilt = generator.build(ramp[[i]], elmore[[j]], ratio)[0, 0].astype(np.float32)
        stored = committed.delay[i, j]
        difference = np.max(np.abs(stored - rebuilt))
        print(f"row T/tau1 {ramp[i]:.4g}, Elmore/tau1 {elmore[j]:.4g}: largest difference {difference:.2e}")
        np.testing.assert_allclose(stored, rebuilt, rtol=2.0**-22, atol=0)


SMOOTH = (np.array([5.0, 5.5, 6.0]), np.array([0.2, 0.25, 0.3]), np.array([0.3, 0.35, 0.4]))


def test_generator_writes_the_table_it_built(tmp_path):
    path = tmp_path / "smooth.npz"
    assert generator.make(path, SMOOTH, random_points=20, crease_points=20) == 0
    loaded = table.load(path)
    expected = generator.build(*SMOOTH)
    print(f"written {path.name}: largest difference from a rebuild {np.max(np.abs(loaded.delay - expected)):.2e}")
    np.testing.assert_allclose(loaded.delay, expected, rtol=2.0**-22)


def test_generator_refuses_a_table_just_past_the_tolerance(tmp_path, monkeypatch):
    built = Table(*SMOOTH, generator.build(*SMOOTH).astype(np.float32))
    worst, _ = generator.worst_error(built, random_points=20, crease_points=20)
    written = {}
    for name, tolerance in (("at the worst", worst), ("just below the worst", worst * (1 - 1e-9))):
        monkeypatch.setattr(table, "TOLERANCE", tolerance)
        path = tmp_path / f"{len(written)}.npz"
        status = generator.make(path, SMOOTH, random_points=20, crease_points=20)
        written[name] = (status, path.exists())
    print(f"worst {worst:.6g} tau1: {written}")
    assert written == {"at the worst": (0, True), "just below the worst": (1, False)}


def test_generator_refuses_a_table_without_check_points(tmp_path, monkeypatch):
    monkeypatch.setattr(generator, "root_delay", lambda *point: math.nan)
    path = tmp_path / "empty.npz"
    status = generator.make(path, SMOOTH, random_points=20, crease_points=20)
    print(f"no delays anywhere: status {status}, written {path.exists()}")
    assert status == 1 and not path.exists()
