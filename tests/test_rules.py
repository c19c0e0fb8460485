# ============================================================================
# test_rules.py  LU.b and wide-metal spacing measurement
# ============================================================================

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from julquad import rules
from julquad.rules import RuleError

ROOT = Path(__file__).resolve().parents[1]

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)


def write_gds(path, shapes, extra_top=False):
    """Write one top cell of (layer, box in um) pairs."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if extra_top:
        layout.create_cell("stray").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def tie(x, y):
    """Contacted p+ substrate tie, 1 um square, lower left at x, y."""
    return [(ACTIV, (x, y, x + 1, y + 1)),
            (PSD,   (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT,  (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def findings(path):
    return {finding.rule: finding for finding in rules.measure(path)}


def failed(path):
    return {finding.rule for finding in rules.measure(path) if not finding.passed}


# ----------------------------------------------------------------------------
# Clean block
# ----------------------------------------------------------------------------

def clean_block():
    shapes = tie(0, 0) + nplus(3, 0, 6, 1) + [(GATPOLY, (4.4, -0.2, 4.6, 1.2))]
    shapes += [(NWELL, (10, -2, 20, 4)), (PSD, (11.8, -0.2, 15.2, 1.2))]
    shapes += nplus(12, 0, 15, 1)
    for layer, space in [(METAL1, 0.23), (METAL2, 0.25), (METAL3, 0.25),
                         (METAL4, 0.25), (METAL5, 0.25)]:
        shapes += [(layer, (0, 10, 0.5, 15)), (layer, (0.5 + space, 10, 0.7 + space, 15))]
        shapes += [(layer, (5, 10, 17, 30)), (layer, (17.61, 10, 17.81, 30))]
    shapes += [(TOPMETAL2, (0, 40, 6, 100)), (TOPMETAL2, (11.01, 40, 13.01, 100))]
    return shapes


def test_clean_block_passes(tmp_path):
    path = write_gds(tmp_path / "clean.gds", clean_block())
    found = rules.measure(path)
    assert [finding.rule for finding in found] == ["LU.b"] + [rule.name for rule in rules.SPACING_RULES]
    assert all(finding.passed for finding in found)
    assert all(finding.block == "clean" for finding in found)
    assert rules.main([str(path)]) == 0


def test_clean_block_figures(tmp_path):
    found = findings(write_gds(tmp_path / "clean.gds", clean_block()))
    assert found["LU.b"].value == pytest.approx(5.0, abs=0.003)
    assert found["M1.e"].value == pytest.approx(0.23, abs=1e-9)
    assert found["M3.e"].value == pytest.approx(0.25, abs=1e-9)
    assert found["M2.f"].value == pytest.approx(0.61, abs=1e-9)
    assert found["TM2.bR"].value == pytest.approx(5.01, abs=1e-9)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("far_end, passes", [(20.0, True), (22.0, False)])
def test_tie_distance(tmp_path, far_end, passes):
    path = write_gds(tmp_path / "latchup.gds", tie(0, 0) + nplus(5, 0, far_end, 1))
    found = findings(path)["LU.b"]
    assert found.passed is passes
    assert found.value == pytest.approx(far_end - 1.0, abs=0.003)
    assert rules.main([str(path)]) == (0 if passes else 1)


def test_tie_distance_is_euclidean(tmp_path):
    # 15.5 um along each axis, 21.9 um on the diagonal
    path = write_gds(tmp_path / "diagonal.gds", tie(0, 0) + nplus(16, 16, 16.5, 16.5))
    found = findings(path)["LU.b"]
    assert not found.passed
    assert found.value == pytest.approx(15.5 * 2 ** 0.5, abs=0.003)


def test_nearest_of_several_ties(tmp_path):
    shapes = tie(0, 0) + tie(39, 0) + nplus(5, 0, 35, 1)
    found = findings(write_gds(tmp_path / "two_ties.gds", shapes))["LU.b"]
    assert found.passed
    assert found.value == pytest.approx(19.0, abs=0.003)


def test_guard_ring_tie(tmp_path):
    shapes = []
    for x1, y1, x2, y2 in [(0, 0, 40, 1), (0, 39, 40, 40), (0, 0, 1, 40), (39, 0, 40, 40)]:
        shapes += [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]
    shapes += [(CONT, (0.42, 20, 0.58, 20.16))] + nplus(15, 19.5, 25, 20.5)
    found = findings(write_gds(tmp_path / "ring.gds", shapes))["LU.b"]
    assert found.passed
    assert found.value == pytest.approx(19.0, abs=0.003)


def test_nplus_inside_wells_is_not_checked(tmp_path):
    shapes = tie(0, 0) + nplus(3, 0, 4, 1)
    shapes += [(NWELL, (48, -2, 56, 4))] + nplus(50, 0, 54, 1)
    shapes += [(PWELL_BLOCK, (78, -2, 86, 4))] + nplus(80, 0, 84, 1)
    found = findings(write_gds(tmp_path / "wells.gds", shapes))["LU.b"]
    assert found.passed
    assert found.value == pytest.approx(3.0, abs=0.003)


def test_pplus_is_not_nplus(tmp_path):
    shapes = tie(0, 0) + [(PSD, (49.8, -0.2, 54.2, 1.2))] + nplus(50, 0, 54, 1)
    assert findings(write_gds(tmp_path / "pplus.gds", shapes))["LU.b"].passed


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = tie(0, 0) + nplus(5, 0, 30, 1)
    shapes += [(ACTIV, (31, 0, 32, 1)), (PSD, (30.8, -0.2, 32.2, 1.2))]
    found = findings(write_gds(tmp_path / "uncontacted.gds", shapes))["LU.b"]
    assert not found.passed
    assert found.value == pytest.approx(29.0, abs=0.003)


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (-2, -2, 3, 3))] + nplus(5, 0, 6, 1)
    found = findings(write_gds(tmp_path / "well_tie.gds", shapes))["LU.b"]
    assert not found.passed
    assert found.text == "no substrate tie"


def test_no_tie_at_all_fails(tmp_path):
    path = write_gds(tmp_path / "untied.gds", nplus(0, 0, 2, 1))
    found = findings(path)["LU.b"]
    assert not found.passed
    assert found.text == "no substrate tie"
    assert rules.main([str(path)]) == 1


def test_no_nplus_is_said(tmp_path, capsys):
    path = write_gds(tmp_path / "metal.gds", [(METAL1, (0, 0, 0.2, 5))])
    found = findings(path)["LU.b"]
    assert found.passed
    assert found.text == "no N+ area outside a well"
    assert rules.main([str(path)]) == 0
    assert "no N+ area outside a well" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
# Each class: wide line width and length, neighbour width, rule space.

CLASSES = [
    ("M1.e",   METAL1,     0.5,  5.0,  0.2, 0.22),
    ("M2.e",   METAL2,     0.5,  5.0,  0.2, 0.24),
    ("M3.e",   METAL3,     0.5,  5.0,  0.2, 0.24),
    ("M4.e",   METAL4,     0.5,  5.0,  0.2, 0.24),
    ("M5.e",   METAL5,     0.5,  5.0,  0.2, 0.24),
    ("M1.f",   METAL1,    12.0, 20.0,  0.2, 0.60),
    ("M2.f",   METAL2,    12.0, 20.0,  0.2, 0.60),
    ("M5.f",   METAL5,    12.0, 20.0,  0.2, 0.60),
    ("TM2.bR", TOPMETAL2,  6.0, 60.0,  2.0, 5.00),
]

MARGIN = 0.01


def line_pair(layer, width, length, neighbour, space, run=None):
    run = length if run is None else run
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 0, width + space + neighbour, run))]


@pytest.mark.parametrize("name, layer, width, length, neighbour, space", CLASSES)
def test_space_just_above_rule_passes(tmp_path, name, layer, width, length, neighbour, space):
    path = write_gds(tmp_path / "above.gds", line_pair(layer, width, length, neighbour, space + MARGIN))
    found = findings(path)
    assert not failed(path)
    assert found[name].value == pytest.approx(space + MARGIN, abs=1e-9)


@pytest.mark.parametrize("name, layer, width, length, neighbour, space", CLASSES)
def test_space_just_below_rule_fails(tmp_path, name, layer, width, length, neighbour, space):
    path = write_gds(tmp_path / "below.gds", line_pair(layer, width, length, neighbour, space - MARGIN))
    found = findings(path)
    assert failed(path) == {name}
    assert found[name].value == pytest.approx(space - MARGIN, abs=1e-9)
    assert found[name].where[0] == pytest.approx(width + (space - MARGIN) / 2, abs=1e-3)
    assert rules.main([str(path)]) == 1


# Widths exactly at each threshold are not wide, so only the base space applies.
THRESHOLDS = [
    ("M1.e",   METAL1,     0.30,  5.0, 0.22),
    ("M2.e",   METAL2,     0.39,  5.0, 0.24),
    ("M4.e",   METAL4,     0.39,  5.0, 0.24),
    ("M1.f",   METAL1,    10.00, 20.0, 0.60),
    ("M3.f",   METAL3,    10.00, 20.0, 0.60),
    ("TM2.bR", TOPMETAL2,  5.00, 60.0, 5.00),
]


@pytest.mark.parametrize("name, layer, width, length, space", THRESHOLDS)
def test_line_at_width_threshold_has_no_rule(tmp_path, name, layer, width, length, space):
    path = write_gds(tmp_path / "narrow.gds", line_pair(layer, width, length, width, space - MARGIN))
    assert not failed(path)


@pytest.mark.parametrize("name, layer, width, length, space", THRESHOLDS)
def test_line_just_over_width_threshold_fails(tmp_path, name, layer, width, length, space):
    path = write_gds(tmp_path / "wide.gds", line_pair(layer, width + MARGIN, length, width, space - MARGIN))
    assert name in failed(path)


@pytest.mark.parametrize("name, layer, width, space, run, passes", [
    ("M1.e",   METAL1,     0.5,  0.21,  1.0, True),
    ("M1.e",   METAL1,     0.5,  0.21,  1.2, False),
    ("M2.e",   METAL2,     0.5,  0.23,  1.0, True),
    ("M2.e",   METAL2,     0.5,  0.23,  1.2, False),
    ("M1.f",   METAL1,    12.0,  0.59, 10.0, True),
    ("M1.f",   METAL1,    12.0,  0.59, 10.5, False),
    ("TM2.bR", TOPMETAL2,  6.0,  4.99, 50.0, True),
    ("TM2.bR", TOPMETAL2,  6.0,  4.99, 52.0, False),
])
def test_parallel_run(tmp_path, name, layer, width, space, run, passes):
    neighbour = 2.0 if layer == TOPMETAL2 else 0.2
    path = write_gds(tmp_path / "run.gds", line_pair(layer, width, 60.0, neighbour, space, run))
    assert (name not in failed(path)) is passes


def test_narrow_lines_at_small_space_pass(tmp_path):
    shapes = [(METAL1, (0, 0, 0.2, 5)), (METAL1, (0.39, 0, 0.59, 5))]
    shapes += [(METAL2, (0, 0, 0.2, 5)), (METAL2, (0.41, 0, 0.61, 5))]
    found = findings(write_gds(tmp_path / "narrow.gds", shapes))
    assert all(finding.passed for finding in found.values())
    assert found["M1.e"].text == "no wide line"
    assert found["M2.e"].text == "no wide line"


def test_notch_beside_wide_arm_fails(tmp_path):
    shapes = [(METAL2, (0, 0, 3, 1)), (METAL2, (0, 1, 1, 5)), (METAL2, (1.23, 1, 1.43, 5))]
    found = findings(write_gds(tmp_path / "notch.gds", shapes))
    assert not found["M2.e"].passed
    assert found["M2.e"].value == pytest.approx(0.23, abs=1e-9)


def test_stub_on_wide_line_passes(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 1)), (METAL1, (2, 1, 2.2, 3)), (METAL1, (5, 0, 10, 0.2))]
    assert not failed(write_gds(tmp_path / "stub.gds", shapes))


def test_inductor_topmetal2_is_exempt(tmp_path):
    shapes = line_pair(TOPMETAL2, 6.0, 60.0, 2.0, 4.0) + [(IND, (-1, -1, 7, 61))]
    found = findings(write_gds(tmp_path / "inductor.gds", shapes))
    assert found["TM2.bR"].passed
    assert found["TM2.bR"].text == "no wide line"


# ----------------------------------------------------------------------------
# Files that cannot be checked
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(RuleError, match="no such file"):
        rules.measure(path)
    assert rules.main([str(path)]) == 2
    assert "ERROR" in capsys.readouterr().out


def test_random_bytes(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(RuleError):
        rules.measure(path)
    assert rules.main([str(path)]) == 2


def test_gds_header_then_random_bytes(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(11).randbytes(4096))
    with pytest.raises(RuleError, match="unreadable GDS"):
        rules.measure(path)


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "cut.gds", clean_block())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(RuleError, match="unreadable GDS"):
        rules.measure(path)


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(RuleError, match="no top cell"):
        rules.measure(path)


def test_two_top_cells(tmp_path):
    path = write_gds(tmp_path / "two.gds", clean_block(), extra_top=True)
    with pytest.raises(RuleError, match="2 top cells"):
        rules.measure(path)


def test_one_bad_file_fails_the_run(tmp_path):
    good = write_gds(tmp_path / "clean.gds", clean_block())
    assert rules.main([str(good), str(tmp_path / "absent.gds")]) == 2


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run_module(*paths):
    return subprocess.run([sys.executable, "-m", "julquad.rules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, check=False)


def test_command_line(tmp_path):
    good = write_gds(tmp_path / "clean.gds", clean_block())
    bad = write_gds(tmp_path / "below.gds", line_pair(METAL1, 0.5, 5.0, 0.2, 0.21))

    result = run_module(good)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 1 + len(rules.SPACING_RULES)
    assert all(line.split()[0] == "clean" and "pass" in line for line in lines)

    result = run_module(good, bad)
    assert result.returncode == 1
    broken = [line for line in result.stdout.splitlines() if "FAIL" in line]
    assert len(broken) == 1
    assert broken[0].split()[:2] == ["below", "M1.e"]
    assert "0.210" in broken[0]

    assert run_module(tmp_path / "absent.gds").returncode != 0
    assert run_module().returncode != 0
