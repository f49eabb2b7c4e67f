# ==============================================================================
# model_lib.tcl  netlist and log readers for the model bench
# ==============================================================================

# Every reader raises a Tcl error with a message on input that it cannot read,
# and the bench turns that into a non-zero exit.

# ------------------------------------------------------------------------------
# SPICE numbers
# ------------------------------------------------------------------------------

proc spice_number {text} {
  set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
  set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[tgkmunpf])?$}
  if {![regexp -nocase $pattern $text -> mantissa suffix]} {
    error "not a number: '$text'"
  }
  set value [expr {double($mantissa)}]
  if {$suffix ne ""} {
    set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
  }
  return $value
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Returns a dictionary from each requested cell to its list of elements. An
# element is a dictionary: kind (X, C or R), name, nodes (lower case), model,
# params (a dictionary of numbers) and, for C and R, value.
proc read_cells {path cells} {
  set handle [open $path r]
  set text [read $handle]
  close $handle

  # continuation lines
  set lines {}
  set number 0
  foreach raw [split $text \n] {
    incr number
    set line [string trim $raw]
    if {$line eq "" || [string index $line 0] eq "*"} {
      continue
    }
    if {[string index $line 0] eq "+"} {
      if {![llength $lines]} {
        error "$path:$number: continuation line with nothing before it"
      }
      lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
      continue
    }
    lappend lines [list $number $line]
  }

  set result {}
  set cell ""
  foreach entry $lines {
    lassign $entry number line
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
      if {$cell ne ""} {
        error "$path:$number: .subckt inside $cell"
      }
      set name [lindex $words 1]
      if {$name in $cells} {
        if {[dict exists $result $name]} {
          error "$path:$number: $name defined twice"
        }
        set cell $name
        dict set result $cell {}
      } else {
        set cell "-"
      }
      continue
    }
    if {$first eq ".ends"} {
      if {$cell eq ""} {
        error "$path:$number: .ends outside a subcircuit"
      }
      set cell ""
      continue
    }
    if {$cell eq "" || $cell eq "-"} {
      continue
    }
    if {[catch {read_element $words} element]} {
      error "$path:$number: $element: $line"
    }
    dict lappend result $cell $element
  }
  if {$cell ne ""} {
    error "$path: subcircuit not closed"
  }
  foreach name $cells {
    if {![dict exists $result $name]} {
      error "$path: no subcircuit $name"
    }
  }
  return $result
}

proc read_element {words} {
  set name [lindex $words 0]
  switch -- [string toupper [string index $name 0]] {
    C -
    R {
      if {[llength $words] != 4} {
        error "expected two nodes and a value"
      }
      lassign $words name a b value
      return [dict create kind [string toupper [string index $name 0]] name $name \
                nodes [list [string tolower $a] [string tolower $b]] model "" params {} \
                value [spice_number $value]]
    }
    X {
      set nodes {}
      set model ""
      set params {}
      foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
          if {$model eq ""} {
            error "parameter before the model"
          }
          if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
            error "unreadable parameter '$word'"
          }
          dict set params [string tolower $key] [spice_number $value]
        } else {
          if {$model ne ""} {
            lappend nodes $model
          }
          set model [string tolower $word]
        }
      }
      if {$model eq "" || ![llength $nodes]} {
        error "subcircuit call without nodes or model"
      }
      return [dict create kind X name $name nodes [string tolower $nodes] model $model \
                params $params value 0]
    }
    default {
      error "unexpected element"
    }
  }
}

# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------

# Reads the lines "name = number" that a deck echoes. Every name in keys must
# be there exactly once with a finite number, and the log must hold no error.
proc read_figures {path keys} {
  set handle [open $path r]
  set text [read $handle]
  close $handle

  set figures {}
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*error|\serror:} $line] || [string match "*fatal*" $line]} {
      error "$path: ngspice reported: [string trim $line]"
    }
    if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> key value] && $key in $keys} {
      if {[dict exists $figures $key]} {
        error "$path: $key printed twice"
      }
      if {![string is double -strict $value] || [string match -nocase "*nan*" $value] \
            || [string match -nocase "*inf*" $value]} {
        error "$path: $key is not a number: '$value'"
      }
      dict set figures $key [expr {double($value)}]
    }
  }
  foreach key $keys {
    if {![dict exists $figures $key]} {
      error "$path: no value for $key"
    }
  }
  return $figures
}

# Reads the two-column table that wrdata writes (time and one real vector).
proc read_wave {path} {
  set handle [open $path r]
  set text [read $handle]
  close $handle
  set wave {}
  foreach line [split [string trim $text] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] \
          || ![string is double -strict [lindex $words 1]]} {
      error "$path: unreadable line '$line'"
    }
    lappend wave [expr {double([lindex $words 0])}] [expr {double([lindex $words 1])}]
  }
  if {[llength $wave] < 20} {
    error "$path: too few points"
  }
  return $wave
}
