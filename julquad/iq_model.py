# ============================================================================
# iq_model.py  image rejection of julquad_iq from block decks
# ============================================================================

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from julquad import bench, quadrature, threephase
from julquad.model_bench import Corner, plain, simulate
from julquad.records import RecordError, mean, period_average, read_figures, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "model_iq"
TOP_LEVEL = "julquad_iq.spice"
F_LO = 2.4e9
IMAGE_IF = 3e6
RESPONSE_POINTS = 1
PAIRS = ("i", "q")

# About 30 dB below the typical short-circuit conversion. Below it the quads
# barely switch, and the fit is left with numerical noise whose balance means
# nothing, so the run fails instead.
SHORT_CIRCUIT_FLOOR = 0.1e-3


# ----------------------------------------------------------------------------
# Short-circuit currents and running admittance
# ----------------------------------------------------------------------------

@dataclass
class RfCurrents:
    short_circuit: quadrature.Paths  # differential IF current per RF pin volt, A/V
    admittance: np.ndarray           # 2x2, current drawn from pair r per volt on pair c, S
    input_cm: tuple                  # clamp level of the I and Q pairs, V
    pin_amplitude: float             # RF pin amplitude at fLO, V
    pin_leak: float                  # LO at the RF pins, V
    gate_drift: float                # largest switch gate's distance from its final mean, V


RF_CURRENTS = ["rf_currents_lo_hz", "rf_currents_start_s", "rf_currents_step_s",
               "rf_currents_settle_s", "rf_currents_periods", "rf_currents_clamp_step_v",
               "rf_currents_cm_i_v", "rf_currents_cm_q_v"]
CLAMPS = ("i_ip", "i_in", "i_qp", "i_qn")
GATES = ("gate_ph0", "gate_ph90", "gate_ph180", "gate_ph270")

# A gate still moving during the RF steps reads as an I/Q error.
GATE_DRIFT_LIMIT = 1e-3


# Spacing of the three LO-period means before the first RF step from which
# the gates' approach to their final level is extrapolated. The gates settle
# with a time constant of about 8 ns, so 5 ns steps still see the approach
# well above the few microvolts by which the steps move them.
DRIFT_SPACING = 5e-9


def remaining_approach(first, middle, last):
    """Distance of the last of three equally spaced values from the final one.

    Where the values approach it geometrically, the rest of the series is
    added. Otherwise the last step is taken once more, which errs high only
    where the values have stopped moving.
    """
    before, after = middle - first, last - middle
    if before * after > 0 and abs(after) < abs(before):
        ratio = after / before
        return abs(after * ratio / (1.0 - ratio))
    return abs(after)


def gate_drift(record, start, period, spacing=DRIFT_SPACING):
    """Largest distance of a switch gate's LO-period mean at start from its final mean.

    The approach is extrapolated from the means at start - 2 spacing,
    start - spacing and start, where the RF already runs as in the first
    step, and the movement seen from start to the end of the record is
    taken where it is larger.
    """
    first_time = record["time"][0] + period / 2
    last = record["time"][-1] - period / 2
    if start - 2 * spacing < first_time:
        raise RecordError("the running record starts too late to see the gates settle")
    if last <= start:
        raise RecordError("the running record ends before the first RF step")
    times = (start - 2 * spacing, start - spacing, start, last)
    drift = 0.0
    for gate in GATES:
        inner, averaged = period_average(record["time"], record[gate], period)
        first, middle, at_start, final = np.interp(times, inner, averaged)
        drift = max(drift, remaining_approach(first, middle, at_start),
                    abs(final - at_start))
    return drift


def pair_currents(record, period):
    """Differential current of each pair, (p - n)/2, averaged over one LO period.

    The clamps carry milliamperes of LO-rate spikes. A window mean of the raw
    currents then shifts by about 0.1 deg and 0.005 dB with the LO phase at
    which the window starts, so the windows see the period average instead.
    """
    averaged = {}
    for pair in PAIRS:
        time, averaged[pair] = period_average(
            record["time"], (record[f"i_{pair}p"] - record[f"i_{pair}n"]) / 2, period)
    return time, averaged


def read_rf_currents(folder):
    """Fit of the rf_side deck's record, quad currents into the clamps."""
    folder = Path(folder)
    settings = read_figures(folder / "run.log", RF_CURRENTS)
    running = read_wrdata(folder / "rf_currents_running.dat",
                          columns=CLAMPS + ("rf_diff",) + GATES)

    f_lo = settings["rf_currents_lo_hz"]
    periods = settings["rf_currents_periods"]
    step = settings["rf_currents_clamp_step_v"]
    if f_lo <= 0 or step <= 0:
        raise RecordError("rf_currents_lo_hz and rf_currents_clamp_step_v must be positive")
    if periods != int(periods) or periods < 1:
        raise RecordError("rf_currents_periods is not a whole number")
    periods = int(periods)
    starts = [settings["rf_currents_start_s"] + index * settings["rf_currents_step_s"]
              for index in range(6)]
    settle = settings["rf_currents_settle_s"]
    period = 1.0 / f_lo
    if settle < period / 2 or starts[1] - starts[0] < settle + (periods + 0.5) * period:
        raise RecordError("the period average of a window reaches into another step")
    drift = gate_drift(running, starts[0], period)
    if drift > GATE_DRIFT_LIMIT:
        raise RecordError(
            f"a switch gate's mean is {1e3 * drift:.3g} mV from its final value at the first "
            f"RF step, over {1e3 * GATE_DRIFT_LIMIT:g} mV, so the steps start too early")

    # RF at three phases
    time, currents = pair_currents(running, period)
    rf_diff = np.interp(time, running["time"], running["rf_diff"])
    fit = quadrature.fit(time, currents["i"], currents["q"], rf_diff, f_lo, starts[:3],
                         settle, periods)
    for pair, value in zip(PAIRS, (fit.paths.in_phase, fit.paths.quadrature)):
        if abs(value) < SHORT_CIRCUIT_FLOOR:
            raise RecordError(
                f"the {pair.upper()} quad delivers {1e3 * abs(value):.3g} mS per RF pin volt, "
                f"below {1e3 * SHORT_CIRCUIT_FLOOR:g} mS, so its switches hardly conduct")

    # Clamp steps, RF idle
    begins, window = threephase.windows(f_lo, starts[3:], settle, periods)
    levels = {pair: [mean(time, currents[pair], begin, begin + window) for begin in begins]
              for pair in PAIRS}
    admittance = np.zeros((2, 2))
    for row, pair in enumerate(PAIRS):
        for column in range(2):
            admittance[row, column] = -(levels[pair][column + 1] - levels[pair][0]) / step

    return RfCurrents(fit.paths, admittance,
                      (settings["rf_currents_cm_i_v"], settings["rf_currents_cm_q_v"]),
                      fit.in_phase.pin_amplitude, fit.in_phase.pin_leak, drift)


# ----------------------------------------------------------------------------
# TIA pair
# ----------------------------------------------------------------------------

def tia_pair_names(points=RESPONSE_POINTS):
    names = []
    for point in range(1, points + 1):
        names.append(f"tia_pair_hz_{point}")
        for output in PAIRS:
            for drive in PAIRS:
                names += [f"tia_pair_{output}{drive}_re_{point}",
                          f"tia_pair_{output}{drive}_im_{point}"]
    return names


def read_tia_pair(folder, points=RESPONSE_POINTS):
    """Transfer H[output, drive] from each pair's Norton current to the IF, V/A.

    Returns {frequency: 2x2 complex array}.
    """
    figures = read_figures(Path(folder) / "run.log", tia_pair_names(points))
    response = {}
    for point in range(1, points + 1):
        matrix = np.zeros((2, 2), dtype=complex)
        for row, output in enumerate(PAIRS):
            for column, drive in enumerate(PAIRS):
                name = f"tia_pair_{output}{drive}"
                matrix[row, column] = complex(figures[f"{name}_re_{point}"],
                                              figures[f"{name}_im_{point}"])
        response[figures[f"tia_pair_hz_{point}"]] = matrix
    return response


def at(response, frequency):
    for point, matrix in response.items():
        if math.isclose(point, frequency, rel_tol=1e-6):
            return matrix
    raise RecordError(f"the TIA pair was not run at {frequency:g} Hz")


# ----------------------------------------------------------------------------
# Composition
# ----------------------------------------------------------------------------

def wanted(short_circuit, matrix):
    """Paths of a tone above the LO, IF volts per RF pin volt."""
    currents = np.array([short_circuit.in_phase, short_circuit.quadrature])
    return quadrature.Paths(*(complex(value) for value in matrix @ currents))


def image(short_circuit, matrix):
    """IF phasors (I, Q) of a tone as far below the LO, per RF pin volt."""
    currents = np.conj([short_circuit.in_phase, short_circuit.quadrature])
    return tuple(complex(value) for value in matrix @ currents)


def image_tone_rejection_db(short_circuit, matrix):
    """The wanted tone over an equal image tone, both at +fIF of I + jQ.

    The quads' phase error changes sign for an image tone and a phase skew of
    the TIA pair does not, so this differs from Paths.image_rejection_db,
    which takes both errors with the same sign, once both are present.
    """
    paths = wanted(short_circuit, matrix)
    return quadrature.tone_pair_rejection_db((paths.in_phase, paths.quadrature),
                                             image(short_circuit, matrix))


def compose(short_circuit, matrix):
    """Figures of both paths at the IF from the quad currents and the TIA pair."""
    paths = wanted(short_circuit, matrix)
    figures = {
        "gain_i_db": paths.gain_in_phase_db,
        "gain_q_db": paths.gain_quadrature_db,
        "gain_ratio": paths.gain_ratio,
        "phase_error_deg": paths.phase_error_deg,
        "balance_rejection_db": paths.image_rejection_db,
        "image_tone_rejection_db": image_tone_rejection_db(short_circuit, matrix),
        "short_circuit_phase_error_deg": short_circuit.phase_error_deg,
        "short_circuit_ratio": short_circuit.gain_ratio,
    }
    figures["image_rejection_db"] = min(figures["balance_rejection_db"],
                                        figures["image_tone_rejection_db"])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is not finite")
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def clear(corner, block):
    """Remove a block's records of an earlier run, so none can be read again."""
    folder = corner.folder / block
    for path in [*folder.glob("*.dat"), folder / "run.log"]:
        path.unlink(missing_ok=True)


def run_block(block, corner, parameters, seconds, body=None, top=TOP_LEVEL):
    """Simulate a deck body, by default the block's own of benches/model_iq.

    top is the top level that the deck takes from the runner, as
    model_bench.simulate's top: julquad_iq.spice, or a copy of it elsewhere.
    """
    clear(corner, block)
    start = monotonic()
    folder = simulate(block, corner, {"flo": F_LO, **parameters},
                      body=body or BODIES / f"{block}.inc", top=top)
    seconds[block] = monotonic() - start
    return folder


def admittance_parameters(admittance):
    return {f"y_{output}{drive}": admittance[row, column]
            for row, output in enumerate(PAIRS) for column, drive in enumerate(PAIRS)}


def input_cm(corner, seconds, top=TOP_LEVEL):
    """TIA input common mode of each pair at the operating point."""
    folder = run_block("tia_bias", corner, admittance_parameters(np.zeros((2, 2))), seconds,
                       body=BODIES / "tia_pair.inc", top=top)
    figures = read_figures(folder / "run.log", ["tia_pair_cm_i_v", "tia_pair_cm_q_v"])
    return figures["tia_pair_cm_i_v"], figures["tia_pair_cm_q_v"]


def rf_side(corner, cm, seconds, top=TOP_LEVEL):
    """Quad currents of the RF side into clamps at each pair's common mode."""
    folder = run_block("rf_side", corner, {"cm_i": cm[0], "cm_q": cm[1]}, seconds, top=top)
    return read_rf_currents(folder)


def tia_pair(corner, admittance, seconds, top=TOP_LEVEL):
    """Both TIAs' transfer at the image IF with the running admittance."""
    folder = run_block("tia_pair", corner, admittance_parameters(admittance), seconds, top=top)
    return at(read_tia_pair(folder), IMAGE_IF)


def run(corner):
    """The quad currents from the RF side alone, and the TIA pair's transfer.

    The TIA pair's operating point gives the clamp levels of the RF side. Both
    decks hold the bias and the RF side first, as the whole mixer does, so
    each device draws the mismatch of the whole mixer at the same seed.
    """
    seconds = {}
    cm = input_cm(corner, seconds)
    rf = rf_side(corner, cm, seconds)
    admittance = admittance_parameters(rf.admittance)
    matrix = tia_pair(corner, rf.admittance, seconds)
    figures = compose(rf.short_circuit, matrix)

    (corner.folder / "iq_model.json").write_text(json.dumps(plain(
        {"corner": corner.name, "seed": os.environ.get("SIGNOFF_SEED", ""), "f_lo": F_LO,
         "image_if": IMAGE_IF, "rf_currents": rf, "tia_pair": {IMAGE_IF: matrix},
         "figures": figures, "seconds": seconds}), indent=1))

    bench.say("input_cm_i_v", rf.input_cm[0])
    bench.say("input_cm_q_v", rf.input_cm[1])
    bench.say("pin_amplitude_mv", 1e3 * rf.pin_amplitude)
    bench.say("gate_drift_mv", 1e3 * rf.gate_drift)
    bench.say("short_circuit_i_ms", 1e3 * abs(rf.short_circuit.in_phase))
    bench.say("short_circuit_q_ms", 1e3 * abs(rf.short_circuit.quadrature))
    for name, value in admittance.items():
        bench.say(f"{name}_ms", 1e3 * value)
    bench.say("transimpedance_ii_kohm", 1e-3 * abs(matrix[0, 0]))
    bench.say("transimpedance_qq_kohm", 1e-3 * abs(matrix[1, 1]))
    for name, value in figures.items():
        bench.say(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="julquad_iq image rejection from block decks")
    parser.parse_args(argv)
    try:
        run(Corner.from_environment())
    except RecordError as error:
        print(f"iq_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
