# ============================================================================
# iq_loop.py  loop margins of both TIAs with the running admittance
# ============================================================================

import sys

from julquad.bench import say
from julquad.iq_conversion import BODIES, F_LO, running_admittance
from julquad.model_bench import Corner, simulate
from julquad.records import RecordError, read_figures

RANGES = [f"{name}_{path}_v" for name in ("tail_headroom", "input_cm", "output_cm")
          for path in ("i", "q")]
LOOPS = [f"{prefix}{name}_{path}_{unit}" for path in ("i", "q") for prefix in ("", "cm_")
         for name, unit in (("loop_gain", "db"), ("phase_margin", "deg"),
                            ("unity_gain", "mhz"))]
WORST = ["phase_margin_deg", "cm_phase_margin_deg"]


def run(corner):
    entries, network = running_admittance(corner)
    folder = simulate("loop", corner, {"flo": F_LO, **network}, body=BODIES / "loop.inc",
                      top=False)
    figures = read_figures(folder / "run.log", RANGES + LOOPS + WORST)
    for name, value in entries.items():
        say(name, value)
    for name in RANGES + LOOPS + WORST:
        say(name, figures[name])


def main(argv=None):
    try:
        run(Corner.from_environment())
        return 0
    except RecordError as error:
        print(f"iq_loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
