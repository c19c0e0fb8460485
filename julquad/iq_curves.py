# ============================================================================
# iq_curves.py  datasheet curves of the quadrature mode and compression
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from julquad.admittance import CHANNELS
from julquad.compression import one_db_point
from julquad.datasheet import COLOURS, CORNERS, figure
from julquad.records import RecordError, read_figures, read_wrdata

PATHS = ("i", "q")
GATES = ("gate_ph0", "gate_ph90", "gate_ph180", "gate_ph270")
F_LO = 2.4e9
SHOWN_PERIODS = 2
COMPRESSION_BENCHES = {"julquad": ("compression", "desense"),
                       "julquad_iq": ("iq_compression", "iq_desense")}


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def held_gain_db(folder, dc_gain_db):
    """IF and each path's gain (dB) from the three-phase gain and the held sweep.

    Each sweep drives one TIA pair, and the wanted channel's Q drive is -j
    times its I drive, as in the conversion bench's held ratios.
    """
    sweeps = {}
    for drive in ("i", "q"):
        record = read_wrdata(folder / f"iq_held_{drive}.dat", scale="frequency",
                             columns=("sweep_i_re", "sweep_i_im", "sweep_q_re", "sweep_q_im"))
        sweeps[drive] = record
    frequency = sweeps["i"]["frequency"]
    if len(frequency) != len(sweeps["q"]["frequency"]) or \
            np.any(frequency != sweeps["q"]["frequency"]):
        raise RecordError(f"{folder}: the two held sweeps differ in frequency")
    gains = {}
    for path in PATHS:
        response = [sweeps[drive][f"sweep_{path}_re"] + 1j * sweeps[drive][f"sweep_{path}_im"]
                    for drive in ("i", "q")]
        wanted = response[0] + CHANNELS["wanted"] * response[1]
        if wanted[0] == 0:
            raise RecordError(f"{folder}: path {path} has no held output at {frequency[0]:g} Hz")
        gains[path] = dc_gain_db[path] + 20 * np.log10(np.abs(wanted / wanted[0]))
    return frequency, gains


def sample_figures(bench_folder, corner, name):
    """One figure of every mismatch sample of a bench at a corner, by sample number."""
    found = {}
    for folder in bench_folder.glob(f"{corner}_sample_*"):
        number = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if number:
            found[int(number.group(1))] = read_figures(folder / "command.log", [name])[name]
    if not found:
        raise RecordError(f"{bench_folder}: no sample at {corner}")
    return [found[number] for number in sorted(found)]


def compression_steps(log):
    """Stepped levels and each output's gain, in level order, from a compression log."""
    text = Path(log).read_text() if Path(log).is_file() else ""
    levels = {}
    gains = {}
    for name, value in re.findall(r"^\s*(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        stepped = re.fullmatch(r"stepped_dbm_(\d+)", name)
        gain = re.fullmatch(r"gain_db_(\w+)_(\d+)", name)
        if stepped:
            levels[int(stepped.group(1))] = float(value)
        elif gain:
            gains.setdefault(gain.group(1), {})[int(gain.group(2))] = float(value)
    if len(levels) < 2 or not gains:
        raise RecordError(f"{log}: no compression steps")
    order = sorted(levels)
    if any(sorted(values) != order for values in gains.values()):
        raise RecordError(f"{log}: the steps and gains do not match")
    return ([levels[index] for index in order],
            {output: [values[index] for index in order] for output, values in gains.items()})


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def save(plot, path, run):
    plot.tight_layout()
    plot.savefig(path, metadata={"Description": f"made by julquad/iq_curves.py from run {run}"})


def draw(run_folder, compression_folder, run, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    spec = Path(run_folder) / "spec"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # each path's gain against IF
    plot, axes = figure(pyplot, "Quadrature mode, gain of each path", "IF (MHz)", "gain (dB)")
    for corner in CORNERS:
        folder = spec / "iq_conversion" / corner
        names = ["dc_gain_i_db", "dc_gain_q_db", "gain_i_db", "gain_q_db"]
        values = read_figures(folder / "command.log", names)
        frequency, gains = held_gain_db(folder / "conversion",
                                        {path: values[f"dc_gain_{path}_db"] for path in PATHS})
        for path, style in zip(PATHS, ("-", "--")):
            axes.semilogx(frequency / 1e6, gains[path], style, color=COLOURS[corner],
                          label=f"{path.upper()}, {corner}")
            axes.plot([3.0], [values[f"gain_{path}_db"]], "o", color=COLOURS[corner])
    axes.axvspan(0.5, 3.0, color="grey", alpha=0.1)
    axes.axhline(18, color="black", linestyle=":", linewidth=1)
    axes.set_xlim(0.01, 10)
    axes.legend(fontsize=6, ncol=2)
    save(plot, out / "iq_gain.png", run)

    # four LO phases at the quad gates, tt
    record = read_wrdata(spec / "iq_conversion" / "tt" / "conversion" / "iq_gates.dat",
                         columns=GATES)
    time = record["time"]
    shown = time >= time[-1] - SHOWN_PERIODS / F_LO
    if shown.sum() < 20:
        raise RecordError("the gate record holds too few points to draw")
    plot, axes = figure(pyplot, "LO phases at the quad gates, tt", "time (ps)", "gate (V)")
    for gate in GATES:
        axes.plot(1e12 * (time[shown] - time[shown][0]), record[gate][shown],
                  label=gate.replace("gate_", ""))
    axes.legend(fontsize=7, ncol=4)
    save(plot, out / "iq_phases.png", run)

    # image rejection over the seeds
    plot, axes = figure(pyplot, "Image rejection over mismatch, model", "corner",
                        "image rejection (dB)")
    for position, corner in enumerate(CORNERS):
        values = sample_figures(spec / "iq_model", corner, "image_rejection_db")
        axes.plot([position] * len(values), values, "o", color=COLOURS[corner])
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.axhline(30, color="black", linestyle=":", linewidth=1)
    save(plot, out / "iq_image.png", run)

    # compression of both modes
    plot, axes = figure(pyplot, "Single-tone compression at a 3 MHz IF", "pin level (dBm)",
                        "gain change (dB)")
    for top, (bench, _) in COMPRESSION_BENCHES.items():
        for corner in CORNERS:
            log = Path(compression_folder) / bench / "spec" / bench / corner / "command.log"
            levels, gains = compression_steps(log)
            for output, values in gains.items():
                style = "-" if top == "julquad" else ("--" if output == "if_i_diff" else ":")
                axes.plot(levels, np.array(values) - values[0], style, marker=".",
                          color=COLOURS[corner])
                axes.plot([one_db_point(levels, values)], [-1.0], "x", color=COLOURS[corner])
    axes.plot([], [], "-", color="grey", label="julquad")
    axes.plot([], [], "--", color="grey", label="julquad_iq, I")
    axes.plot([], [], ":", color="grey", label="julquad_iq, Q")
    for corner in CORNERS:
        axes.plot([], [], color=COLOURS[corner], label=corner)
    axes.axhline(-1, color="black", linestyle=":", linewidth=1)
    axes.legend(fontsize=6, ncol=2)
    save(plot, out / "compression.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves of the quadrature mode")
    parser.add_argument("folder", type=Path, help="sign-off folder of julquad_iq in the run")
    parser.add_argument("--compression", type=Path, required=True,
                        help="folder of make compression")
    parser.add_argument("--run", required=True, help="name of the run, kept in the files")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.folder, arguments.compression, arguments.run, arguments.out)
    except RecordError as error:
        print(f"iq_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
