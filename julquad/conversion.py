# ============================================================================
# conversion.py  three-phase conversion and supply rejection of julquad
# ============================================================================

import argparse
import sys
from pathlib import Path

from julquad import bench
from julquad.model_bench import F_LO, Corner, simulate
from julquad.records import RecordError, read_figures

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "conversion"

# IF ratio frequency of each bench, and the figures it prints
RATIO_HZ = {"gain": 3e6, "supply": 1e6}
FIGURES = {"gain": bench.conversion, "supply": bench.supply}


def quad_resistance(corner):
    """Running quad's resistance from the replica beside the held mixer."""
    folder = simulate("replica", corner, {"flo": F_LO}, body=BODIES / "replica.inc", top=False)
    return read_figures(folder / "run.log", ["quad_resistance_ohm"])["quad_resistance_ohm"]


def run(corner, name):
    resistance = quad_resistance(corner)
    if resistance <= 0:
        raise RecordError(f"the replica gives a quad resistance of {resistance:g} ohm")
    folder = simulate(name, corner, {"fratio": RATIO_HZ[name], "rsc_ohm": resistance},
                      body=BODIES / f"{name}.inc", top=False)
    bench.say("quad_resistance_ohm", resistance)
    FIGURES[name](folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="julquad three-phase conversion benches")
    parser.add_argument("bench", choices=sorted(RATIO_HZ))
    arguments = parser.parse_args(argv)
    try:
        run(Corner.from_environment(), arguments.bench)
    except RecordError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
