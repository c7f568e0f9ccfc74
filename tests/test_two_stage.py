"""Two-stage cells: the coupled model by hand, its file and its tables against ngspice"""

from pathlib import Path

import numpy as np
import pytest

import node_table_check

from onpole import cells, kit
from onpole.csm import build, model, playback
from onpole.csm import characterise as ch

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
BUFFERS = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkbuf_4"]
NODE = "a_27_47#"
LOAD = 20e-15
SLOPE = 1.8 / 100e-12


def buffer_model(cell):
    return model.load(build.model_path(ROOT / "build", CORNER, cell))


# The coupled system by hand

@pytest.mark.parametrize("cell", BUFFERS)
@pytest.mark.parametrize("where", [(8, 6, 14), (14, 11, 5)], ids=["input low", "input high"])
def test_rates_match_the_hand_solution(cell, where):
    arc = buffer_model(cell).arcs[0]
    assert arc.node == NODE and arc.sense == "positive_unate"
    batch = playback.batch_for([arc])

    # Take a capacitance grid point, which the current grid holds too
    i, j, k = where
    axis = arc.capacitance_axis
    v_in, v_node, v_out = axis[i], axis[j], axis[k]
    fine = arc.current_axis
    a, b, c = (int(np.argmin(np.abs(fine - v))) for v in (v_in, v_node, v_out))
    assert max(abs(fine[a] - v_in), abs(fine[b] - v_node), abs(fine[c] - v_out)) < 1e-12
    current_out, current_node = arc.tables["current"][a, b, c]
    matrix = arc.tables["capacitance"][i, j, k]

    # Solve the 2 x 2 system by Cramer's rule
    c_nn, c_no, c_ni = matrix[1, 1], matrix[1, 2], matrix[1, 0]
    c_on, c_oo, c_oi = matrix[2, 1], matrix[2, 2] + LOAD, matrix[2, 0]
    right_node = -(current_node + c_ni * SLOPE)
    right_out = -(current_out + c_oi * SLOPE)
    determinant = c_nn * c_oo - c_no * c_on
    node_rate = (right_node * c_oo - c_no * right_out) / determinant
    out_rate = (c_nn * right_out - c_on * right_node) / determinant

    rates, _ = batch.rate(0, np.array([v_in]), np.array([[v_node, v_out]]), np.array([SLOPE]), np.array([LOAD]))
    print(f"{cell} at V_A {v_in:.3f}, V_node {v_node:.3f}, V_X {v_out:.3f} V: C_node,out {c_no * 1e15:.4f} fF, "
          f"C_out,node {c_on * 1e15:.4f} fF; rates {rates[0, 0]:.6g} and {rates[0, 1]:.6g} V/s, by hand "
          f"{node_rate:.6g} and {out_rate:.6g} V/s")
    assert rates[0, 0] == pytest.approx(node_rate, rel=1e-6)
    assert rates[0, 1] == pytest.approx(out_rate, rel=1e-6)

    # Check that the second stage's feedback takes part
    assert abs(c_no) > 0.02 * abs(c_nn)
    without = right_node / c_nn
    print(f"node rate without the feedback term {without:.6g} V/s")
    assert abs(without - node_rate) > 1e-3 * abs(node_rate)


@pytest.mark.parametrize("cell", BUFFERS)
def test_buffer_rests_at_both_rails(cell):
    arc = buffer_model(cell).arcs[0]
    print(f"{cell}: rest with A low {arc.rest['0']}, with A high {arc.rest['1']}")
    assert arc.rest["0"] == pytest.approx([1.8, 0.0], abs=1e-6)
    assert arc.rest["1"] == pytest.approx([0.0, 1.8], abs=1e-6)


# Model file

def copy_with(tmp_path, change):
    source = build.model_path(ROOT / "build", CORNER, BUFFERS[0])
    with np.load(source, allow_pickle=False) as data:
        arrays = {key: data[key] for key in data.files}
    change(arrays)
    path = tmp_path / "buf_8.npz"
    np.savez_compressed(path, **arrays)
    return path


@pytest.mark.parametrize("name, change, words", [
    ("no capacitance", lambda a: a.pop("arc0_capacitance"), "arrays missing: arc0_capacitance"),
    ("capacitance of one node", lambda a: a.update(arc0_capacitance=a["arc0_capacitance"][..., 1:, 1:]),
     "table capacitance has shape"),
    ("current without the node layer", lambda a: a.update(arc0_current=a["arc0_current"][..., :1]),
     "table current has shape"),
    ("current not finite", lambda a: a["arc0_current"].__setitem__((3, 4, 5, 1), np.nan), "not finite"),
])
def test_garbled_two_stage_model_fails(tmp_path, name, change, words):
    path = copy_with(tmp_path, change)
    with pytest.raises(model.ModelError, match=words):
        model.load(path)
    print(f"{name}: refused")


def test_missing_two_stage_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="model file not found"):
        model.load(tmp_path / "sky130_fd_sc_hd__buf_8.npz")
    print("missing file: refused")


# Stage outputs

def test_internal_stage_output_is_modelled():
    for cell in BUFFERS:
        subcircuit = cells.read_subcircuit(kit.netlist_path(), cell)
        stages = cells.stages(subcircuit)
        print(f"{cell}: stages {[(output, inputs) for output, inputs, _ in stages]}")
        assert sorted(output for output, _, _ in stages) == sorted(["X", NODE])
        assert cells.modelled_nodes(subcircuit, "A", {}) == (NODE,)


def test_unmodelled_stage_output_is_refused():
    setup = build._setup(BUFFERS[1], CORNER)
    voltages = {(0,): {NODE: 1.8, "X": 0.0}, (1,): {NODE: 0.0, "X": 1.8}}
    with pytest.raises(ch.CharacterisationError, match=f"switches the internal stage output {NODE}"):
        build._check_stage_outputs(BUFFERS[1], setup, [("A", {}, "positive_unate")], [()], voltages)
    build._check_stage_outputs(BUFFERS[1], setup, [("A", {}, "positive_unate")], [(NODE,)], voltages)
    print("an internal stage output that switches must be a modelled node")


# Table against ngspice off the grid

@pytest.mark.ngspice
@pytest.mark.parametrize("cell", BUFFERS)
def test_table_off_the_grid_matches_ngspice(run_folder, cell):
    arc = buffer_model(cell).arcs[0]

    node_table_check.check_corners(arc)
    node_table_check.compare(cell, arc)


@pytest.mark.parametrize("shift, fails", [(0.0, False), (1e-6, True)])
def test_capacitance_grid_must_lie_on_the_current_grid(shift, fails):
    arc = buffer_model(BUFFERS[1]).arcs[0]
    arc.capacitance_axis = arc.capacitance_axis + shift
    if fails:
        with pytest.raises(ValueError, match="capacitance grid point lies off the current grid"):
            playback.batch_for([arc])
    else:
        playback.batch_for([arc])
    print(f"capacitance axis moved by {shift:g} V: {'refused' if fails else 'played'}")
