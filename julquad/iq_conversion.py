# ============================================================================
# iq_conversion.py  quadrature conversion and image rejection on transistors
# ============================================================================

import sys
from pathlib import Path

from julquad import admittance, quadrature
from julquad.bench import say
from julquad.model_bench import Corner, simulate
from julquad.records import RecordError, read_figures

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "iq"
F_LO = 2.4e9
GAIN_IF = 3e6


def running_admittance(corner):
    """The replica's matrix in mS as printed, and in S as the held network's parameters."""
    replica = simulate("replica", corner, body=BODIES / "replica.inc", top="julquad_iq.spice")
    entries = read_figures(replica / "run.log", admittance.ENTRIES)
    return entries, {name[:-3]: 1e-3 * value for name, value in entries.items()}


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


def main(argv=None):
    try:
        run(Corner.from_environment())
        return 0
    except RecordError as error:
        print(f"iq_conversion: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
