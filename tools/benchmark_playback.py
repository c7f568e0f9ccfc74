"""Playback cost per waveform"""

import argparse
import statistics
import time

import numpy as np

from onpole import kit, liberty
from onpole.csm import build, model, playback


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cells", nargs="+", default=["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__a21oi_1"])
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--build", default="build")
    args = parser.parse_args()

    header = kit.read_liberty_header(kit.liberty_path(args.corner))
    print(f"playback of the {liberty.START_POINTS} x {liberty.START_POINTS} start grid, both input edges, "
          f"median of {args.repeats} runs")
    for cell in args.cells:
        cell_model = model.load(build.model_path(args.build, args.corner, cell))
        slews, loads = liberty.grid(header, cell)
        slew_grid, load_grid = np.meshgrid(slews, loads, indexing="ij")
        points = {liberty.arc_key(arc): (slew_grid.ravel(), load_grid.ravel()) for arc in cell_model.arcs}
        times = []
        for _ in range(args.repeats):
            # Rebuild the interpolants each time so that the figure includes them.
            for arc in cell_model.arcs:
                arc._splines.clear()
            started = time.perf_counter()
            liberty.play_points(cell_model, header.thresholds, points)
            times.append(time.perf_counter() - started)
        waveforms = 2 * slew_grid.size * len(points)
        median = statistics.median(times)
        kinds = ", ".join(sorted({"node" if a.node else "plain" for a in cell_model.arcs}))
        print(f"{cell}: {waveforms} waveforms ({kinds} arcs) in {median:.2f} s, {1e3 * median / waveforms:.2f} ms a waveform")

        # Time each arc with modelled nodes on its own, since those cost the most.
        size = slew_grid.size
        for arc in cell_model.arcs:
            if arc.node is None:
                continue
            edges = [playback.edge(header.thresholds, rises, arc.sense) for rises in (True, False)]
            arc_times = []
            for _ in range(args.repeats):
                arc._splines.clear()
                started = time.perf_counter()
                playback.play_batch(
                    playback.batch_for([arc]), cell_model.vdd, edges, np.zeros(2 * size, dtype=int),
                    np.repeat([0, 1], size), np.tile(slew_grid.ravel(), 2), np.tile(load_grid.ravel(), 2),
                )
                arc_times.append(time.perf_counter() - started)
            nodes = arc.node if isinstance(arc.node, str) else " and ".join(arc.node)
            print(f"  arc {arc.pin} with node {nodes}: {1e3 * statistics.median(arc_times) / (2 * size):.2f} ms a waveform")


if __name__ == "__main__":
    main()
