"""Shared test set-up"""

import os

import pytest

from essotables.engine.cache import Cache
from essotables.engine.kit import ROOT, find_kit
from essotables.engine.pool import Job, job_keys, ngspice_version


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


@pytest.fixture(scope="session")
def built_runs():
    """Every point of a job as the build ran it, from build/cache

    A point that the cache lacks fails the test, so a test that reads the build never simulates in its place.
    """
    cache = Cache()
    versions = (ngspice_version(), find_kit().version)

    def read(job: Job) -> dict:
        found = {}
        for name, digest in job_keys(job, *versions).items():
            vectors = cache.load(digest)
            if vectors is None:
                pytest.fail(f"build/cache holds no {name} run of {job.name}; run 'essotables build' first")
            found[name] = vectors
        print(f"read {len(found)} runs of {job.name} from build/cache")
        return found

    return read
