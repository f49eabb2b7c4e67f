# ==============================================================================
# orfs_judge.tcl  slack and routing check of the final sequencer
# ==============================================================================

proc fail {message} {
  puts stderr "orfs_judge: $message"
  exit 1
}

foreach name {NAILNA_RESULTS NAILNA_CORNER NAILNA_LIBERTY NAILNA_SDC NAILNA_RCX_RULES NAILNA_RC_SCALE NAILNA_REPORTS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set results $::env(NAILNA_RESULTS)
set corner  $::env(NAILNA_CORNER)
set reports $::env(NAILNA_REPORTS)
set scale   $::env(NAILNA_RC_SCALE)

foreach path [list $results/6_final.odb $::env(NAILNA_LIBERTY) $::env(NAILNA_SDC) $::env(NAILNA_RCX_RULES)] {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
}

# ------------------------------------------------------------------------------
# Design, one corner
# ------------------------------------------------------------------------------

# Each corner is judged in its own session, so the generated clock's latency
# never mixes the slow and fast libraries.
read_liberty $::env(NAILNA_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(NAILNA_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Routing check
# ------------------------------------------------------------------------------

# The check runs ahead of extraction, which leaves the wires in a state that
# the checker reads as shorts and min-area faults.
if {[info exists ::env(NAILNA_DRC)] && $::env(NAILNA_DRC) eq "1"} {
  set drc_report [file join $reports judge_drc.rpt]
  file delete $drc_report
  drt::check_drc -output_file $drc_report
  if {![file exists $drc_report]} {
    fail "check_drc wrote no $drc_report"
  }
  set category [[ord::get_db_block] findMarkerCategory DRC]
  set count [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]
  puts "judge drc_violations $count"
}

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

# The platform has one set of extraction rules. It is scaled by about 11%,
# up at the slow corner and down at the fast one.
set spef [file join $reports 6_final_$corner.spef]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NAILNA_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $spef
read_spef $spef

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

set report [file join $reports judge_$corner.rpt]
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e3} {
    fail "no constrained path at $corner (worst slack $value)"
  }
}

# Clock path
# A register clocked by clk alone would mean the gate's own clock was lost.
foreach pin [all_registers -clock_pins] {
  set clocks [get_property $pin clocks]
  if {[llength $clocks] != 1 || [get_name $clocks] ne "gclk"} {
    fail "[get_full_name $pin] is not clocked by gclk alone"
  }
}

puts [format "judge %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
