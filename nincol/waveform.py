import math
from pathlib import Path

import numpy as np

SCALES = ("time", "frequency")


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read as text ({error})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")
    header = lines[0].split()
    if header[0] not in SCALES:
        raise ValueError(f"{path}: header must start with 'time' or 'frequency', found {header[0]!r}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated names in header (was wr_singlescale set?)")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data rows")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    data = np.array(rows)

    columns = {name: data[:, index] for index, name in enumerate(header)}
    if names is not None:
        missing = [name for name in names if name not in columns]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
        columns = {name: columns[name] for name in [header[0], *names]}
    return columns


def check_waveform(t, *signals, minimum=2):
    """Return t and the signals as float arrays, or raise ValueError if they are unusable."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < minimum:
        raise ValueError(f"time base needs at least {minimum} points, has {t.size}")
    if not np.all(np.isfinite(t)):
        raise ValueError("time base contains NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time base is not strictly increasing")
    arrays = []
    for index, signal in enumerate(signals):
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise ValueError(f"signal {index} has {signal.size} points, time base has {t.size}")
        if not np.all(np.isfinite(signal)):
            raise ValueError(f"signal {index} contains NaN or infinity")
        arrays.append(signal)
    return (t, *arrays)


def window(t, *signals, t_from=None, t_to=None):
    """Cut t and the signals to t_from <= t <= t_to."""
    t, *signals = check_waveform(t, *signals)
    keep = np.ones(t.shape, dtype=bool)
    if t_from is not None:
        keep &= t >= t_from
    if t_to is not None:
        keep &= t <= t_to
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"window {t_from} to {t_to} holds fewer than 2 points of {t[0]:.4g} to {t[-1]:.4g}")
    return (t[keep], *(signal[keep] for signal in signals))


def resample(t, *signals, points=None):
    """Interpolate onto a uniform grid over the same span (as many points as the input by default)."""
    t, *signals = check_waveform(t, *signals)
    points = t.size if points is None else int(points)
    if points < 2:
        raise ValueError("uniform grid needs at least 2 points")
    grid = np.linspace(t[0], t[-1], points)
    return (grid, *(np.interp(grid, t, signal) for signal in signals))
