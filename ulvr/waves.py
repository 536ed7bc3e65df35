# ============================================================================
# ulvr/waves.py   waveform files written by ngspice wrdata
# ============================================================================

import sys

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path, first="time"):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    first names the scale: time for a transient, the swept source for a DC run.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error

    if not lines:
        raise WaveError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0].lower() != first:
        raise WaveError(f"{path}: header starts with {names[0] if names else ''!r}, "
                        f"expected {first!r}")
    if len({name.lower() for name in names}) != len(names):
        raise WaveError(f"{path}: repeated column names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error

    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: {first} runs backwards")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"vector {name} is missing") from None


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise WaveError(f"time {at:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, values))


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], ends interpolated."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise WaveError(f"the run does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def run_post(main, name):
    """Run a post script's main, turning a bad or missing waveform into exit 1."""
    try:
        sys.exit(main(sys.argv))
    except (WaveError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
