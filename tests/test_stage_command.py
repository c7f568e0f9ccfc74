"""The onpole stage command"""

import json
from pathlib import Path

import pytest

from in_process import onpole
from onpole.wire import spef

ROOT = Path(__file__).resolve().parent.parent
SHORT = "tests/cases/nets/development_short.spef"
INVERTER = "sky130_fd_sc_hd__inv_1"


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
        for key in ("net", "load", "input_edge", "order", "model", "delay_s", "slew_s"):
            assert key in row, key
        assert row["net"] == net.name and row["model"] in ("s2p", "prima")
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
