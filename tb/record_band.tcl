#!/usr/bin/env tclsh
# ==============================================================================
# record_band.tcl  model band sweep at every recorded operating point
# ==============================================================================

proc fail {message} {
  puts stderr "record_band: $message"
  exit 1
}

if {[llength $argv] != 2} {
  fail "usage: tclsh tb/record_band.tcl PROGRAM RUN_FOLDER"
}
lassign $argv program folder
if {![file readable $program]} {
  fail "cannot read $program"
}

set params [lsort [glob -nocomplain -directory $folder -- spec/model/*/nailna_params.txt]]
if {[llength $params] == 0} {
  fail "no nailna_params.txt under $folder/spec/model"
}

# ------------------------------------------------------------------------------
# One band sweep per point
# ------------------------------------------------------------------------------

set figures {gain_min_db gain_max_db nf_max_db supply_ma}
puts "| Point | Gain min (dB) | Gain max (dB) | NF max (dB) | Supply (mA) |"
puts "|---|---|---|---|---|"
foreach path $params {
  set point [file tail [file dirname $path]]
  if {[catch {exec vvp -n $program +nailna_params=[file normalize $path] 2>@1} output]} {
    fail "$point: the model stopped: [lindex [split $output \n] end]"
  }
  set sweep [open [file join [file dirname $path] band.txt] w]
  puts $sweep $output
  close $sweep

  set row [list $point]
  foreach figure $figures {
    if {![regexp -line "^$figure = (\[-0-9.eE+\]+)\$" $output -> value]} {
      fail "$point: no $figure in the model's output"
    }
    lappend row $value
  }
  puts "| [join $row { | }] |"
}
