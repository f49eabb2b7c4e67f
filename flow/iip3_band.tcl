#!/usr/bin/env tclsh
# ==============================================================================
# iip3_band.tcl  two-tone IIP3 across the band on transistors
# ==============================================================================

# usage: tclsh flow/iip3_band.tcl RUN_FOLDER CORNERS [JOBS]
# Runs the iip3 bench of the sign-off configuration with its lower tone at
# each point of the band, and writes the figures, misses too, to
# RUN_FOLDER/table.md. Exits 1 when a point has no figure.

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: iip3_band.tcl RUN_FOLDER CORNERS \[JOBS\]"
    exit 2
}
lassign $argv folder corners jobs
source [file join [file dirname [info script]] sim_log.tcl]
set jobs [record_jobs iip3_band $jobs]
record_corners iip3_band $corners

# The upper tone sits 100 MHz above the lower, so the 7 GHz point is read with
# 6.9 and 7.0 GHz to keep both tones in the band.
set config    signoff/nailna.toml
set tones     {3.5e9 4.0e9 4.5e9 5.0e9 5.5e9 6.0e9 6.5e9 6.9e9}
set limit_dbm -12.0

proc fail {text} {
    puts stderr "iip3_band: $text"
    exit 1
}

# Only an earlier record's folder is emptied
if {[catch {clear_record_folder $folder sim.log} message]} { fail $message }

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# signoff sim exits 1 on a missed row as well, so the log is read either way
set log $folder/sim.log
set command [list signoff sim $config iip3 --corner $corners --at tone_low=[join $tones ,] \
                 --samples 0 -j $jobs --out $folder/run]
puts "iip3_band: [join $command]"
set status [catch {exec {*}$command > $log 2>@1}]

# figures by corner and lower tone in Hz, and the reason where a run gave none
set figures [dict create]
set reasons [dict create]
foreach line [split [slurp $log] \n] {
    if {[regexp {^iip3 (\S+) .*tone_low=([0-9.eE+]+): .*error: \S+: (.*?)(; see .*)?$} $line -> corner tone reason]} {
        dict set reasons $corner [expr {double($tone)}] $reason
    }
}
set by_where [lindex [read_sim_figures $log] 0]
if {[dict exists $by_where iip3]} {
    dict for {where values} [dict get $by_where iip3] {
        if {![regexp {^(\S+).*tone_low=(\S+)} $where -> corner tone]} {
            fail "unreadable line for '$where' in $log"
        }
        dict set figures $corner [expr {double($tone)}] $values
    }
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

set corner_list [split $corners ,]
set header "| Tones |"
set rule   "|---|"
foreach corner $corner_list {
    append header " IIP3, $corner | IM3 slope, $corner |"
    append rule "---|---|"
}
set lines [list $header $rule]
set missing {}
set missed  {}
foreach tone $tones {
    set low [expr {double($tone)}]
    set row [format "| %.1f and %.1f GHz |" [expr {$low / 1e9}] [expr {($low + 100e6) / 1e9}]]
    foreach corner $corner_list {
        if {[dict exists $figures $corner $low iip3_dbm] && [dict exists $figures $corner $low im3_slope]} {
            set iip3  [dict get $figures $corner $low iip3_dbm]
            set slope [dict get $figures $corner $low im3_slope]
            set mark ""
            if {$iip3 < $limit_dbm} {
                set mark " (below $limit_dbm)"
                lappend missed [format "%s at %.1f GHz: %.2f dBm" $corner [expr {$low / 1e9}] $iip3]
            }
            append row [format " %.2f dBm%s | %.2f |" $iip3 $mark $slope]
        } else {
            append row " no figure | - |"
            set reason "no figure in the log"
            if {[dict exists $reasons $corner $low]} { set reason [dict get $reasons $corner $low] }
            lappend missing [format "%s at %.1f GHz (%s)" $corner [expr {$low / 1e9}] $reason]
        }
    }
    lappend lines $row
}
set handle [open $folder/table.md w]
puts $handle [join $lines \n]
if {[llength $missed]} {
    puts $handle "\nBelow the specification's $limit_dbm dBm, which it states for tones at 5.0 and 5.1 GHz: [join $missed {; }]."
}
if {[llength $missing]} {
    puts $handle "\nNo figure: [join $missing {; }]."
}
close $handle
puts [join $lines \n]
if {[llength $missed]} { puts "iip3_band: below $limit_dbm dBm at [join $missed {; }]" }
if {[llength $missing]} {
    fail "no figure for [join $missing {; }] (signoff sim exit status $status, log $log)"
}
