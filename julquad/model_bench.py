# ============================================================================
# model_bench.py  block simulations and figures of the julquad model
# ============================================================================

import argparse
import dataclasses
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from julquad import bench, model
from julquad.records import RecordError, dbm_into

ROOT = Path(__file__).resolve().parent.parent
F_LO = 2.4e9
GAIN_IF = 3e6
NOISE_IF = 1e6

# per tone, the levels of the whole-mixer two-tone bench
PIN_LEVELS_DBM = (-38.0, -32.0)

# CPU seconds of each block's ngspice run, for the account of CI's time
CPU_FILE = "cpu_seconds"

# ngspice lines that void a run, beside a non-zero exit
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted",
                         re.IGNORECASE)


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise RecordError(f"{', '.join(missing)} not set")
        corner = cls(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise RecordError(f"{path}: no such file")
        return corner


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def kit_osdi(header):
    """Compiled device models of the kit whose model libraries the header names."""
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".lib" and "/ngspice/models/" in fields[1]:
            folder = Path(fields[1]).parent.parent / "osdi"
            models = sorted(folder.glob("*.osdi"))
            if not models:
                raise RecordError(f"{folder}: no compiled device models")
            return models
    raise RecordError(f"{header}: names no kit model library")


def write_spiceinit(folder, header):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]
    lines += [f"osdi {model}" for model in kit_osdi(header)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(block, corner, parameters=None, body=None, top=True):
    """Run one block deck in its own folder and return the folder.

    The deck is the corner's header and cell netlist, the top level (unless
    the body brings its own), the given parameters and the block's body from
    benches/model. top is True for julquad.spice, or the name of another
    file under spice/, or the path of a top level elsewhere.
    """
    folder = corner.folder / block
    folder.mkdir(parents=True, exist_ok=True)
    body = Path(body) if body else ROOT / "benches" / "model" / f"{block}.inc"
    if not body.is_file():
        raise RecordError(f"{body}: no such deck body")

    lines = [f"julquad model block {block} at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    if top:
        top_level = ROOT / "spice" / ("julquad.spice" if top is True else top)
        lines.append(f".include {top_level}")
        parameters = {"flo": F_LO, **(parameters or {})}
    for name, value in (parameters or {}).items():
        lines.append(f".param {name} = {value:.12g}")
    lines += [f".include {body}", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    write_spiceinit(folder, corner.header)

    # ngspice buffers what it prints and not its notes, which would otherwise
    # land in the middle of a printed figure now and then.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=notes).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / CPU_FILE).write_text(f"{seconds:.3f}\n")
    text = "\n".join((folder / name).read_text(errors="replace")
                     for name in ("run.log", "run.err"))
    if status != 0:
        raise RecordError(f"{block}: ngspice exited with {status} "
                          f"(see {folder / 'run.log'} and run.err)")
    for line in text.splitlines():
        if SPICE_ERROR.search(line):
            raise RecordError(f"{block}: ngspice reported {line.strip()!r}")
    return folder


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def transistor_gain_db(corner, resistance_ohm):
    """The conversion bench's gain, simulated again in this bench's own folder.

    The running quad's resistance comes from the switching deck, so no
    replica runs here. A record that gives no gain returns None, so that the
    model's own figures still stand, as with an op-amp too slow to settle
    within the short three-phase record. A failed simulation stops the bench.
    """
    folder = simulate("conversion", corner, {"fratio": GAIN_IF, "rsc_ohm": resistance_ohm},
                      body=ROOT / "benches" / "conversion" / "gain.inc", top=False)
    try:
        result, settings = bench.three_phase_record(folder)
    except RecordError as error:
        print(f"model: no transistor gain, so no gain_error_db: {error}", file=sys.stderr)
        return None
    return result.gain_db + settings["if_ratio_db"]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def plain(value):
    """JSON form of fitted values: complex as [real, imaginary], arrays as lists."""
    if dataclasses.is_dataclass(value):
        return {field.name: plain(getattr(value, field.name))
                for field in dataclasses.fields(value)}
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, (complex, np.complexfloating)):
        return [float(value.real), float(value.imag)]
    if isinstance(value, np.generic):
        return value.item()
    return value


def run(corner):
    # The block fits import here, so a lone block deck runs without them.
    from julquad import rf_side, switching, tia

    switching_fit = switching.fit(simulate("switching", corner))
    rsc = {"rsc_ohm": switching_fit.resistance_ohm}
    rf = rf_side.fit(simulate("rf_side", corner, rsc))
    transimpedance = model.Transimpedance(rf.frequency, rf.transimpedance)

    # The TIA runs at the output swing of the whole mixer's two-tone levels.
    per_volt = abs(rf.a1) * switching_fit.conversion
    drive = {"itone_low": per_volt * model.pin_amplitude(PIN_LEVELS_DBM[0]),
             "itone_high": per_volt * model.pin_amplitude(PIN_LEVELS_DBM[1])}
    tia_fit = tia.fit(simulate("tia", corner, {**rsc, **drive}))

    def gain(frequency):
        return per_volt * abs(transimpedance(frequency))

    gain_db = model.conversion_gain_db(switching_fit.samples, F_LO, rf.a1, rf.a3,
                                       transimpedance, GAIN_IF)
    intercepts = model.product_intercepts(rf.a1, rf.a3, gain, tia_fit.products,
                                          tia_fit.product_tones)
    intercept, intercept_frequency = model.worst(intercepts)

    tia_output = float(np.interp(NOISE_IF, tia_fit.noise_frequency, tia_fit.noise_output))
    noise_rf, noise_tia = model.input_noise(
        switching_fit.conversion, switching_fit.folding, rf.noise, rf.a1, tia_output,
        abs(transimpedance(NOISE_IF)))

    transistors_db = transistor_gain_db(corner, switching_fit.resistance_ohm)

    figures = {"gain_db": gain_db, "transistor_gain_db": transistors_db,
               "iip3_dbm": dbm_into(intercept, model.SOURCE_OHMS),
               "noise_rf_v2": noise_rf, "noise_tia_v2": noise_tia}
    (corner.folder / "model.json").write_text(json.dumps(plain(
        {"corner": corner.name, "f_lo": F_LO, "switching": switching_fit, "rf_side": rf,
         "tia": tia_fit, "figures": figures}), indent=1))

    bench.say("switching_conversion", switching_fit.conversion)
    bench.say("folding_3", switching_fit.folding[3])
    bench.say("folding_5", switching_fit.folding[5])
    bench.say("quad_resistance_ohm", switching_fit.resistance_ohm)
    bench.say("a1_ms", 1e3 * abs(rf.a1))
    bench.say("rf_iip3_dbm", dbm_into(rf.intercept_v, model.SOURCE_OHMS))
    bench.say("tia_oip3_mv", 1e3 * tia_fit.worst_oip3_v)
    bench.say("transimpedance_3mhz_kohm", 1e-3 * abs(transimpedance(GAIN_IF)))
    bench.say("iip3_dbm", dbm_into(intercept, model.SOURCE_OHMS))
    bench.say("iip3_product_mhz", 1e-6 * intercept_frequency)
    bench.say("noise_rf_nv", 1e9 * math.sqrt(noise_rf))
    bench.say("noise_tia_nv", 1e9 * math.sqrt(noise_tia))
    bench.say("noise_nv", 1e9 * math.sqrt(noise_rf + noise_tia))
    bench.say("noise_lone_path_nv", 1e9 * math.sqrt(model.lone_path_noise(noise_rf, noise_tia)))
    bench.say("gain_db", gain_db)
    if transistors_db is not None:
        bench.say("transistor_gain_db", transistors_db)
        bench.say("gain_difference_db", gain_db - transistors_db)
        bench.say("gain_error_db", abs(gain_db - transistors_db))


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="julquad model from block simulations")
    parser.add_argument("--block", help="run this block deck alone and stop")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="parameter of a lone block deck")
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        if arguments.block:
            parameters = {}
            for item in arguments.param:
                name, _, value = item.partition("=")
                parameters[name] = float(value)
            print(simulate(arguments.block, corner, parameters))
            return 0
        run(corner)
        return 0
    except RecordError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
