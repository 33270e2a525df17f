"""ngspice runs and their output files"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

# Log lines that void a run. ngspice can abort a transient with exit code 0, and a failed
# measure leaves its old value, so the text decides and not the exit code alone.
FAILURE = re.compile(
    r"error|abort|failed|too small|singular|not available|fatal|cannot|can't|unknown|"
    r"no convergence|not found|undefined",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    """Create a .spiceinit that loads the BSIM-CMG model with one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"
    )
    return folder


def check_log(text, name="ngspice"):
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise SimulationError(f"{name}: " + " | ".join(bad[:5]))


def run(deck, timeout=1800, env=None):
    """Run one deck in batch mode next to itself and fail on any error in its log."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    environment = dict(os.environ if env is None else env)
    if "SPICE_USERINIT_DIR" not in environment:
        raise SimulationError("SPICE_USERINIT_DIR is not set, the OSDI model would be missing")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            env=environment,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout,
        )
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise SimulationError(f"{deck.name}: {exc}") from exc
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: exit code {result.returncode}, see {log}")
    check_log(result.stdout, deck.name)
    return log


def read_table(path, columns, min_rows=1):
    """Read a wrdata file (with vector names) into an array of rows by columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")
    header = lines[0].split()
    if len(header) != columns or _is_number(header[0]):
        raise SimulationError(f"{path}: no vector names in the first line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SimulationError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise SimulationError(f"{path}:{number}: {exc}") from exc
    data = np.array(rows, dtype=float).reshape(-1, columns)
    if len(data) < min_rows:
        raise SimulationError(f"{path}: {len(data)} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: value not finite")
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
