# ============================================================================
# records.py  ngspice records and whole-period fits
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that cannot give the figure asked of it."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, scale="time", columns=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array, with the scale first ("time",
    "frequency" for AC and noise, "v-sweep" for a DC sweep), which must
    increase. Each of columns must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise RecordError(f"{path}: first line is not a header starting with {scale}")
    missing = [column for column in columns if column not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: {scale} does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(path, names):
    """Read the named 'name = number' lines of a log; the last of each wins."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no line for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is not finite")
    return found


# ----------------------------------------------------------------------------
# Whole-period fits
# ----------------------------------------------------------------------------

def _window(time, value, start, stop):
    """Samples in [start, stop], with the ends interpolated in."""
    if stop <= start:
        raise RecordError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise RecordError(
            f"record spans {time[0]:g} to {time[-1]:g} s, "
            f"window {start:g} to {stop:g} s lies outside it")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise RecordError(f"window {start:g} to {stop:g} s holds too few samples")
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(
        ([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return window_time, window_value


def mean(time, value, start, stop):
    """Time average over [start, stop] by the trapezoidal rule."""
    window_time, window_value = _window(time, value, start, stop)
    return np.trapezoid(window_value, window_time) / (stop - start)


def period_average(time, value, period):
    """Moving average over one period, at the record's own points.

    Returns the points that lie at least half a period inside the record.
    """
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    keep = (time >= time[0] + period / 2) & (time <= time[-1] - period / 2)
    if np.count_nonzero(keep) < 2:
        raise RecordError("the record is shorter than one LO period")
    inner = time[keep]
    return inner, (np.interp(inner + period / 2, time, integral)
                   - np.interp(inner - period / 2, time, integral)) / period


def phasor(time, value, frequency, start, periods):
    """Complex amplitude at one frequency over whole periods.

    A record of value = A cos(2 pi f t + phi) gives A exp(j phi).
    """
    if periods < 1 or periods != int(periods):
        raise RecordError(f"{periods} is not a whole number of periods")
    stop = start + periods / frequency
    window_time, window_value = _window(time, value, start, stop)
    kernel = np.exp(-2j * np.pi * frequency * window_time)
    return 2.0 * np.trapezoid(window_value * kernel, window_time) / (stop - start)


def dbm_into(amplitude, resistance):
    """Power of a sine of this peak amplitude across a resistance, in dBm."""
    if amplitude <= 0:
        raise RecordError("no power to express in dBm")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


TONE = ["tone_rf_hz", "tone_if_hz", "tone_start_s", "tone_periods"]


def tone_window(settings):
    """RF and IF frequency, start and whole RF and IF periods of a tone's window."""
    f_rf, f_if = settings["tone_rf_hz"], settings["tone_if_hz"]
    periods = settings["tone_periods"]
    rf_periods = periods * f_rf / f_if
    if periods != int(periods) or abs(rf_periods - round(rf_periods)) > 1e-6:
        raise RecordError("the tone window is not a whole number of IF and RF periods")
    return f_rf, f_if, settings["tone_start_s"], int(round(rf_periods)), int(periods)
