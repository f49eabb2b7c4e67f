nf_pad known-answer noise figure of a 3.01 dB resistive pad
* ==============================================================================
* nf_pad.sp  noise figure of a matched 3.01 dB differential pad
* ==============================================================================
* The pad runs at the circuit temperature and the source at 290 K, so the
* noise figure is 10 log10(1 + T / 290 K), 2.56 dB at -40 C and 3.49 dB at 85 C.

.temp 27

* ------------------------------------------------------------------------------
* Source, 100 ohm differential
* ------------------------------------------------------------------------------
Vsrc sp  sn  dc 0 ac 1
Rsp  sp  inp 50
Rsn  sn  inn 50

* ------------------------------------------------------------------------------
* Pad, one 50 ohm T section per side
* ------------------------------------------------------------------------------
Rp1  inp midp  8.57864
Rp2  midp outp 8.57864
Rp3  midp 0    141.421
Rn1  inn midn  8.57864
Rn2  midn outn 8.57864
Rn3  midn 0    141.421

* ------------------------------------------------------------------------------
* Load, 100 ohm differential
* ------------------------------------------------------------------------------
Rload outp outn 100 noisy=0

.control
set num_threads=1
op

* Source resistors to 290 K through dtemp. The temp= instance parameter reads
* 27 K high in noise and a dtemp={16.85-temper} expression gives no noise at all.
let dtp = 16.85 - @rsp[temp]
let dtn = 16.85 - @rsn[temp]
alter @rsp[dtemp] = dtp
alter @rsn[dtemp] = dtn

noise v(outp,outn) Vsrc lin 36 3.5e9 7e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
