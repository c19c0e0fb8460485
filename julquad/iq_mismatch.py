# ============================================================================
# iq_mismatch.py  I/Q path matching of julquad_iq split by block
# ============================================================================

import argparse
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from julquad import bench, iq_model
from julquad.model_bench import Corner, plain
from julquad.records import RecordError, read_figures, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVELS = ROOT / "spice"
CONFIGURATION = ROOT / "signoff" / "mismatch" / "iq_mismatch.toml"
RECORD = "iq_mismatch.json"


# Kit devices that draw mismatch where mm_ok is 1, and kit cells that draw none
KIT_MISMATCH = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
                "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
KIT_PLAIN = {"cparasitic"}

# Each group by the subcircuits that hold its devices
GROUPS = {
    "pulse":    ("lo_quarter",),
    "quads":    ("quad",),
    "passives": ("julquad_if",),
    "opamps":   ("tia_opamp", "cmfb"),
    "rest":     ("transconductor", "bias_iq", "julquad_iq_rf", "julquad_rf", "julquad_lo"),
}
GROUP_TITLES = {
    "pulse":    "pulse generators",
    "quads":    "quads",
    "passives": "TIA Rf, Cf, Cin",
    "opamps":   "op-amps, CMFB",
    "rest":     "transconductor, Cc, bias",
}

# The bias feeds both sides, so the rest runs both decks.
RF_GROUPS = ("pulse", "quads", "rest")
TIA_GROUPS = ("passives", "opamps", "rest")


# ----------------------------------------------------------------------------
# Netlists with mismatch in some groups only
# ----------------------------------------------------------------------------

def defined_subckts(text):
    names = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def logical_lines(lines):
    """Indices of each line and its continuation lines."""
    groups = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def line_fields(text):
    """Fields of a logical line without its comment and continuation marks."""
    if text.lstrip().startswith("*"):
        return []
    text = text.split(";")[0].split(" $ ")[0]
    return text.replace("\n+", " ").split()


def without_mismatch(text, keep, where="netlist", cells=()):
    """The netlist with mm_ok=0 on every kit device outside the subcircuits of keep.

    Every kit device must lie in a subcircuit of some group, and every other
    instance must name a subcircuit defined here, one of cells or a kit cell
    without mismatch.
    """
    lines = text.splitlines()
    known = defined_subckts(text) | {cell.lower() for cell in cells} | KIT_PLAIN
    grouped = {cell for cells_of in GROUPS.values() for cell in cells_of}

    output = []
    subckt = None
    for indices in logical_lines(lines):
        logical = "\n".join(lines[index] for index in indices)
        output.extend(lines[index] for index in indices)
        fields = line_fields(logical)
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            subckt = fields[1].lower()
            continue
        if keyword.startswith(".ends"):
            subckt = None
            continue
        if not keyword.startswith("x"):
            continue

        if any(field == "=" or field.endswith("=") or field.startswith("=") for field in fields):
            raise RecordError(f"{where}: spaces around '=' in {fields[0]}")
        names = [field for field in fields[1:] if "=" not in field]
        model = names[-1].lower() if names else ""
        if model in KIT_MISMATCH:
            if subckt is None:
                raise RecordError(f"{where}: {fields[0]} lies outside every subcircuit")
            if subckt not in grouped:
                raise RecordError(f"{where}: {fields[0]} of {subckt} belongs to no group")
            if any(field.lower().startswith("mm_ok=") for field in fields):
                raise RecordError(f"{where}: {fields[0]} of {subckt} sets mm_ok already")
            if subckt not in keep:
                output.append("+ mm_ok=0")
        elif model not in known:
            raise RecordError(f"{where}: {fields[0]} names {model!r}, which is neither "
                              f"a project cell nor a known kit device")
    return "\n".join(output) + "\n"


def state_files(folder, netlist, groups):
    """Copies of the cell netlist and the top levels with mismatch in groups only.

    Returns the copies of the netlist and of julquad_iq.spice, which includes
    the other top level beside it.
    """
    keep = {cell for group in groups for cell in GROUPS[group]}
    sources = {folder / "cells.spice": Path(netlist)}
    sources.update({folder / top.name: top for top in sorted(TOP_LEVELS.glob("*.spice"))})
    texts = {copy: source.read_text() for copy, source in sources.items()}

    # The project's cells, whether this configuration lists them or not
    cells = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
    for text in texts.values():
        cells |= defined_subckts(text)

    folder.mkdir(parents=True, exist_ok=True)
    for copy, text in texts.items():
        copy.write_text(without_mismatch(text, keep, str(sources[copy]), cells))
    return folder / "cells.spice", folder / "julquad_iq.spice"


# ----------------------------------------------------------------------------
# Errors of the paths
# ----------------------------------------------------------------------------

def errors(figures):
    """Gain error (Q over I less one), phase error and complex error of composed paths."""
    ratio, phase = figures["gain_ratio"], math.radians(figures["phase_error_deg"])
    return {"gain_error": ratio - 1.0,
            "phase_error_deg": figures["phase_error_deg"],
            "complex_error": abs(ratio * complex(math.cos(phase), math.sin(phase)) - 1.0),
            "image_rejection_db": figures["image_rejection_db"]}


# ----------------------------------------------------------------------------
# Runs of one seed
# ----------------------------------------------------------------------------

@dataclass
class State:
    """Netlist and top level of one mismatch state, and the folder of its runs."""
    corner: Corner
    top: Path


def prepare(corner, name, groups):
    netlist, top = state_files(corner.folder / name / "netlists", corner.netlist, groups)
    return State(Corner(corner.name, corner.header, netlist, corner.folder / name), top)


def input_cm(state, seconds):
    return iq_model.input_cm(state.corner, seconds, top=state.top)


def rf_side(state, cm, seconds):
    return iq_model.rf_side(state.corner, cm, seconds, top=state.top)


def tia_pair(state, admittance, seconds):
    return iq_model.tia_pair(state.corner, admittance, seconds, top=state.top)


def run(corner):
    """Paths with no mismatch, all of it and each group's alone, at one seed.

    A group of one side runs that side's deck only and takes the other side
    nominal.
    """
    states = {"nominal": prepare(corner, "nominal", ()),
              "all": prepare(corner, "all", tuple(GROUPS))}
    states.update({group: prepare(corner, group, (group,)) for group in GROUPS})

    seconds = {name: {} for name in states}
    results, drifts, admittances = {}, {}, {}

    # No mismatch
    nominal = states["nominal"]
    nominal_cm = input_cm(nominal, seconds["nominal"])
    nominal_rf = rf_side(nominal, nominal_cm, seconds["nominal"])
    drifts["nominal"] = nominal_rf.gate_drift
    admittances["nominal"] = nominal_rf.admittance
    results["nominal"] = iq_model.compose(
        nominal_rf.short_circuit, tia_pair(nominal, nominal_rf.admittance, seconds["nominal"]))

    # All mismatch, then each group alone
    for name in ("all", *GROUPS):
        state, spent = states[name], seconds[name]
        on_rf = name == "all" or name in RF_GROUPS
        on_tia = name == "all" or name in TIA_GROUPS
        tia_state = state if on_tia else State(
            Corner(corner.name, corner.header, nominal.corner.netlist, state.corner.folder),
            nominal.top)
        if on_rf:
            cm = input_cm(tia_state, spent) if on_tia else nominal_cm
            rf = rf_side(state, cm, spent)
            drifts[name] = rf.gate_drift
        else:
            rf = nominal_rf
        admittances[name] = rf.admittance
        results[name] = iq_model.compose(rf.short_circuit,
                                         tia_pair(tia_state, rf.admittance, spent))

    return {"corner": corner.name, "seed": os.environ.get("SIGNOFF_SEED", ""),
            "groups": list(GROUPS), "rf_groups": list(RF_GROUPS),
            "tia_groups": list(TIA_GROUPS),
            "errors": {name: errors(figures) for name, figures in results.items()},
            "figures": results, "admittance": admittances,
            "gate_drift_v": drifts, "seconds": seconds}


def report(record):
    drift = max(record["gate_drift_v"].values())
    bench.say("gate_drift_mv", 1e3 * drift)
    if drift > iq_model.GATE_DRIFT_LIMIT:
        raise RecordError(f"a switch gate's mean is {1e3 * drift:.3g} mV from its final value "
                          f"during the RF steps, above {1e3 * iq_model.GATE_DRIFT_LIMIT:g} mV")
    for name, values in record["errors"].items():
        suffix = "" if name == "all" else f"_{name}"
        bench.say(f"gain_error_pct{suffix}", 100 * values["gain_error"])
        bench.say(f"phase_error_deg{suffix}", values["phase_error_deg"])
        bench.say(f"complex_error_pct{suffix}", 100 * values["complex_error"])
        bench.say(f"image_rejection_db{suffix}", values["image_rejection_db"])


def simulate_seed():
    corner = Corner.from_environment()
    (corner.folder / RECORD).unlink(missing_ok=True)
    record = run(corner)
    report(record)
    (corner.folder / RECORD).write_text(json.dumps(plain(record), indent=1))


# ----------------------------------------------------------------------------
# Summary over seeds
# ----------------------------------------------------------------------------

@dataclass
class Spread:
    seeds: list          # seed of each record
    errors: dict         # state: {figure: array over seeds}

    def rms(self, state, figure):
        return float(np.sqrt(np.mean(self.errors[state][figure] ** 2)))

    def share(self, group):
        """Mean square complex error of a group alone over that of all mismatch."""
        return (float(np.mean(self.errors[group]["complex_error"] ** 2))
                / float(np.mean(self.errors["all"]["complex_error"] ** 2)))

    def worst(self):
        """Index of the seed with the lowest image rejection, all mismatch on."""
        return int(np.argmin(self.errors["all"]["image_rejection_db"]))


FIGURES = ("gain_error", "phase_error_deg", "complex_error", "image_rejection_db")


def read_record(path, corner):
    """One seed's record; a missing, garbled or foreign record fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not a record ({error})") from None
    if not isinstance(record, dict) or record.get("corner") != corner:
        raise RecordError(f"{path}: not a record of {corner}")
    states = ("nominal", "all", *GROUPS)
    values = {}
    for state in states:
        for figure in FIGURES:
            try:
                value = float(record["errors"][state][figure])
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: no {figure} for {state}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: {figure} for {state} is not finite")
            values[state, figure] = value
    seed = record.get("seed")
    if not isinstance(seed, str) or not seed.isdigit():
        raise RecordError(f"{path}: no seed")
    return int(seed), values


def spread(folder, corner, samples):
    """Records of samples 1 to samples of one corner under a run folder."""
    seeds, rows = [], []
    for sample in range(1, samples + 1):
        seed, values = read_record(
            Path(folder) / "spec" / "iq_mismatch" / f"{corner}_sample_{sample}" / RECORD, corner)
        seeds.append(seed)
        rows.append(values)
    if len(set(seeds)) != len(seeds):
        raise RecordError(f"{folder}: a seed repeats at {corner}")
    errors = {}
    for state in ("nominal", "all", *GROUPS):
        errors[state] = {figure: np.array([row[state, figure] for row in rows])
                         for figure in FIGURES}
    return Spread(seeds, errors)


def crossing_margins(folder, corner, samples):
    """Crossing margin of each sample of the LO bench, V."""
    margins = []
    for sample in range(1, samples + 1):
        log = Path(folder) / "spec" / "quarter_crossing" / f"{corner}_sample_{sample}" / "post.log"
        margins.append(1e-3 * read_figures(log, ["crossing_margin_mv"])["crossing_margin_mv"])
    return np.array(margins)


def rows_of(configuration):
    """Corners and samples of the configuration's rows on the two benches."""
    text = Path(configuration).read_text()
    specs = tomllib.loads(text).get("spec", [])
    found = {}
    for bench_name in ("iq_mismatch", "quarter_crossing"):
        rows = [spec for spec in specs if spec.get("figure", "").startswith(f"{bench_name}.")
                and spec.get("samples")]
        if len(rows) != 1:
            raise RecordError(f"{configuration}: {len(rows)} rows with samples on {bench_name}")
        found[bench_name] = (list(rows[0]["corners"]), int(rows[0]["samples"]))
    return found


def rst_table(header, rows):
    """A simple reStructuredText table, columns two spaces apart."""
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def summary_lines(spreads, margins):
    """Table of the paths at each corner, then that of the crossing margins."""
    corners = list(spreads)

    def row(label, value):
        return [label, *(value(spreads[corner]) for corner in corners)]

    def worst(spread, state, figure):
        return spread.errors[state][figure][spread.worst()]

    rows = [
        row("Seeds", lambda spread: str(len(spread.seeds))),
        row("RMS gain error (%)", lambda spread: f"{100 * spread.rms('all', 'gain_error'):.2f}"),
        row("RMS phase error (deg)",
            lambda spread: f"{spread.rms('all', 'phase_error_deg'):.3f}"),
        row("RMS complex error (%)",
            lambda spread: f"{100 * spread.rms('all', 'complex_error'):.2f}"),
    ]
    for group in GROUPS:
        rows.append(row(f"Share, {GROUP_TITLES[group]}",
                        lambda spread, group=group: f"{spread.share(group):.3f}"))
    rows += [
        row("Share, sum of the groups",
            lambda spread: f"{sum(spread.share(group) for group in GROUPS):.3f}"),
        row("RMS complex error, no mismatch (%)",
            lambda spread: f"{100 * spread.rms('nominal', 'complex_error'):.3f}"),
        row("Worst seed", lambda spread: str(spread.seeds[spread.worst()])),
        row("Image rejection, worst seed (dB)",
            lambda spread: f"{worst(spread, 'all', 'image_rejection_db'):.2f}"),
        row("Gain error, worst seed (%)",
            lambda spread: f"{100 * worst(spread, 'all', 'gain_error'):.2f}"),
        row("Phase error, worst seed (deg)",
            lambda spread: f"{worst(spread, 'all', 'phase_error_deg'):.3f}"),
    ]
    lines = rst_table(["Figure", *corners], rows)

    crossing = [[corner, str(len(values)), f"{1e3 * values.min():.1f}",
                 str(int(np.argmin(values)) + 1)] for corner, values in margins.items()]
    return lines + [""] + rst_table(["Corner", "Seeds", "Worst crossing margin (mV)", "Sample"],
                                    crossing)


def summarize(folder, configuration=CONFIGURATION):
    rows = rows_of(configuration)
    corners, samples = rows["iq_mismatch"]
    spreads = {corner: spread(Path(folder) / f"iq_mismatch_{corner}", corner, samples)
               for corner in corners}
    crossing_corners, crossing_samples = rows["quarter_crossing"]
    margins = {corner: crossing_margins(Path(folder) / "quarter_crossing", corner,
                                        crossing_samples)
               for corner in crossing_corners}
    lines = summary_lines(spreads, margins)
    (Path(folder) / "iq_mismatch.rst").write_text("\n".join(lines) + "\n")
    return lines


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="julquad_iq path matching split by block")
    commands = parser.add_subparsers(dest="command")
    summary = commands.add_parser("summary", help="tables over the seeds of a finished run")
    summary.add_argument("folder", type=Path)
    summary.add_argument("--configuration", type=Path, default=CONFIGURATION)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "summary":
            print("\n".join(summarize(arguments.folder, arguments.configuration)))
        else:
            simulate_seed()
    except RecordError as error:
        print(f"iq_mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
