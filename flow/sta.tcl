# Times the routed sar_ctrl at one Liberty corner; flow/run.py runs it once for setup (slow Liberty)
# and once for hold (fast Liberty), each in its own openroad session, so only that corner's Liberty
# is loaded. The committed SDC (with its 5 % derate) is read, the clocks are propagated through the
# built tree, and the parasitics are the flow's own RC extraction (OpenRCX with the platform's rules,
# results/.../6_final.spef).
# Env: STA_LIB, STA_ODB, STA_SDC, STA_SPEF, STA_CHECK (setup or hold), STA_REPORT.
# STA_REPORT gets, in this order: the block's figures (setup run only: unrouted nets, cells, cell and
# die area), check_setup's warnings between check_setup_begin and check_setup_end (none when every
# input, output and endpoint is constrained), the command units, and last the one line
# "worst slack max|min X" of report_worst_slack. STA_REPORT.paths holds the worst paths.
foreach v {STA_LIB STA_ODB STA_SDC STA_SPEF STA_CHECK STA_REPORT} {
  if { ![info exists ::env($v)] } { error "sta.tcl: $v not set" }
}
set check $::env(STA_CHECK)
if { $check == "setup" } {
  set dly max
} elseif { $check == "hold" } {
  set dly min
} else {
  error "sta.tcl: STA_CHECK must be setup or hold, not $check"
}

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_cmd_units -time ns -capacitance pF
# the tree is built: clock arrival through its buffers, as the flow times it after CTS
set_propagated_clock [all_clocks]
# asynchronous clears: recovery with setup, removal with hold
set sta_recovery_removal_checks_enabled 1

set rpt [open $::env(STA_REPORT) w]
if { $check == "setup" } {
  set block [ord::get_db_block]
  # every signal net with a driver and a sink must carry wires after detailed route
  set unrouted 0
  foreach net [$block getNets] {
    if { [$net isSpecial] || [$net getSigType] == "POWER" || [$net getSigType] == "GROUND" } {
      continue
    }
    if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } { continue }
    if { [$net getWire] == "NULL" } {
      incr unrouted
      puts $rpt "unrouted net: [$net getName]"
    }
  }
  # logic cells (masters of type CORE: gates, flip-flops, buffers, ties), not the fillers
  set cells 0
  set area 0.0
  set dbu [$block getDefUnits]
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if { [$m getType] != "CORE" } { continue }
    incr cells
    set area [expr { $area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu }]
  }
  set die [$block getDieArea]
  puts $rpt "unrouted_nets $unrouted"
  puts $rpt "cells $cells"
  puts $rpt [format "cell_area_um2 %.1f" $area]
  puts $rpt [format "die_area_um2 %.1f" [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]]
}
sta::redirect_string_begin
check_setup -verbose
set warnings [sta::redirect_string_end]
puts $rpt "check_setup_begin"
puts -nonewline $rpt $warnings
puts $rpt "check_setup_end"
sta::redirect_string_begin
report_units
report_worst_slack -$dly -digits 4
puts -nonewline $rpt [sta::redirect_string_end]
close $rpt

report_checks -path_delay $dly -group_path_count 1 -format full_clock_expanded -fields {slew cap} \
  -digits 4 > $::env(STA_REPORT).paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(STA_REPORT).paths
