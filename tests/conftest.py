"""Shared test set-up"""

import os

import pytest

from essotables.engine.kit import ROOT


@pytest.fixture(scope="session", autouse=True)
def run_folder():
    # ngspice writes its model-check report (bsim4v5.out) into the working folder, so tests that load a deck
    # in their own process run from a folder under build/
    folder = ROOT / "build" / "runs" / f"pytest-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    before = os.getcwd()
    os.chdir(folder)
    yield folder
    os.chdir(before)
