"""Yosys mapping of the comparator onto every written Liberty"""

import re
from pathlib import Path

import pytest

from onpole import kit, mapping
from onpole.mapping import MappingError

ROOT = Path(__file__).resolve().parent.parent
WRITTEN = sorted((ROOT / "build" / "lib").glob("*/*.lib"))
INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
NAND3 = "sky130_fd_sc_hd__nand3_2"


def library_with(tmp_path, cells, source=None):
    """A copy of the first written Liberty that holds only the given cells."""
    source = source or WRITTEN[0]
    text = source.read_text()
    start = re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()
    groups = [kit.cell_group(source, cell) for cell in cells]
    path = tmp_path / f"only_{len(cells)}.lib"
    path.write_text(text[:start] + "\n".join(groups) + "\n}\n")
    return path


# Liberty functions by hand

@pytest.mark.parametrize("function, pins, table", [
    ("!A", "A", (1, 0)),
    ("!(A&B)", "AB", (1, 1, 1, 0)),
    ("(!A) | (!B)", "AB", (1, 1, 1, 0)),
    ("A B'", "AB", (0, 0, 1, 0)),
    ("A*B+!A*!B", "AB", (1, 0, 0, 1)),
    ("A^B", "AB", (0, 1, 1, 0)),
    ("!((A1&A2) | B1)", ("A1", "A2", "B1"), (1, 0, 1, 0, 1, 0, 0, 0)),
])
def test_function_by_hand(function, pins, table):
    found = mapping._truth(function, tuple(pins))
    print(f"{function}: {found}")
    assert found == table


@pytest.mark.parametrize("function, words", [
    ("A &", "ends early"), ("(A", "unbalanced"), ("A $ B", "unknown symbol"), ("A & C", "pin C is not an input"),
    ("A)", "unexpected"),
])
def test_garbled_function_fails(function, words):
    with pytest.raises(MappingError, match=words):
        mapping.evaluate(function, {"A": 1, "B": 0})
    print(f"{function!r}: {words}")


# Libraries that cannot map

def test_written_libraries_exist():
    print("written: " + ", ".join(str(path.relative_to(ROOT)) for path in WRITTEN))
    assert WRITTEN, "no Liberty under build/lib; run make lib first"


@pytest.mark.parametrize("cells, missing", [
    ([INV], ["two-input NAND"]),
    ([NAND2], ["inverter"]),
    ([NAND3], ["inverter", "two-input NAND"]),
    ([INV, NAND2], []),
    ([NAND2, INV], []),
])
def test_missing_functions(tmp_path, cells, missing):
    found = mapping.missing_functions(library_with(tmp_path, cells))
    print(f"{cells}: missing {found}")
    assert found == missing


def test_library_of_inv_1_alone_fails(tmp_path):
    with pytest.raises(MappingError, match="has no two-input NAND, so ABC cannot map"):
        mapping.map_design(library_with(tmp_path, [INV]), tmp_path / "map")
    print("a library of inv_1 alone is a failed mapping")


def test_missing_and_garbled_library_fail(tmp_path):
    with pytest.raises(MappingError, match="Liberty file not found"):
        mapping.map_design(tmp_path / "none.lib", tmp_path / "map")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (y) { pin (A) { direction : input; }\n")
    with pytest.raises(MappingError, match="does not parse"):
        mapping.map_design(garbled, tmp_path / "map")
    print("a missing and a garbled Liberty fail")


# Mapping and proof

@pytest.mark.parametrize("liberty", WRITTEN, ids=[path.parent.name for path in WRITTEN])
def test_comparator_maps_and_is_proven(tmp_path, liberty):
    mapped = mapping.map_design(liberty, tmp_path / "map")
    cells = mapping.library_cells(liberty)
    print(f"{liberty.name}: {sum(mapped.cells.values())} cells, {mapped.cells}")
    assert set(mapped.cells) <= set(cells) and sum(mapped.cells.values()) > 0
    log = (tmp_path / "map" / "yosys.log").read_text()
    assert "Equivalence successfully proven!" in log


def test_wrong_reference_fails_the_proof(tmp_path):
    wrong = tmp_path / "swapped.v"
    wrong.write_text(mapping.DESIGN.read_text().replace("assign gt = above[3]", "assign gt = below[3]"))
    with pytest.raises(MappingError, match="yosys exits with"):
        mapping.map_design(WRITTEN[0], tmp_path / "map", reference=wrong)
    print("a reference with gt's top term changed is not proven equivalent")


def test_foreign_cell_fails(tmp_path, monkeypatch):
    real = mapping.library_cells
    calls = []

    def without_nand2(liberty):
        calls.append(liberty)
        cells = real(liberty)
        return cells if len(calls) <= 1 else {name: value for name, value in cells.items() if name != NAND2}

    monkeypatch.setattr(mapping, "library_cells", without_nand2)
    with pytest.raises(MappingError, match=f"cells that are not in the library: {NAND2}"):
        mapping.map_design(WRITTEN[0], tmp_path / "map")
    print("a mapped cell that the library does not name fails")
