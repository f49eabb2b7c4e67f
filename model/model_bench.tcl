#!/usr/bin/env tclsh
# ==============================================================================
# model_bench.tcl  model parameters, gain error and gain at READY
# ==============================================================================

proc fail {message} {
  puts stderr "model_bench: $message"
  exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_lib.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set dir     [file normalize $::env(SIGNOFF_DIR)]
set header  [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
set corner  $::env(SIGNOFF_CORNER)
set vdd     [expr {double($::env(SIGNOFF_VDD))}]
set temp_k  [expr {double($::env(SIGNOFF_TEMP)) + 273.15}]
set kit     [file join $::env(PDK_ROOT) ihp-sg13g2]
set cells   [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set top     [file join $root ip nailna.spice]

foreach path [list $header $netlist $cells $top [file join $root build seq nailna_seq.spice] \
                   [file join $root rtl nailna_seq.sv] [file join $root model nailna_ready_tb.sv]] {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
}
foreach tool {ngspice iverilog vvp} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on PATH"
  }
}
cd $dir

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc write_file {path text} {
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
}

# ngspice reads .spiceinit from the folder it runs in, and the kit's models
# need their OSDI libraries loaded there.
proc write_spiceinit {kit} {
  set text "set num_threads=1\nset ng_nomodcheck\n"
  foreach library {mosvar psp103 psp103_nqs r3_cmc} {
    append text "osdi [file join $kit libs.tech ngspice osdi $library.osdi]\n"
  }
  write_file .spiceinit $text
}

proc run_deck {name text keys} {
  write_file $name.sp $text
  if {[catch {exec ngspice -b $name.sp >& $name.log}]} {
    fail "ngspice failed on $name.sp (log in [file join [pwd] $name.log])"
  }
  if {[catch {read_figures $name.log $keys} figures]} {
    fail $figures
  }
  return $figures
}

proc number {value} {
  return [format %.6g $value]
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

if {[catch {read_cells $netlist {lna_core sf_buffer}} leaves]} {
  fail $leaves
}
if {[catch {read_cells $top {nailna}} top_cell]} {
  fail $top_cell
}

# Device roles on the P side of the half circuit, with their N-side twins for
# the symmetry check: gate net, then the two channel nets.
set roles {
  m1 {lna_core vbcg {inp xp}  vbcg {inn xn}}
  m3 {lna_core vcas {lp xp}   vcas {ln xn}}
  m5 {lna_core gp   {xn vss}  gn   {xp vss}}
  mf {sf_buffer lp  {vdd outp} ln  {vdd outn}}
  ms {sf_buffer vbsf {outp sp} vbsf {outn sn}}
  mw {sf_buffer en  {sp vss}   en   {sn vss}}
}

set devices {}
foreach {role spec} $roles {
  dict set devices $role {}
}
foreach cell {lna_core sf_buffer} {
  foreach element [dict get $leaves $cell] {
    if {[dict get $element kind] ne "X" || [dict get $element model] ne "sg13_lv_nmos"} {
      continue
    }
    lassign [dict get $element nodes] drain gate source bulk
    if {[llength [dict get $element nodes]] != 4} {
      fail "$cell: [dict get $element name] does not have four nodes"
    }
    if {$drain eq "vss" && $gate eq "vss" && $source eq "vss"} {
      continue
    }
    set channel [lsort [list $drain $source]]
    set found ""
    foreach {role spec} $roles {
      lassign $spec role_cell gate_p channel_p gate_n channel_n
      if {$role_cell ne $cell} {
        continue
      }
      if {$gate eq $gate_p && $channel eq [lsort $channel_p]} {
        set found $role
      } elseif {$gate eq $gate_n && $channel eq [lsort $channel_n]} {
        set found $role.n
      }
    }
    if {$found eq ""} {
      fail "$cell: device [dict get $element name] ($drain $gate $source) has no role in the model"
    }
    if {$bulk ne "vss"} {
      fail "$cell: device [dict get $element name] has its bulk on $bulk"
    }
    dict lappend devices $found $element
  }
}
foreach {role spec} $roles {
  set count_p [llength [dict get $devices $role]]
  set count_n [expr {[dict exists $devices $role.n] ? [llength [dict get $devices $role.n]] : 0}]
  if {$count_p == 0 || $count_p != $count_n} {
    fail "role $role has $count_p devices on the P side and $count_n on the N side"
  }
}

# two-terminal parts of the P side
proc parts {elements model nets} {
  set found {}
  foreach element $elements {
    if {[dict get $element kind] eq "X" && [dict get $element model] eq $model
        && [lsort [lrange [dict get $element nodes] 0 1]] eq [lsort $nets]} {
      lappend found $element
    }
  }
  if {![llength $found]} {
    fail "no $model between [join $nets { and }]"
  }
  return $found
}
set core_elements [dict get $leaves lna_core]
set load_parts [parts $core_elements rppd {vdd lp}]
set bias_parts [parts $core_elements rppd {gp vbnc}]
set c1_parts   [parts $core_elements cap_cmim {gp inp}]

set inductors {}
foreach {label nets} {load {vdd lp} choke {inp vss}} {
  set found [parts [dict get $top_cell nailna] ind_q10 $nets]
  if {[llength $found] != 1 || ![dict exists [lindex $found 0] params l]} {
    fail "ip/nailna.spice: expected one ind_q10 with l= between [join $nets { and }]"
  }
  dict set inductors $label [dict get [lindex $found 0] params l]
}

# ------------------------------------------------------------------------------
# Operating point and reference gain of the whole circuit
# ------------------------------------------------------------------------------

write_spiceinit $kit

set circuit_head "* nailna model bench, $corner
.include $header
.include $netlist
.include $cells
.include $top
"

# supplies and the bench's own cells, as in the signal benches
set supplies {
VDD     vdd   0     {vdd}
VDDB    vddb  0     {vdd}
VRST    rst_s 0     {vdd}
XBEN    en    en_s  vddb 0 sg13g2_buf_1
XBRST   rst_n rst_s vddb 0 sg13g2_buf_1
XICLK   clk   clk_s vddb 0 sg13g2_inv_1
}

set probes {
  inp inp  inn inn  lp xdut.lp  ln xdut.ln  xp xdut.xcore.xp  xn xdut.xcore.xn
  gp xdut.xcore.gp  gn xdut.xcore.gn  vbcg xdut.vbcg  vcas xdut.vcas  vbnc xdut.vbnc
  vbsf xdut.vbsf  outp outp  outn outn  sp xdut.xbuf.sp  sn xdut.xbuf.sn  en xdut.en_a
  vdd vdd
}
set frequencies {3g5 3.5e9 5g 5e9 7g 7e9}

set control "set num_threads=1\nop\n"
set keys {}
foreach {net probe} $probes {
  append control "let op_$net = v($probe)\necho \"op_$net = \$&op_$net\"\n"
  lappend keys op_$net
}
append control "let op_supply = -i(vdd)\necho \"op_supply = \$&op_supply\"\n"
lappend keys op_supply
foreach {tag frequency} $frequencies {
  append control "ac lin 1 $frequency $frequency\n"
  append control "let ref_$tag = db(2*(v(outp)-v(outn)))\necho \"ref_${tag}_db = \$&ref_$tag\"\n"
  lappend keys ref_${tag}_db
}

set op [run_deck reference "$circuit_head$supplies
VEN     en_s  0     {vdd}
VCLK    clk_s 0     0
Vsrc    sp    sn    dc 0 ac 1
Rsp     sp    inp   50
Rsn     sn    inn   50
Xdut    vdd 0 inp inn outp outn clk rst_n en ready nailna
CLP     outp  0     200f
CLN     outn  0     200f
.control
$control.endc
.end
" $keys]

set voltage {vss 0.0}
foreach {net probe} $probes {
  dict set voltage $net [dict get $op op_$net]
}

# ------------------------------------------------------------------------------
# Devices and parts at their own bias
# ------------------------------------------------------------------------------

# Each distinct finger geometry of a role is one standalone device, with its
# drain on the higher net, biased at the operating point's node voltages. The
# extracted netlist renumbers its devices, so their gm cannot be read in place.
# gm, gmb, gds and the drain noise come from the operating point. The RF model's
# operating-point capacitances leave out most of the non-quasi-static channel
# charge, so the capacitance matrix is read from a 100 MHz AC analysis instead,
# with three copies of each device, each with 1 V AC on one terminal. The real
# part of every admittance grows with the square of frequency (gate resistance
# and non-quasi-static charge), and its coefficient is read from the change
# between 100 MHz and 1 GHz. Up to 7 GHz the capacitances stay within 0.3%
# and the coefficient within 1% of these readings.
set part_freq 1e8
set loss_freq 1e9
set op_vars {ids gm gmb gds rg sid}
set deck ""
set control "set num_threads=1\nop\n"
set keys {}
set geometry {}
foreach {role spec} $roles {
  set shapes {}
  foreach element [dict get $devices $role] {
    lassign [dict get $element nodes] drain gate source
    set params [dict get $element params]
    if {[dict get $voltage $drain] < [dict get $voltage $source]} {
      lassign [list $drain $source] source drain
      foreach {one other} {ad as pd ps} {
        set value_one   [expr {[dict exists $params $one] ? [dict get $params $one] : ""}]
        set value_other [expr {[dict exists $params $other] ? [dict get $params $other] : ""}]
        dict unset params $one
        dict unset params $other
        if {$value_other ne ""} { dict set params $one $value_other }
        if {$value_one ne ""}   { dict set params $other $value_one }
      }
    }
    set text ""
    foreach key [lsort [dict keys $params]] {
      append text " $key=[number [dict get $params $key]]"
    }
    dict set shapes $text [expr {[dict exists $shapes $text] ? [dict get $shapes $text] + 1 : 1}]
    set terminals($role) [list $drain $gate $source]
  }
  set index 0
  foreach {text count} $shapes {
    foreach driven {d g s} {
      set name ${role}_${index}_$driven
      foreach terminal {d g s} net $terminals($role) {
        set ac [expr {$terminal eq $driven ? " ac 1" : ""}]
        append deck "V${name}_$terminal ${terminal}_$name 0 [dict get $voltage $net]$ac\n"
      }
      append deck "X$name d_$name g_$name s_$name 0 sg13_lv_nmos$text\n"
    }
    foreach var $op_vars {
      set key ${role}_${index}_$var
      append control "let $key = @n.x${role}_${index}_g.nsg13_lv_nmos\[$var\]\necho \"$key = \$&$key\"\n"
      lappend keys $key
    }
    dict lappend geometry $role $index $count
    incr index
  }
}
set capacitance_control ""
set loss_control ""
foreach {role indexes} $geometry {
  foreach {index count} $indexes {
    foreach driven {d g s} {
      foreach terminal {d g s} {
        set current "-i(v${role}_${index}_${driven}_$terminal)"
        set key ${role}_${index}_c$terminal$driven
        append capacitance_control "let $key = imag($current)/(2*pi*$part_freq)\n"
        append capacitance_control "let re_$key = real($current)\n"
        append capacitance_control "echo \"$key = \$&$key\"\n"
        lappend keys $key
        set key ${role}_${index}_d$terminal$driven
        append loss_control "let $key = (real($current) - ac1.re_${role}_${index}_c$terminal$driven)"
        append loss_control "/((2*pi*$loss_freq)^2 - (2*pi*$part_freq)^2)\n"
        append loss_control "echo \"$key = \$&$key\"\n"
        lappend keys $key
      }
    }
  }
}

# Parts: each is driven with 1 V AC at one end, the other end held at its
# operating-point voltage, and read at 100 MHz where every part's own R, L or
# C shows and no amplifier gain enters.
proc part_lines {label elements nets model_text voltage} {
  lassign $nets driven held
  set text "V${label}a ${label}_a 0 [dict get $voltage $driven] ac 1\n"
  append text "V${label}b ${label}_b 0 [dict get $voltage $held]\n"
  set index 0
  foreach element $elements {
    lassign [dict get $element nodes] first second
    set ends [expr {$first eq $driven ? "${label}_a ${label}_b" : "${label}_b ${label}_a"}]
    set extra [lrange [dict get $element nodes] 2 end]
    set params ""
    foreach {key value} [dict get $element params] {
      append params " $key=[number $value]"
    }
    append text "X${label}_$index $ends [lmap net $extra {expr {$net eq "vss" ? 0 : $net}}] $model_text$params\n"
    incr index
  }
  return $text
}
append deck [part_lines rl $load_parts {lp vdd} rppd $voltage]
append deck [part_lines rg $bias_parts {gp vbnc} rppd $voltage]
append deck [part_lines cc $c1_parts {gp inp} cap_cmim $voltage]
append deck "Vlla ll_a 0 0 ac 1\nXll ll_a 0 ind_q10 l=[number [dict get $inductors load]]\n"
append deck "Vlca lc_a 0 0 ac 1\nXlc lc_a 0 ind_q10 l=[number [dict get $inductors choke]]\n"

append control "ac lin 1 $part_freq $part_freq\n$capacitance_control"
foreach label {rl rg cc ll lc} {
  append control "let y_$label = -i(v${label}a)\n"
  foreach {part expression} [list g real(y_$label) b imag(y_$label) zr real(1/y_$label) zi imag(1/y_$label)] {
    set key ${label}_$part
    append control "let $key = $expression\necho \"$key = \$&$key\"\n"
    lappend keys $key
  }
}

append control "ac lin 1 $loss_freq $loss_freq\n$loss_control"

set parts [run_deck devices "* nailna model bench, devices and parts, $corner
.include $header
.include $netlist
$deck
.control
$control.endc
.end
" $keys]

# ------------------------------------------------------------------------------
# Powered-down current and bias settling
# ------------------------------------------------------------------------------

# The analog blocks as the top level wires them, EN_A and FC driven by the
# deck, with the core and its loads on their own supply net.
proc analog_blocks {supply core_supply} {
  global inductors
  set choke [number [dict get $inductors choke]]
  set load  [number [dict get $inductors load]]
  return "Xbias   en_a vbcg_raw vbnc_raw vbsf_raw $supply 0 cgm_bias
Xpd     en_a fc vbcg_raw vbnc_raw vbsf_raw vbcg vbnc vbsf vcas $supply 0 pd_switch
Xcore   inp inn lp ln vbcg vbnc vcas $core_supply 0 lna_core
Xbuf    lp ln outp outn vbsf en_a $supply 0 sf_buffer
XLSP    inp   0     ind_q10 l=$choke
XLSN    inn   0     ind_q10 l=$choke
XLLP    $core_supply  lp    ind_q10 l=$load
XLLN    $core_supply  ln    ind_q10 l=$load
Rsp     inp   src   50
Rsn     inn   src   50
CLP     outp  0     200f
CLN     outn  0     200f"
}

# Powered down, in two parts whose currents add: the analog blocks with EN_A
# and FC low at their operating point, and the sequencer held in reset by EN
# with the clock running, averaged over two clock periods after the first
# three. Their sum read 1.2% above a transient of the whole circuit at tt and
# 0.1% below the powered-down bench at ff_hot, at a sixth of the first's cost.
set pd [run_deck powerdown "* nailna model bench, powered down, $corner
.include $header
.include $netlist
.include $cells
VDDA    vdda  0     {vdd}
VDDB    vddb  0     {vdd}
VLOW    low_s 0     0
XBEN    en_a  low_s vddb 0 sg13g2_buf_1
XBFC    fc    low_s vddb 0 sg13g2_buf_1
[analog_blocks vdda vdda]
.control
set num_threads=1
op
let analog_ua = -1e6*i(vdda)
echo \"pd_analog_ua = \$&analog_ua\"
.endc
.end
" {pd_analog_ua}]

set pd [dict merge $pd [run_deck sequencer "* nailna model bench, sequencer in reset, $corner
.include $header
.include $cells
.include [file join $root build seq nailna_seq.spice]
VDDS    vdds  0     {vdd}
VDDB    vddb  0     {vdd}
VLOW    low_s 0     0
VRST    rst_s 0     {vdd}
VCLK    clk_s 0     pulse({vdd} 0 5n 100p 100p 15.525n 31.25n)
XBEN    en    low_s vddb 0 sg13g2_buf_1
XBRST   rst_n rst_s vddb 0 sg13g2_buf_1
XICLK   clk   clk_s vddb 0 sg13g2_inv_1
Xseq    clk rst_n en en_a fc ready vdds 0 nailna_seq
.control
set num_threads=1
save i(vdds)
tran 1n 156.25n
meas tran seq_avg avg i(vdds) from=93.75n to=156.25n
let seq_ua = -1e6*seq_avg
echo \"pd_seq_ua = \$&seq_ua\"
.endc
.end
" {pd_seq_ua}]]

# The analog blocks without the sequencer, EN_A and FC from kit buffers, the
# core on its own supply so that its current can be followed. One run holds FC
# high until the current has settled, which gives its final value, and one
# holds FC low, which needs to run only past 63% of it.
set settle_on   10e-9
set settle_fast 300e-9
set settle_slow 500e-9
set settle [run_deck settle "* nailna model bench, bias settling, $corner
.include $header
.include $netlist
.include $cells
.param fclevel = {vdd}
VDD     vdd   0     {vdd}
VDDC    vddc  0     {vdd}
VDDB    vddb  0     {vdd}
VEN     en_s  0     pwl(0 0 $settle_on 0 [expr {$settle_on + 100e-12}] {vdd})
VFC     fc_s  0     pwl(0 0 $settle_on 0 [expr {$settle_on + 100e-12}] {fclevel})
XBEN    en_a  en_s  vddb 0 sg13g2_buf_1
XBFC    fc    fc_s  vddb 0 sg13g2_buf_1
[analog_blocks vdd vddc]
.control
set num_threads=1
save i(vddc)
tran 100p $settle_fast 0 1n
let core = -i(vddc)
wrdata settle_fc.txt core
alterparam fclevel = 0
reset
tran 100p $settle_slow 0 1n
let core = -i(vddc)
wrdata settle_slow.txt core
echo \"settle_done = 1\"
.endc
.end
" {settle_done}]

proc wave {path} {
  if {[catch {read_wave $path} wave]} {
    fail $wave
  }
  return $wave
}

# final core current: the mean of the last fifth of the FC run, flat within 0.5%
proc final_current {wave} {
  set end [lindex $wave end-1]
  set values {}
  foreach {time value} $wave {
    if {$time >= 0.8 * $end} {
      lappend values $value
    }
  }
  set final [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
  if {$final <= 0.0 || [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] > 0.005 * $final} {
    fail "the core current has not settled [expr {$end * 1e9}] ns after EN_A with FC high"
  }
  return $final
}

# time from EN_A to the given fraction of the final core current, in ns
proc crossing {wave start final fraction label} {
  set target [expr {$fraction * $final}]
  set previous_time 0.0
  set previous_value 0.0
  foreach {time value} $wave {
    if {$time > $start && $value >= $target} {
      set part [expr {($target - $previous_value) / ($value - $previous_value)}]
      return [expr {($previous_time + $part * ($time - $previous_time) - $start) * 1e9}]
    }
    set previous_time $time
    set previous_value $value
  }
  fail "with FC $label the core current never reached [format %.1f [expr {100 * $fraction}]]% of its final value"
}

# The rise is S-shaped: a delay, then close to a first-order tail. Each time
# constant is the time from 1 - 1/e to 1 - 1/e^2 of the final current, and
# the delay puts the first of these crossings where it was seen with FC high.
set fast_wave [wave settle_fc.txt]
set slow_wave [wave settle_slow.txt]
set final     [final_current $fast_wave]
set fast_63   [crossing $fast_wave $settle_on $final [expr {1.0 - exp(-1.0)}] high]
set fast_86   [crossing $fast_wave $settle_on $final [expr {1.0 - exp(-2.0)}] high]
set slow_63   [crossing $slow_wave $settle_on $final [expr {1.0 - exp(-1.0)}] low]
set slow_86   [crossing $slow_wave $settle_on $final [expr {1.0 - exp(-2.0)}] low]
set tau_fc    [expr {$fast_86 - $fast_63}]
set tau_slow  [expr {$slow_86 - $slow_63}]
set delay     [expr {max(0.0, $fast_63 - $tau_fc)}]

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

proc role_sum {parts geometry role var} {
  set total 0.0
  foreach {index count} [dict get $geometry $role] {
    set total [expr {$total + $count * [dict get $parts ${role}_${index}_$var]}]
  }
  return $total
}

proc device_params {parts geometry role names} {
  set values {}
  foreach name $names {
    if {$name eq "rg"} {
      set conductance 0.0
      foreach {index count} [dict get $geometry $role] {
        set conductance [expr {$conductance + $count / [dict get $parts ${role}_${index}_rg]}]
      }
      set value [expr {1.0 / $conductance}]
    } elseif {[string match {[cd]??} $name]} {
      set value [role_sum $parts $geometry $role $name]
      set name [string index $name 0]_[string range $name 1 end]
    } else {
      set value [role_sum $parts $geometry $role $name]
    }
    lappend values ${name}_$role $value
  }
  return $values
}

set omega [expr {2.0 * acos(-1.0) * $part_freq}]
set params [list temp_k $temp_k rs 50.0]
lappend params l_choke  [expr {[dict get $parts lc_zi] / $omega}]
lappend params r_choke  [dict get $parts lc_zr]
lappend params l_load   [expr {[dict get $parts ll_zi] / $omega}]
lappend params r_load_l [dict get $parts ll_zr]
lappend params r_load   [expr {1.0 / [dict get $parts rl_g]}]
lappend params c_load   [expr {[dict get $parts rl_b] / $omega}]
lappend params c1       [expr {[dict get $parts cc_b] / $omega}]
lappend params r_gate_bias [expr {1.0 / [dict get $parts rg_g]}]
lappend params c_gate_bias [expr {[dict get $parts rg_b] / $omega}]
lappend params c_mixer 200e-15

set matrix {cdd cdg cds cgd cgg cgs csd csg css ddd ddg dds dgd dgg dgs dsd dsg dss}
foreach role {m1 m3 m5 mf} {
  lappend params {*}[device_params $parts $geometry $role [list gm gmb gds sid {*}$matrix]]
}
lappend params {*}[device_params $parts $geometry m5 {rg}]
lappend params {*}[device_params $parts $geometry ms {gm gmb gds cdd sid}]
lappend params {*}[device_params $parts $geometry mw {gds}]

# Extracted wiring, folded into the half circuit. A capacitor between a node
# and its own twin counts twice to ground. Each pair is the mean of its P and
# N copies, and the nets that the model holds at AC ground take the rest.
set half {
  inp {inp +}  inn {inp -}  gp {gp +}  gn {gp -}  xp {xp +}  xn {xp -}
  lp {lp +}  ln {lp -}  outp {out +}  outn {out -}
}
set nodes {inp gp xp lp out}
foreach a $nodes {
  set wire(cw_$a) 0.0
  foreach b $nodes {
    set wire(cm_${a}_$b) 0.0
    set wire(cx_${a}_$b) 0.0
  }
}
foreach cell {lna_core sf_buffer} {
  foreach element [dict get $leaves $cell] {
    if {[dict get $element kind] ne "C"} {
      continue
    }
    lassign [dict get $element nodes] one two
    set value [expr {0.5 * [dict get $element value]}]
    set known_one [dict exists $half $one]
    set known_two [dict exists $half $two]
    if {!$known_one && !$known_two} {
      continue
    }
    if {!$known_two || !$known_one} {
      set node [lindex [dict get $half [expr {$known_one ? $one : $two}]] 0]
      set wire(cw_$node) [expr {$wire(cw_$node) + $value}]
      continue
    }
    lassign [dict get $half $one] node_one sign_one
    lassign [dict get $half $two] node_two sign_two
    if {$node_one eq $node_two} {
      if {$sign_one ne $sign_two} {
        set wire(cw_$node_one) [expr {$wire(cw_$node_one) + 4.0 * $value}]
      }
      continue
    }
    if {[lsearch $nodes $node_one] > [lsearch $nodes $node_two]} {
      lassign [list $node_one $node_two] node_two node_one
    }
    set kind [expr {$sign_one eq $sign_two ? "cm" : "cx"}]
    set key ${kind}_${node_one}_$node_two
    set wire($key) [expr {$wire($key) + $value}]
  }
}
foreach a $nodes {
  lappend params cw_$a $wire(cw_$a)
}
foreach a $nodes {
  foreach b [lrange $nodes [expr {[lsearch $nodes $a] + 1}] end] {
    lappend params cm_${a}_$b $wire(cm_${a}_$b) cx_${a}_$b $wire(cx_${a}_$b)
  }
}

lappend params i_active_ua [expr {1e6 * [dict get $op op_supply]}]
lappend params i_pd_ua     [expr {[dict get $pd pd_analog_ua] + [dict get $pd pd_seq_ua]}]
lappend params tau_fc_ns   $tau_fc
lappend params tau_slow_ns $tau_slow
lappend params delay_ns    $delay

set text "# generated by model/model_bench.tcl (signoff sim signoff/nailna.toml model --corner $corner), do not edit\n"
append text "# corner $corner, [number $vdd] V, [number [expr {$temp_k - 273.15}]] C, from [file tail $netlist]\n"
foreach {name value} $params {
  if {![string is double -strict $value] || $value != $value} {
    fail "parameter $name is not a number: $value"
  }
  append text [format "%-12s %.6e\n" $name $value]
}
write_file nailna_params.txt $text

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

set sources [list [file join $root model nailna_model.sv] [file join $root model nailna_model_run.sv]]
if {[catch {exec iverilog -g2012 -o model_run.vvp {*}$sources >& iverilog.log}]} {
  fail "iverilog failed (log in [file join $dir iverilog.log])"
}
if {[catch {exec vvp -n model_run.vvp +nailna_params=nailna_params.txt >& model.log}]} {
  fail "the model run failed (log in [file join $dir model.log])"
}
set model_keys {ipd_ua settled_gap_db supply_ua gain_3g5_db nf_3g5_db gain_5g_db nf_5g_db gain_7g_db nf_7g_db}
if {[catch {read_figures model.log $model_keys} model]} {
  fail $model
}

# ------------------------------------------------------------------------------
# Gain at READY, sequencer RTL around the model
# ------------------------------------------------------------------------------

# The enable leads are those of the sequencer testbench: 1 ns ahead of a
# rising clk edge, 1 ns after one, 1 ns before a falling edge, and a sweep in
# 0.25 ns steps over the period. The shortest lead gives the shortest fast
# charge and so the largest gap.
set clock_period 31.25
set leads [list 1.0 [expr {$clock_period - 1.0}] [expr {$clock_period / 2 + 1.0}]]
for {set step 1} {$step < 125} {incr step} {
  lappend leads [expr {$clock_period - 0.25 * $step}]
}
write_file ready_leads.txt "[join $leads \n]\n"

set sources [list [file join $root rtl nailna_seq.sv] [file join $root model nailna_model.sv] \
                  [file join $root model nailna_ready_tb.sv]]
if {[catch {exec iverilog -g2012 -o ready.vvp {*}$sources >& iverilog_ready.log}]} {
  fail "iverilog failed on the READY testbench (log in [file join $dir iverilog_ready.log])"
}
if {[catch {exec vvp -n ready.vvp +nailna_params=nailna_params.txt +leads=ready_leads.txt >& ready.log}]} {
  fail "the READY run failed (log in [file join $dir ready.log])"
}
if {[catch {read_figures ready.log {ready_wakes ready_gap_db ready_gap_lead_ns}} ready]} {
  fail $ready
}
if {[dict get $ready ready_wakes] != [llength $leads]} {
  fail "the READY run woke [dict get $ready ready_wakes] times for [llength $leads] leads"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set figures {}
foreach {tag frequency} $frequencies {
  set error [expr {abs([dict get $model gain_${tag}_db] - [dict get $op ref_${tag}_db])}]
  dict set figures gain_err_${tag}_db $error
}
puts [format "gain_err_db = %.4f" [dict get $figures gain_err_5g_db]]
puts [format "gain_err_3g5_db = %.4f" [dict get $figures gain_err_3g5_db]]
puts [format "gain_err_7g_db = %.4f" [dict get $figures gain_err_7g_db]]
foreach {tag frequency} $frequencies {
  puts [format "gain_%s_db = %.4f" $tag [dict get $model gain_${tag}_db]]
  puts [format "gain_ref_%s_db = %.4f" $tag [dict get $op ref_${tag}_db]]
}
puts [format "nf_5g_db = %.4f" [dict get $model nf_5g_db]]
puts [format "nf_3g5_db = %.4f" [dict get $model nf_3g5_db]]
puts [format "nf_7g_db = %.4f" [dict get $model nf_7g_db]]
puts [format "supply_ma = %.4f" [expr {1e-3 * [dict get $model supply_ua]}]]
puts [format "ipd_ua = %.4f" [dict get $model ipd_ua]]
puts [format "tau_fc_ns = %.3f" $tau_fc]
puts [format "tau_slow_ns = %.3f" $tau_slow]
puts [format "delay_ns = %.3f" $delay]
puts [format "ready_gap_db = %.4f" [dict get $ready ready_gap_db]]
puts [format "ready_gap_lead_ns = %.3f" [dict get $ready ready_gap_lead_ns]]
