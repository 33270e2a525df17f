"""ngspice waveform and log reading"""

import re
import resource
from pathlib import Path

import numpy as np

# A lower-case "error" counts only as "error:" because deck titles and
# vector names can hold the word (model_error_pct).
_ERROR = re.compile(r"Error|ERROR|error:")
_FAILURE = re.compile(
    r"timestep too small|simulation\(s\) aborted|interrupted|doAnalyses", re.IGNORECASE)


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns name -> (t, v) for every requested name; names match the header
    without regard to case.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # check the header and the table shape
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise ValueError(f"{path} does not start with a time column: {lines[0]}")
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} data rows, at least 2 are needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path} line {number} has {len(row)} columns, "
                             f"the header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a non-numeric value: {error}") from None
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinite values")

    time = table[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError(f"{path} time is not increasing")

    waves = {}
    for name in names:
        if name.lower() not in header[1:]:
            raise ValueError(f"{path} has no column {name!r} (columns: {' '.join(lines[0][1:])})")
        column = header.index(name.lower(), 1)
        waves[name] = (time.copy(), table[:, column].copy())
    return waves


def sample(t, v, times):
    """Interpolate v linearly at times, which must lie inside t."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v must be one-dimensional, equal and at least 2 long")
    if not np.isfinite(times).all():
        raise ValueError("sample times must be finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample times {times.min():.4g}..{times.max():.4g} "
                         f"leave the waveform {t[0]:.4g}..{t[-1]:.4g}")
    return np.interp(times, t, v)


def log_errors(text):
    """Return the log lines that show an ngspice failure."""
    return [line for line in text.splitlines()
            if _ERROR.search(line) or _FAILURE.search(line)]


def cpu_seconds():
    """CPU time of this process and of every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
