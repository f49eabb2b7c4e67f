* nailna two-tone intermodulation, whole circuit enabled
* ==============================================================================
* iip3.sp  two tones 100 MHz apart at two levels, spectra in meas.iip3
* ==============================================================================

* tone levels, available power of each tone from the differential source
* Each run writes the level it ran at to level.txt, and the deck writes the
* tone frequencies after them, where meas.iip3 reads them.
.param pavail_low  = -40
.param pavail_high = -34
.param pavail_dbm  = {pavail_low}
.param rsource     = 100
.param tone        = {sqrt(8 * rsource * 1m * pow(10, pavail_dbm / 10))}
.csparam pavail_dbm = {pavail_dbm}

* tone frequencies, on the 100 MHz grid so that 10 ns holds whole periods of both
.param tone_low  = 5.0e9
.param tone_high = {tone_low + 100e6}
.csparam tone_low  = {tone_low}
.csparam tone_high = {tone_high}

* Each run settles for settle, then records one 10 ns period. The record starts
* 1 ns early, so that meas.iip3 can check that the products no longer move.
* 5 ns: at ss_cold, with tones at 5.0/5.1 and at the gain peak 5.8/5.9 GHz,
* one-period windows starting anywhere from 4.5 to 10 ns read IIP3 within
* 0.015 dB of each other (design failure 53).
.param settle = 5n
.csparam record_start = {settle - 1n}
.csparam record_stop  = {settle + 10n}

* supply
VDD     vdd   0     {vdd}

* The sequencer is static through these runs, in its state after wake-up: EN
* high and the clock still, EN_A high and FC low. The bench therefore drives
* nailna_rf, the top level without its sequencer (build/top/nailna_rf.spice,
* made from ip/nailna.spice), from those two levels. With the sequencer's kit
* cells in the deck, and its flops held by .ic, a run took 2.4 times as long
* and read IIP3 within 0.001 dB at ss_cold (design failure 53).
VENA    en_a  0     {vdd}
VFC     fc    0     0

* two tones in series, differential 50 ohm source
Vlow    sp    smid  dc 0 sin(0 {tone} {tone_low})
Vhigh   smid  sn    dc 0 sin(0 {tone} {tone_high})
Rsp     sp    inp   {rsource / 2}
Rsn     sn    inn   {rsource / 2}

Xdut    vdd 0 inp inn outp outn en_a fc nailna_rf

* mixer input
CLP     outp  0     200f
CLN     outn  0     200f

* FC is held low from the operating point on. A sequencer left to the operating
* point could start with FC high and drop it a few ns later, which kicks the
* bias lines and leaves them drifting through the record (design failure 49).

.include ../build/top/nailna_rf.spice

.control
set num_threads=1
save outp outn

* Each run integrates with the trapezoidal rule, repeated after the reset.
* Gear at a 4 ps step damps the tank and read IIP3 0.49 dB low at 5.0 GHz and
* ss_cold, against 0.13 dB for the trapezoidal rule (design failure 51).

* lower level
option method=trap
tran 4p $&record_stop $&record_start 4p
linearize outp outn
let vout = v(outp) - v(outn)
wrdata iip3_low.txt vout
echo "pavail_low = $&pavail_dbm" > level.txt

* higher level from a fresh start
* Give alterparam one assignment a line, because ngspice takes only the first.
alterparam pavail_dbm = {pavail_high}
reset
option method=trap
tran 4p $&record_stop $&record_start 4p
linearize outp outn
let vout = v(outp) - v(outn)
wrdata iip3_high.txt vout
echo "pavail_high = $&pavail_dbm" >> level.txt
echo "tone_low = $&tone_low" >> level.txt
echo "tone_high = $&tone_high" >> level.txt
.endc
.end
