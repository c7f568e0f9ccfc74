"""ngspice runner and raw reader tests"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from onpole import ngspice

DIVIDER = """* resistor divider
V1 in 0 dc 3
R1 in mid 1k
R2 mid 0 2k
.control
op
write divider.raw v(in) v(mid) i(V1)
.endc
.end
"""

LOW_PASS = """* RC low-pass
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1u
.control
ac lin 3 100 300
write low_pass.raw v(out)
.endc
.end
"""

APPENDED = """* two operating points in one raw file
V1 in 0 dc 1
R1 in 0 1k
.control
set appendwrite
op
write appended.raw v(in)
alter V1 dc = 2
op
write appended.raw v(in)
.endc
.end
"""

ASCII = """* resistor divider written as ASCII
V1 in 0 dc 3
R1 in mid 1k
R2 mid 0 2k
.control
set filetype=ascii
op
write ascii.raw v(mid)
.endc
.end
"""


def simulate(folder, name, deck):
    print(f"ngspice: {deck.splitlines()[0][2:]}")
    return ngspice.run(deck, name, folder / "run")


def log_lines(run_error):
    log = run_error.deck.with_suffix(".log")
    return [line for line in log.read_text().splitlines() if line.strip()]


# Reading real raw files

@pytest.mark.ngspice
def test_divider(tmp_path):
    run = simulate(tmp_path, "divider", DIVIDER)
    assert len(run.plots) == 1
    plot = run.plots[0]
    assert plot.name == "Operating Point"
    assert plot["v(in)"][0] == pytest.approx(3.0, rel=1e-9)
    assert plot["V(MID)"][0] == pytest.approx(2.0, rel=1e-9)
    assert plot["i(v1)"][0] == pytest.approx(-1e-3, rel=1e-9)
    with pytest.raises(ngspice.RawError):
        plot["v(none)"]


@pytest.mark.ngspice
def test_complex_plot(tmp_path):
    plot = simulate(tmp_path, "low_pass", LOW_PASS).plots[0]
    frequency = plot["frequency"]
    assert frequency.dtype == np.complex128
    assert np.allclose(frequency.real, [100.0, 200.0, 300.0], rtol=1e-12)
    expected = 1.0 / (1.0 + 2j * np.pi * frequency.real * 1e3 * 1e-6)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-9, atol=0)


@pytest.mark.ngspice
def test_appended_plots(tmp_path):
    plots = simulate(tmp_path, "appended", APPENDED).plots
    assert [plot["v(in)"][0] for plot in plots] == [pytest.approx(1.0), pytest.approx(2.0)]


# Damaged raw files

@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    return simulate(folder, "divider", DIVIDER).raw.read_bytes()


def raw_error(path):
    with pytest.raises(ngspice.RawError) as caught:
        ngspice.read_raw(path)
    print(caught.value)
    assert str(path) in str(caught.value)
    return str(caught.value)


def test_raw_missing(tmp_path):
    assert "not found" in raw_error(tmp_path / "absent.raw")


def test_raw_empty(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    assert "empty" in raw_error(path)


@pytest.mark.ngspice
@pytest.mark.parametrize("old, new, words", [
    (b"Plotname:", b"Plot name:", "header line is garbled"),
    (b"No. Variables: 4", b"No. Variables: 5", "variable line is garbled"),
    (b"No. Variables: 4", b"No. Variables: 3", "header line is garbled"),
    (b"No. Variables: 4", b"No. Variables: four", "garbled"),
    (b"No. Points: 1", b"No. Points: 2", "truncated"),
    (b"Flags: real", b"Flags: double", "neither real nor complex"),
], ids=[
    "garbled header line", "one variable too many", "one variable too few", "variable count not a number",
    "one point too many", "unknown flags",
])
def test_raw_damaged_header(tmp_path, divider_raw, old, new, words):
    assert old in divider_raw
    path = tmp_path / "damaged.raw"
    path.write_bytes(divider_raw.replace(old, new, 1))
    assert words in raw_error(path)


@pytest.mark.ngspice
@pytest.mark.parametrize("cut", [1, 8, 31])
def test_raw_truncated_data(tmp_path, divider_raw, cut):
    path = tmp_path / "truncated.raw"
    path.write_bytes(divider_raw[:-cut])
    assert "truncated" in raw_error(path)


@pytest.mark.ngspice
def test_raw_ascii(tmp_path):
    with pytest.raises(ngspice.NgspiceError) as caught:
        simulate(tmp_path, "ascii", ASCII)
    assert "ASCII" in raw_error(tmp_path / "run" / "ascii.raw")
    assert "ASCII" in str(caught.value)


# Failed runs

GOOD_CIRCUIT = "V1 in 0 dc 1\nR0 in 0 1k\n"


def failing_deck(title, circuit="", control="op\n", raw="failed.raw"):
    return f"* {title}\n{GOOD_CIRCUIT}{circuit}.control\n{control}write {raw} v(in)\n.endc\n.end\n"


@pytest.mark.ngspice
@pytest.mark.parametrize("deck", [
    failing_deck("resistor with one node", circuit="R1 in\n"),
    failing_deck("unknown dot command", circuit=".foo bar\n"),
    failing_deck("unclosed brace", circuit="R1 in 0 {1k\n"),
    failing_deck("unknown control command", control="op\nopp\n"),
    failing_deck("unknown model", circuit="M1 in in 0 0 nokit_nfet\n"),
    failing_deck("unknown subcircuit", circuit="X1 in 0 nokit_inv\n"),
], ids=[
    "resistor with one node", "unknown dot command", "unclosed brace", "unknown control command",
    "unknown model", "unknown subcircuit",
])
def test_run_fails(tmp_path, deck):
    with pytest.raises(ngspice.NgspiceError) as caught:
        simulate(tmp_path, "failed", deck)
    message = str(caught.value)
    print(message)
    assert str(caught.value.deck) in message
    assert caught.value.deck == tmp_path / "run" / "failed.sp"
    for line in log_lines(caught.value)[-2:]:
        assert line in message


@pytest.mark.ngspice
def test_run_without_raw(tmp_path):
    deck = failing_deck("no write", raw="elsewhere.raw").replace("write elsewhere.raw v(in)\n", "")
    with pytest.raises(ngspice.NgspiceError) as caught:
        simulate(tmp_path, "failed", deck)
    message = str(caught.value)
    assert str(caught.value.deck) in message and "no raw file" in message
    for line in log_lines(caught.value)[-2:]:
        assert line in message


@pytest.mark.ngspice
def test_run_removes_stale_raw(tmp_path):
    simulate(tmp_path, "failed", failing_deck("first run writes", raw="failed.raw"))
    with pytest.raises(ngspice.NgspiceError):
        simulate(tmp_path, "failed", failing_deck("second run writes elsewhere", raw="elsewhere.raw"))


# Deck templates

def test_render_missing_placeholder():
    with pytest.raises(KeyError) as caught:
        ngspice.render("leakage", cell="sky130_fd_sc_hd__inv_1")
    assert "leakage" in str(caught.value)


def test_missing_template():
    with pytest.raises(FileNotFoundError):
        ngspice.render("nokit_deck")


# Worker run folders

def where_am_i(_):
    folder = ngspice.worker_folder()
    return os.getpid(), str(folder), (folder / ".spiceinit").read_text()


def test_executor_folders(tmp_path):
    base = tmp_path / "run"
    owned = base / f"pid{os.getpid()}"
    with ngspice.executor(workers=2, base=base) as pool:
        results = list(pool.map(where_am_i, range(8)))

        # Folders of the two workers, under this process's own
        print(f"run folders: {sorted(str(path.relative_to(base)) for path in base.glob('*/*'))}")
        assert [path.name for path in base.iterdir()] == [owned.name]
        assert sorted(path.name for path in owned.iterdir()) == ["worker0", "worker1"]
        for folder in owned.iterdir():
            settings = (folder / ".spiceinit").read_text().splitlines()
            assert {"set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"} <= set(settings)

    # One folder a process
    folders = {}
    for pid, folder, settings in results:
        assert folders.setdefault(pid, folder) == folder
        assert "set num_threads=1" in settings
    assert len(set(folders.values())) == len(folders)
    assert {str(Path(folder).relative_to(owned)) for folder in folders.values()} <= {"worker0", "worker1"}

    # Removed at the end
    assert list(base.iterdir()) == []


def mark_my_folder(text):
    folder = ngspice.worker_folder()
    (folder / "mark.txt").write_text(text)
    return str(folder)


OTHER_PROCESS = """
import os
import sys
from onpole import ngspice
with ngspice.executor(1, base=sys.argv[1]) as pool:
    print(os.getpid(), pool.submit(ngspice.worker_folder).result())
"""


def test_overlapping_runs_keep_each_others_folders(tmp_path):
    base = tmp_path / "run"
    other = base / "pid999999999" / "worker0"
    other.mkdir(parents=True)
    (other / "mark.txt").write_text("a run that this test did not start")

    with ngspice.executor(workers=1, base=base) as first:
        mine = Path(first.submit(mark_my_folder, "first").result())

        # Start a second pool in this process, then a pool in another process
        with ngspice.executor(workers=1, base=base) as second:
            theirs = Path(second.submit(mark_my_folder, "second").result())
            print(f"first pool in {mine.relative_to(base)}, second in {theirs.relative_to(base)}")
            assert mine.parent != theirs.parent
        done = subprocess.run([sys.executable, "-c", OTHER_PROCESS, str(base)], capture_output=True, text=True)
        print(f"other process: exit {done.returncode}, process and folder {done.stdout.strip()} {done.stderr}")
        pid, folder = done.stdout.split()
        assert done.returncode == 0 and Path(folder) == base / f"pid{pid}" / "worker0"

        # Each left the other's folders alone and removed its own
        assert (mine / "mark.txt").read_text() == "first"
        assert not theirs.parent.exists() and not Path(folder).parent.exists()
        assert first.submit(mark_my_folder, "first again").result() == str(mine)

    assert not mine.parent.exists()
    assert (other / "mark.txt").read_text() == "a run that this test did not start"
    assert [path.name for path in base.iterdir()] == ["pid999999999"]


MAIN_FOLDER = """
from onpole import ngspice
print(ngspice.worker_folder())
"""


def test_main_process_folder_is_removed_at_exit(tmp_path):
    base = tmp_path / "run"
    done = subprocess.run([sys.executable, "-c", MAIN_FOLDER], capture_output=True, text=True,
                          env={**os.environ, "ONPOLE_RUN": str(base)})
    folder = Path(done.stdout.strip())
    print(f"main process folder {folder}, exit {done.returncode} {done.stderr}")
    assert done.returncode == 0 and folder.name == "main" and folder.parent.parent == base
    assert base.is_dir() and list(base.iterdir()) == []


@pytest.mark.parametrize("workers", [0, -1, 1.5, True])
def test_worker_count_is_one_or_more(tmp_path, workers):
    with pytest.raises(ValueError, match=f"workers {workers!r}: give a whole number of 1 or more"):
        with ngspice.executor(workers, base=tmp_path / "run"):
            pass
    assert list((tmp_path / "run").glob("*")) == []


# Results of many runs

def test_results_in_order_and_the_first_failure_named():
    from concurrent.futures import Future

    def done(value=None, error=None):
        future = Future()
        future.set_exception(error) if error else future.set_result(value)
        return future

    futures = [done(1), done(2)]
    assert ngspice.in_order(futures, lambda number: f"item {number}", RuntimeError) == [1, 2]
    futures = [done(1), done(error=ValueError("no crossing")), done(error=KeyError("later"))]
    with pytest.raises(RuntimeError, match="item 1: no crossing"):
        ngspice.in_order(futures, lambda number: f"item {number}", RuntimeError)


def test_version_and_result_file(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\n** ngspice-45 : Circuit level simulation program\n")
    assert ngspice.version(log) == "ngspice-45"
    log.write_text("no version here\n")
    assert ngspice.version(log) is None
    path = tmp_path / "cache" / "result.json"
    ngspice.write_json(path, {"delay_s": 1.5e-11})
    print(path.read_text())
    assert json.loads(path.read_text()) == {"delay_s": 1.5e-11}
    assert not list(path.parent.glob("*.part"))


@pytest.mark.parametrize("stop", [KeyboardInterrupt, ValueError])
def test_interrupted_write_leaves_the_old_file(tmp_path, stop):
    path = tmp_path / "result.json"
    path.write_text("old")
    with pytest.raises(stop):
        with ngspice.replacing(path) as handle:
            handle.write("half of a new")
            raise stop()
    print(f"after {stop.__name__}: {path.read_text()!r}, files {sorted(p.name for p in tmp_path.iterdir())}")
    assert path.read_text() == "old"
    assert [p.name for p in tmp_path.iterdir()] == ["result.json"]
