# ============================================================================
# switching.py  quad switching function and its Fourier weights
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from julquad.records import RecordError, read_figures, read_wrdata

GATES = "switching_gates.dat"
SWEEP = "switching_sweep.dat"
SETTINGS = ["switching_lo_hz", "switching_start_s", "switching_periods", "switching_dvq_v",
            "switching_current_p_a", "switching_current_n_a"]

HARMONICS = (1, 3, 5)
POINTS = 512
MINIMUM_POINTS = 256
TURN_ON = 0.01
FLOOR = 0.05


@dataclass(frozen=True)
class Switching:
    samples: np.ndarray   # s(t) over one LO period from the window start
    weights: dict         # harmonic -> c_k
    conversion: float     # |c_1|/2
    folding: dict         # 3 and 5 -> |c_k/c_1|^2
    resistance_ohm: float
    crossing_v: float


# ----------------------------------------------------------------------------
# Switch conductance
# ----------------------------------------------------------------------------

def read_sweep(path):
    """Gate voltage and switch conductance from the DC sweep record."""
    record = read_wrdata(path, scale="v-sweep")
    if list(record) != ["v-sweep", "switch_conductance"]:
        raise RecordError(f"{path}: columns are not v-sweep switch_conductance")
    return record["v-sweep"], record["switch_conductance"]


def conductance_law(gate, conductance):
    """g(v) of one switch, interpolated in the sweep and held at its ends.

    Turn-on is the lowest gate voltage at which g reaches 1% of its peak.
    Leakage below it is floored at zero.
    """
    gate = np.asarray(gate, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    peak = conductance.max()
    if not peak > 0:
        raise RecordError("the switch never conducts in the sweep")
    turn_on = np.argmax(conductance >= TURN_ON * peak)
    if np.any(conductance[turn_on:] <= 0):
        raise RecordError(f"switch conductance is not positive above turn-on "
                          f"({gate[turn_on]:.3f} V)")
    if np.any(conductance < -TURN_ON * peak):
        raise RecordError("switch conductance is strongly negative below turn-on")
    floored = np.clip(conductance, 0.0, None)
    return lambda voltage: np.interp(voltage, gate, floored)


def check_sweep_top(gate, lo_d, lo_x):
    """The gates must stay under the sweep's top, where the law stops rising.

    Below the sweep the switch is off, and the law's floor holds there.
    """
    highest = max(np.max(lo_d), np.max(lo_x))
    if highest > np.max(gate):
        raise RecordError(f"the gates reach {highest:.3f} V, beyond the sweep's top "
                          f"of {np.max(gate):.3f} V")


# ----------------------------------------------------------------------------
# Switching function
# ----------------------------------------------------------------------------

def check_window(time, start, periods, f_lo):
    """End of the window of whole periods from start, which the record must span."""
    stop = start + periods / f_lo
    slack = 1e-6 / f_lo
    if time[0] > start + slack or time[-1] < stop - slack:
        raise RecordError(f"record spans {time[0]:g} to {time[-1]:g} s, "
                          f"window {start:g} to {stop:g} s lies outside it")
    return stop


def switching_function(time, lo_d, lo_x, conductance, f_lo, start, periods, points=POINTS):
    """s(t) = (g(v_d) - g(v_x)) / (g(v_d) + g(v_x)) over one period.

    Sample n lies at start + n/(points f_lo), averaged over the whole periods
    from start.
    """
    if points < MINIMUM_POINTS:
        raise RecordError(f"{points} points per period, at least {MINIMUM_POINTS} needed")
    if periods < 1 or periods != int(periods):
        raise RecordError(f"{periods} is not a whole number of periods")
    periods = int(periods)
    period = 1.0 / f_lo
    check_window(time, start, periods, f_lo)

    grid = start + np.arange(periods * points) * (period / points)
    g_d = conductance(np.interp(grid, time, lo_d))
    g_x = conductance(np.interp(grid, time, lo_x))
    total = g_d + g_x

    # With every switch off, the Cc current has no path, and the ratio
    # describes nothing the circuit does.
    lowest = np.argmin(total)
    if total[lowest] < FLOOR * total.max():
        phase = (lowest % points) / points
        raise RecordError(f"switch conductance falls to {total[lowest] / total.max():.1%} "
                          f"of its peak at {phase:.3f} of the LO period")
    share = (g_d - g_x) / total
    return share.reshape(periods, points).mean(axis=0)


def fourier_weights(samples, harmonics=HARMONICS):
    """c_k with s(t) = sum_k Re(c_k exp(j 2 pi k fLO t)) from one sampled period."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count <= 2 * max(harmonics):
        raise RecordError(f"{count} samples cannot resolve harmonic {max(harmonics)}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("a sample of the switching function is not finite")
    index = np.arange(count)
    return {harmonic: complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * harmonic
                                                                     * index / count)))
            for harmonic in harmonics}


def crossing_voltage(time, lo_d, lo_x, start, periods, f_lo):
    """Mean voltage at which the two gate waveforms cross inside the window."""
    stop = check_window(time, start, periods, f_lo)
    inside = (time >= start) & (time <= stop)
    difference = (lo_d - lo_x)[inside]
    gate = lo_d[inside]
    edges = np.nonzero((difference[:-1] > 0) != (difference[1:] > 0))[0]
    if abs(edges.size - 2 * periods) > 1:
        raise RecordError(f"the gates cross {edges.size} times in {periods} LO periods, "
                          f"not twice per period")
    fraction = difference[edges] / (difference[edges] - difference[edges + 1])
    return float(np.mean(gate[edges] + fraction * (gate[edges + 1] - gate[edges])))


# ----------------------------------------------------------------------------
# Running quad resistance
# ----------------------------------------------------------------------------

def running_resistance(dvq, current_p, current_n):
    """R = dvq / ((i_n - i_p)/2), as quad_resistance.inc defines it."""
    if not dvq > 0:
        raise RecordError(f"quad step of {dvq:g} V is not positive")
    current = (current_n - current_p) / 2.0
    if not current > 0:
        raise RecordError(f"running quad draws {current:g} A against its {dvq:g} V step")
    return dvq / current


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit(folder, points=POINTS):
    folder = Path(folder)
    settings = read_figures(folder / "run.log", SETTINGS)
    f_lo = settings["switching_lo_hz"]
    start = settings["switching_start_s"]
    periods = settings["switching_periods"]
    if not f_lo > 0:
        raise RecordError(f"LO frequency {f_lo:g} Hz is not positive")
    if periods < 1 or periods != int(periods):
        raise RecordError(f"switching_periods = {periods:g} is not a whole number")
    periods = int(periods)

    record = read_wrdata(folder / GATES, columns=("lo_d", "lo_x"))
    time, lo_d, lo_x = record["time"], record["lo_d"], record["lo_x"]

    crossing = crossing_voltage(time, lo_d, lo_x, start, periods, f_lo)
    gate, switch_conductance = read_sweep(folder / SWEEP)
    check_sweep_top(gate, lo_d, lo_x)
    conductance = conductance_law(gate, switch_conductance)
    samples = switching_function(time, lo_d, lo_x, conductance, f_lo, start, periods, points)
    weights = fourier_weights(samples)
    fundamental = abs(weights[1])
    if not fundamental > 0:
        raise RecordError("the switching function has no fundamental")

    return Switching(
        samples=samples,
        weights=weights,
        conversion=fundamental / 2.0,
        folding={harmonic: abs(weights[harmonic] / weights[1]) ** 2 for harmonic in (3, 5)},
        resistance_ohm=running_resistance(settings["switching_dvq_v"],
                                          settings["switching_current_p_a"],
                                          settings["switching_current_n_a"]),
        crossing_v=crossing)
