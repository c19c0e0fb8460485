# ============================================================================
# admittance.py  held IF ratios of the quadrature paths
# ============================================================================

import argparse
import cmath
import math
import sys
from pathlib import Path

from julquad.bench import run_folder, say
from julquad.records import RecordError, read_figures

DRIVES = ("i", "q")
PATHS = ("i", "q")
POINTS = ("low", "mid", "high")
ENTRIES = ("y_ii_ms", "y_qi_ms", "y_iq_ms", "y_qq_ms")

# Q lags I by 90 deg at the IF for a tone above the LO, so the Q quad's
# drive is -j times the I quad's. The image below the LO takes +j.
CHANNELS = {"wanted": -1j, "image": 1j}


# ----------------------------------------------------------------------------
# Held responses
# ----------------------------------------------------------------------------

def response_names():
    return [f"drive_{drive}_{path}_{point}_{part}"
            for drive in DRIVES for path in PATHS for point in POINTS for part in ("re", "im")]


def read_responses(log):
    """{(driven pair, path, point): complex differential output} of the held AC analyses."""
    values = read_figures(log, response_names())
    return {(drive, path, point): complex(values[f"drive_{drive}_{path}_{point}_re"],
                                          values[f"drive_{drive}_{path}_{point}_im"])
            for drive in DRIVES for path in PATHS for point in POINTS}


def combine(responses, drive):
    """{(path, point): output} for a tone whose Q drive is drive times its I drive."""
    return {(path, point): responses["i", path, point] + drive * responses["q", path, point]
            for path in PATHS for point in POINTS}


def ratio(outputs, path, point, reference):
    """Complex output of a path at one point over that at the reference point."""
    below = outputs[path, reference]
    if below == 0:
        raise RecordError(f"path {path} has no output at its {reference} point")
    return outputs[path, point] / below


def db(value):
    if value == 0:
        raise RecordError("a ratio of zero has no level in dB")
    return 20.0 * math.log10(abs(value))


# ----------------------------------------------------------------------------
# Running admittance
# ----------------------------------------------------------------------------

def complex_form(entries):
    """(Y, W) with drawn current Y z + W conj(z), z = v_I + j v_Q.

    The current into the TIA inputs is then -(Y z + W conj(z)). W is zero
    when the matrix turns with the ring, as for an ideal quad.
    """
    own_i, cross_qi = entries["y_ii_ms"], entries["y_qi_ms"]
    cross_iq, own_q = entries["y_iq_ms"], entries["y_qq_ms"]
    return (complex(own_i + own_q, cross_qi - cross_iq) / 2,
            complex(own_i - own_q, cross_qi + cross_iq) / 2)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(log):
    """Ordered {name: value} of the held IF ratios and the running admittance."""
    responses = read_responses(log)
    entries = read_figures(log, list(ENTRIES))
    found = {}
    for channel, drive in CHANNELS.items():
        prefix = "" if channel == "wanted" else "image_"
        outputs = combine(responses, drive)
        for path in PATHS:
            flatness = ratio(outputs, path, "high", "mid")
            held = ratio(outputs, path, "high", "low")
            found[f"{prefix}flatness_{path}_db"] = db(flatness)
            found[f"{prefix}ratio_{path}_db"] = db(held)
            found[f"{prefix}ratio_{path}_deg"] = math.degrees(cmath.phase(held))

    found.update(entries)
    own, conjugate = complex_form(entries)
    found["admittance_re_ms"] = own.real
    found["admittance_im_ms"] = own.imag
    found["admittance_conjugate_ms"] = abs(conjugate)
    return found


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="held IF ratios of the quadrature paths")
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        for name, value in figures((arguments.folder or run_folder()) / "run.log").items():
            say(name, value)
    except RecordError as error:
        print(f"admittance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
