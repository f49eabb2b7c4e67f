#!/usr/bin/env tclsh
# ==============================================================================
# antenna.tcl  kit antenna rules on the drawn leaves
# ==============================================================================

# usage: tclsh layout/antenna.tcl RUN_FOLDER GDS ...
#        tclsh layout/antenna.tcl -report LYRDB
# signoff runs no antenna rules, so the kit's KLayout runner is run here with
# its antenna deck alone. --density_thr sets the deck's threads, which --mp
# leaves at the core count. Any violation, a missing or unreadable report, or a
# report without the deck's antenna rules fails.

proc fail {text} {
    puts stderr "antenna: $text"
    exit 1
}

# Violation count of one KLayout report database
proc violations {report} {
    if {![file readable $report]} { fail "no report $report" }
    set handle [open $report]
    set text [read $handle]
    close $handle
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        fail "$report is not a whole KLayout report database"
    }
    set rules [regexp -all {<category>\s*<name>'?Ant\.} $text]
    if {$rules == 0} { fail "$report holds no antenna rule (Ant.*)" }
    return [list $rules [regexp -all {<item>} $text]]
}

if {[lindex $argv 0] eq "-report"} {
    if {[llength $argv] != 2} { fail "usage: antenna.tcl -report LYRDB" }
    lassign [violations [lindex $argv 1]] rules count
    puts "[lindex $argv 1]: $count violations of $rules antenna rules"
    exit [expr {$count > 0}]
}

if {[llength $argv] < 2} {
    puts stderr "usage: antenna.tcl RUN_FOLDER GDS ... | antenna.tcl -report LYRDB"
    exit 2
}

set runner [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
if {![file readable $runner]} { fail "the kit's DRC runner $runner is missing" }
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

set folder [file normalize [lindex $argv 0]]
set total 0
foreach gds [lrange $argv 1 end] {
    if {![file readable $gds]} { fail "no layout $gds" }
    set cell [file rootname [file tail $gds]]
    set run $folder/$cell
    file delete -force $run
    file mkdir $run

    # The runner exits 1 on a violation as well as on a crash, so its report decides
    set status [catch {exec $python $runner --path=[file normalize $gds] --topcell=$cell \
                           --antenna_only --mp=1 --density_thr=1 --run_dir=$run > $run/run.log 2>@1}]
    set reports [glob -nocomplain -directory $run *antenna*.lyrdb]
    if {[llength $reports] != 1} {
        fail "$cell: expected one antenna report in $run, found [llength $reports] (log $run/run.log)"
    }
    lassign [violations [lindex $reports 0]] rules count
    if {$status && $count == 0} { fail "$cell: the runner failed with no violation in its report (log $run/run.log)" }
    puts "antenna $cell: $count violations of $rules rules ([lindex $reports 0])"
    incr total $count
}
if {$total > 0} { fail "$total antenna violations" }
