"""The onpole stage command"""

import contextlib
import json
from pathlib import Path

import pytest

from in_process import onpole
from onpole import cli, kit, ngspice, truth, waveform
from onpole.wire import spef

ROOT = Path(__file__).resolve().parent.parent
SHORT = "tests/cases/nets/development_short.spef"
DEGENERATE = "tests/cases/nets/degenerate.spef"
INVERTER = "sky130_fd_sc_hd__inv_1"
NAND3 = "sky130_fd_sc_hd__nand3_2"
LONE = (DEGENERATE, "--net", "lone_capacitor", "--cell", INVERTER, "--pin", "A")


def inverter_net():
    """The first short development net that inv_1 drives."""
    for net in spef.read(ROOT / SHORT).nets:
        if net.driver().cell == INVERTER:
            return net
    raise AssertionError("no short net with an inv_1 driver")


def test_both_edges_by_default_with_the_json_keys():
    net = inverter_net()
    done = onpole("stage", SHORT, "--net", net.name, "--cell", INVERTER, "--pin", "A", "--ramp", "50ps", "--json")
    assert done.returncode == 0
    rows = json.loads(done.stdout)
    assert {row["input_edge"] for row in rows} == {"rise", "fall"}
    assert len(rows) == 2 * len(net.loads())
    for row in rows:
        for key in ("net", "load", "state", "input_edge", "output_edge", "order", "model", "delay_s", "slew_s"):
            assert key in row, key
        assert row["net"] == net.name and row["model"] in ("s2p", "prima")
        assert row["state"] == {} and row["output_edge"] != row["input_edge"]
        assert 0 < row["delay_s"] < 1e-9 and 0 < row["slew_s"] < 1e-9


@pytest.mark.ngspice
def test_truth_beside_onpole():
    net = inverter_net()
    done = onpole("stage", SHORT, "--net", net.name, "--cell", INVERTER, "--pin", "A", "--ramp", "50ps",
                  "--edge", "rise", "--truth", "--json")
    assert done.returncode == 0
    for row in json.loads(done.stdout):
        print(f"{row['load']}: onpole {row['delay_s']:.4g} s, ngspice {row['truth_delay_s']:.4g} s")
        assert row["input_edge"] == "rise"
        assert row["truth_delay_s"] > 0 and row["truth_slew_s"] > 0
        assert abs(row["delay_s"] - row["truth_delay_s"]) <= max(0.05 * row["truth_delay_s"], 2e-12)


def garbled_copy(tmp_path):
    path = tmp_path / "garbled.spef"
    path.write_text((ROOT / SHORT).read_text().replace("*RES", "*RESX", 1))
    return str(path)


def receiver_pin_copy(tmp_path, pin):
    """A net of 1 kohm from an inv_1 into an inv_1 load on the named pin."""
    path = tmp_path / f"pin_{pin}.spef"
    design = spef.Spef("receiver_pin", {}, nets=[spef.Net(
        "wire", 10.0e-15,
        [spef.Connection("driver:Y", "I", "O", INVERTER), spef.Connection(f"receiver:{pin}", "I", "I", INVERTER)],
        [(f"receiver:{pin}", 10.0e-15)], [], [("driver:Y", f"receiver:{pin}", 1000.0)],
    )])
    spef.write(path, design, [f"test net: an inv_1 load on pin {pin}"])
    return str(path)


def foreign_load_copy(tmp_path, net):
    """The net with its first load's cell named as a kit cell that onpole does not characterise."""
    load = net.loads()[0]
    load.cell = "sky130_fd_sc_hd__buf_8"
    path = tmp_path / "foreign.spef"
    spef.write(path, spef.Spef("foreign", {}, nets=[net]), ["test net with a load that is not characterised"])
    return str(path)


@pytest.mark.parametrize("case, expected", [
    ("missing net", "no net nokit"),
    ("garbled file", "garbled.spef:"),
    ("wrong driver cell", "not sky130_fd_sc_hd__nand3_2"),
    ("load not characterised", "sky130_fd_sc_hd__buf_8"),
    ("no ramp", "give one of --ramp TIME and --pwl FILE"),
    ("garbled state", "--state"),
    ("state of no side input", "--state 'B=1': sky130_fd_sc_hd__inv_1 pin A has no side input B; it has no side "
                               "inputs"),
    ("state with no arc", "--state 'B=0,C=1': sky130_fd_sc_hd__nand3_2 pin A has no arc in side state B=0,C=1; its "
                          "states are B=1,C=1"),
    ("state of a pin the cell lacks", "--state 'D=1': sky130_fd_sc_hd__nand3_2 pin A has no side input D; its side "
                                      "inputs are B, C"),
    ("wrong pin", "--pin Q: sky130_fd_sc_hd__nand3_2 has no input pin Q; its input pins are A, B, C"),
    ("receiver pin the cell lacks", "load receiver:Q: sky130_fd_sc_hd__inv_1 has no input pin Q; its input pins are A"),
    ("missing stage set", "nokit.json: stage set not found"),
])
def test_error_is_one_line(tmp_path, case, expected):
    net = inverter_net()
    words = {
        "missing net": (SHORT, "--net", "nokit", "--cell", INVERTER, "--pin", "A", "--ramp", "50ps"),
        "garbled file": (garbled_copy(tmp_path), "--net", net.name, "--cell", INVERTER, "--pin", "A", "--ramp", "50ps"),
        "wrong driver cell": (SHORT, "--net", net.name, "--cell", "sky130_fd_sc_hd__nand3_2", "--pin", "A",
                              "--ramp", "50ps"),
        "load not characterised": (foreign_load_copy(tmp_path, net), "--net", net.name, "--cell", INVERTER,
                                   "--pin", "A", "--ramp", "50ps"),
        "no ramp": (SHORT, "--net", net.name, "--cell", INVERTER, "--pin", "A"),
        "garbled state": (SHORT, "--net", net.name, "--cell", INVERTER, "--pin", "A", "--ramp", "50ps",
                          "--state", "B=2"),
        "state of no side input": LONE + ("--ramp", "50ps", "--state", "B=1"),
        "state with no arc": (SHORT, "--net", "short_1003", "--cell", NAND3, "--pin", "A", "--ramp", "50ps",
                              "--state", "B=0,C=1"),
        "state of a pin the cell lacks": (SHORT, "--net", "short_1003", "--cell", NAND3, "--pin", "A", "--ramp",
                                          "50ps", "--state", "D=1"),
        "wrong pin": (SHORT, "--net", "short_1003", "--cell", NAND3, "--pin", "Q", "--ramp", "50ps"),
        "receiver pin the cell lacks": (receiver_pin_copy(tmp_path, "Q"), "--net", "wire", "--cell", INVERTER, "--pin",
                                        "A", "--ramp", "50ps"),
        "missing stage set": ("--cases", "tests/cases/stages/nokit.json"),
    }[case]
    done = onpole("stage", *words)
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("onpole stage: error: ")
    assert expected in lines[0]


def test_case_set_needs_a_matching_stage(tmp_path):
    path = tmp_path / "stages.json"
    path.write_text(json.dumps({"stages": []}))
    done = onpole("stage", "--cases", str(path))
    assert done.returncode == 1 and "no stage matches" in done.stderr
    path.write_text("{")
    done = onpole("stage", "--cases", str(path))
    assert done.returncode == 1 and "not a stage set" in done.stderr


# Input edge from a PWL file

def pwl_file(tmp_path, name, points):
    path = tmp_path / name
    path.write_text("".join(f"{time!r} {volts!r}\n" for time, volts in points))
    return str(path)


RISING = [(0.0, 0.0), (100e-12, 0.0), (150e-12, 1.8), (400e-12, 1.8)]
FALLING = [(0.0, 1.8), (100e-12, 1.8), (150e-12, 0.0), (400e-12, 0.0)]


@pytest.mark.parametrize("points, edge", [(RISING, "rise"), (FALLING, "fall")])
def test_pwl_gives_one_stage_with_the_files_edge(tmp_path, points, edge):
    path = pwl_file(tmp_path, f"{edge}.pwl", points)
    done = onpole("stage", *LONE, "--pwl", path, "--json")
    rows = json.loads(done.stdout)
    assert done.returncode == 0
    assert [row["input_edge"] for row in rows] == [edge]
    same = onpole("stage", *LONE, "--pwl", path, "--edge", edge, "--json")
    assert same.returncode == 0 and json.loads(same.stdout) == rows


@pytest.mark.parametrize("points, edge, moves", [(RISING, "fall", "rises"), (FALLING, "rise", "falls")])
def test_pwl_edge_that_contradicts_the_file_fails(tmp_path, points, edge, moves):
    path = pwl_file(tmp_path, "input.pwl", points)
    done = onpole("stage", *LONE, "--pwl", path, "--edge", edge)
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0].startswith(f"onpole stage: error: --edge {edge} contradicts {path}, whose waveform {moves}")


@pytest.mark.parametrize("points, expected", [
    ([(0.0, 0.9), (100e-12, 0.0), (150e-12, 1.8)], "the waveform starts at 0.9 V, not at a rail of 0 or 1.8 V"),
    ([(0.0, 0.0), (100e-12, 0.0), (150e-12, 1.7)], "the waveform ends at 1.7 V, not at a rail"),
    ([(0.0, 0.0), (100e-12, 2.41), (150e-12, 1.8)], "point 2 at 1e-10 s is at 2.41 V, outside the model's input range "
                                                    "of -0.6 to 2.4 V"),
    ([(0.0, 0.0), (100e-12, -0.61), (150e-12, 1.8)], "point 2 at 1e-10 s is at -0.61 V, outside"),
    ([(0.0, 0.0), (100e-12, 1.8), (200e-12, 0.0)], "the waveform starts and ends at 0 V, so it has no edge"),
    ([(0.0, 0.0), (100e-12, 0.0), (50e-12, 1.8)], "does not increase"),
    (None, "waveform file not found"),
], ids=["starts off a rail", "ends off a rail", "above the input axis", "below the input axis", "no edge",
        "garbled times", "missing file"])
def test_pwl_outside_the_rails_names_the_file(tmp_path, points, expected):
    path = pwl_file(tmp_path, "input.pwl", points) if points else str(tmp_path / "none.pwl")
    done = onpole("stage", *LONE, "--pwl", path)
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0].startswith(f"onpole stage: error: {path}") and expected in lines[0]


# Ramp option

@pytest.mark.parametrize("ramp, expected", [
    ("0", "--ramp '0': a ramp of zero time is a step, and a step is not a Liberty ramp"),
    ("0ps", "--ramp '0ps': a ramp of zero time is a step"),
    ("-20ps", "--ramp '-20ps': a ramp time cannot be negative"),
    ("20pz", "--ramp '20pz': 'pz' is not a time unit"),
    ("0.9999fs", "--ramp '0.9999fs': under a femtosecond, which is likely a unit slip"),
    ("200e-12", "--ramp '200e-12': under a femtosecond, which is likely a unit slip; 200e-12 in the Liberty header's "
                "time unit, 1ns, is 2e-19 s"),
], ids=["bare zero", "zero", "negative", "unknown unit", "just under a femtosecond", "seconds as a bare number"])
def test_ramp_error_names_the_option_and_the_text(ramp, expected):
    done = onpole("stage", *LONE, f"--ramp={ramp}")
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0].startswith(f"onpole stage: error: {expected}")


def test_bare_ramp_is_in_the_liberty_time_unit():
    bare = onpole("stage", *LONE, "--ramp", "0.05", "--edge", "rise", "--json")
    given = onpole("stage", *LONE, "--ramp", "50ps", "--edge", "rise", "--json")
    assert bare.returncode == 0 and json.loads(bare.stdout) == json.loads(given.stdout)


# Slew range of the driver

@pytest.mark.parametrize("ramp, expected", [
    ("9.99ps", "the ramp has a table slew of 9.99 ps, faster than sky130_fd_sc_hd__inv_1's slew range of 10 ps to "
               "1.5 ns"),
    ("1.501ns", "the ramp has a table slew of 1.501 ns, slower than sky130_fd_sc_hd__inv_1's slew range"),
    ("100ns", "the ramp has a table slew of 100 ns, slower than"),
    ("1fs", "the ramp has a table slew of 0.001 ps, faster than"),
], ids=["just faster", "just slower", "far slower", "a femtosecond"])
def test_ramp_outside_the_slew_range_fails_first(ramp, expected):
    done = onpole("stage", *LONE, "--ramp", ramp)
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0].startswith(f"onpole stage: error: --ramp '{ramp}': {expected}")
    assert "the slew axis of its kit tables" in lines[0]


def test_pwl_written_in_ps_fails_on_its_slowest_segment(tmp_path):
    path = pwl_file(tmp_path, "picoseconds.pwl", [(0.0, 0.0), (100.0, 0.0), (150.0, 1.8), (400.0, 1.8)])
    done = onpole("stage", *LONE, "--pwl", path)
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0].startswith(f"onpole stage: error: {path}: the ramp has a table slew of 30 s, slower than")


@pytest.mark.parametrize("glitch, steepest", [
    ([(10e-12, 0.0), (12e-12, 0.6), (16e-12, 0.0)], "points 2 to 3 at 1e-11 to 1.2e-11 s, has a table slew of 3.6"),
    ([(10e-12, 0.0), (14e-12, 0.6), (16e-12, 0.0)], "points 3 to 4 at 1.4e-11 to 1.6e-11 s, has a table slew of 3.6"),
], ids=["steep rise", "steep fall"])
def test_pwl_glitch_fails_on_its_steepest_segment(tmp_path, glitch, steepest):
    path = pwl_file(tmp_path, "glitch.pwl", [(0.0, 0.0)] + glitch + [(100e-12, 0.0), (150e-12, 1.8)])
    done = onpole("stage", *LONE, "--pwl", path)
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0].startswith(f"onpole stage: error: {path}: the steepest segment, {steepest} ps, faster than")


# Stage sets

def stage_set(tmp_path, **changes):
    stage = {"name": "nand", "spef": SHORT, "net": "short_1003", "cell": NAND3, "pin": "A", "edge": "rise",
             "slew_s": 50e-12, "waveform": "ramp", **changes}
    path = tmp_path / "stages.json"
    path.write_text(json.dumps({"stages": [{k: v for k, v in stage.items() if v is not None}]}))
    return str(path)


def test_stage_set_names_the_side_state(tmp_path):
    done = onpole("stage", "--cases", stage_set(tmp_path, state={"B": 1, "C": 1}), "--json")
    assert done.returncode == 0
    assert [row["state"] for row in json.loads(done.stdout)] == [{"B": 1, "C": 1}]


@pytest.mark.parametrize("changes, expected", [
    ({"state": {"B": 2, "C": 1}}, "state {'B': 2, 'C': 1} is not an object of side inputs at 0 or 1"),
    ({"state": "B=1"}, "state 'B=1' is not an object"),
    ({"state": {"B": 0, "C": 0}}, "has no arc in side state B=0,C=0; its states are B=1,C=1"),
    ({"edge": "up"}, "edge 'up' is not rise or fall"),
    ({"net": None}, "stage 1 (nand) lacks net"),
    ({"slew_s": 5e-12}, "the ramp has a table slew of 5 ps, faster than"),
], ids=["state of 2", "state as text", "state with no arc", "garbled edge", "no net", "slew too fast"])
def test_garbled_stage_set_fails_with_the_stage(tmp_path, changes, expected):
    path = stage_set(tmp_path, **changes)
    done = onpole("stage", "--cases", path)
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0].startswith(f"onpole stage: error: {path}" if "lacks" in expected else
                               f"onpole stage: error: stage nand of {path}: ")
    assert expected in lines[0]


def test_missing_stage_set_is_one_line_without_errno(tmp_path):
    done = onpole("stage", "--cases", str(tmp_path / "none.json"))
    assert done.returncode == 1
    assert done.stderr == f"onpole stage: error: {tmp_path / 'none.json'}: stage set not found\n"


# Output: header, state, edges and misses

def test_text_table_has_a_header_row_the_state_and_the_output_edge():
    done = onpole("stage", SHORT, "--net", "short_1003", "--cell", NAND3, "--pin", "A", "--ramp", "50ps",
                  "--edge", "rise")
    lines = done.stdout.splitlines()
    assert done.returncode == 0
    assert lines[0].split() == ["stage", "load", "state", "input", "output", "order", "model", "delay", "ps", "slew",
                                "ps"]
    assert lines[1].split()[2:6] == ["short_1003_load1:A", "B=1,C=1", "rise", "fall"]
    assert lines[-1].startswith("1 stages, 1 rows, 0 failed; integration")


def test_net_without_receivers_gives_the_driving_pin():
    done = onpole("stage", *LONE, "--ramp", "50ps", "--json")
    rows = json.loads(done.stdout)
    assert done.returncode == 0
    assert [(row["load"], row["input_edge"], row["output_edge"]) for row in rows] == [
        ("lone_capacitor_driver:Y", "rise", "fall"), ("lone_capacitor_driver:Y", "fall", "rise")]
    assert all(0 < row["delay_s"] < 1e-9 and 0 < row["slew_s"] < 1e-9 for row in rows)


def made_up_truth(monkeypatch, rows, change):
    """Stand in for ngspice with onpole's own figures of these rows, each changed by change(figure, value)."""
    by_stage = {}
    for row in rows:
        by_stage.setdefault(row["stage"], {})[row["load"]] = {
            "delay_s": change("delay", row["delay_s"]), "slew_s": change("slew", row["slew_s"]), "failure": None}

    def stage_truths(cases, pool, build):
        found = []
        for case, figures in zip(cases, by_stage.values()):
            loads = [connection.name for connection in case.net.loads()]
            driver = case.net.driver().name
            found.append({"driving_point": figures.get(driver), "receivers": {name: figures[name] for name in loads}})
        return found

    monkeypatch.setattr(truth, "stage_truths", stage_truths)
    monkeypatch.setattr(ngspice, "executor", lambda *arguments, **keywords: contextlib.nullcontext())


@pytest.mark.parametrize("figure, change, missed", [
    ("delay", lambda value: value / 1.0495, False), ("delay", lambda value: value / 1.0505, True),
    ("slew", lambda value: value / 1.0495, False), ("slew", lambda value: value / 1.0505, True),
], ids=["delay within 5 %", "delay past 5 %", "slew within 5 %", "slew past 5 %"])
def test_row_past_the_bound_is_a_miss(monkeypatch, figure, change, missed):
    words = LONE + ("--ramp", "100ps", "--edge", "fall")
    rows = json.loads(onpole("stage", *words, "--json").stdout)
    assert all(row[f"{figure}_s"] > 40e-12 for row in rows)
    made_up_truth(monkeypatch, rows, lambda which, value: change(value) if which == figure else value)
    done = onpole("stage", *words, "--truth")
    lines = done.stdout.splitlines()
    assert lines[0].split()[-1] == "miss"
    assert (lines[1].split()[-1] == "MISS") is missed
    assert lines[2].startswith(f"1 stages, 1 rows, 0 failed, {int(missed)} past the larger of 5 % and 2 ps")
    assert done.returncode == int(missed)
    assert json.loads(onpole("stage", *words, "--truth", "--json").stdout)[0]["miss"] is missed


@pytest.mark.parametrize("error_ps, missed", [(1.99, False), (2.01, True)])
def test_short_row_is_judged_on_the_2_ps_floor(monkeypatch, error_ps, missed):
    words = LONE + ("--ramp", "20ps", "--edge", "rise")
    rows = json.loads(onpole("stage", *words, "--json").stdout)
    assert all(row["delay_s"] < 40e-12 for row in rows)
    made_up_truth(monkeypatch, rows, lambda which, value: value + error_ps * 1e-12 if which == "delay" else value)
    done = onpole("stage", *words, "--truth", "--json")
    assert done.returncode == int(missed)
    assert [row["miss"] for row in json.loads(done.stdout)] == [missed]


def test_every_row_prints_before_a_miss_exits(monkeypatch):
    words = (SHORT, "--net", "short_1001", "--cell", INVERTER, "--pin", "A", "--ramp", "50ps")
    rows = json.loads(onpole("stage", *words, "--json").stdout)
    first = rows[0]["load"]
    made_up_truth(monkeypatch, rows, lambda which, value: value)
    monkeypatch.setattr(truth, "stage_truths", _late_first(truth.stage_truths, first))
    done = onpole("stage", *words, "--truth")
    table = [line for line in done.stdout.splitlines()[1:] if line.startswith("short_1001")]
    print(f"{len(table)} rows, {sum(line.rstrip().endswith('MISS') for line in table)} marked")
    assert done.returncode == 1 and len(table) == len(rows) == 4
    assert sum(line.rstrip().endswith("MISS") for line in table) == 2
    assert "2 past the larger of 5 % and 2 ps" in done.stdout


def _late_first(stage_truths, load):
    """The made-up truth with the first load's delay 10 % earlier than onpole's, in each stage."""
    def late(cases, pool, build):
        found = stage_truths(cases, pool, build)
        for measured in found:
            figures = measured["receivers"][load]
            measured["receivers"][load] = {**figures, "delay_s": figures["delay_s"] / 1.1}
        return found
    return late


@pytest.mark.ngspice
def test_driving_pin_truth_of_a_net_without_receivers():
    done = onpole("stage", *LONE, "--ramp", "50ps", "--truth", "--workers", "1", "--json")
    rows = json.loads(done.stdout)
    for row in rows:
        print(f"{row['load']} {row['input_edge']}: onpole {row['delay_s']:.4g} s, ngspice {row['truth_delay_s']:.4g} s")
        assert row["load"] == "lone_capacitor_driver:Y"
        assert row["truth_delay_s"] > 0 and row["truth_slew_s"] > 0 and row["miss"] is False
    assert done.returncode == 0 and len(rows) == 2


def test_every_development_stage_lies_in_its_drivers_slew_range():
    thresholds = kit.read_liberty_header(kit.liberty_path("tt_025C_1v80")).thresholds
    stages = json.loads((ROOT / "tests" / "cases" / "stages" / "development.json").read_text())["stages"]
    for description in stages:
        shape = cli._waveform(description, description["edge"] == "rise", 1.8, thresholds)
        fastest, slowest = cli._slew_range("tt_025C_1v80", description["cell"])
        slews = waveform.table_slews(shape, 1.8, thresholds)
        print(f"{description['name']} {description['waveform']}: steepest {slews.min() / 1e-12:.4g} ps")
        assert waveform.slew_range_error(shape, 1.8, thresholds, fastest, slowest, "its range") is None
