"""Cost of an S2P delay against an Elmore delay"""

import argparse
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onpole.wire import moments, s2p, spef, table  # noqa: E402


def elmore_delays(nets, networks=None):
    delays = []
    for number, net in enumerate(nets):
        network = networks[number] if networks else moments.network(net)
        traced = moments.path_moments(network, orders=2)
        delays += [-traced.voltage[1][network.loads[load.name]] for load in net.loads()]
    return delays


def s2p_delays(nets, ramp, lookup, networks=None):
    delays = []
    for number, net in enumerate(nets):
        network = networks[number] if networks else moments.network(net)
        traced = moments.path_moments(network)
        point = s2p.driving_point(traced.y, network.rc_max)
        for load in net.loads():
            transfer = s2p.transfer_one_two(point, traced.at(network.loads[load.name]))
            if lookup and point.order == 2:
                delays.append(table.delay(transfer, ramp)[0])
            else:
                delays.append(s2p.ramp_delay(transfer, ramp).value)
    return delays


def timed(function, *args):
    started = time.perf_counter()
    function(*args)
    return time.perf_counter() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spef", nargs="*", help="default: every SPEF under tests/cases/nets")
    parser.add_argument("--ramp", type=float, default=50e-12, help="ramp time in seconds")
    parser.add_argument("--repeats", type=int, default=5)
    args = parser.parse_args(argv)

    # Read the nets
    paths = [Path(p) for p in args.spef] or sorted((ROOT / "tests" / "cases" / "nets").glob("*.spef"))
    nets = [net for path in paths for net in spef.read(path).nets if net.loads()]
    loads = sum(len(net.loads()) for net in nets)
    print(f"{len(nets)} nets with {loads} loads from {len(paths)} SPEF files, ramp {args.ramp * 1e12:.4g} ps, "
          f"{args.repeats} repeats")

    # Time each method from the SPEF nets and from built networks, the table first so that its file is loaded
    s2p_delays(nets, args.ramp, lookup=True)
    networks = [moments.network(net) for net in nets]
    for start, built in (("from the SPEF net", None), ("from the built network", networks)):
        results = {}
        for name, function, extra in (
            ("elmore", elmore_delays, ()),
            ("s2p_table", s2p_delays, (args.ramp, True)),
            ("s2p_root", s2p_delays, (args.ramp, False)),
        ):
            runs = [timed(function, nets, *extra, built) for _ in range(args.repeats)]
            results[name] = statistics.median(runs) / loads
            print(f"{start}: {name:<10} {1e6 * results[name]:8.1f} us a load (median of {args.repeats})")
        for name in ("s2p_table", "s2p_root"):
            print(f"{start}: {name} / elmore {results[name] / results['elmore']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
