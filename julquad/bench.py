# ============================================================================
# bench.py  figures of the transient benches
# ============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from julquad import quadrature, quarter, threephase
from julquad.records import (TONE, RecordError, dbm_into, period_average, phasor, read_figures,
                             read_wrdata, tone_window)

SOURCE_OHMS = 100.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def say(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Three-phase conversion
# ----------------------------------------------------------------------------

THREE_PHASE = ["three_phase_lo_hz", "three_phase_step0_s", "three_phase_step1_s",
               "three_phase_step2_s", "three_phase_settle_s", "three_phase_periods",
               "three_phase_order", "rf_source_mv", "if_ratio_db"]


def three_phase_record(folder):
    """Three-phase fit of a conversion record and the held-LO IF ratio in dB."""
    settings = read_figures(folder / "run.log", THREE_PHASE)
    record = read_wrdata(folder / "three_phase.dat", columns=("if_diff", "rf_diff"))
    periods = settings["three_phase_periods"]
    if periods != int(periods):
        raise RecordError("three_phase_periods is not a whole number")
    result = threephase.fit(
        record["time"], record["if_diff"], record["rf_diff"],
        f_lo=settings["three_phase_lo_hz"],
        step_starts=[settings[f"three_phase_step{index}_s"] for index in range(3)],
        settle=settings["three_phase_settle_s"],
        periods=int(periods),
        order=int(settings["three_phase_order"]),
        settling=True)
    return result, settings


def three_phase_gain(folder):
    result, settings = three_phase_record(folder)
    say("if_amplitude_mv", 1e3 * result.amplitude)
    say("if_offset_running_mv", 1e3 * result.offset)
    say("pin_amplitude_mv", 1e3 * result.pin_amplitude)
    say("pin_to_source", 1e3 * result.pin_amplitude / settings["rf_source_mv"])
    say("pin_leak_mv", 1e3 * result.pin_leak)
    say("settling_tau_ns", 1e9 * result.tau)
    say("settling_correction_db", 20.0 * math.log10(result.amplitude / result.span_amplitude))
    say("dc_gain_db", result.gain_db)
    return result.gain_db + settings["if_ratio_db"]


def conversion(folder):
    say("gain_db", three_phase_gain(folder))


SUPPLY = ["supply_lo_hz", "supply_start_s", "supply_step_s", "supply_settle_s",
          "supply_periods", "quad_resistance_ohm", "z_1mhz_ohm", "ripple_gain_db"]


def supply(folder):
    """Conversion gain at 1 MHz from the clamped short-circuit current, and
    the supply rejection referred to it."""
    settings = read_figures(folder / "run.log", SUPPLY)
    record = read_wrdata(folder / "supply_currents.dat", columns=("sc_diff", "rf_diff"))
    f_lo = settings["supply_lo_hz"]
    periods = settings["supply_periods"]
    if f_lo <= 0 or periods != int(periods) or periods < 1:
        raise RecordError("supply_lo_hz must be positive and supply_periods a whole number")
    if settings["supply_settle_s"] < 0.5 / f_lo:
        raise RecordError("the period average of a window reaches into its step")
    if settings["z_1mhz_ohm"] <= 0:
        raise RecordError("z_1mhz_ohm must be positive")

    # The clamps carry LO-rate spikes, so the windows see the period average.
    time, current = period_average(record["time"], record["sc_diff"], 1.0 / f_lo)
    rf_diff = np.interp(time, record["time"], record["rf_diff"])
    starts = [settings["supply_start_s"] + index * settings["supply_step_s"] for index in range(3)]
    result = threephase.fit(time, current, rf_diff, f_lo, starts, settings["supply_settle_s"],
                            int(periods))

    gain_db = 20.0 * math.log10(result.gain * settings["z_1mhz_ohm"])
    say("short_circuit_ms", 1e3 * result.gain)
    say("pin_amplitude_mv", 1e3 * result.pin_amplitude)
    say("conversion_1mhz_db", gain_db)
    say("rejection_db", gain_db - settings["ripple_gain_db"])


# ----------------------------------------------------------------------------
# Tone and leakage
# ----------------------------------------------------------------------------

def tone(folder):
    settings = read_figures(folder / "run.log", TONE)
    record = read_wrdata(folder / "tone.dat", columns=("if_diff", "rf_diff"))
    f_rf, f_if, start, rf_periods, periods = tone_window(settings)
    if_amplitude = abs(phasor(record["time"], record["if_diff"], f_if, start, periods))
    pin_amplitude = abs(phasor(record["time"], record["rf_diff"], f_rf, start, rf_periods))
    say("if_amplitude_mv", 1e3 * if_amplitude)
    say("pin_amplitude_mv", 1e3 * pin_amplitude)
    say("gain_db", 20.0 * math.log10(if_amplitude / pin_amplitude))


def leakage(folder):
    settings = read_figures(folder / "run.log", ["leak_lo_hz", "leak_start_s", "leak_periods"])
    record = read_wrdata(folder / "leakage.dat", columns=("rf_diff", "cc_diff"))
    periods = settings["leak_periods"]
    if periods != int(periods):
        raise RecordError("leak_periods is not a whole number")
    amplitude = {name: abs(phasor(record["time"], record[name], settings["leak_lo_hz"],
                                  settings["leak_start_s"], int(periods)))
                 for name in ("rf_diff", "cc_diff")}
    say("lo_dbm", dbm_into(amplitude["rf_diff"], SOURCE_OHMS))
    # differential LO amplitude at the Cc nodes, which the quads mix to DC
    say("lo_cc_mv", 1e3 * amplitude["cc_diff"])


def iq_tone(folder):
    result = quadrature.tone_record(folder)
    say("pin_amplitude_mv", 1e3 * result.pin_amplitude)
    say("gain_i_db", result.gain_in_phase_db)
    say("gain_q_db", result.gain_quadrature_db)
    say("gain_db", result.worst_gain_db)
    say("image_rejection_db", result.image_rejection_db)


def quarter_crossing(folder):
    result = quarter.read(folder)
    for (phase, following), level in result.crossings.items():
        say(f"crossing_{phase}_{following}_mv", 1e3 * level)
    say("crossing_mv", 1e3 * result.worst_crossing)
    say("crossing_margin_mv", 1e3 * result.margin)
    say("gap_fraction", result.gap_fraction)
    say("gate_top_v", result.gate_top)
    say("lo_current_ma", 1e3 * result.supply)
    say("gate_bias_v", result.bias)
    if result.spacing_error is None:
        print("spacing: a phase has not one whole pulse above turn-on a period, "
              "so widths and spacing are not measured")
        return
    for phase in quarter.PHASES:
        say(f"{phase}_width_ps", 1e12 * result.widths[phase])
        say(f"{phase}_centre_ps", 1e12 * result.centres[phase])
    say("spacing_error_ps", 1e12 * result.spacing_error)


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------

def whole_periods(window, frequency):
    periods = window * frequency
    if abs(periods - round(periods)) > 1e-6 * periods or round(periods) < 1:
        raise RecordError(f"the window holds {periods:.6g} periods of {frequency:g} Hz")
    return int(round(periods))


def two_tone_level(path, settings):
    """Pin power per tone (dBm) and the IF amplitudes of tones and IM3 products."""
    record = read_wrdata(path, columns=("if_diff", "rf_diff"))
    f_lo, start = settings["two_tone_lo_hz"], settings["two_tone_start_s"]
    f_if = [settings["two_tone_if1_hz"], settings["two_tone_if2_hz"]]
    if f_if[1] <= f_if[0]:
        raise RecordError("the second IF tone must lie above the first")

    # One period of the tone spacing, taken from the frequencies, since the
    # log prints the window to six digits only.
    window = 1.0 / (f_if[1] - f_if[0])
    f_im3 = [2 * f_if[0] - f_if[1], 2 * f_if[1] - f_if[0]]

    def amplitude(column, frequency):
        return abs(phasor(record["time"], record[column], frequency, start,
                          whole_periods(window, frequency)))

    pins = [amplitude("rf_diff", f_lo + frequency) for frequency in f_if]
    tones = [amplitude("if_diff", frequency) for frequency in f_if]
    products = [amplitude("if_diff", frequency) for frequency in f_im3]
    pin_dbm = sum(dbm_into(pin, SOURCE_OHMS) for pin in pins) / 2
    gain_db = 20.0 * math.log10(sum(tones) / sum(pins))
    return pin_dbm, gain_db, tones, products


def intercept_dbm(pin_dbm, tones, product):
    """Input intercept from one IM3 product against the mean tone."""
    tone_db = sum(20.0 * math.log10(tone) for tone in tones) / 2
    return pin_dbm + (tone_db - 20.0 * math.log10(product)) / 2


def two_tone(folder):
    settings = read_figures(folder / "run.log", ["two_tone_lo_hz", "two_tone_if1_hz",
                                                 "two_tone_if2_hz", "two_tone_start_s"])
    levels, intercepts = {}, []
    for name in ("low", "high"):
        pin_dbm, gain_db, tones, products = two_tone_level(folder / f"two_tone_{name}.dat",
                                                           settings)
        levels[name] = (pin_dbm, products)
        say(f"pin_dbm_{name}", pin_dbm)
        say(f"gain_db_{name}", gain_db)
        for index, product in enumerate(products, start=1):
            say(f"im3_dbc_{name}_{index}", 20.0 * math.log10(product / (sum(tones) / 2)))
            intercepts.append(intercept_dbm(pin_dbm, tones, product))
            say(f"iip3_dbm_{name}_{index}", intercepts[-1])

    (pin_low, low), (pin_high, high) = levels["low"], levels["high"]
    for index in range(2):
        slope = 20.0 * math.log10(high[index] / low[index]) / (pin_high - pin_low)
        say(f"im3_slope_{index + 1}", slope)
    say("iip3_dbm", min(intercepts))


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

FIGURES = {"conversion": conversion, "supply": supply, "tone": tone, "leakage": leakage,
           "two_tone": two_tone, "iq_tone": iq_tone, "quarter_crossing": quarter_crossing}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a julquad transient bench")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        FIGURES[arguments.bench](arguments.folder or run_folder())
    except RecordError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
