"""Sign-off configuration"""

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "onpole.toml"
LIMITS = ROOT / "signoff" / "onpole.limits.toml"
PENDING = ROOT / "signoff" / "pending"


def read(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return tomllib.loads(path.read_text())


def test_configuration_includes_the_locked_limits():
    config = read(CONFIG)
    print(f"{CONFIG.name} includes {config.get('include')}")
    assert config["include"] == "signoff/onpole.limits.toml"
    assert read(LIMITS)["limits"]["arc_error_pct"] == 5


def test_no_bound_is_widened():
    config = read(CONFIG)
    models = config.get("models", {})
    assert "wider" not in models
    assert "differs" not in models
    assert "limits" not in config


def test_tt_corner_has_the_written_library():
    corners = {c["name"]: c for c in read(CONFIG).get("corner", [])}
    assert corners["tt_025C_1v80"]["lib"] == ["build/lib/tt_025C_1v80/*.lib"]


def test_inverter_is_an_extra_cell():
    names = [c["name"] for c in read(CONFIG).get("cell", [])]
    assert "sky130_fd_sc_hd__inv_1" in names


def test_pending_rows_have_reasons():
    rows = [line for line in PENDING.read_text().splitlines() if line.strip()]
    assert rows
    for row in rows:
        key, _, reason = row.partition(" ")
        print(key)
        assert key.startswith(("onpole:", "project:")), row
        assert len(reason.strip()) > 10, row
    assert len({row.split()[0] for row in rows}) == len(rows)
