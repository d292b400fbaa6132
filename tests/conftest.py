"""Shared test fixtures."""

import os
import shutil

import pytest


# A test whose tool or kit is missing fails rather than skips, because a check that cannot run is no pass
def require(present, what):
    if not present:
        pytest.fail(f"{what} is missing, so this test cannot run")


@pytest.fixture
def kit():
    require(os.environ.get("PDK_ROOT"), "PDK_ROOT")


@pytest.fixture
def klayout_and_kit():
    require(shutil.which(os.environ.get("KLAYOUT", "klayout")), "klayout")
    require(os.environ.get("PDK_ROOT"), "PDK_ROOT")


@pytest.fixture
def ngspice_and_kit():
    require(shutil.which("ngspice"), "ngspice")
    require(os.environ.get("PDK_ROOT"), "PDK_ROOT")
