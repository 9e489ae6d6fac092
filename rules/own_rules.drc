# The project's own KLayout checks of two kinds of kit rule: latch-up tie reach (LU.b) and spacing
# beside wide metal (M1.e/f, M2..M5.e/f, TM2.bR). Rule names, values and texts are the kit's:
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/docs/main_rules.md; layer numbers are those of
# rule_decks/layers_def.drc there. Run as the sign-off tool does:
#   klayout -b -r rules/own_rules.drc -rd input=X.gds -rd top_cell=TOP -rd report=X.lyrdb
# Each broken rule is a category of the report, named as in main_rules.md.

source($input, $top_cell)
report("sar_adc own rules: LU.b and wide-metal spacing", $report)
threads(1)   # one thread
flat         # the checked cores are small; distances are taken on the flattened layout

activ      = input(1, 0)     # Activ
cont       = input(6, 0)     # Cont
nsd_block  = input(7, 21)    # nSD:block (no N+ implant)
psd        = input(14, 0)    # pSD
nwell      = input(31, 0)    # NWell
pwblock    = input(46, 21)   # PWell:block
ind        = input(27, 0)    # IND (inductor area)
metals     = { 1 => input(8, 0), 2 => input(10, 0), 3 => input(30, 0), 4 => input(50, 0), 5 => input(67, 0) }
topmetal2  = input(134, 0)   # TopMetal2

# ---- LU.b (7.2): "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie", 20 um.
# As ihp-sg13g2.drc derives them: PWell is wherever NWell and PWell:block are not; N+ Activ is Activ
# without pSD (nor nSD:block); a tie is pSD Activ in PWell. Here a tie must also hold a Cont.
# "Any portion": the part of N+ Activ farther than 20 um from every tie is the marker. The reach of
# a tie is its Minkowski sum with a 256-gon of corner radius 20 um (edges within 3 nm inside the circle),
# so no point beyond 20 um passes. (The kit's deck marks an N+ shape only when no part of it is in
# reach, and needs no Cont: the cases lu_b_break_long_strip and lu_b_break_tie_without_cont in
# tests/cases/rules_cases.py pass there, run with its ihp-sg13g2.drc on KLayout 0.30.8.)
lu_b  = 20.0
pwell = activ.not(nwell).not(pwblock)
nplus = pwell.not(psd).not(nsd_block)
ties  = pwell.and(psd).overlapping(cont)
r     = (lu_b / dbu).round
disk  = RBA::Polygon.new((0...256).map { |i| a = 2 * Math::PI * i / 256; RBA::Point.new((r * Math.cos(a)).to_i, (r * Math.sin(a)).to_i) })
reach = DRC::DRCLayer.new(self, ties.data.minkowski_sum(disk))
nplus.not(reach).output("LU.b", "7.2 LU.b: every portion of N+Activ in PWell within #{lu_b} um of a pSD-PWell tie (pSD Activ with Cont)")

# ---- Spacing beside a wide line. "Wider than w" is the part of a line left by an opening of w/2
# (shrink, then grow); a line of exactly w is not wide. Two checks, edge to facing edge, where the
# edges run side by side for more than the parallel run (projection_limits: the length of one edge
# projected on the other; 1 nm over the rule's value): the rest of the metal against the wide part,
# and the wide part against itself (wide line to wide line, and notches). Both orders are the same
# pair. (All metal against the wide part in one two-layer check, as the kit's deck measures it, finds
# nothing between two wide lines: tests/cases/rules_cases.py m2_e_break_wide_both, run with the kit's
# ihp-sg13g2.drc on KLayout 0.30.8.) Metal under `skip` is never the wide part.
def wide_space(metal, width, space, run, skip = nil)
  wide   = (skip ? metal.not(skip) : metal).sized(-width / 2.0).sized(width / 2.0)
  limits = projection_limits(run + 0.001, nil)
  metal.not(wide).separation(wide, space, projection, limits) + wide.space(space, projection, limits)
end

# 5.16 M1.e: min. space 0.22 um if at least one line is wider than 0.3 um and the parallel run is more than 1.0 um.
# 5.16 M1.f: min. space 0.6 um if at least one line is wider than 10.0 um and the parallel run is more than 10.0 um.
wide_space(metals[1], 0.3, 0.22, 1.0).output("M1.e", "5.16 M1.e: Metal1 space >= 0.22 um beside a line wider than 0.3 um, parallel run > 1.0 um")
wide_space(metals[1], 10.0, 0.6, 10.0).output("M1.f", "5.16 M1.f: Metal1 space >= 0.6 um beside a line wider than 10.0 um, parallel run > 10.0 um")

# 5.17 Mn.e (M2.e..M5.e): min. space 0.24 um if at least one line is wider than 0.39 um and the parallel run is more than 1.0 um.
# 5.17 Mn.f (M2.f..M5.f): min. space 0.6 um if at least one line is wider than 10.0 um and the parallel run is more than 10.0 um.
(2..5).each do |n|
  wide_space(metals[n], 0.39, 0.24, 1.0).output("M#{n}.e", "5.17 M#{n}.e: Metal#{n} space >= 0.24 um beside a line wider than 0.39 um, parallel run > 1.0 um")
  wide_space(metals[n], 10.0, 0.6, 10.0).output("M#{n}.f", "5.17 M#{n}.f: Metal#{n} space >= 0.6 um beside a line wider than 10.0 um, parallel run > 10.0 um")
end

# 5.25 TM2.bR: min. space 5.0 um if at least one line is wider than 5.0 um and the parallel run is more
# than 50.0 um; not checked within IND regions.
wide_space(topmetal2, 5.0, 5.0, 50.0, ind)
  .output("TM2.bR", "5.25 TM2.bR: TopMetal2 space >= 5.0 um beside a line wider than 5.0 um, parallel run > 50.0 um, outside IND")
