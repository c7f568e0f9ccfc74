"""Playback cost per waveform"""

import argparse
import statistics
import time

from onpole import kit
from onpole.csm import build, model
from onpole import liberty


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cells", nargs="+", default=["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__a21oi_1"])
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--build", default="build")
    args = parser.parse_args()

    header = kit.read_liberty_header(kit.liberty_path(args.corner))
    print(f"playback of the 12 x 12 grid, both input edges, median of {args.repeats} runs")
    for cell in args.cells:
        cell_model = model.load(build.model_path(args.build, args.corner, cell))
        times = []
        for _ in range(args.repeats):
            # Rebuild the interpolants each time so that the figure includes them.
            for arc in cell_model.arcs:
                arc._splines.clear()
            started = time.perf_counter()
            _, _, tables = liberty.play_cell(cell_model, header.thresholds)
            times.append(time.perf_counter() - started)
        waveforms = sum(2 * t.rise_delay.size for t in tables)
        median = statistics.median(times)
        kinds = ", ".join(sorted({"node" if a.node else "plain" for a in cell_model.arcs}))
        print(f"{cell}: {waveforms} waveforms ({kinds} arcs) in {median:.2f} s, {1e3 * median / waveforms:.2f} ms a waveform")


if __name__ == "__main__":
    main()
