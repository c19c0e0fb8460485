# ============================================================================
# iq_blocks.py  block records of the julquad_iq model
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from julquad import iq_gain, rf_side, switching, tia
from julquad.records import RecordError, read_figures, read_wrdata

GATES = "iq_gates.dat"
GATE_COLUMNS = tuple(f"gate_{phase}" for phase in iq_gain.PHASES)
SWEEP = "switch_sweep.dat"

RF_HELD = ["rf_side_levels", "rf_side_lo_hz", "rf_side_settle_s", "rf_side_periods"]
TIA_PAIR = ["tia_input_cm_i_v", "tia_input_cm_q_v", "tia_output_cm_i_v", "tia_output_cm_q_v",
            "tia_temperature_c", "tia_resistor_ohm", "tia_resistor_density", "tia_pairs",
            "tia_start_s", "tia_itone_low_a", "tia_itone_high_a"]


# ----------------------------------------------------------------------------
# Switch gates
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Gates:
    time: np.ndarray
    voltages: dict        # phase -> gate voltage record
    start: float          # first of the whole LO periods to average, s
    periods: int
    high_v: float         # highest point of the period-averaged pulses
    low_v: float          # median of the gates, the level between pulses


def read_gates(folder, f_lo, start, periods):
    """Gate records of the four phases from the three-phase run."""
    record = read_wrdata(Path(folder) / GATES, columns=GATE_COLUMNS)
    time = record["time"]
    switching.check_window(time, start, periods, f_lo)
    voltages = {phase: record[column] for phase, column in zip(iq_gain.PHASES, GATE_COLUMNS)}

    grid = start + np.arange(periods * iq_gain.POINTS) / (iq_gain.POINTS * f_lo)
    shapes = np.array([np.interp(grid, time, voltages[phase]).reshape(periods, -1).mean(axis=0)
                       for phase in iq_gain.PHASES])
    high, low = float(shapes.max()), float(np.median(shapes))
    if not high > low:
        raise RecordError("the switch gates carry no pulses")
    return Gates(time, voltages, start, int(periods), high, low)


def switching_fit(gates, sweep_folder, f_lo):
    """Switching functions and Fourier weights of both paths."""
    law = switching.conductance_law(*switching.read_sweep(Path(sweep_folder) / SWEEP))
    functions = iq_gain.switching_functions(gates.time, gates.voltages, law, f_lo,
                                            gates.start, gates.periods)
    return functions, iq_gain.path_weights(functions)


# ----------------------------------------------------------------------------
# RF side, ph0 held on
# ----------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class HeldRf:
    a1: complex
    a3: complex
    residual: float
    intercept_v: float
    noise: dict


def read_rf_held(folder):
    """a1, a3 and the noise of i_d at fLO to 5 fLO, as the 50% mixer's RF side."""
    folder = Path(folder)
    settings = read_figures(folder / "run.log", RF_HELD)
    levels = rf_side.whole_number(settings, "rf_side_levels", 2)
    periods = rf_side.whole_number(settings, "rf_side_periods", 1)
    f_lo, start = settings["rf_side_lo_hz"], settings["rf_side_settle_s"]
    if f_lo <= 0 or start < 0:
        raise RecordError("rf_side_lo_hz or rf_side_settle_s is out of range")

    starts = (start, start + periods / f_lo)
    phasors = np.array([
        rf_side.level_phasors(folder / f"rf_side_level{index}.dat", f_lo, starts, periods)
        for index in range(1, levels + 1)])
    early = rf_side.rf_terms(phasors[:, 0, 0].real, phasors[:, 0, 1])
    late = rf_side.rf_terms(phasors[:, 1, 0].real, phasors[:, 1, 1])
    rf_side.settled(early, late, phasors[:, 1, 0].real.max())
    a1, a3, residual = late
    if a3 == 0:
        raise RecordError("a3 is zero, so the RF side has no intercept")

    noise = rf_side.harmonic_noise(folder / "rf_side_noise.dat", f_lo, iq_gain.HARMONICS)

    return HeldRf(a1, a3, residual, math.sqrt(4.0 / 3.0 * abs(a1 / a3)), noise)


# ----------------------------------------------------------------------------
# TIA pair
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class TiaPair:
    transfers: dict       # frequency -> 2x2 transfer, V/A, output by drive
    noise_output: dict    # path -> output density at the noise IF, V^2/Hz
    products: dict        # path -> ((frequency, output intercept), ...)
    product_tones: dict   # path -> ((frequency, (f1, f2)), ...)
    resistor_ohm: float   # rppd of the Rf geometry at 1 MHz
    resistor_noise_ratio: float


def read_transfers(folder):
    """{frequency: 2x2 transfer} from the two drives' AC records."""
    columns = {}
    for drive in iq_gain.PATHS:
        columns[drive] = read_wrdata(Path(folder) / f"tia_drive_{drive}.dat", scale="frequency",
                                     columns=("i_re", "i_im", "q_re", "q_im"))
    frequency = columns["i"]["frequency"]
    if not np.array_equal(frequency, columns["q"]["frequency"]):
        raise RecordError("the two drives' AC records differ in frequency")
    transfers = {}
    for index, point in enumerate(frequency):
        matrix = np.zeros((2, 2), dtype=complex)
        for column, drive in enumerate(iq_gain.PATHS):
            for row, output in enumerate(iq_gain.PATHS):
                record = columns[drive]
                matrix[row, column] = complex(record[f"{output}_re"][index],
                                              record[f"{output}_im"][index])
        transfers[float(point)] = matrix
    return transfers


def path_products(folder, path, settings, pairs):
    """Each IM3 product's output intercept, the lower of the two levels."""
    start = settings["tia_start_s"]
    intercepts, tones_of = {}, {}
    for level in tia.LEVELS:
        for pair in range(1, pairs + 1):
            f1, f2 = settings[f"tia_f1_hz_{pair}"], settings[f"tia_f2_hz_{pair}"]
            tones, products = tia.two_tone_pair(Path(folder) / f"tia_{path}_{level}_{pair}.dat",
                                                f1, f2, start)
            for frequency, product in products:
                tones_of[frequency] = (f1, f2)
                intercepts.setdefault(frequency, []).append(tia.intercept(tones, product))
    if any(len(values) != len(tia.LEVELS) for values in intercepts.values()):
        raise RecordError("two pairs put an IM3 product at the same frequency")
    products = tuple((frequency, min(intercepts[frequency])) for frequency in sorted(intercepts))
    return products, tuple((frequency, tones_of[frequency]) for frequency, _ in products)


def read_tia_pair(folder, noise_if):
    folder = Path(folder)
    log = folder / "run.log"
    settings = read_figures(log, TIA_PAIR)
    for path in iq_gain.PATHS:
        for name, (low, high) in ((f"tia_input_cm_{path}_v", tia.INPUT_CM_V),
                                  (f"tia_output_cm_{path}_v", tia.OUTPUT_CM_V)):
            if not low <= settings[name] <= high:
                raise RecordError(f"{name} = {settings[name]:g} lies outside "
                                  f"{low:g} to {high:g} V")
    pairs = settings["tia_pairs"]
    if pairs < 1 or pairs != int(pairs):
        raise RecordError(f"tia_pairs = {pairs:g} is not a count")
    pairs = int(pairs)
    settings.update(read_figures(log, [f"tia_f{tone}_hz_{pair}" for pair in range(1, pairs + 1)
                                       for tone in (1, 2)]))

    noise_output, products, product_tones = {}, {}, {}
    for path in iq_gain.PATHS:
        frequency, density = tia.read_spectrum(folder / f"tia_noise_{path}.dat")
        noise_output[path] = float(np.interp(noise_if, frequency, density ** 2))
        products[path], product_tones[path] = path_products(folder, path, settings, pairs)

    return TiaPair(read_transfers(folder), noise_output, products, product_tones,
                   settings["tia_resistor_ohm"], tia.resistor_noise_ratio(settings))
