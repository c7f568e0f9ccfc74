"""Characterisation against second simulations"""

import numpy as np
import pytest
from scipy.optimize import brentq

from onpole import cells, ngspice
from onpole.csm import characterise as ch
from onpole.csm.model import Table2D

INV = "sky130_fd_sc_hd__inv_1"
NAND3 = "sky130_fd_sc_hd__nand3_2"
CORNER = "tt_025C_1v80"

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def inverter(run_folder):
    setup = ch.setup(INV, CORNER)
    print(f"characterising {INV} A at {CORNER}: DC current and capacitance tables")
    axis, current, _ = ch.dc_current(setup, "A", {})
    capacitance_axis, matrix, _ = ch.capacitance(setup, "A", {})
    return setup, axis, current, capacitance_axis, matrix


def operating_point(setup, pins, forced, read):
    """Currents into the cell from one DC operating point, with every pin forced."""
    lines = [f"* onpole test: operating point of {setup.cell}"] + list(setup.models)
    lines += [f".include {setup.subcircuit.path}", ".option scale=1e-6", f".temp {setup.corner.temperature:g}"]
    for pin in setup.subcircuit.ports:
        level = pins.get(pin, setup.vdd if pin in ("VPWR", "VPB") else 0.0)
        lines.append(f"V{ch.node(pin)} {ch.node(pin)} 0 dc {level:.9g}")
    for name, (net, level) in forced.items():
        lines.append(f"V{name} {net} 0 dc {level:.9g}")
    lines.append("Xdut " + " ".join(ch.node(p) for p in setup.subcircuit.ports) + f" {setup.cell}")
    lines += [".control", "op", "write op.raw " + " ".join(f"i(V{r})" for r in read), ".endc", ".end"]
    plot = ngspice.run("\n".join(lines) + "\n", "op").plots[0]
    return {r: -float(plot[f"i(V{r})"][0].real) for r in read}


def test_current_table_follows_its_axes(inverter):
    setup, axis, current, _, _ = inverter
    i, j = 17, 44
    print(f"comparing I_out at V_in = {axis[i]:.3f} V, V_out = {axis[j]:.3f} V with one operating point")
    reference = operating_point(setup, {"A": axis[i], "Y": axis[j]}, {}, ["y"])["y"]
    swapped = operating_point(setup, {"A": axis[j], "Y": axis[i]}, {}, ["y"])["y"]
    assert current[i, j] == pytest.approx(reference, rel=1e-6, abs=1e-12)
    assert abs(current[i, j] - swapped) > 0.1 * abs(reference)


def test_pin_capacitance_matches_the_ac_charge(inverter):
    """Charge over swing against the AC tables integrated along the DC transfer curve."""
    setup, axis, current, capacitance_axis, matrix = inverter
    print("measuring charge over swing at A, rising edge")
    transient, _ = ch.pin_charge(setup, "A", {}, "rise")

    table = Table2D(axis, axis, current)
    c11 = Table2D(capacitance_axis, capacitance_axis, matrix["c11"])
    c12 = Table2D(capacitance_axis, capacitance_axis, matrix["c12"])
    v_in = np.linspace(0.0, setup.vdd, 721)
    v_out = np.array([brentq(lambda v: float(table.value(x, v)), -0.4, setup.vdd + 0.4) for x in v_in])
    charge = np.trapezoid(c11.value(v_in, v_out), v_in) + np.trapezoid(c12.value(v_in, v_out), v_out)
    estimate = charge / setup.vdd
    print(f"charge over swing {transient * 1e15:.3f} fF, AC estimate with the Miller term {estimate * 1e15:.3f} fF")
    assert transient == pytest.approx(estimate, rel=0.03)


def test_pin_charge_edges_are_both_positive(inverter):
    setup = inverter[0]
    rise, _ = ch.pin_charge(setup, "A", {}, "rise")
    fall, _ = ch.pin_charge(setup, "A", {}, "fall")
    print(f"rise {rise * 1e15:.3f} fF, fall {fall * 1e15:.3f} fF")
    assert 1e-15 < rise < 5e-15 and 1e-15 < fall < 5e-15


def test_miller_term_is_dq_out_by_dv_in(inverter):
    _, _, _, capacitance_axis, matrix = inverter
    middle = len(capacitance_axis) // 2
    print(f"C21 {matrix['c21'][middle, middle] * 1e15:.3f} fF, C12 {matrix['c12'][middle, middle] * 1e15:.3f} fF")
    assert matrix["c21"][middle, middle] < 0
    assert matrix["c22"][middle, middle] > 0
    assert not np.allclose(matrix["c21"], matrix["c12"], rtol=0.1, atol=0.0)


def test_states_give_the_nand_truth_table(run_folder):
    setup = ch.setup(NAND3, CORNER)
    print(f"operating points of {NAND3} in all eight states")
    truth, voltages, _ = ch.dc_states(setup)
    for bits, value in truth.items():
        assert value == (0 if all(bits) else 1)
    assert voltages[(1, 1, 0)]["a_27_47#"] > 0.5 * setup.vdd


def device_supply_deck(setup, bits):
    """A flat deck of the cell's transistors with an ammeter on each device terminal at a supply net."""
    inputs = dict(zip(setup.subcircuit.inputs, bits))
    lines = [f"* onpole test: supply current of each device of {setup.cell}"] + list(setup.models)
    lines += [".option scale=1e-6", f".option gmin={ch.LEAKAGE_GMIN:g}", f".temp {setup.corner.temperature:g}"]
    for pin in setup.subcircuit.ports:
        if pin in cells.POWER_NETS:
            lines.append(f"V{pin.lower()} {pin.lower()} 0 dc {setup.vdd:.6g}")
        elif pin in cells.GROUND_NETS:
            lines.append(f"V{pin.lower()} {pin.lower()} 0 dc 0")
        elif pin in inputs:
            lines.append(f"V{pin.lower()} {pin.lower()} 0 dc {setup.vdd * inputs[pin]:.6g}")
    text = setup.subcircuit.path.read_text()
    body = cells._logical_lines(text[text.index(f".subckt {setup.cell} "):])
    ammeters = []
    for line in body[1: body.index(next(b for b in body if b.lower().startswith(".ends")))]:
        words = line.split()
        for k in range(1, 5):
            if words[k] in cells.POWER_NETS:
                ammeter = f"Vm_{words[0]}_{k}"
                lines.append(f"{ammeter} {words[k].lower()} {words[0]}_{k} dc 0")
                ammeters.append((words[0], ammeter))
                words[k] = f"{words[0]}_{k}"
            elif words[k] in setup.subcircuit.ports:
                words[k] = words[k].lower()
        lines.append(" ".join(words))
    vectors = " ".join(f"i({ammeter})" for _, ammeter in ammeters)
    lines += [".control", "op", f"write devices.raw {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", ammeters


@pytest.mark.parametrize("bits", [(0,), (1,)], ids=["A low", "A high"])
def test_leakage_is_the_sum_over_devices(run_folder, bits):
    """Supply power from the rail sources against the supply current of each device in a flat deck."""
    setup = ch.setup(INV, CORNER)
    power, _ = ch.leakage(setup)
    deck, ammeters = device_supply_deck(setup, bits)
    plot = ngspice.run(deck, "devices").plots[0]
    drawn = {}
    for device, ammeter in ammeters:
        drawn[device] = drawn.get(device, 0.0) + setup.vdd * float(plot[f"i({ammeter.lower()})"][0].real)
    print(f"{INV} A={bits[0]}: {power[bits] * 1e12:.4f} pW from the rails; per device "
          + ", ".join(f"{device} {watt * 1e12:.4f} pW" for device, watt in drawn.items()))
    assert power[bits] == pytest.approx(sum(drawn.values()), rel=0.01)


def test_node_current_table_follows_its_axes(run_folder):
    setup = ch.setup(NAND3, CORNER)
    state = {"A": 1, "B": 1}
    print(f"characterising {NAND3} C with node a_277_47# forced ({ch.NODE_CURRENT_POINTS}^3 DC points)")
    axis, current, _ = ch.dc_current_node(setup, "C", state, "a_277_47#")
    i, k, j = 20, 9, 33
    pins = {"A": setup.vdd, "B": setup.vdd, "C": axis[i], "Y": axis[j]}
    reference = operating_point(setup, pins, {"node": ("xdut.a_277_47#", axis[k])}, ["y", "node"])
    print(f"table {current[i, k, j] * 1e6} uA, operating point {reference['y'] * 1e6:.4f}, {reference['node'] * 1e6:.4f} uA")
    assert current[i, k, j, 0] == pytest.approx(reference["y"], rel=1e-6, abs=1e-12)
    assert current[i, k, j, 1] == pytest.approx(reference["node"], rel=1e-6, abs=1e-12)


def test_unknown_cell_fails():
    with pytest.raises(Exception, match="nokit"):
        ch.setup("nokit_inv_1", CORNER)


def test_node_local_table_follows_its_axes(run_folder):
    setup = ch.setup(NAND3, CORNER)
    state = {"A": 1, "B": 1}
    nodes = ("a_277_47#", "a_27_47#")
    variables = ["a_277_47#", "a_27_47#", "out"]
    held = {"a_277_47#": 0.4, "a_27_47#": 0.9}
    print(f"characterising {NAND3} C: current at a_27_47# over {variables} ({ch.NODE_CURRENT_POINTS}^3 DC points)")
    axis, table, _ = ch.dc_local(setup, "C", state, nodes, "a_27_47#", variables, held)
    i, j, k = 12, 25, 37
    pins = {"A": setup.vdd, "B": setup.vdd, "C": 0.7, "Y": axis[k]}
    forced = {"node0": ("xdut.a_277_47#", axis[i]), "node1": ("xdut.a_27_47#", axis[j])}
    reference = operating_point(setup, pins, forced, ["node1"])["node1"]
    swapped = {"node0": ("xdut.a_277_47#", axis[j]), "node1": ("xdut.a_27_47#", axis[i])}
    other = operating_point(setup, pins, swapped, ["node1"])["node1"]
    print(f"table {table[i, j, k] * 1e6:.4f} uA, operating point {reference * 1e6:.4f} uA, swapped {other * 1e6:.4f} uA")
    assert table[i, j, k] == pytest.approx(reference, rel=1e-6, abs=1e-12)
    assert abs(other - reference) > 0.1 * abs(reference)


# Split targets

XNOR = "sky130_fd_sc_hd__xnor2_1"
COARSE = 5


def test_split_deck_gives_the_term_the_target_and_the_rest_a_copy():
    setup = ch.setup(XNOR, CORNER)
    text = ch._split(setup, "out", ("X1",))
    print(text)
    lines = text.splitlines()
    assert lines[1] == f".subckt {XNOR}_term A B VGND VNB VPB VPWR Y term_copy"
    assert "X1 a_377_297# B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in lines
    assert "X2 term_copy a_47_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in lines
    assert "X9 a_285_47# a_47_47# term_copy VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u" in lines
    assert lines[-1] == "Ecopy copy 0 y 0 1"
    node = ch._split(setup, "a_47_47#", ("X2", "X9"))
    assert "X6 VPWR B term_copy VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in node.splitlines()
    assert "X2 Y a_47_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in node.splitlines()
    assert node.splitlines()[-1] == "Ecopy copy 0 xdut.a_47_47# 0 1"
    assert ch._split(setup, "out", None) == ""


@pytest.fixture(scope="module")
def split_output(run_folder):
    """xnor2_1 B with A high on a coarse grid: the whole output with a_377_297# held on a grid point, and its two terms."""
    saved = ch.NODE_CURRENT_POINTS, ch.NODE_CAPACITANCE_POINTS
    ch.NODE_CURRENT_POINTS = ch.NODE_CAPACITANCE_POINTS = COARSE
    try:
        setup = ch.setup(XNOR, CORNER)
        axis = ch.voltage_axis(setup.vdd, COARSE)
        state, nodes = {"A": 1}, ("a_377_297#", "a_47_47#")
        held = {"a_377_297#": axis[3], "a_47_47#": axis[2]}
        print(f"{XNOR} B with A=1 on a {COARSE}-point grid, a_377_297# held at {axis[3]:.4g} V")
        found = {}
        for key, variables, devices in (("whole", ["in", "a_47_47#", "out"], None),
                                        ("stack", ["in", "a_377_297#", "out"], ("X1",)),
                                        ("pull", ["in", "a_47_47#", "out"], ("X2", "X9"))):
            _, current, _ = ch.dc_local(setup, "B", state, nodes, "out", variables, held, devices)
            _, capacitance, _ = ch.capacitance_local(setup, "B", state, nodes, "out", variables, held, devices)
            found[key] = current, capacitance
    finally:
        ch.NODE_CURRENT_POINTS, ch.NODE_CAPACITANCE_POINTS = saved
    return found


def test_split_currents_sum_to_the_whole_target(split_output):
    whole, stack, pull = (split_output[key][0] for key in ("whole", "stack", "pull"))
    summed = pull + stack[:, 3:4, :]
    largest = np.max(np.abs(whole))
    print(f"largest current {largest * 1e6:.3f} uA, largest difference {np.max(np.abs(summed - whole)) * 1e6:.3g} uA, "
          f"largest X1 share {np.max(np.abs(stack[:, 3, :])) * 1e6:.3f} uA")
    np.testing.assert_allclose(summed, whole, rtol=1e-6, atol=1e-6 * largest)
    assert np.max(np.abs(stack[:, 3, :])) > 0.1 * largest


def test_split_capacitances_sum_to_the_whole_target(split_output):
    whole, stack, pull = (split_output[key][1] for key in ("whole", "stack", "pull"))
    # Columns are (in, node, out); X1 holds no charge of a_47_47#
    summed = pull.copy()
    summed[..., 0] += stack[:, 3:4, :, 0]
    summed[..., 2] += stack[:, 3:4, :, 2]

    # Leave out the output at the held a_377_297#, where X1's drain and source are equal. There BSIM4's capacitances
    # step, and the whole deck, which holds the node by alter, and the term's deck, which sweeps it, take
    # different sides of the step.
    whole, summed = np.delete(whole, 3, axis=2), np.delete(summed, 3, axis=2)
    largest = np.max(np.abs(whole))
    print(f"largest capacitance {largest * 1e15:.3f} fF, largest difference "
          f"{np.max(np.abs(summed - whole)) * 1e15:.3g} fF, largest X1 share {np.max(np.abs(stack[:, 3])) * 1e15:.3f} fF")
    np.testing.assert_allclose(summed, whole, rtol=1e-6, atol=1e-6 * largest)
    assert np.max(np.abs(stack[:, 3, :, 2])) > 0.1 * np.max(np.abs(whole[..., 2]))
