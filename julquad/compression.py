# ============================================================================
# compression.py  in-band 1 dB compression and desensitisation
# ============================================================================

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from julquad.bench import say, whole_periods
from julquad.model_bench import Corner, simulate
from julquad.records import RecordError, dbm_into, phasor, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BODIES = {"julquad": ROOT / "benches" / "compression" / "tones.inc",
          "julquad_iq": ROOT / "benches" / "compression" / "iq_tones.inc"}
SOURCE_OHMS = 100.0
COMPRESSION_DB = 1.0
F_LO = 2.4e9
START = 150e-9
STEP_MAX = 4e-12

# Pins sit at about 0.9 of the source. The record gives the real level.
PIN_TO_SOURCE = 0.9


@dataclass(frozen=True)
class Test:
    wanted_if: float       # IF of the tone whose gain is read
    stepped_if: float      # IF of the tone whose level is stepped
    wanted_dbm: float      # wanted level when it is not the stepped tone
    window: float          # whole periods of every tone and product
    levels: tuple          # stepped tone's levels at the pins, dBm


# The single tone is its own wanted tone. For desensitisation a small tone
# at a 1 MHz IF sits beside an interferer 3 MHz above it. The levels bracket
# each mode's 1 dB point at tt by 5 to 7 dB either way, and a corner whose
# point lies outside them fails instead of reading short.
TESTS = {
    ("compression", "julquad"): Test(3e6, 3e6, None, 1 / 3e6, (-40, -24, -21, -18, -15, -12)),
    ("desense", "julquad"): Test(1e6, 4e6, -45, 1e-6, (-40, -24, -20, -16, -12)),
    ("compression", "julquad_iq"): Test(3e6, 3e6, None, 1 / 3e6, (-40, -22, -19, -16, -13, -10)),
    ("desense", "julquad_iq"): Test(1e6, 4e6, -45, 1e-6, (-40, -22, -18, -14, -10)),
}


@dataclass
class Step:
    stepped_dbm: float  # pin power of the stepped tone
    gains_db: dict      # wanted tone's gain per IF output, pins to IF


# ----------------------------------------------------------------------------
# One level
# ----------------------------------------------------------------------------

def source_amplitude(dbm):
    """Differential source amplitude for a pin level into 100 ohm."""
    return math.sqrt(2.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (dbm / 10.0)) / PIN_TO_SOURCE


def read_level(path, test, start=START, f_lo=F_LO):
    """Stepped tone's pin level and the wanted tone's gain to each IF output."""
    record = read_wrdata(path, columns=("rf_diff",))
    outputs = [name for name in record if name.startswith("if_")]
    if not outputs:
        raise RecordError(f"{path}: no IF column")
    time = record["time"]
    if time[-1] < start + test.window:
        raise RecordError(f"{path}: the record ends before its window")

    def amplitude(column, frequency):
        return abs(phasor(time, record[column], frequency, start,
                          whole_periods(test.window, frequency)))

    stepped = amplitude("rf_diff", f_lo + test.stepped_if)
    wanted = amplitude("rf_diff", f_lo + test.wanted_if)
    gains = {output: 20.0 * math.log10(amplitude(output, test.wanted_if) / wanted)
             for output in outputs}
    return Step(dbm_into(stepped, SOURCE_OHMS), gains)


def one_db_point(levels_dbm, gains_db, drop_db=COMPRESSION_DB):
    """Level at which the gain first falls drop_db under that of the lowest level.

    Linear between the two steps around the crossing. A sweep that never
    loses drop_db cannot place the point and fails.
    """
    if len(levels_dbm) != len(gains_db) or len(levels_dbm) < 2:
        raise RecordError("a compression sweep needs two or more steps with a gain each")
    if any(upper <= lower for lower, upper in zip(levels_dbm, levels_dbm[1:])):
        raise RecordError("the stepped levels do not rise")
    target = gains_db[0] - drop_db
    for index in range(1, len(gains_db)):
        if gains_db[index] <= target:
            lower, upper = gains_db[index - 1], gains_db[index]
            fraction = (lower - target) / (lower - upper)
            return levels_dbm[index - 1] + fraction * (levels_dbm[index] - levels_dbm[index - 1])
    raise RecordError(f"the gain lost {gains_db[0] - min(gains_db):.2f} dB at most up to "
                      f"{levels_dbm[-1]:.1f} dBm, short of {drop_db:g} dB")


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def figures(steps):
    outputs = list(steps[0].gains_db)
    levels = [step.stepped_dbm for step in steps]
    for index, step in enumerate(steps, start=1):
        say(f"stepped_dbm_{index}", step.stepped_dbm)
        for output in outputs:
            say(f"gain_db_{output}_{index}", step.gains_db[output])

    points = {output: one_db_point(levels, [step.gains_db[output] for step in steps])
              for output in outputs}
    for output, point in points.items():
        say(f"p1db_dbm_{output}", point)
    say("small_signal_gain_db", min(steps[0].gains_db.values()))
    say("p1db_dbm", min(points.values()))


def run(corner, top, name, jobs):
    test = TESTS[name, top]

    def level(index):
        dbm = test.levels[index]
        wanted = 0.0 if test.wanted_dbm is None else source_amplitude(test.wanted_dbm)
        parameters = {"flo": F_LO, "f_wanted": F_LO + test.wanted_if,
                      "f_stepped": F_LO + test.stepped_if, "a_wanted": wanted,
                      "a_stepped": source_amplitude(dbm), "start": START,
                      "window": test.window, "step_max": STEP_MAX}
        folder = simulate(f"{name}_{index + 1}", corner, parameters, body=BODIES[top],
                          top=False)
        return read_level(folder / "tones.dat", test)

    # Each level is a run of its own from the operating point, so the levels
    # can share the cores and none inherits another's settling.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        steps = list(pool.map(level, range(len(test.levels))))
    figures(steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description="in-band compression of a julquad mixer")
    parser.add_argument("test", choices=sorted({test for test, _ in TESTS}))
    parser.add_argument("--top", choices=sorted(BODIES), default="julquad")
    arguments = parser.parse_args(argv)
    try:
        jobs = int(os.environ.get("COMPRESSION_JOBS", "1"))
        if jobs < 1:
            raise RecordError("COMPRESSION_JOBS must be 1 or more")
        run(Corner.from_environment(), arguments.top, arguments.test, jobs)
    except (RecordError, ValueError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
