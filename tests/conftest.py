import os
import shutil
from pathlib import Path

from nundrift import run_cache

RUN_CACHE = Path(__file__).resolve().parents[1] / "build" / "run_cache"


def pytest_configure(config):
    # every deck runs once in the session, whichever worker asks first; the controller (or a
    # session without workers) empties the store before any worker starts
    if not hasattr(config, "workerinput"):
        shutil.rmtree(RUN_CACHE, ignore_errors=True)
        RUN_CACHE.mkdir(parents=True)
    os.environ[run_cache.VARIABLE] = str(RUN_CACHE)
