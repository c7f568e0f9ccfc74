"""ngspice runner and raw reader"""

import contextlib
import json
import multiprocessing
import os
import re
import shutil
import string
import subprocess
import tempfile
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


def _claim_folder(base, ids):
    global _worker_folder
    _worker_folder = Path(base) / f"worker{ids.get()}"
    prepare_folder(_worker_folder)


def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def worker_folder():
    """The run folder of this worker process, or of the main process outside a pool."""
    global _worker_folder
    if _worker_folder is None:
        base = Path(os.environ.get("ONPOLE_RUN", "build/run"))
        _worker_folder = prepare_folder(base / f"main{os.getpid()}")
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


def executor(workers=None, base="build/run"):
    """A process pool whose workers each own one run folder under base."""
    workers = workers or len(os.sched_getaffinity(0)) or 1
    context = multiprocessing.get_context("fork")
    ids = context.Queue()
    for number in range(workers):
        ids.put(number)
    base = Path(base).resolve()
    if base.exists():
        shutil.rmtree(base)
    return ProcessPoolExecutor(
        max_workers=workers, mp_context=context, initializer=_claim_folder, initargs=(base, ids)
    )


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


def write_json(path, data):
    """Write a small result file through a temporary file, so that a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, suffix=".part", delete=False) as handle:
        json.dump(data, handle, indent=1)
    os.replace(handle.name, path)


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

