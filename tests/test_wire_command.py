"""The onpole wire command"""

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


def test_times_are_printed_in_the_header_unit(tmp_path):
    path = one_kilohm_file(tmp_path / "nanoseconds.spef", unit="NS")
    done = onpole("wire", str(path), "--ramp", "0", "--no-pin-cap")
    print(done.stdout)
    assert done.returncode == 0
    assert "times in NS" in done.stdout
    line = next(text for text in done.stdout.splitlines() if text.strip().startswith("load:A"))
    values = line.split()
    print(f"load, product, table, root, [2/2], prima, Elmore: {values[:7]}")
    assert float(values[6]) == pytest.approx(0.05, rel=1e-3)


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
