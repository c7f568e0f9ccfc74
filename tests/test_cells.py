"""Cell netlist and logic tests"""

import itertools

import pytest

from onpole import cells, kit, mapping

PREFIX = "sky130_fd_sc_hd__"

TRUTH = {
    "inv": (("A",), lambda a: 1 - a),
    "nand3": (("A", "B", "C"), lambda a, b, c: 1 - (a & b & c)),
    "a21oi": (("A1", "A2", "B1"), lambda a1, a2, b1: 1 - ((a1 & a2) | b1)),
    "xnor2": (("A", "B"), lambda a, b: 1 - (a ^ b)),
}


def truth_table(kind):
    inputs, function = TRUTH[kind]
    return inputs, {bits: function(*bits) for bits in itertools.product((0, 1), repeat=len(inputs))}


# Kit subcircuits

@pytest.mark.parametrize("cell, inputs, outputs, devices", [
    ("inv_1", ("A",), ("Y",), 2),
    ("nand3_2", ("A", "B", "C"), ("Y",), 12),
    ("a21oi_1", ("A1", "A2", "B1"), ("Y",), 6),
], ids=["inv_1", "nand3_2", "a21oi_1"])
def test_read_kit_subcircuit(cell, inputs, outputs, devices):
    subcircuit = cells.read_subcircuit(kit.netlist_path(), PREFIX + cell)
    assert subcircuit.inputs == inputs
    assert subcircuit.outputs == outputs
    assert len(subcircuit.devices) == devices
    assert len(cells.stages(subcircuit)) == 1


def test_buf_8_has_two_stages():
    subcircuit = cells.read_subcircuit(kit.netlist_path(), PREFIX + "buf_8")
    stages = cells.stages(subcircuit)
    assert len(stages) == 2
    assert sorted(output for output, _, _ in stages) == ["X", "a_27_47#"]


# Netlist failures

NETLIST = """* small netlist
.subckt small_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
.ends
"""


def test_read_small_subcircuit(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text(NETLIST)
    subcircuit = cells.read_subcircuit(path, "small_inv")
    assert subcircuit.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [device.model for device in subcircuit.devices] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


@pytest.mark.parametrize("cell, old, new, words", [
    ("small_nand", "", "", "no subcircuit small_nand"),
    ("small_inv", ".ends\n", "", "no .ends"),
    ("small_inv", ".ends\n", "R0 A Y 1k\n.ends\n", "line not understood"),
    ("small_inv", ".ends\n", "C0 Y VGND 1f\n.ends\n", "line not understood"),
], ids=["missing cell", "no ends", "resistor", "capacitor"])
def test_read_subcircuit_fails(tmp_path, cell, old, new, words):
    path = tmp_path / "small.spice"
    path.write_text(NETLIST.replace(old, new) if old else NETLIST)
    with pytest.raises(cells.NetlistError) as caught:
        cells.read_subcircuit(path, cell)
    print(caught.value)
    assert str(path) in str(caught.value) and words in str(caught.value)


def test_missing_netlist(tmp_path):
    with pytest.raises(cells.NetlistError):
        cells.read_subcircuit(tmp_path / "absent.spice", "small_inv")


# Logic function

def test_arcs_of_a21oi():
    inputs, truth = truth_table("a21oi")
    arcs = cells.arcs_from_truth(inputs, truth)
    assert arcs == [
        ("A1", {"A2": 1, "B1": 0}, "negative_unate"),
        ("A2", {"A1": 1, "B1": 0}, "negative_unate"),
        ("B1", {"A1": 0, "A2": 0}, "negative_unate"),
        ("B1", {"A1": 0, "A2": 1}, "negative_unate"),
        ("B1", {"A1": 1, "A2": 0}, "negative_unate"),
    ]


@pytest.mark.parametrize("kind", sorted(TRUTH))
def test_liberty_function(kind):
    inputs, truth = truth_table(kind)
    function = cells.liberty_function(inputs, truth)
    print(f"{kind}: {function}")
    for bits, value in truth.items():
        assert mapping.evaluate(function, dict(zip(inputs, bits))) == value, (function, bits)


def test_constant_function_fails():
    with pytest.raises(cells.NetlistError):
        cells.liberty_function(("A",), {(0,): 1, (1,): 1})


def test_xnor2_arcs_have_both_senses():
    inputs, truth = truth_table("xnor2")
    arcs = cells.arcs_from_truth(inputs, truth)
    for pin in inputs:
        assert {sense for p, _, sense in arcs if p == pin} == {"positive_unate", "negative_unate"}


def test_conditions():
    state = {"A2": 1, "A1": 0}
    assert cells.when_condition(state) == "!A1&A2"
    assert cells.sdf_condition(state) == "A1 == 1'b0 && A2 == 1'b1"
    assert cells.when_condition({}) == ""


# Modelled internal nodes

@pytest.mark.parametrize("cell, pin, state, nodes", [
    ("nand3_2", "A", {"B": 1, "C": 1}, ()),
    ("nand3_2", "B", {"A": 1, "C": 1}, ("a_27_47#",)),
    ("nand3_2", "C", {"A": 1, "B": 1}, ("a_277_47#", "a_27_47#")),
    ("a21oi_1", "A1", {"A2": 1, "B1": 0}, ("a_113_297#",)),
    ("a21oi_1", "A2", {"A1": 1, "B1": 0}, ("a_113_297#", "a_199_47#")),
    ("a21oi_1", "B1", {"A1": 0, "A2": 0}, ()),
    ("a21oi_1", "B1", {"A1": 0, "A2": 1}, ()),
    ("a21oi_1", "B1", {"A1": 1, "A2": 0}, ("a_199_47#",)),
    ("inv_1", "A", {}, ()),
], ids=["nand3_2 A", "nand3_2 B", "nand3_2 C", "a21oi_1 A1", "a21oi_1 A2",
        "a21oi_1 B1 A1=0 A2=0", "a21oi_1 B1 A1=0 A2=1", "a21oi_1 B1 A1=1 A2=0", "inv_1 A"])
def test_modelled_nodes_of_kit_cells(cell, pin, state, nodes):
    subcircuit = cells.read_subcircuit(kit.netlist_path(), PREFIX + cell)
    assert cells.modelled_nodes(subcircuit, pin, state) == nodes


def test_modelled_nodes_cover_every_a21oi_b1_arc():
    subcircuit = cells.read_subcircuit(kit.netlist_path(), PREFIX + "a21oi_1")
    inputs, truth = truth_table("a21oi")
    states = [state for pin, state, _ in cells.arcs_from_truth(inputs, truth) if pin == "B1"]
    assert len(states) == 3
    found = {tuple(sorted(state.items())): cells.modelled_nodes(subcircuit, "B1", state) for state in states}
    print(found)
    assert found == {
        (("A1", 0), ("A2", 0)): (),
        (("A1", 0), ("A2", 1)): (),
        (("A1", 1), ("A2", 0)): ("a_199_47#",),
    }


# Three pull-down branches through A, each with its own node, so that B1 and C1 off leave two nodes free
BRANCHES = """* made-up cell: Y = !(A & (B1 | C1 | D1))
.subckt branches A B1 C1 D1 VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n2 C1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A n3 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 n3 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 VPWR B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 p1 C1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 p2 D1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


@pytest.fixture
def branches(tmp_path):
    path = tmp_path / "branches.spice"
    path.write_text(BRANCHES)
    return cells.read_subcircuit(path, "branches")


def test_one_free_node_is_modelled(branches):
    assert cells.modelled_nodes(branches, "A", {"B1": 1, "C1": 0, "D1": 1}) == ("n2",)


def test_two_free_branch_nodes_split_the_output(branches):
    nodes = cells.modelled_nodes(branches, "A", {"B1": 0, "C1": 0, "D1": 1})
    assert nodes == ("n1", "n2")
    terms = cells.local_terms(branches, "A", nodes)
    for term in terms:
        print(term)
    output = [term for term in terms if term.target == "out"]
    assert [term.variables for term in output] == [("in", "n1", "out"), ("in", "n2", "out")]
    assert [term.devices for term in output] == [("X0", "X4", "X6", "X9"), ("X2",)]
    assert all(term.split for term in output)
    assert not any(term.split for term in terms if term.target != "out")


@pytest.mark.parametrize("cell, pin, state, variables", [
    ("nand3_2", "C", {"A": 1, "B": 1},
     [("in", "a_277_47#", "a_27_47#"), ("a_277_47#", "a_27_47#", "out"), ("in", "a_27_47#", "out")]),
    ("a21oi_1", "A2", {"A1": 1, "B1": 0},
     [("in", "a_113_297#", "out"), ("in", "a_199_47#", "out"), ("a_113_297#", "a_199_47#", "out")]),
    ("a21oi_1", "B1", {"A1": 1, "A2": 0}, [("in", "a_199_47#", "out"), ("in", "a_199_47#", "out")]),
], ids=["nand3_2 C", "a21oi_1 A2", "a21oi_1 B1 A1=1 A2=0"])
def test_local_terms_of_kit_cells(cell, pin, state, variables):
    subcircuit = cells.read_subcircuit(kit.netlist_path(), PREFIX + cell)
    nodes = cells.modelled_nodes(subcircuit, pin, state)
    terms = cells.local_terms(subcircuit, pin, nodes)
    print(nodes, terms)
    assert [term.variables for term in terms] == variables
    assert [term.state for term in terms] == list(range(len(nodes) + 1))
    assert not any(term.split for term in terms)


def test_xnor_output_splits_between_its_two_stacks():
    subcircuit = cells.read_subcircuit(kit.netlist_path(), PREFIX + "xnor2_1")
    nodes = cells.modelled_nodes(subcircuit, "B", {"A": 1})
    terms = cells.local_terms(subcircuit, "B", nodes)
    for term in terms:
        print(term)
    assert nodes == ("a_377_297#", "a_47_47#")
    output = [(term.devices, term.variables) for term in terms if term.target == "out"]
    assert output == [(("X1",), ("in", "a_377_297#", "out")), (("X2", "X9"), ("in", "a_47_47#", "out"))]


def test_free_node_joins_its_transistors_into_one_term():
    subcircuit = cells.read_subcircuit(kit.netlist_path(), PREFIX + "xnor2_1")
    terms = cells.local_terms(subcircuit, "B", ("a_377_297#", "a_47_47#"))
    output = [term for term in terms if term.target == "out" and "X9" in term.devices][0]
    print(f"X9's source a_285_47# is free and X4, gated by B, is on it: {output.variables}")
    assert "in" in output.variables


def test_local_terms_refuse_a_free_cluster_of_four_voltages(tmp_path):
    netlist = tmp_path / "four.spice"
    netlist.write_text(
        "* made-up cell whose output reaches the input and two nodes through one free node f\n"
        ".subckt four A B C VGND VNB VPB VPWR Y\n"
        "X0 Y A f VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
        "X1 f n1 n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
        "X2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
        "X3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
        "X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
        ".ends\n"
    )
    subcircuit = cells.read_subcircuit(netlist, "four")
    with pytest.raises(cells.NetlistError, match="depends on 4 modelled voltages through X0, X1"):
        cells.local_terms(subcircuit, "A", ("n1", "n2"))


def test_driven_stage_outputs():
    xnor = cells.read_subcircuit(kit.netlist_path(), PREFIX + "xnor2_1")
    mux = cells.read_subcircuit(kit.netlist_path(), PREFIX + "mux2i_1")
    assert cells.driven_outputs(xnor, "B") == {"a_47_47#"}
    assert cells.driven_outputs(mux, "S") == {"a_283_205#"}
    assert cells.driven_outputs(mux, "A0") == set()
    held = {"A": 0, "a_47_47#": 1}
    print(f"xnor2_1 B with A low: {cells.modelled_nodes(xnor, 'B', held)}")
    assert "a_47_47#" in cells.modelled_nodes(xnor, "B", held)
