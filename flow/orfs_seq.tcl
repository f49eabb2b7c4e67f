#!/usr/bin/env tclsh
# ==============================================================================
# orfs_seq.tcl  sequencer through the stock ORFS flow, judged
# ==============================================================================

proc fail {message} {
  puts stderr "orfs_seq: $message"
  exit 1
}

set root   [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow orfs_seq.mk]
set judge  [file join $root flow orfs_judge.tcl]

switch [llength $argv] {
  0 {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
      set build [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    } else {
      set build [file join $root build flow]
    }
  }
  1 {
    set build [file normalize [lindex $argv 0]]
  }
  default {
    fail "usage: tclsh flow/orfs_seq.tcl ?build_folder?"
  }
}

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
foreach tool {make openroad yosys} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on PATH"
  }
}

# Yosys's abc can hang with a long TMPDIR.
set ::env(TMPDIR) /tmp

# Cores
# Four at most by default, and NUM_CORES from the environment wins.
if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} {
  set cores $::env(NUM_CORES)
} else {
  set cores [expr {min([exec nproc], 4)}]
}
if {![string is integer -strict $cores] || $cores < 1} {
  fail "NUM_CORES must be a positive integer, not '$cores'"
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=$config WORK_HOME=$build NUM_CORES=$cores]

# Every run starts clean, so nothing of an older run is judged.
file mkdir $build
foreach folder {results logs reports objects judge} {
  file delete -force [file join $build $folder]
}
file mkdir [file join $build judge]
cd $build

proc flow_variable {name} {
  if {[catch {exec {*}$::make print-$name 2>@1} output]} {
    fail "cannot read $name from the flow: $output"
  }
  if {![regexp -line "^$name: (.*)\$" $output -> value] || [string trim $value] eq ""} {
    fail "the flow gives no $name"
  }
  return [string trim $value]
}

set results [flow_variable RESULTS_DIR]
set logs    [flow_variable LOG_DIR]
set slow    [flow_variable SLOW_LIB_FILES]
set fast    [flow_variable FAST_LIB_FILES]
set rules   [flow_variable RCX_RULES]
set sdc     [flow_variable NAILNA_SDC]

set flow_log [file join $build flow.log]
set start [clock seconds]
puts "orfs_seq: stock flow on $cores cores in $build"
if {[catch {exec {*}$make >& $flow_log}]} {
  if {[file readable $flow_log]} {
    set handle [open $flow_log r]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    puts stderr [join [lrange $lines end-30 end] \n]
  }
  fail "the flow failed, see $flow_log"
}
puts "orfs_seq: flow done in [expr {[clock seconds] - $start}] s"

# ------------------------------------------------------------------------------
# Router's own count
# ------------------------------------------------------------------------------

set route_log [file join $logs 5_2_route.log]
if {![file readable $route_log]} {
  fail "no router log $route_log"
}
set handle [open $route_log r]
set matches [regexp -all -inline -line {Number of violations = (\d+)} [read $handle]]
close $handle
if {[llength $matches] == 0} {
  fail "no violation count in $route_log"
}
set router_count [lindex $matches end]

# ------------------------------------------------------------------------------
# Slack at each corner, routing check on the final database
# ------------------------------------------------------------------------------

# Extraction rules scaled up at the slow corner and down at the fast one
set corners [list \
  slow $slow 1.11 1 \
  fast $fast 0.89 0]

set setup_worst {}
set hold_worst  {}
set drc_count   {}
foreach {corner liberty scale check_drc} $corners {
  if {[llength $liberty] != 1} {
    fail "expected one Liberty file at $corner, got: $liberty"
  }
  set ::env(NAILNA_RESULTS)   $results
  set ::env(NAILNA_CORNER)    $corner
  set ::env(NAILNA_LIBERTY)   $liberty
  set ::env(NAILNA_SDC)       $sdc
  set ::env(NAILNA_RCX_RULES) $rules
  set ::env(NAILNA_RC_SCALE)  $scale
  set ::env(NAILNA_REPORTS)   [file join $build judge]
  set ::env(NAILNA_DRC)       $check_drc

  set log [file join $build judge $corner.log]
  if {[catch {exec openroad -no_init -exit $judge >& $log}]} {
    fail "timing at $corner failed, see $log"
  }
  set handle [open $log r]
  set text [read $handle]
  close $handle

  set number {(-?[0-9]+(?:\.[0-9]+)?)}
  if {![regexp -line "^judge $corner setup_ns $number hold_ns $number\$" $text -> setup hold]} {
    fail "no slack line at $corner in $log"
  }
  puts [format "orfs_seq: %-4s setup slack %8.3f ns, hold slack %6.3f ns" $corner $setup $hold]
  if {$setup_worst eq "" || $setup < $setup_worst} {
    set setup_worst $setup
  }
  if {$hold_worst eq "" || $hold < $hold_worst} {
    set hold_worst $hold
  }

  if {$check_drc} {
    if {![regexp -line {^judge drc_violations (\d+)$} $text -> drc_count]} {
      fail "no routing check count in $log"
    }
  }
}
if {$drc_count eq ""} {
  fail "the routing check did not run"
}
puts "orfs_seq: violations, $router_count from the router, $drc_count from check_drc on 6_final.odb"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# signoff reads these under the bench's name, as flow.setup_slack_ns and so on.

puts [format "setup_slack_ns = %.4f" $setup_worst]
puts [format "hold_slack_ns = %.4f" $hold_worst]
puts "route_violations = [expr {max($router_count, $drc_count)}]"
