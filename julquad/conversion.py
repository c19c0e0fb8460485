# ============================================================================
# conversion.py  three-phase conversion gain of julquad
# ============================================================================

import argparse
import sys
from pathlib import Path

from julquad import bench
from julquad.model_bench import F_LO, Corner, simulate
from julquad.records import RecordError, read_figures

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "conversion"

GAIN_IF = 3e6


def quad_resistance(corner):
    """Running quad's resistance from the replica beside the held mixer."""
    folder = simulate("replica", corner, {"flo": F_LO}, body=BODIES / "replica.inc", top=False)
    return read_figures(folder / "run.log", ["quad_resistance_ohm"])["quad_resistance_ohm"]


def run(corner):
    resistance = quad_resistance(corner)
    if resistance <= 0:
        raise RecordError(f"the replica gives a quad resistance of {resistance:g} ohm")
    folder = simulate("gain", corner, {"fratio": GAIN_IF, "rsc_ohm": resistance},
                      body=BODIES / "gain.inc", top=False)
    bench.say("quad_resistance_ohm", resistance)
    bench.conversion(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="julquad three-phase conversion gain")
    parser.parse_args(argv)
    try:
        run(Corner.from_environment())
    except RecordError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
