# ============================================================================
# iq_conversion.py  quadrature conversion on transistors and its model
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

from julquad import admittance, iq_blocks, iq_gain, model, quadrature
from julquad.bench import say
from julquad.model_bench import PIN_LEVELS_DBM, Corner, simulate
from julquad.records import RecordError, dbm_into, read_figures

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "iq"
MODEL_BODIES = ROOT / "benches" / "model_iq"
TOP_LEVEL = "julquad_iq.spice"
F_LO = 2.4e9
GAIN_IF = 3e6
NOISE_IF = 1e6


def running_admittance(corner):
    """The replica's matrix in mS as printed, and in S as the held network's parameters."""
    replica = simulate("replica", corner, body=BODIES / "replica.inc", top="julquad_iq.spice")
    entries = read_figures(replica / "run.log", admittance.ENTRIES)
    return entries, {name[:-3]: 1e-3 * value for name, value in entries.items()}


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def admittance_matrix(network):
    """The replica's entries as Y[drawn pair, driven pair], S."""
    return np.array([[network["y_ii"], network["y_iq"]], [network["y_qi"], network["y_qq"]]])


def model_figures(corner, conversion, settings, network):
    """The model's figures from its block decks, beside the three-phase run.

    The switch gates come from the three-phase record itself, so the
    switching functions see the gates of the whole mixer at this corner.
    """
    matrix = admittance_matrix(network)
    if not (matrix[0, 0] > 0 and matrix[1, 1] > 0):
        raise RecordError("an own term of the running admittance is not positive")

    # switching functions
    f_lo = settings["three_phase_lo_hz"]
    gates = iq_blocks.read_gates(conversion, f_lo,
                                 settings["three_phase_step0_s"] + settings["three_phase_settle_s"],
                                 int(settings["three_phase_periods"]))
    sweep = simulate("switch", corner, body=MODEL_BODIES / "switch.inc", top=False)
    _, weights = iq_blocks.switching_fit(gates, sweep, f_lo)

    # RF side, then the TIA pair at the two-tone levels of the 50% mixer's model
    held = iq_blocks.read_rf_held(simulate(
        "rf_held", corner, {"flo": F_LO, "gate_on": gates.high_v, "gate_off": gates.low_v},
        body=MODEL_BODIES / "rf_held.inc", top=TOP_LEVEL))
    per_volt = abs(held.a1) * float(np.mean(np.abs(iq_gain.conversion(weights))))
    drive = {"itone_low": per_volt * model.pin_amplitude(PIN_LEVELS_DBM[0]),
             "itone_high": per_volt * model.pin_amplitude(PIN_LEVELS_DBM[1])}
    pair = iq_blocks.read_tia_pair(simulate(
        "tia", corner, {"flo": F_LO, **network, **drive},
        body=MODEL_BODIES / "tia.inc", top=TOP_LEVEL), NOISE_IF)

    def transfer(frequency):
        for point, value in pair.transfers.items():
            if math.isclose(point, frequency, rel_tol=1e-6):
                return value
        raise RecordError(f"the TIA pair was not run at {frequency:g} Hz")

    outputs = iq_gain.path_outputs(transfer(GAIN_IF), held.a1, weights)
    gains = iq_gain.gains_db(outputs)

    intercepts = {}
    for path in iq_gain.PATHS:
        amplitude, _ = iq_gain.path_intercept(pair.transfers, held.a1, held.a3, weights, path,
                                              pair.products[path], pair.product_tones[path])
        intercepts[path] = dbm_into(amplitude, model.SOURCE_OHMS)

    noise_outputs = iq_gain.path_outputs(transfer(NOISE_IF), held.a1, weights)
    sidebands = iq_gain.sideband_weights(weights, transfer(NOISE_IF))
    tia_output = [pair.noise_output[path] for path in iq_gain.PATHS]
    noise_rf, noise_tia = iq_gain.complex_noise(sidebands, held.noise, held.a1, tia_output,
                                                noise_outputs)
    path_noise = {path: sum(iq_gain.path_noise(weights, path, held.noise, held.a1,
                                               pair.noise_output[path], noise_outputs[row]))
                  for row, path in enumerate(iq_gain.PATHS)}
    noise_gain = iq_gain.noise_gain(2.0 * pair.resistor_ohm, matrix)

    figures = {
        "gate_high_v": gates.high_v,
        "gate_low_v": gates.low_v,
        "conversion_i": abs(weights["i"][1]) / 2,
        "conversion_q": abs(weights["q"][1]) / 2,
        "folding_3_lower": sidebands[3, -1],
        "folding_5_upper": sidebands[5, 1],
        "a1_ms": 1e3 * abs(held.a1),
        "rf_iip3_dbm": dbm_into(held.intercept_v, model.SOURCE_OHMS),
        "transimpedance_i_kohm": 1e-3 * abs(transfer(GAIN_IF)[0, 0]),
        "transimpedance_q_kohm": 1e-3 * abs(transfer(GAIN_IF)[1, 1]),
        "noise_gain_i": noise_gain[0],
        "noise_gain_q": noise_gain[1],
        "model_gain_i_db": gains["i"],
        "model_gain_q_db": gains["q"],
        "iip3_i_dbm": intercepts["i"],
        "iip3_q_dbm": intercepts["q"],
        "iip3_dbm": iq_gain.worst_path(intercepts)[0],
        "noise_rf_nv": 1e9 * math.sqrt(noise_rf),
        "noise_tia_nv": 1e9 * math.sqrt(noise_tia),
        "noise_nv": 1e9 * math.sqrt(noise_rf + noise_tia),
        "noise_i_path_nv": 1e9 * math.sqrt(path_noise["i"]),
        "noise_q_path_nv": 1e9 * math.sqrt(path_noise["q"]),
    }
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run(corner):
    entries, network = running_admittance(corner)
    folder = simulate("conversion", corner, {"flo": F_LO, "fratio": GAIN_IF, **network},
                      body=BODIES / "conversion.inc", top=False)
    result, settings = quadrature.three_phase_record(folder)
    responses = admittance.read_responses(folder / "run.log")
    ratios = {}
    for channel, drive in admittance.CHANNELS.items():
        outputs = admittance.combine(responses, drive)
        ratios[channel] = [admittance.ratio(outputs, path, "high", "low")
                           for path in admittance.PATHS]
    paths = quadrature.at_if(result, *ratios["wanted"])

    # A tone as far below the LO gives the conjugate DC response.
    image = (result.paths.in_phase.conjugate() * ratios["image"][0],
             result.paths.quadrature.conjugate() * ratios["image"][1])
    balance_db = paths.image_rejection_db
    image_tone_db = quadrature.tone_pair_rejection_db((paths.in_phase, paths.quadrature), image)

    for name, value in entries.items():
        say(name, value)
    say("pin_amplitude_mv", 1e3 * result.in_phase.pin_amplitude)
    say("pin_to_source", 1e3 * result.in_phase.pin_amplitude / settings["rf_source_mv"])
    say("offset_i_running_mv", 1e3 * result.in_phase.offset)
    say("offset_q_running_mv", 1e3 * result.quadrature.offset)
    say("offset_running_mv", 1e3 * max(abs(result.in_phase.offset),
                                        abs(result.quadrature.offset)))
    say("dc_gain_i_db", result.paths.gain_in_phase_db)
    say("dc_gain_q_db", result.paths.gain_quadrature_db)
    say("ratio_i_db", admittance.db(ratios["wanted"][0]))
    say("ratio_q_db", admittance.db(ratios["wanted"][1]))
    say("gain_i_db", paths.gain_in_phase_db)
    say("gain_q_db", paths.gain_quadrature_db)
    say("gain_db", paths.worst_gain_db)
    say("gain_ratio", paths.gain_ratio)
    say("phase_error_deg", paths.phase_error_deg)
    say("balance_rejection_db", balance_db)
    say("image_tone_rejection_db", image_tone_db)
    say("image_rejection_db", min(balance_db, image_tone_db))

    figures = model_figures(corner, folder, settings, network)
    for name, value in figures.items():
        say(name, value)
    model_db = {"i": figures["model_gain_i_db"], "q": figures["model_gain_q_db"]}
    transistors_db = {"i": paths.gain_in_phase_db, "q": paths.gain_quadrature_db}
    for path in iq_gain.PATHS:
        say(f"gain_difference_{path}_db", model_db[path] - transistors_db[path])
    say("gain_error_db", iq_gain.gain_error(model_db, transistors_db)[0])


def main(argv=None):
    try:
        run(Corner.from_environment())
        return 0
    except RecordError as error:
        print(f"iq_conversion: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
