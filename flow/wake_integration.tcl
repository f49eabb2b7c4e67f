#!/usr/bin/env tclsh
# ==============================================================================
# wake_integration.tcl  wake gain steps against Gear at a 5 ps limit
# ==============================================================================

# usage: tclsh flow/wake_integration.tcl RUN_FOLDER CORNERS [JOBS]
# Runs the five wake benches as they are and, beside them, a copy of each
# scenario with its reference on Gear at a 5 ps step limit, and writes both
# gain steps, their difference and the verdict, misses too, to
# RUN_FOLDER/table.md. Exits 1 when a scenario has no figure.

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: wake_integration.tcl RUN_FOLDER CORNERS \[JOBS\]"
    exit 2
}
lassign $argv folder corners jobs
source [file join [file dirname [info script]] sim_log.tcl]
set jobs [record_jobs wake_integration $jobs]
record_corners wake_integration $corners
if {[file pathtype $folder] ne "relative" || [string match ..* $folder]} {
    puts stderr "wake_integration: RUN_FOLDER must lie inside the project, given relative to it, not '$folder'"
    exit 2
}

set config    signoff/nailna.toml
set benches   {wake wake_aperture wake_falling wake_burst wake_pulse}
set limit_db  0.02
set bench_run {option method=trap trtol=1}
set gear_run  {option method=gear trtol=7}

proc fail {text} {
    puts stderr "wake_integration: $text"
    exit 1
}

# Only an earlier record's folder is emptied
if {[catch {clear_record_folder $folder wake_gear.toml} message]} { fail $message }

# ------------------------------------------------------------------------------
# Gear copies
# ------------------------------------------------------------------------------

# The copies sit below the project, so their includes point back to it.
set up [string repeat ../ [llength [file split $folder]]]

# The circuit copy keeps every element but the breakpoint train, whose tick
# goes to 0 so that the copies write it as absent.
set lines {}
set dropped 0
foreach line [split [slurp benches/wake_circuit.spice] \n] {
    if {[regexp {^\.include \.\./(.*)$} $line -> path]} {
        set line ".include $up$path"
    } elseif {[regexp {^\.include (\S+)$} $line -> path]} {
        set line ".include ${up}benches/$path"
    } elseif {[regexp {^\.param tick\s} $line]} {
        set line ".param tick   = 0"
        incr dropped
    } elseif {[regexp {^[VR]TICK\s} $line]} {
        set line "* $line (left out of the Gear copy)"
        incr dropped
    }
    lappend lines $line
}
if {$dropped != 3} { fail "benches/wake_circuit.spice: expected the tick parameter, VTICK and RTICK, found $dropped of them" }
spill $folder/wake_circuit.spice [join $lines \n]

# A run is the lines from its reset to the next alterparam or reset. Each copy
# keeps one scenario's run and the reference, and every alterparam line, so
# that each kept run sees the parameters it sees in the deck.
proc gear_copies {deck folder} {
    global bench_run gear_run
    set text [slurp $deck]
    if {![regexp {^(.*?\n)(\.control\n.*?\n)(\.endc\n.*)$} $text -> head control tail]} {
        fail "$deck: no .control section"
    }

    # chunks of the control section, each {KIND LINES}
    set chunks [list [list preamble {}]]
    foreach line [split [string trimright $control \n] \n] {
        if {$line eq "reset"} {
            lappend chunks [list run [list $line]]
        } elseif {[string match "alterparam *" $line]} {
            lappend chunks [list other [list $line]]
        } else {
            lassign [lindex $chunks end] kind body
            lset chunks end [list $kind [concat $body [list $line]]]
        }
    }

    # scenarios and the reference, by the records they write
    set scenarios {}
    set steady -1
    set index 0
    foreach chunk $chunks {
        lassign $chunk kind body
        if {$kind eq "run"} {
            set names {}
            foreach {- name} [regexp -all -inline -line {^wrdata (wake_\w+|steady)\.txt } [join $body \n]] {
                lappend names $name
            }
            if {[llength [lsearch -all -exact $body $bench_run]] != 1} {
                fail "$deck: the run that writes '$names' needs one line '$bench_run'"
            }
            if {[llength [lsearch -all -regexp $body {^tran 10p \S+ 0 1n$}]] != 1} {
                fail "$deck: the run that writes '$names' needs one line 'tran 10p STOP 0 1n'"
            }
            if {$names eq "steady"} {
                set steady $index
            } elseif {[llength $names] == 1 && [string match wake_* $names]} {
                lappend scenarios [string range $names 5 end] $index
            } else {
                fail "$deck: a run writes the records '$names', where one is needed"
            }
        }
        incr index
    }
    if {$steady < 0} { fail "$deck: no reference run" }

    set title [lindex [split $head \n] 0]
    set rest  [join [lrange [split $head \n] 1 end] \n]
    set made {}
    foreach {scenario keep} $scenarios {
        set lines {}
        set index 0
        foreach chunk $chunks {
            lassign $chunk kind body
            if {$kind ne "run"} {
                lappend lines {*}$body
            } elseif {$index == $keep || $index == $steady} {
                foreach line $body {
                    if {$line eq $bench_run} { set line $gear_run }
                    regsub {^(tran 10p \S+ 0) 1n$} $line {\1 5p} line
                    lappend lines $line
                }
            }
            incr index
        }
        set comment "* Gear copy of $deck at a 5 ps step limit, scenario $scenario, written by flow/wake_integration.tcl"
        spill $folder/gear_$scenario.sp "$title\n$comment\n$rest[join $lines \n]\n$tail"
        lappend made $scenario
    }
    return $made
}

set scenarios {}
set bench_of [dict create]
set toml "# Gear copies of the wake scenarios at a 5 ps step limit, written by flow/wake_integration.tcl\n"
append toml "include = \"$config\"\n"
foreach bench $benches {
    foreach scenario [gear_copies benches/$bench.sp $folder] {
        lappend scenarios $scenario
        dict set bench_of $scenario $bench
        append toml "\n\[\[bench\]\]\nname    = \"gear_$scenario\"\ndeck    = \"$folder/gear_$scenario.sp\"\n"
        append toml "post    = \".venv/bin/python -m meas.wake_reference\"\nminutes = 120\n"
    }
}
spill $folder/wake_gear.toml $toml

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The benches as signed off come from the included configuration. The Gear
# copies are listed first so that the short runs fill the last slots.
set log $folder/sim.log
set gear_benches [lmap scenario $scenarios { string cat gear_ $scenario }]
set command [list signoff sim $folder/wake_gear.toml {*}$gear_benches {*}$benches --corner $corners \
                 --samples 0 -j $jobs --out $folder/run]
puts "wake_integration: [join $command]"
set status [catch {exec {*}$command > $log 2>@1}]

# Gain at ready against steady state, signed, from each run's post log
proc scenario_figures {path} {
    set figures [dict create]
    if {![file readable $path]} { return $figures }
    foreach line [split [slurp $path] \n] {
        if {[regexp {^scenario (\S+): .*gain at ready ([-+0-9.]+) dB} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Wall time of a run from its command file to the last line of its log
proc run_minutes {folder} {
    set start $folder/run.log.cmd
    set end   $folder/run.log
    if {![file exists $start] || ![file exists $end]} { return "" }
    return [format %.1f [expr {([file mtime $end] - [file mtime $start]) / 60.0}]]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

set lines [list "| Corner | Scenario | Chosen, dB | Gear 5 ps, dB | Difference, dB | Verdict |" \
                "|---|---|---|---|---|---|"]
set costs [list "| Corner | Run | Integration | Wall time, min |" "|---|---|---|---|"]
set missing {}
set missed  {}
foreach corner [split $corners ,] {
    foreach bench $benches {
        set minutes [run_minutes $folder/run/spec/$bench/$corner]
        if {$minutes eq ""} { set minutes "no run" }
        lappend costs "| $corner | $bench | chosen | $minutes |"
    }
    foreach scenario $scenarios {
        set bench [dict get $bench_of $scenario]
        set chosen [scenario_figures $folder/run/spec/$bench/$corner/post.log]
        set gear   [scenario_figures $folder/run/spec/gear_$scenario/$corner/post.log]
        set minutes [run_minutes $folder/run/spec/gear_$scenario/$corner]
        if {$minutes eq ""} { set minutes "no run" }
        lappend costs "| $corner | gear_$scenario | Gear 5 ps | $minutes |"
        if {![dict exists $chosen $scenario] || ![dict exists $gear $scenario]} {
            lappend lines "| $corner | $scenario | - | - | - | no figure |"
            lappend missing "$corner $scenario"
            continue
        }
        set a [dict get $chosen $scenario]
        set b [dict get $gear $scenario]
        set difference [expr {$a - $b}]
        set verdict pass
        if {abs($difference) > $limit_db} {
            set verdict miss
            lappend missed [format "%s %s (%+.4f dB)" $corner $scenario $difference]
        }
        lappend lines [format "| %s | %s | %+.4f | %+.4f | %+.4f | %s |" $corner $scenario $a $b $difference $verdict]
    }
}

set text "[join $lines \n]\n"
if {[llength $missed]} {
    append text "\nMore than $limit_db dB from Gear: [join $missed {; }].\n"
}
if {[llength $missing]} {
    append text "\nNo figure: [join $missing {; }] (see $log).\n"
}
append text "\n[join $costs \n]\n"
spill $folder/table.md $text
puts -nonewline $text
if {[llength $missing]} {
    fail "no figure for [join $missing {; }] (signoff sim exit status $status, log $log)"
}
