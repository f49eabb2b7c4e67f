#!/usr/bin/env tclsh
# ==============================================================================
# gates_to_spice.tcl  sequencer subcircuit from the Yosys netlists
# ==============================================================================

proc fail {message} {
  puts stderr "gates_to_spice: $message"
  exit 1
}

set root      [file dirname [file dirname [file normalize [info script]]]]
set top       nailna_seq
set top_ports {clk rst_n en en_a fc ready}
set supplies  {VDD VSS}

switch [llength $argv] {
  0 {
    set raw_file  [file join $root build seq nailna_seq_raw.spice]
    set gate_file [file join $root build seq nailna_seq.v]
    set out_file  [file join $root build seq nailna_seq.spice]
  }
  3 {
    lassign [lmap path $argv {file normalize $path}] raw_file gate_file out_file
  }
  default {
    fail "usage: tclsh flow/gates_to_spice.tcl ?RAW_SPICE GATE_VERILOG OUTPUT?"
  }
}

# A stale subcircuit is removed first, so a failed run leaves nothing behind.
file delete $out_file

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
  fail "PDK_ROOT is not set"
}
set kit_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

foreach path [list $raw_file $gate_file $kit_file] {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
}

proc relative {path} {
  set prefix "$::root/"
  if {[string first $prefix $path] == 0} {
    return [string range $path [string length $prefix] end]
  }
  return $path
}

proc slurp {path} {
  set handle [open $path r]
  set text [read $handle]
  close $handle
  return $text
}

# SPICE cards with continuation lines joined and comments dropped, each as
# {line_number text}
proc spice_cards {path} {
  set cards {}
  set number 0
  foreach line [split [slurp $path] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
      continue
    }
    if {[string index $line 0] eq "+"} {
      if {[llength $cards] == 0} {
        fail "$path:$number: continuation line with nothing to continue"
      }
      lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
      continue
    }
    lappend cards [list $number $line]
  }
  return $cards
}

# ------------------------------------------------------------------------------
# Kit cell pins
# ------------------------------------------------------------------------------

set kit_pins [dict create]
foreach card [spice_cards $kit_file] {
  lassign $card number text
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text -> cell pins]} {
    dict set kit_pins $cell [lsearch -all -inline -not [split [regsub -all {\s+} [string trim $pins] " "]] *=*]
  }
}
if {[dict size $kit_pins] == 0} {
  fail "no .subckt found in $kit_file"
}

# ------------------------------------------------------------------------------
# Gate netlist
# ------------------------------------------------------------------------------
# The named connections of the Yosys Verilog are the reference that the
# positional write_spice cards are checked against. Bus bits are renamed from
# name[i] to name.i, as write_spice writes them.

proc verilog_net {text} {
  set text [string trim $text]
  if {[string index $text 0] eq "\\"} {
    set text [string range $text 1 end]
  }
  if {[regexp {^([A-Za-z_][\w$]*)\s*\[\s*(\d+)\s*\]$} $text -> name bit]} {
    return "$name.$bit"
  }
  if {![regexp {^[A-Za-z_][\w$.]*$} $text]} {
    fail "gate netlist connects '$text', which is not a plain net (constants must be tie cells)"
  }
  return $text
}

set verilog [slurp $gate_file]
regsub -all {/\*.*?\*/} $verilog "" verilog
regsub -all {//[^\n]*} $verilog "" verilog

if {![regexp "\\mmodule\\s+$top\\s*\\((\[^)\]*)\\)\\s*;" $verilog -> header]} {
  fail "$gate_file holds no module $top"
}
set ports [lmap port [split $header ,] {string trim $port}]
if {$ports ne $top_ports} {
  fail "$gate_file: ports of $top are ($ports), expected ($top_ports)"
}

set gate_instances {}
foreach statement [split $verilog ";"] {
  set statement [string trim $statement]
  if {[regexp {^(module|input|output|inout|wire|reg|endmodule)\M} $statement]} {
    continue
  }
  if {$statement eq ""} {
    continue
  }
  if {[regexp {^assign\M} $statement]} {
    fail "$gate_file holds a direct connection ($statement), which SPICE would need a jumper for"
  }
  if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
    fail "$gate_file: cannot parse '$statement'"
  }
  set pins [dict create]
  foreach {whole pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
    if {[string trim $net] ne ""} {
      dict set pins $pin [verilog_net $net]
    }
  }
  lappend gate_instances [list $cell $name $pins]
}
if {[llength $gate_instances] == 0} {
  fail "$gate_file holds no cell instances"
}

# ------------------------------------------------------------------------------
# Raw netlist
# ------------------------------------------------------------------------------

set raw_instances {}
set names [dict create]
foreach card [spice_cards $raw_file] {
  lassign $card number text
  set tokens [regexp -all -inline {\S+} $text]
  set name [lindex $tokens 0]
  switch -regexp -- [string tolower [string index $name 0]] {
    x {}
    v {
      fail "$raw_file:$number: write_spice joined nets with an ideal source ($text)"
    }
    default {
      fail "$raw_file:$number: only cell instances are expected, found '$text'"
    }
  }
  if {[dict exists $names $name]} {
    fail "$raw_file:$number: instance $name appears twice"
  }
  dict set names $name 1
  lappend raw_instances [list $number $name [lrange $tokens 1 end-1] [lindex $tokens end]]
}
if {[llength $raw_instances] == 0} {
  fail "$raw_file holds no cell instances"
}

# ------------------------------------------------------------------------------
# Pin order check
# ------------------------------------------------------------------------------
# Every positional card must list its nets in the kit's pin order, which is
# proved by finding the gate instance whose named connections give exactly
# that list.

set used  [dict create]
set nets  [dict create]
set cards {}
foreach instance $raw_instances {
  lassign $instance number name raw_nets cell
  if {![dict exists $kit_pins $cell]} {
    fail "$raw_file:$number: cell $cell is not in $kit_file"
  }
  set pins [dict get $kit_pins $cell]
  if {[lrange $pins end-1 end] ne $supplies} {
    fail "kit cell $cell has pins ($pins), which do not end with $supplies"
  }
  set signal_pins [lrange $pins 0 end-2]
  if {[llength $raw_nets] != [llength $signal_pins]} {
    fail "$raw_file:$number: $name has [llength $raw_nets] nets, kit cell $cell has pins ($signal_pins)"
  }

  set match ""
  foreach gate $gate_instances {
    lassign $gate gate_cell gate_name gate_pins
    if {$gate_cell ne $cell || [dict exists $used $gate_name]} {
      continue
    }
    set same 1
    foreach pin $signal_pins net $raw_nets {
      if {[dict exists $gate_pins $pin]} {
        set expected [dict get $gate_pins $pin]
      } else {
        set expected ""
      }
      if {$expected ne $net && !($expected eq "" && [string match _NC* $net])} {
        set same 0
        break
      }
    }
    if {$same} {
      set match $gate_name
      break
    }
  }
  if {$match eq ""} {
    fail "$raw_file:$number: $name ($cell $raw_nets) matches no instance of the gate netlist in the kit pin order ($signal_pins)"
  }
  dict set used $match 1

  foreach net $raw_nets {
    if {[string toupper $net] in $supplies} {
      fail "$raw_file:$number: $name uses net $net, a constant left without a tie cell"
    }
    dict set nets $net 1
  }
  lappend cards "$name [join $raw_nets] [join $supplies] $cell"
}

if {[llength $gate_instances] != [dict size $used]} {
  fail "the gate netlist has [llength $gate_instances] instances, the raw netlist [dict size $used]"
}
foreach port $top_ports {
  if {![dict exists $nets $port]} {
    fail "port $port is connected to no cell"
  }
}

# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

set rule "* [string repeat = 78]"
set text ""
append text "$rule\n"
append text "* [file tail $out_file]  sequencer subcircuit on sg13g2 cells\n"
append text "$rule\n"
append text "* Generated by flow/gates_to_spice.tcl from [relative $raw_file]. Do not edit.\n"
append text "* The kit cells are not included and must be supplied by the simulator deck\n"
append text "* (sg13g2_stdcell.spice of the kit).\n"
append text "\n"
append text ".subckt $top [join $top_ports] [join $supplies]\n"
foreach card $cards {
  append text "$card\n"
}
append text ".ends $top\n"

file mkdir [file dirname $out_file]
set handle [open $out_file w]
puts -nonewline $handle $text
close $handle

puts "gates_to_spice: wrote [relative $out_file] with [llength $cards] cells"
