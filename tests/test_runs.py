"""Run folders, interrupts, worker counts and resumed characterisation of the onpole command"""

import json
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from in_process import ROOT, onpole
from onpole import ngspice
from onpole.csm import build, model

INV = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"
POLL = 0.05
START_POLLS = 600
EXIT_POLLS = 60
KEPT = "complete and made from the same netlist, corner, device models, grids and code; give --force to redo it"


def command(build_folder, *words):
    return [sys.executable, "-m", "onpole.cli", "characterise", "--cells", INV, "--build", str(build_folder), *words]


def session_processes(session):
    """The process id and command name of every live process in a session."""
    return [(process.pid, process.name) for process in ngspice.processes()
            if process.session == session and process.state != "Z"]


def ngspice_runs(session):
    return [pid for pid, name in session_processes(session) if name == "ngspice"]


def poll(condition, count):
    """Whether condition holds within count polls."""
    for _ in range(count):
        if condition():
            return True
        time.sleep(POLL)
    return condition()


# Worker counts

@pytest.mark.parametrize("words", [
    ("characterise", "--cells", INV), ("liberty", "--cells", INV), ("study", "wire"), ("study", "budget"),
    ("stage", "--cases", "tests/cases/stages/development.json", "--truth"),
], ids=["characterise", "liberty", "study wire", "study budget", "stage"])
@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_workers_must_be_one_or_more(tmp_path, words, value):
    done = onpole(*words, f"--workers={value}", "--build", str(tmp_path))
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1 and len(lines) == 1
    assert lines[0] == (f"onpole {words[0]}: error: --workers {value}: give a whole number of 1 or more, "
                        f"or leave --workers out for one a core")
    assert list(tmp_path.iterdir()) == []


def test_workers_as_a_separate_word():
    done = onpole("characterise", "--workers", "-1")
    assert done.returncode == 1
    assert done.stderr.strip() == ("onpole characterise: error: --workers -1: give a whole number of 1 or more, "
                                   "or leave --workers out for one a core")


def test_make_passes_workers_through():
    done = subprocess.run(["make", "-n", "WORKERS=3", "lib", "study", "stages", "budget"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if "bin/onpole " in line]
    for subcommand in ("characterise", "liberty", "study wire", "stage", "study budget"):
        found = [line for line in lines if f"bin/onpole {subcommand} " in line]
        assert len(found) == 1 and found[0].split()[-2:] == ["--workers", "3"], subcommand


# Run folders and interrupts

@pytest.mark.ngspice
def test_two_characterisations_share_a_build_folder(tmp_path):
    first = subprocess.Popen(command(tmp_path, "--workers", "1"), cwd=ROOT, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True)
    owned = tmp_path / "run" / CORNER / f"pid{first.pid}"
    started = poll(owned.exists, START_POLLS)

    # Start the second while the first runs in its folder
    second = subprocess.Popen(command(tmp_path, "--workers", "1", "--force"), cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True)
    theirs = tmp_path / "run" / CORNER / f"pid{second.pid}"
    overlapped = poll(lambda: theirs.exists() or second.poll() is not None, START_POLLS) and owned.exists()
    results = [run.communicate() for run in (first, second)]
    for run, (out, err) in zip((first, second), results):
        print(f"process {run.pid}: exit {run.returncode}\n{out[-300:]}{err}")
    print(f"both run folders at once: {overlapped}")
    assert started and overlapped
    assert (first.returncode, second.returncode) == (0, 0)
    assert all("ngspice runs done" in out for out, _ in results)
    assert list((tmp_path / "run" / CORNER).iterdir()) == []
    model.load(build.model_path(tmp_path, CORNER, INV))


@pytest.mark.ngspice
def test_interrupt_stops_the_ngspice_runs(tmp_path):
    # Give the command Ctrl-C's default action, since a shell without job control starts a background job with
    # SIGINT ignored and Python then keeps ignoring it.
    run = subprocess.Popen(command(tmp_path, "--workers", "2"), cwd=ROOT, stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True, start_new_session=True,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        running = poll(lambda: ngspice_runs(run.pid) or run.poll() is not None, START_POLLS)
        print(f"ngspice runs before the interrupt: {ngspice_runs(run.pid)}")
        run.send_signal(signal.SIGINT)
        ended = poll(lambda: run.poll() is not None, EXIT_POLLS)
    finally:
        if run.poll() is None:
            subprocess.run(["kill", "-KILL", f"-{run.pid}"])
        out, err = run.communicate()
    print(f"exit {run.returncode}\n{out[-400:]}{err}")
    assert running and ended
    assert run.returncode == 130
    lines = err.strip().splitlines()
    assert len(lines) == 1 and re.fullmatch(r"onpole characterise: interrupted; \d+ ngspice runs? stopped", lines[0])
    assert "Traceback" not in out + err

    # No ngspice run, run folder or partial model file is left
    assert poll(lambda: not ngspice_runs(run.pid), EXIT_POLLS), session_processes(run.pid)
    assert list((tmp_path / "run" / CORNER).iterdir()) == []
    models = tmp_path / "models" / CORNER
    left = sorted(p.name for p in models.iterdir()) if models.exists() else []
    print(f"model folder after the interrupt: {left}")
    assert set(left) <= {f"{INV}.npz"}
    if left:
        model.load(models / left[0])


# Resumed characterisation

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    """A build folder with inv_1 characterised by the command."""
    folder = tmp_path_factory.mktemp("build")
    done = onpole("characterise", "--cells", INV, "--workers", "2", "--build", str(folder))
    assert done.returncode == 0, done.stderr
    return folder


def copy_of(characterised, tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(characterised, folder)
    return folder, build.model_path(folder, CORNER, INV)


def rewrite_meta(path, change):
    with np.load(path) as data:
        arrays = {key: data[key] for key in data.files}
    meta = json.loads(str(arrays["meta"]))
    change(meta)
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez_compressed(path, **arrays)


@pytest.mark.ngspice
def test_complete_model_is_kept(characterised, tmp_path):
    folder, path = copy_of(characterised, tmp_path)
    before = path.read_bytes()
    done = onpole("characterise", "--cells", INV, "--build", str(folder))
    assert done.returncode == 0
    assert done.stdout.splitlines()[0] == f"{INV}: kept {path}, {KEPT}"
    assert done.stdout.splitlines()[1].startswith("characterisation: 0 ngspice runs, 1 cell kept, ")
    assert path.read_bytes() == before
    assert list((folder / "run" / CORNER).iterdir()) == []


CHANGES = {
    "grids": (lambda meta: meta["grids"].update(current_points=meta["grids"]["current_points"] + 2),
              "its grids changed"),
    "netlist path": (lambda meta: meta.update(netlist="/nokit/sky130_fd_sc_hd.spice"), "its netlist path changed"),
    "subcircuit text": (lambda meta: meta.update(subcircuit_sha256="0" * 64), "its subcircuit text changed"),
    "corner": (lambda meta: meta.update(corner="ss_100C_1v60"), "its corner changed"),
    "device models": (lambda meta: meta["models"].pop(), "its device model lines changed"),
    "code": (lambda meta: meta.update(code_sha256="0" * 64), "its characterisation code changed"),
    "no record of the code": (lambda meta: meta.pop("code_sha256"), "it records no characterisation code"),
    "another cell": (lambda meta: meta.update(cell="sky130_fd_sc_hd__nand2_1"),
                     "it holds another cell (sky130_fd_sc_hd__nand2_1)"),
}


@pytest.mark.ngspice
@pytest.mark.parametrize("change", CHANGES, ids=list(CHANGES))
def test_changed_model_is_redone(characterised, tmp_path, change):
    _, path = copy_of(characterised, tmp_path)
    assert build.redo_reason(path, INV, CORNER) is None
    edit, reason = CHANGES[change]
    rewrite_meta(path, edit)
    print(f"{change}: {build.redo_reason(path, INV, CORNER)}")
    assert build.redo_reason(path, INV, CORNER) == reason


@pytest.mark.ngspice
@pytest.mark.parametrize("damage", ["truncated", "garbled", "missing"])
def test_damaged_model_is_redone(characterised, tmp_path, damage):
    _, path = copy_of(characterised, tmp_path)
    whole = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(whole[:len(whole) // 2])
    elif damage == "garbled":
        path.write_bytes(whole[:100] + bytes(200) + whole[300:])
    else:
        path.unlink()
    reason = build.redo_reason(path, INV, CORNER)
    print(f"{damage}: {reason}")
    assert reason == "it has no model file" if damage == "missing" else reason.startswith("not a readable model file")


@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["truncated", "force"])
def test_command_redoes_the_cell(characterised, tmp_path, case):
    folder, path = copy_of(characterised, tmp_path)
    words = ["characterise", "--cells", INV, "--workers", "2", "--build", str(folder)]
    if case == "force":
        words.append("--force")
    else:
        path.write_bytes(path.read_bytes()[:1000])
    done = onpole(*words)
    lines = done.stdout.splitlines()
    assert done.returncode == 0
    reason = "--force was given" if case == "force" else "not a readable model file"
    assert lines[0].startswith(f"{INV}: redoing {path}: {reason}")
    progress = [line for line in lines if line.startswith("characterise: ")]
    assert [line.split(" (")[0] for line in progress] == [
        f"characterise: {done} of 6 ngspice runs done, {6 - done} left" for done in range(1, 7)]
    assert lines[-1].startswith("characterisation: 6 ngspice runs, 0 cells kept, ")
    assert build.redo_reason(path, INV, CORNER) is None
