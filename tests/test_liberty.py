"""Liberty writer tests"""

import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from onpole import cli, kit, liberty
from onpole.csm.model import Arc, CellModel

TT = "tt_025C_1v80"
CELL = "testcell"
FUNCTION = "!((A1|A2)&B1)"
INPUTS = ("A1", "A2", "B1")

# Arcs of the made-up cell: B1 in two side states, A1 and A2 in one each
ARCS = [
    ("B1", {"A1": 0, "A2": 1}),
    ("B1", {"A1": 1, "A2": 0}),
    ("A1", {"A2": 0, "B1": 1}),
    ("A2", {"A1": 0, "B1": 1}),
]
WHEN = {0: ("!A1&A2", "A1 == 1'b0 && A2 == 1'b1"), 1: ("A1&!A2", "A1 == 1'b1 && A2 == 1'b0")}

PIN_CAPACITANCE = {"A1": (2.31e-15, 2.17e-15), "A2": (2.42e-15, 2.26e-15), "B1": (1.73e-15, 1.88e-15)}
LEAKAGE = [({"A1": 0, "A2": 0, "B1": 0}, 1.234e-12), ({"A1": 1, "A2": 1, "B1": 1}, 4.567e-12)]
AREA = 5.0048

TABLE_NAMES = {"cell_rise": "rise_delay", "rise_transition": "rise_transition",
               "cell_fall": "fall_delay", "fall_transition": "fall_transition"}

# Written numbers carry 6 significant digits
SIGNIFICANT = 5.0001e-6

# Float rounding allowance for comparing axes with the kit's printed indexes
ROUNDING = 1e-9


def made_up_axes():
    return np.geomspace(10e-12, 1.5e-9, 12), np.geomspace(0.5e-15, 0.19e-12, 12)


def made_up_table(slews, loads, arc, kind):
    """Increasing in slew and load, and different for each arc and table kind."""
    s, c = slews[:, None], loads[None, :]
    return 7.3e-12 * (1 + arc) + 3.1e-12 * kind + 0.4137 * s + 4.2191e3 * c + 1.75e11 * s * c


def made_up_arc(pin, state):
    axis = np.linspace(-0.5, 2.3, 4)
    vi, vo = np.meshgrid(axis, axis, indexing="ij")
    constant = np.full((4, 4), 1e-15)
    tables = {"current": 1e-4 * (vo - 1.8 + vi), "c11": constant, "c12": -0.2 * constant,
              "c21": -0.2 * constant, "c22": 2 * constant}
    return Arc(pin, state, "negative_unate", axis, axis, tables)


def made_up_model():
    meta = {
        "vdd": 1.8,
        "area": AREA,
        "inputs": list(INPUTS),
        "output": "Y",
        "function": FUNCTION,
        "pins": {pin: {"rise_capacitance": rise, "fall_capacitance": fall}
                 for pin, (rise, fall) in PIN_CAPACITANCE.items()},
        "leakage": [{"state": state, "watt": watt} for state, watt in LEAKAGE],
    }
    return CellModel(CELL, TT, meta, [made_up_arc(pin, state) for pin, state in ARCS])


def arc_axes(slews, loads, number):
    """Axes of arc number: the second arc gains a slew point and the third a load point, as refinement adds them."""
    if number == 1:
        slews = np.sort(np.append(slews, 0.5 * (slews[-2] + slews[-1])))
    if number == 2:
        loads = np.sort(np.append(loads, 0.5 * (loads[0] + loads[1])))
    return slews, loads


def made_up_tables(slews, loads):
    tables = []
    for number, (pin, state) in enumerate(ARCS):
        axes = arc_axes(slews, loads, number)
        values = [made_up_table(*axes, number, kind) for kind in range(4)]
        tables.append(liberty.ArcTables(pin, state, "negative_unate", *axes, *values))
    return tables


@pytest.fixture(scope="module")
def header():
    return kit.read_liberty_header(kit.liberty_path(TT))


@pytest.fixture(scope="module")
def written(header, tmp_path_factory):
    slews, loads = made_up_axes()
    tables = made_up_tables(slews, loads)
    path = tmp_path_factory.mktemp("lib") / "made_up.lib"
    liberty.write(path, header, TT, [(made_up_model(), tables)], "made-up cell for the writer tests")
    return path, slews, loads, tables


@pytest.fixture(scope="module")
def library(written):
    return parse_liberty(written[0].read_text())


def text(value):
    return str(value).strip('"')


# Library header

def test_units_and_thresholds(header, library):
    assert text(library.args[0]) == liberty.library_name(TT)
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        assert text(library[name]) == header.text[name]
    scale, unit = library["capacitive_load_unit"]
    assert (float(scale), text(unit)) == header.text["capacitive_load_unit"]
    assert text(library["time_unit"]) == "1ns"
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-12)

    t = header.thresholds
    expected = {
        "input_threshold_pct_rise": t.input_rise, "input_threshold_pct_fall": t.input_fall,
        "output_threshold_pct_rise": t.output_rise, "output_threshold_pct_fall": t.output_fall,
        "slew_lower_threshold_pct_rise": t.slew_lower_rise, "slew_upper_threshold_pct_rise": t.slew_upper_rise,
        "slew_lower_threshold_pct_fall": t.slew_lower_fall, "slew_upper_threshold_pct_fall": t.slew_upper_fall,
    }
    for name, share in expected.items():
        assert float(library[name]) == pytest.approx(100 * share, rel=1e-12)
    assert float(library["slew_derate_from_library"]) == pytest.approx(t.slew_derate, rel=1e-12)


def test_operating_conditions(header, library):
    assert text(library["default_operating_conditions"]) == header.operating_conditions == TT
    groups = library.get_groups("operating_conditions")
    assert [text(g.args[0]) for g in groups] == [TT]
    conditions = groups[0]
    assert float(conditions["process"]) == pytest.approx(header.process, rel=1e-12)
    assert float(conditions["voltage"]) == pytest.approx(1.8, rel=1e-12)
    assert float(conditions["temperature"]) == pytest.approx(25.0, rel=1e-12)
    for name in ("nom_process", "nom_voltage", "nom_temperature"):
        assert float(library[name]) == pytest.approx(getattr(header, name), rel=1e-12)


# Cell and pins

def test_cell_area_leakage_and_pins(library, written):
    _, slews, loads, _ = written
    cells = library.get_groups("cell")
    assert [text(c.args[0]) for c in cells] == [CELL]
    cell = cells[0]
    assert float(cell["area"]) == pytest.approx(AREA, rel=SIGNIFICANT)

    # Check leakage in nW
    assert float(cell["cell_leakage_power"]) == pytest.approx(np.mean([w for _, w in LEAKAGE]) / 1e-9, rel=SIGNIFICANT)
    leakage = {text(g["when"]): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert leakage == pytest.approx({"!A1&!A2&!B1": 1.234e-3, "A1&A2&B1": 4.567e-3}, rel=SIGNIFICANT)

    # Check input capacitances in pF
    for pin, (rise, fall) in PIN_CAPACITANCE.items():
        group = cell.get_group("pin", pin)
        assert text(group["direction"]) == "input"
        assert float(group["rise_capacitance"]) == pytest.approx(rise / 1e-12, rel=SIGNIFICANT)
        assert float(group["fall_capacitance"]) == pytest.approx(fall / 1e-12, rel=SIGNIFICANT)
        assert float(group["capacitance"]) == pytest.approx(0.5 * (rise + fall) / 1e-12, rel=SIGNIFICANT)
        assert float(group["max_transition"]) == pytest.approx(slews[-1] / 1e-9, rel=SIGNIFICANT)

    output = cell.get_group("pin", "Y")
    assert text(output["direction"]) == "output"
    assert text(output["function"]) == FUNCTION
    assert float(output["max_capacitance"]) == pytest.approx(loads[-1] / 1e-12, rel=SIGNIFICANT)


def test_timing_groups(library):
    output = library.get_group("cell", CELL).get_group("pin", "Y")
    groups = output.get_groups("timing")
    assert [text(g["related_pin"]) for g in groups] == [pin for pin, _ in ARCS]
    for number, group in enumerate(groups):
        assert text(group["timing_sense"]) == "negative_unate"
        assert text(group["timing_type"]) == "combinational"
        if number in WHEN:
            when, sdf = WHEN[number]
            assert text(group["when"]) == when
            assert text(group["sdf_cond"]) == sdf
        else:
            assert "when" not in group
            assert "sdf_cond" not in group


@pytest.mark.parametrize("table", list(TABLE_NAMES))
def test_tables_in_ns_and_pf(library, written, table):
    _, _, _, tables = written
    output = library.get_group("cell", CELL).get_group("pin", "Y")
    for group, entry in zip(output.get_groups("timing"), tables):
        found = group.get_groups(table)
        assert len(found) == 1
        np.testing.assert_allclose(found[0].get_array("index_1").ravel(), entry.slews / 1e-9, rtol=SIGNIFICANT)
        np.testing.assert_allclose(found[0].get_array("index_2").ravel(), entry.loads / 1e-12, rtol=SIGNIFICANT)
        values = found[0].get_array("values")
        assert values.shape == (len(entry.slews), len(entry.loads))
        np.testing.assert_allclose(values, getattr(entry, TABLE_NAMES[table]) / 1e-9, rtol=SIGNIFICANT)

        # Require the other tables of the arc to differ, so that a table written in the wrong place shows
        for other in TABLE_NAMES.values():
            if other != TABLE_NAMES[table]:
                assert np.all(np.abs(values / (getattr(entry, other) / 1e-9) - 1) > 100 * SIGNIFICANT)


def test_each_table_shape_has_its_template(library, written):
    _, _, _, tables = written
    templates = {text(g.args[0]): g for g in library.get_groups("lu_table_template")}
    assert sorted(templates) == ["onpole_delay_12x12", "onpole_delay_12x13", "onpole_delay_13x12"]
    for name, template in templates.items():
        assert text(template["variable_1"]) == "input_net_transition"
        assert text(template["variable_2"]) == "total_output_net_capacitance"
        slew_points, load_points = (int(n) for n in name.rsplit("_", 1)[1].split("x"))
        assert template.get_array("index_1").size == slew_points
        assert template.get_array("index_2").size == load_points
    output = library.get_group("cell", CELL).get_group("pin", "Y")
    for group, entry in zip(output.get_groups("timing"), tables):
        for table in TABLE_NAMES:
            print(f"{text(group['related_pin'])}: {table} uses {text(group.get_group(table).args[0])}")
            assert text(group.get_group(table).args[0]) == f"onpole_delay_{len(entry.slews)}x{len(entry.loads)}"


def test_cell_rise_is_the_rising_output(library, written):
    _, _, _, tables = written
    output = library.get_group("cell", CELL).get_group("pin", "Y")
    group = output.get_groups("timing")[0]
    rise = group.get_group("cell_rise").get_array("values")
    fall = group.get_group("cell_fall").get_array("values")
    np.testing.assert_allclose(rise, tables[0].rise_delay / 1e-9, rtol=SIGNIFICANT)
    np.testing.assert_allclose(fall, tables[0].fall_delay / 1e-9, rtol=SIGNIFICANT)
    assert not np.allclose(rise, fall, rtol=1e-3)


# Refused tables

def spoil(tables, case):
    entry = tables[1]
    if case == "NaN delay":
        entry.fall_delay = entry.fall_delay.copy()
        entry.fall_delay[3, 7] = np.nan
    elif case == "NaN transition":
        entry.rise_transition = entry.rise_transition.copy()
        entry.rise_transition[-1, -1] = np.nan
    elif case == "failed point":
        entry.failures.append("B1 rise at 30 ps, 5 fF: output did not reach its thresholds in 20000 steps")
    elif case == "missing table":
        entry.rise_delay = None
    elif case == "table off its axes":
        entry.fall_transition = entry.fall_transition[:-1]
    return tables


REFUSALS = {
    "NaN delay": "no complete fall_delay",
    "NaN transition": "no complete rise_transition",
    "failed point": "failed points",
    "missing table": "no complete rise_delay",
    "table off its axes": "fall_transition has shape",
}


@pytest.mark.parametrize("case", list(REFUSALS))
def test_writer_refuses_incomplete_table(header, tmp_path, case):
    slews, loads = made_up_axes()
    tables = spoil(made_up_tables(slews, loads), case)
    with pytest.raises(liberty.LibertyError, match=REFUSALS[case]) as caught:
        liberty.write(tmp_path / "refused.lib", header, TT, [(made_up_model(), tables)], "refused")
    print(caught.value)


# Table grid

def kit_indexes(cell):
    """index_1 and index_2 of the cell's first cell_rise table in the kit's Liberty, read by a regex."""
    kit_text = kit.liberty_path(TT).read_text()
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', kit_text, re.MULTILINE)
    assert start, f"{cell} is not in the kit's {TT} Liberty"
    following = re.compile(r"^\s*cell\s*\(", re.MULTILINE).search(kit_text, start.end())
    body = kit_text[start.end(): following.start() if following else len(kit_text)]
    table = re.search(
        r'cell_rise\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]*)"\s*\)', body
    )
    assert table, f"{cell}: no cell_rise table with index_1 and index_2 in the kit's Liberty"
    return [np.array([float(v) for v in table.group(k).split(",")]) for k in (1, 2)]


@pytest.mark.parametrize("cell", cli.CELLS)
def test_grid_spans_the_kit_range(header, cell):
    kit_slews, kit_loads = kit_indexes(cell)
    slews, loads = liberty.grid(header, cell)
    slews, loads = slews / header.time_unit, loads / header.capacitance_unit
    print(f"{cell}: kit {kit_slews[0]:g} to {kit_slews[-1]:g} ns, {kit_loads[0]:g} to {kit_loads[-1]:g} pF; "
          f"ours {slews[0]:g} to {slews[-1]:g} ns, {loads[0]:g} to {loads[-1]:g} pF")
    assert slews[0] == pytest.approx(kit_slews[0], rel=ROUNDING)
    assert slews[-1] == pytest.approx(kit_slews[-1], rel=ROUNDING)
    assert loads[0] == pytest.approx(kit_loads[0], rel=ROUNDING)
    assert loads[-1] >= kit_loads[-1] * (1 - ROUNDING)


def test_grid_is_geometric(header):
    slews, loads = liberty.grid(header, "sky130_fd_sc_hd__nand3_2")
    for axis in (slews, loads):
        assert len(axis) == liberty.START_POINTS
        ratios = axis[1:] / axis[:-1]
        np.testing.assert_allclose(ratios, ratios[0], rtol=1e-12)
        assert ratios[0] > 1


def test_grid_of_a_cell_the_kit_lacks_fails(header):
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__nokit_1") as caught:
        liberty.grid(header, "sky130_fd_sc_hd__nokit_1")
    print(caught.value)
    assert str(header.path) in str(caught.value)


# Left-out cells

PENDING = """\
onpole:liberty:sky130_fd_sc_hd__nand3_2/tt_025C_1v80/present   model misses: left out until its arcs pass
onpole:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present     not built yet: two-stage cell
onpole:liberty:sky130_fd_sc_hd__inv_1/ss_100C_1v60/present     not built yet: corner not characterised
onpole:liberty:ss_100C_1v60/present                            not built yet: the corner has no Liberty
onpole:liberty:sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/arcs      another key of the same cell
project:cell:sky130_fd_sc_hd__nand2_1                          not built yet: not characterised
"""


def test_left_out_reads_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    assert cli.left_out(TT, pending) == {
        "sky130_fd_sc_hd__nand3_2": "model misses: left out until its arcs pass",
        "sky130_fd_sc_hd__buf_8": "not built yet: two-stage cell",
    }
    assert cli.left_out("ss_100C_1v60", pending) == {"sky130_fd_sc_hd__inv_1": "not built yet: corner not characterised"}
    assert cli.left_out("ff_n40C_1v95", pending) == {}


def test_left_out_without_pending_file_raises(tmp_path):
    with pytest.raises(cli.PendingError, match="pending list not found"):
        cli.left_out(TT, tmp_path / "pending")


def test_left_out_refuses_a_row_without_a_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("onpole:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present\n")
    with pytest.raises(cli.PendingError, match="no reason"):
        cli.left_out("tt_025C_1v80", pending)


@pytest.mark.parametrize("failures, written", [([], True), (["A rise at 10 ps, 0.5 fF: stalls at 0.41 V"], False)],
                         ids=["completed", "failed point"])
def test_membership_follows_the_playback(failures, written):
    result = cli.membership("sky130_fd_sc_hd__inv_1", TT, failures)
    print(result)
    assert result[0] == written
    if written:
        assert result[1] is None
    else:
        assert "onpole:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present" in result[1]
        assert "stalls at 0.41 V" in result[1]


# Axis refinement

REFINE_SLEWS = np.array([10e-12, 30e-12, 70e-12, 150e-12])
REFINE_LOADS = np.array([1e-15, 3e-15, 7e-15])


def fine_axes():
    return liberty._doubled(REFINE_SLEWS), liberty._doubled(REFINE_LOADS)


def bilinear_fine():
    """Four tables bilinear in slew and load, whose corners all differ, below 40 ps so that the bound is 2 ps."""
    slews, loads = fine_axes()
    s, c = slews[:, None], loads[None, :]
    return np.array([3e-12 * (1 + kind) + 0.05 * s + 1.1e3 * c + 5.0e12 * s * c * (1 + 0.1 * kind)
                     for kind in range(4)])


def bumped(places):
    """The bilinear tables with each (table, fine slew index, fine load index) raised by its share of the 2 ps bound."""
    fine = bilinear_fine()
    for (table, i, j), share in places.items():
        fine[table, i, j] += share * liberty.BOUND_FLOOR
    assert fine.max() < liberty.BOUND_FLOOR / liberty.BOUND_SHARE
    return fine


def test_bilinear_tables_mark_nothing():
    slews, loads = liberty.marked_intervals(bilinear_fine())
    print(f"slew marks {slews}, load marks {loads}")
    assert not slews.any() and not loads.any()


MIDPOINTS = {
    "slew midpoint in the last slew interval": ((1, 5, 2), "slew", 2),
    "slew midpoint at the last load": ((2, 3, 4), "slew", 1),
    "load midpoint in the last load interval": ((3, 6, 3), "load", 1),
    "load midpoint at the first slew": ((0, 0, 1), "load", 0),
}


@pytest.mark.parametrize("name", list(MIDPOINTS))
@pytest.mark.parametrize("share, marked", [(liberty.REFINE_SHARE * 1.001, True), (liberty.REFINE_SHARE * 0.999, False)],
                         ids=["just past", "just within"])
def test_midpoint_marks_its_interval(name, share, marked):
    place, axis, interval = MIDPOINTS[name]
    slews, loads = liberty.marked_intervals(bumped({place: share}))
    print(f"{name} raised by {share:.4f} of the bound: slew marks {slews}, load marks {loads}")
    expected = {"slew": np.zeros(len(REFINE_SLEWS) - 1, bool), "load": np.zeros(len(REFINE_LOADS) - 1, bool)}
    expected[axis][interval] = marked
    np.testing.assert_array_equal(slews, expected["slew"])
    np.testing.assert_array_equal(loads, expected["load"])


# A centre of the last cell past the share, with edge midpoints within it that depart by unequal amounts
CENTRES = {
    "slew edges depart more": ({(0, 5, 3): 0.6, (0, 5, 2): 0.3, (0, 4, 3): 0.2}, (True, False)),
    "load edges depart more": ({(0, 5, 3): 0.6, (0, 5, 2): 0.2, (0, 4, 3): 0.3}, (False, True)),
}


@pytest.mark.parametrize("name", list(CENTRES))
def test_centre_marks_the_interval_whose_edges_depart_more(name):
    places, (slew_marked, load_marked) = CENTRES[name]
    slews, loads = liberty.marked_intervals(bumped(places))
    print(f"{name}: slew marks {slews}, load marks {loads}")
    assert slews.tolist() == [False, False, slew_marked]
    assert loads.tolist() == [False, load_marked]


def test_marked_intervals_refuse_garbled_values():
    fine = bilinear_fine()
    fine[2, 3, 3] = np.nan
    with pytest.raises(ValueError, match="not all finite"):
        liberty.marked_intervals(fine)
    with pytest.raises(ValueError, match="not 4 tables on axes with midpoints"):
        liberty.marked_intervals(bilinear_fine()[:, :-1, :])
    with pytest.raises(ValueError, match="not 4 tables on axes with midpoints"):
        liberty.marked_intervals(bilinear_fine()[:3])


def test_unseen_points_lie_inside_every_cell_off_the_refinement_points():
    slews, loads = liberty.unseen_points(REFINE_SLEWS, REFINE_LOADS)
    fine_slews, fine_loads = fine_axes()
    assert len(slews) == (len(REFINE_SLEWS) - 1) * (len(REFINE_LOADS) - 1)
    for slew, load in zip(slews, loads):
        i = np.searchsorted(REFINE_SLEWS, slew) - 1
        j = np.searchsorted(REFINE_LOADS, load) - 1
        x = (slew - REFINE_SLEWS[i]) / (REFINE_SLEWS[i + 1] - REFINE_SLEWS[i])
        y = (load - REFINE_LOADS[j]) / (REFINE_LOADS[j + 1] - REFINE_LOADS[j])
        assert (x, y) == pytest.approx(liberty.UNSEEN_POINT, abs=1e-12)
        assert np.min(np.abs(fine_slews - slew)) > 1e-12 * slew and np.min(np.abs(fine_loads - load)) > 1e-12 * load


def between_entry():
    """An arc whose four tables are bilinear with corners that all differ, on the refinement axes."""
    fine = bilinear_fine()
    return liberty.ArcTables("A", {}, "negative_unate", REFINE_SLEWS, REFINE_LOADS,
                             *(fine[row, ::2, ::2] for row in range(4)))


def exact_values(slews, loads):
    """The bilinear tables' own values at the given points, by their formula."""
    return np.array([3e-12 * (1 + kind) + 0.05 * slews + 1.1e3 * loads + 5.0e12 * slews * loads * (1 + 0.1 * kind)
                     for kind in range(4)])


def test_bilinear_lookup_in_the_last_cell_equals_the_formula():
    entry = between_entry()
    slews, loads = liberty.unseen_points(REFINE_SLEWS, REFINE_LOADS)
    worst = liberty.worst_departure(entry, exact_values(slews, loads), slews, loads)
    print(f"worst departure of bilinear tables: {worst.text()}")
    assert worst.share < 1e-9


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_departure_picks_the_larger(order):
    entry = between_entry()
    slews, loads = liberty.unseen_points(REFINE_SLEWS, REFINE_LOADS)
    played = exact_values(slews, loads)
    first = 0 if order == "larger first" else 1
    played[1, first] -= 0.3 * liberty.BOUND_FLOOR
    played[3, -1] += (0.2 if order == "larger first" else 0.4) * liberty.BOUND_FLOOR
    worst = liberty.worst_departure(entry, played, slews, loads)
    print(f"{order}: {worst.text()}")
    if order == "larger first":
        assert (worst.table, worst.slew, worst.load) == ("rise_transition", slews[first], loads[first])
        assert worst.share == pytest.approx(0.3, rel=1e-6)
    else:
        assert (worst.table, worst.slew, worst.load) == ("fall_transition", slews[-1], loads[-1])
        assert worst.share == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_between_picks_the_larger_arc(order):
    shares = [0.31, 0.27] if order == "larger first" else [0.27, 0.31]
    tables = []
    for pin, share in zip(("A1", "A2"), shares):
        entry = between_entry()
        entry.pin = pin
        entry.between = liberty.Departure("fall_delay", 1e-10, 1e-15, 20e-12, 20e-12 + share * 2e-12, share)
        tables.append(entry)
    worst = liberty.worst_between(tables)
    print(f"{order}: {worst.text()}")
    assert worst.share == 0.31
    assert worst is tables[0 if order == "larger first" else 1].between


@pytest.mark.parametrize("share, fails", [(liberty.UNSEEN_SHARE * 1.001, True), (liberty.UNSEEN_SHARE * 0.999, False)],
                         ids=["just past", "just within"])
def test_between_points_judged_against_the_unseen_share(share, fails):
    entry = between_entry()
    slews, loads = liberty.unseen_points(REFINE_SLEWS, REFINE_LOADS)
    played = exact_values(slews, loads)
    played[2, -1] -= share * liberty.BOUND_FLOOR
    liberty.judge_between(entry, played, slews, loads)
    print(f"raised by {share:.4f} of the bound: {entry.failures or 'no failure'}")
    assert entry.between.table == "fall_delay"
    assert bool(entry.failures) == fails
    if fails:
        assert "cell_fall" in entry.failures[0] and "over 50 %" in entry.failures[0]


def test_worst_departure_refuses_garbled_values():
    entry = between_entry()
    slews, loads = liberty.unseen_points(REFINE_SLEWS, REFINE_LOADS)
    played = exact_values(slews, loads)
    played[0, 2] = np.nan
    with pytest.raises(ValueError, match="not all finite"):
        liberty.worst_departure(entry, played, slews, loads)
    with pytest.raises(ValueError, match="played values of shape"):
        liberty.worst_departure(entry, played[:, :-1], slews, loads)
    with pytest.raises(ValueError, match="played values of shape"):
        liberty.worst_departure(entry, np.empty((4, 0)), [], [])


# Refinement of a made-up cell's playback

def coarse_axes():
    """Three points an axis over the made-up range, too coarse for linear interpolation."""
    return np.geomspace(10e-12, 1.5e-9, 3), np.geomspace(0.5e-15, 0.19e-12, 3)


@pytest.fixture(scope="module")
def refined(header):
    cell_model = made_up_model()
    cell_model.arcs = cell_model.arcs[:1]
    tables, waveforms = liberty.play_cell(cell_model, header.thresholds, *coarse_axes())
    return cell_model, tables[0], waveforms


def test_refinement_grows_coarse_axes_until_midpoints_hold(header, refined):
    cell_model, entry, waveforms = refined
    print(f"refined from 3 x 3 to {len(entry.slews)} x {len(entry.loads)} with {waveforms} waveforms; "
          f"between points {entry.between.text()}")
    assert not entry.failures
    assert len(entry.slews) > 3 and len(entry.loads) > 3
    assert entry.between.share <= liberty.UNSEEN_SHARE

    # Play the final axes with their midpoints afresh: the tables hold the played grid, and no interval is marked
    fine_slews, fine_loads = np.meshgrid(liberty._doubled(entry.slews), liberty._doubled(entry.loads), indexing="ij")
    key = liberty.arc_key(cell_model.arcs[0])
    values, failures = liberty.play_points(cell_model, header.thresholds,
                                           {key: (fine_slews.ravel(), fine_loads.ravel())})
    assert not failures[key]
    fine = values[key].reshape(4, *fine_slews.shape)
    for row, name in enumerate(liberty.TABLES):
        np.testing.assert_allclose(getattr(entry, name), fine[row, ::2, ::2], rtol=1e-9)
    slews, loads = liberty.marked_intervals(fine)
    assert not slews.any() and not loads.any()


@pytest.mark.parametrize("spare, fails", [(-1, True), (0, False)], ids=["one point short", "at the limit"])
def test_refinement_past_the_point_limit_fails(header, refined, spare, fails):
    cell_model, entry, _ = refined
    limit = max(len(entry.slews), len(entry.loads)) + spare
    tables, _ = liberty.play_cell(cell_model, header.thresholds, *coarse_axes(), limit=limit)
    print(f"limit {limit}: {tables[0].failures or 'no failure'}")
    if fails:
        assert tables[0].failures == [f"B1 with A1=0 A2=1: between points: the axes need more than {limit} points to hold "
                                      f"{100 * liberty.REFINE_SHARE:g} % of the bound at every interval's midpoint"]
    else:
        assert not tables[0].failures
        np.testing.assert_array_equal(tables[0].slews, entry.slews)
        np.testing.assert_array_equal(tables[0].loads, entry.loads)
