"""Errors of the onpole command"""

import argparse
import importlib.metadata
import subprocess
import sys
from pathlib import Path

import pytest

from onpole import cli

ROOT = Path(__file__).resolve().parent.parent


def onpole(*words):
    command = [sys.executable, "-m", "onpole.cli", *words]
    print(" ".join(command[2:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    return done


@pytest.mark.parametrize("words, expected", [
    (("characterise", "--corner", "nokit_025C_1v80"),
     ["corner 'nokit_025C_1v80'", "has the form of a corner name", "no process 'nokit'"]),
    (("characterise", "--cells", "sky130_fd_sc_hd__nokit_1"),
     ["no subcircuit sky130_fd_sc_hd__nokit_1", "sky130_fd_sc_hd.spice"]),
    (("liberty", "--corner", "ss_100C_1v60"),
     ["models/ss_100C_1v60/sky130_fd_sc_hd__inv_1.npz", "model file not found"]),
], ids=["corner of no kit process", "cell the kit lacks", "corner with no models"])
def test_error_is_one_line(tmp_path, words, expected):
    done = onpole(*words, "--build", str(tmp_path / "build"))
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 1
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith(f"onpole {words[0]}: error: ")
    for text in expected:
        assert text in lines[0]


def test_debug_keeps_the_traceback(tmp_path):
    done = onpole("characterise", "--corner", "nokit_025C_1v80", "--build", str(tmp_path / "build"), "--debug")
    assert done.returncode != 0
    assert "Traceback" in done.stderr and "KitError" in done.stderr


def test_version_is_the_package_s():
    done = onpole("--version")
    print(done.stdout)
    assert done.returncode == 0
    assert done.stdout == f"onpole {importlib.metadata.version('onpole')}\n"


def subcommands(parser, name="onpole"):
    """Each parser with its command words."""
    yield name, parser
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for word, child in action.choices.items():
                yield from subcommands(child, f"{name} {word}")


def test_every_option_has_help_text():
    missing = []
    for name, parser in subcommands(cli.command_parser()):
        options = [action for action in parser._actions if not isinstance(action, argparse._SubParsersAction)]
        print(f"{name}: {len(options)} options and arguments")
        missing += [f"{name} {'/'.join(action.option_strings) or action.dest}" for action in options if not action.help]
    assert not missing, f"no help text: {', '.join(missing)}"


@pytest.mark.parametrize("words", [("wire",), ("stage",), ("characterise",)])
def test_help_explains_the_options(words):
    done = onpole(*words, "-h")
    print(done.stdout)
    assert done.returncode == 0
    text = " ".join(done.stdout.split())
    for expected in ("--corner CORNER kit corner (default: tt_025C_1v80)", "caches (default: build)",
                     "--workers WORKERS ngspice workers" if words != ("wire",) else "--net NET one net only"):
        assert expected in text
