"""xnor2_1 and mux2i_1: side states, 3D tables and the select pin's capacitance"""

import itertools
import re
from pathlib import Path

import pytest

import node_table_check

from onpole import cells, kit, ngspice
from onpole.csm import build, model

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
XNOR = "sky130_fd_sc_hd__xnor2_1"
MUX = "sky130_fd_sc_hd__mux2i_1"
PS = 1e-12
FEMTO = 1e-15


def cell_model(cell):
    return model.load(build.model_path(ROOT / "build", CORNER, cell))


def arcs_of(cell):
    return {(arc.pin, tuple(sorted(arc.state.items()))): arc for arc in cell_model(cell).arcs}


# Logic and side states from the DC truth table

def test_xnor2_1_truth_table_and_senses():
    found = cell_model(XNOR)
    truth = {tuple(bits): value for bits, value in found.meta["truth"]}
    print(f"xnor2_1 truth over {found.meta['inputs']}: {truth}, function {found.meta['function']}")
    assert truth == {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}
    senses = {key: arc.sense for key, arc in arcs_of(XNOR).items()}
    print(f"arcs: {senses}")
    assert senses == {("A", (("B", 0),)): "negative_unate", ("A", (("B", 1),)): "positive_unate",
                      ("B", (("A", 0),)): "negative_unate", ("B", (("A", 1),)): "positive_unate"}


def test_mux2i_1_truth_table_and_select_states():
    found = cell_model(MUX)
    inputs = found.meta["inputs"]
    truth = {tuple(bits): value for bits, value in found.meta["truth"]}
    for bits, value in truth.items():
        state = dict(zip(inputs, bits))
        assert value == 1 - (state["A1"] if state["S"] else state["A0"]), state
    arcs = arcs_of(MUX)
    select = sorted(state for pin, state in arcs if pin == "S")
    print(f"mux2i_1 S arcs in states {select}; all arcs {sorted(arcs)}")
    assert select == [(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))]
    assert arcs["S", (("A0", 0), ("A1", 1))].sense == "negative_unate"
    assert arcs["S", (("A0", 1), ("A1", 0))].sense == "positive_unate"
    assert sorted(state for pin, state in arcs if pin == "A0") == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    assert len(arcs) == 6


def test_each_state_is_its_own_arc_in_the_liberty():
    text = (ROOT / "lib" / CORNER / f"onpole_sky130_fd_sc_hd__{CORNER}.lib").read_text()
    body = kit.cell_group(ROOT / "lib" / CORNER / f"onpole_sky130_fd_sc_hd__{CORNER}.lib", XNOR)
    groups = re.findall(r'related_pin : "(\w+)";\s*timing_sense : (\w+);\s*timing_type : \w+;\s*when : "([^"]+)";'
                        r'\s*sdf_cond : "([^"]+)";', body)
    print(f"xnor2_1 timing groups: {groups}")
    assert sorted(groups) == [("A", "negative_unate", "!B", "B == 1'b0"), ("A", "positive_unate", "B", "B == 1'b1"),
                              ("B", "negative_unate", "!A", "A == 1'b0"), ("B", "positive_unate", "A", "A == 1'b1")]
    assert XNOR in text


# 3D tables against ngspice off the grid

@pytest.mark.ngspice
@pytest.mark.parametrize("cell, pin, state", [(XNOR, "A", {"B": 1})], ids=["xnor2_1 A"])
def test_one_node_table_off_the_grid(run_folder, cell, pin, state):
    arc = arcs_of(cell)[pin, tuple(sorted(state.items()))]
    assert isinstance(arc.node, str), arc.node

    node_table_check.check_corners(arc)
    node_table_check.compare(cell, arc)


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, pin, state, devices", [
    (XNOR, "B", {"A": 1}, ("X1",)),
    (MUX, "S", {"A0": 1, "A1": 0}, ("X9",)),
], ids=["xnor2_1 B output through X1", "mux2i_1 S output through X9"])
def test_split_term_off_the_grid(run_folder, cell, pin, state, devices):
    arc = arcs_of(cell)[pin, tuple(sorted(state.items()))]
    assert arc.targets is not None, "the arc has no split state"
    setup = build._setup(cell, CORNER)
    terms = cells.local_terms(setup.subcircuit, pin, arc.node)
    term = [number for number, found in enumerate(terms) if found.devices == devices][0]
    print(f"{cell} {pin}: term {term} of {len(terms)}, {terms[term]}")
    assert terms[term].split
    node_table_check.compare_term(cell, arc, term)


# Pin capacitance of the select pin

def plain_charge_deck(state, rises, ramp, load):
    """A flat deck of its own: S ramps with A0 and A1 held, and .meas integrates the source's current."""
    netlist = kit.netlist_path()
    corner = kit.corner(CORNER)
    start, finish = (0.0, 1.8) if rises else (1.8, 0.0)
    lines = [f"* mux2i_1 S charge, {state}, {'rise' if rises else 'fall'}"]
    lines += kit.model_lines(corner.process)
    lines += [f".include {netlist}", ".option scale=1e-6", f".temp {corner.temperature:g}",
              "Vpower vdd 0 dc 1.8", f"Va0 a0 0 dc {1.8 * state['A0']}", f"Va1 a1 0 dc {1.8 * state['A1']}",
              f"Vs s 0 pwl(0 {start} 200p {start} {200e-12 + ramp!r} {finish})",
              f"Cload y 0 {load!r}", f"Xmux a0 a1 s 0 0 vdd vdd y {MUX}",
              ".tran 1p 8n", ".control", "run", "meas tran charge integ i(Vs) from=0 to=8n", "write mux_charge.raw v(y)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
@pytest.mark.parametrize("rises", [True, False], ids=["rise", "fall"])
def test_select_pin_capacitance_against_a_second_simulation(run_folder, rises):
    subcircuit = cells.read_subcircuit(kit.netlist_path(), MUX)
    assert subcircuit.ports == ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"), subcircuit.ports
    written = cell_model(MUX).meta["pins"]["S"][f"{'rise' if rises else 'fall'}_capacitance"]

    # Take a slower ramp and a larger load than the characterisation's; the charge over a whole swing holds
    charges = []
    for state in ({"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}):
        run = ngspice.run(plain_charge_deck(state, rises, 400 * PS, 20 * FEMTO), "mux_charge")
        match = re.search(r"^charge\s*=\s*(\S+)", run.log.read_text(), re.MULTILINE)
        assert match, f"{run.log}: no charge measured"
        charges.append(abs(float(match.group(1))) / 1.8)
        print(f"S {'rise' if rises else 'fall'} with {state}: {charges[-1] / FEMTO:.4f} fF")
    print(f"written {written / FEMTO:.4f} fF, the larger of the plain decks {max(charges) / FEMTO:.4f} fF")
    assert written == pytest.approx(max(charges), rel=0.03)


# Modelled nodes of each arc

@pytest.mark.parametrize("cell, pin, state, held, nodes", [
    (XNOR, "A", {"B": 1}, {}, ("a_47_47#",)),
    (XNOR, "B", {"A": 1}, {}, ("a_377_297#", "a_47_47#")),
    (XNOR, "A", {"B": 0}, {"a_47_47#": 1}, ("a_285_47#", "a_377_297#", "a_47_47#")),
    (XNOR, "B", {"A": 0}, {"a_47_47#": 1}, ("a_285_47#", "a_47_47#")),
    (MUX, "S", {"A0": 0, "A1": 1}, {}, ("a_193_47#", "a_27_297#", "a_283_205#")),
    (MUX, "S", {"A0": 1, "A1": 0}, {}, ("a_204_297#", "a_27_47#", "a_283_205#")),
    (MUX, "A0", {"A1": 0, "S": 0}, {"a_283_205#": 1}, ("a_204_297#",)),
    (MUX, "A0", {"A1": 1, "S": 0}, {"a_283_205#": 1}, ("a_193_47#",)),
    (MUX, "A1", {"A0": 1, "S": 1}, {"a_283_205#": 0}, ("a_27_47#",)),
])
def test_arc_nodes(cell, pin, state, held, nodes):
    subcircuit = cells.read_subcircuit(kit.netlist_path(), cell)
    found, terms = cells.arc_nodes(subcircuit, pin, state, held)
    print(f"{cell} {pin} with {state}, held {held}: nodes {found}, terms {terms}")
    assert found == nodes
    assert (terms is None) == (len(nodes) == 1)


def test_stack_node_behind_a_held_gate_is_not_modelled():
    subcircuit = cells.read_subcircuit(kit.netlist_path(), XNOR)
    held = cells.modelled_nodes(subcircuit, "B", {"A": 0, "a_47_47#": 1})
    print(f"xnor2_1 B with A low: modelled {held}; a_129_47# joins only the NAND's output")
    assert "a_129_47#" not in held and "a_285_47#" in held


def test_select_arc_keeps_the_gate_charge_of_its_stage_output():
    subcircuit = cells.read_subcircuit(kit.netlist_path(), MUX)
    _, terms = cells.arc_nodes(subcircuit, "S", {"A0": 0, "A1": 1})
    print(f"mux2i_1 S with A0 low and A1 high: terms {terms}")
    # The driven transistors' free channel nodes a_204_297# and a_27_47# reach the output
    assert terms[2].target == "a_283_205#"
    assert terms[2].variables == ("in", "a_283_205#", "out")
    assert {"X4", "X5"} <= set(terms[2].devices)


def test_held_select_output_turns_its_transistors_on():
    subcircuit = cells.read_subcircuit(kit.netlist_path(), MUX)
    free, _ = cells.arc_nodes(subcircuit, "A0", {"A1": 1, "S": 0})
    held, _ = cells.arc_nodes(subcircuit, "A0", {"A1": 1, "S": 0}, {"a_283_205#": 1})
    print(f"mux2i_1 A0 with A1 high and S low: {free} with the select output free, {held} with it held high")
    assert free == ("a_193_47#", "a_27_47#")
    assert held == ("a_193_47#",)


@pytest.mark.parametrize("volts, held", [(1.61, {}), (1.63, {"a_283_205#": 1}), (0.19, {}), (0.17, {"a_283_205#": 0})])
def test_held_outputs_within_a_tenth_of_the_supply(volts, held):
    setup = build._setup(MUX, CORNER)
    voltages = {}
    for bits in itertools.product((0, 1), repeat=3):
        voltages[bits] = {"a_283_205#": volts, "Y": 0.0}
    voltages[(1, 1, 0)] = {"a_283_205#": 1.8 if volts > 0.9 else 0.0, "Y": 0.0}
    found = build._held_outputs(setup, "A0", {"A1": 1, "S": 0}, voltages)
    print(f"select inverter at {volts} V and at its rail: held {found}")
    assert found == held
