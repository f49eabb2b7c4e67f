#!/usr/bin/env tclsh
# ==============================================================================
# rc_record.tcl  RF benches with wiring resistance extracted
# ==============================================================================

# usage: tclsh flow/rc_record.tcl RUN_FOLDER DATASHEET [JOBS]
# Writes RUN_FOLDER/nailna_rc.toml, runs the benches on it and on the sign-off
# configuration, and rewrites the record's block in DATASHEET. A missed row or
# a failed run is written into the record too, and the script then exits 1.

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: rc_record.tcl RUN_FOLDER DATASHEET \[JOBS\]"
    exit 2
}
lassign $argv folder datasheet jobs
source [file join [file dirname [info script]] sim_log.tcl]
set jobs [record_jobs rc_record $jobs]

set config     signoff/nailna.toml
set benches    {noise ac sp}
set corners    tt,ss_hot
set nf_corner  ss_hot
set nf_rise    0.2
set begin_mark "<!-- rc-record begin: written by flow/rc_record.tcl, do not edit -->"
set end_mark   "<!-- rc-record end -->"

proc fail {text} {
    puts stderr "rc_record: $text"
    exit 1
}

# The datasheet is read before anything runs, so a missing block stops the
# record before an hour of simulation
foreach path [list $config $datasheet] {
    if {![file readable $path]} { fail "cannot read $path" }
}
set sheet [slurp $datasheet]
set first [string first $begin_mark $sheet]
set last  [string first $end_mark $sheet]
if {$first < 0 || $last < $first} {
    fail "$datasheet has no record block (a line '$begin_mark' and, after it, '$end_mark')"
}

# ------------------------------------------------------------------------------
# Configuration with resistance
# ------------------------------------------------------------------------------

# Only an earlier record's folder is emptied
if {[catch {clear_record_folder $folder nailna_rc.toml} message]} { fail $message }
set text [slurp $config]
set count [regsub -all -line {^parasitics = "c"$} $text {parasitics = "rc"} text]
if {$count != 2} {
    fail "$config has $count lines 'parasitics = \"c\"', where lna_core and sf_buffer need one each"
}
set rc_config $folder/nailna_rc.toml
spill $rc_config "# Copy of $config with wiring resistance, written by flow/rc_record.tcl\n$text"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# name, configuration, benches
set runs [list \
    [list rc $rc_config $benches] \
    [list c  $config    [list noise]]]

# signoff sim exits 1 on a missed row as well, so a non-zero exit counts as a
# failed run only where its log shows no missed row
set failed {}
set exits [dict create]
foreach run $runs {
    lassign $run name path run_benches
    set log $folder/$name.log
    set command [list signoff sim $path {*}$run_benches --corner $corners --samples 0 -j $jobs --out $folder/$name]
    puts "rc_record: [join $command]"
    dict set exits $name [catch {exec {*}$command > $log 2>@1}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

lassign [read_sim_figures $folder/rc.log] rc_figures rc_rows
lassign [read_sim_figures $folder/c.log]  c_figures  c_rows

set missed {}
foreach name {rc c} rows [list $rc_rows $c_rows] {
    set own 0
    foreach entry $rows {
        lassign $entry row rest
        if {[string match "missed*" $rest] && ![string match "*stretch*" $row]} {
            lappend missed "$row in $name ($rest)"
            incr own
        }
    }
    if {[dict get $exits $name] && $own == 0} {
        lappend failed "$name (signoff sim exited non-zero with no missed row, log $folder/$name.log)"
    }
}

set rise ""
if {[dict exists $rc_figures noise $nf_corner nf_max_db] && [dict exists $c_figures noise $nf_corner nf_max_db]} {
    set nf_rc [dict get $rc_figures noise $nf_corner nf_max_db]
    set nf_c  [dict get $c_figures  noise $nf_corner nf_max_db]
    set rise [expr {$nf_rc - $nf_c}]
    if {$rise > $nf_rise} { lappend missed [format "noise figure rise %.3f dB at %s (at most %g dB)" $rise $nf_corner $nf_rise] }
} else {
    lappend failed "no noise figure at $nf_corner from both configurations"
}

# ------------------------------------------------------------------------------
# Record block
# ------------------------------------------------------------------------------

set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] eq "" ? "" : " with uncommitted changes"}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

set lines {}
lappend lines $begin_mark ""
lappend lines "The figures below come from `make rc-record`, run on $date at commit $commit$dirty. It copies `$config` with `parasitics = \"rc\"` on lna_core and sf_buffer, so that Magic extracts their wiring and via resistance as well as capacitance, and runs [join $benches {, }] at $corners on the copy (column \"rc\"). The noise bench also runs on the sign-off configuration itself, capacitance only (column \"c\"). cgm_bias, pd_switch and the sequencer stay schematics in both. The figures are listed in the following table."
lappend lines ""
lappend lines "| Bench | Figure | Corner | rc | c |"
lappend lines "|---|---|---|---|---|"
dict for {bench by_corner} $rc_figures {
    dict for {where values} $by_corner {
        dict for {key value} $values {
            set other "-"
            if {[dict exists $c_figures $bench $where $key]} { set other [dict get $c_figures $bench $where $key] }
            lappend lines "| $bench | $key | $where | $value | $other |"
        }
    }
}
lappend lines ""
lappend lines "The rows that the record's benches judged with resistance are listed below, as signoff printed them. signoff calls them \"on the schematic\" because the run mixes extracted and schematic blocks."
lappend lines ""
foreach entry $rc_rows {
    lassign $entry row rest
    lappend lines "- $row, $rest"
}
if {$rise ne ""} {
    lappend lines "" [format "With resistance the noise figure at %s is %.3f dB above the capacitance-only figure, against at most %g dB for the record." $nf_corner $rise $nf_rise]
}
if {[llength $failed]} {
    lappend lines "" "Runs that failed: [join $failed {; }]."
}
if {[llength $missed]} {
    lappend lines "" "Missed in this record: [join $missed {; }]."
}
lappend lines "" $end_mark

set sheet [string replace $sheet $first [expr {$last + [string length $end_mark] - 1}] [join $lines "\n"]]
spill $datasheet $sheet
puts "rc_record: record written into $datasheet"

if {[llength $failed] || [llength $missed]} {
    foreach text [concat $failed $missed] { puts "rc_record: $text" }
    exit 1
}
