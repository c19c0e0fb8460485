# ============================================================================
# rules.py  latch-up and wide-metal spacing on drawn blocks
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


class RuleError(ValueError):
    """A layout on which the rules cannot be measured."""


# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------
# Layer numbers as in the kit's klayout/tech/drc/rule_decks/layers_def.drc.

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b
TIE_DISTANCE = 20.0


@dataclass(frozen=True)
class SpacingRule:
    """Space beside a line wider than width over a run longer than run."""

    name: str
    layer: str
    width: float
    run: float
    space: float


# M1.e, M1.f, Mn.e, Mn.f and the recommended TM2.bR of the kit
SPACING_RULES = (
    #           name      layer        width   run  space
    SpacingRule("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    SpacingRule("M1.f",   "Metal1",    10.00, 10.0, 0.60),
    SpacingRule("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    SpacingRule("M2.f",   "Metal2",    10.00, 10.0, 0.60),
    SpacingRule("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    SpacingRule("M3.f",   "Metal3",    10.00, 10.0, 0.60),
    SpacingRule("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    SpacingRule("M4.f",   "Metal4",    10.00, 10.0, 0.60),
    SpacingRule("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    SpacingRule("M5.f",   "Metal5",    10.00, 10.0, 0.60),
    SpacingRule("TM2.bR", "TopMetal2",  5.00, 50.0, 5.00),
)

# Spaces are searched out to this multiple of the rule value.
SEARCH = 2.0

# The tie dilation uses an inscribed polygon, which errs on the strict side
# by under 1 nm at 20 um.
DISK_VERTICES = 360

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass
class Finding:
    """One rule on one block."""

    block: str
    rule: str
    passed: bool
    text: str
    value: float = None
    where: tuple = None

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        place = "" if self.where is None else f"  at ({self.where[0]:.3f}, {self.where[1]:.3f})"
        return f"{self.block:<12} {self.rule:<7} {self.text:<36} {verdict}{place}"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_top(path):
    """Read a GDS file and return the layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None

    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path}: {len(tops)} top cells ({names})")
    return layout, tops[0]


def flat(layout, top, layer):
    """Merged flat region of one layer, empty when the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def disk(radius):
    """Polygon inscribed in a circle of this radius, in database units."""
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)])


def uncovered(nplus, ties, radius):
    """N+ farther than radius from every tie."""
    return nplus - ties.minkowski_sum(disk(radius)).merged()


def latchup(layout, top, block):
    """Largest distance from N+ outside a well to the nearest contacted substrate tie."""
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    wells = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)

    # nact_fet and ptap as the kit derives them
    nplus = (activ - psd - flat(layout, top, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged().overlapping(flat(layout, top, CONT))

    if nplus.is_empty():
        return Finding(block, "LU.b", True, "no N+ area outside a well")
    if ties.is_empty():
        center = nplus.bbox().center()
        return Finding(block, "LU.b", False, "no substrate tie", math.inf,
                       (center.x * dbu, center.y * dbu))

    # The kit flags only N+ shapes with no tie in reach, so a long strip that
    # starts near a tie passes there. Every point of N+ is held to the limit here.
    limit = round(TIE_DISTANCE / dbu)
    passed = uncovered(nplus, ties, limit).is_empty()

    # Bisection, with N+ left over at low and none at high
    if passed:
        low, high = 0, limit
    else:
        span = nplus.bbox() + ties.bbox()
        low = limit
        high = math.ceil(math.hypot(span.width(), span.height())
                         / math.cos(math.pi / DISK_VERTICES)) + 2
    left = nplus
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(nplus, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest

    center = left.bbox().center()
    return Finding(block, "LU.b", passed,
                   f"max   {high * dbu:8.3f} um  limit {TIE_DISTANCE:7.3f} um", high * dbu,
                   (center.x * dbu, center.y * dbu))


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
# The kit checks metal.sep(wide), which skips a notch between a wide line and
# a narrow arm of the same polygon. The wide part is split off here, so such
# notches are measured too.

def spacing(layout, top, block, rule):
    """Smallest space beside a wide line, against the rule value."""
    dbu = layout.dbu
    metal = flat(layout, top, METALS[rule.layer])
    candidates = metal - flat(layout, top, IND) if rule.layer == "TopMetal2" else metal

    half = round(rule.width / 2 / dbu)
    wide = candidates.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Finding(block, rule.name, True, "no wide line")
    rest = metal - wide

    window = round(SEARCH * rule.space / dbu)
    options = dict(
        metrics=db.Metrics.Euclidian,
        min_projection=round(rule.run / dbu) + 1,
        zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    pairs = db.EdgePairs()
    pairs += wide.space_check(window, **options)
    pairs += rest.separation_check(wide, window, **options)
    if pairs.is_empty():
        return Finding(block, rule.name, True, f"none below {window * dbu:.3f} um")

    closest = min(pairs.each(), key=lambda pair: pair.distance())
    space = closest.distance() * dbu
    center = closest.bbox().center()
    return Finding(block, rule.name, closest.distance() >= round(rule.space / dbu),
                   f"min   {space:8.3f} um  rule  {rule.space:7.3f} um", space,
                   (center.x * dbu, center.y * dbu))


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def measure(path):
    """Every rule on the top cell of one GDS file."""
    block = Path(path).stem
    layout, top = read_top(path)
    findings = [latchup(layout, top, block)]
    findings += [spacing(layout, top, block, rule) for rule in SPACING_RULES]
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m julquad.rules",
        description="Measure LU.b and the wide-metal spacing rules on drawn blocks.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.files:
        try:
            findings = measure(path)
        except RuleError as error:
            print(f"{Path(path).stem:<12} {'-':<7} {str(error)}  ERROR")
            status = 2
            continue
        for finding in findings:
            print(finding.line())
            if not finding.passed:
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
