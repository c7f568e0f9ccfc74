"""Stage error budget tests"""

import json
from pathlib import Path

import pytest

from in_process import onpole
from onpole import budget, cli, kit, stage, truth, waveform
from onpole.budget import BudgetError, Record
from onpole.csm import build, model
from onpole.wire import metrics, spef

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__inv_1"
PS = 1e-12
FEMTO = 1e-15


@pytest.fixture(scope="module")
def thresholds():
    return kit.read_liberty_header(kit.liberty_path(CORNER)).thresholds


@pytest.fixture(scope="module")
def inverter():
    return model.load(build.model_path(ROOT / "build", CORNER, INV))


def figures(**changes):
    """Delays and slews of one load, each figure different, in seconds."""
    values = {
        "truth_s": 100 * PS, "pin_caps_s": 101 * PS, "reduced_s": 103 * PS, "half_step_s": 106 * PS,
        "onpole_s": 110 * PS, "lumped_s": 80 * PS, "kit_s": 95 * PS, "own_s": 82 * PS, "elmore_s": 15 * PS,
        "truth_slew_s": 200 * PS, "pin_caps_slew_s": 199 * PS, "reduced_slew_s": 197 * PS,
        "half_step_slew_s": 194 * PS, "onpole_slew_s": 190 * PS,
    }
    values.update(changes)
    return values


def record(name="a", net_class="tree", **changes):
    made = Record(name, f"net_{name}", net_class, INV, "A", "rise", "ramp", f"{name}:A", "s2p", figures(**changes))
    made.delay, made.slew = budget.shares(made.figures)
    return made


# Shares by hand

def test_each_share_by_hand():
    delay, slew = budget.shares(figures())
    expected = {"receiver": 1, "load": 2, "driver": 3, "integration": 4, "total": 10, "kit_table": 15,
                "own_table": 2, "netlist": 13, "wire": -5, "today_total": 10}
    for name, picoseconds in expected.items():
        print(f"delay share {name}: {delay[name] / PS:+.3f} ps, by hand {picoseconds:+d} ps")
        assert delay[name] == pytest.approx(picoseconds * PS, abs=1e-18)
    for name, picoseconds in {"receiver": -1, "load": -2, "driver": -3, "integration": -4, "total": -10}.items():
        print(f"slew share {name}: {slew[name] / PS:+.3f} ps, by hand {picoseconds:+d} ps")
        assert slew[name] == pytest.approx(picoseconds * PS, abs=1e-18)

    # Check that each split adds up to its total
    assert sum(delay[name] for name in budget.SHARES[:-1]) == pytest.approx(delay["total"], abs=1e-18)
    assert delay["kit_table"] + delay["wire"] == pytest.approx(delay["today_total"], abs=1e-18)


def test_shares_without_onpoles_liberty():
    delay, _ = budget.shares(figures(own_s=None))
    print(f"own table {delay['own_table']}, netlist {delay['netlist']}, kit table {delay['kit_table'] / PS:.3f} ps")
    assert delay["own_table"] is None and delay["netlist"] is None and delay["kit_table"] == pytest.approx(15 * PS)


@pytest.mark.parametrize("name", ["truth_s", "pin_caps_s", "reduced_s", "half_step_s", "onpole_s", "lumped_s",
                                  "kit_s", "elmore_s", "truth_slew_s"])
def test_missing_figure_fails(name):
    values = figures()
    del values[name]
    with pytest.raises(KeyError):
        budget.shares(values)
    print(f"without {name}: KeyError")


# Scale, worst and median

@pytest.mark.parametrize("truth_ps, expected_ps", [(39.9, 40.0), (40.1, 40.1), (-10.0, 40.0), (300.0, 300.0)])
def test_scale_takes_the_floor_below_40_ps(truth_ps, expected_ps):
    print(f"truth {truth_ps} ps: scale {budget.scale(truth_ps * PS) / PS:.4g} ps")
    assert budget.scale(truth_ps * PS) == pytest.approx(expected_ps * PS)


def test_relative_share_on_the_floor():
    # A 10 ps stage with a 0.6 ps driver share is 1.5 % of the 40 ps floor, not 6 %
    made = record(truth_s=10 * PS, reduced_s=20 * PS, half_step_s=20.6 * PS, onpole_s=20.6 * PS)
    print(f"driver share {made.relative('delay', 'driver'):.4f} of the scale")
    assert made.relative("delay", "driver") == pytest.approx(0.015)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_worst_takes_the_largest_size_in_both_orders(order):
    records = [record("a", reduced_s=104 * PS), record("b", reduced_s=97 * PS), record("c", reduced_s=102 * PS)]
    if order == "reversed":
        records.reverse()
    found, value = budget.worst(records, "delay", "load")
    print(f"{order}: worst load share {value:+.3f} at {found.stage}")
    assert found.stage == "b" and value == pytest.approx(-0.04)


def test_worst_keeps_the_first_on_a_tie():
    records = [record("a", reduced_s=104 * PS), record("b", reduced_s=98 * PS)]
    found, value = budget.worst(records, "delay", "load")
    print(f"tie of +3 % and -3 %: {found.stage}")
    assert found.stage == "a" and value == pytest.approx(0.03)


def test_median_is_signed():
    records = [record(str(n), reduced_s=(101 + step) * PS) for n, step in enumerate((-3, -2, 5))]
    print(f"median load share {budget.median(records, 'delay', 'load'):+.3f}")
    assert budget.median(records, "delay", "load") == pytest.approx(-0.02)


@pytest.mark.parametrize("driver_ps, over", [(1.49, False), (1.51, True)])
def test_budget_line_just_past(driver_ps, over):
    made = record(half_step_s=(103 + driver_ps) * PS, onpole_s=(103 + driver_ps) * PS)
    found = budget.over_budget([made])
    print(f"driver share {driver_ps} % of 100 ps: over budget {[name for name, _, _ in found]}")
    assert ("driver" in [name for name, _, _ in found]) is over


# Report and histograms

def test_report_names_classes_worst_loads_and_lines():
    records = [record("a"), record("b", "short", truth_s=30 * PS), record("c")]
    records.append(Record("d", "net_d", "star", INV, "A", "fall", "tail", "d:A", None, failure="truth: no edge"))
    text = "\n".join(budget.report(records))
    print(text)
    assert "error budget: 4 loads of 4 stages, 3 with every figure" in text
    assert "class short: 1 loads" in text and "class tree: 2 loads" in text and "class star" not in text
    assert "over its budget line" in text
    assert "over budget: the driver share reaches" in text
    assert "worst load of each delay share" in text and "kit table plus Elmore against ngspice" in text
    assert "FAILED: d: d:A of net_d (star), sky130_fd_sc_hd__inv_1 A fall, tail: truth: no edge" in text


def test_report_without_a_line_exceeded():
    made = record(pin_caps_s=100.5 * PS, reduced_s=100.5 * PS, half_step_s=100.5 * PS, onpole_s=100.7 * PS)
    text = "\n".join(budget.report([made]))
    print(text)
    assert "over budget" not in text
    lines, over = budget.verdict([made], {}, "signoff/pending")
    print("\n".join(lines))
    assert lines == ["verdict: within budget, every onpole share lies within its budget line on these stages"]
    assert not over


# Verdict

WITHIN = dict(pin_caps_s=100.5 * PS, reduced_s=100.5 * PS, half_step_s=100.5 * PS, onpole_s=100.7 * PS)


@pytest.mark.parametrize("receiver_ps, listed, over, last", [
    (0.99, {}, False, "verdict: within budget"),
    (1.01, {}, True, "verdict: over budget on the receiver share, which signoff/pending does not list"),
    (1.01, {"receiver": "not met"}, False,
     "verdict: over budget on the receiver share, listed in signoff/pending as project:budget:receiver_share"),
    (1.01, {"driver": "not met"}, True, "verdict: over budget on the receiver share, which signoff/pending"),
], ids=["within", "over and not listed", "over and listed", "over and another line listed"])
def test_verdict_just_past_the_receiver_line(receiver_ps, listed, over, last):
    made = record(pin_caps_s=(100 + receiver_ps) * PS, reduced_s=(100 + receiver_ps) * PS,
                  half_step_s=(100 + receiver_ps) * PS, onpole_s=(100 + receiver_ps) * PS)
    lines, failed = budget.verdict([made], listed, "signoff/pending")
    print("\n".join(lines))
    assert lines[-1].startswith(last) and failed is over


def test_verdict_notes_a_listed_line_that_holds():
    lines, failed = budget.verdict([record(**WITHIN)], {"receiver": "not met"}, "signoff/pending")
    print("\n".join(lines))
    assert lines[0].startswith("note: signoff/pending lists the receiver share as not met, and it lies within")
    assert lines[-1].startswith("verdict: within budget") and not failed


def test_verdict_names_every_unlisted_line():
    made = record(pin_caps_s=102 * PS, reduced_s=102 * PS, half_step_s=104 * PS, onpole_s=104 * PS)
    lines, failed = budget.verdict([made], {}, "signoff/pending")
    print("\n".join(lines))
    assert lines[-1] == "verdict: over budget on the driver and receiver shares, which signoff/pending does not list"
    assert failed


def test_png_per_class(tmp_path):
    written = budget.plot([record("a"), record("b", "short")], tmp_path)
    print("wrote " + ", ".join(path.name for path in written))
    assert sorted(path.name for path in written) == ["short.png", "tree.png"]
    assert all(path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" for path in written)


# Collection with a made-up truth

def pi_net(near=5 * FEMTO, ohms=200.0, far=20 * FEMTO):
    """The driver's output, one resistor and a receiver: a net that S2P and PRIMA reduce exactly."""
    connections = [spef.Connection("u1:Y", "I", "O", INV), spef.Connection("u2:A", "I", "I", INV)]
    return spef.Net("pi", near + far, connections, [("u1:Y", near), ("u2:A", far)], [], [("u1:Y", "u2:A", ohms)])


def built_stage(inverter, thresholds, rises=True):
    net = pi_net()
    wave = waveform.ramp(rises, 50 * PS, 1.8, thresholds, start=20 * PS)
    output_rises = not rises
    receivers = stage.receiver_caps(net, {INV: inverter}, output_rises)
    item = stage.Stage(inverter, inverter.arcs[0], wave, net, receivers, CORNER, thresholds)
    case = truth.Case(INV, "A", {}, CORNER, wave, net, truth.receivers_of(net))
    return item, case, "rise" if rises else "fall"


class MadeUpTruth:
    """Truth results of known delays: each run's delay is its base plus the stage's number of picoseconds."""

    base = {"truth": 50.0, "pin_caps": 50.4, "reduced": 50.5, "lumped": 44.0}

    def __init__(self, failing=None, short=False):
        self.failing, self.short, self.cases = failing, short, []

    def __call__(self, cases):
        self.cases += cases
        results = []
        for number, case in enumerate(cases):
            run = budget.RUNS[number % len(budget.RUNS)]
            delay = self.base[run] * PS
            failure = "no main edge" if run == self.failing else None
            measured = {"delay_s": None if failure else delay, "slew_s": None if failure else 2 * delay,
                        "bumps": [], "crossings": [], "failure": failure}
            results.append({"driving_point": measured, "receivers": {"u2:A": measured}})
        return results[:-1] if self.short else results


def test_collect_with_made_up_truth(inverter, thresholds):
    kit_liberty = kit.liberty_path(CORNER)
    truth_runs = MadeUpTruth()
    records = budget.collect([built_stage(inverter, thresholds)], [{"name": "pi", "waveform": "ramp"}], truth_runs,
                             kit_liberty, kit_liberty, thresholds)
    made = records[0]
    print(f"{made.where()}: model {made.model}, figures {json.dumps(made.figures, default=str)}")
    assert made.failure is None
    assert made.figures["input_slew_s"] == pytest.approx(50 * PS, rel=1e-9)
    assert [case.load for case in truth_runs.cases] == ["net", "net", "reduced", "lumped"]
    pin = truth_runs.cases[1].pin_caps["u2:A"]
    assert truth_runs.cases[0].pin_caps is None and made.figures["lumped_farads"] == pytest.approx(25 * FEMTO + pin)
    assert truth_runs.cases[2].model == made.model
    assert made.delay["receiver"] == pytest.approx(0.4 * PS) and made.delay["load"] == pytest.approx(0.1 * PS)
    assert made.delay["driver"] == pytest.approx(made.figures["half_step_s"] - 50.5 * PS)
    assert made.delay["wire"] == pytest.approx(-6 * PS + made.figures["elmore_s"])

    # Check the Elmore delay by hand
    print(f"Elmore {made.figures['elmore_s'] / PS:.4f} ps, by hand {200 * (20 * FEMTO + pin) / PS:.4f} ps")
    assert made.figures["elmore_s"] == pytest.approx(200.0 * (20 * FEMTO + pin), rel=1e-9)
    assert made.figures["kit_s"] == made.figures["own_s"]


def test_collect_takes_the_driving_pin_of_a_lumped_load(inverter, thresholds):
    net = spef.Net("lumped", 5 * FEMTO, [spef.Connection("u1:Y", "I", "O", INV)], [("u1:Y", 5 * FEMTO)], [], [])
    wave = waveform.ramp(True, 50 * PS, 1.8, thresholds, start=20 * PS)
    item = stage.Stage(inverter, inverter.arcs[0], wave, net, {}, CORNER, thresholds)
    case = truth.Case(INV, "A", {}, CORNER, wave, net, truth.receivers_of(net))
    kit_liberty = kit.liberty_path(CORNER)
    truth_runs = MadeUpTruth()
    records = budget.collect([(item, case, "rise")], [{"name": "lumped", "waveform": "ramp"}], truth_runs,
                             kit_liberty, kit_liberty, thresholds)
    assert len(records) == 1
    made = records[0]
    print(f"{made.where()}: figures {json.dumps(made.figures, default=str)}")
    assert made.failure is None and made.load == "u1:Y"
    assert made.figures["truth_s"] == pytest.approx(50 * PS) and made.figures["elmore_s"] == 0.0
    assert made.figures["lumped_farads"] == pytest.approx(5 * FEMTO)
    assert made.delay["receiver"] == pytest.approx(0.4 * PS)


def test_verdict_on_no_judged_load_fails():
    failed = record()
    failed.failure = "truth: no main edge"
    with pytest.raises(BudgetError, match="no load of these 1 records has every figure"):
        budget.verdict([failed], set(), "signoff/pending")
    with pytest.raises(BudgetError, match="no load of these 0 records"):
        budget.verdict([], set(), "signoff/pending")


def test_collect_fails_on_a_missing_truth_result(inverter, thresholds):
    kit_liberty = kit.liberty_path(CORNER)
    with pytest.raises(BudgetError, match="3 results for 4 runs"):
        budget.collect([built_stage(inverter, thresholds)], [{"name": "pi"}], MadeUpTruth(short=True), kit_liberty,
                       kit_liberty, thresholds)
    print("a truth that returns one result too few fails the study")


@pytest.mark.parametrize("run", budget.RUNS)
def test_failed_truth_run_fails_the_load(inverter, thresholds, run):
    kit_liberty = kit.liberty_path(CORNER)
    records = budget.collect([built_stage(inverter, thresholds)], [{"name": "pi"}], MadeUpTruth(failing=run),
                             kit_liberty, kit_liberty, thresholds)
    print(f"{run} fails: {records[0].failure}")
    assert records[0].failure == f"truth with {run.replace('_', ' ')}: no main edge"


# Reduced loads in ngspice

@pytest.mark.ngspice
@pytest.mark.parametrize("reduction", ["s2p", "prima"])
def test_load_share_is_zero_where_the_reduction_is_exact(run_folder, inverter, thresholds, reduction):
    item, case, _ = built_stage(inverter, thresholds)
    reduced = metrics.reduce(item.net, item.receivers)
    assert reduced.point.order == 1
    full = truth.stage_truth(budget.truth_cases(case, item.receivers, reduction)[1], run_folder / "build")
    realised = truth.stage_truth(budget.truth_cases(case, item.receivers, reduction)[2], run_folder / "build")
    for node, first, second in (("driving point", full["driving_point"], realised["driving_point"]),
                                ("u2:A", full["receivers"]["u2:A"], realised["receivers"]["u2:A"])):
        for figure in ("delay_s", "slew_s"):
            share = budget.load_share(first[figure], second[figure])
            print(f"{reduction}, {node}: {figure} full net {first[figure] / PS:.4f} ps, reduced "
                  f"{second[figure] / PS:.4f} ps, load share {100 * share / first[figure]:+.4f} %")
            assert abs(share) <= 1e-3 * first[figure]


@pytest.mark.ngspice
def test_lumped_load_is_the_whole_capacitance(run_folder, inverter, thresholds):
    item, case, _ = built_stage(inverter, thresholds)
    lumped = budget.truth_cases(case, item.receivers, "s2p")[3]
    text, _ = truth.stage_deck(lumped)
    expected = 25 * FEMTO + item.receivers["u2:A"]
    line = next(line for line in text.splitlines() if line.startswith("Clumped"))
    print(f"{line}; by hand {expected!r} F")
    assert float(line.split()[-1]) == pytest.approx(expected, rel=1e-12)
    assert not any(line.startswith(("R0", "R1", "Xr")) for line in text.splitlines())
    measured = truth.stage_truth(lumped, run_folder / "build")
    print(f"lumped: driving point {measured['driving_point']['delay_s'] / PS:.4f} ps, u2:A "
          f"{measured['receivers']['u2:A']['delay_s'] / PS:.4f} ps")
    assert measured["receivers"]["u2:A"] == measured["driving_point"]


def test_reduced_load_needs_pin_capacitances(inverter, thresholds):
    _, case, _ = built_stage(inverter, thresholds)
    for changes, words in (({"load": "reduced", "model": "s2p"}, "needs the receivers' pin capacitances"),
                           ({"load": "lumpy"}, "no load kind 'lumpy'"),
                           ({"load": "reduced", "model": "awe", "pin_caps": {"u2:A": 2 * FEMTO}}, "model s2p or prima"),
                           ({"pin_caps": {"u9:A": 2 * FEMTO}}, "must name each load"),
                           ({"pin_caps": {"u2:A": -2 * FEMTO}}, "not a positive number")):
        changed = truth.Case(**{**case.__dict__, **changes})
        with pytest.raises(truth.StageTruthError, match=words):
            truth.stage_deck(changed)
        print(f"{changes}: {words}")


# The command

def test_command_fails_on_missing_cases(tmp_path):
    done = onpole("study", "budget", "--cases", str(tmp_path / "none.json"), "--build", str(ROOT / "build"))
    assert done.returncode == 1 and "none.json" in done.stderr


def test_command_fails_without_onpoles_liberty(tmp_path):
    done = onpole("study", "budget", "--build", str(tmp_path))
    assert done.returncode == 1 and "onpole's Liberty not found" in done.stderr


@pytest.mark.parametrize("text, expected", [
    (None, "pending list not found"),
    ("project:budget:receiver_share\n", "row for the receiver share has no reason"),
    ("project:budget:nokit_share  not met\n", "project:budget:nokit_share names no budget line"),
], ids=["missing list", "row without reason", "unknown line"])
def test_command_fails_on_a_bad_pending_list(tmp_path, text, expected):
    pending = tmp_path / "pending"
    if text is not None:
        pending.write_text(text)
    done = onpole("study", "budget", "--pending", str(pending), "--build", str(tmp_path))
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0].startswith("onpole study: error: ") and expected in lines[0]


@pytest.mark.parametrize("receiver_ps, listed, status", [(0.99, False, 0), (1.01, False, 1), (1.01, True, 0)],
                         ids=["within", "over", "over and listed"])
def test_command_prints_its_verdict_last(tmp_path, monkeypatch, receiver_ps, listed, status):
    made = record(pin_caps_s=(100 + receiver_ps) * PS, reduced_s=(100 + receiver_ps) * PS,
                  half_step_s=(100 + receiver_ps) * PS, onpole_s=(100 + receiver_ps) * PS)
    own = tmp_path / "lib" / CORNER / "onpole_sky130_fd_sc_hd__tt_025C_1v80.lib"
    own.parent.mkdir(parents=True)
    own.write_text("library (made_up) { }\n")
    pending = tmp_path / "pending"
    pending.write_text("project:budget:receiver_share  not met on the development stages\n" if listed else "")

    # Stand in for the stages and their ngspice runs
    monkeypatch.setattr(cli, "stage_of", lambda *arguments: (None, None, "rise"))
    monkeypatch.setattr(budget, "collect", lambda *arguments: [made])
    monkeypatch.setattr(budget, "plot", lambda records, folder: [])
    done = onpole("study", "budget", "--sample", "--pending", str(pending), "--build", str(tmp_path))
    last = done.stdout.strip().splitlines()[-1]
    print(f"exit {done.returncode}: {last}")
    assert done.returncode == status
    assert last.startswith("verdict: " + ("within budget" if receiver_ps < 1 else "over budget"))
