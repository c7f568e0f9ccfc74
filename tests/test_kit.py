"""Kit access tests"""

from pathlib import Path

import numpy as np
import pytest

from onpole import kit, ngspice

TT = "tt_025C_1v80"
INVERTER = "sky130_fd_sc_hd__inv_1"

HEADER = {
    "time_unit": '"1ns"',
    "voltage_unit": '"1V"',
    "current_unit": '"1mA"',
    "leakage_power_unit": '"1nW"',
    "pulling_resistance_unit": '"1kohm"',
    "default_operating_conditions": f'"{TT}"',
    "nom_process": "1.0",
    "nom_temperature": "25.0",
    "nom_voltage": "1.8",
    "input_threshold_pct_rise": "50.0",
    "input_threshold_pct_fall": "50.0",
    "output_threshold_pct_rise": "50.0",
    "output_threshold_pct_fall": "50.0",
    "slew_lower_threshold_pct_rise": "20.0",
    "slew_lower_threshold_pct_fall": "20.0",
    "slew_upper_threshold_pct_rise": "80.0",
    "slew_upper_threshold_pct_fall": "80.0",
    "slew_derate_from_library": "1.0",
}


def liberty_text(drop=(), load='1.0, "pf"', **changes):
    attributes = {**HEADER, **changes}
    lines = ['library ("small") {']
    lines += [f"    {name} : {value};" for name, value in attributes.items() if name not in drop]
    lines += [
        f"    capacitive_load_unit({load});",
        f'    operating_conditions ("{TT}") {{',
        "        voltage : 1.8;",
        "        process : 1.0;",
        "        temperature : 25.0;",
        "    }",
        '    cell ("small_inv") {',
        "        area : 1.0;",
        "    }",
        "}",
    ]
    return "\n".join(lines) + "\n"


def write(path, text):
    path.write_text(text)
    return path


def kit_error(call, *arguments):
    with pytest.raises(kit.KitError) as caught:
        call(*arguments)
    print(caught.value)
    return str(caught.value)


# Liberty header of the kit

def test_kit_header_tt():
    header = kit.read_liberty_header(kit.liberty_path(TT))
    thresholds = header.thresholds
    assert header.time_unit == pytest.approx(1e-9, rel=1e-12)
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-12)
    assert (thresholds.input_rise, thresholds.input_fall) == (0.5, 0.5)
    assert (thresholds.output_rise, thresholds.output_fall) == (0.5, 0.5)
    assert (thresholds.slew_lower_rise, thresholds.slew_lower_fall) == (0.2, 0.2)
    assert (thresholds.slew_upper_rise, thresholds.slew_upper_fall) == (0.8, 0.8)
    assert thresholds.slew_derate == 1.0
    assert header.operating_conditions == TT
    assert header.voltage == pytest.approx(1.8)
    assert header.temperature == pytest.approx(25.0)


def test_check_corner():
    header = kit.read_liberty_header(kit.liberty_path(TT))
    kit.check_corner(header, kit.corner(TT))
    assert "ss_100C_1v60" in kit_error(kit.check_corner, header, kit.corner("ss_100C_1v60"))


# Liberty header failures

def test_small_header_reads(tmp_path):
    header = kit.read_liberty_header(write(tmp_path / "small.lib", liberty_text()))
    assert header.time_unit == pytest.approx(1e-9, rel=1e-12)
    assert header.thresholds.slew_derate == 1.0


@pytest.mark.parametrize("changes", [
    {"slew_derate_from_library": "1.0"},
    {"input_threshold_pct_rise": "99.99"},
    {"input_threshold_pct_rise": "0.01"},
    {"slew_lower_threshold_pct_rise": "79.99"},
], ids=["derate 1.0", "threshold 99.99", "threshold 0.01", "slew lower 79.99"])
def test_header_limits_pass(tmp_path, changes):
    kit.read_liberty_header(write(tmp_path / "small.lib", liberty_text(**changes)))


@pytest.mark.parametrize("attribute, options", [
    ("slew_derate_from_library", {"drop": ("slew_derate_from_library",)}),
    ("time_unit", {"drop": ("time_unit",)}),
    ("time_unit", {"time_unit": '"1parsec"'}),
    ("voltage_unit", {"voltage_unit": '"1ns"'}),
    ("capacitive_load_unit", {"load": '1.0, "parsec"'}),
    ("capacitive_load_unit", {"load": '1.0'}),
    ("capacitive_load_unit", {"load": 'one, "pf"'}),
    ("input_threshold_pct_rise", {"input_threshold_pct_rise": "100"}),
    ("output_threshold_pct_fall", {"output_threshold_pct_fall": "0"}),
    ("input_threshold_pct_fall", {"input_threshold_pct_fall": "half"}),
    ("slew_derate_from_library", {"slew_derate_from_library": "1.0001"}),
    ("slew_derate_from_library", {"slew_derate_from_library": "0"}),
    ("slew_lower_threshold_pct_rise", {"slew_lower_threshold_pct_rise": "80.0"}),
    ("slew_lower_threshold_pct_fall", {"slew_lower_threshold_pct_fall": "90.0"}),
    ("operating_conditions", {"default_operating_conditions": '"ss_100C_1v60"'}),
], ids=[
    "no derate", "no time unit", "time unit 1parsec", "voltage unit 1ns", "load unit parsec",
    "load unit one value", "load unit scale not a number", "threshold 100", "threshold 0",
    "threshold not a number", "derate 1.0001", "derate 0", "rise slew lower equals upper",
    "fall slew lower above upper", "no such operating conditions",
])
def test_header_fails(tmp_path, attribute, options):
    path = write(tmp_path / "small.lib", liberty_text(**options))
    message = kit_error(kit.read_liberty_header, path)
    assert str(path) in message and attribute in message


def test_header_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    assert str(path) in kit_error(kit.read_liberty_header, path)


def test_header_does_not_parse(tmp_path):
    text = liberty_text().replace('voltage_unit : "1V";', 'voltage_unit "1V";')
    path = write(tmp_path / "small.lib", text)
    message = kit_error(kit.read_liberty_header, path)
    assert str(path) in message and "does not parse" in message


def test_header_without_cell(tmp_path):
    text = liberty_text().split('    cell ("small_inv")')[0] + "}\n"
    path = write(tmp_path / "small.lib", text)
    assert str(path) in kit_error(kit.read_liberty_header, path)


# Table range of a kit cell

def timing(pin, rise_slews, rise_loads, fall_slews, fall_loads):
    lines = ["            timing () {", f'                related_pin : "{pin}";']
    for name, slews, loads in (("cell_rise", rise_slews, rise_loads), ("cell_fall", fall_slews, fall_loads)):
        lines += [
            f'                {name} ("del_1_3_3") {{',
            f'                    index_1 ("{slews}");',
            f'                    index_2 ("{loads}");',
            '                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");',
            "                }",
        ]
    return lines + ["            }"]


def range_text(limit="0.3", arcs=None, comment="", **changes):
    """A small Liberty file whose cell small_nand has two arcs with different indexes."""
    arcs = arcs or [
        ("A", "0.01, 0.1, 1.2", "0.0005, 0.01, 0.2", "0.02, 0.1, 0.9", "0.0007, 0.01, 0.15"),
        ("B", "0.03, 0.2, 1.5", "0.0009, 0.02, 0.25", "0.015, 0.1, 1.1", "0.0006, 0.01, 0.22"),
    ]
    body = ['    cell ("small_nand") {', "        area : 2.0;", f"        {comment}"]
    body += ['        pin ("A") {', "            direction : input;", "        }"]
    body += ['        pin ("B") {', "            direction : input;", "        }"]
    body += ['        pin ("Y") {', "            direction : output;"]
    if limit is not None:
        body.append(f"            max_capacitance : {limit};")
    for arc in arcs:
        body += timing(*arc)
    body += ["        }", "    }"]
    text = liberty_text(**changes)
    return text[: text.rindex("}")] + "\n".join(body) + "\n}\n"


def small_range(tmp_path, text):
    header = kit.read_liberty_header(write(tmp_path / "small.lib", text))
    return kit.table_range(header, "small_nand")


def test_table_range_spans_every_delay_table(tmp_path):
    span = small_range(tmp_path, range_text(comment="/* a brace } in a comment */"))
    print(span)
    assert span.slew_min == pytest.approx(0.01e-9, rel=1e-12)
    assert span.slew_max == pytest.approx(1.5e-9, rel=1e-12)
    assert span.load_min == pytest.approx(0.0005e-12, rel=1e-12)
    assert span.load_max == pytest.approx(0.3e-12, rel=1e-12)


def test_table_range_in_either_order_of_arcs(tmp_path):
    arcs = [
        ("B", "0.01, 0.2, 1.5", "0.0005, 0.02, 0.25", "0.015, 0.1, 1.1", "0.0006, 0.01, 0.22"),
        ("A", "0.03, 0.1, 1.2", "0.0009, 0.01, 0.2", "0.02, 0.1, 0.9", "0.0007, 0.01, 0.15"),
    ]
    for order in (arcs, arcs[::-1]):
        span = small_range(tmp_path, range_text(arcs=order, limit="0.1"))
        print(span)
        assert (span.slew_min, span.slew_max) == pytest.approx((0.01e-9, 1.5e-9), rel=1e-12)
        assert (span.load_min, span.load_max) == pytest.approx((0.0005e-12, 0.25e-12), rel=1e-12)


def test_table_range_follows_the_header_units(tmp_path):
    text = range_text(time_unit='"1ps"', load='1.0, "ff"')
    span = small_range(tmp_path, text)
    assert span.slew_max == pytest.approx(1.5e-12, rel=1e-12)
    assert span.load_max == pytest.approx(0.3e-15, rel=1e-12)


@pytest.mark.parametrize("text, words", [
    (range_text(limit=None), "max_capacitance"),
    (range_text(limit="large"), "max_capacitance"),
    (range_text().replace('index_1 ("0.03, 0.2, 1.5");', 'index_1 ("0.03, fast, 1.5");'), "index_1"),
    (range_text().replace('index_2 ("0.0009, 0.02, 0.25");', ""), "index_2"),
    (range_text().replace("cell_rise", "rise_power").replace("cell_fall", "fall_power"), "no cell_rise or cell_fall"),
    (range_text()[:-20], "closing brace"),
    (range_text().replace("direction : output;", "direction output;"), "does not parse"),
], ids=["no max_capacitance", "max_capacitance not a number", "index_1 garbled", "index_2 missing",
        "no delay table", "truncated", "garbled attribute"])
def test_table_range_fails(tmp_path, text, words):
    path = write(tmp_path / "small.lib", text)
    header = kit.read_liberty_header(path)
    message = kit_error(kit.table_range, header, "small_nand")
    assert str(path) in message and words in message


def test_table_range_of_a_missing_cell(tmp_path):
    path = write(tmp_path / "small.lib", range_text())
    header = kit.read_liberty_header(path)
    message = kit_error(kit.table_range, header, "small_xor")
    assert str(path) in message and "small_xor" in message


# Corner names

@pytest.mark.parametrize("name, process, temperature, voltage", [
    ("tt_025C_1v80", "tt", 25.0, 1.80),
    ("ss_100C_1v60", "ss", 100.0, 1.60),
    ("ff_n40C_1v95", "ff", -40.0, 1.95),
])
def test_corner(name, process, temperature, voltage):
    corner = kit.corner(name)
    assert (corner.name, corner.process) == (name, process)
    assert corner.temperature == temperature
    assert corner.voltage == pytest.approx(voltage, abs=1e-12)


@pytest.mark.parametrize("name", ["nokit_025C_1v80", "tt_25C_1v8", "tt_025C_1v8", "tt_025_1v80", ""])
def test_corner_fails(name):
    assert repr(name) in kit_error(kit.corner, name)


def test_corner_of_a_process_the_kit_lacks():
    message = kit_error(kit.corner, "nokit_025C_1v80")
    assert "has the form of a corner name" in message and "no process 'nokit'" in message
    assert "tt" in message


# Model include list

def test_model_lines_tt():
    lines = kit.model_lines("tt")
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include ")]
    assert includes
    assert all(line.startswith((".include ", ".param ")) for line in lines)
    for include in includes:
        assert include.startswith("/") and Path(include).is_file(), include


SMALL_LIBRARY = """* small model library
.lib tt
.param corner_factor=1
* models
.include models/tt.spice
.endl

.lib ss
.include models/ss.spice
.endl
"""


@pytest.fixture
def small_library(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "tt.spice").write_text("* tt models\n")
    (tmp_path / "models" / "ss.spice").write_text("* ss models\n")
    return write(tmp_path / "small.lib.spice", SMALL_LIBRARY)


def test_model_lines_small(small_library):
    models = (small_library.parent / "models" / "tt.spice").resolve()
    assert kit.model_lines("tt", small_library) == [".param corner_factor=1", f".include {models}"]


@pytest.mark.parametrize("process, old, new, words", [
    ("ff", "", "", "no .lib section ff"),
    ("ss", ".include models/ss.spice\n.endl\n", ".include models/ss.spice\n", "no .endl"),
    ("tt", "* models\n", ".option scale=1e-6\n", "unexpected line"),
    ("tt", "models/tt.spice", "models/typical.spice", "not found"),
], ids=["missing section", "no endl", "unknown line", "missing include"])
def test_model_lines_fail(small_library, process, old, new, words):
    write(small_library, SMALL_LIBRARY.replace(old, new) if old else SMALL_LIBRARY)
    message = kit_error(kit.model_lines, process, small_library)
    assert str(small_library) in message and words in message


# Cell area

def test_cell_area_inv_1():
    assert kit.cell_area(INVERTER) == pytest.approx(1.38 * 2.72, rel=1e-12)


SMALL_LEF = """VERSION 5.7 ;
MACRO small_inv
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END small_inv
MACRO small_nand
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
END small_nand
END LIBRARY
"""


def test_cell_area_small(tmp_path):
    lef = write(tmp_path / "small.lef", SMALL_LEF)
    assert kit.cell_area("small_nand", lef) == pytest.approx(1.84 * 2.72, rel=1e-12)


@pytest.mark.parametrize("cell, old, new, words", [
    ("small_inv", "SIZE 1.380 BY 2.720 ;", "SIZE 1.380 2.720 ;", "garbled"),
    ("small_inv", "SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY x ;", "garbled"),
    ("small_inv", "SIZE 1.380 BY 2.720 ;", "SIZE 0 BY 2.720 ;", "not positive"),
    ("small_inv", "  SIZE 1.380 BY 2.720 ;\n", "", "has no SIZE"),
    ("small_xor", "", "", "no MACRO small_xor"),
], ids=["no BY", "height not a number", "zero width", "no SIZE", "missing MACRO"])
def test_cell_area_fails(tmp_path, cell, old, new, words):
    lef = write(tmp_path / "small.lef", SMALL_LEF.replace(old, new) if old else SMALL_LEF)
    message = kit_error(kit.cell_area, cell, lef)
    assert str(lef) in message and words in message


def test_cell_area_missing_lef(tmp_path):
    lef = tmp_path / "absent.lef"
    assert str(lef) in kit_error(kit.cell_area, "small_inv", lef)


# Model loading by .lib and by .include

INVERTER_DECK = """* {cell} rising input ramp into {load} F, models by {how}
{models}
.include {netlist}
.option scale=1e-6
.temp {temperature:g}

Vvgnd vgnd 0 dc 0
Vvnb vnb 0 dc 0
Vvpb vpb 0 dc {vdd:g}
Vvpwr vpwr 0 dc {vdd:g}
Vin a 0 pwl(0 0 {start:g} 0 {end:g} {vdd:g})
Xdut a vgnd vnb vpb vpwr y {cell}
Cload y 0 {load:g}

.control
tran 1p 1n 0 1p
write {name}.raw v(a) v(y)
.endc
.end
"""


def falling_crossing(t, v, level):
    below = np.flatnonzero(v <= level)
    assert below.size and below[0] > 0, f"output does not fall through {level} V"
    k = below[0]
    return t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])


@pytest.mark.ngspice
def test_lib_and_include_give_same_delay(tmp_path):
    corner = kit.corner(TT)
    start, end, load = 20e-12, 120e-12, 10e-15
    library = kit.combined_library()
    delays = {}
    for how, models in (
        ("lib", f".lib {library} {corner.process}"),
        ("include", "\n".join(kit.model_lines(corner.process))),
    ):
        name = f"inv_{how}"
        deck = INVERTER_DECK.format(
            cell=INVERTER, load=load, how=how, models=models, netlist=kit.netlist_path(),
            temperature=corner.temperature, vdd=corner.voltage, start=start, end=end, name=name,
        )
        print(f"ngspice: {INVERTER}, 100 ps input rise into 10 fF at {TT}, models by .{how}")
        plot = ngspice.run(deck, name, tmp_path / how).plots[0]
        t, v = plot["time"].real, plot["v(y)"].real
        delays[how] = falling_crossing(t, v, corner.voltage / 2) - (start + end) / 2
        print(f"  50 % delay {delays[how] * 1e12:.6f} ps")
    assert delays["lib"] > 0
    assert delays["include"] == pytest.approx(delays["lib"], rel=1e-6)
