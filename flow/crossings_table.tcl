#!/usr/bin/env tclsh
# ==============================================================================
# crossings_table.tcl  figure tables from the crossings run logs
# ==============================================================================

# usage: tclsh flow/crossings_table.tcl RUN_FOLDER LABEL > table.md
# Reads RUN_FOLDER/*.log, the output of each signoff sim of make crossings.
# LABEL says what the netlists were, for the tables' captions.

if {[llength $argv] != 2} {
    puts stderr "usage: crossings_table.tcl RUN_FOLDER LABEL"
    exit 2
}
lassign $argv folder label
source [file join [file dirname [info script]] sim_log.tcl]
set logs [lsort [glob -nocomplain -directory $folder *.log]]
if {[llength $logs] == 0} {
    puts stderr "crossings_table: no logs in $folder"
    exit 1
}

# ------------------------------------------------------------------------------
# Figure and row lines
# ------------------------------------------------------------------------------

set benches {}
set verdicts {}
foreach log $logs {
    set run [file rootname [file tail $log]]
    foreach entry [read_sim_log $log] {
        if {[lindex $entry 0] eq "row"} {
            lappend verdicts "$run: [lindex $entry 1]"
            continue
        }
        lassign $entry - bench where values
        if {![dict exists $benches $bench]} {
            dict set benches $bench names [dict keys $values]
            dict set benches $bench rows {}
        }
        dict with benches $bench {
            lappend rows [list $run $where $values]
        }
    }
}
if {[dict size $benches] == 0} {
    puts stderr "crossings_table: no figures in the logs of $folder"
    exit 1
}

# ------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------

dict for {bench entry} $benches {
    set names [dict get $entry names]
    puts "Bench $bench, $label:"
    puts ""
    puts "| Run | Corner | [join $names { | }] |"
    puts "|---|---|[string repeat ---| [llength $names]]"
    foreach row [dict get $entry rows] {
        lassign $row run where values
        set cells {}
        foreach name $names {
            lappend cells [expr {[dict exists $values $name] ? [dict get $values $name] : "-"}]
        }
        puts "| $run | $where | [join $cells { | }] |"
    }
    puts ""
}

puts "Rows judged in each run:"
puts ""
foreach verdict $verdicts {
    puts "- $verdict"
}
