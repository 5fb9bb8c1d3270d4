# ------------------------------------------------------------------
# spice.py   ngspice runner for benches and studies
# ------------------------------------------------------------------

import math
import os
import re
import shutil
import signal
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import KITS

CORNERS = ("tt", "ss", "ff", "sf", "fs")

# The kit's ngspice settings, with the thread count pinned so that runs
# sharing a machine stay independent of each other.
SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
ERROR  = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|aborted",
                    re.IGNORECASE)

# A value must have the form ngspice prints before float() reads it, because
# float() also takes digit underscores (1_0) and spelled-out nan or infinity.
NUMBER     = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?", re.IGNORECASE)
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Models
# ------------------------------------------------------------------

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_lib(corner, kit="sky130A"):
    if kit not in KITS:
        raise SpiceError(f"unknown kit {kit!r}: the runner knows {', '.join(KITS)}")
    if corner not in CORNERS:
        raise SpiceError(f"unknown process corner {corner!r}: expected one of "
                         f"{', '.join(CORNERS)}")

    path = pdk_root() / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"model library {path} is missing")
    return f".lib {path} {corner}"


# ------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------

def parse_figures(text):
    """Return the numeric figures and the rejected ones, keyed by lower-case name.

    A rejected name maps to its reason (garbled, not finite or repeated) and is
    never among the numbers. A name printed twice is rejected whatever its values,
    because there is no telling which of them the bench meant.
    """
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values.setdefault(match.group(1).lower(), []).append(match.group(2))

    numbers, rejected = {}, {}
    for name, found in values.items():
        value = found[0]
        if len(found) > 1:
            rejected[name] = "repeated"
        elif not (NUMBER.fullmatch(value) or NON_FINITE.fullmatch(value)):
            rejected[name] = "garbled"
        elif not math.isfinite(float(value)):
            rejected[name] = "not finite"
        else:
            numbers[name] = float(value)
    return numbers, rejected


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def ending(code):
    """How a process with this exit status ended, a negative status being a signal."""
    if code >= 0:
        return f"exited with {code}"
    try:
        name = signal.Signals(-code).name
    except ValueError:
        name = "unknown"
    return f"was killed by signal {-code} ({name})"


def run(deck, folder, timeout, figures=(), name="deck", ngspice="ngspice"):
    """Run one deck with ngspice -b in its own new folder and return its figures.

    A requested figure that is absent or rejected fails the run. Rejected figures
    that were not requested are left out of the result.
    """
    program = shutil.which(ngspice)
    if program is None:
        raise SpiceError(f"{ngspice} is not on PATH")

    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise SpiceError(f"run folder {folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)

    deck_file = folder / f"{name}.sp"
    deck_file.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([program, "-b", deck_file.name], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck_file} did not finish within {timeout} s") from None

    (folder / f"{name}.log").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)

    errors = error_lines(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        detail = "; ".join(errors[:3]) or f"see {name}.err"
        raise SpiceError(f"ngspice {ending(result.returncode)} on {deck_file}: {detail}")
    if errors:
        raise SpiceError(f"ngspice reported an error on {deck_file}: {'; '.join(errors[:3])}")

    numbers, rejected = parse_figures(result.stdout)
    for figure in figures:
        key = figure.lower()
        if key in rejected:
            raise SpiceError(f"figure {figure} is {rejected[key]} in the output of {deck_file}")
        if key not in numbers:
            raise SpiceError(f"figure {figure} is absent from the output of {deck_file}")
    return numbers


def in_parallel(task, items, jobs):
    """task(index, item) for every item, jobs at a time, with the results in item order.

    The first failure cancels the calls that have not started and is raised.
    """
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, index, item) for index, item in enumerate(items)]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
