"""SPEF reader and writer"""

import gzip
from pathlib import Path

import pytest

from onpole.wire import spef
from onpole.wire.spef import Connection, Net, Spef, SpefError, WireError

CASES = Path(__file__).resolve().parent / "cases" / "nets"

HEADER = """\
*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR ""
*PROGRAM "by hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""

# An inverter driving two inputs through a small RC tree, coupled to a second net
BODY = """\

*NAME_MAP
*1 n1
*2 n2
*3 u1
*4 u2

*PORTS
in1 I
out1 O *C 1.0 2.0

*D_NET *1 6.5
*CONN
*I *3:Y O *C 0.5 0.5 *D sky130_fd_sc_hd__inv_1
*I *4:A I *L 2.2 *D sky130_fd_sc_hd__inv_1
*I u3:B I *D sky130_fd_sc_hd__nand3_2
*CAP
1 *1:1 2
2 *1:2 3
3 *1:3 1
4 *1:2 *2:1 0.5
*RES
1 *3:Y *1:1 10
2 *1:1 *1:2 100
3 *1:2 *4:A 20
4 *1:1 *1:3 50
5 *1:3 u3:B 5
*END

*D_NET *2 2.5
*CONN
*I u4:Y O
*I u5:A1 I
*CAP
1 *2:1 2
2 *1:2 *2:1 0.5
*RES
1 u4:Y *2:1 30
2 *2:1 u5:A1 30
*END
"""

TEXT = "// written by hand for the reader tests\n" + HEADER + BODY


def write_text(tmp_path, text, name="case.spef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def flat(design):
    """Every field of a Spef as (label, value) pairs, floats kept as floats."""
    pairs = [("design", design.design), ("ports", design.ports)]
    for unit in ("time_unit", "cap_unit", "res_unit", "induct_unit"):
        pairs.append((unit, getattr(design, unit)))
    for net in design.nets:
        pairs.append((f"{net.name} total", net.total_cap))
        for connection in net.connections:
            pairs.append((f"{net.name} {connection.name}", connection))
        for group in ("caps", "couplings", "resistors"):
            for position, entry in enumerate(getattr(net, group)):
                pairs.append((f"{net.name} {group} {position}", entry))
    return pairs


def assert_same(first, second):
    """Two Spef objects hold the same names and, within 1e-12, the same values."""
    left, right = flat(first), flat(second)
    assert [label for label, _ in left] == [label for label, _ in right]
    for (label, one), (_, other) in zip(left, right):
        if isinstance(one, float):
            assert one == pytest.approx(other, rel=1e-12), label
        elif isinstance(one, tuple) and isinstance(one[-1], float):
            assert one[:-1] == other[:-1], label
            assert one[-1] == pytest.approx(other[-1], rel=1e-12), label
        elif isinstance(one, Connection):
            assert (one.name, one.kind, one.direction, one.cell) == (other.name, other.kind, other.direction, other.cell)
            assert (one.load is None) == (other.load is None), label
            assert one.load is None or one.load == pytest.approx(other.load, rel=1e-12), label
        else:
            assert one == other, label


def hand_design():
    first = Net("n1", 6.5e-15, [
        Connection("u1:Y", "I", "O", cell="sky130_fd_sc_hd__inv_1"),
        Connection("u2:A", "I", "I", cell="sky130_fd_sc_hd__inv_1", load=2.2e-15),
        Connection("u3:B", "I", "I", cell="sky130_fd_sc_hd__nand3_2"),
    ], caps=[("n1:1", 2e-15), ("n1:2", 3e-15), ("n1:3", 1e-15)], couplings=[("n1:2", "n2:1", 0.5e-15)],
        resistors=[("u1:Y", "n1:1", 10.0), ("n1:1", "n1:2", 100.0), ("n1:2", "u2:A", 20.0),
                   ("n1:1", "n1:3", 50.0), ("n1:3", "u3:B", 5.0)])
    second = Net("n2", 2.5e-15, [Connection("u4:Y", "I", "O"), Connection("u5:A1", "I", "I")],
                 caps=[("n2:1", 2e-15)], resistors=[("u4:Y", "n2:1", 30.0), ("n2:1", "u5:A1", 30.0)])
    return Spef("top", {}, ports=[("in1", "I"), ("out1", "O")], nets=[first, second])


# Reading

def test_read_expands_the_name_map(tmp_path):
    design = spef.read(write_text(tmp_path, TEXT))
    first, second = design.nets
    print("nets", [net.name for net in design.nets], "ports", design.ports)
    assert design.design == "top"
    assert design.ports == [("in1", "I"), ("out1", "O")]
    assert [net.name for net in design.nets] == ["n1", "n2"]
    assert [(c.name, c.kind, c.direction, c.cell) for c in first.connections] == [
        ("u1:Y", "I", "O", "sky130_fd_sc_hd__inv_1"),
        ("u2:A", "I", "I", "sky130_fd_sc_hd__inv_1"),
        ("u3:B", "I", "I", "sky130_fd_sc_hd__nand3_2"),
    ]
    assert [node for node, _ in first.caps] == ["n1:1", "n1:2", "n1:3"]
    assert [(a, b) for a, b, _ in first.resistors] == [
        ("u1:Y", "n1:1"), ("n1:1", "n1:2"), ("n1:2", "u2:A"), ("n1:1", "n1:3"), ("n1:3", "u3:B")]
    assert first.nodes() == {"u1:Y", "u2:A", "u3:B", "n1:1", "n1:2", "n1:3"}


def test_coupling_is_kept_per_net_with_the_own_node_first(tmp_path):
    design = spef.read(write_text(tmp_path, TEXT))
    print("n1", design.net("n1").couplings, "n2", design.net("n2").couplings)
    assert [(a, b) for a, b, _ in design.net("n1").couplings] == [("n1:2", "n2:1")]
    assert [(a, b) for a, b, _ in design.net("n2").couplings] == [("n2:1", "n1:2")]
    assert design.net("n2").couplings[0][2] == pytest.approx(0.5e-15, rel=1e-12)


def test_values_in_femtofarads_and_ohms(tmp_path):
    design = spef.read(write_text(tmp_path, TEXT))
    first = design.net("n1")
    print("n1 total", first.total_cap, "caps", first.caps, "load", first.connections[1].load)
    assert first.total_cap == pytest.approx(6.5e-15, rel=1e-12)
    assert [value for _, value in first.caps] == pytest.approx([2e-15, 3e-15, 1e-15], rel=1e-12)
    assert [value for *_, value in first.resistors] == pytest.approx([10, 100, 20, 50, 5], rel=1e-12)
    assert first.connections[1].load == pytest.approx(2.2e-15, rel=1e-12)
    assert first.connections[0].load is None


UNITS = """\
*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR ""
*PROGRAM "by hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 UH

*D_NET n1 0.0045
*CONN
*I u1:Y O
*I u2:A I *L 0.0022
*CAP
1 n1:1 0.004
2 n1:1 n2:1 0.0005
*RES
1 u1:Y n1:1 0.25
2 n1:1 u2:A 1.5
*END
"""


def test_units_by_hand(tmp_path):
    design = spef.read(write_text(tmp_path, UNITS))
    net = design.net("n1")

    # Compare with values converted by hand: 0.004 pF = 4 fF, 0.25 kohm = 250 ohm
    print("units", design.time_unit, design.cap_unit, design.res_unit, design.induct_unit)
    print("total", net.total_cap, "cap", net.caps, "coupling", net.couplings, "resistors", net.resistors)
    assert design.time_unit == (1e-9, "NS")
    assert design.cap_unit == (1e-12, "PF")
    assert design.res_unit == (1e3, "KOHM")
    assert design.induct_unit == (1e-6, "UH")
    assert net.total_cap == pytest.approx(4.5e-15, rel=1e-12)
    assert net.caps[0][1] == pytest.approx(4e-15, rel=1e-12)
    assert net.couplings[0][2] == pytest.approx(0.5e-15, rel=1e-12)
    assert net.connections[1].load == pytest.approx(2.2e-15, rel=1e-12)
    assert [value for *_, value in net.resistors] == pytest.approx([250.0, 1500.0], rel=1e-12)


def test_units_are_written_back_in_ps_ff_and_ohm(tmp_path):
    design = spef.read(write_text(tmp_path, UNITS))
    spef.write(tmp_path / "out.spef", design, [])
    lines = (tmp_path / "out.spef").read_text().splitlines()
    print("\n".join(lines))
    for line in ("*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "*D_NET n1 4.5",
                 "*I u2:A I *L 2.2", "1 n1:1 4", "2 n1:1 n2:1 0.5", "1 u1:Y n1:1 250", "2 n1:1 u2:A 1500"):
        assert line in lines


def test_unit_multiplier(tmp_path):
    design = spef.read(write_text(tmp_path, UNITS.replace("*C_UNIT 1 PF", "*C_UNIT 10 FF")))
    print("cap unit", design.cap_unit, "cap", design.net("n1").caps)
    assert design.cap_unit == (pytest.approx(1e-14, rel=1e-12), "FF")
    assert design.net("n1").caps[0][1] == pytest.approx(0.04e-15, rel=1e-12)


def test_comments_are_skipped(tmp_path):
    text = TEXT.replace("*CONN\n", "*CONN // pins\n// a whole line\n", 1).replace("5 *1:3 u3:B 5", "5 *1:3 u3:B 5 // last")
    design = spef.read(write_text(tmp_path, text))
    print("n1 resistors", design.net("n1").resistors)
    assert len(design.net("n1").connections) == 3
    assert design.net("n1").resistors[-1] == ("n1:3", "u3:B", 5.0)


# Garbled and truncated files

def cut_after(text, marker):
    """The text up to and including the line holding marker."""
    end = text.index(marker)
    return text[:text.index("\n", end) + 1]


GARBLED = [
    ("unknown keyword in a net", TEXT.replace("*RES\n1 *3:Y", "*FOO 1\n*RES\n1 *3:Y"), "*FOO 1",
     "unknown keyword *FOO in *D_NET n1"),
    ("number that does not parse", TEXT.replace("2 *1:2 3\n", "2 *1:2 3.x\n"), "2 *1:2 3.x",
     "'3.x' is not a number"),
    ("total capacitance that does not parse", TEXT.replace("*D_NET *2 2.5", "*D_NET *2 two"), "*D_NET *2 two",
     "'two' is not a number"),
    ("missing *END", TEXT.replace("5 *1:3 u3:B 5\n*END\n", "5 *1:3 u3:B 5\n"), "*D_NET *2",
     "*D_NET inside *D_NET n1 of line 27, which has no *END"),
    ("name-map index not defined", TEXT.replace("3 *1:2 *4:A 20", "3 *1:2 *9:A 20"), "3 *1:2 *9:A",
     "name map has no index *9"),
    ("*D_NET without *CONN", TEXT.replace("*D_NET *2 2.5\n*CONN\n*I u4:Y O\n*I u5:A1 I\n", "*D_NET *2 2.5\n"),
     "*D_NET *2 2.5\n*CAP", "*D_NET n2 has no *CONN"),
    ("file ends inside a net", cut_after(TEXT, "1 u4:Y *2:1 30"), "1 u4:Y *2:1 30",
     "file ends inside *D_NET n2 of line 45, which has no *END"),
    ("*D_PNET", TEXT.replace("*D_NET *2 2.5", "*D_PNET *2 2.5"), "*D_PNET",
     "*D_PNET is not supported; onpole reads *D_NET nets only"),
    ("*R_NET", TEXT.replace("*D_NET *2 2.5", "*R_NET *2 2.5"), "*R_NET",
     "*R_NET is not supported; onpole reads *D_NET nets only"),
    ("*R_PNET", TEXT.replace("*D_NET *2 2.5", "*R_PNET *2 2.5"), "*R_PNET",
     "*R_PNET is not supported; onpole reads *D_NET nets only"),
    ("*INDUC", TEXT.replace("*RES\n1 u4:Y", "*INDUC\n*RES\n1 u4:Y"), "*INDUC",
     "*INDUC is not supported; onpole reads RC nets only"),
    ("unknown unit", TEXT.replace("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"), "*R_UNIT",
     "*R_UNIT unit MOHM is not one of OHM, KOHM"),
    ("triplet value", TEXT.replace("2 *1:2 3\n", "2 *1:2 2:3:4\n"), "2 *1:2 2:3:4",
     "triplet value 2:3:4"),
    ("node of another net", TEXT.replace("3 *1:3 1", "3 *2:3 1"), "3 *2:3 1",
     "*CAP node n2:3 is neither in *CONN nor n1:NUMBER"),
    ("coupling with neither node in the net", TEXT.replace("4 *1:2 *2:1 0.5", "4 *2:2 *2:1 0.5"), "4 *2:2 *2:1",
     "neither node of coupling capacitor 4 is in *D_NET n1"),
    ("bad direction", TEXT.replace("*I u5:A1 I", "*I u5:A1 X"), "*I u5:A1 X",
     "direction 'X' is not one of I, O, B"),
    ("resistor with one node", TEXT.replace("2 *2:1 u5:A1 30", "2 *2:1 30"), "2 *2:1 30",
     "*RES entry needs an id, two nodes and a value"),
    ("net defined twice", TEXT.replace("*D_NET *2 2.5", "*D_NET *1 2.5"), "*D_NET *1 2.5",
     "second *D_NET n1; the first is at line 27"),
    ("no *SPEF line", TEXT.replace('*SPEF "IEEE 1481-1998"\n', ""), "*DESIGN",
     "not a SPEF file: *DESIGN comes before *SPEF"),
    ("no *C_UNIT", TEXT.replace("*C_UNIT 1 FF\n", ""), "*NAME_MAP",
     "*NAME_MAP before *C_UNIT"),
    ("header only", HEADER, "*L_UNIT", "no *D_NET in the file"),
    ("empty file", "", None, "not a SPEF file: no *SPEF header"),
]


@pytest.mark.parametrize("text, marker, reason", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_file_fails_with_file_and_line(tmp_path, text, marker, reason):
    path = write_text(tmp_path, text)
    line = text[:text.index(marker) + len(marker)].count("\n") + 1 if marker else 1
    with pytest.raises(SpefError) as caught:
        spef.read(path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}:{line}: {reason}")


def test_missing_file_names_the_file(tmp_path):
    path = tmp_path / "nokit.spef"
    with pytest.raises(SpefError) as caught:
        spef.read(path)
    print(caught.value)
    assert str(caught.value) == f"{path}: SPEF file not found"


def test_gzip_compressed_file_reads_as_the_plain_one(tmp_path):
    plain = write_text(tmp_path, TEXT)
    packed = tmp_path / "case.spef.gz"
    packed.write_bytes(gzip.compress(TEXT.encode()))
    assert_same(spef.read(packed), spef.read(plain))


def test_lines_of_the_entries_are_kept(tmp_path):
    path = write_text(tmp_path, TEXT)
    lines = TEXT.splitlines()
    net = spef.read(path).net("n1")
    origin = net.origin
    print(origin)
    assert origin.path == str(path)
    assert lines[origin.line - 1] == "*D_NET *1 6.5" and lines[origin.conn_line - 1] == "*CONN"
    assert [lines[c.line - 1].split()[1] for c in net.connections] == ["*3:Y", "*4:A", "u3:B"]
    assert [lines[line - 1] for line, _ in origin.caps] == ["1 *1:1 2", "2 *1:2 3", "3 *1:3 1"]
    assert [lines[line - 1] for line, _ in origin.couplings] == ["4 *1:2 *2:1 0.5"]
    assert [number for _, number in origin.resistors] == ["1", "2", "3", "4", "5"]
    assert lines[origin.resistors[4][0] - 1] == "5 *1:3 u3:B 5"
    assert net.node_lines()["n1:3"] == origin.caps[2][0]
    assert (net.capacitance_text(3e-15), net.resistance_text(100.0)) == ("3 FF", "100 OHM")


# Writing

def test_round_trip(tmp_path):
    design = hand_design()
    spef.write(tmp_path / "first.spef", design, ["made by test_round_trip"])
    again = spef.read(tmp_path / "first.spef")
    spef.write(tmp_path / "second.spef", again, ["made by test_round_trip"])
    first, second = (tmp_path / "first.spef").read_text(), (tmp_path / "second.spef").read_text()
    print(first)

    # Compare the object read back with the one written, and the file written twice
    hand_design_mirrored = hand_design()
    hand_design_mirrored.nets[1].couplings.append(("n2:1", "n1:2", 0.5e-15))
    assert_same(again, hand_design_mirrored)
    assert second == first


def test_round_trip_of_a_file_in_other_units(tmp_path):
    design = spef.read(write_text(tmp_path, UNITS))
    spef.write(tmp_path / "again.spef", design, [])
    again = spef.read(tmp_path / "again.spef")
    print("before", flat(design)[5:], "after", flat(again)[5:])
    assert_same(flat_units(again), flat_units(design))


def flat_units(design):
    """The design with its units set to the writer's, which are the only fields that a rewrite changes."""
    design.time_unit, design.cap_unit, design.res_unit, design.induct_unit = (
        (1e-12, "PS"), (1e-15, "FF"), (1.0, "OHM"), (1.0, "HENRY"))
    return design


def test_round_trip_with_name_map(tmp_path):
    design = spef.read(write_text(tmp_path, TEXT))
    spef.write(tmp_path / "mapped.spef", design, ["mapped"], name_map=True)
    text = (tmp_path / "mapped.spef").read_text()
    print(text)
    assert "*NAME_MAP" in text and "*D_NET *1 6.5" in text
    assert_same(spef.read(tmp_path / "mapped.spef"), design)


def test_round_trip_of_the_generated_cases(tmp_path):
    files = sorted(CASES.glob("*.spef"))
    print(f"{len(files)} SPEF files under {CASES}")
    assert files, f"no SPEF file under {CASES}"

    # Compare each file with its rewrite, comment lines left out
    for path in files:
        text = path.read_text()
        spef.write(tmp_path / path.name, spef.read(path), [], name_map="*NAME_MAP" in text)
        body = [line for line in text.splitlines() if not line.startswith("//")]
        print(f"{path.name}: {len(body)} lines rewritten")
        assert (tmp_path / path.name).read_text().splitlines() == body


def test_writer_layout(tmp_path):
    spef.write(tmp_path / "out.spef", hand_design(), ["onpole test line one", "line two"])
    lines = (tmp_path / "out.spef").read_text().splitlines()
    print("\n".join(lines))

    # Check the comments, the missing name map and the numbering from 1 per net
    assert lines[:3] == ["// onpole test line one", "// line two", '*SPEF "IEEE 1481-1998"']
    assert "*NAME_MAP" not in lines
    second = lines[lines.index("*D_NET n2 2.5"):]
    assert second[second.index("*CAP") + 1:second.index("*RES")] == ["1 n2:1 2", "2 n2:1 n1:2 0.5"]
    assert second[second.index("*RES") + 1:second.index("*END")] == ["1 u4:Y n2:1 30", "2 n2:1 u5:A1 30"]


def test_coupling_listed_in_both_nets_is_written_once_in_each(tmp_path):
    design = spef.read(write_text(tmp_path, TEXT))
    spef.write(tmp_path / "out.spef", design, [])
    again = spef.read(tmp_path / "out.spef")
    print("n1", again.net("n1").couplings, "n2", again.net("n2").couplings)
    assert len(again.net("n1").couplings) == 1
    assert len(again.net("n2").couplings) == 1


def test_couplings_that_differ_between_nets_fail(tmp_path):
    design = hand_design()
    design.nets[1].couplings.append(("n2:1", "n1:2", 0.7e-15))
    with pytest.raises(SpefError) as caught:
        spef.write(tmp_path / "out.spef", design, [])
    print(caught.value)
    assert "nets n1 and n2 list different coupling capacitors between n1:2 and n2:1" in str(caught.value)


def test_writer_refuses_a_bad_connection(tmp_path):
    design = hand_design()
    design.nets[1].connections[1].direction = "X"
    with pytest.raises(SpefError) as caught:
        spef.write(tmp_path / "out.spef", design, [])
    print(caught.value)
    assert "net n2 pin u5:A1 has kind 'I' and direction 'X'" in str(caught.value)


# Driver and loads

def test_driver_and_loads():
    net = hand_design().net("n1")
    print("driver", net.driver().name, "loads", [c.name for c in net.loads()])
    assert net.driver().name == "u1:Y"
    assert [c.name for c in net.loads()] == ["u2:A", "u3:B"]


def test_ports_drive_and_load():
    net = Net("in1", 0.0, [Connection("in1", "P", "I"), Connection("u1:A", "I", "I"), Connection("out1", "P", "O")])
    print("driver", net.driver().name, "loads", [c.name for c in net.loads()])
    assert net.driver().name == "in1"
    assert [c.name for c in net.loads()] == ["u1:A", "out1"]


@pytest.mark.parametrize("connections, named", [
    ([Connection("u2:A", "I", "I"), Connection("out1", "P", "O")], "has none"),
    ([Connection("u1:Y", "I", "O"), Connection("u4:Y", "I", "O"), Connection("u2:A", "I", "I")], "has u1:Y, u4:Y"),
    ([Connection("in1", "P", "I"), Connection("u1:Y", "I", "O")], "has in1, u1:Y"),
], ids=["no driver", "two drivers", "port and pin"])
def test_driver_fails_unless_one(connections, named):
    net = Net("n1", 0.0, connections)
    with pytest.raises(WireError) as caught:
        net.driver()
    print(caught.value)
    reason = "needs one driving pin in *CONN (an instance output or an input port)"
    assert str(caught.value) == f"net n1: {reason}, {named}"


def test_missing_net_fails():
    with pytest.raises(WireError) as caught:
        hand_design().net("nokit")
    print(caught.value)
    assert str(caught.value) == "design top: no net nokit"
