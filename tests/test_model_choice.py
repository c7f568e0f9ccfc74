"""The per-net choice between S2P and PRIMA"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from onpole import cli
from onpole.wire import metrics, s2p, spef

ROOT = Path(__file__).resolve().parent.parent
REVIEW = ROOT / "tests" / "cases" / "nets" / "review.spef"
LEVELS = cli.slew_levels("tt_025C_1v80", "rise")


@pytest.fixture(scope="module")
def review():
    return spef.read(REVIEW)


@pytest.mark.parametrize("reference, offset, expected", [
    (100e-12, 1.499e-12, True),
    (100e-12, 1.501e-12, False),
    (10e-12, 0.599e-12, True),
    (10e-12, 0.601e-12, False),
], ids=["inside the share", "past the share", "inside the floor", "past the floor"])
def test_agreement_limits_in_both_orders(reference, offset, expected):
    for value in (reference + offset, reference - offset):
        print(f"[2/2] {value:.6g} s against PRIMA {reference:.6g} s: {metrics.agrees(value, reference)}")
        assert metrics.agrees(value, reference) is expected


@pytest.mark.parametrize("name, model", [
    ("lumped_star", "prima"), ("line_li1_branch", "prima"), ("met2_two_loads", "s2p"),
])
def test_review_nets_at_a_10_ps_ramp(review, name, model):
    reduced = metrics.reduce(review.net(name))
    choice = metrics.choose(reduced, 10e-12, LEVELS)
    print(f"{name}: {choice.model}, worst {choice.worst}")
    assert choice.failure is None
    assert choice.model == model


class FakeReduction:
    """A PRIMA model whose delays and slews are given by load."""

    def __init__(self, delays):
        self.delays = delays

    def ramp_delay(self, name, ramp):
        return s2p.Delay(self.delays[name])

    def ramp_slew(self, name, ramp, lower, upper):
        return s2p.Delay(self.delays[name])


def fake_reduced(loads):
    transfers = {name: (None, name) for name in loads}
    return SimpleNamespace(network=None, point=SimpleNamespace(failure=None), transfers=transfers)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_load_decides_in_either_order(monkeypatch, order):
    two_two = {"a": 100e-12, "b": 50e-12}
    prima = {"a": 101e-12, "b": 52e-12}
    monkeypatch.setattr(metrics.prima, "reduce", lambda network: FakeReduction(prima))
    monkeypatch.setattr(metrics.s2p, "ramp_delay", lambda transfer, ramp: s2p.Delay(two_two[transfer]))
    monkeypatch.setattr(metrics.s2p, "ramp_slew", lambda transfer, ramp, lower, upper: s2p.Delay(two_two[transfer]))
    choice = metrics.choose(fake_reduced(order), 20e-12, LEVELS)
    print(f"loads {order}: {choice.model}, worst {choice.worst}")
    assert choice.model == "prima"
    assert choice.worst[0] == "b"
    assert choice.worst[3] == pytest.approx(2e-12 / (0.015 * 52e-12))


def test_failed_fit_and_failed_prima_are_failures(monkeypatch):
    monkeypatch.setattr(metrics.prima, "reduce", lambda network: FakeReduction({"a": 10e-12}))
    monkeypatch.setattr(metrics.s2p, "ramp_delay", lambda transfer, ramp: s2p.Delay(10e-12))
    monkeypatch.setattr(metrics.s2p, "ramp_slew", lambda transfer, ramp, lower, upper: s2p.Delay(10e-12))
    reduced = fake_reduced(["a"])
    reduced.point = SimpleNamespace(failure="unstable fit: poles -1 and +2 /s")
    choice = metrics.choose(reduced, 20e-12, LEVELS)
    print(choice)
    assert choice.model == "s2p" and "unstable fit" in choice.failure

    failed = FakeReduction({"a": 10e-12})
    failed.ramp_delay = lambda name, ramp: s2p.Delay(float("nan"), "no 50 % crossing, last value 0.3")
    monkeypatch.setattr(metrics.prima, "reduce", lambda network: failed)
    choice = metrics.choose(fake_reduced(["a"]), 20e-12, LEVELS)
    print(choice)
    assert choice.model == "undecided" and "no 50 % crossing" in choice.failure
