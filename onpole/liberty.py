"""Liberty writer"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from onpole import cells, kit
from onpole.csm import playback

GRID_POINTS = 12
TEMPLATE = f"onpole_delay_{GRID_POINTS}x{GRID_POINTS}"


class LibertyError(Exception):
    """A cell cannot be written."""


def grid(header, cell):
    """Geometric slew and load axes over the range of the cell's tables in the kit Liberty of header."""
    span = kit.table_range(header, cell)
    return (np.geomspace(span.slew_min, span.slew_max, GRID_POINTS),
            np.geomspace(span.load_min, span.load_max, GRID_POINTS))


@dataclass
class ArcTables:
    """NLDM tables of one arc, indexed [slew, load], in seconds."""

    pin: str
    state: dict
    sense: str
    rise_delay: np.ndarray = None
    rise_transition: np.ndarray = None
    fall_delay: np.ndarray = None
    fall_transition: np.ndarray = None
    failures: list = field(default_factory=list)


def _key(arc):
    return arc.pin, tuple(sorted(arc.state.items()))


def play_cell(cell_model, thresholds, slews, loads):
    """Play every arc of a cell into the lumped-load grid.

    Arcs without a modelled node play in one batch, and each arc with modelled nodes
    in a batch of its own. Tables come back per pin and side state, in the order of
    the model's arcs.
    """
    slew_grid, load_grid = np.meshgrid(slews, loads, indexing="ij")
    size = slew_grid.size
    tables = {}
    for arc in cell_model.arcs:
        tables.setdefault(_key(arc), ArcTables(arc.pin, arc.state, arc.sense))

    plain = [arc for arc in cell_model.arcs if arc.node is None]
    batches = [(playback.Batch(plain), plain)] if plain else []
    batches += [(playback.batch_for([arc]), [arc]) for arc in cell_model.arcs if arc.node is not None]
    for batch, arcs in batches:
        edges, members, edge_index, parts = [], [], [], []
        for member, arc in enumerate(arcs):
            for input_rises in (True, False):
                edge = playback.edge(thresholds, input_rises, arc.sense)
                edges.append(edge)
                members.append(np.full(size, member))
                edge_index.append(np.full(size, len(edges) - 1))
                parts.append((arc, edge))
        result = playback.play_batch(
            batch, cell_model.vdd, edges, np.concatenate(members), np.concatenate(edge_index),
            np.tile(slew_grid.ravel(), len(parts)), np.tile(load_grid.ravel(), len(parts)),
        )
        for number, (arc, edge) in enumerate(parts):
            part = slice(number * size, (number + 1) * size)
            entry = tables[_key(arc)]
            name = "rise" if edge.output_rises else "fall"
            setattr(entry, f"{name}_delay", result.delay[part].reshape(slew_grid.shape))
            setattr(entry, f"{name}_transition", result.transition[part].reshape(slew_grid.shape))
            for k in np.nonzero(result.failed[part])[0]:
                i, j = np.unravel_index(k, slew_grid.shape)
                entry.failures.append(
                    f"{arc.pin} {'rise' if edge.input_rises else 'fall'} at {slews[i] * 1e12:.4g} ps, "
                    f"{loads[j] * 1e15:.4g} fF: {result.reason[number * size + k]}"
                )
    return slews, loads, list(tables.values())


# Writing

def _number(value):
    return f"{value:.6g}"


def _list(values):
    return '"' + ", ".join(_number(v) for v in values) + '"'


def _table(lines, indent, name, slews, loads, values, time_unit, capacitance_unit):
    pad = " " * indent
    lines.append(f"{pad}{name} ({TEMPLATE}) {{")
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

    entries is a list of (cell model, slews, loads, arc tables); every table must be
    complete. header supplies the units, thresholds and operating conditions.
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
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_list(range(1, GRID_POINTS + 1))});",
        f"    index_2 ({_list(range(1, GRID_POINTS + 1))});",
        "  }",
    ]
    for cell_model, slews, loads, tables in entries:
        _cell(lines, cell_model, slews, loads, tables, time_unit, capacitance_unit, power_unit)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _cell(lines, cell_model, slews, loads, tables, time_unit, capacitance_unit, power_unit):
    meta = cell_model.meta
    for entry in tables:
        if entry.failures:
            raise LibertyError(f"{cell_model.cell}: arc {entry.pin} has failed points: {entry.failures[0]}")
        for name in ("rise_delay", "rise_transition", "fall_delay", "fall_transition"):
            values = getattr(entry, name)
            if values is None or not np.all(np.isfinite(values)):
                raise LibertyError(f"{cell_model.cell}: arc {entry.pin} has no complete {name} table")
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
    slew_max = slews[-1] / time_unit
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
    lines.append(f"      max_capacitance : {_number(loads[-1] / capacitance_unit)};")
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
        _table(lines, 8, "cell_rise", slews, loads, entry.rise_delay, time_unit, capacitance_unit)
        _table(lines, 8, "rise_transition", slews, loads, entry.rise_transition, time_unit, capacitance_unit)
        _table(lines, 8, "cell_fall", slews, loads, entry.fall_delay, time_unit, capacitance_unit)
        _table(lines, 8, "fall_transition", slews, loads, entry.fall_transition, time_unit, capacitance_unit)
        lines.append("      }")
    lines.append("    }")
    lines.append("  }")
