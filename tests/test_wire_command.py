"""The onpole wire command"""

import gzip
import json
import math
from pathlib import Path

import numpy as np
import pytest

from in_process import onpole
from onpole import cli
from onpole.csm import build, model
from onpole.wire import metrics, s2p, spef

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"


def rows_of(*words):
    done = onpole("wire", *words, "--json")
    assert done.returncode == 0, done.stderr
    return {(row["net"], row["load"]): row for row in json.loads(done.stdout)}


def one_kilohm_file(path, unit="PS"):
    design = spef.Spef("one_kilohm", {}, nets=[spef.Net(
        "wire", 50.0e-15,
        [spef.Connection("driver:Y", "I", "O", "sky130_fd_sc_hd__inv_1"),
         spef.Connection("load:A", "I", "I", "sky130_fd_sc_hd__inv_1")],
        [("load:A", 50.0e-15)], [], [("driver:Y", "load:A", 1000.0)],
    )])
    spef.write(path, design, ["test net: 1 kohm into 50 fF"])
    if unit != "PS":
        text = path.read_text().replace("*T_UNIT 1 PS", f"*T_UNIT 1 {unit}")
        path.write_text(text)
    return path


def test_one_kilohm_step_against_hand_values():
    rows = rows_of(str(NETS / "degenerate.spef"), "--net", "kilohm_50ff", "--ramp", "0", "--no-pin-cap")
    row = next(iter(rows.values()))
    elmore = 1000.0 * 50e-15
    print(f"{row['load']}: order {row['order']}, poles {row['poles']}, root {row['s2p_root_s']}, elmore {row['elmore_s']}")
    assert row["order"] == 1
    assert row["poles"] == pytest.approx([-1 / elmore], rel=1e-9)
    assert row["elmore_s"] == pytest.approx(elmore, rel=1e-9)
    assert row["elmore07_s"] == pytest.approx(0.7 * elmore, rel=1e-9)
    for key in ("s2p_table_s", "s2p_root_s", "two_two_s"):
        assert row[key] == pytest.approx(elmore * math.log(2), rel=1e-9), key


def test_ramp_delay_of_one_pole_against_hand_value():
    ramp, tau = 20e-12, 50e-12
    rows = rows_of(str(NETS / "degenerate.spef"), "--net", "kilohm_50ff", "--ramp", "20ps", "--no-pin-cap")
    row = next(iter(rows.values()))

    # Cross 0.5 after the ramp: 1 - tau (e^(T/tau) - 1) e^(-t/tau) / T = 0.5
    crossing = tau * math.log(2 * tau * (math.exp(ramp / tau) - 1) / ramp)
    expected = crossing - ramp / 2
    print(f"one pole, T = 20 ps: hand {expected:.6g} s, onpole {row['s2p_root_s']:.6g} s")
    assert crossing > ramp
    assert row["s2p_root_s"] == pytest.approx(expected, rel=1e-9)


def test_pin_capacitance_adds_its_resistance_product():
    path = build.model_path("build", "tt_025C_1v80", "sky130_fd_sc_hd__inv_1")
    pin = model.load(ROOT / path).meta["pins"]["A"]
    bare = next(iter(rows_of(str(NETS / "degenerate.spef"), "--net", "kilohm_50ff", "--ramp", "0",
                             "--no-pin-cap").values()))
    for edge in ("rise", "fall"):
        loaded = next(iter(rows_of(str(NETS / "degenerate.spef"), "--net", "kilohm_50ff", "--ramp", "0",
                                   "--edge", edge).values()))
        added = loaded["elmore_s"] - bare["elmore_s"]
        print(f"{edge}: Elmore {bare['elmore_s']:.6g} s bare, {loaded['elmore_s']:.6g} s with the pin, "
              f"1 kohm x {pin[edge + '_capacitance']:.6g} F")
        assert added == pytest.approx(1000.0 * pin[f"{edge}_capacitance"], rel=1e-9)


def test_times_are_printed_in_ps_whatever_the_header_unit(tmp_path):
    path = one_kilohm_file(tmp_path / "nanoseconds.spef", unit="NS")
    done = onpole("wire", str(path), "--ramp", "20ps", "--no-pin-cap")
    assert done.returncode == 0
    assert "ramp 20 ps (0 to 100 %), times in ps" in done.stdout
    (row,) = rows_of(str(path), "--ramp", "20ps", "--no-pin-cap").values()

    # Read the load's columns: product, slew, table with its mark, root, [2/2], PRIMA, Elmore
    line = next(text for text in done.stdout.splitlines() if text.strip().startswith("load:A"))
    values = line.split()
    print(f"load, product, slew, table, root, [2/2], prima, Elmore: {values[:8]}")
    assert float(values[1]) == pytest.approx(row["product_s"] / 1e-12, rel=1e-3)
    assert float(values[2]) == pytest.approx(row["two_two_slew_s"] / 1e-12, rel=1e-3)
    assert float(values[7]) == pytest.approx(50.0, rel=1e-3)

    # Mark the order-one load's table figure as the root solve
    assert row["order"] == 1 and not row["in_table"]
    assert values[3] == values[4] + "*"
    assert any(text.startswith("* ") and "root solve" in text for text in done.stdout.splitlines())


def test_only_table_figures_outside_the_table_are_marked():
    words = (str(NETS / "review.spef"), "--ramp", "20ps", "--no-pin-cap")
    done = onpole("wire", *words)
    assert done.returncode == 0
    done_json = onpole("wire", *words, "--json")
    rows = json.loads(done_json.stdout)
    inside = sum(row["in_table"] for row in rows)
    print(f"{inside} loads inside the table, {len(rows) - inside} outside")
    assert 0 < inside < len(rows)

    # Pair each printed load line with its JSON row, in the same order
    lines = [text.split() for text in done.stdout.splitlines()
             if text.startswith("  ") and not text.split()[0] == "load"]
    assert [line[0] for line in lines] == [row["load"] for row in rows]
    for line, row in zip(lines, rows):
        assert line[3].endswith("*") == (not row["in_table"]), row["load"]
    assert sum(text.startswith("* ") for text in done.stdout.splitlines()) == 1

    # Leave the legend out when no figure is marked
    done = onpole("wire", str(NETS / "development_long.spef"), "--ramp", "20ps", "--no-pin-cap")
    assert done.returncode == 0 and "*" not in done.stdout


def test_product_slew_is_the_chosen_model_s():
    rows = rows_of(str(NETS / "development_star.spef"), "--ramp", "20ps", "--no-pin-cap")
    chosen = {row["model"] for row in rows.values()}
    print(f"models chosen: {sorted(chosen)}")
    assert chosen == {"s2p", "prima"}
    for row in rows.values():
        key = "two_two_slew_s" if row["model"] == "s2p" else "prima_slew_s"
        assert row["product_slew_s"] == row[key]


def test_coupled_victim_noise_against_numerical_maximum():
    ramp = 50e-12
    rows = rows_of(str(NETS / "development_coupled.spef"), "--ramp", "50ps", "--hold", "150", "--no-pin-cap")
    victims = [row for row in rows.values() if "noise_closed_form_v" in row]
    assert victims, "no victim load carries a noise figure"
    row = victims[0]
    design = spef.read(NETS / "development_coupled.spef")
    aggressor, victim = design.net(row["aggressor"]), design.net(row["net"])

    # Find the peak of the same two-pole response on a dense grid
    network = metrics.moments.network(aggressor, victim=victim, hold=150.0)
    traced = metrics.moments.path_moments(network)
    point = s2p.driving_point(traced.y, network.rc_max)
    transfer = s2p.transfer_one_two(point, traced.at(network.held_loads[row["load"]]))
    times = np.linspace(0, ramp + 10 * -1 / point.poles[0], 200001)
    peak = s2p.ramp_response(transfer, ramp, times).max()
    print(f"{row['load']} from {row['aggressor']}: closed form {row['noise_closed_form_v']:.6g} V, "
          f"grid maximum {peak:.6g} V, bound {row['noise_bound_v']:.6g} V")
    assert row["noise_closed_form_v"] == pytest.approx(peak, rel=1e-6)
    assert 0 < row["noise_closed_form_v"] <= row["noise_bound_v"]


def test_larger_peak_is_kept_in_both_orders():
    small = {"aggressor": "a", "noise_prima_v": 0.1, "failure": None}
    large = {"aggressor": "b", "noise_prima_v": -0.2, "failure": None}
    failed = {"aggressor": "c", "noise_prima_v": None, "failure": "unstable fit"}
    assert metrics._larger(small, large) is large
    assert metrics._larger(large, small) is large
    assert metrics._larger(large, failed) is failed
    assert metrics._larger(failed, large) is failed
    assert metrics._larger(None, small) is small


@pytest.mark.parametrize("words, expected", [
    (("tests/cases/nets/nokit.spef", "--ramp", "20ps"), ["nokit.spef"]),
    (("tests/cases/nets/degenerate.spef", "--ramp", "20qs"), ["--ramp '20qs'"]),
    (("tests/cases/nets/degenerate.spef", "--ramp=-5ps"), ["--ramp '-5ps'", "cannot be negative"]),
    (("tests/cases/nets/degenerate.spef", "--ramp", "20ps", "--net", "nokit"), ["no net nokit"]),
    (("tests/cases/nets/development_coupled.spef", "--ramp", "20ps", "--no-pin-cap"), ["--hold OHMS"]),
    (("tests/cases/nets/degenerate.spef", "--ramp", "20ps", "--corner", "ss_100C_1v60"), ["model file not found"]),
], ids=["missing file", "unknown unit", "negative ramp", "missing net", "coupled without holder", "no models"])
def test_error_is_one_line(words, expected):
    done = onpole("wire", *words)
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("onpole wire: error: ")
    for text in expected:
        assert text in lines[0]


def test_garbled_spef_fails_with_its_line(tmp_path):
    path = one_kilohm_file(tmp_path / "garbled.spef")
    text = path.read_text().replace("1000", "1k0")
    path.write_text(text)
    done = onpole("wire", str(path), "--ramp", "20ps", "--no-pin-cap")
    assert done.returncode == 1
    assert f"{path}:" in done.stderr


def test_ramp_text():
    unit = "the SPEF's time unit, 1 PS"
    assert cli.parse_time("20ps", "--ramp", 1e-12, unit, zero=True) == pytest.approx(20e-12)
    assert cli.parse_time("0.02ns", "--ramp", 1e-12, unit, zero=True) == pytest.approx(20e-12)
    assert cli.parse_time("20", "--ramp", 1e-9, unit, zero=True) == pytest.approx(20e-9)
    assert cli.parse_time("0", "--ramp", 1e-12, unit, zero=True) == 0
    for text in ("", "ps", "20 p s", "2e", "inf", "nan"):
        with pytest.raises(spef.WireError, match="--ramp"):
            cli.parse_time(text, "--ramp", 1e-12, unit, zero=True)


# One rule for the ramp options of wire, study wire and stage

@pytest.mark.parametrize("ramp, expected", [
    ("0.9999fs", "--ramp '0.9999fs': under a femtosecond, which is likely a unit slip"),
    ("200e-12", "--ramp '200e-12': under a femtosecond, which is likely a unit slip; 200e-12 in the SPEF's time unit, "
                "1 PS, is 2e-22 s; give the unit with the number, such as 200e-12s if you meant seconds"),
    ("-20", "--ramp '-20': a ramp time cannot be negative; -20 in the SPEF's time unit, 1 PS, is -2e-11 s"),
    ("-0.001fs", "--ramp '-0.001fs': a ramp time cannot be negative"),
    ("20pz", "--ramp '20pz': 'pz' is not a time unit; give fs, ps, ns, us, ms or s, or a bare number in the SPEF's "
             "time unit, 1 PS"),
    ("nan", "--ramp 'nan': not a finite time"),
], ids=["just under a femtosecond", "seconds as a bare number", "negative bare number", "just negative",
        "unknown unit", "not a number"])
def test_wire_ramp_error_names_the_option_and_the_text(ramp, expected):
    done = onpole("wire", str(NETS / "degenerate.spef"), "--net", "kilohm_50ff", "--no-pin-cap", f"--ramp={ramp}")
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0] == f"onpole wire: error: {expected}"


def test_wire_ramp_of_a_femtosecond_is_a_ramp_and_zero_a_step():
    step = next(iter(rows_of(str(NETS / "degenerate.spef"), "--net", "kilohm_50ff", "--ramp", "0",
                             "--no-pin-cap").values()))
    ramp = next(iter(rows_of(str(NETS / "degenerate.spef"), "--net", "kilohm_50ff", "--ramp", "1fs",
                             "--no-pin-cap").values()))
    print(f"step {step['s2p_root_s']:.9g} s, 1 fs ramp {ramp['s2p_root_s']:.9g} s")
    assert step["s2p_root_s"] == pytest.approx(50e-12 * math.log(2), rel=1e-9)
    assert ramp["s2p_root_s"] == pytest.approx(step["s2p_root_s"], abs=1e-15)


def test_wire_bare_ramp_is_in_the_spef_time_unit(tmp_path):
    path = one_kilohm_file(tmp_path / "nanoseconds.spef", unit="NS")
    bare = json.loads(onpole("wire", str(path), "--ramp", "0.02", "--no-pin-cap", "--json").stdout)[0]
    given = json.loads(onpole("wire", str(path), "--ramp", "20ps", "--no-pin-cap", "--json").stdout)[0]
    print(f"0.02 NS: {bare['s2p_root_s']:.9g} s, 20ps: {given['s2p_root_s']:.9g} s")
    assert bare["s2p_root_s"] == pytest.approx(given["s2p_root_s"], rel=1e-12)


@pytest.fixture
def study_ramps(monkeypatch):
    """The ramps in seconds that the study would run, without running it."""
    taken = []

    def run(options):
        taken.extend(options.ramps)
        return 0

    monkeypatch.setattr(cli.study, "run", run)
    return taken


def test_study_bare_ramps_are_in_the_spef_time_unit(tmp_path, study_ramps):
    path = one_kilohm_file(tmp_path / "nanoseconds.spef", unit="NS")
    done = onpole("study", "wire", str(path), "--ramps", "0.02", "200ps")
    assert done.returncode == 0
    assert study_ramps == [pytest.approx(20e-12), pytest.approx(200e-12)]


@pytest.mark.parametrize("ramp, expected", [
    ("20pz", "--ramps '20pz': 'pz' is not a time unit"),
    ("0", "--ramps '0': a ramp of zero time is a step, and the study's ngspice runs need a ramp that takes time"),
    ("-20ps", "--ramps '-20ps': a ramp time cannot be negative"),
    ("200e-12", "--ramps '200e-12': under a femtosecond, which is likely a unit slip; 200e-12 in the SPEF's time unit, "
                "1 NS, is 2e-19 s"),
], ids=["unknown unit", "zero", "negative", "seconds as a bare number"])
def test_study_ramp_error_names_the_option_and_the_text(tmp_path, study_ramps, ramp, expected):
    path = one_kilohm_file(tmp_path / "nanoseconds.spef", unit="NS")
    done = onpole("study", "wire", str(path), "--ramps", "20ps", f"--ramps={ramp}")
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1 and not study_ramps
    assert lines[0].startswith(f"onpole study: error: {expected}")


def test_study_bare_ramp_needs_one_time_unit(tmp_path, study_ramps):
    picoseconds = one_kilohm_file(tmp_path / "picoseconds.spef")
    nanoseconds = one_kilohm_file(tmp_path / "nanoseconds.spef", unit="NS")
    done = onpole("study", "wire", str(picoseconds), str(nanoseconds), "--ramps", "20")
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1 and not study_ramps
    assert lines[0] == (f"onpole study: error: --ramps: a bare number is in the SPEF files' time unit, and theirs "
                        f"differ (1 PS in {picoseconds}; 1 NS in {nanoseconds}); give each ramp with its unit, such "
                        f"as 20ps")
    given = onpole("study", "wire", str(picoseconds), str(nanoseconds), "--ramps", "20ps")
    assert given.returncode == 0 and study_ramps == [pytest.approx(20e-12)]


# Nets that the wire model cannot take

FAULTY = """\
*SPEF "IEEE 1481-1998"
*DESIGN "faulty"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM

*D_NET wire 60
*CONN
*I driver:Y O *D sky130_fd_sc_hd__inv_1
*I load:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 wire:1 10
2 load:A 50
*RES
1 driver:Y wire:1 500
2 wire:1 load:A 500
*END
"""

# Each fault: the text replacements that make it, the line that the message names, and its reason
POSITIVE = "the wire model needs a positive resistance"
AT_LEAST_ZERO = "the wire model needs 0 or more"
DRIVER = "needs one driving pin in *CONN (an instance output or an input port)"
FAULTS = {
    "negative resistance": ([("2 wire:1 load:A 500", "2 wire:1 load:A -12")], 18,
                            f"resistor 2 from node wire:1 to node load:A has -12 OHM; {POSITIVE}"),
    "zero resistance": ([("1 driver:Y wire:1 500", "1 driver:Y wire:1 0")], 17,
                        f"resistor 1 from node driver:Y to node wire:1 has 0 OHM; {POSITIVE}"),
    "negative resistance in KOHM": ([("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"), ("2 wire:1 load:A 500", "2 wire:1 load:A -0.012")],
                                    18, f"resistor 2 from node wire:1 to node load:A has -0.012 KOHM; {POSITIVE}"),
    "negative capacitance": ([("1 wire:1 10", "1 wire:1 -0.5")], 14,
                             f"capacitor 1 at node wire:1 has -0.5 FF; {AT_LEAST_ZERO}"),
    "negative capacitance in PF": ([("*C_UNIT 1 FF", "*C_UNIT 1 PF"), ("1 wire:1 10", "1 wire:1 -0.5")], 14,
                                   f"capacitor 1 at node wire:1 has -0.5 PF; {AT_LEAST_ZERO}"),
    "negative coupling": ([("2 load:A 50", "2 load:A 50\n3 wire:1 other:1 -2")], 16,
                          f"coupling capacitor 3 between node wire:1 and node other:1 has -2 FF; {AT_LEAST_ZERO}"),
    "capacitor at a node reached by no resistor": ([("2 load:A 50", "2 load:A 50\n3 wire:9 4")], 16,
                                                   "node wire:9 is not reached from the driver driver:Y through "
                                                   "resistors"),
    "resistors that the driver does not reach": ([("2 wire:1 load:A 500", "2 wire:1 load:A 500\n3 wire:2 wire:3 20")],
                                                 19, "node wire:2 is not reached from the driver driver:Y through "
                                                 "resistors, nor are 1 more nodes"),
    "unreached nodes, the first line's named": (
        [("2 load:A 50", "2 load:A 50\n3 wire:9 4"), ("2 wire:1 load:A 500", "2 wire:1 load:A 500\n3 wire:2 wire:3 20")],
        16, "node wire:9 is not reached from the driver driver:Y through resistors, nor are 2 more nodes"),
    "unreached nodes, the first line's named, other order": (
        [("2 load:A 50", "2 load:A 50\n3 wire:2 4"), ("2 wire:1 load:A 500", "2 wire:1 load:A 500\n3 wire:9 wire:8 20")],
        16, "node wire:2 is not reached from the driver driver:Y through resistors, nor are 2 more nodes"),
    "load pin reached by no resistor": (
        [("*I load:A I *D sky130_fd_sc_hd__inv_1", "*I load:A I *D sky130_fd_sc_hd__inv_1\n*I far:A I")],
        13, "node far:A is not reached from the driver driver:Y through resistors"),
    "resistor to nowhere": ([("2 wire:1 load:A 500", "2 wire:1 load:A 500\n3 load:A wire:4 30")], 19,
                            "resistor 3 from node load:A ends at node wire:4, which has no capacitor, no pin and "
                            "no other resistor"),
    "resistor loop closed before its last resistor": (
        [("2 wire:1 load:A 500", "2 wire:1 load:A 500\n3 driver:Y load:A 800")], 19,
        "resistors 1, 2 and 3 form a loop through node load:A"),
    "resistor loop closed by its last resistor": (
        [("2 wire:1 load:A 500", "2 wire:1 load:A 500\n3 load:A wire:1 800")], 19,
        "resistors 2 and 3 form a loop through node load:A"),
    "resistor to its own node": ([("2 wire:1 load:A 500", "2 wire:1 load:A 500\n3 wire:1 wire:1 5")], 19,
                                 "resistor 3 runs from node wire:1 to itself, a resistor loop"),
    "no driver": ([("*I driver:Y O", "*I driver:Y I")], 10, f"{DRIVER}, has none"),
    "two drivers": ([("*I load:A I", "*I load:A O")], 12, f"{DRIVER}, has driver:Y, load:A"),
}


def faulty_file(tmp_path, name):
    text = FAULTY
    for old, new in FAULTS[name][0]:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "faulty.spef"
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", FAULTS)
def test_faulty_net_names_file_line_and_reason(tmp_path, name):
    path = faulty_file(tmp_path, name)
    _, line, reason = FAULTS[name]
    done = onpole("wire", str(path), "--ramp", "20ps", "--no-pin-cap")
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.splitlines() == [f"onpole wire: error: {path}:{line}: net wire: {reason}"]


def test_the_fault_cases_are_sound_without_their_fault(tmp_path):
    path = tmp_path / "sound.spef"
    path.write_text(FAULTY)
    done = onpole("wire", str(path), "--ramp", "20ps", "--no-pin-cap")
    assert done.returncode == 0 and done.stderr == ""


# Compressed files and receiver pins

def test_gzip_compressed_spef_is_read_as_the_plain_file(tmp_path):
    plain = NETS / "development_tree.spef"
    packed = tmp_path / "development_tree.spef.gz"
    packed.write_bytes(gzip.compress(plain.read_bytes()))
    print(f"{packed}: {packed.stat().st_size} bytes packed, {plain.stat().st_size} plain")
    assert rows_of(str(packed), "--ramp", "20ps", "--no-pin-cap") == rows_of(str(plain), "--ramp", "20ps",
                                                                            "--no-pin-cap")


def test_truncated_gzip_spef_fails_naming_the_file(tmp_path):
    packed = tmp_path / "cut.spef.gz"
    packed.write_bytes(gzip.compress((NETS / "development_tree.spef").read_bytes())[:200])
    done = onpole("wire", str(packed), "--ramp", "20ps", "--no-pin-cap")
    assert done.returncode == 1
    assert done.stderr.splitlines() == [
        f"onpole wire: error: {packed}: gzip-compressed SPEF that does not unpack: Compressed file ended before the "
        f"end-of-stream marker was reached"]


def test_binary_file_fails_naming_the_file(tmp_path):
    path = tmp_path / "binary.spef"
    path.write_bytes(b"*SPEF \xff\xfe\n")
    done = onpole("wire", str(path), "--ramp", "20ps", "--no-pin-cap")
    assert done.returncode == 1
    assert done.stderr.splitlines() == [f"onpole wire: error: {path}: not a SPEF text file: byte 6 is not UTF-8"]


def test_receiver_pin_that_the_cell_lacks_lists_its_inputs(tmp_path):
    path = tmp_path / "pin.spef"
    path.write_text(FAULTY.replace("*I load:A I *D sky130_fd_sc_hd__inv_1", "*I load:Q I *D sky130_fd_sc_hd__a21oi_1")
                    .replace("load:A", "load:Q"))
    done = onpole("wire", str(path), "--ramp", "20ps")
    assert done.returncode == 1
    assert done.stderr.splitlines() == [
        f"onpole wire: error: {path}:12: net wire: load load:Q: sky130_fd_sc_hd__a21oi_1 has no input pin Q; "
        f"its input pins are A1, A2, B1"]
