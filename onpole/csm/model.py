"""CSM tables, interpolation and model files"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, RectBivariateSpline, make_interp_spline

from onpole import ngspice

FORMAT = "onpole-csm-1"


class ModelError(Exception):
    """A model file is missing or garbled."""


class Table2D:
    """Bicubic interpolating splines over one rectangular grid, with no extrapolation.

    values is (nx, ny) for one table, (nx, ny, layers) for tables that are always
    read together, or (members, nx, ny, layers) for several arcs that one batch reads.
    Each table is SciPy's FITPACK spline through the grid values (not-a-knot), with
    continuous first and second derivatives, so the Newton iterations of the
    integrator see smooth Jacobians. For speed it is evaluated as one bicubic
    polynomial per grid cell, built from the spline's value and derivatives at the
    cell corners, which is the same polynomial. A point off the grid is an error.
    """

    HERMITE = np.array([[1.0, 0, 0, 0], [0, 0, 1, 0], [-3, 3, -2, -1], [2, -2, 1, 1]])

    def __init__(self, x, y, values):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        values = np.asarray(values, dtype=float)
        self.shape = values.ndim
        if values.ndim == 2:
            values = values[None, :, :, None]
        elif values.ndim == 3:
            values = values[None]
        if x.ndim != 1 or y.ndim != 1 or values.ndim != 4 or values.shape[1:3] != (len(x), len(y)):
            raise ModelError(f"table shape {values.shape} does not match axes {len(x)} x {len(y)}")
        if len(x) < 4 or len(y) < 4:
            raise ModelError("a bicubic table needs at least 4 points an axis")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError("table axes must be finite")
        if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
            raise ModelError("table axes must increase")
        if not np.all(np.isfinite(values)):
            raise ModelError("table holds a value that is not finite")
        self.x = x
        self.y = y
        members, _, _, layers = values.shape
        # Coefficients laid out as (member, x cell, y cell, power of u, power of w, layer).
        self.coefficients = np.stack(
            [
                np.stack([self._cells(RectBivariateSpline(x, y, values[m, :, :, k], kx=3, ky=3, s=0))
                          for k in range(layers)], axis=-1)
                for m in range(members)
            ]
        )
        self.uniform = self._uniform(x) and self._uniform(y)

    def _cells(self, spline):
        f = spline(self.x, self.y)
        fx = spline(self.x, self.y, dx=1)
        fy = spline(self.x, self.y, dy=1)
        fxy = spline(self.x, self.y, dx=1, dy=1)
        hx = np.diff(self.x)[:, None]
        hy = np.diff(self.y)[None, :]
        lo, hi = slice(None, -1), slice(1, None)
        corners = np.empty((len(self.x) - 1, len(self.y) - 1, 4, 4))
        corners[..., 0, 0] = f[lo, lo]
        corners[..., 0, 1] = f[lo, hi]
        corners[..., 1, 0] = f[hi, lo]
        corners[..., 1, 1] = f[hi, hi]
        corners[..., 0, 2] = fy[lo, lo] * hy
        corners[..., 0, 3] = fy[lo, hi] * hy
        corners[..., 1, 2] = fy[hi, lo] * hy
        corners[..., 1, 3] = fy[hi, hi] * hy
        corners[..., 2, 0] = fx[lo, lo] * hx
        corners[..., 2, 1] = fx[lo, hi] * hx
        corners[..., 3, 0] = fx[hi, lo] * hx
        corners[..., 3, 1] = fx[hi, hi] * hx
        corners[..., 2, 2] = fxy[lo, lo] * hx * hy
        corners[..., 2, 3] = fxy[lo, hi] * hx * hy
        corners[..., 3, 2] = fxy[hi, lo] * hx * hy
        corners[..., 3, 3] = fxy[hi, hi] * hx * hy
        return np.einsum("ik,xykl,jl->xyij", self.HERMITE, corners, self.HERMITE)

    @staticmethod
    def _uniform(axis):
        steps = np.diff(axis)
        return bool(np.all(np.abs(steps - steps[0]) <= 1e-9 * abs(steps[0])))

    def _cell_index(self, axis, q):
        if self.uniform:
            index = ((q - axis[0]) * ((len(axis) - 1) / (axis[-1] - axis[0]))).astype(np.intp)
        else:
            index = np.searchsorted(axis, q, side="right") - 1
        return np.minimum(np.maximum(index, 0), len(axis) - 2)

    def inside(self, xq, yq):
        return (xq >= self.x[0]) & (xq <= self.x[-1]) & (yq >= self.y[0]) & (yq <= self.y[-1])

    def evaluate(self, xq, yq, member=0):
        """Value and derivative by y at each point, of each member's tables."""
        xq = np.asarray(xq, dtype=float)
        yq = np.asarray(yq, dtype=float)
        if not np.all(self.inside(xq, yq)):
            raise ModelError("table evaluated off its grid")
        i = self._cell_index(self.x, xq)
        j = self._cell_index(self.y, yq)
        hy = (self.y[j + 1] - self.y[j])[..., None]
        u = ((xq - self.x[i]) / (self.x[i + 1] - self.x[i]))[..., None, None]
        w = (yq - self.y[j])[..., None] / hy
        c = self.coefficients[member, i, j]
        row = c[..., 0, :, :] + u * (c[..., 1, :, :] + u * (c[..., 2, :, :] + u * c[..., 3, :, :]))
        value = row[..., 0, :] + w * (row[..., 1, :] + w * (row[..., 2, :] + w * row[..., 3, :]))
        slope = (row[..., 1, :] + w * (2.0 * row[..., 2, :] + 3.0 * w * row[..., 3, :])) / hy
        if self.shape == 2:
            return value[..., 0], slope[..., 0]
        return value, slope

    def value(self, xq, yq, member=0):
        return self.evaluate(xq, yq, member)[0]


class Table3D:
    """Tricubic interpolating spline over a rectangular grid, with no extrapolation.

    The spline is SciPy's tensor-product B-spline through the grid values with
    not-a-knot ends, so it has continuous first and second derivatives and reproduces
    a cubic polynomial exactly. values is (n0, n1, n2) or (n0, n1, n2, layers...).
    evaluate() gives the value and the derivatives along axes 1 and 2, which are the
    node and output voltages of an arc. A point off the grid is an error.
    """

    def __init__(self, axes, values):
        axes = [np.asarray(a, dtype=float) for a in axes]
        values = np.asarray(values, dtype=float)
        if len(axes) != 3 or values.ndim < 3 or values.shape[:3] != tuple(len(a) for a in axes):
            raise ModelError(f"table shape {values.shape} does not match its three axes")
        for axis in axes:
            if axis.ndim != 1 or len(axis) < 4:
                raise ModelError("a tricubic table needs at least 4 points an axis")
            if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise ModelError("table axes must be finite and increase")
        if not np.all(np.isfinite(values)):
            raise ModelError("table holds a value that is not finite")
        self.axes = axes
        coefficients = values
        knots = []
        for dimension, axis in enumerate(axes):
            spline = make_interp_spline(axis, np.moveaxis(coefficients, dimension, 0), k=3)
            coefficients = np.moveaxis(spline.c, 0, dimension)
            knots.append(spline.t)
        self.spline = NdBSpline(tuple(knots), coefficients, 3)

    def inside(self, points):
        points = np.asarray(points, dtype=float)
        result = np.ones(points.shape[:-1], dtype=bool)
        for dimension, axis in enumerate(self.axes):
            result &= (points[..., dimension] >= axis[0]) & (points[..., dimension] <= axis[-1])
        return result

    def value(self, points):
        points = np.asarray(points, dtype=float)
        if not np.all(self.inside(points)):
            raise ModelError("table evaluated off its grid")
        return self.spline(points)

    def evaluate(self, points):
        """Value and derivatives along axes 1 and 2 at points of shape (n, 3)."""
        value = self.value(points)
        return value, self.spline(points, nu=(0, 1, 0)), self.spline(points, nu=(0, 0, 1))

    def gradient(self, points, axes=(0, 1, 2)):
        """Value and its derivatives along the given axes, stacked on a last axis."""
        value = self.value(points)
        slopes = [self.spline(points, nu=tuple(int(a == axis) for a in range(3))) for axis in axes]
        return value, np.stack(slopes, axis=-1)


TABLES_2D = ("current", "c11", "c12", "c21", "c22")
TABLES_3D = ("current", "capacitance")


def table_names(node, terms=None):
    """The tables of an arc; terms is the number of node-local terms, one a state unless given."""
    if node is None:
        return TABLES_2D
    if isinstance(node, str):
        return TABLES_3D
    count = len(node) + 1 if terms is None else terms
    return tuple(f"current_{t}" for t in range(count)) + tuple(f"capacitance_{t}" for t in range(count))


@dataclass
class Arc:
    """One timing arc in one side state.

    With no modelled internal node the tables are over (V_in, V_out): current is the
    output current and c11 to c22 the capacitance matrix of input and output. With a
    modelled node they are over (V_in, V_node, V_out): current holds the currents
    into the output and into the node, and capacitance the 3 x 3 matrix in the order
    input, node, output. With several modelled nodes, node is their tuple and the
    states (the nodes, then the output) have node-local tables, one term or more a
    state: current_t, the current into the cell at the state targets[t] that the
    term's transistors carry, and capacitance_t, their capacitances to the three
    voltages that variables[t] names ("in", a node or "out"). A state's current and
    capacitances are the sums over its terms. Each term holds every modelled voltage
    on its transistors, so nothing is lost against one table over every modelled
    voltage. targets is None where each state has one term, in state order. rest
    holds the node and output voltages at each input rail from a DC operating point.
    """

    pin: str
    state: dict
    sense: str
    current_axis: np.ndarray
    capacitance_axis: np.ndarray
    tables: dict
    node: str = None
    rest: dict = None
    variables: list = None
    targets: list = None
    _splines: dict = field(default_factory=dict, repr=False)

    @property
    def terms(self):
        """The state of each node-local term."""
        if self.targets is not None:
            return list(self.targets)
        return list(range(len(self.node) + 1))

    def table(self, name):
        """Interpolant of one table, or of "output": C22 and C21 stacked for the output node."""
        if name not in self._splines:
            axis = self.current_axis if name.startswith("current") else self.capacitance_axis
            if self.node is not None:
                self._splines[name] = Table3D([axis] * 3, self.tables[name])
            else:
                if name == "output":
                    values = np.stack([self.tables["c22"], self.tables["c21"]], axis=-1)
                else:
                    values = self.tables[name]
                self._splines[name] = Table2D(axis, axis, values)
        return self._splines[name]

    @property
    def low(self):
        return max(self.current_axis[0], self.capacitance_axis[0])

    @property
    def high(self):
        return min(self.current_axis[-1], self.capacitance_axis[-1])

    def record(self):
        node = self.node if self.node is None or isinstance(self.node, str) else list(self.node)
        record = {"pin": self.pin, "state": self.state, "sense": self.sense, "node": node,
                  "rest": self.rest, "variables": self.variables}
        if self.targets is not None:
            record["targets"] = list(self.targets)
        return record


@dataclass
class CellModel:
    cell: str
    corner: str
    meta: dict
    arcs: list

    @property
    def vdd(self):
        return self.meta["vdd"]


def save(path, model):
    """Write a model file through a temporary file, so that an interrupted write leaves no half file."""
    meta = dict(model.meta, arcs=[arc.record() for arc in model.arcs])
    arrays = {"meta": np.array(json.dumps(meta, sort_keys=True))}
    for index, arc in enumerate(model.arcs):
        arrays[f"arc{index}_current_axis"] = arc.current_axis
        arrays[f"arc{index}_capacitance_axis"] = arc.capacitance_axis
        for name in table_names(arc.node, len(arc.variables) if arc.variables else None):
            arrays[f"arc{index}_{name}"] = arc.tables[name]
    with ngspice.replacing(path, "wb") as handle:
        np.savez_compressed(handle, **arrays)


def _expected_shape(name, node, current_axis, capacitance_axis):
    n, m = len(current_axis), len(capacitance_axis)
    if node is None:
        return (n, n) if name == "current" else (m, m)
    if isinstance(node, str):
        return (n, n, n, 2) if name == "current" else (m, m, m, 3, 3)
    return (n, n, n) if name.startswith("current") else (m, m, m, 3)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: model file not found")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {key: data[key] for key in data.files}
    except Exception as error:
        raise ModelError(f"{path}: not a readable model file: {error}") from None
    if "meta" not in arrays:
        raise ModelError(f"{path}: no meta record")
    try:
        meta = json.loads(str(arrays["meta"]))
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: meta record is garbled: {error}") from None
    if not isinstance(meta, dict):
        raise ModelError(f"{path}: meta record is not a mapping")
    for key in ("format", "cell", "corner", "vdd", "arcs", "pins", "function", "leakage", "area", "runs"):
        if key not in meta:
            raise ModelError(f"{path}: meta record has no {key!r}")
    if meta["format"] != FORMAT:
        raise ModelError(f"{path}: format {meta['format']!r} is not {FORMAT!r}")
    if not isinstance(meta["arcs"], list) or not meta["arcs"]:
        raise ModelError(f"{path}: meta record has no list of arcs")
    arcs = []
    for index, record in enumerate(meta["arcs"]):
        if not isinstance(record, dict) or any(k not in record for k in ("pin", "state", "sense", "node")):
            raise ModelError(f"{path}: arc record {index} is garbled: {record!r}")
        node = record["node"]
        variables = record.get("variables")
        targets = record.get("targets")
        terms = None
        if isinstance(node, list):
            if len(node) < 2 or not all(isinstance(n, str) for n in node):
                raise ModelError(f"{path}: arc record {index} has a garbled node list: {node!r}")
            node = tuple(node)
            allowed = {"in", "out", *node}
            states = len(node) + 1
            if targets is not None and (not isinstance(targets, list) or not targets
                                        or any(not isinstance(t, int) or not 0 <= t < states for t in targets)
                                        or set(targets) != set(range(states))):
                raise ModelError(f"{path}: arc record {index} has garbled targets: {targets!r}")
            terms = len(targets) if targets is not None else states
            if (not isinstance(variables, list) or len(variables) != terms
                    or any(not isinstance(v, list) or len(v) != 3 or not set(v) <= allowed for v in variables)):
                raise ModelError(f"{path}: arc record {index} has garbled variables: {variables!r}")
        elif node is not None and not isinstance(node, str):
            raise ModelError(f"{path}: arc record {index} has a garbled node: {node!r}")
        elif targets is not None:
            raise ModelError(f"{path}: arc record {index} has targets but no node list")
        names = table_names(node, terms)
        keys = [f"arc{index}_current_axis", f"arc{index}_capacitance_axis"] + [f"arc{index}_{n}" for n in names]
        missing = [k for k in keys if k not in arrays]
        if missing:
            raise ModelError(f"{path}: arrays missing: {', '.join(missing)}")
        tables = {}
        try:
            current_axis = np.asarray(arrays[keys[0]], dtype=float)
            capacitance_axis = np.asarray(arrays[keys[1]], dtype=float)
            for name in names:
                tables[name] = np.asarray(arrays[f"arc{index}_{name}"], dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}: arc {index} holds an array that is not numeric: {error}") from None
        for axis in (current_axis, capacitance_axis):
            if axis.ndim != 1 or len(axis) < 4 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise ModelError(f"{path}: arc {index} has a garbled axis")
        for name, table in tables.items():
            expected = _expected_shape(name, node, current_axis, capacitance_axis)
            if table.shape != expected:
                raise ModelError(f"{path}: arc {index} table {name} has shape {table.shape}, expected {expected}")
            if not np.all(np.isfinite(table)):
                raise ModelError(f"{path}: arc {index} table {name} holds a value that is not finite")
        arcs.append(
            Arc(record["pin"], record["state"], record["sense"], current_axis, capacitance_axis, tables,
                node=node, rest=record.get("rest"), variables=variables, targets=targets)
        )
    return CellModel(meta["cell"], meta["corner"], meta, arcs)
