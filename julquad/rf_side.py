# ============================================================================
# rf_side.py  held-LO RF side and TIA transimpedance fits
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from julquad.records import RecordError, phasor, read_figures, read_wrdata

SETTINGS = ["rf_side_levels", "rf_side_lo_hz", "rf_side_settle_s", "rf_side_periods",
            "rf_side_z_start_hz", "rf_side_z_stop_hz"]
HARMONICS = (1, 3, 5)

# Largest relative change of a1, and of the compression at the top level,
# from the earlier window to the later one
SETTLE_GAIN = 1e-3
SETTLE_COMPRESSION = 0.2


@dataclass(frozen=True, eq=False)
class RfSide:
    a1: complex                # A/V
    a3: complex                # A/V^3
    amplitudes: np.ndarray     # differential pin amplitudes, V
    currents: np.ndarray       # i_d phasors against the pin phase, A
    residual: float            # largest relative misfit of I/A
    intercept_v: float         # pin amplitude of the own intercept, V
    frequency: np.ndarray      # Hz
    transimpedance: np.ndarray # Z(f), ohm
    noise: dict                # harmonic -> S_d, A^2/Hz


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_sweep(path, columns):
    """Read a frequency-scale record (AC or noise) that holds these columns."""
    record = read_wrdata(path, scale="frequency", columns=columns)
    if record["frequency"][0] <= 0:
        raise RecordError(f"{path}: frequency is not positive")
    return record


def whole_number(settings, name, least):
    value = settings[name]
    if value != int(value) or value < least:
        raise RecordError(f"{name} = {value:g} is not a whole number of at least {least}")
    return int(value)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def rf_terms(amplitudes, currents):
    """Fit I/A = a1 + (3/4) a3 A^2 by complex least squares.

    amplitudes are pin amplitudes (V) and currents the i_d phasors (A)
    referred to the pin phase. Returns a1, a3 and the largest relative misfit
    of I/A.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = np.asarray(currents, dtype=complex)
    if amplitudes.ndim != 1 or amplitudes.shape != currents.shape:
        raise RecordError("amplitudes and currents are not matching lists")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(currents))):
        raise RecordError("an amplitude or current is not finite")
    if np.any(amplitudes <= 0):
        raise RecordError("a pin amplitude is not positive")
    if np.unique(amplitudes).size < 2:
        raise RecordError("a1 and a3 need two or more distinct amplitudes")

    # Scale the A^2 column to the top level to keep the system well conditioned.
    top = amplitudes.max()
    ratio = currents / amplitudes
    design = np.column_stack([np.ones(amplitudes.size), (amplitudes / top) ** 2])
    (a1, scaled), *_ = np.linalg.lstsq(design.astype(complex), ratio, rcond=None)
    a3 = scaled / (0.75 * top ** 2)

    model = design @ np.array([a1, scaled])
    if a1 == 0 or np.any(model == 0):
        raise RecordError("the RF side has no gain")
    residual = float(np.max(np.abs(ratio - model) / np.abs(model)))
    return complex(a1), complex(a3), residual


def level_phasors(path, f_lo, starts, periods):
    """Pin amplitude and pin-referred i_d phasor over each window of a level."""
    record = read_wrdata(path, columns=("i_d", "rf_diff"))
    found = []
    for start in starts:
        pin = phasor(record["time"], record["rf_diff"], f_lo, start, periods)
        current = phasor(record["time"], record["i_d"], f_lo, start, periods)
        if abs(pin) == 0:
            raise RecordError(f"{path}: no RF at the pins")
        found.append((abs(pin), current * np.conj(pin) / abs(pin)))
    return found


def settled(early, late, top):
    """Refuse levels whose fit still moves between the two windows."""
    (a1_early, a3_early, _), (a1_late, a3_late, _) = early, late
    if abs(a1_late - a1_early) > SETTLE_GAIN * abs(a1_late):
        raise RecordError(f"a1 moves by {abs(a1_late / a1_early - 1):.2e} between windows")
    change = 0.75 * abs(a3_late - a3_early) * top ** 2
    compression = 0.75 * abs(a3_late) * top ** 2
    if change > SETTLE_COMPRESSION * compression:
        raise RecordError(f"the compression at the top level moves by {change / compression:.0%}"
                          " between windows")


def harmonic_noise(path, f_lo, harmonics=HARMONICS):
    """Noise density of i_d at each LO harmonic, a quarter of that of i_p - i_n."""
    spectrum = read_sweep(path, ["density"])
    noise = {}
    for harmonic in harmonics:
        match = np.flatnonzero(np.abs(spectrum["frequency"] / (harmonic * f_lo) - 1) < 1e-6)
        if match.size != 1:
            raise RecordError(f"{Path(path).name} has no single point at {harmonic} fLO")
        density = spectrum["density"][match[0]]
        if density <= 0:
            raise RecordError(f"noise density at {harmonic} fLO is not positive")
        noise[harmonic] = float(density) / 4.0
    return noise


def fit(folder):
    """Fit the records of an rf_side run folder."""
    folder = Path(folder)
    settings = read_figures(folder / "run.log", SETTINGS)
    levels = whole_number(settings, "rf_side_levels", 2)
    periods = whole_number(settings, "rf_side_periods", 1)
    f_lo, start = settings["rf_side_lo_hz"], settings["rf_side_settle_s"]
    if f_lo <= 0 or start < 0:
        raise RecordError("rf_side_lo_hz or rf_side_settle_s is out of range")

    # RF terms, from the later of two windows
    starts = (start, start + periods / f_lo)
    phasors = np.array([
        level_phasors(folder / f"rf_side_level{index}.dat", f_lo, starts, periods)
        for index in range(1, levels + 1)])
    early = rf_terms(phasors[:, 0, 0].real, phasors[:, 0, 1])
    late = rf_terms(phasors[:, 1, 0].real, phasors[:, 1, 1])
    amplitudes, currents = phasors[:, 1, 0].real, phasors[:, 1, 1]
    settled(early, late, amplitudes.max())
    a1, a3, residual = late
    if a3 == 0:
        raise RecordError("a3 is zero, so the RF side has no intercept")
    intercept_v = math.sqrt(4.0 / 3.0 * abs(a1 / a3))

    # transimpedance
    sweep = read_sweep(folder / "rf_side_z.dat", ["z_re", "z_im"])
    span = sweep["frequency"][[0, -1]]
    if not np.allclose(span, [settings["rf_side_z_start_hz"], settings["rf_side_z_stop_hz"]],
                       rtol=1e-5, atol=0):
        raise RecordError("rf_side_z.dat does not span the swept frequencies")
    transimpedance = sweep["z_re"] + 1j * sweep["z_im"]
    if transimpedance[0].real <= 0:
        raise RecordError("the transimpedance is not positive at the lowest frequency")

    noise = harmonic_noise(folder / "rf_side_noise.dat", f_lo)

    return RfSide(a1=a1, a3=a3, amplitudes=amplitudes, currents=currents, residual=residual,
                  intercept_v=intercept_v, frequency=sweep["frequency"],
                  transimpedance=transimpedance, noise=noise)
