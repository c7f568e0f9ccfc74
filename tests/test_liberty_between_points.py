"""Written Liberty between its grid points"""

from pathlib import Path

import pytest

from onpole import cli, kit, nldm
from onpole.csm import build, model, playback

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"

# Hold the table within half the Liberty bound of the model's own playback, which leaves the other half for the
# model's error against ngspice.
SHARE = 0.5

# Points between grid points where the 12 x 12 geometric grid missed against ngspice, named by the output edge: buf_8
# in the last slew interval, and a21oi_1 and mux2i_1 just past the bound in theirs
POINTS = {
    "buf_8 A rise, 3.92 ns, 0.83 fF": ("sky130_fd_sc_hd__buf_8", "A", {}, True, 3.92e-9, 0.83e-15),
    "buf_8 A rise, 3.50 ns, 0.83 fF": ("sky130_fd_sc_hd__buf_8", "A", {}, True, 3.50e-9, 0.83e-15),
    "a21oi_1 B1 fall, 1.226 ns, 2.5 fF": ("sky130_fd_sc_hd__a21oi_1", "B1", {"A1": 0, "A2": 1}, False, 1.226e-9, 2.5e-15),
    "mux2i_1 A1 fall, 1.30 ns, 0.5 fF": ("sky130_fd_sc_hd__mux2i_1", "A1", {"A0": 0, "S": 1}, False, 1.30e-9, 0.5e-15),
}


@pytest.mark.parametrize("name", list(POINTS))
def test_table_holds_the_playback_between_points(name):
    cell, pin, state, output_rises, slew, load = POINTS[name]
    cell_model = model.load(build.model_path(ROOT / "build", CORNER, cell))
    arcs = [arc for arc in cell_model.arcs if arc.pin == pin and all(arc.state.get(k) == v for k, v in state.items())]
    assert len(arcs) == 1, f"{cell}: {len(arcs)} arcs of {pin} in side state {state}"
    arc = arcs[0]

    # Look the point up in the written Liberty
    input_rises = output_rises == (arc.sense == "positive_unate")
    edge = playback.edge(kit.read_liberty_header(kit.liberty_path(CORNER)).thresholds, input_rises, arc.sense)
    delay_table, _ = nldm.arc_tables(cli.own_liberty(ROOT / "build", CORNER), cell, pin, edge.output_rises,
                                     when=arc.state or None, sense=arc.sense)
    looked_up = delay_table.lookup(slew, load)

    # Play the model at the same point
    result = playback.play(arc, cell_model.vdd, edge, [slew], [load])
    assert not result.failed[0], result.reason[0]
    played = float(result.delay[0])

    bound = max(0.05 * abs(played), 2e-12)
    error = looked_up - played
    print(f"{name}: table {looked_up * 1e12:.3f} ps, playback {played * 1e12:.3f} ps, error {error * 1e12:+.3f} ps, "
          f"{100 * abs(error) / bound:.0f} % of the bound {bound * 1e12:.2f} ps (at most {100 * SHARE:g} %)")
    assert abs(error) <= SHARE * bound
