"""Yosys mapping onto a written Liberty"""

import itertools
import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

DESIGN = Path(__file__).resolve().parent.parent / "tests" / "cases" / "designs" / "comparator4.v"
TOP = "comparator4"

# ABC needs an inverter and a two-input NAND in the library to map any logic
NEEDED = {"inverter": ("!A", 1), "two-input NAND": ("!(A&B)", 2)}

SCRIPT = """\
# onpole: map {top} onto {library_name} and prove the mapped netlist equivalent to the reference
read_verilog -sv {reference}
hierarchy -top {top}
proc
flatten
opt_clean
design -save gold

# Map onto the library
design -reset
read_verilog -sv {design}
synth -top {top} -flatten
abc -liberty {liberty}
opt_clean
write_json mapped.json
tee -o stat.txt stat -liberty {liberty}

# Give each cell its Liberty function, and flatten
read_liberty -ignore_miss_func {liberty}
hierarchy -top {top}
flatten
opt_clean
design -save gate

# Prove the two equivalent
design -reset
design -copy-from gold -as gold {top}
design -copy-from gate -as gate {top}
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct
equiv_status -assert
"""


class MappingError(Exception):
    """A library that cannot map the design, a netlist with foreign cells, or a failed proof."""


@dataclass
class Mapped:
    """The mapped design's cell count by library cell, and the folder that holds the log and netlist."""

    cells: dict
    folder: Path


# Library functions

def _tokens(text):
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()'*+]|\S", text)
    for token in tokens:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()'*+]", token):
            raise MappingError(f"function {text!r}: unknown symbol {token!r}")
    return tokens


def evaluate(function, values):
    """The value, 0 or 1, of a Liberty function at the given pin values.

    It reads !, ', & (or * or a space), | (or +), ^ and parentheses, with ! and ' binding tightest and
    | loosest, as Liberty's function syntax has it.
    """
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise MappingError(f"function {function!r} ends early")
        if token == "!":
            take()
            return 1 - primary()
        if token == "(":
            take()
            value = alternatives()
            if take_or_none() != ")":
                raise MappingError(f"function {function!r}: unbalanced parentheses")
            return postfix(value)
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            take()
            if token not in values:
                raise MappingError(f"function {function!r}: pin {token} is not an input")
            return postfix(values[token])
        raise MappingError(f"function {function!r}: unexpected {token!r}")

    def take_or_none():
        return take() if peek() is not None else None

    def postfix(value):
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def product():
        value = primary()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            value &= primary()
        return value

    def exclusive():
        value = product()
        while peek() == "^":
            take()
            value ^= product()
        return value

    def alternatives():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    result = alternatives()
    if peek() is not None:
        raise MappingError(f"function {function!r}: unexpected {peek()!r}")
    return result


def _truth(function, pins):
    return tuple(evaluate(function, dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins)))


def library_cells(liberty):
    """Each cell of a Liberty file with its input pins and the function of its one output."""
    path = Path(liberty)
    if not path.is_file():
        raise MappingError(f"{path}: Liberty file not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise MappingError(f"{path}: does not parse: {error}") from None
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        inputs, functions = [], []
        for pin in cell.get_groups("pin"):
            direction = str(pin.get("direction")).strip('"')
            if direction == "input":
                inputs.append(str(pin.args[0]).strip('"'))
            elif direction == "output" and pin.get("function") is not None:
                functions.append(str(pin.get("function")).strip('"'))
        found[name] = (tuple(inputs), functions[0] if len(functions) == 1 else None)
    return found


def missing_functions(liberty):
    """The functions among an inverter and a two-input NAND that no cell of the library has."""
    cells = library_cells(liberty)
    missing = []
    for what, (function, size) in NEEDED.items():
        wanted = _truth(function, "AB"[:size])
        if not any(f is not None and len(inputs) == size and _truth(f, inputs) == wanted
                   for inputs, f in cells.values()):
            missing.append(what)
    return missing


# Mapping

def map_design(liberty, folder, design=DESIGN, top=TOP, reference=None):
    """Map design onto liberty with ABC, check its cells and prove it equivalent to reference with Yosys.

    reference is the source that the mapped netlist must equal, by default the design itself.
    Raises MappingError naming the library and the reason: a missing inverter or two-input NAND, a cell of the
    mapped netlist that is not in the library, or a Yosys run or proof that fails.
    """
    liberty = Path(liberty).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = missing_functions(liberty)
    if missing:
        raise MappingError(f"{liberty.name}: the library has no {' and no '.join(missing)}, so ABC cannot map "
                           f"onto it")

    # Run Yosys in the folder
    script = folder / "map.ys"
    script.write_text(SCRIPT.format(top=top, design=Path(design).resolve(), liberty=liberty, library_name=liberty.name,
                                    reference=Path(reference or design).resolve()))
    try:
        run = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", "map.ys"], cwd=folder, capture_output=True,
                             text=True)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    if run.returncode != 0:
        log = (folder / "yosys.log").read_text() if (folder / "yosys.log").is_file() else run.stderr
        errors = [line for line in log.splitlines() if "ERROR" in line or "Found" in line and "unproven" in line]
        raise MappingError(f"{liberty.name}: yosys exits with {run.returncode}: "
                           f"{'; '.join(errors) or run.stderr.strip() or 'no message'} (log {folder / 'yosys.log'})")

    # Count the mapped cells
    try:
        netlist = json.loads((folder / "mapped.json").read_text())
        cells = netlist["modules"][top]["cells"].values()
    except (OSError, ValueError, KeyError) as error:
        raise MappingError(f"{folder / 'mapped.json'}: no mapped netlist of {top}: {error}") from None
    counts = {}
    for cell in cells:
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    foreign = sorted(set(counts) - set(library_cells(liberty)))
    if foreign:
        raise MappingError(f"{liberty.name}: the mapped netlist uses cells that are not in the library: "
                           f"{', '.join(foreign)}")
    if not counts:
        raise MappingError(f"{liberty.name}: the mapped netlist has no cells")
    return Mapped(counts, folder)
