#!/usr/bin/env tclsh
# ==============================================================================
# run_seq.tcl  sequencer testbenches in Icarus, RTL or gate netlist
# ==============================================================================
# With -signoff the figures are printed for the seq bench and the script exits
# 0 once both were read, so that signoff judges them. Without it, a figure
# other than 0 fails the script.

proc fail {message} {
  puts stderr "run_seq: $message"
  exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set design rtl
set judge  1
foreach argument $argv {
  switch -- $argument {
    "-gates"   { set design gates }
    "-signoff" { set judge 0 }
    default    { fail "usage: tclsh tb/run_seq.tcl ?-gates? ?-signoff?" }
  }
}

# ------------------------------------------------------------------------------
# Design and model sources
# ------------------------------------------------------------------------------

set model_sources [list model/nailna_model.sv]
set params        tests/cases/seq_model_params.txt

if {$design eq "rtl"} {
  set sources [list rtl/nailna_seq.sv]
} else {
  if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
  }
  set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
  set sources [list build/seq/nailna_seq.v \
                    [file join $models sg13g2_udp.v] \
                    [file join $models sg13g2_stdcell.v]]
}
foreach path [concat $sources $model_sources [list $params]] {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
}

# The powered-down and active currents of the parameter set, which the bench
# expects the model to draw in each power state
proc param_value {path name} {
  set handle [open $path r]
  set text [read $handle]
  close $handle
  set found [regexp -all -inline -line "^$name\\s+(\\S+)\\s*\$" $text]
  if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
    fail "$path: no single readable value for $name"
  }
  return [lindex $found 1]
}
set idle_ua   [param_value $params i_pd_ua]
set active_ua [param_value $params i_active_ua]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set work [file join $::env(SIGNOFF_DIR) sim_$design]
} else {
  set work [file join build seq sim_$design]
}
file mkdir $work

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Icarus cannot model the conditional specify paths of the kit's cell models
# and says so once per path. Those lines are counted, not printed, because the
# benches run with zero delays and do not use the paths.

set benches {
  nailna_seq_tb       failures        model
  nailna_seq_reset_tb unknown_outputs {}
}

set broken 0
foreach {bench figure uses} $benches {
  set program [file join $work $bench.vvp]
  file delete $program

  set bench_sources [concat $sources tb/$bench.sv]
  set plusargs      {}
  if {$uses eq "model"} {
    lappend bench_sources {*}$model_sources
    lappend plusargs +nailna_params=[file normalize $params] +idle_ua=$idle_ua +active_ua=$active_ua
  }

  set status [catch {exec iverilog -g2012 -o $program {*}$bench_sources 2>@1} output]
  set ignored 0
  foreach line [split $output \n] {
    if {[string match "*sorry: ifnone with an edge-sensitive path is not supported*" $line]} {
      incr ignored
    } elseif {$line ne "" && $line ne "child process exited abnormally"} {
      puts "$bench: $line"
    }
  }
  if {$ignored > 0} {
    puts "$bench: $ignored specify paths of the kit models ignored by Icarus"
  }
  if {$status != 0 || ![file exists $program]} {
    puts stderr "run_seq: $bench did not compile"
    incr broken
    continue
  }

  set status [catch {exec vvp -n $program {*}$plusargs 2>@1} output]
  set values {}
  foreach line [split $output \n] {
    if {[regexp "^$figure = (\\d+)\$" $line -> value]} {
      lappend values $value
    }
    if {$line ne "" && $line ne "child process exited abnormally"} {
      puts $line
    }
  }
  if {$status != 0} {
    puts stderr "run_seq: $bench exited with an error"
    incr broken
  } elseif {[llength $values] != 1} {
    puts stderr "run_seq: $bench printed [llength $values] '$figure' lines, expected one"
    incr broken
  } elseif {$judge && [lindex $values 0] != 0} {
    puts stderr "run_seq: $bench reports $figure = [lindex $values 0]"
    incr broken
  }
}

if {$broken > 0} {
  exit 1
}
