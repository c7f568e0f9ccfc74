"""S2P poles and load residues on fixed reference nets against the dense solve"""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from onpole import cli
from onpole.wire import metrics, moments, spef

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests" / "cases" / "nets" / "review.spef"
LINE = "met2_two_loads"
TREE = "slow_li1_tree"
TREE_LOAD = "slow_li1_tree_load3:A2"

# The two S2P poles approximate the two slowest natural frequencies, so a line's slow pole lies
# within this share of the exact one (0.03 % measured on the reference line).
SLOW_POLE_SHARE = 0.01
MOMENT_SHARE = 1e-9
DELAY_SHARE = 1e-6


@pytest.fixture(scope="module")
def design():
    return spef.read(REFERENCE)


def test_line_poles_against_mna_eigenvalues(design):
    reduced = metrics.reduce(design.net(LINE))
    exact = moments.dense_poles(reduced.network)
    point = reduced.point
    print(f"{LINE}: S2P order {point.order}, poles {point.poles} /s; exact {exact[:2]} /s")
    assert point.failure is None, f"S2P pole check failed on {LINE}: {point.failure}"
    assert point.order == 2, f"S2P pole check failed on {LINE}: order {point.order}, poles {point.poles}"
    assert all(p < 0 for p in point.poles), f"S2P pole check failed on {LINE}: poles {point.poles}"
    share = abs(point.poles[0] / exact[0] - 1)
    assert share < SLOW_POLE_SHARE, (
        f"S2P pole check failed on {LINE}: slow pole {point.poles[0]:.6g} /s against {exact[0]:.6g} /s, "
        f"{100 * share:.3g} % apart")


@pytest.mark.parametrize("name", [LINE, TREE])
def test_load_residues_give_the_load_moments(design, name):
    reduced = metrics.reduce(design.net(name))
    dense = moments.dense_moments(reduced.network)
    for load, (one_two, two_two) in reduced.transfers.items():
        exact = dense.at(reduced.network.loads[load])
        for transfer, matched in ((one_two, 2), (two_two, 3)):
            got = [transfer.moment(n) for n in range(matched)]
            print(f"{load} [{transfer.form}]: transfer moments {got}, dense {exact[:matched].tolist()}")
            assert transfer.failure is None, f"load residue check failed at {load}: {transfer.failure}"
            for n in range(matched):
                scale = abs(exact[n]) or 1.0
                assert abs(got[n] - exact[n]) <= MOMENT_SHARE * scale, (
                    f"load residue check failed at {load} [{transfer.form}]: m{n}* {got[n]:.6g} "
                    f"against {exact[n]:.6g} from the dense solve")


def two_pole_delay(poles, residues, direct, ramp):
    """50 % ramp delay of k0 + sum k_i/(s - p_i), written out here apart from the product's code."""
    poles = np.asarray(poles)
    r = np.asarray(residues) / poles
    final = direct - r.sum()

    def integral(t):
        t = max(t, 0.0)
        return direct * t + float(np.sum(r * ((np.exp(poles * t) - 1) / poles - t)))

    def response(t):
        return (integral(t) - integral(t - ramp)) / ramp - 0.5 * final

    times = np.linspace(0.0, ramp + 20 / abs(poles).min(), 20001)
    values = np.array([response(t) for t in times])
    first = int(np.argmax(values >= 0))
    return brentq(response, times[first - 1], times[first], xtol=1e-18) - ramp / 2


def test_tree_load_delay_against_the_dense_two_pole_model(design):
    ramp = 20e-12
    reduced = metrics.reduce(design.net(TREE))
    dense = moments.dense_moments(reduced.network)
    exact = dense.at(reduced.network.loads[TREE_LOAD])
    p1, p2 = reduced.point.poles

    # Solve the two-pole model of the dense moments: r1 + r2 = -m0*, r1/p1 + r2/p2 = -m1*
    r1, r2 = np.linalg.solve([[1.0, 1.0], [1 / p1, 1 / p2]], [-exact[0], -exact[1]])
    expected = two_pole_delay((p1, p2), (r1 * p1, r2 * p2), 0.0, ramp)

    rows = metrics.load_rows(design.net(TREE), ramp, cli.slew_levels("tt_025C_1v80", "rise"))
    row = next(r for r in rows if r["load"] == TREE_LOAD)
    print(f"{TREE_LOAD}: S2P root-solve delay {row['s2p_root_s']:.6g} s, dense two-pole model {expected:.6g} s")
    assert row["failure"] is None, f"load residue check failed at {TREE_LOAD}: {row['failure']}"
    assert abs(row["s2p_root_s"] - expected) <= DELAY_SHARE * abs(expected), (
        f"load residue check failed at {TREE_LOAD}: delay {row['s2p_root_s']:.6g} s against {expected:.6g} s")
