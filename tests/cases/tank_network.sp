* ==============================================================================
* tank_network.sp  linear tank networks around the cubic stand-in
* ==============================================================================

* The iip3_peak tests place these networks ahead of the cubic stage, and one of
* them behind it. Each network is a transconductance into tanks in series,
* read out through ideal sources, so a network ahead of the stage sets its
* input to gm Z(f) v(inp, inn) exactly. A network ahead has the bench's
* 100 ohm differential input, a network behind a high-impedance one.

.param tank_gm     = 10m
.param tank_flat   = 30
.param tank_1_freq = 4.6e9
.param tank_1_peak = 100
.param tank_1_q    = 6
.param tank_2_freq = 6.2e9
.param tank_2_peak = 90
.param tank_2_q    = 6

* parallel RLC, peak ohms at freq
.subckt tank top bottom freq=5e9 peak=100 quality=6
Rtank   top    bottom {peak}
Ltank   top    bottom {peak / (quality * 2 * 3.141592653589793 * freq)}
Ctank   top    bottom {quality / (peak * 2 * 3.141592653589793 * freq)}
.ends

* tank_1 alone
.subckt one_tank_ahead inp inn outp outn
Rdiff   inp    inn    100
Rcmp    inp    0      1meg
Rcmn    inn    0      1meg
Gdrive  0      top    inp inn {tank_gm}
Xtank   top    0      tank freq={tank_1_freq} peak={tank_1_peak} quality={tank_1_q}
Ep      outp   0      top 0 0.5
En      outn   0      top 0 -0.5
.ends

* tank_1 and tank_2
.subckt two_tanks_ahead inp inn outp outn
Rdiff   inp    inn    100
Rcmp    inp    0      1meg
Rcmn    inn    0      1meg
Gdrive  0      top    inp inn {tank_gm}
Xtank1  top    middle tank freq={tank_1_freq} peak={tank_1_peak} quality={tank_1_q}
Xtank2  middle 0      tank freq={tank_2_freq} peak={tank_2_peak} quality={tank_2_q}
Ep      outp   0      top 0 0.5
En      outn   0      top 0 -0.5
.ends

* tank_flat and tank_1
.subckt flat_tank_ahead inp inn outp outn
Rdiff   inp    inn    100
Rcmp    inp    0      1meg
Rcmn    inn    0      1meg
Gdrive  0      top    inp inn {tank_gm}
Rflat   top    middle {tank_flat}
Xtank   middle 0      tank freq={tank_1_freq} peak={tank_1_peak} quality={tank_1_q}
Ep      outp   0      top 0 0.5
En      outn   0      top 0 -0.5
.ends

* tank_flat and tank_2
.subckt flat_tank_behind inp inn outp outn
Rcmp    inp    0      1meg
Rcmn    inn    0      1meg
Gdrive  0      top    inp inn {tank_gm}
Rflat   top    middle {tank_flat}
Xtank   middle 0      tank freq={tank_2_freq} peak={tank_2_peak} quality={tank_2_q}
Ep      outp   0      top 0 0.5
En      outn   0      top 0 -0.5
.ends
