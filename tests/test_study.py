"""Wire study and wire gate tests, with a made-up truth and made-up product rows"""

import math
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import pytest

from onpole import ngspice
from onpole.wire import classes, spef, study
from onpole.wire.spef import Connection, Net

FEMTO = 1e-15
PICO = 1e-12

# Truth delay at a 20 ps ramp by load, and the peak at a 300 ohm holder by victim load
DELAYS = {"u2:A": 10 * PICO, "u4:A": 20 * PICO, "u5:A": 30 * PICO, "u6:A": 40 * PICO, "u8:A": 50 * PICO,
          "u10:A": 60 * PICO}
PEAKS = {"u8:A": 0.2, "u10:A": 0.3}

# Product error by model, as a share of the truth
SHARES = {"product_s": 0.01, "s2p_root_s": 0.03, "elmore_s": 0.6, "elmore07_s": -0.1,
          "noise_prima_v": 0.02, "noise_closed_form_v": 0.25}


def true_delay(load, ramp):
    return DELAYS[load] * (1 + ramp / (200 * PICO))


def true_peak(load, ramp, hold):
    return PEAKS[load] * (300.0 / hold) ** 0.5 * (20 * PICO / ramp) ** 0.5


def small_designs(folder):
    """A short line and a tree in one file, and a coupled pair in another."""
    line = Net("line", 10 * FEMTO, [Connection("u1:Y", "I", "O"), Connection("u2:A", "I", "I")],
               [("u2:A", 10 * FEMTO)], [], [("u1:Y", "u2:A", 100.0)])
    fork = Net("fork", 80 * FEMTO,
               [Connection("u3:Y", "I", "O"), Connection("u4:A", "I", "I"), Connection("u5:A", "I", "I"),
                Connection("u6:A", "I", "I")],
               [("fork:1", 10 * FEMTO), ("fork:2", 10 * FEMTO), ("u4:A", 20 * FEMTO), ("u5:A", 15 * FEMTO),
                ("u6:A", 25 * FEMTO)], [],
               [("u3:Y", "fork:1", 100.0), ("fork:1", "u4:A", 200.0), ("fork:1", "fork:2", 150.0),
                ("fork:2", "u5:A", 120.0), ("fork:2", "u6:A", 300.0)])
    first = Net("pair_a", 15 * FEMTO, [Connection("u7:Y", "I", "O"), Connection("u8:A", "I", "I")],
                [("u8:A", 10 * FEMTO)], [("u8:A", "u10:A", 5 * FEMTO)], [("u7:Y", "u8:A", 200.0)])
    second = Net("pair_b", 15 * FEMTO, [Connection("u9:Y", "I", "O"), Connection("u10:A", "I", "I")],
                 [("u10:A", 10 * FEMTO)], [], [("u9:Y", "u10:A", 200.0)])
    paths = [folder / "plain.spef", folder / "pair.spef"]
    spef.write(paths[0], spef.Spef("plain", {}, nets=[line, fork]), ["test nets: a line and a tree"])
    spef.write(paths[1], spef.Spef("pair", {}, nets=[first, second]), ["test nets: a coupled pair"])
    return paths


class FakeTruth:
    """The truth of a network from the tables above; it keeps every call."""

    def __init__(self, drop=None, value=None):
        self.calls = []
        self.drop = drop
        self.value = value

    def __call__(self, network, ramp):
        hold = float(network.resistance[1]) if network.held_loads else None
        self.calls.append((sorted(network.loads), sorted(network.held_loads), ramp, hold))
        result = {name: {"delay_s": true_delay(name, ramp), "slew_s": 2 * true_delay(name, ramp)}
                  for name in network.loads}
        result.update({name: {"peak_v": true_peak(name, ramp, hold), "peak_time_s": 30 * PICO}
                       for name in network.held_loads})
        if self.drop in result:
            del result[self.drop]
        if self.value is not None and self.value[0] in result:
            load, key, value = self.value
            result[load][key] = value
        return result


class FakeRows:
    """Product rows with the errors of SHARES, and changes by load."""

    def __init__(self, changes=None):
        self.changes = changes or {}
        self.calls = []

    def __call__(self, design, ramp, hold):
        self.calls.append((design.design, ramp, hold))
        partners = {"pair_a": "pair_b", "pair_b": "pair_a"}
        rows = []
        for net in design.nets:
            for load in net.loads():
                truth = true_delay(load.name, ramp)
                row = {"net": net.name, "class": classes.classify(net), "load": load.name, "model": "s2p",
                       "failure": None}
                row.update({key: truth * (1 + SHARES[key])
                            for key in ("product_s", "s2p_root_s", "elmore_s", "elmore07_s")})
                if net.name in partners:
                    peak = true_peak(load.name, ramp, hold)
                    row.update({"aggressor": partners[net.name], "noise_bound_v": 1.0,
                                "noise_prima_v": peak * (1 + SHARES["noise_prima_v"]),
                                "noise_closed_form_v": peak * (1 + SHARES["noise_closed_form_v"])})
                row.update(self.changes.get(load.name, {}))
                rows.append(row)
        return rows


def record(truth, product, kind="delay", net_class="tree", net="tree_1", load="u1:A", ramp=20 * PICO, **values):
    gated = study.GATED[kind]
    return study.Record(kind=kind, path="made-up", net=net, net_class=net_class, load=load, ramp=ramp, truth=truth,
                        values={gated: product, **values}, hold=300.0 if kind == "noise" else None,
                        aggressor="other" if kind == "noise" else None)


def pending(folder, *lines):
    path = folder / "pending"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def show(verdict):
    for line in verdict.lines:
        print("  " + line)
    return verdict


# Collection

def test_collect_pairs_truth_and_product(tmp_path):
    paths = small_designs(tmp_path)
    truth, rows = FakeTruth(), FakeRows()
    records = study.collect(paths, study.RAMPS, study.HOLDERS, truth, rows)
    delays = [r for r in records if r.kind == "delay"]
    noise = [r for r in records if r.kind == "noise"]
    print(f"{len(delays)} delay and {len(noise)} noise records from {len(truth.calls)} truth calls")

    # Count 6 loads on 4 nets at 2 ramps, and 2 victim loads at 2 ramps and 2 holders
    assert len(delays) == 12 and len(noise) == 8
    assert len(truth.calls) == 4 * 2 + 2 * 2 * 2
    assert not any(r.failure for r in records)
    assert {r.net_class for r in delays} == {"short", "tree", "coupled"}

    # Check that each noise run holds the victim and drives the aggressor
    held = [call for call in truth.calls if call[1]]
    assert (["u10:A"], ["u8:A"], 20 * PICO, 3000.0) in held
    assert (["u8:A"], ["u10:A"], 200 * PICO, 300.0) in held

    # Check one delay record by hand
    one = next(r for r in delays if r.load == "u5:A" and r.ramp == 200 * PICO)
    truth_value = 30 * PICO * 2
    print(f"u5:A at 200 ps: truth {one.truth} s, Elmore {one.values['elmore']} s")
    assert one.truth == pytest.approx(truth_value, rel=1e-12)
    assert one.error("elmore") == pytest.approx(0.6 * truth_value, rel=1e-9)
    assert one.relative("elmore07") == pytest.approx(-0.1, rel=1e-9)
    assert one.net_class == "tree" and one.model == "s2p"

    # Check one noise record by hand
    peak = next(r for r in noise if r.load == "u8:A" and r.hold == 3000.0 and r.ramp == 20 * PICO)
    print(f"u8:A held by 3 kohm: truth {peak.truth} V, closed form {peak.values['closed_form']} V")
    assert peak.aggressor == "pair_b"
    assert peak.truth == pytest.approx(0.2 * 0.1 ** 0.5, rel=1e-12)
    assert peak.relative("closed_form") == pytest.approx(0.25, rel=1e-9)
    assert peak.error("prima") == pytest.approx(0.02 * peak.truth, rel=1e-9)

    # Ask for the product rows once a file, ramp and holder; the coupled file's delays come with the first holder
    assert sorted(rows.calls, key=str) == sorted(
        [("plain", ramp, None) for ramp in study.RAMPS]
        + [("pair", ramp, hold) for ramp in study.RAMPS for hold in study.HOLDERS], key=str)


def test_collect_runs_on_an_executor(tmp_path):
    paths = small_designs(tmp_path)
    with ThreadPoolExecutor(max_workers=2) as pool:
        mapped = study.collect(paths, study.RAMPS, study.HOLDERS, FakeTruth(), FakeRows(), executor=pool)
    direct = study.collect(paths, study.RAMPS, study.HOLDERS, FakeTruth(), FakeRows())
    print(f"{len(mapped)} records on a pool, {len(direct)} without")
    assert [(r.kind, r.load, r.ramp, r.hold, r.truth) for r in mapped] == \
        [(r.kind, r.load, r.ramp, r.hold, r.truth) for r in direct]


def test_coupled_file_needs_a_holder(tmp_path):
    paths = small_designs(tmp_path)
    with pytest.raises(study.StudyError, match="no victim holder"):
        study.collect(paths, study.RAMPS, (), FakeTruth(), FakeRows())


def failing(tmp_path, truth=None, rows=None):
    """The failed records of a collection, and the gate's verdict with nothing listed."""
    records = study.collect(small_designs(tmp_path), (20 * PICO,), (300.0,), truth or FakeTruth(), rows or FakeRows())
    failed = [r for r in records if r.failure]
    for r in failed:
        print(f"  failed: {r.where()}: {r.failure}")
    return failed, show(study.judge(records, {}))


@pytest.mark.parametrize("case", [
    "missing truth", "nan truth", "truth error", "failed row", "missing row", "nan product", "no product figure",
    "missing key", "other aggressor", "missing peak", "nan peak",
])
def test_a_record_that_cannot_be_judged_fails_the_gate(tmp_path, case):
    print(f"case: {case}")
    truth, rows, load = FakeTruth(), FakeRows(), "u5:A"
    if case == "missing truth":
        truth = FakeTruth(drop=load)
    elif case == "nan truth":
        truth = FakeTruth(value=(load, "delay_s", math.nan))
    elif case == "truth error":
        def truth(network, ramp):
            raise ngspice.NgspiceError("build/run/0/rc_net.cir", "no convergence in transient")
    elif case == "failed row":
        rows = FakeRows({load: {"failure": "PRIMA ramp delay: no 50 % crossing", "product_s": None}})
    elif case == "missing row":
        rows = FakeRows({load: {"load": "u99:A"}})
    elif case == "nan product":
        rows = FakeRows({load: {"product_s": math.nan}})
    elif case == "no product figure":
        rows = FakeRows({load: {"product_s": None}})
    elif case == "missing key":
        rows = FakeRows({load: {"model": "s2p"}})
        original = rows.__call__

        def rows(design, ramp, hold):
            result = original(design, ramp, hold)
            for row in result:
                if row["load"] == load:
                    del row["product_s"]
            return result
    elif case == "other aggressor":
        load = "u8:A"
        rows = FakeRows({load: {"aggressor": "pair_c"}})
    elif case == "missing peak":
        load = "u8:A"
        truth = FakeTruth(drop=load)
    elif case == "nan peak":
        load = "u8:A"
        truth = FakeTruth(value=(load, "peak_v", math.nan))
    failed, verdict = failing(tmp_path, truth, rows)
    assert failed, "a record should fail"
    assert all(r.load == load for r in failed) or case == "truth error"
    assert not verdict.passed
    assert any(line.startswith("error:") and load in line for line in verdict.lines)


# Gate bounds

@pytest.mark.parametrize("kind, truth, limit", [
    ("delay", 100 * PICO, 5 * PICO),      # 5 % of the truth
    ("delay", 10 * PICO, 2 * PICO),       # the 2 ps floor
    ("noise", 0.2, 0.01),                 # 5 % of the peak
    ("noise", 0.05, 0.005),               # the 5 mV floor
])
@pytest.mark.parametrize("sign", [1, -1])
def test_gate_bound_either_side(kind, truth, limit, sign):
    for factor, expected in ((0.999, False), (1.001, True)):
        one = record(truth, truth + sign * factor * limit, kind=kind)
        print(f"{kind}: truth {truth:.4g}, error {sign * factor * limit:+.4g}, bound {one.allowance():.4g}: "
              f"miss {one.misses()}")
        assert one.allowance() == pytest.approx(limit, rel=1e-12)
        assert one.misses() is expected


def test_noise_bound_takes_the_magnitude_of_a_negative_peak():
    one = record(-0.2, -0.2 - 0.011, kind="noise")
    print(f"truth -0.2 V, PRIMA -0.211 V: bound {one.allowance()} V, miss {one.misses()}")
    assert one.allowance() == pytest.approx(0.01) and one.misses()


# Pending rows

def test_pending_rows_read(tmp_path):
    path = pending(tmp_path,
                   "project:wire:prima   not built yet: something else",
                   "project:wire:miss:star   star_2003 u4:A at 20 ps: +7.1 % (+3.2 ps)",
                   "project:wire:miss:tree  tree_2001 u9:A at 200 ps: -6 %")
    listed, problems = study.read_pending(path)
    print(f"listed {listed}, problems {problems}")
    assert problems == []
    assert listed == {"star": "star_2003 u4:A at 20 ps: +7.1 % (+3.2 ps)", "tree": "tree_2001 u9:A at 200 ps: -6 %"}


@pytest.mark.parametrize("line, problem", [
    ("project:wire:miss:nokit   net n load l: 7 %", "names no net class"),
    ("project:wire:miss   net n load l: 7 %", "names no net class"),
    ("project:wire:miss:star:tree   net n load l: 7 %", "names no net class"),
    ("project:wire:miss:star", "has no reason"),
    ("project:wire:miss:star    ", "has no reason"),
])
def test_garbled_pending_row_fails(tmp_path, line, problem):
    listed, problems = study.read_pending(pending(tmp_path, line))
    print(f"{line!r}: {problems}")
    assert listed == {} and len(problems) == 1 and problem in problems[0]
    verdict = show(study.judge([record(100 * PICO, 101 * PICO)], listed, problems))
    assert not verdict.passed


def test_duplicate_pending_row_fails(tmp_path):
    listed, problems = study.read_pending(pending(
        tmp_path, "project:wire:miss:star  star_1 u1:A at 20 ps: 7 %", "project:wire:miss:star  star_2 u2:A: 8 %"))
    print(problems)
    assert len(problems) == 1 and "listed twice" in problems[0]
    missing = [record(100 * PICO, 107 * PICO, net_class="star", net="star_1")]
    assert not show(study.judge(missing, listed, problems)).passed


def test_missing_pending_list_fails(tmp_path):
    listed, problems = study.read_pending(tmp_path / "nothing")
    print(problems)
    assert "pending list not found" in problems[0]
    assert not show(study.judge([record(100 * PICO, 101 * PICO)], listed, problems)).passed


# Gate verdicts

def test_gate_passes_with_no_miss_and_no_row():
    records = [record(100 * PICO, 104 * PICO), record(0.2, 0.205, kind="noise", net_class="coupled")]
    verdict = show(study.judge(records, {}))
    assert verdict.passed and verdict.lines[-1].startswith("wire gate: PASS")


def test_unlisted_miss_fails_and_prints_its_row():
    records = [record(100 * PICO, 104 * PICO), record(100 * PICO, 106 * PICO, net_class="star", net="star_3")]
    verdict = show(study.judge(records, {}))
    assert not verdict.passed
    assert any("class star misses" in line and "project:wire:miss:star  net star_3 load u1:A" in line
               for line in verdict.lines)


def test_unlisted_noise_miss_fails():
    records = [record(0.2, 0.2111, kind="noise", net_class="coupled", net="coupled_2")]
    verdict = show(study.judge(records, {}))
    assert not verdict.passed and any("class coupled misses" in line for line in verdict.lines)


def test_listed_miss_passes_and_prints_the_worst():
    records = [record(100 * PICO, 106 * PICO, net_class="star", net="star_3"),
               record(100 * PICO, 109 * PICO, net_class="star", net="star_4", load="u2:A"),
               record(100 * PICO, 101 * PICO)]
    listed = {"star": "star_3 u1:A at 20 ps: +6 % (+6 ps)"}
    verdict = show(study.judge(records, listed))
    assert verdict.passed
    assert sum(line.startswith("miss: star") for line in verdict.lines) == 2
    assert any(line.startswith("listed: star: 2 misses, worst net star_4 load u2:A") for line in verdict.lines)


def test_listed_class_that_now_passes_fails():
    records = [record(100 * PICO, 104 * PICO, net_class="star", net="star_3")]
    verdict = show(study.judge(records, {"star": "star_3 u1:A at 20 ps: +6 % (+6 ps)"}))
    assert not verdict.passed and any("no longer misses" in line for line in verdict.lines)


def test_listed_class_without_cases_fails():
    verdict = show(study.judge([record(100 * PICO, 104 * PICO)], {"long": "long_1 u1:A at 20 ps: +6 %"}))
    assert not verdict.passed and any("no validation case" in line for line in verdict.lines)


@pytest.mark.parametrize("reason", ["star_9 u1:A at 20 ps: +6 %", "star_3 u7:A at 20 ps: +6 %", "star_3 u1:A misses"])
def test_listed_row_must_name_a_miss(reason):
    records = [record(100 * PICO, 106 * PICO, net_class="star", net="star_3")]
    verdict = show(study.judge(records, {"star": reason}))
    assert not verdict.passed and any("names no net, load and error" in line for line in verdict.lines)


def test_listed_class_with_a_failed_record_fails():
    broken = record(100 * PICO, None, net_class="star", net="star_5")
    broken.failure = "no product row"
    records = [record(100 * PICO, 106 * PICO, net_class="star", net="star_3"), broken]
    verdict = show(study.judge(records, {"star": "star_3 u1:A at 20 ps: +6 %"}))
    assert not verdict.passed


def test_no_records_fail():
    assert not show(study.judge([], {})).passed


# Histograms and the worst case

def test_histogram_counts_by_hand():
    # Take errors of -50, 0, 100 and 150 % exactly at bin edges, on a truth of 1 s so that they are exact in binary
    errors = [-60.0, -50.0, -3.0, 0.0, 0.999, 1.001, 100.0, 149.9, 150.0, 400.0]
    records = [record(1.0, 1.0 + error / 100, elmore=None) for error in errors]
    records.append(record(0.1, 0.1, kind="noise"))
    counts, missing = study.histogram(records, "delay", "product")
    labels = study.bin_labels()
    for label, count in zip(labels, counts):
        print(f"  {label:>16}: {count}")
    expected = dict.fromkeys(labels, 0)
    expected.update({"below -50": 1, "-50 to -20": 1, "-5 to -2": 1, "-1 to 1": 2, "1 to 2": 1,
                     "100 to 150": 2, "150 and above": 2})
    assert dict(zip(labels, counts)) == expected and missing == 0
    assert study.histogram(records, "delay", "elmore") == ([0] * len(labels), len(errors))


def test_histogram_table_prints_every_bin():
    records = [record(100 * PICO, 103 * PICO, s2p=130 * PICO, elmore=None, elmore07=80 * PICO)]
    lines = study.histogram_table(records, "delay")
    print("\n".join(lines))
    assert len(lines) == len(study.EDGES) + 3
    row = next(line for line in lines if line.strip().startswith("2 to 5"))
    assert row.split()[-4:] == ["1", "0", "0", "0"]
    assert lines[-1].split()[-4:] == ["0", "0", "1", "0"]


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_in_both_orders(order):
    small = record(100 * PICO, 106 * PICO, net="tree_1", elmore=150 * PICO)
    large = record(10 * PICO, 13 * PICO, net="tree_2", elmore=11 * PICO)
    records = [large, small] if order == "larger first" else [small, large]
    found = study.worst(records, "delay", "product")
    print(f"{order}: worst product {found.net} at {found.excess('product'):.3g} times the bound, "
          f"largest relative error at {study.largest(records, 'delay', 'product').net}")

    # Rank by the gate's bound: 3 ps over a 2 ps floor is worse than 6 ps over 5 ps, though 6 % is less than 30 %
    assert found is large
    assert study.worst(records, "delay", "elmore") is small
    assert study.largest(records, "delay", "product") is large
    assert study.largest(records, "delay", "elmore") is small
    lines = study.report(records)
    print("\n".join(lines))
    assert any(line.startswith("  worst product against the gate's bound: net tree_2") for line in lines)
    assert any(line.startswith("  worst Elmore against the gate's bound: net tree_1") for line in lines)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_largest_relative_error_in_both_orders(order):
    # Put the larger relative error under the floor, where it lies inside the bound
    near = record(1 * PICO, 2.5 * PICO, net="tree_1")
    far = record(100 * PICO, 110 * PICO, net="tree_2")
    records = [near, far] if order == "larger first" else [far, near]
    print(f"{order}: largest {study.largest(records, 'delay', 'product').net}, "
          f"worst {study.worst(records, 'delay', 'product').net}")
    assert study.largest(records, "delay", "product") is near
    assert study.worst(records, "delay", "product") is far
    lines = study.report(records)
    assert "  largest relative error: product +150 %, paper's S2P -, Elmore -, 0.7 Elmore -" in lines


def test_report_states_the_paper_claims(tmp_path):
    records = study.collect(small_designs(tmp_path), study.RAMPS, study.HOLDERS, FakeTruth(), FakeRows())
    lines = study.report(records)
    print("\n".join(lines))
    text = "\n".join(lines)
    assert "The paper claims Elmore errors of up to 140 %" in text and "not pass marks" in text
    assert "largest relative errors over every class are +60 % for Elmore, -10 % for 0.7 Elmore, +3 % for the " \
           "paper's S2P, +1 % for the product, +25 % for the paper's closed-form noise and +2 % for PRIMA noise" in text
    assert "  tree: 0 of 1 at 20 ps, 0 of 1 at 200 ps" in text


def test_png_per_class(tmp_path):
    records = study.collect(small_designs(tmp_path), study.RAMPS, study.HOLDERS, FakeTruth(), FakeRows())
    written = study.plot(records, tmp_path / "study")
    print("wrote " + ", ".join(path.name for path in written))
    assert sorted(path.name for path in written) == ["coupled.png", "short.png", "tree.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# The command's function

def options(tmp_path, **changes):
    values = dict(paths=small_designs(tmp_path), ramps=None, holders=None, gate=True,
                  pending=pending(tmp_path), build=tmp_path / "build", corner="tt_025C_1v80", workers=None)
    values.update(changes)
    return SimpleNamespace(**values)


def test_run_passes_and_fails(tmp_path, capsys):
    chosen = options(tmp_path)
    status = study.run(chosen, FakeTruth(), FakeRows())
    out = capsys.readouterr().out
    print(out)
    assert status == 0 and "wire gate: PASS" in out
    assert (tmp_path / "build" / "study" / "tree.png").is_file()
    assert (tmp_path / "build" / "study" / "records.json").is_file()

    # Miss by 6 % at one tree load, on the plain file alone
    chosen.paths = chosen.paths[:1]
    status = study.run(chosen, FakeTruth(), FakeRows({"u6:A": {"product_s": 40 * PICO * 1.06}}))
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "class tree misses" in out and "wire gate: FAIL" in out

    # List it, then pass
    pending(tmp_path, "project:wire:miss:tree  net fork load u6:A at ramp 20 ps: error +6 % (+2.4 ps)")
    status = study.run(chosen, FakeTruth(), FakeRows({"u6:A": {"product_s": 40 * PICO * 1.06}}))
    out = capsys.readouterr().out
    print(out)
    assert status == 0 and "listed: tree: 1 misses" in out


def test_run_without_gate_fails_on_a_failed_record(tmp_path, capsys):
    chosen = options(tmp_path, gate=False)
    chosen.paths = chosen.paths[:1]
    status = study.run(chosen, FakeTruth(drop="u2:A"), FakeRows())
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "FAILED: net line load u2:A" in out and "wire gate" not in out


@pytest.mark.parametrize("change, message", [
    ({"ramps": [20e-12, -1.0]}, "ramp time"),
    ({"ramps": [math.nan]}, "ramp time"),
    ({"holders": [0.0]}, "victim holder"),
    ({"holders": []}, "give at least one victim holder"),
    ({"paths": []}, "give at least one SPEF file"),
    ({"paths": None}, None),
])
def test_run_refuses_bad_options(tmp_path, monkeypatch, change, message):
    if message is None:
        # Find no validation file from an empty folder
        monkeypatch.chdir(tmp_path)
        message = "no SPEF file matches"
    with pytest.raises(study.StudyError, match=message):
        study.run(options(tmp_path, **change), FakeTruth(), FakeRows())
    print(f"{change}: refused with {message!r}")


def test_run_binds_the_kit_thresholds(tmp_path, monkeypatch, capsys):
    # Stand in for the ngspice truth, and keep the product's own rows
    seen = []

    def fake_truth(network, ramp, lower, upper, build):
        seen.append((lower, upper, build))
        return FakeTruth()(network, ramp)
    monkeypatch.setattr(study.truth, "truth", fake_truth, raising=False)
    chosen = options(tmp_path, gate=False, ramps=[200 * PICO], holders=[300.0])
    with ThreadPoolExecutor(max_workers=1) as pool:
        status = study.run(chosen, executor=pool)
    out = capsys.readouterr().out
    print(out)
    print(f"truth called {len(seen)} times with {sorted(set(seen))}")
    assert status == 0 and "wire study: 8 records, 0 failed" in out
    assert set(seen) == {(0.2, 0.8, tmp_path / "build")}


def test_run_with_no_load_fails(tmp_path, capsys):
    lone = Net("lone", 5 * FEMTO, [Connection("u1:Y", "I", "O")], [("u1:Y", 5 * FEMTO)], [], [])
    path = tmp_path / "lone.spef"
    spef.write(path, spef.Spef("lone", {}, nets=[lone]), ["test net: a driver and no load"])
    status = study.run(options(tmp_path, paths=[path]), FakeTruth(), FakeRows())
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "no load to judge" in out
