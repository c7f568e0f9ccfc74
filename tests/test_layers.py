"""Import layers of the package"""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "onpole"

# Each layer imports only from the layers above it in this list, and a package from itself.
LAYERS = [
    ("onpole.kit", "onpole.ngspice", "onpole.histogram"),
    ("onpole.cells",),
    ("onpole.csm",),
    ("onpole.nldm",),
    ("onpole.liberty", "onpole.mapping"),
    ("onpole.wire",),
    ("onpole.waveform",),
    ("onpole.stage",),
    ("onpole.truth",),
    ("onpole.budget",),
    ("onpole.cli",),
]


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def layer(name):
    for number, members in enumerate(LAYERS):
        if any(name == member or name.startswith(member + ".") for member in members):
            return number, next(m for m in members if name == m or name.startswith(m + "."))
    return None, None


def imported(path):
    """Every onpole module that a source file imports, with the line of the import."""
    names = []
    for statement in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(statement, ast.Import):
            names += [(alias.name, statement.lineno) for alias in statement.names]
        elif isinstance(statement, ast.ImportFrom) and statement.module:
            names.append((statement.module, statement.lineno))
            names += [(f"{statement.module}.{alias.name}", statement.lineno) for alias in statement.names]
    return [(name, line) for name, line in names if name.split(".")[0] == "onpole"]


SOURCES = sorted(PACKAGE.rglob("*.py"))


@pytest.mark.parametrize("path", SOURCES, ids=[module_name(p) for p in SOURCES])
def test_module_imports_only_lower_layers(path):
    name = module_name(path)
    own, own_group = layer(name)
    if name == "onpole":
        return
    assert own is not None, f"{name} stands in no layer of LAYERS; add it"
    for target, line in imported(path):
        level, group = layer(target)
        if level is None:
            # A name imported from a package, such as "from onpole import kit", is the package itself.
            continue
        print(f"{name}:{line} imports {target} (layer {level}, own {own})")
        assert level < own or group == own_group, f"{path}:{line}: {name} imports {target}, which stands above it"


def test_an_upward_import_is_found(tmp_path):
    source = tmp_path / "onpole" / "cells.py"
    source.parent.mkdir()
    source.write_text("from onpole.csm import model\n")
    targets = [layer(target)[0] for target, _ in imported(source)]
    print(targets)
    assert max(t for t in targets if t is not None) > layer("onpole.cells")[0]
