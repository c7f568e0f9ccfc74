"""Light-load development stages against ngspice"""

import json
import re
from pathlib import Path

import pytest

from in_process import onpole

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stages" / "development.json"
PENDING = ROOT / "signoff" / "pending"

pytestmark = pytest.mark.ngspice


def light_names():
    return [stage["name"] for stage in json.loads(CASES.read_text())["stages"] if stage["name"].startswith("light_")]


def negative_delay_row():
    for line in PENDING.read_text().splitlines():
        if line.startswith("project:stage:negative_delay "):
            return line
    raise AssertionError(f"{PENDING}: no project:stage:negative_delay row")


def test_light_stages_meet_the_bound():
    names = light_names()
    assert len(names) == 18
    done = onpole("stage", "--cases", str(CASES.relative_to(ROOT)), "--name", *names, "--truth", "--json",
                  "--workers", "2")
    rows = json.loads(done.stdout)
    assert [row["stage"] for row in rows] == names
    listed = negative_delay_row()
    for row in rows:
        if row["failure"]:
            print(f"{row['stage']}: failed: {row['failure']}")
            assert re.search(r"precedes the input instant \(a negative delay\)", row["failure"]), row["failure"]
            assert row["stage"] in listed, f"{row['stage']} fails on a negative delay but {PENDING} does not name it"
            continue
        print(f"{row['stage']}: delay {row['delay_s'] * 1e12:.2f} ps against {row['truth_delay_s'] * 1e12:.2f} ps, "
              f"slew {row['slew_s'] * 1e12:.2f} ps against {row['truth_slew_s'] * 1e12:.2f} ps")
        assert row["miss"] is False, row["stage"]
