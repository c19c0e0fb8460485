# ============================================================================
# tia.py  IM3 intercept and noise of the TIA alone
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from julquad.bench import whole_periods
from julquad.records import RecordError, phasor, read_figures, read_wrdata

BOLTZMANN      = 1.380649e-23
ZERO_CELSIUS   = 273.15
LEVELS         = ("low", "high")
NOISE_SPAN_HZ  = (1e5, 1e7)
RESISTOR_RATIO = (0.9, 1.1)

# design range of the TIA operating point, as in the held-LO benches
INPUT_CM_V     = (0.2, 0.4)
OUTPUT_CM_V    = (0.4, 0.9)

SETTINGS = ["tia_pairs", "tia_start_s", "tia_itone_low_a", "tia_itone_high_a",
            "tia_input_cm_v", "tia_output_cm_v", "tia_temperature_c",
            "tia_resistor_ohm", "tia_resistor_density"]


@dataclass(frozen=True)
class Tia:
    products: tuple
    worst_oip3_v: float
    worst_frequency_hz: float
    slopes: tuple
    tone_output_v: tuple
    noise_frequency: np.ndarray
    noise_output: np.ndarray
    resistor_noise_ratio: float
    product_tones: tuple


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------

def two_tone_pair(path, f1, f2, start):
    """Output tone amplitudes and the IM3 products as (frequency, amplitude)."""
    if not 0 < f1 < f2 < 2 * f1:
        raise RecordError(f"{path}: tones at {f1:g} and {f2:g} Hz give no IM3 pair in band")
    record = read_wrdata(path, columns=("if_diff",))

    # One period of the spacing, taken from the frequencies, since the log
    # prints the window to six digits only.
    window = 1.0 / (f2 - f1)

    def amplitude(frequency):
        value = float(abs(phasor(record["time"], record["if_diff"], frequency, start,
                                 whole_periods(window, frequency))))
        if not math.isfinite(value) or value <= 0:
            raise RecordError(f"{path}: no output at {frequency:g} Hz")
        return value

    tones = [amplitude(f1), amplitude(f2)]
    products = [(frequency, amplitude(frequency)) for frequency in (2 * f1 - f2, 2 * f2 - f1)]
    return tones, products


def intercept(tones, product):
    """Output intercept from one product against the geometric mean tone."""
    tone = math.sqrt(tones[0] * tones[1])
    return math.sqrt(tone ** 3 / product)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and density (V/rtHz) of a wrdata record of a noise analysis."""
    record = read_wrdata(path, scale="frequency")
    if list(record) != ["frequency", "onoise_spectrum"]:
        raise RecordError(f"{path}: columns are not frequency onoise_spectrum")
    frequency, density = record["frequency"], record["onoise_spectrum"]
    if frequency[0] <= 0:
        raise RecordError(f"{path}: frequency does not rise from above zero")
    if (frequency[0] > NOISE_SPAN_HZ[0] * (1 + 1e-6)
            or frequency[-1] < NOISE_SPAN_HZ[1] * (1 - 1e-6)):
        raise RecordError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"short of {NOISE_SPAN_HZ[0]:g} to {NOISE_SPAN_HZ[1]:g} Hz")
    if np.any(density <= 0):
        raise RecordError(f"{path}: a noise density is not above zero")
    return frequency, density


def resistor_noise_ratio(settings):
    """Rppd noise against 4kTR at the corner temperature."""
    kelvin = settings["tia_temperature_c"] + ZERO_CELSIUS
    resistance = settings["tia_resistor_ohm"]
    density = settings["tia_resistor_density"]
    if kelvin <= 0 or resistance <= 0 or density <= 0:
        raise RecordError(f"resistor check gives T {kelvin:g} K, R {resistance:g} ohm, "
                          f"S {density:g} V^2/Hz")
    ratio = density / (4.0 * BOLTZMANN * kelvin * resistance)
    if not RESISTOR_RATIO[0] <= ratio <= RESISTOR_RATIO[1]:
        raise RecordError(f"rppd makes {ratio:.3g} times 4kTR of noise, so the noise "
                          f"analysis cannot be trusted")
    return ratio


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit(folder):
    folder = Path(folder)
    log = folder / "run.log"
    settings = read_figures(log, SETTINGS)

    for name, (low, high) in (("tia_input_cm_v", INPUT_CM_V), ("tia_output_cm_v", OUTPUT_CM_V)):
        if not low <= settings[name] <= high:
            raise RecordError(f"{name} = {settings[name]:g} lies outside {low:g} to {high:g} V")

    pairs = settings["tia_pairs"]
    if pairs < 1 or pairs != int(pairs):
        raise RecordError(f"tia_pairs = {pairs:g} is not a count")
    pairs = int(pairs)
    names = [f"tia_f{tone}_hz_{pair}" for pair in range(1, pairs + 1) for tone in (1, 2)]
    settings.update(read_figures(log, names))

    currents = [settings[f"tia_itone_{level}_a"] for level in LEVELS]
    if not 0 < currents[0] < currents[1]:
        raise RecordError("the high tone level must lie above the low one")
    level_db = 20.0 * math.log10(currents[1] / currents[0])

    # intercepts and product amplitudes at each level
    start = settings["tia_start_s"]
    intercepts, amplitudes, tone_means, pair_tones = {}, {}, [], {}
    for level in LEVELS:
        tones_here = []
        for pair in range(1, pairs + 1):
            tones, products = two_tone_pair(folder / f"tia_{level}_{pair}.dat",
                                            settings[f"tia_f1_hz_{pair}"],
                                            settings[f"tia_f2_hz_{pair}"], start)
            tones_here += tones
            for frequency, product in products:
                pair_tones[frequency] = (settings[f"tia_f1_hz_{pair}"],
                                         settings[f"tia_f2_hz_{pair}"])
                intercepts.setdefault(frequency, []).append(intercept(tones, product))
                amplitudes.setdefault(frequency, []).append(product)
        tone_means.append(float(np.mean(tones_here)))

    if any(len(values) != len(LEVELS) for values in intercepts.values()):
        raise RecordError("two pairs put an IM3 product at the same frequency")

    products = tuple((frequency, min(intercepts[frequency])) for frequency in sorted(intercepts))
    worst_frequency, worst = min(products, key=lambda item: item[1])
    slopes = tuple((frequency, 20.0 * math.log10(high / low) / level_db)
                   for frequency, (low, high) in sorted(amplitudes.items()))

    frequency, density = read_spectrum(folder / "tia_noise.dat")
    noise_output = density ** 2
    frequency.setflags(write=False)
    noise_output.setflags(write=False)

    return Tia(products=products, worst_oip3_v=worst, worst_frequency_hz=worst_frequency,
               slopes=slopes, tone_output_v=tuple(tone_means), noise_frequency=frequency,
               noise_output=noise_output, resistor_noise_ratio=resistor_noise_ratio(settings),
               product_tones=tuple((frequency, pair_tones[frequency])
                                   for frequency, _ in products))
