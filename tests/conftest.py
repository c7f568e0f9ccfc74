"""Shared test fixtures"""

import pytest

from onpole import ngspice


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    """A run folder of this test module's own, for decks run in the test process."""
    with ngspice.use_folder(tmp_path_factory.mktemp("run")) as folder:
        yield folder
