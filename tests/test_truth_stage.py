"""Transistor-level stage truth against a plain deck and by hand"""

import itertools
import json
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from onpole import kit, ngspice, truth, waveform
from onpole.truth import StageTruthError
from onpole.wire import spef
from onpole.wire.spef import Connection, Net

NETS = Path(__file__).resolve().parent / "cases" / "nets"
CORNER = "tt_025C_1v80"
VDD = 1.8
PS = 1e-12
FEMTO = 1e-15
INV = "sky130_fd_sc_hd__inv_1"
NAND3 = "sky130_fd_sc_hd__nand3_2"
A21OI = "sky130_fd_sc_hd__a21oi_1"


@pytest.fixture(scope="module")
def thresholds():
    return kit.read_liberty_header(kit.liberty_path(CORNER)).thresholds


def ramp(thresholds, rises=True, slew=50 * PS):
    return waveform.ramp(rises, slew, VDD, thresholds, start=20 * PS)


def short_case(thresholds, rises=True):
    """inv_1 driving the first net of the short development set, a 44 um met1 line into a21oi_1 pin B1."""
    net = spef.read(NETS / "development_short.spef").nets[0]
    return truth.Case(INV, "A", {}, CORNER, ramp(thresholds, rises), net, truth.receivers_of(net))


def lumped_net(load_cell=INV, load_pin="A", driver_cell=INV):
    """5 fF at the driver's output, and one receiver 1 ohm away with no capacitance of the wire."""
    load = f"u2:{load_pin}"
    connections = [Connection("u1:Y", "I", "O", driver_cell), Connection(load, "I", "I", load_cell)]
    return Net("lumped", 5 * FEMTO, connections, [("u1:Y", 5 * FEMTO)], [], [("u1:Y", load, 1.0)])


def lumped_case(thresholds, rises=True, **net):
    built = lumped_net(**net)
    return truth.Case(INV, "A", {}, CORNER, ramp(thresholds, rises), built, truth.receivers_of(built))


# Cell logic

@pytest.mark.parametrize("cell, inputs, function", [
    (INV, ("A",), lambda a: 1 - a),
    (NAND3, ("A", "B", "C"), lambda a, b, c: 1 - (a & b & c)),
    (A21OI, ("A1", "A2", "B1"), lambda a1, a2, b1: 1 - ((a1 & a2) | b1)),
], ids=["inv_1", "nand3_2", "a21oi_1"])
def test_logic_by_hand(cell, inputs, function):
    circuit, _ = truth.subcircuit(cell)
    found, tables = truth.logic(circuit)
    expected = {bits: function(*bits) for bits in itertools.product((0, 1), repeat=len(inputs))}
    print(f"{cell}: {tables}")
    assert found == inputs and tables == {"Y": expected}


@pytest.mark.parametrize("cell, pin, state", [
    (A21OI, "A1", {"A2": 1, "B1": 0}),
    (A21OI, "B1", {"A1": 0, "A2": 0}),
    (NAND3, "B", {"A": 1, "C": 1}),
    (INV, "A", {}),
], ids=["a21oi_1 A1", "a21oi_1 B1, first of three", "nand3_2 B", "inv_1 A"])
def test_passing_state(cell, pin, state):
    found = truth.passing_state(cell, pin)
    print(f"{cell} pin {pin}: side inputs {found}")
    assert found == state


def test_cell_with_feedback_is_refused():
    with pytest.raises(StageTruthError, match="only static CMOS") as caught:
        truth.logic(truth.subcircuit("sky130_fd_sc_hd__dfxtp_1")[0])
    print(caught.value)


# Deck

def test_receiver_held_to_pass_the_edge(thresholds):
    case = lumped_case(thresholds, load_cell=A21OI, load_pin="A1")
    text, nodes = truth.stage_deck(case)
    lines = text.splitlines()
    instance = next(line for line in lines if line.startswith("Xr0 "))
    print(instance)

    # Take the ports in the kit netlist's order A1 A2 B1 VGND VNB VPB VPWR Y
    assert instance.split() == ["Xr0", nodes["u2:A1"], "vpwr", "0", "0", "0", "vpwr", "vpwr", "r0_y", A21OI]
    assert "Cr0_y r0_y 0 5e-15" in lines
    assert next(line for line in lines if line.startswith("Xdriver ")).split() == [
        "Xdriver", "input", "0", "0", "vpwr", "vpwr", nodes["u1:Y"], INV]
    assert f"write stage.raw v(input) v({nodes['u1:Y']}) v({nodes['u2:A1']})" in lines

    # Refuse a side state that blocks the edge
    case.receiver_states = {"u2:A1": {"A2": 0, "B1": 0}}
    with pytest.raises(StageTruthError, match="reaches no output") as caught:
        truth.stage_deck(case)
    print(caught.value)


def test_run_length_by_hand(thresholds):
    # A rising input pulls the output down through one nfet of W/L 0.65/0.15, into 5 fF and the receiver's gates
    case = lumped_case(thresholds)
    resistance = truth.SQUARE_RESISTANCE["nfet"] * 0.15 / 0.65
    gates = truth.GATE_CAPACITANCE * (0.65 * 0.15 + 1.0 * 0.15)
    stop = case.waveform.times[-1] + truth.RUN_TIME_CONSTANTS * resistance * (5 * FEMTO + gates)
    text, _ = truth.stage_deck(case)
    found = float(re.search(r"^\.tran 1e-12 (\S+) 0 1e-12$", text, re.MULTILINE).group(1))
    print(f"stop {found / PS:.6f} ps, by hand {stop / PS:.6f} ps")
    assert found == pytest.approx(stop, rel=1e-12)


@pytest.mark.parametrize("cell, values, ohms", [
    (INV, {"A": 1}, 23e3 * 0.15 / 0.65),
    (INV, {"A": 0}, 79e3 * 0.15 / 1.0),
    (NAND3, {"A": 1, "B": 1, "C": 1}, 3 * 23e3 * 0.15 / 0.65 / 2),
    (A21OI, {"A1": 0, "A2": 1, "B1": 0}, 2 * 79e3 * 0.15 / 1.0),
], ids=["inv_1 pull-down", "inv_1 pull-up", "nand3_2 three pairs in series", "a21oi_1 two pfets in series"])
def test_drive_resistance_by_hand(cell, values, ohms):
    circuit, sizes = truth.subcircuit(cell)
    found = truth._drive_resistance(circuit, sizes, values, "Y")
    print(f"{cell} with {values}: {found:.3f} ohm, by hand {ohms:.3f} ohm")
    assert found == pytest.approx(ohms, rel=1e-12)


def test_step_limit(thresholds, monkeypatch):
    case = lumped_case(thresholds)
    text, _ = truth.stage_deck(case)
    steps = float(re.search(r"^\.tran 1e-12 (\S+) ", text, re.MULTILINE).group(1)) / truth.MAX_STEP
    monkeypatch.setattr(truth, "STEP_LIMIT", math.ceil(steps))
    truth.stage_deck(case)
    monkeypatch.setattr(truth, "STEP_LIMIT", math.floor(steps))
    with pytest.raises(StageTruthError, match="above the limit") as caught:
        truth.stage_deck(case)
    print(f"{steps:.2f} steps: {caught.value}")


# Failing cases

def pdk_without_netlist(folder):
    """A kit folder with the real Liberty and models but no cell netlist."""
    real = kit.pdk_root()
    library = folder / "sky130A" / "libs.ref" / kit.LIBRARY
    library.mkdir(parents=True)
    (library / "lib").symlink_to(real / "libs.ref" / kit.LIBRARY / "lib")
    (folder / "sky130A" / "libs.tech").symlink_to(real / "libs.tech")
    return folder


@pytest.mark.parametrize("change, words", [
    (lambda case: setattr(case, "receivers", {"u2:A": "sky130_fd_sc_hd__nosuch_1"}),
     "load u2:A: cell sky130_fd_sc_hd__nosuch_1: .*no subcircuit sky130_fd_sc_hd__nosuch_1"),
    (lambda case: (setattr(case, "cell", "sky130_fd_sc_hd__nosuch_1"), setattr(case.net.connections[0], "cell", None)),
     "cell sky130_fd_sc_hd__nosuch_1: .*no subcircuit"),
    (lambda case: setattr(case, "receivers", {"u2:A": None}), "load u2:A has no cell"),
    (lambda case: setattr(case, "receivers", {}), r"missing \['u2:A'\]"),
    (lambda case: setattr(case, "cell", NAND3), "driver u1:Y is a sky130_fd_sc_hd__inv_1, not a"),
    (lambda case: setattr(case, "state", {"B": 1}), "side state"),
    (lambda case: setattr(case, "corner", "nokit_025C_1v80"), "no process 'nokit'"),
], ids=["load cell not in the netlist", "unknown driver cell", "port load", "load left out", "driver cell differs",
        "stray side input", "corner of no kit process"])
def test_bad_case_fails(thresholds, change, words):
    case = lumped_case(thresholds)
    change(case)
    with pytest.raises((StageTruthError, kit.KitError), match=words) as caught:
        truth.stage_deck(case)
    print(caught.value)


def test_missing_netlist_fails(thresholds, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_without_netlist(tmp_path)))
    with pytest.raises(kit.KitError, match="kit netlist not found") as caught:
        truth.stage_deck(lumped_case(thresholds))
    print(caught.value)


# Runs

@pytest.fixture(scope="module")
def short_build(run_folder, thresholds, tmp_path_factory):
    """The short net's truth, run once into a build folder of this module's own."""
    build = tmp_path_factory.mktemp("build")
    return build, truth.stage_truth(short_case(thresholds), build=build)


@pytest.mark.ngspice
def test_short_net(short_build):
    _, results = short_build
    driving = results["driving_point"]
    load = results["receivers"]["short_1000_load1:B1"]
    for name, measured in (("driving point", driving), ("a21oi_1 B1", load)):
        print(f"{name}: delay {measured['delay_s'] / PS:.4f} ps, slew {measured['slew_s'] / PS:.4f} ps, "
              f"crossings {measured['crossings']}, bumps {measured['bumps']}")
        assert measured["failure"] is None and measured["bumps"] == [] and len(measured["crossings"]) == 1
        assert measured["slew_s"] > 0
    assert 0 < driving["delay_s"] < load["delay_s"]


@pytest.mark.ngspice
def test_cache(short_build, thresholds, counted_runs):
    build, first = short_build
    files = list((build / "truth" / "stage").glob("*.json"))
    stamp = files[0].stat().st_mtime_ns

    # Read the second call from the file
    second = truth.stage_truth(short_case(thresholds), build=build)
    print(f"second call, {len(counted_runs)} ngspice runs")
    assert second == first and counted_runs == [] and len(files) == 1
    assert files[0].stat().st_mtime_ns == stamp
    stored = json.loads(files[0].read_text())
    assert files[0].stem == stored["key"] == truth.key(short_case(thresholds))
    assert (stored["net"], stored["cell"], stored["edge"], stored["output_edge"]) == (
        "short_1000", INV, "rise", "fall")
    assert stored["receivers"]["short_1000_load1:B1"] == {"cell": A21OI, "pin": "B1", "state": {"A1": 0, "A2": 0}}

    # Miss on a changed waveform, receiver state or element
    keys = {truth.key(short_case(thresholds))}
    changed = short_case(thresholds)
    changed.waveform = ramp(thresholds, slew=51 * PS)
    keys.add(truth.key(changed))
    changed = short_case(thresholds)
    changed.receiver_states = {"short_1000_load1:B1": {"A1": 1, "A2": 0}}
    keys.add(truth.key(changed))
    changed = short_case(thresholds)
    changed.net.caps[0] = (changed.net.caps[0][0], changed.net.caps[0][1] * 1.001)
    keys.add(truth.key(changed))
    print(f"{len(keys)} keys for 4 cases")
    assert len(keys) == 4


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("short_1000_load1:B1", "other:A"),
    lambda text: re.sub(r'"delay_s": ([^,\n]+)', r'"delay_s": "\1"', text),
], ids=["cut short", "wrong load", "value not a number"])
@pytest.mark.ngspice
def test_garbled_cache_file(short_build, thresholds, tmp_path, garble):
    build, _ = short_build
    copy = tmp_path / "build"
    shutil.copytree(build, copy)
    path = next((copy / "truth" / "stage").glob("*.json"))
    path.write_text(garble(path.read_text()))
    with pytest.raises(StageTruthError, match="garbled") as caught:
        truth.stage_truth(short_case(thresholds), build=copy)
    print(caught.value)


def glitch(thresholds):
    """A rising ramp whose input dips to 0 V and back over 400 ps, 100 ps after the edge."""
    return waveform.ramp_with_glitch(True, 50 * PS, VDD, thresholds, 20 * PS, "after", 1.0, 400 * PS, 100 * PS)


def plain_deck(thresholds):
    """inv_1 into 5 fF with an inv_1 receiver 1 ohm away, one copy for each input waveform, written out by hand.

    Each copy measures the 50 % delays and the 20 to 80 % slews of its driver output and receiver input, and the
    glitch copy the bump's later 50 % crossings and the highest output after its edge.
    """
    sources = {"rise": ramp(thresholds, True), "fall": ramp(thresholds, False), "glitch": glitch(thresholds)}
    lines = ["* inv_1 into a lumped 5 fF", *kit.model_lines("tt"), f".include {kit.netlist_path()}",
             ".option scale=1e-6", ".temp 25", "Vvpwr vpwr 0 dc 1.8"]
    for name, source in sources.items():
        points = " ".join(f"{t!r} {v!r}" for t, v in zip(source.times.tolist(), source.volts.tolist()))
        lines += [f"Vin_{name} in_{name} 0 pwl({points})",
                  f"Xdriver_{name} in_{name} 0 0 vpwr vpwr out_{name} {INV}",
                  f"Cout_{name} out_{name} 0 5f",
                  f"Rwire_{name} out_{name} far_{name} 1",
                  f"Xload_{name} far_{name} 0 0 vpwr vpwr y_{name} {INV}",
                  f"Cy_{name} y_{name} 0 5f"]
    lines += [".tran 1p 1000p 0 1p", ".control", "run"]
    for name, edge, output in (("rise", "rise", "fall"), ("fall", "fall", "rise"), ("glitch", "rise", "fall")):
        first, second = (0.36, 1.44) if output == "rise" else (1.44, 0.36)
        for node in ("out", "far"):
            lines.append(f"meas tran delay_{node}_{name} trig v(in_{name}) val=0.9 {edge}=1 "
                         f"targ v({node}_{name}) val=0.9 {output}=1")
            lines.append(f"meas tran slew_{node}_{name} trig v({node}_{name}) val={first} {output}=1 "
                         f"targ v({node}_{name}) val={second} {output}=1")
    ramp_end = float(sources["glitch"].times[2])
    lines.append(f"meas tran peak_out_glitch max v(out_glitch) from={ramp_end + 100 * PS!r} to=1000p")
    lines += [f"meas tran cross{number}_out_glitch when v(out_glitch)=0.9 cross={number}" for number in (2, 3)]
    lines += ["write plain.raw v(out_rise)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
def test_lumped_load_against_plain_deck(run_folder, thresholds):
    run = ngspice.run(plain_deck(thresholds), "plain")
    log = run.log.read_text()

    def plain(name):
        return float(re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE).group(1))

    # Compare delays and slews on both edges and under the glitch
    found = {}
    for name, source in (("rise", ramp(thresholds, True)), ("fall", ramp(thresholds, False)),
                         ("glitch", glitch(thresholds))):
        case = lumped_case(thresholds)
        case.waveform = source
        found[name] = truth.stage_truth(case, build=run_folder / "build")
        for node, measured in (("out", found[name]["driving_point"]), ("far", found[name]["receivers"]["u2:A"])):
            for figure in ("delay", "slew"):
                expected = plain(f"{figure}_{node}_{name}")
                print(f"{name} input, {node}: {figure} {measured[f'{figure}_s'] / PS:.4f} ps, plain deck "
                      f"{abs(expected) / PS:.4f} ps")
                assert measured[f"{figure}_s"] == pytest.approx(abs(expected), rel=0.01)

    # Compare the bump after the edge and its crossings
    bumps = found["glitch"]["driving_point"]["bumps"]
    crossings = found["glitch"]["driving_point"]["crossings"]
    expected = [plain(f"cross{number}_out_glitch") for number in (2, 3)]
    print(f"glitch: bumps {bumps}, plain deck peak {plain('peak_out_glitch'):.6f} V")
    print(f"glitch: crossings {[round(t / PS, 4) for t in crossings]} ps, plain deck later ones "
          f"{[round(t / PS, 4) for t in expected]} ps")
    assert found["rise"]["driving_point"]["bumps"] == [] and len(bumps) == 1
    assert bumps[0][1] == pytest.approx(plain("peak_out_glitch"), rel=0.01)
    assert len(crossings) == 3 and crossings[1:] == pytest.approx(expected, abs=0.1 * PS)


@pytest.mark.ngspice
def test_cases_on_a_pool(run_folder, thresholds, tmp_path):
    cases = [lumped_case(thresholds, rises) for rises in (True, False)]
    with ngspice.executor(2, base=tmp_path / "run") as pool:
        results = truth.stage_truths(cases, pool, build=tmp_path / "pool")
        alone = [truth.stage_truth(case, build=tmp_path / "pool") for case in cases]
        print(f"{len(results)} cases on 2 workers: "
              f"{[round(r['driving_point']['delay_s'] / PS, 4) for r in results]} ps")
        assert results == alone
        assert {path.name for path in (tmp_path / "run" / f"pid{os.getpid()}").iterdir()} <= {"worker0", "worker1"}

        # Name the first failing case
        cases.insert(1, lumped_case(thresholds, load_cell="sky130_fd_sc_hd__nosuch_1"))
        with pytest.raises(StageTruthError, match=r"stage truth 1 \(net lumped, sky130_fd_sc_hd__inv_1 pin A\)"):
            truth.stage_truths(cases, pool, build=tmp_path / "pool")


def wrap_ngspice(folder, monkeypatch, after):
    """Put an ngspice on PATH that runs the real one and then does after in the run folder."""
    real = shutil.which("ngspice")
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\n"{real}" "$@" || exit $?\n{after}\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.ngspice
def test_garbled_raw_file(run_folder, thresholds, tmp_path, monkeypatch):
    wrap_ngspice(tmp_path / "bin", monkeypatch, "printf 'Titel: stage\\nBinary:\\n' > stage.raw")
    with pytest.raises(ngspice.NgspiceError, match="header line is garbled") as caught:
        truth.stage_truth(lumped_case(thresholds), build=tmp_path)
    print(caught.value.reason)
    assert not list((tmp_path / "truth" / "stage").glob("*.json"))


@pytest.mark.ngspice
def test_settling_and_its_extension_limit(run_folder, thresholds, tmp_path, monkeypatch, counted_runs):
    # Half the run length leaves the output short of settling; twice that settles it
    monkeypatch.setattr(truth, "RUN_TIME_CONSTANTS", truth.RUN_TIME_CONSTANTS / 8)
    monkeypatch.setattr(truth, "EXTENSION_LIMIT", 0)
    with pytest.raises(StageTruthError, match="more than 0.1 of the supply from its final level") as caught:
        truth.stage_truth(lumped_case(thresholds), build=tmp_path)
    print(caught.value)
    monkeypatch.setattr(truth, "EXTENSION_LIMIT", 1)
    truth.stage_truth(lumped_case(thresholds), build=tmp_path)
    stored = json.loads(next((tmp_path / "truth" / "stage").glob("*.json")).read_text())
    print(f"{len(counted_runs)} runs, the last with {stored['extensions']} extension to {stored['stop_s'] / PS:.3f} ps")
    assert len(counted_runs) == 3 and stored["extensions"] == 1
