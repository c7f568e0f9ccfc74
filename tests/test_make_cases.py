"""Test net generator tests"""

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from onpole.wire import spef

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "nets"
STAGES = ROOT / "tests" / "cases" / "stages"
TOOL = ROOT / "tools" / "make_cases.py"
SPEC = importlib.util.spec_from_file_location("make_cases", TOOL)
make_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_cases)

FEMTO = 1e-15
PICO = 1e-12


def generator(*words, env=None):
    command = [sys.executable, str(TOOL), *words]
    print(" ".join(command[1:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    print(done.stdout + done.stderr)
    return done


def test_committed_files_are_the_generator_output(tmp_path):
    done = generator("--out", str(tmp_path / "nets"), "--stages-out", str(tmp_path / "stages"))
    assert done.returncode == 0
    assert "validation_tree: 12 nets (tree 12)" in done.stdout
    assert "review: 6 nets (star 3, tree 1, resistive 1, long 1)" in done.stdout
    assert "light: 4 nets (short 4)" in done.stdout
    assert "development stages: 60" in done.stdout

    # Compare every file byte for byte
    for folder, committed_folder in ((tmp_path / "nets", CASES), (tmp_path / "stages", STAGES)):
        written = sorted(path.name for path in folder.iterdir())
        committed = sorted(path.name for path in committed_folder.iterdir())
        assert written == committed
        for name in written:
            print(f"compare {name}")
            assert (folder / name).read_bytes() == (committed_folder / name).read_bytes(), \
                f"{name} differs from the generator's output"


def test_stage_set_covers_every_class_cell_pin_and_waveform():
    stages = [stage for stage in json.loads((STAGES / "development.json").read_text())["stages"]
              if not stage["name"].startswith("light_")]
    drivers = {}
    for path in CASES.glob("development_*.spef"):
        drivers.update({net.name: net.driver().cell for net in spef.read(path).nets})
    combinations = {(stage["class"], stage["cell"], stage["pin"]) for stage in stages}
    print(f"{len(stages)} stages, {len(combinations)} class, cell and pin combinations")
    assert len(combinations) == len(stages) == 6 * 7
    assert {stage["waveform"] for stage in stages} == {"ramp", "tail", "glitch"}
    for stage in stages:
        assert drivers[stage["net"]] == stage["cell"], stage["name"]
    sample = [stage for stage in stages if stage["sample"]]
    print("sample: " + ", ".join(f"{s['name']} {s['class']} {s['cell']} {s['waveform']}" for s in sample))
    assert sorted(stage["class"] for stage in sample) == sorted(make_cases.classes.CLASSES)
    assert {stage["waveform"] for stage in sample} == {"ramp", "tail", "glitch"}
    assert {stage["cell"] for stage in sample} == set(make_cases.CELLS)


def test_light_stages_cover_each_listed_arc_fast_and_slow():
    stages = [stage for stage in json.loads((STAGES / "development.json").read_text())["stages"]
              if stage["name"].startswith("light_")]
    nets = {net.name: net for net in spef.read(CASES / "light.spef").nets}
    print(f"{len(stages)} light-load stages on {len(nets)} lone capacitors")
    assert len(stages) == 4 * 4 + 2
    for cell, pin, state in make_cases.LIGHT_ARCS:
        points = {(s["edge"], s["slew_s"]) for s in stages if (s["cell"], s["pin"], s["state"]) == (cell, pin, state)}
        assert {(edge, slew) for edge in ("rise", "fall") for slew in (10e-12, 1500e-12)} <= points
    for stage in stages:
        net = nets[stage["net"]]
        assert net.driver().cell == stage["cell"] and net.loads() == []
        assert stage["class"] == make_cases.classes.classify(net) == "short"
        assert not stage["sample"]


# The platform's RC file

def setrc_text():
    return make_cases.setrc_path().read_text()


def test_setrc_values_in_si_units():
    technology = make_cases.read_setrc(make_cases.setrc_path())
    print(technology)
    assert technology.resistance["li1"] == pytest.approx(71.76)
    assert technology.capacitance["met1"] == pytest.approx(0.172375 * FEMTO)
    assert technology.via["mcon"] == pytest.approx(9.249146)


@pytest.mark.parametrize("layer", ["met2", "mcon"])
def test_setrc_missing_layer_fails(tmp_path, layer):
    path = tmp_path / "setRC.tcl"
    path.write_text("".join(line for line in setrc_text().splitlines(True) if f" {layer} " not in line))
    with pytest.raises(make_cases.CaseError) as error:
        make_cases.read_setrc(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}: no 'set_layer_rc -")
    assert f" {layer}' line" in str(error.value)


@pytest.mark.parametrize("old, new", [
    ("-resistance 8.929e-04", "-resistance eight"),
    ("-capacitance 1.499e-04", "-capacitance -1.499e-04"),
    ("-capacitance 1.499e-04", "-capacity 1.499e-04"),
    ("-resistance 7.176e-02", ""),
], ids=["not a number", "negative", "unknown option", "missing resistance"])
def test_setrc_garbled_line_fails_with_file_and_line(tmp_path, old, new):
    text = setrc_text()
    assert old in text
    lines = text.splitlines(True)
    number = next(position for position, line in enumerate(lines, 1) if old in line)
    path = tmp_path / "setRC.tcl"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(make_cases.CaseError) as error:
        make_cases.read_setrc(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}:{number}: ")


def test_missing_setrc_and_flow_home_fail(tmp_path):
    with pytest.raises(make_cases.CaseError) as error:
        make_cases.read_setrc(tmp_path / "setRC.tcl")
    print(error.value)
    assert str(error.value).startswith(f"{tmp_path / 'setRC.tcl'}: cannot read")

    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    done = generator("--out", str(tmp_path / "nets"), env=environment)
    assert done.returncode == 1
    assert done.stderr.strip() == ("make_cases: error: FLOW_HOME is not set; the nets take wire R and C "
                                   "from $FLOW_HOME/platforms/sky130hd/setRC.tcl")


# Generated nets against hand values

def elmore(net):
    """Wire-only Elmore delay at each load, as the sum over capacitors of the resistance shared with the load's path."""
    edges = {}
    for first, second, value in net.resistors:
        edges.setdefault(first, []).append((second, value))
        edges.setdefault(second, []).append((first, value))
    root = net.driver().name
    paths = {root: {}}
    stack = [root]
    while stack:
        node = stack.pop()
        for other, value in edges.get(node, []):
            if other not in paths:
                paths[other] = {**paths[node], frozenset((node, other)): value}
                stack.append(other)
    capacitance = {}
    for node, value in net.caps:
        capacitance[node] = capacitance.get(node, 0.0) + value
    result = {}
    for load in net.loads():
        own = paths[load.name]
        result[load.name] = sum(value * sum(r for edge, r in paths[node].items() if edge in own)
                                for node, value in capacitance.items())
    return result


def path_resistance(net, load):
    edges = {}
    for first, second, value in net.resistors:
        edges.setdefault(first, []).append((second, value))
        edges.setdefault(second, []).append((first, value))
    found = {net.driver().name: 0.0}
    stack = [net.driver().name]
    while stack:
        node = stack.pop()
        for other, value in edges.get(node, []):
            if other not in found:
                found[other] = found[node] + value
                stack.append(other)
    return found[load]


@pytest.fixture(scope="module")
def review():
    return spef.read(CASES / "review.spef")


@pytest.fixture(scope="module")
def degenerate():
    return spef.read(CASES / "degenerate.spef")


def test_row_28_line_and_branch(review):
    net = review.net("line_li1_branch")
    metal, li1 = [load.name for load in net.loads()]
    capacitance = {node: value for node, value in net.caps}
    print(f"met1 {path_resistance(net, metal):.1f} ohm, li1 {path_resistance(net, li1):.1f} ohm, "
          f"wire {sum(capacitance.values()) / FEMTO:.2f} fF")
    assert path_resistance(net, metal) == pytest.approx(446, rel=0.005)
    assert path_resistance(net, li1) == pytest.approx(4.3e3, rel=0.005)
    assert sum(capacitance.values()) == pytest.approx((86 + 9) * FEMTO, rel=0.005)


def test_row_14_tree_delays(review):
    net = review.net("slow_li1_tree")
    delays = elmore(net)
    for load, value in delays.items():
        print(f"{load}: Elmore {value / PICO:.2f} ps, {path_resistance(net, load):.1f} ohm from the driver")
    near, slow, *metal = delays
    assert 5 <= path_resistance(net, near) <= 40
    assert delays[slow] == pytest.approx(424 * PICO, rel=0.01)
    for load in metal:
        assert delays[load] == pytest.approx(40 * PICO, rel=0.05)


def test_row_18_and_22_stars(review):
    technology = make_cases.read_setrc(make_cases.setrc_path())
    mcon = technology.via["mcon"]
    expected = {
        "mixed_star": [mcon * 2 + technology.resistance["met1"] * 1000, technology.resistance["li1"] * 60,
                       technology.resistance["li1"] * 200],
        "met1_star": [mcon * 2 + technology.resistance["met1"] * length for length in (1500, 800, 400)],
        "lumped_star": [4e3, 1.2e3, 200.0],
    }
    for name, resistances in expected.items():
        net = review.net(name)
        found = [path_resistance(net, load.name) for load in net.loads()]
        print(f"{name}: {[round(value, 2) for value in found]} ohm, expected {[round(value, 2) for value in resistances]}")
        assert found == pytest.approx(resistances, rel=1e-9)
    delays = elmore(review.net("lumped_star"))
    assert list(delays.values()) == pytest.approx([400 * PICO, 60 * PICO, 10 * PICO], rel=1e-9)


def test_degenerate_nets(degenerate):
    technology = make_cases.read_setrc(make_cases.setrc_path())
    lone = degenerate.net("lone_capacitor")
    assert lone.resistors == [] and lone.loads() == [] and lone.caps == [("lone_capacitor_driver:Y", 5 * FEMTO)]
    length = 20
    for name, driver_share in (("one_resistor", 0.5), ("one_resistor_bare", 0.0)):
        net = degenerate.net(name)
        caps = dict(net.caps)
        print(f"{name}: {net.resistors}, {caps}")
        assert len(net.resistors) == 1
        assert net.resistors[0][2] == pytest.approx(technology.resistance["met1"] * length, rel=1e-9)
        assert caps.get(net.driver().name, 0.0) == pytest.approx(technology.capacitance["met1"] * length * driver_share, rel=1e-9)
        assert sum(caps.values()) == pytest.approx(technology.capacitance["met1"] * length, rel=1e-9)
    for name, count in (("kilohm_50ff", 1), ("two_branches", 2)):
        net = degenerate.net(name)
        assert sorted(net.resistors) == sorted((net.driver().name, load.name, 1e3) for load in net.loads())
        assert dict(net.caps) == {load.name: pytest.approx(50 * FEMTO) for load in net.loads()}
        assert len(net.loads()) == count


def test_line_segments_add_up_to_the_per_um_values():
    """A long met1 net's wire R and C against setRC.tcl times its stated length."""
    technology = make_cases.read_setrc(make_cases.setrc_path())
    text = (CASES / "validation_long.spef").read_text()
    stated = dict(re.findall(r"^// (long_\d+): long, seed \d+, (met[12] \d+) um, far load$", text, flags=re.MULTILINE))
    assert stated
    design = spef.read(CASES / "validation_long.spef")
    for name, description in stated.items():
        layer, length = description.split()
        net = design.net(name)
        vias = [value for _, _, value in net.resistors if value in technology.via.values()]
        wire = sum(value for _, _, value in net.resistors) - sum(vias)
        capacitance = sum(value for _, value in net.caps)
        print(f"{name}: {layer} {length} um, {wire:.2f} ohm and {capacitance / FEMTO:.2f} fF, "
              f"{len(net.resistors) - len(vias)} segments")
        assert wire == pytest.approx(technology.resistance[layer] * float(length), rel=1e-9)
        assert capacitance == pytest.approx(technology.capacitance[layer] * float(length), rel=1e-9)
        assert len(net.resistors) - len(vias) == -(-int(length) // 10)


def test_coupled_pairs_reference_each_other():
    for set_name in ("development", "validation"):
        design = spef.read(CASES / f"{set_name}_coupled.spef")
        nets = {net.name: net for net in design.nets}
        for name, net in nets.items():
            partner = nets[name[:-1] + ("b" if name.endswith("a") else "a")]
            coupling = sum(value for _, _, value in net.couplings)
            share = coupling / (coupling + sum(value for _, value in net.caps))
            print(f"{name}: {len(net.couplings)} coupling capacitors, {share:.1%} of its wire capacitance")
            assert 0.1 - 1e-9 <= share <= 0.4 + 1e-9
            assert all(other in partner.nodes() for _, other, _ in net.couplings)
            assert sorted((other, own, value) for own, other, value in net.couplings) == sorted(partner.couplings)


def test_every_pin_is_a_characterised_cell_pin():
    cells = {**make_cases.CELLS, **make_cases.LIGHT_CELLS}
    for path in sorted(CASES.glob("*.spef")):
        text = path.read_text()
        assert "*L " not in text
        design = spef.read(path)
        verilog = (CASES / f"{path.stem}.v").read_text()
        assert f"module {design.design} (" in verilog
        for net in design.nets:
            assert len(net.nodes()) < 500, f"{net.name} has {len(net.nodes())} nodes"
            for connection in net.connections:
                instance, pin = connection.name.split(":")
                assert connection.cell in cells
                assert pin == "Y" if connection.direction == "O" else pin in cells[connection.cell]
                assert re.search(rf"{connection.cell} {instance} \(.*\.{pin}\({net.name}\)", verilog)
        print(f"{path.name}: {len(design.nets)} nets, pins and cells match {path.stem}.v")
