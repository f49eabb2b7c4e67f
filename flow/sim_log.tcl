# ==============================================================================
# sim_log.tcl  signoff sim logs and the records made from them
# ==============================================================================

# Arguments of the record scripts. JOBS, 4 when it is not given, must be a
# whole number of at least 1, and CORNERS corner names joined by commas. A bad
# argument ends the script with status 2, its name leading the message.
proc record_jobs {script jobs} {
    if {$jobs eq ""} { return 4 }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "$script: JOBS must be a whole number of at least 1, not '$jobs'"
        exit 2
    }
    return $jobs
}

proc record_corners {script corners} {
    if {![regexp {^[a-z_]+(,[a-z_]+)*$} $corners]} {
        puts stderr "$script: CORNERS must be corner names joined by commas, as tt,ss_cold, not '$corners'"
        exit 2
    }
    return $corners
}

# Entries in the log's order: {row LINE} for each row verdict, and
# {figures BENCH WHERE VALUES} for each line "BENCH WHERE: NAME=VALUE, ...",
# VALUES a dict in the printed order. Other lines are skipped.
proc read_sim_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set entries {}
    foreach line [split $text "\n"] {
        if {[regexp {^row } $line]} {
            lappend entries [list row $line]
        } elseif {[regexp {^(\S+) ([^:]+): (\S+=.*)$} $line -> bench where figures]} {
            set values {}
            foreach pair [split $figures ,] {
                lassign [split [string trim $pair] =] name value
                dict set values $name $value
            }
            lappend entries [list figures $bench $where $values]
        }
    }
    return $entries
}

# Figures by bench, where and name, and rows as {NAME STATUS}. A missing log
# gives neither, and the caller reports the figures that it lacks.
proc read_sim_figures {path} {
    set figures [dict create]
    set rows {}
    if {![file readable $path]} { return [list $figures $rows] }
    foreach entry [read_sim_log $path] {
        if {[lindex $entry 0] eq "row"} {
            if {[regexp {^row (\S+), (.*)$} [lindex $entry 1] -> row rest]} { lappend rows [list $row $rest] }
            continue
        }
        lassign $entry - bench where values
        dict for {key value} $values { dict set figures $bench $where $key $value }
    }
    return [list $figures $rows]
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Empties a record's folder and makes it anew. Only a folder that holds an
# earlier record (its file MARKER) or nothing is emptied.
proc clear_record_folder {folder marker} {
    if {[file exists $folder] && !([file isdirectory $folder] && ([file exists [file join $folder $marker]] || [llength [glob -nocomplain -directory $folder *]] == 0))} {
        return -code error "$folder exists and holds no earlier record; give a new or empty folder"
    }
    file delete -force $folder
    file mkdir $folder
}
