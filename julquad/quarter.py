# ============================================================================
# quarter.py  crossing, gap and timing of the four 25% LO phases
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from julquad.records import RecordError, mean, read_figures, read_wrdata

PHASES = ("ph0", "ph90", "ph180", "ph270")
SETTINGS = ["quarter_period_s", "quarter_start_s", "quarter_periods", "quarter_turn_on_v"]

# Grid of the measured window. At the steepest gate edges, about 30 mV/ps,
# a crossing read between grid points is at most 0.3 mV short.
GRID_S = 0.02e-12


@dataclass
class Quarter:
    turn_on: float        # switch turn-on voltage, V
    crossings: dict       # (phase, next phase): highest level at which both are up, V
    gap_fraction: float   # share of the period with every gate under turn-on
    gate_top: float       # highest gate voltage, V
    widths: dict          # phase: mean time above turn-on, s, or None
    centres: dict         # phase: mean centre above turn-on from the window start, s, or None
    spacing_error: float  # largest error of the centre spacing from a quarter period, s, or None
    supply: float         # mean current of the four generators, A
    bias: float           # mean gate bias, V

    @property
    def worst_crossing(self):
        return max(self.crossings.values())

    @property
    def margin(self):
        return self.turn_on - self.worst_crossing


def edges(time, value, level, rising):
    """Times at which value passes level, interpolated, rising or falling."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_timing(time, gate, level, start, period, periods):
    """Mean width and centre of one phase's pulses above level.

    The pulses are those that start in the periods measured from start, each
    ending where it may, up to a period later. A phase without exactly one
    such pulse a period has no timing (None, None).
    """
    rises = edges(time, gate, level, True)
    falls = edges(time, gate, level, False)
    rises = rises[(rises >= start) & (rises < start + periods * period)]
    widths, centres = [], []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
            centres.append((rise + after[0]) / 2)
    if len(widths) != periods:
        return None, None
    angles = 2 * np.pi * ((np.array(centres) - start) % period) / period
    centre = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) * period / (2 * np.pi)
    return float(np.mean(widths)), centre % period


def measure(time, gates, supply, bias, start, period, periods, turn_on):
    """Figures of a record of the four gates over whole LO periods from start."""
    stop = start + periods * period
    if time[0] > start or time[-1] < stop + period:
        raise RecordError(f"record spans {time[0]:g} to {time[-1]:g} s, the window "
                          f"{start:g} to {stop:g} s and a period after it lie outside it")
    # The grid runs a period past the window, since pulses that start late
    # in it end after it. Crossings and gap take the window alone.
    grid = np.arange(start, stop + period, GRID_S)
    inside = grid < stop
    waves = {phase: np.interp(grid, time, gates[phase]) for phase in PHASES}
    crossings = {}
    for index, phase in enumerate(PHASES):
        following = PHASES[(index + 1) % 4]
        crossings[phase, following] = float(
            np.max(np.minimum(waves[phase], waves[following])[inside]))
    highest = np.max(np.array([waves[phase][inside] for phase in PHASES]), axis=0)

    widths, centres = {}, {}
    for phase in PHASES:
        widths[phase], centres[phase] = pulse_timing(grid, waves[phase], turn_on, start,
                                                     period, periods)
    spacing_error = None
    if all(centre is not None for centre in centres.values()):
        spacing_error = 0.0
        for index, phase in enumerate(PHASES):
            spacing = (centres[PHASES[(index + 1) % 4]] - centres[phase]) % period
            spacing_error = max(spacing_error, abs(spacing - period / 4))

    return Quarter(turn_on, crossings, float(np.mean(highest < turn_on)), float(np.max(highest)),
                   widths, centres, spacing_error, float(mean(time, supply, start, stop)),
                   float(mean(time, bias, start, stop)))


def read(folder):
    """The quarter_crossing bench's record and settings, measured."""
    settings = read_figures(folder / "run.log", SETTINGS)
    record = read_wrdata(folder / "quarter.dat", columns=PHASES + ("lo_supply", "bias"))
    periods = settings["quarter_periods"]
    if periods != int(periods) or periods < 1:
        raise RecordError("quarter_periods is not a whole number")
    if settings["quarter_period_s"] <= 0:
        raise RecordError("quarter_period_s must be positive")
    return measure(record["time"], {phase: record[phase] for phase in PHASES},
                   record["lo_supply"], record["bias"], settings["quarter_start_s"],
                   settings["quarter_period_s"], int(periods), settings["quarter_turn_on_v"])
