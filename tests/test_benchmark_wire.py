"""The wire benchmark"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchmark_wire  # noqa: E402
from onpole.wire import spef  # noqa: E402

DEGENERATE = ROOT / "tests" / "cases" / "nets" / "degenerate.spef"


def test_timed_delays_are_the_hand_values():
    net = spef.read(DEGENERATE).net("kilohm_50ff")
    elmore = benchmark_wire.elmore_delays([net])
    step = benchmark_wire.s2p_delays([net], 0.0, lookup=True)
    print(f"1 kohm into 50 fF: Elmore {elmore}, S2P step delay {step}")
    assert elmore == pytest.approx([50e-12], rel=1e-9)
    assert step == pytest.approx([50e-12 * math.log(2)], rel=1e-9)


def test_benchmark_prints_both_ratios(capsys):
    assert benchmark_wire.main([str(DEGENERATE), "--repeats", "1"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "4 nets with 5 loads" in out
    assert out.count("/ elmore") == 4


def test_missing_file_fails():
    with pytest.raises(spef.SpefError):
        benchmark_wire.main([str(ROOT / "tests" / "cases" / "nets" / "nokit.spef"), "--repeats", "1"])
