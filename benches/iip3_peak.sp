* nailna two-tone intermodulation at the in-band gain maxima
* ==============================================================================
* iip3_peak.sp  tones straddling each gain maximum, spectra in meas.iip3_peak
* ==============================================================================

* tone levels, available power of each tone from the differential source
.param pavail_low  = -40
.param pavail_high = -34
.param pavail_dbm  = {pavail_low}
.param rsource     = 100
.param tone        = {sqrt(8 * rsource * 1m * pow(10, pavail_dbm / 10))}
.csparam pavail_dbm = {pavail_dbm}

* gain sweep, and the maxima within max_window of the highest that get tones
.param band_low   = 3.5e9
.param band_high  = 7.0e9
.param sweep_step = 10e6
.param tone_grid  = 100e6
.param max_window = 1.0
.csparam band_low     = {band_low}
.csparam band_high    = {band_high}
.csparam sweep_points = {floor((band_high - band_low) / sweep_step + 0.5) + 1}
.csparam grid_steps   = {floor(tone_grid / sweep_step + 0.5)}
.csparam tone_grid    = {tone_grid}
.csparam max_window   = {max_window}

* tone frequencies, set to each pair in turn by the control section
.param tone_low  = 5.0e9
.param tone_high = {tone_low + tone_grid}
.csparam tone_low  = {tone_low}
.csparam tone_high = {tone_high}

* Each run settles for settle, then records one 10 ns period and 1 ns more
* ahead of it for the drift check of meas.iip3. 5 ns, as in the iip3 bench
* (design failure 53).
.param settle      = 5n
.param record_step = 4p
.csparam record_start  = {settle - 1n}
.csparam record_stop   = {settle + 10n}
.csparam record_step   = {record_step}
.csparam period_points = {floor(10n / record_step + 0.5)}

* supply
VDD     vdd   0     {vdd}

* As in the iip3 bench, the top level without its sequencer, nailna_rf, runs
* at the sequencer's static levels after wake-up, EN_A high and FC low.
VENA    en_a  0     {vdd}
VFC     fc    0     0

* two tones in series, differential 50 ohm source, 1 V ac for the sweep
Vlow    sp    smid  dc 0 ac 1 sin(0 {tone} {tone_low})
Vhigh   smid  sn    dc 0 sin(0 {tone} {tone_high})
Rsp     sp    inp   {rsource / 2}
Rsn     sn    inn   {rsource / 2}

Xdut    vdd 0 inp inn outp outn en_a fc nailna_rf

* mixer input
CLP     outp  0     200f
CLN     outn  0     200f

* The ac sweep and the transient runs share one operating point, with FC held
* low as after wake-up (design failure 49).

.include ../build/top/nailna_rf.spice

.control
set num_threads=1
save outp outn

* Vectors made before the first analysis sit in the constant plot, where the
* later plots still find them.
let tones     = vector(2)
let estimates = vector(2)
define amplitude(signal, instant, freq) 2 * sqrt(mean(signal * cos(2 * pi * freq * instant))^2 + mean(signal * sin(2 * pi * freq * instant))^2)

* ------------------------------------------------------------------------------
* Gain maxima
* ------------------------------------------------------------------------------

* Comparisons are written gt, ge and lt, because > after let is a redirection.
ac lin $&sweep_points $&band_low $&band_high
let gain = db(2 * (v(outp) - v(outn)))
wrdata iip3_peak_ac.txt gain

* the two highest maxima within the window
let last      = length(gain) - 1
let threshold = vecmax(gain) - $&max_window
let first     = -1
let second    = -1
let best      = -1e30
let runner    = -1e30
let k = 0
while k le last
  if k eq 0
    let peak = gain[0] gt gain[1]
  else
    if k eq last
      let peak = gain[k] gt gain[k - 1]
    else
      let peak = (gain[k] gt gain[k - 1]) and (gain[k] ge gain[k + 1])
    end
  end
  if peak and (gain[k] ge threshold)
    if gain[k] gt best
      let second = first
      let runner = best
      let first  = k
      let best   = gain[k]
    else
      if gain[k] gt runner
        let second = k
        let runner = gain[k]
      end
    end
  end
  let k = k + 1
end

let maxima = (first ge 0) + (second ge 0)
set maxima = "$&maxima"
echo "maxima = $maxima" > level.txt

* Tones of each maximum, the lower on the grid at or below it. The pair of a
* maximum at the band's upper edge ends there.
let top   = $&band_high - $&tone_grid
set pairs = 0
if first ge 0
  let max_1 = real(frequency[first])
  echo "max_1 = $&max_1" >> level.txt
  let pick = $&band_low + floor(first / $&grid_steps) * $&tone_grid
  if pick gt top
    let pick = top
  end
  let tones[0] = pick
  set pairs = 1
end
if second ge 0
  let max_2 = real(frequency[second])
  echo "max_2 = $&max_2" >> level.txt
  let pick = $&band_low + floor(second / $&grid_steps) * $&tone_grid
  if pick gt top
    let pick = top
  end
  if pick ne tones[0]
    let tones[1] = pick
    set pairs = 2
  end
end
echo "pairs = $pairs" >> level.txt

* ------------------------------------------------------------------------------
* Tone pairs at the lower level
* ------------------------------------------------------------------------------

* Each run integrates with the trapezoidal rule, as the iip3 bench does.
* Each run estimates its intercept from the last period as meas.iip3 reads it,
* to choose the pair that runs again at the higher level.
foreach run 1 2
  if $run le $pairs
    let pick = tones[$run - 1]
    alterparam tone_low = $&pick
    reset
    option method=trap
    tran $&record_step $&record_stop $&record_start $&record_step
    linearize outp outn
    let vout = v(outp) - v(outn)
    wrdata iip3_peak_{$run}.txt vout
    echo "pavail_low_$run = $&pavail_dbm" >> level.txt
    echo "tone_low_$run = $&tone_low" >> level.txt
    echo "tone_high_$run = $&tone_high" >> level.txt

    let points  = length(vout)
    let window  = vout[$&points - $&period_points, $&points - 1]
    let instant = time[$&points - $&period_points, $&points - 1]
    let lower = $&pavail_dbm + (db(amplitude(window, instant, $&tone_low)) - db(amplitude(window, instant, 2 * $&tone_low - $&tone_high))) / 2
    let upper = $&pavail_dbm + (db(amplitude(window, instant, $&tone_high)) - db(amplitude(window, instant, 2 * $&tone_high - $&tone_low))) / 2
    let estimate = lower
    if upper lt lower
      let estimate = upper
    end
    let estimates[$run - 1] = estimate
    echo "pair $run at $&tone_low Hz: intercept estimate $&estimate dBm"
  end
end

* ------------------------------------------------------------------------------
* Worse pair at the higher level
* ------------------------------------------------------------------------------

set worse = 1
if $pairs eq 2
  if estimates[1] lt estimates[0]
    set worse = 2
  end
end
if $pairs ge 1
  echo "worse = $worse" >> level.txt
  let pick = tones[$worse - 1]
  alterparam tone_low = $&pick
  alterparam pavail_dbm = {pavail_high}
  reset
  option method=trap
  tran $&record_step $&record_stop $&record_start $&record_step
  linearize outp outn
  let vout = v(outp) - v(outn)
  wrdata iip3_peak_slope.txt vout
  echo "pavail_slope = $&pavail_dbm" >> level.txt
  echo "tone_low_slope = $&tone_low" >> level.txt
  echo "tone_high_slope = $&tone_high" >> level.txt
end
.endc
.end
