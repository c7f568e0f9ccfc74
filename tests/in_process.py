"""The onpole command run in the test process"""

import contextlib
import io
from dataclasses import dataclass
from pathlib import Path

from onpole import cli

ROOT = Path(__file__).resolve().parent.parent


@dataclass
class Done:
    returncode: int
    stdout: str
    stderr: str


def onpole(*words):
    """Run the command from the repository root in this process, which saves starting a new interpreter each time."""
    print("onpole " + " ".join(words))
    out, err = io.StringIO(), io.StringIO()
    with contextlib.chdir(ROOT), contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = cli.main(list(words))
    print(out.getvalue()[-2000:])
    print(err.getvalue())
    return Done(code, out.getvalue(), err.getvalue())
