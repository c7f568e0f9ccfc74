"""CSM table and model file tests"""

import json

import numpy as np
import pytest
from scipy.interpolate import RectBivariateSpline

from onpole.csm import model
from onpole.csm.model import Arc, CellModel, ModelError, Table2D

# Polynomial table grids
X_AXIS = np.linspace(-0.5, 2.3, 29)
Y_AXES = {
    "uneven y": np.array([0.0, 0.1, 0.25, 0.45, 0.7, 1.0, 1.35, 1.75, 2.2]),
    "even y": np.linspace(0.0, 2.2, 12),
}

# Smooth function grid and its error limits
SMOOTH_X = np.linspace(-0.5, 2.3, 61)
SMOOTH_Y = np.linspace(0.0, 1.8, 61)

# Set the limits from the h^4 value and h^3 slope error of a cubic spline, with a margin of about five.
# Linear interpolation on this grid would miss by about 1e-3, so the limits still catch a wrong method.
SMOOTH_VALUE_LIMIT = 1e-5
SMOOTH_SLOPE_LIMIT = 2e-4

REQUIRED_KEYS = ("format", "cell", "corner", "vdd", "arcs", "pins", "function", "leakage", "area", "runs")


def cubic(x, y):
    return 1 + 2 * x + 3 * y + 0.5 * x * y + 0.7 * x**3 - 0.4 * y**3 + 0.2 * x**2 * y


def cubic_slope(x, y):
    return 3 + 0.5 * x - 1.2 * y**2 + 0.2 * x**2


def smooth(x, y):
    return np.sin(2 * x + 1) * np.exp(-0.5 * y) + 0.3 * np.cos(x * y)


def smooth_slope(x, y):
    return -0.5 * np.sin(2 * x + 1) * np.exp(-0.5 * y) - 0.3 * x * np.sin(x * y)


def on_grid(function, x, y):
    return function(*np.meshgrid(x, y, indexing="ij"))


def between(axis, k, share):
    return axis[k] + share * (axis[k + 1] - axis[k])


# Probe points, each off the grid lines except the corner
PROBES = {
    "inside both": lambda x, y: (between(x, 11, 0.37), between(y, 2, 0.61)),
    "last x": lambda x, y: (between(x, -2, 0.71), between(y, 3, 0.29)),
    "last y": lambda x, y: (between(x, 5, 0.53), between(y, -2, 0.83)),
    "last both": lambda x, y: (between(x, -2, 0.43), between(y, -2, 0.17)),
    "far corner": lambda x, y: (x[-1], y[-1]),
}


def scattered(x, y, count, seed):
    rng = np.random.default_rng(seed)
    return rng.uniform(x[0], x[-1], count), rng.uniform(y[0], y[-1], count)


def layered(x, y):
    X, Y = np.meshgrid(x, y, indexing="ij")
    return np.stack([cubic(X, Y), np.sin(X) * np.cos(Y) + 0.1 * Y, 2.0 - X * Y**2], axis=-1)


@pytest.fixture(scope="module", params=list(Y_AXES), ids=list(Y_AXES))
def cubic_table(request):
    y = Y_AXES[request.param]
    return Table2D(X_AXIS, y, on_grid(cubic, X_AXIS, y))


# Polynomial reproduction

def test_cubic_table_corners_differ(cubic_table):
    corners = cubic_table.value([X_AXIS[0], X_AXIS[0], X_AXIS[-1], X_AXIS[-1]],
                                [cubic_table.y[0], cubic_table.y[-1], cubic_table.y[0], cubic_table.y[-1]])
    assert len(set(np.round(corners, 9))) == 4


@pytest.mark.parametrize("probe", list(PROBES))
def test_cubic_value_and_slope(cubic_table, probe):
    xq, yq = PROBES[probe](cubic_table.x, cubic_table.y)
    value, slope = cubic_table.evaluate(xq, yq)
    assert value == pytest.approx(cubic(xq, yq), rel=1e-12, abs=1e-12)
    assert slope == pytest.approx(cubic_slope(xq, yq), rel=1e-11, abs=1e-11)


def test_cubic_scattered_points(cubic_table):
    xq, yq = scattered(cubic_table.x, cubic_table.y, 2000, seed=11)
    value, slope = cubic_table.evaluate(xq, yq)
    np.testing.assert_allclose(value, cubic(xq, yq), rtol=1e-12, atol=1e-12)
    np.testing.assert_allclose(slope, cubic_slope(xq, yq), rtol=1e-11, atol=1e-11)


def test_smooth_function_within_limits():
    table = Table2D(SMOOTH_X, SMOOTH_Y, on_grid(smooth, SMOOTH_X, SMOOTH_Y))
    assert table.uniform

    # Probe the whole grid and then the last cell alone
    xq, yq = scattered(SMOOTH_X, SMOOTH_Y, 5000, seed=5)
    last_x, last_y = scattered(SMOOTH_X[-2:], SMOOTH_Y[-2:], 500, seed=6)
    xq = np.concatenate([xq, last_x, [SMOOTH_X[-1]]])
    yq = np.concatenate([yq, last_y, [SMOOTH_Y[-1]]])

    value, slope = table.evaluate(xq, yq)
    assert np.max(np.abs(value - smooth(xq, yq))) < SMOOTH_VALUE_LIMIT
    assert np.max(np.abs(slope - smooth_slope(xq, yq))) < SMOOTH_SLOPE_LIMIT


@pytest.mark.parametrize("y, uniform", [(Y_AXES["uneven y"], False), (SMOOTH_Y[:12], True)], ids=["uneven y", "even y"])
def test_rough_table_matches_fitpack(y, uniform):
    # Use seeded random grid values, so that a point evaluated in the wrong cell gets a different value.
    values = np.random.default_rng(17).uniform(-1.0, 1.0, (len(X_AXIS), len(y)))
    table = Table2D(X_AXIS, y, values)
    spline = RectBivariateSpline(X_AXIS, y, values, kx=3, ky=3, s=0)
    assert table.uniform == uniform

    # Probe scattered points, the named probes and every grid point
    xq, yq = scattered(X_AXIS, y, 2000, seed=23)
    named_x, named_y = zip(*(probe(X_AXIS, y) for probe in PROBES.values()))
    grid_x, grid_y = (axis.ravel() for axis in np.meshgrid(X_AXIS, y, indexing="ij"))
    xq = np.concatenate([xq, named_x, grid_x])
    yq = np.concatenate([yq, named_y, grid_y])

    value, slope = table.evaluate(xq, yq)
    np.testing.assert_allclose(value, spline.ev(xq, yq), rtol=0, atol=1e-10)
    np.testing.assert_allclose(slope, spline.ev(xq, yq, dy=1), rtol=0, atol=1e-8)


# Stacked tables

def test_layers_match_single_tables():
    y = Y_AXES["uneven y"]
    values = layered(X_AXIS, y)
    stacked = Table2D(X_AXIS, y, values)
    xq, yq = zip(*(probe(X_AXIS, y) for probe in PROBES.values()))

    value, slope = stacked.evaluate(xq, yq)
    assert value.shape == (len(PROBES), 3)
    for layer in range(3):
        single_value, single_slope = Table2D(X_AXIS, y, values[..., layer]).evaluate(xq, yq)
        np.testing.assert_allclose(value[:, layer], single_value, rtol=1e-13, atol=1e-13)
        np.testing.assert_allclose(slope[:, layer], single_slope, rtol=1e-13, atol=1e-13)


@pytest.mark.parametrize("order", [[0, 1, 1, 0, 1], [1, 0, 0, 1, 0]], ids=["member 0 first", "member 1 first"])
def test_members_match_single_tables(order):
    y = Y_AXES["uneven y"]
    first = layered(X_AXIS, y)
    second = 1.7 * first + on_grid(lambda a, b: a - 0.3 * b * b, X_AXIS, y)[..., None]
    stacked = Table2D(X_AXIS, y, np.stack([first, second]))
    singles = [Table2D(X_AXIS, y, first), Table2D(X_AXIS, y, second)]
    xq, yq = map(np.array, zip(*(probe(X_AXIS, y) for probe in PROBES.values())))
    members = np.array(order)

    value, slope = stacked.evaluate(xq, yq, members)
    assert value.shape == (len(PROBES), 3)
    for k, member in enumerate(members):
        single_value, single_slope = singles[member].evaluate(xq[k], yq[k])
        other_value, _ = singles[1 - member].evaluate(xq[k], yq[k])
        np.testing.assert_allclose(value[k], single_value, rtol=1e-13, atol=1e-13)
        np.testing.assert_allclose(slope[k], single_slope, rtol=1e-13, atol=1e-13)
        assert np.all(np.abs(value[k] - other_value) > 1e-3)


# Grid edges

EDGES = {"x low": (0, 0, -1.0), "x high": (0, -1, 1.0), "y low": (1, 0, -1.0), "y high": (1, -1, 1.0)}


def edge_point(table, edge, past):
    axis, end, direction = EDGES[edge]
    point = [between(table.x, 13, 0.5), between(table.y, 4, 0.5)]
    point[axis] = (table.x, table.y)[axis][end] + (direction * 1e-9 if past else 0.0)
    return point


@pytest.mark.parametrize("edge", list(EDGES))
def test_point_past_edge_raises(cubic_table, edge):
    xq, yq = edge_point(cubic_table, edge, past=True)
    assert not cubic_table.inside(xq, yq)
    with pytest.raises(ModelError, match="off its grid"):
        cubic_table.evaluate(xq, yq)


@pytest.mark.parametrize("edge", list(EDGES))
def test_point_on_edge_evaluates(cubic_table, edge):
    xq, yq = edge_point(cubic_table, edge, past=False)
    assert cubic_table.inside(xq, yq)
    assert cubic_table.value(xq, yq) == pytest.approx(cubic(xq, yq), rel=1e-12, abs=1e-12)


def test_one_point_past_edge_in_array_raises(cubic_table):
    xq = np.array([0.4, 0.9, cubic_table.x[-1] + 1e-9])
    yq = np.full(3, 0.5)
    assert list(cubic_table.inside(xq, yq)) == [True, True, False]
    with pytest.raises(ModelError, match="off its grid"):
        cubic_table.evaluate(xq, yq)


# Bad construction

def bad_table(case):
    x = X_AXIS.copy()
    y = Y_AXES["uneven y"].copy()
    values = on_grid(cubic, x, y)
    if case == "x decreasing":
        x = x[::-1].copy()
    elif case == "x repeats a point":
        x[5] = x[4]
    elif case == "y decreasing":
        y[3], y[4] = y[4], y[3]
    elif case == "3 points in x":
        x, values = x[:3], values[:3]
    elif case == "3 points in y":
        y, values = y[:3], values[:, :3]
    elif case == "values transposed":
        values = values.T
    elif case == "values one column short":
        values = values[:, :-1]
    elif case == "values one-dimensional":
        values = values.ravel()
    elif case == "NaN value":
        values[7, 4] = np.nan
    elif case == "NaN in second member":
        stacked = np.stack([layered(x, y), layered(x, y)])
        stacked[1, -1, -1, 2] = np.nan
        values = stacked
    return x, y, values


BAD_TABLES = {
    "x decreasing": "increase",
    "x repeats a point": "increase",
    "y decreasing": "increase",
    "3 points in x": "at least 4",
    "3 points in y": "at least 4",
    "values transposed": "does not match",
    "values one column short": "does not match",
    "values one-dimensional": "does not match",
    "NaN value": "not finite",
    "NaN in second member": "not finite",
}


@pytest.mark.parametrize("case", list(BAD_TABLES))
def test_bad_table_raises(case):
    with pytest.raises(ModelError, match=BAD_TABLES[case]):
        Table2D(*bad_table(case))


# Model files

CURRENT_AXIS = np.linspace(-0.2, 2.0, 6)
CAPACITANCE_AXIS = np.linspace(0.0, 1.8, 5)


def made_up_arc(pin, state, sense, scale):
    vi, vo = np.meshgrid(CURRENT_AXIS, CURRENT_AXIS, indexing="ij")
    ci, co = np.meshgrid(CAPACITANCE_AXIS, CAPACITANCE_AXIS, indexing="ij")
    tables = {
        "current": scale * 1e-4 * (vo - 0.6 * vi + 0.1 * vi * vo),
        "c11": scale * 1e-15 * (1.0 + 0.10 * ci + 0.02 * co),
        "c12": scale * 1e-15 * (0.3 - 0.05 * ci + 0.04 * co),
        "c21": scale * 1e-15 * (0.4 + 0.03 * ci - 0.02 * co * co),
        "c22": scale * 1e-15 * (2.0 + 0.20 * ci + 0.07 * co),
    }
    return Arc(pin, state, sense, CURRENT_AXIS, CAPACITANCE_AXIS, tables)


def made_up_model():
    arcs = [made_up_arc("A", {"B": 0}, "negative_unate", 1.0), made_up_arc("B", {"A": 1}, "negative_unate", 1.3)]
    meta = {
        "format": model.FORMAT,
        "cell": "testcell",
        "corner": "tt",
        "vdd": 1.8,
        "arcs": [a.record() for a in arcs],
        "pins": {"A": {"rise_capacitance": 2.1e-15}, "B": {"rise_capacitance": 2.4e-15}},
        "function": "!(A&B)",
        "leakage": [{"state": {"A": 0, "B": 1}, "watt": 3.2e-12}],
        "area": 3.75,
        "runs": [{"kind": "dc", "arc": 0}, {"kind": "ac", "arc": 1}],
    }
    return CellModel("testcell", "tt", meta, arcs)


def saved_arrays(tmp_path):
    path = tmp_path / "good.npz"
    model.save(path, made_up_model())
    with np.load(path) as data:
        return {key: data[key] for key in data.files}


def write_damaged(tmp_path, arrays):
    path = tmp_path / "damaged.npz"
    np.savez_compressed(path, **arrays)
    return path


def with_meta(arrays, change):
    meta = json.loads(str(arrays["meta"]))
    change(meta)
    return {**arrays, "meta": np.array(json.dumps(meta))}


def test_save_then_load_round_trips(tmp_path):
    original = made_up_model()
    path = tmp_path / "models" / "testcell.npz"
    model.save(path, original)
    loaded = model.load(path)

    assert (loaded.cell, loaded.corner, loaded.vdd) == ("testcell", "tt", 1.8)
    assert loaded.meta == original.meta
    assert len(loaded.arcs) == 2
    for mine, theirs in zip(original.arcs, loaded.arcs):
        assert (theirs.pin, theirs.state, theirs.sense) == (mine.pin, mine.state, mine.sense)
        np.testing.assert_array_equal(theirs.current_axis, mine.current_axis)
        np.testing.assert_array_equal(theirs.capacitance_axis, mine.capacitance_axis)
        for name in model.TABLES_2D:
            np.testing.assert_array_equal(theirs.tables[name], mine.tables[name])
        assert theirs.table("output").value(0.7, 1.1) == pytest.approx(mine.table("output").value(0.7, 1.1), rel=1e-14)


def test_interrupted_save_keeps_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "models" / "testcell.npz"
    model.save(path, made_up_model())
    before = path.read_bytes()

    # Stop the write half way, as an interrupt would
    def half_then_interrupt(handle, **arrays):
        handle.write(b"PK\x03\x04 half of a zip")
        raise KeyboardInterrupt

    monkeypatch.setattr(np, "savez_compressed", half_then_interrupt)
    with pytest.raises(KeyboardInterrupt):
        model.save(path, made_up_model())
    print(f"files after the interrupted save: {sorted(p.name for p in path.parent.iterdir())}")
    assert [p.name for p in path.parent.iterdir()] == ["testcell.npz"]
    assert path.read_bytes() == before
    assert model.load(path).meta == made_up_model().meta


def test_missing_file_raises(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        model.load(tmp_path / "absent.npz")


def test_text_file_raises(tmp_path):
    path = tmp_path / "text.npz"
    path.write_text("cell testcell\n")
    with pytest.raises(ModelError, match="not a readable model file"):
        model.load(path)


def test_meta_not_json_raises(tmp_path):
    arrays = {**saved_arrays(tmp_path), "meta": np.array('{"format": "onpole-csm-1", "cell": ')}
    with pytest.raises(ModelError, match="garbled"):
        model.load(write_damaged(tmp_path, arrays))


@pytest.mark.parametrize("key", REQUIRED_KEYS)
def test_meta_without_key_raises(tmp_path, key):
    arrays = with_meta(saved_arrays(tmp_path), lambda meta: meta.pop(key))
    with pytest.raises(ModelError, match=f"no '{key}'"):
        model.load(write_damaged(tmp_path, arrays))


def test_wrong_format_raises(tmp_path):
    arrays = with_meta(saved_arrays(tmp_path), lambda meta: meta.update(format="onpole-csm-0"))
    with pytest.raises(ModelError, match="onpole-csm-0"):
        model.load(write_damaged(tmp_path, arrays))


@pytest.mark.parametrize(
    "name",
    ["meta", "arc1_current_axis", "arc1_capacitance_axis", "arc1_current", "arc1_c11", "arc1_c12", "arc1_c21", "arc1_c22"],
)
def test_missing_array_raises(tmp_path, name):
    arrays = saved_arrays(tmp_path)
    del arrays[name]
    with pytest.raises(ModelError, match="meta record" if name == "meta" else name):
        model.load(write_damaged(tmp_path, arrays))


@pytest.mark.parametrize(
    "name, change",
    [
        ("arc0_c12", lambda table: table[:, :-1]),
        ("arc0_c22", lambda table: table.ravel()),
        ("arc1_current", lambda table: table[:5, :5]),
    ],
    ids=["c12 one column short", "c22 flattened", "current on capacitance grid"],
)
def test_wrong_shape_raises(tmp_path, name, change):
    arrays = saved_arrays(tmp_path)
    arrays[name] = change(arrays[name])
    with pytest.raises(ModelError, match="has shape"):
        model.load(write_damaged(tmp_path, arrays))


# Tricubic tables

AXES_3D = {
    "even 11": np.linspace(-0.5, 2.3, 11),
    "uneven 9": np.array([0.0, 0.1, 0.25, 0.45, 0.7, 1.0, 1.35, 1.75, 2.2]),
    "even 9": np.linspace(-0.3, 1.9, 9),
}
AXIS_LIST = list(AXES_3D.values())


def tricubic(x, y, z):
    return np.stack([
        1 + 2 * x - 3 * y + 0.5 * z + 0.7 * x**3 - 0.4 * y**3 + 0.9 * z**3 + 0.3 * x * y * z
        + 0.2 * x**2 * y**3 * z**2 - 0.15 * x**3 * y * z**3,
        -2 + 0.6 * x + 1.1 * y - 1.7 * z - 0.8 * x**3 + 0.35 * y**2 * z - 0.45 * y**3 * z**3
        + 0.25 * x**3 * y**3 * z**3,
    ], axis=-1)


def tricubic_slope_y(x, y, z):
    return np.stack([
        -3 - 1.2 * y**2 + 0.3 * x * z + 0.6 * x**2 * y**2 * z**2 - 0.15 * x**3 * z**3,
        1.1 + 0.7 * y * z - 1.35 * y**2 * z**3 + 0.75 * x**3 * y**2 * z**3,
    ], axis=-1)


def tricubic_slope_z(x, y, z):
    return np.stack([
        0.5 + 2.7 * z**2 + 0.3 * x * y + 0.4 * x**2 * y**3 * z - 0.45 * x**3 * y * z**2,
        -1.7 + 0.35 * y**2 - 1.35 * y**3 * z**2 + 0.75 * x**3 * y**3 * z**2,
    ], axis=-1)


def tricubic_at(points):
    points = np.atleast_2d(points)
    x, y, z = points[:, 0], points[:, 1], points[:, 2]
    return tricubic(x, y, z), tricubic_slope_y(x, y, z), tricubic_slope_z(x, y, z)


# Probe points off the grid lines in every axis, except the far corner
PROBES_3D = {
    "inside all": (("between", 4, 0.37), ("between", 2, 0.61), ("between", 3, 0.29)),
    "last axis 0": (("between", -2, 0.71), ("between", 5, 0.23), ("between", 1, 0.54)),
    "last axis 1": (("between", 6, 0.13), ("between", -2, 0.83), ("between", 4, 0.66)),
    "last axis 2": (("between", 2, 0.58), ("between", 3, 0.47), ("between", -2, 0.91)),
    "last all": (("between", -2, 0.43), ("between", -2, 0.17), ("between", -2, 0.77)),
    "far corner": (("end", -1), ("end", -1), ("end", -1)),
}


def probe_point(name):
    point = []
    for axis, spec in zip(AXIS_LIST, PROBES_3D[name]):
        point.append(between(axis, spec[1], spec[2]) if spec[0] == "between" else axis[spec[1]])
    return np.array(point)


@pytest.fixture(scope="module")
def tricubic_table():
    grid = np.meshgrid(*AXIS_LIST, indexing="ij")
    return model.Table3D(AXIS_LIST, tricubic(*grid))


def test_tricubic_axes_are_as_named(tricubic_table):
    assert [len(axis) for axis in tricubic_table.axes] == [11, 9, 9]
    steps = [np.diff(axis) for axis in tricubic_table.axes]
    assert np.ptp(steps[0]) < 1e-12 and np.ptp(steps[2]) < 1e-12
    assert np.ptp(steps[1]) > 0.1


def test_tricubic_corners_differ(tricubic_table):
    corners = np.stack(np.meshgrid(*[(axis[0], axis[-1]) for axis in AXIS_LIST], indexing="ij"), axis=-1).reshape(8, 3)
    values = tricubic_table.value(corners)
    assert values.shape == (8, 2)
    for layer in range(2):
        assert len(set(np.round(values[:, layer], 9))) == 8
    assert np.all(np.abs(values[:, 0] - values[:, 1]) > 1e-3)


@pytest.mark.parametrize("probe", list(PROBES_3D))
def test_tricubic_value_and_slopes(tricubic_table, probe):
    point = probe_point(probe)
    value, slope_y, slope_z = tricubic_table.evaluate(point[None, :])
    expected_value, expected_y, expected_z = tricubic_at(point)
    assert value.shape == slope_y.shape == slope_z.shape == (1, 2)
    np.testing.assert_allclose(value, expected_value, rtol=1e-12, atol=1e-12)
    np.testing.assert_allclose(slope_y, expected_y, rtol=1e-11, atol=1e-11)
    np.testing.assert_allclose(slope_z, expected_z, rtol=1e-11, atol=1e-11)


def test_tricubic_scattered_points(tricubic_table):
    rng = np.random.default_rng(29)
    points = np.column_stack([rng.uniform(axis[0], axis[-1], 3000) for axis in AXIS_LIST])
    value, slope_y, slope_z = tricubic_table.evaluate(points)
    expected_value, expected_y, expected_z = tricubic_at(points)
    np.testing.assert_allclose(value, expected_value, rtol=1e-12, atol=1e-12)
    np.testing.assert_allclose(slope_y, expected_y, rtol=1e-11, atol=1e-11)
    np.testing.assert_allclose(slope_z, expected_z, rtol=1e-11, atol=1e-11)


# Tricubic grid edges

EDGES_3D = {f"axis {a} {side}": (a, end, direction)
            for a in range(3) for side, end, direction in (("low", 0, -1.0), ("high", -1, 1.0))}


def edge_point_3d(edge, past):
    axis, end, direction = EDGES_3D[edge]
    point = probe_point("inside all")
    point[axis] = AXIS_LIST[axis][end] + (direction * 1e-9 if past else 0.0)
    return point


@pytest.mark.parametrize("edge", list(EDGES_3D))
def test_tricubic_point_past_edge_raises(tricubic_table, edge):
    point = edge_point_3d(edge, past=True)
    assert not tricubic_table.inside(point)
    with pytest.raises(ModelError, match="off its grid"):
        tricubic_table.evaluate(point[None, :])
    with pytest.raises(ModelError, match="off its grid"):
        tricubic_table.value(point[None, :])


@pytest.mark.parametrize("edge", list(EDGES_3D))
def test_tricubic_point_on_edge_evaluates(tricubic_table, edge):
    point = edge_point_3d(edge, past=False)
    assert tricubic_table.inside(point)
    value, slope_y, slope_z = tricubic_table.evaluate(point[None, :])
    expected_value, expected_y, expected_z = tricubic_at(point)
    np.testing.assert_allclose(value, expected_value, rtol=1e-12, atol=1e-12)
    np.testing.assert_allclose(slope_y, expected_y, rtol=1e-11, atol=1e-11)
    np.testing.assert_allclose(slope_z, expected_z, rtol=1e-11, atol=1e-11)


def test_tricubic_one_point_past_edge_in_array_raises(tricubic_table):
    points = np.array([probe_point("inside all"), probe_point("last all"), edge_point_3d("axis 2 high", past=True)])
    assert list(tricubic_table.inside(points)) == [True, True, False]
    with pytest.raises(ModelError, match="off its grid"):
        tricubic_table.evaluate(points)


# Bad tricubic construction

def bad_table_3d(case):
    axes = [axis.copy() for axis in AXIS_LIST]
    values = tricubic(*np.meshgrid(*axes, indexing="ij"))
    if case == "two axes":
        axes = axes[:2]
    elif case == "four axes":
        axes = axes + [axes[2]]
    elif case == "axis 0 decreasing":
        axes[0] = axes[0][::-1].copy()
    elif case == "axis 1 repeats a point":
        axes[1][4] = axes[1][3]
    elif case == "axis 2 swaps two points":
        axes[2][5], axes[2][6] = axes[2][6], axes[2][5]
    elif case == "3 points in axis 1":
        axes[1], values = axes[1][:3], values[:, :3]
    elif case == "3 points in axis 2":
        axes[2], values = axes[2][:3], values[:, :, :3]
    elif case == "axis 1 two-dimensional":
        axes[1] = np.stack([axes[1], axes[1]])
    elif case == "values one plane short":
        values = values[:, :, :-1]
    elif case == "values axes swapped":
        values = values.swapaxes(0, 1)
    elif case == "values two-dimensional":
        values = values[:, :, 0, 0]
    elif case == "NaN value":
        values[3, 4, 5, 1] = np.nan
    elif case == "infinite value":
        values[-1, -1, -1, 0] = np.inf
    elif case == "NaN in axis":
        axes[2][4] = np.nan
    return axes, values


BAD_TABLES_3D = {
    "two axes": "three axes",
    "four axes": "three axes",
    "axis 0 decreasing": "increase",
    "axis 1 repeats a point": "increase",
    "axis 2 swaps two points": "increase",
    "3 points in axis 1": "at least 4",
    "3 points in axis 2": "at least 4",
    "axis 1 two-dimensional": "does not match",
    "values one plane short": "does not match",
    "values axes swapped": "does not match",
    "values two-dimensional": "does not match",
    "NaN value": "not finite",
    "infinite value": "not finite",
    "NaN in axis": "finite",
}


@pytest.mark.parametrize("case", list(BAD_TABLES_3D))
def test_bad_tricubic_table_raises(case):
    with pytest.raises(ModelError, match=BAD_TABLES_3D[case]):
        model.Table3D(*bad_table_3d(case))


# Model files with a node arc

NODE_CURRENT_AXIS = np.linspace(-0.5, 2.3, 7)
NODE_CAPACITANCE_AXIS = np.linspace(-0.5, 2.3, 5)
NODE_REST = {"0": [0.012, 1.7995], "1": [0.0004, 0.0021]}


def made_up_node_arc():
    vi, vn, vo = np.meshgrid(NODE_CURRENT_AXIS, NODE_CURRENT_AXIS, NODE_CURRENT_AXIS, indexing="ij")
    current = np.stack([1e-4 * (vo - 0.6 * vi + 0.1 * vi * vn - 0.2 * vn),
                        1e-5 * (vn - 0.3 * vi * vo + 0.05 * vo * vo)], axis=-1)
    ci, cn, co = np.meshgrid(NODE_CAPACITANCE_AXIS, NODE_CAPACITANCE_AXIS, NODE_CAPACITANCE_AXIS, indexing="ij")
    matrix = np.arange(1.0, 10.0).reshape(3, 3)
    capacitance = 1e-15 * (matrix + (0.1 * ci + 0.02 * cn - 0.03 * co * co)[..., None, None] * matrix.T)
    tables = {"current": current, "capacitance": capacitance}
    return Arc("C", {"A": 1, "B": 1}, "negative_unate", NODE_CURRENT_AXIS, NODE_CAPACITANCE_AXIS, tables,
               node="a_277_47#", rest=NODE_REST)


def made_up_node_model():
    arcs = [made_up_arc("A", {"B": 1, "C": 1}, "negative_unate", 1.0), made_up_node_arc()]
    meta = {
        "format": model.FORMAT,
        "cell": "testcell",
        "corner": "tt",
        "vdd": 1.8,
        "arcs": [a.record() for a in arcs],
        "pins": {"A": {"rise_capacitance": 2.1e-15}, "C": {"rise_capacitance": 2.4e-15}},
        "function": "!(A&B&C)",
        "leakage": [{"state": {"A": 0, "B": 1, "C": 1}, "watt": 3.2e-12}],
        "area": 6.25,
        "runs": [{"kind": "dc", "arc": 0}, {"kind": "dc3", "arc": 1}],
    }
    return CellModel("testcell", "tt", meta, arcs)


def test_node_arc_round_trips(tmp_path):
    original = made_up_node_model()
    path = tmp_path / "models" / "testcell.npz"
    model.save(path, original)
    loaded = model.load(path)

    assert loaded.meta == original.meta
    plain, node = loaded.arcs
    assert plain.node is None and plain.rest is None
    assert set(plain.tables) == set(model.TABLES_2D)
    assert (node.pin, node.state, node.sense) == ("C", {"A": 1, "B": 1}, "negative_unate")
    assert (node.node, node.rest) == ("a_277_47#", NODE_REST)
    assert set(node.tables) == set(model.TABLES_3D)
    mine = original.arcs[1]
    np.testing.assert_array_equal(node.current_axis, mine.current_axis)
    np.testing.assert_array_equal(node.capacitance_axis, mine.capacitance_axis)
    assert node.tables["current"].shape == (7, 7, 7, 2)
    assert node.tables["capacitance"].shape == (5, 5, 5, 3, 3)
    for name in model.TABLES_3D:
        np.testing.assert_array_equal(node.tables[name], mine.tables[name])

    # Evaluate both interpolants at one point off the grid
    point = np.array([[0.41, 1.23, 2.07]])
    np.testing.assert_allclose(node.table("current").value(point), mine.table("current").value(point), rtol=1e-14)
    np.testing.assert_allclose(node.table("capacitance").value(point), mine.table("capacitance").value(point),
                               rtol=1e-14)


def node_arrays(tmp_path):
    path = tmp_path / "node.npz"
    model.save(path, made_up_node_model())
    with np.load(path) as data:
        return {key: data[key] for key in data.files}


@pytest.mark.parametrize(
    "name, change",
    [
        ("arc1_capacitance", lambda table: table[:, :, 0, 0, 0]),
        ("arc1_capacitance", lambda table: table[..., :2, :]),
        ("arc1_current", lambda table: table[..., 0]),
        ("arc1_current", lambda table: table[:, :, :5]),
    ],
    ids=["capacitance 2D", "capacitance 2 x 3 matrix", "current one layer", "current on capacitance grid"],
)
def test_node_arc_wrong_shape_raises(tmp_path, name, change):
    arrays = node_arrays(tmp_path)
    arrays[name] = change(arrays[name])
    with pytest.raises(ModelError, match=f"table {name.split('_', 1)[1]} has shape"):
        model.load(write_damaged(tmp_path, arrays))


@pytest.mark.parametrize("name", ["arc1_current", "arc1_capacitance"])
def test_node_arc_missing_table_raises(tmp_path, name):
    arrays = node_arrays(tmp_path)
    del arrays[name]
    with pytest.raises(ModelError, match=name):
        model.load(write_damaged(tmp_path, arrays))



# Arcs with several modelled nodes

def made_up_local_arc():
    n, m = 7, 5
    axis_n = np.linspace(-0.5, 2.3, n)
    axis_m = np.linspace(-0.5, 2.3, m)
    a, b, c = np.meshgrid(axis_n, axis_n, axis_n, indexing="ij")
    tables = {}
    for s in range(3):
        tables[f"current_{s}"] = (s + 1) * 1e-5 * (a - 0.5 * b + 0.2 * c * a)
        tables[f"capacitance_{s}"] = np.full((m, m, m, 3), (s + 1) * 1e-15) + np.arange(3) * 1e-16
    variables = [["in", "n1", "out"], ["n1", "n2", "out"], ["in", "n2", "out"]]
    return Arc("A", {"B": 1}, "negative_unate", axis_n, axis_m, tables, node=("n1", "n2"),
               rest={"0": [0.1, 0.2, 1.8], "1": [0.1, 0.2, 0.0]}, variables=variables)


def local_model():
    arc = made_up_local_arc()
    meta = {
        "format": model.FORMAT, "cell": "testcell", "corner": "tt", "vdd": 1.8, "arcs": [arc.record()],
        "pins": {}, "function": "!(A&B)", "leakage": [], "area": 3.75, "runs": [],
    }
    return CellModel("testcell", "tt", meta, [arc])


def test_local_arc_round_trips(tmp_path):
    path = tmp_path / "local.npz"
    model.save(path, local_model())
    loaded = model.load(path).arcs[0]
    original = made_up_local_arc()
    assert loaded.node == ("n1", "n2")
    assert loaded.variables == original.variables
    for s in range(3):
        np.testing.assert_array_equal(loaded.tables[f"current_{s}"], original.tables[f"current_{s}"])
        point = np.array([[0.3, 0.7, 1.1]])
        assert loaded.table(f"current_{s}").value(point) == pytest.approx(original.table(f"current_{s}").value(point))


def rewrite_arc_record(path, key, value):
    """Set one key of the first arc's record in a model file's meta record."""
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    meta = json.loads(str(arrays["meta"]))
    meta["arcs"][0][key] = value
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez_compressed(path, **arrays)


def split_model():
    """The made-up local model with its output split into two terms."""
    cell_model = local_model()
    arc = cell_model.arcs[0]
    arc.tables["current_3"] = 0.5 * arc.tables["current_2"]
    arc.tables["capacitance_3"] = 0.5 * arc.tables["capacitance_2"]
    arc.variables = arc.variables + [["in", "n1", "out"]]
    arc.targets = [0, 1, 2, 2]
    cell_model.meta["arcs"] = [arc.record()]
    return cell_model


def test_split_arc_round_trips(tmp_path):
    path = tmp_path / "split.npz"
    model.save(path, split_model())
    loaded = model.load(path).arcs[0]
    assert loaded.targets == [0, 1, 2, 2]
    assert loaded.terms == [0, 1, 2, 2]
    assert loaded.variables[3] == ["in", "n1", "out"]
    np.testing.assert_array_equal(loaded.tables["current_3"], split_model().arcs[0].tables["current_3"])


def test_arc_without_targets_has_one_term_a_state(tmp_path):
    path = tmp_path / "local.npz"
    model.save(path, local_model())
    loaded = model.load(path).arcs[0]
    assert loaded.targets is None
    assert loaded.terms == [0, 1, 2]


@pytest.mark.parametrize("targets", [
    [0, 1, 2],
    [0, 1, 1, 1],
    [0, 1, 2, 3],
    [0, 1, 2, "2"],
    "0122",
], ids=["one term short", "a state with no term", "state past the output", "not a number", "not a list"])
def test_split_arc_with_garbled_targets_fails(tmp_path, targets):
    path = tmp_path / "split.npz"
    model.save(path, split_model())
    rewrite_arc_record(path, "targets", targets)
    with pytest.raises(ModelError, match="garbled (targets|variables)"):
        model.load(path)


def test_split_arc_without_its_last_table_fails(tmp_path):
    path = tmp_path / "split.npz"
    model.save(path, split_model())
    with np.load(path) as data:
        arrays = {key: data[key] for key in data.files if key != "arc0_capacitance_3"}
    np.savez(path, **arrays)
    with pytest.raises(ModelError, match="arc0_capacitance_3"):
        model.load(path)


@pytest.mark.parametrize("variables", [
    None,
    [["in", "n1", "out"], ["n1", "n2", "out"]],
    [["in", "n1", "out"], ["n1", "n2", "out"], ["in", "n3", "out"]],
    [["in", "n1"], ["n1", "n2", "out"], ["in", "n2", "out"]],
], ids=["missing", "one state short", "unknown node", "two variables"])
def test_local_arc_with_garbled_variables_fails(tmp_path, variables):
    path = tmp_path / "local.npz"
    model.save(path, local_model())
    rewrite_arc_record(path, "variables", variables)
    with pytest.raises(ModelError, match="variables"):
        model.load(path)


def test_local_arc_with_wrong_table_shape_fails(tmp_path):
    path = tmp_path / "local.npz"
    model.save(path, local_model())
    with np.load(path) as data:
        arrays = {key: data[key] for key in data.files}
    arrays["arc0_capacitance_1"] = arrays["arc0_capacitance_1"][..., :2]
    np.savez_compressed(path, **arrays)
    with pytest.raises(ModelError, match="capacitance_1"):
        model.load(path)
