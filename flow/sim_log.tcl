# ==============================================================================
# sim_log.tcl  figure and row lines of a signoff sim log
# ==============================================================================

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
