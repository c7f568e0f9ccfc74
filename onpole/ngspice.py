"""ngspice runner and raw reader"""

import atexit
import contextlib
import itertools
import json
import multiprocessing
import os
import re
import shutil
import signal
import string
import subprocess
import tempfile
import threading
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TEMPLATES = Path(__file__).parent / "spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
LOG_TAIL = 20

# ngspice reports these and still exits with 0, so the log is searched for them.
_FAILURE_WORDS = (
    "simulation interrupted", "doanalyses", "timestep too small", "no convergence",
    "ignored!", "no such command", "unknown subckt", "could not find", "can't find",
)


class NgspiceError(Exception):
    """An ngspice run failed; carries the deck path and the log's last lines."""

    def __init__(self, deck, reason, log_tail=""):
        self.deck = Path(deck)
        self.reason = reason
        self.log_tail = log_tail
        super().__init__(f"{deck}: {reason}\n{log_tail}")

    # Rebuild from the three fields, so that an error raised in a pool worker reaches the caller.
    def __reduce__(self):
        return type(self), (str(self.deck), self.reason, self.log_tail)


class RawError(Exception):
    """A raw file is missing, truncated or garbled."""


# Deck templates

def template(name):
    path = TEMPLATES / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: deck template not found")
    return string.Template(path.read_text())


def render(name, **values):
    """Fill a deck template; a placeholder left without a value is an error."""
    try:
        return template(name).substitute(**values)
    except KeyError as error:
        raise KeyError(f"deck template {name}: no value for {error}") from None


# Run folders

_worker_folder = None


class Interrupted(KeyboardInterrupt):
    """An interrupt that stopped a pool, with the number of ngspice runs that it stopped."""

    def __init__(self, stopped=0, signal_number=signal.SIGINT):
        super().__init__(stopped, signal_number)
        self.stopped = stopped
        self.signal_number = signal_number


def worker_count(workers):
    """The number of pool workers: one a core when workers is None."""
    if workers is None:
        return len(os.sched_getaffinity(0)) or 1
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"workers {workers!r}: give a whole number of 1 or more")
    return workers


def claim(base):
    """A new folder under base for this process alone, named by its process id."""
    base = Path(base).resolve()
    base.mkdir(parents=True, exist_ok=True)
    for number in itertools.count(1):
        folder = base / (f"pid{os.getpid()}" if number == 1 else f"pid{os.getpid()}_{number}")
        try:
            folder.mkdir()
        except FileExistsError:
            continue
        return folder


def _remove(folder, owner):
    if os.getpid() == owner:
        shutil.rmtree(folder, ignore_errors=True)


def _claim_folder(base, ids):
    global _worker_folder

    # Lead a process group, so that an interrupt stops this worker and its ngspice run together
    os.setpgid(0, 0)
    _worker_folder = prepare_folder(Path(base) / f"worker{ids.get()}")


def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def worker_folder():
    """The run folder of this worker process, or of the main process outside a pool.

    The main process's folder lies under ONPOLE_RUN (build/run by default) and is removed when the process exits.
    """
    global _worker_folder
    if _worker_folder is None:
        owned = claim(os.environ.get("ONPOLE_RUN", "build/run"))
        atexit.register(_remove, owned, os.getpid())
        _worker_folder = prepare_folder(owned / "main")
    return _worker_folder


@contextlib.contextmanager
def use_folder(folder):
    """Run this process's decks in folder for the duration of the block."""
    global _worker_folder
    saved = _worker_folder
    _worker_folder = prepare_folder(folder)
    try:
        yield _worker_folder
    finally:
        _worker_folder = saved


@contextlib.contextmanager
def executor(workers=None, base="build/run"):
    """A process pool whose workers each own one run folder under base/pidPID, which this process owns.

    The folder is removed when the block ends, and nothing else under base is touched. An interrupt
    kills every worker with its ngspice run and raises Interrupted with the number of runs stopped.
    """
    workers = worker_count(workers)
    owned = claim(base)
    try:
        context = multiprocessing.get_context("fork")
        ids = context.Queue()
        for number in range(workers):
            ids.put(number)
        pool = ProcessPoolExecutor(
            max_workers=workers, mp_context=context, initializer=_claim_folder, initargs=(owned, ids)
        )
        try:
            with _terminate_as_interrupt():
                try:
                    yield pool
                except KeyboardInterrupt:
                    raise
                except BaseException:
                    pool.shutdown(wait=True, cancel_futures=True)
                    raise
                pool.shutdown(wait=True)
        except KeyboardInterrupt as interrupt:
            signal_number = getattr(interrupt, "signal_number", signal.SIGINT)
            with _ignoring_interrupts():
                stopped = _stop(pool)
            raise Interrupted(stopped, signal_number) from None
    finally:
        shutil.rmtree(owned, ignore_errors=True)


def _stop(pool):
    """Kill every worker's process group and close the pool; the number of ngspice runs that were running."""
    # ProcessPoolExecutor offers no public list of its workers, so its private mapping is read.
    leaders = list(pool._processes or {})
    stopped = sum(1 for process in processes()
                  if process.group in leaders and process.pid != process.group and process.name == "ngspice")
    for leader in leaders:
        try:
            os.killpg(leader, signal.SIGKILL)
        except ProcessLookupError:
            # A worker that leads no group yet has started no ngspice run
            with contextlib.suppress(ProcessLookupError):
                os.kill(leader, signal.SIGKILL)
    pool.shutdown(wait=True, cancel_futures=True)

    # Kill the groups again, for a worker that started a run while the first pass went by
    for leader in leaders:
        with contextlib.suppress(ProcessLookupError):
            os.killpg(leader, signal.SIGKILL)
    return stopped


@dataclass(frozen=True)
class Process:
    pid: int
    state: str
    group: int
    session: int
    name: str


def processes():
    """Every process with its state, process group, session and command name, from /proc."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name = text[text.find("(") + 1:text.rfind(")")]
        state, _, group, session = text[text.rfind(")") + 2:].split()[:4]
        found.append(Process(int(stat.parent.name), state, int(group), int(session), name))
    return found


@contextlib.contextmanager
def _terminate_as_interrupt():
    """Treat SIGTERM and SIGHUP as an interrupt while a pool runs.

    The workers lead process groups of their own, so the terminal's signals no longer reach them,
    and the main process must stop them itself. A signal that the caller set to be ignored stays so.
    """
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    saved = {}
    for number in (signal.SIGTERM, signal.SIGHUP):
        if signal.getsignal(number) is signal.SIG_DFL:
            saved[number] = signal.signal(number, _raise_interrupt)
    try:
        yield
    finally:
        for number, handler in saved.items():
            signal.signal(number, handler)


def _raise_interrupt(number, frame):
    raise Interrupted(0, number)


@contextlib.contextmanager
def _ignoring_interrupts():
    """Ignore a second interrupt while the runs are being stopped."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    saved = {number: signal.signal(number, signal.SIG_IGN) for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)}
    try:
        yield
    finally:
        for number, handler in saved.items():
            signal.signal(number, handler)


# Running

@dataclass
class Run:
    deck: Path
    raw: Path
    log: Path
    plots: list = field(default_factory=list)


def run(deck_text, name, folder=None):
    """Run one deck in batch mode and read its raw file.

    The deck must write NAME.raw in its folder. A non-zero exit, an error line in the
    log or a missing raw file raises NgspiceError.
    """
    folder = Path(folder) if folder else worker_folder()
    prepare_folder(folder)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    for stale in (raw, log):
        if stale.exists():
            stale.unlink()
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", "-o", log.name, deck.name],
        cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
    )
    text = result.stdout.decode(errors="replace")
    text += log.read_text(errors="replace") if log.exists() else ""
    tail = "\n".join(text.splitlines()[-LOG_TAIL:])
    if result.returncode != 0:
        raise NgspiceError(deck, f"ngspice exited with {result.returncode}", tail)
    for line in text.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith(("error", "fatal")) or any(word in lowered for word in _FAILURE_WORDS):
            raise NgspiceError(deck, f"ngspice reported: {line.strip()}", tail)
    if not raw.is_file():
        raise NgspiceError(deck, "no raw file was written", tail)
    try:
        plots = read_raw(raw)
    except RawError as error:
        raise NgspiceError(deck, str(error), tail) from None
    return Run(deck=deck, raw=raw, log=log, plots=plots)


# Raw files

@dataclass
class Plot:
    title: str
    name: str
    vectors: dict

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise RawError(f"plot {self.name!r} has no vector {key!r}") from None


_HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "option")


def read_raw(path):
    """Read every plot of an ngspice binary raw file into NumPy arrays."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file not found")
    data = path.read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(path, data, offset)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: raw file is empty")
    return plots


def _read_plot(path, data, offset):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header is truncated")
        line = data[offset:end].decode("ascii", errors="replace")
        offset = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawError(f"{path}: ASCII raw files are not read; write them in binary")
        if line.startswith("Variables:"):
            count = _header_int(path, header, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: variable list is truncated")
                words = data[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                    raise RawError(f"{path}: variable line is garbled: {' '.join(words)!r}")
                names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon or key.strip().lower() not in _HEADER_KEYS:
            raise RawError(f"{path}: header line is garbled: {line!r}")
        header[key.strip().lower()] = value.strip()
    variables = _header_int(path, header, "no. variables")
    points = _header_int(path, header, "no. points")
    if len(names) != variables:
        raise RawError(f"{path}: {len(names)} variables listed, header says {variables}")
    flags = header.get("flags", "").lower().split()
    if "complex" in flags:
        dtype = np.complex128
    elif "real" in flags:
        dtype = np.float64
    else:
        raise RawError(f"{path}: flags {header.get('flags')!r} are neither real nor complex")
    size = np.dtype(dtype).itemsize * variables * points
    if offset + size > len(data):
        raise RawError(f"{path}: binary data is truncated ({len(data) - offset} of {size} bytes)")
    values = np.frombuffer(data, dtype=dtype, count=variables * points, offset=offset)
    values = values.reshape(points, variables)
    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    plot = Plot(title=header.get("title", ""), name=header.get("plotname", ""), vectors=vectors)
    return plot, offset + size


def _header_int(path, header, key):
    if key not in header:
        raise RawError(f"{path}: header has no {key!r}")
    try:
        value = int(header[key])
    except ValueError:
        raise RawError(f"{path}: {key!r} is garbled: {header[key]!r}") from None
    if value < 0:
        raise RawError(f"{path}: {key!r} is negative")
    return value


# Results of many runs

def version(log):
    """The ngspice version that a run's log names, or None."""
    for line in Path(log).read_text(errors="replace").splitlines():
        found = re.match(r"\*\* (ngspice-\S+)", line.strip())
        if found:
            return found.group(1)
    return None


@contextlib.contextmanager
def replacing(path, mode="w"):
    """A temporary file beside path that replaces it when the block ends, so that a reader never sees half a file.

    An error or an interrupt in the block removes the temporary file and leaves path as it was.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile(mode, dir=path.parent, prefix=f".{path.name}.", suffix=".part", delete=False)
    try:
        with handle:
            yield handle
        os.replace(handle.name, path)
    except BaseException:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(handle.name)
        raise


def write_json(path, data):
    """Write a small result file through a temporary file."""
    with replacing(path) as handle:
        json.dump(data, handle, indent=1)


def in_order(futures, describe, error):
    """The futures' results in order; the first failure cancels the rest and raises error naming its item."""
    results = []
    for number, future in enumerate(futures):
        try:
            results.append(future.result())
        except Exception as cause:
            for waiting in futures[number + 1:]:
                waiting.cancel()
            raise error(f"{describe(number)}: {cause}") from cause
    return results

