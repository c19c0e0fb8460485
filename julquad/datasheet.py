# ============================================================================
# datasheet.py  datasheet curves from a sign-off run and the model
# ============================================================================

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

from julquad import model
from julquad.records import RecordError, dbm_into

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

# IFs whose period holds whole LO periods, for the time-domain conversion
GAIN_IFS = np.array([0.5, 0.6, 0.75, 0.8, 1.0, 1.2, 1.25, 1.5, 1.6, 2.0, 2.4, 2.5, 3.0]) * 1e6
NOISE_IFS = np.linspace(0.5e6, 3e6, 26)

# the whole-mixer two-tone bench's tones and upper level
TWO_TONE_IFS = (1.5e6, 2.25e6)
TWO_TONE_DBM = -32.0


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def complex_array(pairs):
    pairs = np.asarray(pairs, dtype=float)
    return pairs[..., 0] + 1j * pairs[..., 1]


class Fitted:
    """One corner's fitted model, as the model bench wrote it."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise RecordError(f"{path}: no model record")
        try:
            record = json.loads(path.read_text())
            self.corner = record["corner"]
            self.f_lo = record["f_lo"]
            switching, rf, tia = record["switching"], record["rf_side"], record["tia"]
            self.samples = np.asarray(switching["samples"], dtype=float)
            self.conversion = switching["conversion"]
            self.folding = {int(key): value for key, value in switching["folding"].items()}
            self.a1 = complex(*rf["a1"])
            self.a3 = complex(*rf["a3"])
            self.rf_noise = {int(key): value for key, value in rf["noise"].items()}
            self.transimpedance = model.Transimpedance(rf["frequency"],
                                                       complex_array(rf["transimpedance"]))
            self.products = [(frequency, oip3) for frequency, oip3 in tia["products"]]
            self.product_tones = {frequency: tuple(tones)
                                  for frequency, tones in tia["product_tones"]}
            self.noise_frequency = np.asarray(tia["noise_frequency"], dtype=float)
            self.noise_output = np.asarray(tia["noise_output"], dtype=float)
            self.worst_oip3 = tia["worst_oip3_v"]
            self.figures = record["figures"]
        except (KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{path}: not a model record ({error})") from None

    def gain(self, frequency):
        """Pin-to-IF gain (V/V) at IF frequencies."""
        return abs(self.a1) * self.conversion * np.abs(self.transimpedance(frequency))

    def gain_db(self, f_if):
        return model.conversion_gain_db(self.samples, self.f_lo, self.a1, self.a3,
                                        self.transimpedance, f_if)

    def intercepts_dbm(self):
        """Input intercept (dBm) at each IM3 product frequency."""
        intercepts = model.product_intercepts(self.a1, self.a3, self.gain, self.products,
                                              self.product_tones.items())
        return [(frequency, dbm_into(amplitude, model.SOURCE_OHMS))
                for amplitude, frequency in intercepts]

    def noise_nv(self, frequency):
        """RF-side and TIA input noise (nV/rtHz) at IF frequencies."""
        rf, tia = [], []
        for value in np.atleast_1d(frequency):
            output = float(np.interp(value, self.noise_frequency, self.noise_output))
            share_rf, share_tia = model.input_noise(
                self.conversion, self.folding, self.rf_noise, self.a1, output,
                abs(self.transimpedance(value)))
            rf.append(share_rf)
            tia.append(share_tia)
        rf, tia = np.array(rf), np.array(tia)
        return 1e9 * np.sqrt(rf), 1e9 * np.sqrt(tia), 1e9 * np.sqrt(rf + tia)

    def two_tone(self, dbm=TWO_TONE_DBM):
        amplitude = model.pin_amplitude(dbm)
        tones = [(self.f_lo + frequency, amplitude) for frequency in TWO_TONE_IFS]
        window = 1.0 / (TWO_TONE_IFS[1] - TWO_TONE_IFS[0])
        return model.convert(self.samples, self.f_lo, self.a1, self.a3, self.transimpedance,
                             tones, window, tia_oip3=self.worst_oip3)


def read_values(path):
    """Rows of a run's spec/values.csv as {(row, where): value}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such table")
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values table")
        for line in reader:
            if line["value"] in ("", None):
                continue
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: {line['row']} at {line['where']} is not a number")
    return values


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def figure(pyplot, title, xlabel, ylabel):
    plot, axes = pyplot.subplots(figsize=(5.2, 3.4), dpi=110)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return plot, axes


def save(plot, path, run):
    plot.tight_layout()
    plot.savefig(path, metadata={"Description": f"made by julquad/datasheet.py from run {run}"})


def draw(run_folder, run, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    spec = Path(run_folder) / "spec"
    values = read_values(spec / "values.csv")
    fitted = {corner: Fitted(spec / "model" / corner / "model.json") for corner in CORNERS}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # conversion gain against IF
    plot, axes = figure(pyplot, "Conversion gain", "IF (MHz)", "gain (dB)")
    for corner, fit in fitted.items():
        gains = [fit.gain_db(frequency) for frequency in GAIN_IFS]
        axes.plot(GAIN_IFS / 1e6, gains, color=COLOURS[corner], label=f"model, {corner}")
        axes.plot([3.0], [fit.figures["transistor_gain_db"]], "o", color=COLOURS[corner])
    tone = values.get(("tone_gain", "tt"))
    if tone is not None:
        axes.plot([3.0], [tone], "s", color=COLOURS["tt"], fillstyle="none",
                  label="transistors, tone (tt)")
    axes.plot([], [], "o", color="grey", label="transistors, three-phase")
    axes.axhline(18, color="black", linestyle=":", linewidth=1)
    axes.legend(fontsize=7)
    save(plot, out / "gain.png", run)

    # IF response
    plot, axes = figure(pyplot, "IF response, held LO", "IF (MHz)", "relative to 10 kHz (dB)")
    for corner, fit in fitted.items():
        frequency = fit.transimpedance.frequency
        response = 20 * np.log10(np.abs(fit.transimpedance.values)
                                 / abs(fit.transimpedance.values[0]))
        axes.semilogx(frequency / 1e6, response, color=COLOURS[corner], label=corner)
    axes.axvspan(0.5, 3.0, color="grey", alpha=0.1)
    axes.legend(fontsize=7)
    save(plot, out / "if_response.png", run)

    # intercept against IF
    plot, axes = figure(pyplot, "In-band IIP3 from the model", "IF of the IM3 product (MHz)",
                        "IIP3 (dBm)")
    for corner, fit in fitted.items():
        rows = fit.intercepts_dbm()
        axes.plot([row[0] / 1e6 for row in rows], [row[1] for row in rows], "o-",
                  color=COLOURS[corner], label=corner)
    axes.axhline(-10, color="black", linestyle=":", linewidth=1)
    axes.legend(fontsize=7)
    save(plot, out / "iip3.png", run)

    # two-tone output spectrum
    plot, axes = figure(pyplot, f"Two tones at {TWO_TONE_DBM:.0f} dBm each, model",
                        "IF (MHz)", "output (dBV)")
    for offset, (corner, fit) in enumerate(fitted.items()):
        time, output = fit.two_tone()
        lines = sorted(set(TWO_TONE_IFS) | {2 * TWO_TONE_IFS[0] - TWO_TONE_IFS[1],
                                            2 * TWO_TONE_IFS[1] - TWO_TONE_IFS[0]})
        levels = [20 * math.log10(model.tone_amplitude(time, output, line)) for line in lines]
        shift = (offset - 1) * 0.04
        axes.vlines([line / 1e6 + shift for line in lines], -140, levels,
                    color=COLOURS[corner], label=corner)
    axes.set_ylim(-120, 0)
    axes.legend(fontsize=7)
    save(plot, out / "two_tone.png", run)

    # input noise against IF
    plot, axes = figure(pyplot, "Input noise, estimate from .noise", "IF (MHz)",
                        "nV/rtHz at the pins")
    for corner, fit in fitted.items():
        rf, tia, total = fit.noise_nv(NOISE_IFS)
        lone = np.sqrt(2 * np.asarray(rf) ** 2 + np.asarray(tia) ** 2)
        axes.plot(NOISE_IFS / 1e6, total, color=COLOURS[corner], label=f"{corner}")
        axes.plot(NOISE_IFS / 1e6, lone, color=COLOURS[corner], linestyle="-.", linewidth=0.8)
        axes.plot(NOISE_IFS / 1e6, tia, color=COLOURS[corner], linestyle="--", linewidth=0.8)
        axes.plot(NOISE_IFS / 1e6, rf, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.plot([], [], color="grey", linestyle="-.", label="lone real path")
    axes.plot([], [], color="grey", linestyle="--", label="TIA share")
    axes.plot([], [], color="grey", linestyle=":", label="RF-side share")
    axes.axhline(4, color="black", linestyle=":", linewidth=1)
    axes.legend(fontsize=7)
    save(plot, out / "noise.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves of julquad")
    parser.add_argument("folder", type=Path, help="sign-off folder of the run")
    parser.add_argument("--run", required=True, help="name of the run, printed on the curves")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.folder, arguments.run, arguments.out)
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
