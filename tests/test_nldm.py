"""NLDM table lookup tests"""

import re

import numpy as np
import pytest

from onpole import kit
from onpole.nldm import NldmError, Table, arc_tables

TT = "tt_025C_1v80"
INVERTER = "sky130_fd_sc_hd__inv_1"

# Bilinear table on unequal intervals
SLEWS = np.array([10e-12, 35e-12, 90e-12, 240e-12])
LOADS = np.array([1e-15, 4e-15, 9e-15, 25e-15])
A, B, C, D = 4e-12, 0.6, 1.5e3, 2.5e13


def bilinear(slew, load):
    return A + B * slew + C * load + D * slew * load


def bilinear_table():
    return Table(SLEWS, LOADS, bilinear(SLEWS[:, None], LOADS[None, :]))


def corners(table, slew, load):
    """The four values that a lookup at slew and load uses."""
    i = min(max(np.searchsorted(table.slews, slew, side="right") - 1, 0), table.slews.size - 2)
    j = min(max(np.searchsorted(table.loads, load, side="right") - 1, 0), table.loads.size - 2)
    return table.values[i:i + 2, j:j + 2].ravel()


# Lookup on the bilinear table

POINTS = {
    "inside, off the grid in both axes": (22e-12, 6.5e-15),
    "last interval of both axes": (170e-12, 17e-15),
    "last slew interval": (200e-12, 2e-15),
    "last load interval": (50e-12, 21e-15),
    "on a grid point": (35e-12, 9e-15),
    "just past the ends of both axes": (240.5e-12, 25.1e-15),
    "just before the starts of both axes": (9.9e-12, 0.99e-15),
    "below both axes": (4e-12, 0.3e-15),
    "above both axes": (400e-12, 40e-15),
    "below the slews, above the loads": (2e-12, 33e-15),
    "above the slews, below the loads": (300e-12, 0.5e-15),
}


@pytest.mark.parametrize("slew, load", POINTS.values(), ids=POINTS.keys())
def test_lookup_is_exact_on_a_bilinear_table(slew, load):
    table = bilinear_table()
    used = corners(table, slew, load)
    looked_up = table.lookup(slew, load)
    print(f"{slew * 1e12:g} ps, {load * 1e15:g} fF: corners {', '.join(f'{v * 1e12:.4f}' for v in used)} ps, "
          f"lookup {looked_up * 1e12:.6f} ps, a + b s + c l + d s l = {bilinear(slew, load) * 1e12:.6f} ps")
    assert np.unique(used).size == 4
    assert looked_up == pytest.approx(bilinear(slew, load), rel=1e-12)


def test_lookup_on_a_grid_point_is_the_table_value():
    table = bilinear_table()
    for i, j in ((0, 0), (1, 2), (3, 3), (3, 0)):
        looked_up = table.lookup(SLEWS[i], LOADS[j])
        print(f"grid point ({i}, {j}): lookup {looked_up * 1e12:.6f} ps, table {table.values[i, j] * 1e12:.6f} ps")
        assert looked_up == pytest.approx(table.values[i, j], rel=1e-12)


# Lookup by hand on a table that is not bilinear

HAND_SLEWS = np.array([10e-12, 30e-12, 90e-12])
HAND_LOADS = np.array([1e-15, 2e-15, 6e-15])
HAND_VALUES = np.array([
    [10.0, 14.0, 30.0],
    [18.0, 25.0, 47.0],
    [40.0, 55.0, 95.0],
]) * 1e-12

# With x and y the fractions along the interval used: (1-x)(1-y) v00 + x(1-y) v10 + (1-x)y v01 + xy v11
HAND = {
    # x = 1/3 on 30 to 90 ps, y = 1/2 on 2 to 6 fF: (2*25 + 55 + 2*47 + 95) / 6 = 49 ps
    "last interval of both axes": (50e-12, 4e-15, 49.0e-12),
    # x = 1/2 on 10 to 30 ps, y = 1/4 on 2 to 6 fF: 0.375 * (14 + 25) + 0.125 * (30 + 47) = 24.25 ps
    "first slew interval, last load interval": (20e-12, 3e-15, 24.25e-12),
    # x = 2 on 30 to 90 ps, y = 3/2 on 2 to 6 fF: 0.5 * 25 - 55 - 1.5 * 47 + 3 * 95 = 172 ps
    "above both axes": (150e-12, 8e-15, 172.0e-12),
    # x = -0.3 on 10 to 30 ps, y = -0.4 on 1 to 2 fF: 1.82 * 10 - 0.42 * 18 - 0.52 * 14 + 0.12 * 25 = 6.36 ps
    "below both axes": (4e-12, 0.6e-15, 6.36e-12),
}


@pytest.mark.parametrize("slew, load, hand", HAND.values(), ids=HAND.keys())
def test_lookup_matches_the_hand_calculation(slew, load, hand):
    table = Table(HAND_SLEWS, HAND_LOADS, HAND_VALUES)
    used = corners(table, slew, load)
    looked_up = table.lookup(slew, load)
    print(f"{slew * 1e12:g} ps, {load * 1e15:g} fF: corners {', '.join(f'{v * 1e12:g}' for v in used)} ps, "
          f"lookup {looked_up * 1e12:.6f} ps, by hand {hand * 1e12:g} ps")
    assert np.unique(used).size == 4
    assert looked_up == pytest.approx(hand, rel=1e-12)


TABLE_FAULTS = {
    "one slew": (np.array([10e-12]), LOADS, np.ones((1, 4)), "fewer than 2 points"),
    "slews that do not increase": (np.array([10e-12, 90e-12, 35e-12, 240e-12]), LOADS, np.ones((4, 4)),
                                   "does not increase"),
    "a repeated load": (SLEWS, np.array([1e-15, 4e-15, 4e-15, 25e-15]), np.ones((4, 4)), "does not increase"),
    "values of the transposed shape": (SLEWS[:3], LOADS, np.ones((4, 3)), "shape"),
    "a value that is not finite": (SLEWS, LOADS, np.where(np.eye(4) > 0, np.nan, 1.0), "not all finite"),
}


@pytest.mark.parametrize("slews, loads, values, message", TABLE_FAULTS.values(), ids=TABLE_FAULTS.keys())
def test_garbled_table_fails(slews, loads, values, message):
    with pytest.raises(NldmError, match=message) as caught:
        Table(slews, loads, values)
    print(caught.value)


def test_lookup_at_a_point_that_is_not_finite_fails():
    table = bilinear_table()
    for slew, load in ((np.nan, 5e-15), (50e-12, np.inf)):
        with pytest.raises(NldmError, match="not finite") as caught:
            table.lookup(slew, load)
        print(caught.value)


# Constructed Liberty

SLEW_INDEX = np.array([0.01, 0.05, 0.2])
LOAD_INDEX = np.array([0.001, 0.004, 0.015, 0.05])
SLEW_TEMPLATE = "delay_3x4"
LOAD_TEMPLATE = "load_first_4x3"


def header_text(time_unit="1ns", capacitance="pf"):
    return f"""library (small) {{
  delay_model : table_lookup;
  time_unit : "{time_unit}";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, {capacitance});
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : {TT};
  operating_conditions ({TT}) {{
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }}
  lu_table_template ({SLEW_TEMPLATE}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4");
  }}
  lu_table_template ({LOAD_TEMPLATE}) {{
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3");
  }}
  lu_table_template (constraint_3x4) {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4");
  }}
"""


def arc_values(first):
    """The four tables of an arc in ns, [slew, load]; cell_rise is twice cell_fall."""
    fall = first + 0.001 * np.arange(12.0).reshape(3, 4) + 0.0003 * np.arange(3.0)[:, None] ** 2
    rise = 2.0 * fall
    return {"cell_rise": rise, "rise_transition": rise + 0.1, "cell_fall": fall, "fall_transition": fall + 0.3}


def numbers(values):
    return ", ".join(f"{v:.9g}" for v in values)


def table_text(name, template, index_1, index_2, rows):
    lines = [f"        {name} ({template}) {{", f'          index_1 ("{index_1}");', f'          index_2 ("{index_2}");']
    lines.append("          values (" + ", \\\n            ".join(f'"{row}"' for row in rows) + ");")
    lines.append("        }")
    return "\n".join(lines)


def arc_table_text(name, values, template=SLEW_TEMPLATE):
    if template == LOAD_TEMPLATE:
        return table_text(name, template, numbers(LOAD_INDEX), numbers(SLEW_INDEX), [numbers(r) for r in values.T])
    return table_text(name, template, numbers(SLEW_INDEX), numbers(LOAD_INDEX), [numbers(r) for r in values])


def timing_text(pin, first, when=None, template=SLEW_TEMPLATE, replace=None):
    lines = ["      timing () {", f'        related_pin : "{pin}";']
    if when is not None:
        lines.append(f'        when : "{when}";')
    for name, values in arc_values(first).items():
        if replace and name in replace:
            if replace[name] is not None:
                lines.append(replace[name])
        else:
            lines.append(arc_table_text(name, values, template))
    lines.append("      }")
    return "\n".join(lines)


def cell_text(name, timings, inputs=("A", "B", "C"), output="Y"):
    lines = [f"  cell ({name}) {{"]
    for pin in inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      capacitance : 0.002;", "    }"]
    if output:
        lines += [f"    pin ({output}) {{", "      direction : output;"] + list(timings) + ["    }"]
    lines.append("  }")
    return "\n".join(lines)


STATE_GROUPS = [("B&!C", 0.05), ("(!B&C)", 0.07)]


def small_liberty(path, time_unit="1ns", capacitance="pf", state_order=(0, 1), extra=()):
    cells = [
        cell_text("two_pins", [timing_text("A", 0.01), timing_text("B", 0.03)]),
        cell_text("two_states", [timing_text("A", STATE_GROUPS[k][1], when=STATE_GROUPS[k][0]) for k in state_order]),
        cell_text("load_first", [timing_text("A", 0.09, template=LOAD_TEMPLATE)]),
        *extra,
    ]
    path.write_text(header_text(time_unit, capacitance) + "\n".join(cells) + "\n}\n")
    return path


def check_arc(path, cell, pin, first, time_unit, capacitance_unit, when=None):
    expected = arc_values(first)
    for output_rises, edge in ((True, "rise"), (False, "fall")):
        delay, transition = arc_tables(path, cell, pin, output_rises, when)
        for table, name in ((delay, f"cell_{edge}"), (transition, f"{edge}_transition")):
            print(f"{cell} {pin} {when or ''} {name}: slews {table.slews} s, loads {table.loads} F, "
                  f"first row {table.values[0]} s")
            np.testing.assert_allclose(table.slews, SLEW_INDEX * time_unit, rtol=1e-12)
            np.testing.assert_allclose(table.loads, LOAD_INDEX * capacitance_unit, rtol=1e-12)
            np.testing.assert_allclose(table.values, expected[name] * time_unit, rtol=1e-12)
    rise, _ = arc_tables(path, cell, pin, True, when)
    fall, _ = arc_tables(path, cell, pin, False, when)
    np.testing.assert_allclose(rise.values / fall.values, 2.0, rtol=1e-12)


UNITS = {"ns and pF": ("1ns", "pf", 1e-9, 1e-12), "ps and fF": ("1ps", "ff", 1e-12, 1e-15)}


@pytest.mark.parametrize("time_text, capacitance_text, time_unit, capacitance_unit", UNITS.values(), ids=UNITS.keys())
def test_constructed_liberty_gives_each_related_pin_its_tables(tmp_path, time_text, capacitance_text, time_unit,
                                                               capacitance_unit):
    path = small_liberty(tmp_path / "small.lib", time_text, capacitance_text)
    check_arc(path, "two_pins", "A", 0.01, time_unit, capacitance_unit)
    check_arc(path, "two_pins", "B", 0.03, time_unit, capacitance_unit)


def test_constructed_liberty_applies_the_units(tmp_path):
    path = small_liberty(tmp_path / "small.lib")
    delay, _ = arc_tables(path, "two_pins", "A", False)
    print(f"cell_fall of A at 0.01 ns and 0.001 pF: written 0.01 ns, read {delay.values[0, 0]:.6g} s at "
          f"{delay.slews[0]:.6g} s and {delay.loads[0]:.6g} F")
    assert delay.values[0, 0] == pytest.approx(1e-11, rel=1e-12)
    assert delay.slews[0] == pytest.approx(1e-11, rel=1e-12)
    assert delay.loads[0] == pytest.approx(1e-15, rel=1e-12)


def test_template_with_the_load_first_is_swapped(tmp_path):
    path = small_liberty(tmp_path / "small.lib")
    check_arc(path, "load_first", "A", 0.09, 1e-9, 1e-12)


@pytest.mark.parametrize("state_order", [(0, 1), (1, 0)], ids=["B&!C first", "!B&C first"])
def test_when_picks_the_group_of_the_state(tmp_path, state_order):
    path = small_liberty(tmp_path / "small.lib", state_order=state_order)
    print(f"groups in the file: {', '.join(STATE_GROUPS[k][0] for k in state_order)}")
    check_arc(path, "two_states", "A", 0.05, 1e-9, 1e-12, when={"B": 1, "C": 0})
    check_arc(path, "two_states", "A", 0.07, 1e-9, 1e-12, when={"C": 1, "B": 0})


def test_single_group_without_when_serves_any_state(tmp_path):
    path = small_liberty(tmp_path / "small.lib")
    for when in (None, {"B": 1, "C": 1}, {"B": 0, "C": 0}):
        check_arc(path, "two_pins", "A", 0.01, 1e-9, 1e-12, when=when)


# Kit Liberty

def printed_table(text, cell, name):
    """Index and value strings of a table of a cell in the kit Liberty, read with a regex."""
    start = text.index(f'cell ("{cell}")')
    end = text.index("\n    cell (", start)
    match = re.search(
        rf'{name} \("del_1_7_7"\) \{{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\((.*?)\);',
        text[start:end], re.DOTALL,
    )
    assert match is not None, f"{cell}: no {name} table of template del_1_7_7"
    rows = [row.split(",") for row in re.findall(r'"([^"]+)"', match.group(3))]
    return match.group(1).split(","), match.group(2).split(","), rows


def test_kit_inverter_tables_match_the_printed_numbers():
    path = kit.liberty_path(TT)
    text = path.read_text()
    i, j = 3, 4
    for output_rises, edge in ((False, "fall"), (True, "rise")):
        delay, transition = arc_tables(path, INVERTER, "A", output_rises)
        for table, name in ((delay, f"cell_{edge}"), (transition, f"{edge}_transition")):
            slews, loads, rows = printed_table(text, INVERTER, name)
            slew, load, value = float(slews[i]) * 1e-9, float(loads[j]) * 1e-12, float(rows[i][j]) * 1e-9
            looked_up = table.lookup(slew, load)
            print(f"{INVERTER} A {name} at {slews[i].strip()} ns, {loads[j].strip()} pF: printed "
                  f"{rows[i][j].strip()} ns, lookup {looked_up * 1e9:.7f} ns")
            assert looked_up == pytest.approx(value, rel=1e-12)


# Failures

def broken_liberty(path, replace):
    return small_liberty(path, extra=[cell_text("broken", [timing_text("A", 0.01, replace=replace)])])


SLEWS_TEXT = numbers(SLEW_INDEX)
LOADS_TEXT = numbers(LOAD_INDEX)
ROWS = ["0.01, 0.02, 0.03, 0.04", "0.05, 0.06, 0.07, 0.08", "0.09, 0.1, 0.11, 0.12"]

GARBLED = {
    "a value that is not a number": (
        table_text("cell_rise", SLEW_TEMPLATE, SLEWS_TEXT, LOADS_TEXT, [ROWS[0], "0.05, 0.06, 0.0x7, 0.08", ROWS[2]]),
        "row 2 is garbled"),
    "a value that is nan": (
        table_text("cell_rise", SLEW_TEMPLATE, SLEWS_TEXT, LOADS_TEXT, [ROWS[0], ROWS[1], "0.09, nan, 0.11, 0.12"]),
        "not all finite"),
    "a row of the wrong length": (
        table_text("cell_rise", SLEW_TEMPLATE, SLEWS_TEXT, LOADS_TEXT, [ROWS[0], "0.05, 0.06, 0.07", ROWS[2]]),
        "row 2 has 3 numbers, index_2 has 4"),
    "a missing row": (
        table_text("cell_rise", SLEW_TEMPLATE, SLEWS_TEXT, LOADS_TEXT, ROWS[:2]),
        "2 rows, index_1 has 3"),
    "index_1 that does not increase": (
        table_text("cell_rise", SLEW_TEMPLATE, "0.01, 0.2, 0.05", LOADS_TEXT, ROWS),
        "slew axis does not increase"),
    "index_2 with a repeated point": (
        table_text("cell_rise", SLEW_TEMPLATE, SLEWS_TEXT, "0.001, 0.004, 0.004, 0.05", ROWS),
        "load axis does not increase"),
    "one point on index_2": (
        table_text("cell_rise", SLEW_TEMPLATE, SLEWS_TEXT, "0.001", ["0.01", "0.05", "0.09"]),
        "load axis has fewer than 2 points"),
    "a constraint template": (
        table_text("cell_rise", "constraint_3x4", SLEWS_TEXT, LOADS_TEXT, ROWS),
        "variables related_pin_transition, constrained_pin_transition"),
    "a scalar table": ('        cell_rise (scalar) {\n          values ("0.01");\n        }', "variables none"),
    "an unknown template": (
        table_text("cell_rise", "nokit_3x4", SLEWS_TEXT, LOADS_TEXT, ROWS),
        "no lu_table_template 'nokit_3x4'"),
    "a missing cell_rise table": (None, "0 cell_rise tables"),
}


@pytest.mark.parametrize("replacement, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_table_in_the_file_fails(tmp_path, replacement, message):
    path = broken_liberty(tmp_path / "small.lib", {"cell_rise": replacement})
    fall, _ = arc_tables(path, "broken", "A", False)
    assert fall.values.shape == (3, 4)
    with pytest.raises(NldmError, match=re.escape(message)) as caught:
        arc_tables(path, "broken", "A", True)
    print(caught.value)
    assert "cell broken pin Y" in str(caught.value) and "cell_rise" in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NldmError, match="Liberty file not found") as caught:
        arc_tables(tmp_path / "nokit.lib", "two_pins", "A", True)
    print(caught.value)


MISSING = {
    "a missing cell": ("nocell", "A", "no cell nocell"),
    "a missing related pin": ("two_pins", "C", "no timing group with related_pin C"),
    "a cell without an output pin": ("no_output", "A", "0 output pins"),
    "a cell with two output pins": ("two_outputs", "A", "2 output pins (Z, Y), not 1"),
}


@pytest.mark.parametrize("cell, pin, message", MISSING.values(), ids=MISSING.keys())
def test_missing_cell_or_pin_fails(tmp_path, cell, pin, message):
    extra = [
        cell_text("no_output", [], output=None),
        cell_text("two_outputs", [timing_text("A", 0.01)]).replace(
            "    pin (Y) {", "    pin (Z) {\n      direction : output;\n    }\n    pin (Y) {"),
    ]
    path = small_liberty(tmp_path / "small.lib", extra=extra)
    with pytest.raises(NldmError, match=re.escape(message)) as caught:
        arc_tables(path, cell, pin, True)
    print(caught.value)


STATE_FAULTS = {
    "a state that matches no group": ("two_states", {"B": 1, "C": 1}, "no timing group of related_pin A matches"),
    "no state where groups have when": ("two_states", None, "no timing group of related_pin A matches"),
    "a state with a pin too many": ("two_states", {"B": 1, "C": 0, "D": 1}, "no timing group"),
    "two groups with one state": ("twice", {"B": 1, "C": 0}, "2 timing groups of related_pin A match"),
    "a group without when beside one with it": ("mixed", {"B": 1, "C": 0}, "2 timing groups of related_pin A match"),
    "a when expression that is not an AND": ("or", {"B": 1, "C": 0}, "is not an AND of distinct pins"),
    "a state that is not 0 or 1": ("two_states", {"B": 2, "C": 0}, "has values other than 0 and 1"),
}


@pytest.mark.parametrize("cell, when, message", STATE_FAULTS.values(), ids=STATE_FAULTS.keys())
def test_side_state_without_one_group_fails(tmp_path, cell, when, message):
    extra = [
        cell_text("twice", [timing_text("A", 0.05, when="B&!C"), timing_text("A", 0.07, when="!C&B")]),
        cell_text("mixed", [timing_text("A", 0.05), timing_text("A", 0.07, when="B&!C")]),
        cell_text("or", [timing_text("A", 0.05, when="B|C"), timing_text("A", 0.07, when="!B&!C")]),
    ]
    path = small_liberty(tmp_path / "small.lib", extra=extra)
    with pytest.raises(NldmError, match=re.escape(message)) as caught:
        arc_tables(path, cell, "A", True, when)
    print(caught.value)
    assert f"cell {cell} pin Y" in str(caught.value)
    if "match" in message:
        state = "none" if when is None else "&".join(("" if v else "!") + p for p, v in sorted(when.items()))
        assert f"side state {state}" in str(caught.value)


# Groups told apart by their sense, as the kit's xnor2_1 has them

def sensed_text(pin, first, sense):
    return timing_text(pin, first).replace("      timing () {", f"      timing () {{\n        timing_sense : {sense};", 1)


@pytest.mark.parametrize("order", [("negative_unate", "positive_unate"), ("positive_unate", "negative_unate")],
                         ids=["negative first", "positive first"])
def test_sense_picks_between_groups_without_when(tmp_path, order):
    firsts = {"negative_unate": 0.02, "positive_unate": 0.04}
    extra = [cell_text("senses", [sensed_text("A", firsts[sense], sense) for sense in order])]
    path = small_liberty(tmp_path / "small.lib", extra=extra)
    for sense, first in firsts.items():
        delay, _ = arc_tables(path, "senses", "A", False, {"B": 1}, sense=sense)
        print(f"{sense}: cell_fall first value {delay.values[0, 0]:.6g} s")
        assert delay.values[0, 0] == pytest.approx(first * 1e-9, rel=1e-12)


@pytest.mark.parametrize("sense, message", [
    (None, "2 timing groups of related_pin A match side state B"),
    ("non_unate", "0 timing groups of related_pin A match side state B and non_unate"),
], ids=["no sense given", "a sense that no group has"])
def test_groups_that_the_sense_cannot_tell_apart_fail(tmp_path, sense, message):
    extra = [cell_text("senses", [sensed_text("A", 0.02, "negative_unate"), sensed_text("A", 0.04, "positive_unate")])]
    path = small_liberty(tmp_path / "small.lib", extra=extra)
    with pytest.raises(NldmError, match=re.escape(message)) as caught:
        arc_tables(path, "senses", "A", False, {"B": 1}, sense=sense)
    print(caught.value)


def test_kit_xnor_b_tables_differ_by_sense():
    path = kit.liberty_path("tt_025C_1v80")
    negative, _ = arc_tables(path, "sky130_fd_sc_hd__xnor2_1", "B", False, {"A": 0}, sense="negative_unate")
    positive, _ = arc_tables(path, "sky130_fd_sc_hd__xnor2_1", "B", False, {"A": 1}, sense="positive_unate")
    print(f"xnor2_1 B cell_fall at the first point: negative_unate {negative.values[0, 0] * 1e12:.4g} ps, "
          f"positive_unate {positive.values[0, 0] * 1e12:.4g} ps")
    assert negative.values[0, 0] != positive.values[0, 0]
