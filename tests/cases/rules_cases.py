"""Drawn cases for rules/own_rules.drc, with their known answers (tests/test_rules.py draws them).

A case is a list of boxes (layer name, x1, y1, x2, y2 in um, its own origin) and the markers that the
script must print for it, per rule category; every category not named must print none. A case that
the script gets wrong stays here with `miss` set to the reason (the test lists it as an expected
failure).
"""

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "nSD.block": (7, 21),
    "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Every category that the script declares.
CATEGORIES = ["LU.b", "M1.e", "M1.f"] + [f"M{n}.{r}" for n in range(2, 6) for r in "ef"] + ["TM2.bR"]


def tie(x, y, w=1.0, h=10.0, cont=True):
    """A substrate tie: pSD Activ w x h at (x, y), with one 0.16 um Cont in its middle."""
    boxes = [("Activ", x, y, x + w, y + h), ("pSD", x - 0.2, y - 0.2, x + w + 0.2, y + h + 0.2)]
    if cont:
        cx, cy = x + w / 2, y + h / 2
        boxes.append(("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
    return boxes


def nplus(x1, y1, x2, y2):
    """N+ Activ (Activ under nSD)."""
    return [("Activ", x1, y1, x2, y2), ("nSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def case(boxes, expect=None, miss=None):
    return {"boxes": boxes, "expect": expect or {}, "miss": miss}


CASES = {}

# ---- LU.b: every part of N+ Activ in PWell within 20 um of a tie (P+ Activ in PWell with Cont).
# The tie is 1 x 10 um at x 0..1; a 1 x 2 um N+ box faces it at y 4..6, so the farthest part of the
# N+ box is its far edge, at 19.9 or 20.1 um from the tie's edge; the tie on the left, then the right.
for far, n in ((19.9, 0), (20.1, 1)):
    tag = "pass" if n == 0 else "break"
    CASES[f"lu_b_{tag}_tie_left"] = case(tie(0, 0) + nplus(far, 4, far + 1, 6), {"LU.b": n})
    CASES[f"lu_b_{tag}_tie_right"] = case(nplus(0, 4, 1, 6) + tie(far, 0), {"LU.b": n})
# Diagonal: a 1 x 1 tie at the origin and a 1 x 1 N+ box whose far corner is 19.8995 um (14.071,
# 14.071) or 20.1005 um (14.213, 14.213) from the tie's corner (1, 1).
for d, n in ((14.071, 0), (14.213, 1)):
    tag = "pass" if n == 0 else "break"
    CASES[f"lu_b_{tag}_diagonal"] = case(tie(0, 0, 1, 1) + nplus(d, d, d + 1, d + 1), {"LU.b": n})
# Ties on both sides of one N+ strip: the strip's middle is 19.9 um from both (ties 39.8 um apart),
# then 20.1 um (40.2 um apart).
for gap, n in ((39.8, 0), (40.2, 1)):
    tag = "pass" if n == 0 else "break"
    CASES[f"lu_b_{tag}_ties_both_sides"] = case(tie(0, 0) + nplus(1.5, 4, gap + 0.5, 6) + tie(gap + 1, 0), {"LU.b": n})
# "Any portion": a strip that starts 5 um from the tie and ends 30 um from it.
CASES["lu_b_break_long_strip"] = case(tie(0, 0) + nplus(6, 4, 31, 6), {"LU.b": 1})
# A pSD Activ with no Cont is no tie.
CASES["lu_b_break_tie_without_cont"] = case(tie(0, 0, cont=False) + nplus(6, 4, 7, 6), {"LU.b": 1})
# A pSD Activ inside NWell is no substrate tie.
CASES["lu_b_break_tie_in_nwell"] = case(tie(0, 0) + [("NWell", -1.5, -1.5, 2.5, 11.5)] + nplus(6, 4, 7, 6), {"LU.b": 1})
# N+ Activ inside NWell (an n-well tap) is not checked: no tie at all here.
CASES["lu_b_pass_nplus_in_nwell"] = case(nplus(0, 0, 1, 2) + [("NWell", -1, -1, 2, 3)])
# An NMOS (gate across the N+ Activ) whose far edge is 19.9 um from the tie: passes; 20.1 um: breaks.
for far, n in ((19.9, 0), (20.1, 1)):
    tag = "pass" if n == 0 else "break"
    CASES[f"lu_b_{tag}_nmos"] = case(tie(0, 0) + nplus(far, 4, far + 1, 6) + [("GatPoly", far + 0.43, 3.8, far + 0.56, 6.2)], {"LU.b": n})


# ---- Spacing beside a wide line: a wide line 10 (or 60) um long and a narrow one 5 (or 55) um long
# facing its middle; the narrow one on the left of the wide one, then on the right.
def side_by_side(layer, wide_w, wide_l, narrow_w, narrow_l, space, narrow_left, run=None):
    """The wide line at x 0..wide_w, y 0..wide_l; the narrow one at `space` beside it, centred on it,
    or, with `run`, overlapping it in y by `run` only (its bottom at wide_l - run)."""
    y0 = (wide_l - narrow_l) / 2 if run is None else wide_l - run
    if narrow_left:
        narrow = (layer, -space - narrow_w, y0, -space, y0 + narrow_l)
    else:
        narrow = (layer, wide_w + space, y0, wide_w + space + narrow_w, y0 + narrow_l)
    return [(layer, 0, 0, wide_w, wide_l), narrow]


def both_sides(name, layer, rule, wide_w, wide_l, narrow_w, narrow_l, space_ok, space_bad):
    for side in ("left", "right"):
        left = side == "left"
        CASES[f"{name}_pass_{side}"] = case(side_by_side(layer, wide_w, wide_l, narrow_w, narrow_l, space_ok, left))
        CASES[f"{name}_break_{side}"] = case(side_by_side(layer, wide_w, wide_l, narrow_w, narrow_l, space_bad, left), {rule: 1})


# M1.e: 0.22 um beside a line wider than 0.3 um, run over 1 um. 0.23 passes, 0.21 breaks.
both_sides("m1_e", "Metal1", "M1.e", 0.31, 10, 0.16, 5, 0.23, 0.21)
# Width exactly 0.3 um is not wider: 0.21 um beside it passes (M1.b is 0.18).
CASES["m1_e_pass_width_0p30"] = case(side_by_side("Metal1", 0.30, 10, 0.16, 5, 0.21, True))
# M1.f: 0.6 um beside a line wider than 10 um, run over 10 um. 0.62 passes, 0.58 breaks.
both_sides("m1_f", "Metal1", "M1.f", 10.02, 30, 0.2, 15, 0.62, 0.58)
CASES["m1_f_pass_width_10p00"] = case(side_by_side("Metal1", 10.0, 30, 0.2, 15, 0.58, True))
# Parallel run exactly 10 um is not more than 10: passes; 10.02 um breaks.
CASES["m1_f_pass_run_10p00"] = case(side_by_side("Metal1", 10.02, 30, 0.2, 15, 0.58, True, run=10.0))
CASES["m1_f_break_run_10p02"] = case(side_by_side("Metal1", 10.02, 30, 0.2, 15, 0.58, True, run=10.02), {"M1.f": 1})

# Mn.e on Metal2..Metal5: 0.24 um beside a line wider than 0.39 um, run over 1 um. 0.25 passes, 0.23 breaks.
# Mn.f: 0.6 um beside a line wider than 10 um, run over 10 um. 0.62 passes, 0.58 breaks.
for n in range(2, 6):
    both_sides(f"m{n}_e", f"Metal{n}", f"M{n}.e", 0.40, 10, 0.2, 5, 0.25, 0.23)
    both_sides(f"m{n}_f", f"Metal{n}", f"M{n}.f", 10.02, 30, 0.2, 15, 0.62, 0.58)
# Width exactly 0.39 um is not wider: 0.23 um beside it passes (M2.b is 0.21).
CASES["m2_e_pass_width_0p39"] = case(side_by_side("Metal2", 0.39, 10, 0.2, 5, 0.23, True))
# Parallel run exactly 1 um is not more than 1: passes; 1.02 um breaks.
CASES["m2_e_pass_run_1p00"] = case(side_by_side("Metal2", 0.40, 10, 0.2, 5, 0.23, False, run=1.0))
CASES["m2_e_break_run_1p02"] = case(side_by_side("Metal2", 0.40, 10, 0.2, 5, 0.23, False, run=1.02), {"M2.e": 1})
# A narrow branch leaving a wide line at a right angle is one shape: no marker against itself.
CASES["m2_e_pass_tee"] = case([("Metal2", 0, 0, 0.40, 10), ("Metal2", 0.40, 4.9, 5, 5.1)])
# A narrow line folded back beside its own wide part (a notch 0.23 um wide, 4 um long): the kit's text
# says "space of lines"; this script measures notches too, as the kit's M2.b does ("space or notch").
CASES["m2_e_break_notch"] = case([("Metal2", 0, 0, 0.40, 10), ("Metal2", 0.40, 0, 1.0, 0.2),
                                   ("Metal2", 0.63, 0.2, 0.83, 4.2)], {"M2.e": 1})
# Two wide lines 0.23 um apart: one gap.
CASES["m2_e_break_wide_both"] = case([("Metal2", 0, 0, 0.40, 10), ("Metal2", 0.63, 0, 1.03, 10)], {"M2.e": 1})

# TM2.bR: 5 um beside a line wider than 5 um, run over 50 um. 5.1 passes, 4.9 breaks (TM2.b is 2 um).
both_sides("tm2_br", "TopMetal2", "TM2.bR", 5.1, 60, 2.0, 55, 5.1, 4.9)
CASES["tm2_br_pass_width_5p00"] = case(side_by_side("TopMetal2", 5.0, 60, 2.0, 55, 4.9, True))
CASES["tm2_br_pass_run_50p00"] = case(side_by_side("TopMetal2", 5.1, 60, 2.0, 55, 4.9, True, run=50.0))
CASES["tm2_br_break_run_50p20"] = case(side_by_side("TopMetal2", 5.1, 60, 2.0, 55, 4.9, True, run=50.2), {"TM2.bR": 1})
# Not checked within IND: the same break with IND over both lines passes.
CASES["tm2_br_pass_under_ind"] = case(side_by_side("TopMetal2", 5.1, 60, 2.0, 55, 4.9, True) + [("IND", -10, -1, 8, 61)])
