"""Shared test fixtures"""

import pytest

from onpole import ngspice


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    """A run folder of this test module's own, for decks run in the test process."""
    with ngspice.use_folder(tmp_path_factory.mktemp("run")) as folder:
        yield folder


@pytest.fixture
def counted_runs(monkeypatch):
    """The names of the decks that ngspice runs while a test runs."""
    runs = []
    real = ngspice.run

    def counting(*arguments, **keywords):
        runs.append(arguments[1])
        return real(*arguments, **keywords)

    monkeypatch.setattr(ngspice, "run", counting)
    return runs
