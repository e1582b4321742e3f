"""Block simulations for the model"""

import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from aurlock import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"

FAILED_MEASURE = re.compile(r"(?im)^\s*error: measure\b|\bfailed!")

# Number of ngspice runs at once
JOBS = "AURLOCK_MODEL_JOBS"
DEFAULT_JOBS = 2

_slots = {}
_slots_lock = threading.Lock()
_output_lock = threading.Lock()


class SimError(RuntimeError):
    pass


def say(text):
    """Print one progress line whole, whichever thread it comes from."""
    with _output_lock:
        print(text, flush=True)


def job_count():
    value = os.environ.get(JOBS, str(DEFAULT_JOBS))
    try:
        count = int(value)
    except ValueError:
        count = 0
    if count < 1:
        raise SimError(f"{JOBS} must be a whole number of at least 1, not {value!r}")
    return count


def _slot():
    """The semaphore that holds ngspice runs to the job count, shared by every thread."""
    count = job_count()
    with _slots_lock:
        return _slots.setdefault(count, threading.BoundedSemaphore(count))


def side_by_side(calls):
    """Run the calls in threads and return their results in the order given.

    Every call is waited for before a failure is raised, so that no run is left going and no failure is lost.
    Several failures are raised together. The threads only wait on ngspice, and run_deck holds the number of
    runs at once to the job count however the calls nest.
    """
    with ThreadPoolExecutor(max_workers=job_count()) as pool:
        futures = [pool.submit(call) for call in calls]
    failures = [future.exception() for future in futures if future.exception() is not None]
    if len(failures) == 1:
        raise failures[0]
    if failures and all(isinstance(error, (SimError, ValueError)) for error in failures):
        raise SimError("; ".join(str(error) for error in failures))
    if failures:
        raise ExceptionGroup(f"{len(failures)} of {len(calls)} block runs failed", failures)
    return [future.result() for future in futures]


def signoff_files():
    """The corner header and the cell netlists that sign-off made for this run."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SimError(f"{name} is not set to a file; run the model through signoff")
        files.append(Path(value))
    return files


def work_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise SimError("SIGNOFF_DIR is not set; run the model through signoff")
    return Path(value)


def check_log(text, name, folder, failed_op_ok=False):
    """Refuse a run with a failed measure, or one that went on from an operating point ngspice gave up on.

    ngspice reports neither as an error. A sweep may start from a failed operating point (failed_op_ok),
    because its next point converges from it and its first point is dropped.
    """
    if FAILED_MEASURE.search(text):
        raise SimError(f"{name}: a measure failed; see {folder}/{name}.log")
    if not failed_op_ok and "source stepping failed" in text:
        raise SimError(f"{name}: an operating point did not converge; see {folder}/{name}.log")


def run_deck(name, body=None, params=None, failed_op_ok=False):
    """Run one block deck with the corner's header and netlists, and return its 'name = number' figures.

    The deck body is model/decks/NAME.sp unless given.  Each deck runs in a folder of its own under
    SIGNOFF_DIR, and no more than the job count of decks run at once, whichever threads call this.  A run
    that ngspice reports as failed, whose log check_log refuses, or that prints no figure, raises.
    """
    header, netlist = signoff_files()
    if body is None:
        body = (DECKS / f"{name}.sp").read_text()
    lines = [f"* model block {name}", f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    lines += [body.replace("$ROOT", str(ROOT)), ".end", ""]
    folder = work_folder() / name
    with _slot():
        say(f"model: simulating {name}")
        try:
            output = spice.run("\n".join(lines), folder, name)
        except RuntimeError as error:
            raise SimError(str(error)) from None
    check_log(output, name, folder, failed_op_ok)
    found = spice.figures(output)
    if not found:
        raise SimError(f"{name} printed no figure; see {folder}/{name}.log")
    return found, folder


def need(found, names, deck):
    """The named figures of a run, each of which must be there."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"{deck} did not print {', '.join(missing)}")
    return {name: found[name] for name in names}
