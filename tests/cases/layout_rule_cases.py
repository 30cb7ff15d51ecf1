"""Generates the small GDS cases of tests/test_layout_rules.py, each with its known answer.

The tests write them into a temporary folder; `python3 tests/cases/layout_rule_cases.py FOLDER`
writes them anywhere for a look in KLayout.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
from layout_rules import kit_layers  # noqa: E402

# name: (shapes as (layer, x0, y0, x1, y1) in um, expected figures; a missing lu_b_worst_um means none)
CASES = {}


def tie(x=0.0, contact=True):
    shapes = [("Activ", x, 0, x + 1, 1), ("pSD", x - 0.1, -0.1, x + 1.1, 1.1)]
    if contact:
        shapes.append(("Cont", x + 0.42, 0.42, x + 0.58, 0.58))
    return shapes


def nplus(x0, x1, y0=0.0, y1=1.0):
    return [("Activ", x0, y0, x1, y1)]


def lines(layer, width, length, space, other_width, other_length, x=0.0, y=0.0):
    """A line of width, and a parallel line beside it at space, centred on its length."""
    start = y + (length - other_length) / 2
    return [(layer, x, y, x + width, y + length),
            (layer, x + width + space, start, x + width + space + other_width, start + other_length)]


def case(name, shapes, **expected):
    figures = {"lu_b_violations": 0, "lu_b_worst_um": 0.0, "wide_metal_violations": 0,
               "wide_metal_worst_shortfall_um": 0.0}
    figures.update(expected)
    CASES[name] = (shapes, figures)


# latch-up: the farthest point of N+ from the right edge of the tie, at x = 1
case("clean", tie() + nplus(5, 6) + lines("Metal1", 0.5, 5, 0.23, 0.16, 4, y=10), lu_b_worst_um=5.0)
case("lu_far", tie() + nplus(21.0, 21.5), lu_b_violations=1, lu_b_worst_um=20.5)
case("lu_just_inside", tie() + nplus(20.0, 20.9), lu_b_worst_um=19.9)
case("lu_just_outside", tie() + nplus(20.0, 21.1), lu_b_violations=1, lu_b_worst_um=20.1)
case("lu_diagonal", tie() + nplus(15, 16, 15, 16), lu_b_violations=1, lu_b_worst_um=21.213)
case("lu_in_nwell", tie() + nplus(5, 6) + nplus(30, 31) + [("NWell", 29, -1, 32, 2)], lu_b_worst_um=5.0)
case("lu_tie_without_contact", tie(contact=False) + nplus(5, 6), lu_b_violations=1, lu_b_worst_um=None)
case("lu_near_then_far", tie() + nplus(5, 6) + nplus(26, 27), lu_b_violations=1, lu_b_worst_um=26.0)
case("lu_far_then_near", tie() + nplus(26, 27) + nplus(5, 6), lu_b_violations=1, lu_b_worst_um=26.0)

# wide metal: 0.22 um beside Metal1 over 0.3 um, parallel run over 1 um
case("m1_close", lines("Metal1", 0.5, 5, 0.20, 0.16, 4), wide_metal_violations=1,
     wide_metal_worst_shortfall_um=0.02, wide_metal1_violations=1)
case("m1_width_at_bound", lines("Metal1", 0.30, 5, 0.20, 0.16, 4))
case("m1_width_over_bound", lines("Metal1", 0.31, 5, 0.20, 0.16, 4), wide_metal_violations=1,
     wide_metal_worst_shortfall_um=0.02, wide_metal1_violations=1)
case("m1_run_short", lines("Metal1", 0.5, 5, 0.20, 0.16, 0.9))
case("m1_run_long", lines("Metal1", 0.5, 5, 0.20, 0.16, 1.1), wide_metal_violations=1,
     wide_metal_worst_shortfall_um=0.02, wide_metal1_violations=1)
case("m1_both_wide", lines("Metal1", 0.5, 5, 0.20, 0.5, 4), wide_metal_violations=1,
     wide_metal_worst_shortfall_um=0.02, wide_metal1_violations=1)

# 0.24 um beside Metal2 to Metal5 over 0.39 um
for level in ["Metal2", "Metal3", "Metal4", "Metal5"]:
    key = level.lower()
    case(f"{key}_close", lines(level, 0.40, 5, 0.22, 0.2, 4), wide_metal_violations=1,
         wide_metal_worst_shortfall_um=0.02, **{f"wide_{key}_violations": 1})
case("metal2_width_under_bound", lines("Metal2", 0.38, 5, 0.22, 0.2, 4))
case("metal2_spaced", lines("Metal2", 0.40, 5, 0.25, 0.2, 4))
case("metal2_run_short", lines("Metal2", 0.40, 5, 0.22, 0.2, 0.9))
case("metal2_run_long", lines("Metal2", 0.40, 5, 0.22, 0.2, 1.1), wide_metal_violations=1,
     wide_metal_worst_shortfall_um=0.02, wide_metal2_violations=1)

# 0.6 um where width and run both pass 10 um
case("metal1_huge", lines("Metal1", 10.5, 12, 0.5, 0.2, 11), wide_metal_violations=1,
     wide_metal_worst_shortfall_um=0.1, wide_metal1_violations=1)
case("metal2_huge", lines("Metal2", 10.5, 12, 0.5, 0.2, 11), wide_metal_violations=1,
     wide_metal_worst_shortfall_um=0.1, wide_metal2_violations=1)
case("metal2_huge_narrower", lines("Metal2", 9.9, 12, 0.5, 0.2, 11))
case("metal2_huge_run_short", lines("Metal2", 10.5, 12, 0.5, 0.2, 9.9))
case("metal2_huge_spaced", lines("Metal2", 10.5, 12, 0.65, 0.2, 11))

# 5 um beside TopMetal2 over 5 um, run over 50 um
case("topmetal2_close", lines("TopMetal2", 6, 60, 4, 2, 55), wide_metal_violations=1,
     wide_metal_worst_shortfall_um=1.0, wide_topmetal2_violations=1)
case("topmetal2_run_short", lines("TopMetal2", 6, 60, 4, 2, 45))
case("topmetal2_narrower", lines("TopMetal2", 4.9, 60, 4, 2, 55))
case("topmetal2_spaced", lines("TopMetal2", 6, 60, 5.1, 2, 55))

# the worst shortfall in both orders of drawing
small = lines("Metal1", 0.5, 5, 0.20, 0.16, 4)
large = lines("Metal2", 0.5, 5, 0.20, 0.2, 4, x=20)
case("shortfall_small_first", small + large, wide_metal_violations=2, wide_metal_worst_shortfall_um=0.04,
     wide_metal1_violations=1, wide_metal2_violations=1)
case("shortfall_large_first", large + small, wide_metal_violations=2, wide_metal_worst_shortfall_um=0.04,
     wide_metal1_violations=1, wide_metal2_violations=1)


def write(name, folder):
    numbers = kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in CASES[name][0]:
        cell.shapes(layout.layer(*numbers[layer])).insert(db.DBox(x0, y0, x1, y1))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


if __name__ == "__main__":
    target = sys.argv[1]
    os.makedirs(target, exist_ok=True)
    for name in CASES:
        print(write(name, target))
