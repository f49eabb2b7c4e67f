#!/usr/bin/env tclsh
# ==============================================================================
# esd_record.tcl  match and noise with an ESD pair's capacitance
# ==============================================================================

# usage: tclsh flow/esd_record.tcl RUN_FOLDER CAPACITANCE [JOBS]
# Copies the noise and sp benches with CAPACITANCE from each input to VSS,
# runs both on a copy of the sign-off configuration at tt, beside the benches
# as they are, and writes the figures to RUN_FOLDER/table.md.

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: esd_record.tcl RUN_FOLDER CAPACITANCE \[JOBS\]"
    exit 2
}
lassign $argv folder capacitance jobs
source [file join [file dirname [info script]] sim_log.tcl]
set jobs [record_jobs esd_record $jobs]
if {![regexp {^[0-9]+(\.[0-9]+)?f$} $capacitance]} {
    puts stderr "esd_record: CAPACITANCE must be given in fF with its unit, as 100f, not '$capacitance'"
    exit 2
}

if {[file pathtype $folder] ne "relative" || [string match ..* $folder]} {
    puts stderr "esd_record: RUN_FOLDER must lie inside the project, given relative to it, not '$folder'"
    exit 2
}

set config  signoff/nailna.toml
set benches {noise sp}
set corner  tt

proc fail {text} {
    puts stderr "esd_record: $text"
    exit 1
}

# ------------------------------------------------------------------------------
# Decks and configuration with the ESD capacitance
# ------------------------------------------------------------------------------

# Only an earlier record's folder is emptied
if {[catch {clear_record_folder $folder nailna_esd.toml} message]} { fail $message }

# The copies sit two folders below the project, so the top level's include
# moves with them.
set text [slurp $config]
set depth [llength [file split $folder]]
set up [string repeat ../ $depth]
foreach bench $benches {
    set deck benches/$bench.sp
    if {![file readable $deck]} { fail "cannot read $deck" }
    set lines {}
    set added 0
    foreach line [split [slurp $deck] \n] {
        if {[regexp {^\.include \.\./(.*)$} $line -> path]} {
            set line ".include $up$path"
        }
        lappend lines $line
        if {[regexp {^Xdut\s} $line]} {
            lappend lines "" "* ESD pair's capacitance on each input, added by flow/esd_record.tcl"
            lappend lines "CESDP   inp   0     $capacitance" "CESDN   inn   0     $capacitance"
            incr added
        }
    }
    if {$added != 1} { fail "$deck has $added Xdut lines, where one is needed" }
    spill $folder/$bench.sp [join $lines \n]
    if {[regsub -all -line "^deck = \"$deck\"\$" $text "deck = \"$folder/$bench.sp\"" text] != 1} {
        fail "$config has no single line 'deck = \"$deck\"'"
    }
}
set esd_config $folder/nailna_esd.toml
spill $esd_config "# Copy of $config with $capacitance on each input, written by flow/esd_record.tcl\n$text"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# signoff sim exits 1 on a missed row as well, so the log is read either way
set figures [dict create]
foreach name {esd plain} path [list $esd_config $config] {
    set log $folder/$name.log
    set command [list signoff sim $path {*}$benches --corner $corner --samples 0 -j $jobs --out $folder/$name]
    puts "esd_record: [join $command]"
    catch {exec {*}$command > $log 2>@1}
    dict set figures $name [lindex [read_sim_figures $log] 0]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

set wanted {noise nf_max_db sp s11_max_db}
set lines [list "| Figure | Without | With $capacitance a side |" "|---|---|---|"]
set missing {}
foreach {bench key} $wanted {
    set row "| $bench.$key |"
    foreach name {plain esd} {
        if {[dict exists $figures $name $bench $corner $key]} {
            append row " [dict get $figures $name $bench $corner $key] |"
        } else {
            append row " - |"
            lappend missing "$bench.$key ($name, log $folder/$name.log)"
        }
    }
    lappend lines $row
}
spill $folder/table.md "[join $lines \n]\n"
puts [join $lines \n]
if {[llength $missing]} {
    fail "no figure for [join $missing {, }]"
}
