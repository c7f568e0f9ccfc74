"""OpenSTA reads the SPEF that onpole writes"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from onpole import kit
from onpole.wire import spef
from onpole.wire.spef import Connection, Net, Spef

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "nets"
SCRIPT = ROOT / "tests" / "spef_read.tcl"
CORNER = "tt_025C_1v80"
NUMBER = r"\d+\.?\d*(?:[eE][-+]?\d+)?"

VERILOG = """\
module top (in1, in2, out1, out2, out3);
  input in1;
  input in2;
  output out1;
  output out2;
  output out3;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(in1), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(out1));
  sky130_fd_sc_hd__nand3_2 u3 (.A(in2), .B(n1), .C(in2), .Y(out2));
  sky130_fd_sc_hd__inv_1 u4 (.A(in2), .Y(n2));
  sky130_fd_sc_hd__a21oi_1 u5 (.A1(n2), .A2(in1), .B1(in1), .Y(out3));
endmodule
"""


def hand_design():
    """An inverter driving two inputs through an RC tree, coupled to a second net, and one output port net.

    The coupling capacitor is listed in n1 only; the writer puts it in both nets.
    """
    first = Net("n1", 6.5e-15, [
        Connection("u1:Y", "I", "O", cell="sky130_fd_sc_hd__inv_1"),
        Connection("u2:A", "I", "I", cell="sky130_fd_sc_hd__inv_1", load=2.2e-15),
        Connection("u3:B", "I", "I", cell="sky130_fd_sc_hd__nand3_2", load=4.4e-15),
    ], caps=[("n1:1", 2e-15), ("n1:2", 3e-15), ("n1:3", 1e-15)], couplings=[("n1:2", "n2:1", 0.5e-15)],
        resistors=[("u1:Y", "n1:1", 10.0), ("n1:1", "n1:2", 100.0), ("n1:2", "u2:A", 20.0),
                   ("n1:1", "n1:3", 50.0), ("n1:3", "u3:B", 5.0)])
    second = Net("n2", 2.5e-15, [Connection("u4:Y", "I", "O"), Connection("u5:A1", "I", "I")],
                 caps=[("n2:1", 2e-15)], resistors=[("u4:Y", "n2:1", 30.0), ("n2:1", "u5:A1", 30.0)])
    port = Net("out1", 1e-15, [Connection("u2:Y", "I", "O"), Connection("out1", "P", "O")],
               caps=[("out1", 1e-15)], resistors=[("u2:Y", "out1", 10.0)])
    ports = [("in1", "I"), ("in2", "I"), ("out1", "O"), ("out2", "O"), ("out3", "O")]
    return Spef("top", {}, ports=ports, nets=[first, second, port])


def sta_problems(spef_path, verilog_path):
    """Read one SPEF file with OpenSTA; return what is wrong with the read and the compared values, one line each."""
    if shutil.which("sta") is None:
        return ["sta (OpenSTA) is not on PATH"], []
    if not verilog_path.is_file():
        return [f"{verilog_path}: netlist not found beside {spef_path.name}"], []
    design = spef.read(spef_path)
    notes = [f"sta reads {spef_path.name} with {verilog_path.name}, design {design.design}, {len(design.nets)} nets"]

    # Run the read script
    environment = dict(
        os.environ,
        ONPOLE_LIBERTY=str(kit.liberty_path(CORNER)),
        ONPOLE_VERILOG=str(verilog_path),
        ONPOLE_DESIGN=design.design,
        ONPOLE_SPEF=str(spef_path),
        ONPOLE_NETS=" ".join(net.name for net in design.nets),
    )
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr

    # Collect the problems
    problems = [f"{spef_path.name}: {line.strip()}" for line in output.splitlines()
                if re.search("warning|error", line, re.IGNORECASE)]
    if done.returncode != 0:
        problems.append(f"{spef_path.name}: sta exit status {done.returncode}")
    problems += annotation_problems(spef_path.name, output, design)
    problems += capacitance_problems(spef_path.name, output, design, notes)
    return problems, notes


def annotation_problems(name, output, design):
    """A partially annotated driver, or an unannotated driver of a SPEF net."""
    found = {}
    current = None
    for line in output.splitlines():
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if match:
            current = found[match.group(2)] = (int(match.group(1)), {})
        elif current is not None and re.fullmatch(r" \S+", line):
            current[1][line.strip()] = []
        elif current is not None and current[1] and re.fullmatch(r"  \S+", line):
            current[1][list(current[1])[-1]].append(line.strip())
        else:
            current = None
    if set(found) != {"unannotated", "partially unannotated"}:
        return [f"{name}: report_parasitic_annotation printed no driver counts"]

    # Check the counts and the drivers of the SPEF's nets
    problems = []
    for kind, (count, drivers) in found.items():
        if count != len(drivers):
            problems.append(f"{name}: {count} {kind} drivers counted, {len(drivers)} listed")
    for driver, loads in found["partially unannotated"][1].items():
        problems.append(f"{name}: partially unannotated driver {driver}, loads {', '.join(loads)} not reached")
    delimiter = design.header.get("DELIMITER", ":")
    for net in design.nets:
        try:
            driver = net.driver()
        except spef.WireError as error:
            problems.append(f"{name}: {error}")
            continue
        instance, _, pin = driver.name.rpartition(delimiter)
        pin_name = f"{instance}/{pin}" if driver.kind == "I" else driver.name
        if pin_name in found["unannotated"][1]:
            problems.append(f"{name}: driver {pin_name} of net {net.name} is unannotated")
    return problems


def capacitance_problems(name, output, design, notes):
    """report_net's wire capacitance against the sum of the net's grounded and coupling capacitors."""
    reported = {}
    net_name = None
    for line in output.splitlines():
        if line.startswith("Net "):
            net_name = line.split(None, 1)[1].strip()
        match = re.fullmatch(rf"\s*Wire capacitance: ({NUMBER})(?:-({NUMBER}))?", line)
        if match and net_name is not None:
            reported[net_name] = [float(value) for value in match.groups() if value is not None]
    problems = []
    for net in design.nets:
        expected = (sum(value for _, value in net.caps) + sum(value for *_, value in net.couplings)) / 1e-15
        total = net.total_cap / 1e-15
        values = reported.get(net.name)
        notes.append(f"  {net.name}: wire capacitance {expected:.6f} fF from the SPEF, {values} fF from report_net,"
              f" *D_NET total {total:.6f} fF")
        if values is None:
            problems.append(f"{name}: report_net printed no wire capacitance for net {net.name}")
        elif any(abs(value - expected) > 2e-6 + 1e-6 * expected for value in values):
            problems.append(f"{name}: net {net.name} wire capacitance {values} fF in OpenSTA, {expected:.6f} fF in the SPEF")
        if abs(total - expected) > 1e-9 * max(expected, 1.0):
            problems.append(f"{name}: net {net.name} *D_NET total {total:.6f} fF, capacitors sum to {expected:.6f} fF")
    return problems


def write_case(folder, design, name_map=False, stem="top"):
    spef_path, verilog_path = folder / f"{stem}.spef", folder / f"{stem}.v"
    spef.write(spef_path, design, ["written by tests/test_spef_sta.py"], name_map=name_map)
    verilog_path.write_text(VERILOG)
    return spef_path, verilog_path


@pytest.mark.parametrize("name_map", [False, True], ids=["names", "name map"])
def test_hand_case_reads_without_warnings(tmp_path, name_map):
    problems, notes = sta_problems(*write_case(tmp_path, hand_design(), name_map))
    print("\n".join(notes + problems))
    assert problems == []


def test_generated_cases_read_without_warnings():
    files = sorted(CASES.glob("*.spef"))
    print(f"{len(files)} SPEF files under {CASES}")
    assert files, f"no SPEF file under {CASES}"

    # Run two sta processes at a time; each spends most of its second reading the Liberty
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda path: sta_problems(path, path.with_suffix(".v")), files))
    problems = []
    for file_problems, notes in results:
        print("\n".join(notes + file_problems))
        problems += file_problems
    assert problems == []


# Faults that the check must catch

def internal_node_not_numbered(design):
    net = design.net("n1")
    net.caps = [(node.replace("n1:3", "n1:x"), value) for node, value in net.caps]
    net.resistors = [(a.replace("n1:3", "n1:x"), b.replace("n1:3", "n1:x"), value) for a, b, value in net.resistors]


def load_not_reached(design):
    design.net("n1").resistors.pop()


def coupling_to_unknown_net(design):
    design.net("n1").couplings = [("n1:2", "n9:1", 0.5e-15)]
    design.net("n2").total_cap = 2e-15


def total_not_the_sum(design):
    design.net("n2").total_cap = 2e-15


@pytest.mark.parametrize("fault, expected", [
    (internal_node_not_numbered, "Warning 1654"),
    (load_not_reached, "partially unannotated driver u1/Y, loads u3/B not reached"),
    (coupling_to_unknown_net, "net n9 not found"),
    (total_not_the_sum, "net n2 *D_NET total 2.000000 fF, capacitors sum to 2.500000 fF"),
], ids=["internal node not numbered", "load not reached", "coupling to an unknown net", "total not the sum"])
def test_check_catches(tmp_path, fault, expected):
    design = hand_design()
    fault(design)
    problems, notes = sta_problems(*write_case(tmp_path, design))
    print("\n".join(notes + problems))
    assert any(expected in problem for problem in problems)


def test_check_fails_without_netlist(tmp_path):
    spef_path, verilog_path = write_case(tmp_path, hand_design())
    verilog_path.unlink()
    problems, _ = sta_problems(spef_path, verilog_path)
    print(problems)
    assert problems == [f"{verilog_path}: netlist not found beside top.spef"]


def test_check_fails_without_sta(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    problems, _ = sta_problems(*write_case(tmp_path, hand_design()))
    print(problems)
    assert problems == ["sta (OpenSTA) is not on PATH"]


# The check on canned report text

ANNOTATION = """\
Found 2 unannotated drivers.
 in1
 u1/Y
Found 0 partially unannotated drivers.
Net n1
 Wire capacitance: 6.500000-6.500000
Net n2
 Wire capacitance: 2.500000
Net out1
 Wire capacitance: 1.000000
"""


def as_written():
    """The hand design as the writer puts it in the file, with the coupling capacitor in both nets."""
    design = hand_design()
    design.net("n2").couplings.append(("n2:1", "n1:2", 0.5e-15))
    return design


def test_check_catches_an_unannotated_driver():
    problems = annotation_problems("top.spef", ANNOTATION, hand_design())
    print(problems)
    assert problems == ["top.spef: driver u1/Y of net n1 is unannotated"]


def test_check_catches_a_count_that_differs_from_the_list():
    problems = annotation_problems("top.spef", ANNOTATION.replace("Found 2", "Found 3"), hand_design())
    print(problems)
    assert "top.spef: 3 unannotated drivers counted, 2 listed" in problems


def test_check_catches_a_missing_annotation_report():
    problems = annotation_problems("top.spef", ANNOTATION.replace("Found 0 partially", "Found 0 partly"), hand_design())
    print(problems)
    assert problems == ["top.spef: report_parasitic_annotation printed no driver counts"]


@pytest.mark.parametrize("text, expected", [
    (ANNOTATION.replace(" Wire capacitance: 2.500000\n", ""), "report_net printed no wire capacitance for net n2"),
    (ANNOTATION.replace("6.500000-6.500000", "6.500000-6.500100"), "net n1 wire capacitance [6.5, 6.5001] fF in OpenSTA"),
    (ANNOTATION.replace("6.500000-6.500000", "6.499900-6.500000"), "net n1 wire capacitance [6.4999, 6.5] fF in OpenSTA"),
], ids=["missing", "rise high", "fall low"])
def test_check_catches_a_wire_capacitance(text, expected):
    problems = capacitance_problems("top.spef", text, as_written(), [])
    print(problems)
    assert any(expected in problem for problem in problems)
    assert capacitance_problems("top.spef", ANNOTATION, as_written(), []) == []
