"""Liberty writer"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from onpole import cells, kit, nldm
from onpole.csm import playback

# Start grid, geometric over the kit's range
START_POINTS = 12

# Liberty bound of the specification, the larger of 5 % and 2 ps
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12

# Refine the axes until every interval's midpoint holds REFINE_SHARE of the bound, then judge one point inside each
# grid cell that refinement never played against UNSEEN_SHARE. The rest of the bound is left for the model's own
# error against ngspice.
REFINE_SHARE = 0.4
UNSEEN_SHARE = 0.5
UNSEEN_POINT = (1 / 3, 2 / 3)
MAX_POINTS = 40

TABLES = ("rise_delay", "rise_transition", "fall_delay", "fall_transition")
LIBERTY_NAMES = {"rise_delay": "cell_rise", "rise_transition": "rise_transition",
                 "fall_delay": "cell_fall", "fall_transition": "fall_transition"}


class LibertyError(Exception):
    """A cell cannot be written."""


def grid(header, cell):
    """Geometric start axes of slew and load over the range of the cell's tables in the kit Liberty of header."""
    span = kit.table_range(header, cell)
    return (np.geomspace(span.slew_min, span.slew_max, START_POINTS),
            np.geomspace(span.load_min, span.load_max, START_POINTS))


def bound(value):
    """The Liberty bound at a value, the larger of 5 % of it and 2 ps."""
    return np.maximum(BOUND_SHARE * np.abs(value), BOUND_FLOOR)


@dataclass
class Departure:
    """The table's largest departure from the playback at points between grid points, as a share of the bound."""

    table: str
    slew: float
    load: float
    looked_up: float
    played: float
    share: float

    def text(self):
        return (f"{LIBERTY_NAMES[self.table]} at {self.slew * 1e12:.4g} ps, {self.load * 1e15:.4g} fF: table "
                f"{self.looked_up * 1e12:.3f} ps against playback {self.played * 1e12:.3f} ps, "
                f"{100 * self.share:.0f} % of the bound")


@dataclass
class ArcTables:
    """NLDM tables of one arc on its own axes, indexed [slew, load], in seconds."""

    pin: str
    state: dict
    sense: str
    slews: np.ndarray = None
    loads: np.ndarray = None
    rise_delay: np.ndarray = None
    rise_transition: np.ndarray = None
    fall_delay: np.ndarray = None
    fall_transition: np.ndarray = None
    failures: list = field(default_factory=list)
    between: Departure = None


def arc_key(arc):
    return arc.pin, tuple(sorted(arc.state.items()))


def play_points(cell_model, thresholds, points):
    """Play each arc at its own points.

    points maps an arc's key to its (slews, loads), arrays of equal length. Arcs without a
    modelled node play in one batch, and each arc with modelled nodes in a batch of its
    own. Returns, for each key, the four table values in TABLES order as a (4, n) array,
    and the failures.
    """
    values = {key: np.full((len(TABLES), len(slews)), np.nan) for key, (slews, _) in points.items()}
    failures = {key: [] for key in points}
    arcs = [arc for arc in cell_model.arcs if arc_key(arc) in points and len(points[arc_key(arc)][0])]
    plain = [arc for arc in arcs if arc.node is None]
    batches = [(playback.Batch(plain), plain)] if plain else []
    batches += [(playback.batch_for([arc]), [arc]) for arc in arcs if arc.node is not None]
    for batch, members in batches:
        edges, member_index, edge_index, slews, loads, parts = [], [], [], [], [], []
        for member, arc in enumerate(members):
            arc_slews, arc_loads = points[arc_key(arc)]
            for input_rises in (True, False):
                edges.append(playback.edge(thresholds, input_rises, arc.sense))
                member_index.append(np.full(len(arc_slews), member))
                edge_index.append(np.full(len(arc_slews), len(edges) - 1))
                slews.append(arc_slews)
                loads.append(arc_loads)
                parts.append((arc, edges[-1]))
        result = playback.play_batch(
            batch, cell_model.vdd, edges, np.concatenate(member_index), np.concatenate(edge_index),
            np.concatenate(slews), np.concatenate(loads),
        )
        start = 0
        for (arc, edge), arc_slews, arc_loads in zip(parts, slews, loads):
            part = slice(start, start + len(arc_slews))
            row = 0 if edge.output_rises else 2
            values[arc_key(arc)][row] = result.delay[part]
            values[arc_key(arc)][row + 1] = result.transition[part]
            for k in np.nonzero(result.failed[part])[0]:
                failures[arc_key(arc)].append(
                    f"{arc.pin} {'rise' if edge.input_rises else 'fall'} at {arc_slews[k] * 1e12:.4g} ps, "
                    f"{arc_loads[k] * 1e15:.4g} fF: {result.reason[start + k]}"
                )
            start += len(arc_slews)
    return values, failures


def _doubled(axis):
    """The axis with the midpoint of each interval between its points."""
    return np.sort(np.concatenate([axis, 0.5 * (axis[:-1] + axis[1:])]))


def _excess(middle, first, second):
    """Largest departure over the tables of the midpoint value from the mean of its ends, as a share of the bound."""
    return np.max(np.abs(middle - 0.5 * (first + second)) / bound(middle), axis=0)


def marked_intervals(fine):
    """Slew and load intervals whose midpoints depart from linear interpolation by more than REFINE_SHARE.

    fine holds the table values, shape (tables, 2n - 1, 2m - 1), on the axes with their
    midpoints. An interval is marked where the midpoint of one of its edges departs. A
    cell's centre that departs while neither of its intervals is marked marks the
    interval whose edge midpoints depart more, the slew interval where they are equal.
    """
    fine = np.asarray(fine, dtype=float)
    if fine.ndim != 3 or fine.shape[0] != len(TABLES) or min(fine.shape[1:]) < 3 or not all(
            size % 2 for size in fine.shape[1:]):
        raise ValueError(f"table values of shape {fine.shape} are not {len(TABLES)} tables on axes with midpoints")
    if not np.all(np.isfinite(fine)):
        raise ValueError("table values are not all finite")
    slew_excess = _excess(fine[:, 1::2, ::2], fine[:, :-1:2, ::2], fine[:, 2::2, ::2])
    load_excess = _excess(fine[:, ::2, 1::2], fine[:, ::2, :-1:2], fine[:, ::2, 2::2])
    corners = 0.25 * (fine[:, :-1:2, :-1:2] + fine[:, 2::2, :-1:2] + fine[:, :-1:2, 2::2] + fine[:, 2::2, 2::2])
    centre_excess = _excess(fine[:, 1::2, 1::2], corners, corners)
    slews = slew_excess.max(axis=1) > REFINE_SHARE
    loads = load_excess.max(axis=0) > REFINE_SHARE
    for i, j in zip(*np.nonzero(centre_excess > REFINE_SHARE)):
        if slews[i] or loads[j]:
            continue
        if max(slew_excess[i, j], slew_excess[i, j + 1]) >= max(load_excess[i, j], load_excess[i + 1, j]):
            slews[i] = True
        else:
            loads[j] = True
    return slews, loads


def unseen_points(slews, loads):
    """One point inside each grid cell, at UNSEEN_POINT of its slew and load intervals, which refinement never plays."""
    x, y = UNSEEN_POINT
    slew_points = slews[:-1] + x * np.diff(slews)
    load_points = loads[:-1] + y * np.diff(loads)
    slew_grid, load_grid = np.meshgrid(slew_points, load_points, indexing="ij")
    return slew_grid.ravel(), load_grid.ravel()


def worst_departure(entry, played, slews, loads):
    """The largest departure of entry's tables, looked up bilinearly, from the values played at the given points."""
    if not len(slews) or np.shape(played) != (len(TABLES), len(slews)) or len(loads) != len(slews):
        raise ValueError(f"played values of shape {np.shape(played)} for {len(slews)} slews and {len(loads)} loads")
    if not np.all(np.isfinite(played)):
        raise ValueError("played values are not all finite")
    worst = None
    for row, name in enumerate(TABLES):
        table = nldm.Table(entry.slews, entry.loads, getattr(entry, name))
        for slew, load, value in zip(slews, loads, played[row]):
            looked_up = table.lookup(slew, load)
            share = float(abs(looked_up - value) / bound(value))
            if worst is None or share > worst.share:
                worst = Departure(name, float(slew), float(load), looked_up, float(value), share)
    return worst


def worst_between(tables):
    """The arc tables' largest departure between grid points."""
    return max((entry.between for entry in tables), key=lambda departure: departure.share)


def arc_name(entry):
    """The arc's pin with its side state, such as 'B1 with A1=0 A2=1'."""
    state = " ".join(f"{pin}={value}" for pin, value in sorted(entry.state.items()))
    return f"{entry.pin} with {state}" if state else entry.pin


def judge_between(entry, played, slews, loads):
    """Keep the worst departure between grid points, and a failure where it passes UNSEEN_SHARE."""
    entry.between = worst_departure(entry, played, slews, loads)
    if entry.between.share > UNSEEN_SHARE:
        entry.failures.append(f"{arc_name(entry)}: between points: {entry.between.text()}, over "
                              f"{100 * UNSEEN_SHARE:g} %")


def play_cell(cell_model, thresholds, slews, loads, limit=MAX_POINTS):
    """Tables of every arc of a cell, on axes refined from the start axes slews and loads.

    Each arc's axes gain the midpoint of every interval that marked_intervals marks until
    none is marked, with at most limit points an axis. Every arc is then judged at
    unseen_points against UNSEEN_SHARE of the bound. A failed playback point, an axis
    past its limit and a point past UNSEEN_SHARE are failures of the arc. Returns the
    tables, in the order of the model's arcs, and the number of waveforms played.
    """
    tables = {}
    for arc in cell_model.arcs:
        tables.setdefault(arc_key(arc), ArcTables(arc.pin, arc.state, arc.sense, np.asarray(slews, dtype=float),
                                               np.asarray(loads, dtype=float)))
    played = {key: {} for key in tables}
    waveforms = 0

    # Refine the axes of every arc together, playing only points not played before
    active = set(tables)
    while active:
        wanted = {}
        for key in active:
            entry = tables[key]
            fine_slews, fine_loads = np.meshgrid(_doubled(entry.slews), _doubled(entry.loads), indexing="ij")
            new = [(s, l) for s, l in zip(fine_slews.ravel(), fine_loads.ravel()) if (s, l) not in played[key]]
            wanted[key] = (np.array([s for s, _ in new]), np.array([l for _, l in new]))
        values, failures = play_points(cell_model, thresholds, wanted)
        for key, (new_slews, new_loads) in wanted.items():
            waveforms += 2 * len(new_slews)
            played[key].update(zip(zip(new_slews, new_loads), values[key].T))
            tables[key].failures += failures[key]
        for key in list(active):
            entry = tables[key]
            if entry.failures:
                active.discard(key)
                continue
            fine_slews, fine_loads = _doubled(entry.slews), _doubled(entry.loads)
            fine = np.array([[played[key][s, l] for l in fine_loads] for s in fine_slews]).transpose(2, 0, 1)
            slew_marks, load_marks = marked_intervals(fine)
            if not (slew_marks.any() or load_marks.any()):
                for row, name in enumerate(TABLES):
                    setattr(entry, name, fine[row, ::2, ::2])
                active.discard(key)
                continue
            grown = (np.sort(np.concatenate([entry.slews, fine_slews[1::2][slew_marks]])),
                     np.sort(np.concatenate([entry.loads, fine_loads[1::2][load_marks]])))
            if max(len(axis) for axis in grown) > limit:
                entry.failures.append(
                    f"{arc_name(entry)}: between points: the axes need more than {limit} points to hold "
                    f"{100 * REFINE_SHARE:g} % of the bound at every interval's midpoint"
                )
                active.discard(key)
                continue
            entry.slews, entry.loads = grown

    # Judge every arc at points that refinement never played
    wanted = {key: unseen_points(entry.slews, entry.loads) for key, entry in tables.items() if not entry.failures}
    values, failures = play_points(cell_model, thresholds, wanted)
    for key, (unseen_slews, unseen_loads) in wanted.items():
        entry = tables[key]
        waveforms += 2 * len(unseen_slews)
        entry.failures += failures[key]
        if entry.failures:
            continue
        judge_between(entry, values[key], unseen_slews, unseen_loads)
    return list(tables.values()), waveforms


# Writing

def _number(value):
    return f"{value:.6g}"


def _list(values):
    return '"' + ", ".join(_number(v) for v in values) + '"'


def template_name(slew_points, load_points):
    return f"onpole_delay_{slew_points}x{load_points}"


def _table(lines, indent, name, slews, loads, values, time_unit, capacitance_unit):
    pad = " " * indent
    lines.append(f"{pad}{name} ({template_name(len(slews), len(loads))}) {{")
    lines.append(f"{pad}  index_1 ({_list(np.asarray(slews) / time_unit)});")
    lines.append(f"{pad}  index_2 ({_list(np.asarray(loads) / capacitance_unit)});")
    rows = [_list(row / time_unit) for row in values]
    lines.append(f"{pad}  values ( \\")
    for k, row in enumerate(rows):
        tail = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {row}{tail}")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def library_name(corner):
    return f"onpole_sky130_fd_sc_hd__{corner}"


def write(path, header, corner, entries, generator):
    """Write a Liberty file of the given cells.

    entries is a list of (cell model, arc tables); every table must be complete. Each
    shape of table gets a template of its own. header supplies the units, thresholds and
    operating conditions.
    """
    t = header.thresholds
    time_unit = header.time_unit
    capacitance_unit = header.capacitance_unit
    power_unit = header.leakage_power_unit
    scale, unit = header.text["capacitive_load_unit"]
    vdd = header.voltage
    lines = [
        f"/* {generator} */",
        f"library ({library_name(corner)}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        f'  time_unit : "{header.text["time_unit"]}";',
        f'  voltage_unit : "{header.text["voltage_unit"]}";',
        f'  current_unit : "{header.text["current_unit"]}";',
        f'  leakage_power_unit : "{header.text["leakage_power_unit"]}";',
        f'  pulling_resistance_unit : "{header.text["pulling_resistance_unit"]}";',
        f"  capacitive_load_unit ({scale:g}, {unit});",
        f"  input_threshold_pct_rise : {_number(100 * t.input_rise)};",
        f"  input_threshold_pct_fall : {_number(100 * t.input_fall)};",
        f"  output_threshold_pct_rise : {_number(100 * t.output_rise)};",
        f"  output_threshold_pct_fall : {_number(100 * t.output_fall)};",
        f"  slew_lower_threshold_pct_rise : {_number(100 * t.slew_lower_rise)};",
        f"  slew_upper_threshold_pct_rise : {_number(100 * t.slew_upper_rise)};",
        f"  slew_lower_threshold_pct_fall : {_number(100 * t.slew_lower_fall)};",
        f"  slew_upper_threshold_pct_fall : {_number(100 * t.slew_upper_fall)};",
        f"  slew_derate_from_library : {_number(t.slew_derate)};",
        f"  nom_process : {_number(header.nom_process)};",
        f"  nom_voltage : {_number(header.nom_voltage)};",
        f"  nom_temperature : {_number(header.nom_temperature)};",
        f"  default_operating_conditions : {header.operating_conditions};",
        f"  operating_conditions ({header.operating_conditions}) {{",
        f"    process : {_number(header.process)};",
        f"    voltage : {_number(header.voltage)};",
        f"    temperature : {_number(header.temperature)};",
        "  }",
        f"  voltage_map (VPWR, {_number(vdd)});",
        f"  voltage_map (VPB, {_number(vdd)});",
        "  voltage_map (VGND, 0);",
        "  voltage_map (VNB, 0);",
    ]
    for cell_model, tables in entries:
        _check(cell_model, tables)
    shapes = sorted({(len(entry.slews), len(entry.loads)) for _, tables in entries for entry in tables})
    for slew_points, load_points in shapes:
        lines += [
            f"  lu_table_template ({template_name(slew_points, load_points)}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_list(range(1, slew_points + 1))});",
            f"    index_2 ({_list(range(1, load_points + 1))});",
            "  }",
        ]
    for cell_model, tables in entries:
        _cell(lines, cell_model, tables, time_unit, capacitance_unit, power_unit)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _check(cell_model, tables):
    for entry in tables:
        if entry.failures:
            raise LibertyError(f"{cell_model.cell}: arc {entry.pin} has failed points: {entry.failures[0]}")
        for name in TABLES:
            values = getattr(entry, name)
            if values is None or not np.all(np.isfinite(values)):
                raise LibertyError(f"{cell_model.cell}: arc {entry.pin} has no complete {name} table")
            if np.shape(values) != (len(entry.slews), len(entry.loads)):
                raise LibertyError(f"{cell_model.cell}: arc {entry.pin}: {name} has shape {np.shape(values)}, "
                                   f"the axes {len(entry.slews)} x {len(entry.loads)}")


def _cell(lines, cell_model, tables, time_unit, capacitance_unit, power_unit):
    meta = cell_model.meta
    leakage = meta["leakage"]
    lines.append(f"  cell ({cell_model.cell}) {{")
    lines.append(f"    area : {_number(meta['area'])};")
    lines.append(f"    cell_leakage_power : {_number(np.mean([s['watt'] for s in leakage]) / power_unit)};")
    for item in leakage:
        lines.append("    leakage_power () {")
        lines.append(f'      when : "{cells.when_condition(item["state"])}";')
        lines.append(f"      value : {_number(item['watt'] / power_unit)};")
        lines.append("    }")
    for pin, pg_type in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines.append(f"    pg_pin ({pin}) {{")
        lines.append(f"      pg_type : {pg_type};")
        lines.append(f"      voltage_name : {pin};")
        lines.append("    }")
    slew_max = max(entry.slews[-1] for entry in tables) / time_unit
    load_max = max(entry.loads[-1] for entry in tables) / capacitance_unit
    for pin in meta["inputs"]:
        caps = meta["pins"][pin]
        rise, fall = caps["rise_capacitance"], caps["fall_capacitance"]
        lines.append(f"    pin ({pin}) {{")
        lines.append("      direction : input;")
        lines.append(f"      capacitance : {_number(0.5 * (rise + fall) / capacitance_unit)};")
        lines.append(f"      rise_capacitance : {_number(rise / capacitance_unit)};")
        lines.append(f"      fall_capacitance : {_number(fall / capacitance_unit)};")
        lines.append(f"      max_transition : {_number(slew_max)};")
        lines.append("      related_power_pin : VPWR;")
        lines.append("      related_ground_pin : VGND;")
        lines.append("    }")
    output = meta["output"]
    lines.append(f"    pin ({output}) {{")
    lines.append("      direction : output;")
    lines.append(f'      function : "{meta["function"]}";')
    lines.append(f"      max_capacitance : {_number(load_max)};")
    lines.append(f"      max_transition : {_number(slew_max)};")
    lines.append("      related_power_pin : VPWR;")
    lines.append("      related_ground_pin : VGND;")
    states = {}
    for entry in tables:
        states.setdefault(entry.pin, []).append(entry)
    for entry in tables:
        lines.append("      timing () {")
        lines.append(f'        related_pin : "{entry.pin}";')
        lines.append(f"        timing_sense : {entry.sense};")
        lines.append("        timing_type : combinational;")
        if len(states[entry.pin]) > 1:
            lines.append(f'        when : "{cells.when_condition(entry.state)}";')
            lines.append(f'        sdf_cond : "{cells.sdf_condition(entry.state)}";')
        for name in TABLES:
            _table(lines, 8, LIBERTY_NAMES[name], entry.slews, entry.loads, getattr(entry, name), time_unit,
                   capacitance_unit)
        lines.append("      }")
    lines.append("    }")
    lines.append("  }")
