"""Node tables against fresh ngspice points off the grid"""

import numpy as np

from onpole import cells, ngspice
from onpole.csm import characterise as ch
from onpole.csm import playback

CORNER = "tt_025C_1v80"

# Bound the table inside the rails at 0.01 % of the largest current, where it holds about 1e-5. In the last
# interval of the node and output axes the junctions beyond the rail conduct, and the 45-point grid resolves their
# currents to 0.07 % (xnor2_1 B when this check was written), so those points are bounded at 0.2 %.
INSIDE_BOUND = 1e-4
MARGIN_BOUND = 0.002

# Points off the grid: one inside, then the last interval of each axis in turn and of all three
SHARE = (0.37, 0.61, 0.29)
INSIDE = (22, 17, 25)


def check_corners(arc):
    """Check that each current's corners differ along the voltages it depends on.

    The output current depends on the node and output voltages, and the node current on the input and node
    voltages. The second stage draws no DC gate current, so the node current is flat along the output voltage, and
    where the side inputs hold the input's own output-stage transistors off, the output current is flat along the
    input voltage.
    """
    i, j, k = INSIDE
    cube = arc.tables["current"][i:i + 2, j:j + 2, k:k + 2]
    print(f"{arc.pin}: corners of I_out over (V_node, V_out) {cube[0, :, :, 0].ravel().tolist()}, of I_node over "
          f"(V_in, V_node) {cube[:, :, 0, 1].ravel().tolist()}")
    assert np.unique(cube[0, :, :, 0]).size == 4 and np.unique(cube[:, :, 0, 1]).size == 4, cube


def points_off_the_grid(axis):
    last = len(axis) - 2
    cells_at = [INSIDE, (last, 22, 25), (22, last, 25), (22, 17, last), (last, last, last)]
    bounds = [INSIDE_BOUND, INSIDE_BOUND, MARGIN_BOUND, MARGIN_BOUND, MARGIN_BOUND]
    points = np.array([[axis[c] + s * (axis[c + 1] - axis[c]) for c, s in zip(where, SHARE)] for where in cells_at])
    return points, bounds


def forced_currents(cell, arc, points):
    """Output and node currents of an arc's one-node deck at each point, from a fresh ngspice run."""
    setup = ch.setup(cell, CORNER)
    name = f"{cell.split('__')[1]}_{arc.pin}_off_grid"
    raw = f"{name}.raw"
    steps = ["set appendwrite"]
    for v_in, v_node, v_out in points:
        steps += [f"alter Vin dc = {v_in:.9g}", f"alter Vnode dc = {v_node:.9g}", f"alter Vout dc = {v_out:.9g}",
                  "op", f"write {raw} i(Vout) i(Vnode)", "destroy"]
    values = ch._frame(setup, pin=arc.pin, state=ch._state_text(arc.state), inputs=ch._side_sources(setup, arc.state),
                       in_node=ch.node(arc.pin), node=arc.node, steps="\n".join(steps))
    plots = ngspice.run(ngspice.render("csm_dc3", **values), name).plots
    assert len(plots) == len(points)
    return np.array([[-plot["i(vout)"][0].real, -plot["i(vnode)"][0].real] for plot in plots])


def compare(cell, arc):
    """Compare the played table with ngspice at every point, printing each, and fail past its bound."""
    points, bounds = points_off_the_grid(arc.current_axis)
    found = playback.batch_for([arc]).table.value(points)[:, :2]
    fresh = forced_currents(cell, arc, points)
    scale = np.max(np.abs(arc.tables["current"]), axis=(0, 1, 2))
    for point, mine, theirs, bound in zip(points, found, fresh, bounds):
        for label, value, reference, largest in zip(("I_out", "I_node"), mine, theirs, scale):
            print(f"{cell} {arc.pin} at {np.round(point, 4).tolist()} V: {label} table {value * 1e6:.4f} uA, "
                  f"ngspice {reference * 1e6:.4f} uA, {100 * abs(value - reference) / largest:.4f} % of "
                  f"{largest * 1e6:.1f} uA (bound {100 * bound:g} %)")
            assert abs(value - reference) <= bound * largest


def term_currents(cell, arc, term, points):
    """The current of one node-local term at each point, from a fresh ngspice run of the term's own deck."""
    setup = ch.setup(cell, CORNER)
    nodes = list(arc.node)
    found = cells.local_terms(setup.subcircuit, arc.pin, arc.node)
    assert [list(t.variables) for t in found] == arc.variables, (found, arc.variables)
    target, variables = found[term].target, arc.variables[term]
    devices = found[term].devices if found[term].split else None
    sources, lines = ch._local_sources(setup, arc.pin, nodes)
    name = f"{cell.split('__')[1]}_{arc.pin}_term{term}_off_grid"
    raw = f"{name}.raw"

    # Hold the other nodes where the characterisation holds them, with the input low
    steps = ["set appendwrite"]
    steps += [f"alter {sources[n][0]} dc = {value:.9g}" for n, value in zip(nodes, arc.rest["0"]) if n not in variables]
    for point in points:
        steps += [f"alter {sources[v][0]} dc = {value:.9g}" for v, value in zip(variables, point)]
        steps += ["op", f"write {raw} i({sources[target][0]})", "destroy"]
    values = ch._frame(setup, pin=arc.pin, state=ch._state_text(arc.state), inputs=ch._side_sources(setup, arc.state),
                       sources=lines, target=target, variables=" ".join(variables), steps="\n".join(steps),
                       split=ch._split(setup, target, devices), instance=ch._term_instance(setup, devices))
    plots = ngspice.run(ngspice.render("csm_local_dc", **values), name).plots
    assert len(plots) == len(points)
    return np.array([-plot[f"i({sources[target][0].lower()})"][0].real for plot in plots])


def compare_term(cell, arc, term):
    """Compare one term's played current with ngspice off the grid, printing each point, and fail past its bound."""
    points, bounds = points_off_the_grid(arc.current_axis)
    table = playback.LocalBatch(arc).tables[term]
    found = table.value(points)[:, 0]
    fresh = term_currents(cell, arc, term, points)
    largest = np.max(np.abs(arc.tables[f"current_{term}"]))
    for point, mine, theirs, bound in zip(points, found, fresh, bounds):
        print(f"{cell} {arc.pin} term {term} over {arc.variables[term]} at {np.round(point, 4).tolist()} V: table "
              f"{mine * 1e6:.4f} uA, ngspice {theirs * 1e6:.4f} uA, {100 * abs(mine - theirs) / largest:.4f} % of "
              f"{largest * 1e6:.1f} uA (bound {100 * bound:g} %)")
        assert abs(mine - theirs) <= bound * largest
