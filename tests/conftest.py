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


# the sweeps and the fresh sizing each take minutes on one worker; they go first, so that the
# workers do not end the session on them one at a time
LONGEST = ("test_int_trim.py::test_calibration_picks_the_sweeps_best_code",
           "test_sizing.py::test_sizing_rebuilds_the_committed_file")


def pytest_collection_modifyitems(config, items):
    items.sort(key=lambda item: not any(name in item.nodeid for name in LONGEST))
