"""NLDM table lookup"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from onpole import kit

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"


class NldmError(Exception):
    """A Liberty file, cell, pin, timing group or table is missing, or a table is garbled."""


@dataclass
class Table:
    """NLDM table of one arc: slews in s, loads in F, values in s indexed [slew, load]."""

    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.slews = _axis(self.slews, "slew axis")
        self.loads = _axis(self.loads, "load axis")
        self.values = np.asarray(self.values, dtype=float)
        shape = (self.slews.size, self.loads.size)
        if self.values.shape != shape:
            raise NldmError(f"values have shape {self.values.shape}, the axes {shape}")
        if not np.all(np.isfinite(self.values)):
            raise NldmError("values are not all finite")

    def lookup(self, slew, load):
        """Value at an input slew and a load, as OpenSTA's table_lookup finds it.

        Inside the grid the value is bilinear in slew and load. Outside it, each axis
        extrapolates linearly from its edge interval; nothing is clamped.
        """
        slew, load = float(slew), float(load)
        if not (np.isfinite(slew) and np.isfinite(load)):
            raise NldmError(f"lookup at slew {slew} s and load {load} F: not finite")
        i = _interval(self.slews, slew)
        j = _interval(self.loads, load)
        x = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        y = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        v = self.values
        return float(
            (1 - x) * (1 - y) * v[i, j] + x * (1 - y) * v[i + 1, j]
            + (1 - x) * y * v[i, j + 1] + x * y * v[i + 1, j + 1]
        )


def _axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise NldmError(f"{name} has fewer than 2 points: {values!r}")
    if not np.all(np.isfinite(axis)):
        raise NldmError(f"{name} is not all finite: {values!r}")
    if not np.all(np.diff(axis) > 0):
        raise NldmError(f"{name} does not increase strictly: {values!r}")
    return axis


def _interval(axis, value):
    """Index of the interval that holds value, or of the edge interval when value lies outside."""
    return int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))


# Liberty reading

def _text(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def _numbers(value, where):
    parts = value if isinstance(value, list) else [value]
    text = ", ".join(_text(part) for part in parts)
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise NldmError(f"{where} is garbled: {text!r}") from None


def _rows(value, where):
    parts = value if isinstance(value, list) else [value]
    return [_numbers(part, f"{where} row {number}") for number, part in enumerate(parts, 1)]


def _state_text(state):
    if not state:
        return "none"
    return "&".join(("" if value else "!") + pin for pin, value in sorted(state.items()))


def _when_state(expression, where):
    """Side state of a when expression that ANDs plain or negated pins, such as !B&C or (B&!C)."""
    text = expression.strip()
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    state = {}
    for term in text.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if match is None or match.group(2) in state:
            raise NldmError(f"{where}: when expression {expression!r} is not an AND of distinct pins")
        state[match.group(2)] = 0 if match.group(1) else 1
    return state


def _templates(path):
    try:
        library = parse_liberty(kit._header_text(path))
    except kit.KitError as error:
        raise NldmError(str(error)) from None
    except Exception as error:
        raise NldmError(f"{path}: header does not parse: {error}") from None
    return {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}


def _read_table(timing, name, templates, header, where):
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise NldmError(f"{where}: {len(groups)} {name} tables, not 1")
    group = groups[0]
    where = f"{where} {name}"

    # Check the template's variables
    template_name = _text(group.args[0]) if group.args else ""
    template = templates.get(template_name)
    variables = ()
    if template is not None:
        variables = tuple(_text(template.get(f"variable_{k}")) for k in (1, 2, 3) if template.get(f"variable_{k}"))
    elif template_name != "scalar":
        raise NldmError(f"{where}: no lu_table_template {template_name!r}")
    if variables not in ((SLEW, LOAD), (LOAD, SLEW)):
        raise NldmError(
            f"{where}: template {template_name} has variables {', '.join(variables) or 'none'}, "
            f"not {SLEW} and {LOAD}"
        )

    # Read the axes and values, taking an index the table leaves out from its template
    axes = []
    for index in ("index_1", "index_2"):
        value = group.get(index)
        if value is None:
            value = template.get(index)
        if value is None:
            raise NldmError(f"{where}: {index} is missing from the table and its template")
        axes.append(_numbers(value, f"{where} {index}"))
    value = group.get("values")
    if value is None:
        raise NldmError(f"{where}: values are missing")
    rows = _rows(value, f"{where} values")
    if len(rows) != len(axes[0]):
        raise NldmError(f"{where}: values have {len(rows)} rows, index_1 has {len(axes[0])} points")
    for number, row in enumerate(rows, 1):
        if len(row) != len(axes[1]):
            raise NldmError(f"{where}: values row {number} has {len(row)} numbers, index_2 has {len(axes[1])}")

    # Put slew first
    values = np.array(rows)
    if variables[0] == LOAD:
        axes.reverse()
        values = values.T
    try:
        return Table(
            slews=np.array(axes[0]) * header.time_unit,
            loads=np.array(axes[1]) * header.capacitance_unit,
            values=values * header.time_unit,
        )
    except NldmError as error:
        raise NldmError(f"{where}: {error}") from None


def arc_tables(path, cell, related_pin, output_rises, when=None, sense=None):
    """Delay and transition tables of one arc of a cell in a Liberty file.

    The tables are cell_rise and rise_transition when output_rises, else cell_fall and
    fall_transition, of the output pin's timing group for related_pin. when is the side
    state, such as {"B": 1, "C": 1}, that picks among timing groups with when
    expressions; a single group without one serves any state. sense, the arc's
    timing_sense, picks among groups that the state leaves, as the kit's xnor2_1 has a
    positive_unate and a negative_unate group of each pin and no when.
    """
    path = Path(path)
    if not path.is_file():
        raise NldmError(f"{path}: Liberty file not found")
    try:
        header = kit.read_liberty_header(path)
        text = kit.cell_group(path, cell)
    except kit.KitError as error:
        raise NldmError(str(error)) from None
    templates = _templates(path)
    try:
        group = parse_liberty("library (nldm) {\n" + text + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        raise NldmError(f"{path}: cell {cell} does not parse: {error}") from None

    # Find the output pin
    outputs = [pin for pin in group.get_groups("pin") if _text(pin.get("direction")) == "output"]
    if len(outputs) != 1:
        names = ", ".join(_text(pin.args[0]) for pin in outputs) or "none"
        raise NldmError(f"{path}: cell {cell} has {len(outputs)} output pins ({names}), not 1")
    pin = outputs[0]
    where = f"{path}: cell {cell} pin {_text(pin.args[0])}"

    # Pick the timing group of the side state
    state = None
    if when is not None:
        state = {str(name): value for name, value in when.items()}
        if any(value not in (0, 1) for value in state.values()):
            raise NldmError(f"{where}: side state {when!r} has values other than 0 and 1")
        state = {name: int(value) for name, value in state.items()}
    timings = [t for t in pin.get_groups("timing") if related_pin in _text(t.get("related_pin")).split()]
    if not timings:
        raise NldmError(f"{where}: no timing group with related_pin {related_pin}")
    matches = []
    for timing in timings:
        expression = timing.get("when")
        if expression is None or _when_state(_text(expression), where) == state:
            matches.append(timing)
    if len(matches) > 1 and sense is not None:
        matches = [timing for timing in matches if _text(timing.get("timing_sense")) == sense]
        if len(matches) != 1:
            senses = ", ".join(_text(t.get("timing_sense")) or "no timing_sense" for t in timings)
            raise NldmError(f"{where}: {len(matches)} timing groups of related_pin {related_pin} match side state "
                            f"{_state_text(state)} and {sense} (the groups have {senses})")
    if len(matches) != 1:
        found = ", ".join(_text(t.get("when")) if t.get("when") is not None else "no when" for t in timings)
        count = "no timing group" if not matches else f"{len(matches)} timing groups"
        verb = "matches" if not matches else "match"
        raise NldmError(
            f"{where}: {count} of related_pin {related_pin} {verb} side state {_state_text(state)} "
            f"(the groups have {found})"
        )
    where = f"{where} related_pin {related_pin}" + (f" when {_state_text(state)}" if state else "")

    # Read the two tables of the output edge
    edge = "rise" if output_rises else "fall"
    delay = _read_table(matches[0], f"cell_{edge}", templates, header, where)
    transition = _read_table(matches[0], f"{edge}_transition", templates, header, where)
    return delay, transition
