"""Node current tables against a finer slice"""

import numpy as np
import pytest

from onpole import ngspice
from onpole.csm import characterise as ch
from onpole.csm.model import Table3D

NAND3 = "sky130_fd_sc_hd__nand3_2"
CORNER = "tt_025C_1v80"
PIN = "C"
STATE = {"A": 1, "B": 1}
NODE = "a_277_47#"

SLICE_POINTS = 181
SLICE_NODE_INDEX = 20
SLICE_NODE_SHARE = 0.5

# Bound the worst difference at 0.05 % of the slice's largest |current|. Reading the node
# axis one point off gives 0.2 %, and linear interpolation 0.1 %, so both would fail.
SLICE_BOUND = 0.0005

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def node_table(run_folder):
    setup = ch.setup(NAND3, CORNER)
    points = ch.NODE_CURRENT_POINTS
    print(f"characterising {NAND3} {PIN} with A=1 B=1 and node {NODE} forced ({points}^3 DC points)")
    axis, current, _ = ch.dc_current_node(setup, PIN, STATE, NODE)
    assert current.shape == (points, points, points, 2)
    return setup, axis, current


def slice_sweep(setup, low, high, v_node):
    """I_out and I_node on a square (V_in, V_out) grid with the node held at v_node."""
    points = SLICE_POINTS
    step = (high - low) / (points - 1)
    name = "nand3_2_slice_C_a_277_47"
    raw = f"{name}.raw"

    # Sweep to half a step past the end so that rounding cannot drop the last point.
    sweep = f"{low:.9g} {high + step / 2:.9g} {step:.12g}"
    steps = [
        f"alter Vnode dc = {v_node:.9g}",
        f"dc Vin {sweep} Vout {sweep}",
        f"write {raw} v({ch.node(PIN)}) v({ch.node(setup.output)}) v(xdut.{NODE}) i(Vout) i(Vnode)",
        "destroy",
    ]
    values = ch._frame(
        setup, pin=PIN, state=ch._state_text(STATE), inputs=ch._side_sources(setup, STATE), in_node=ch.node(PIN),
        node=NODE, steps="\n".join(steps),
    )
    deck = ngspice.render("csm_dc3", **values)
    plots = ngspice.run(deck, name).plots
    assert len(plots) == 1, f"{name}: {len(plots)} sweeps, expected 1"
    plot = plots[0]

    # Check the sweep against the grid; Vin is the inner sweep.
    axis = np.linspace(low, high, points)
    shape = (points, points)
    v_in = plot[f"v({ch.node(PIN)})"].real
    assert len(v_in) == points * points, f"{name}: {len(v_in)} sweep points, expected {points * points}"
    v_in = v_in.reshape(shape).T
    v_out = plot[f"v({ch.node(setup.output)})"].real.reshape(shape).T
    v_held = plot[f"v(xdut.{NODE})"].real
    assert np.max(np.abs(v_in - axis[:, None])) < 1e-6
    assert np.max(np.abs(v_out - axis[None, :])) < 1e-6
    assert np.max(np.abs(v_held - v_node)) < 1e-6
    current_out = -plot["i(vout)"].real.reshape(shape).T
    current_node = -plot["i(vnode)"].real.reshape(shape).T
    return axis, current_out, current_node


def test_node_table_matches_a_finer_slice(node_table):
    setup, axis, current = node_table
    v_node = axis[SLICE_NODE_INDEX] + SLICE_NODE_SHARE * (axis[SLICE_NODE_INDEX + 1] - axis[SLICE_NODE_INDEX])
    print(f"sweeping V_in and V_out on {SLICE_POINTS} x {SLICE_POINTS} points with {NODE} held at {v_node:.4f} V")
    slice_axis, slice_out, slice_node = slice_sweep(setup, axis[0], axis[-1], v_node)

    # Interpolate the table at every slice point
    v_in, v_out = np.meshgrid(slice_axis, slice_axis, indexing="ij")
    points = np.column_stack([v_in.ravel(), np.full(v_in.size, v_node), v_out.ravel()])
    table = Table3D([axis] * 3, current)
    value = table.value(points).reshape(SLICE_POINTS, SLICE_POINTS, 2)

    failures = []
    for layer, label, reference in ((0, "I_out", slice_out), (1, "I_node", slice_node)):
        difference = np.abs(value[..., layer] - reference)
        i, j = np.unravel_index(np.argmax(difference), difference.shape)
        scale = np.max(np.abs(reference))
        share = difference[i, j] / scale
        print(f"{label}: worst difference {difference[i, j] * 1e6:.4f} uA ({100 * share:.3f} % of "
              f"{scale * 1e6:.2f} uA) at V_in = {slice_axis[i]:.4f} V, V_out = {slice_axis[j]:.4f} V; "
              f"table {value[i, j, layer] * 1e6:.4f} uA, slice {reference[i, j] * 1e6:.4f} uA")
        if share > SLICE_BOUND:
            failures.append(f"{label} {100 * share:.3f} %")
    assert not failures, f"worst differences over {100 * SLICE_BOUND:g} %: {', '.join(failures)}"
