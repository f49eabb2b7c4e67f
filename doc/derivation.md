# nailna: gm ratio of the cancelling pair

## 1. Topology

Each half of the core is a common-gate input device M1 (source at INP, gate at the decoupled VBCG line) under a cascode M3 that drives the load at LP. The cancelling device M5 senses INP through the coupling capacitor C1 and sinks its drain current from the opposite half's cascode node XN, so it drives LN. M2, M4 and M6 mirror this on the other half, with C2 equal to C1. The arrangement follows the cross-coupled pair of *A novel LNA with noise cancellation in 4–11.5 GHz bandwidth for UWB receivers* (Seyedi, Dehdasht-Heydari and Roshani), Section 3.1, where the noise of a common-gate device reaches both outputs with the same sign and cancels in the differential output.

The symbols used below are listed in the following table.

| Symbol | Meaning |
|---|---|
| Rs | source resistance of one half, 50 ohm |
| G1 | gm1 + gmb1 of M1, whose source moves with the signal while its body sits at VSS |
| gm5 | transconductance of M5, whose source and body are both at VSS |
| α | C1 / (C1 + Cgs5 + Cgd5 + Cw), the divider from INP to the gate of M5 |
| R | effective load at LP: the rppd load, the inductor's parallel loss and the cascode output in parallel |
| γ | channel noise coefficient |

The gate resistor RG1 (about 5 kohm) sets the DC level of the M5 gate from VBNC. Its corner with C1 is near 18 MHz, so it is an open circuit in the band and is left out of α.

## 2. Matching condition

At the resonance of the choke with the input node, the admittance looking into INP is G1 in parallel with small terms from the cascode output conductance and the load. Matching one half to Rs therefore needs

    G1 = gm1 + gmb1 = 1 / Rs = 20 mS.

The body term matters here. gmb1 is about 12% of gm1 at the operating point, so sizing M1 on gm1 alone would leave the input 1 dB off match.

## 3. Cancellation condition

Let the channel noise current i1 of M1 flow from drain to source. The current that leaves the source node divides between Rs and the device's own source admittance G1, so

    v(INP) = i1 Rs / (1 + G1 Rs),    i(drain of M1) = i1 / (1 + G1 Rs).

The drain current is drawn from LP through the cascode, giving v(LP) = -R i1 / (1 + G1 Rs). The same INP voltage reaches the gate of M5 through the divider α, and M5 draws α gm5 v(INP) from LN through M4:

    v(LN) = -R α gm5 Rs i1 / (1 + G1 Rs).

The noise of M1 is common mode at the output, and so cancels, when v(LP) = v(LN):

    α gm5 Rs = 1.

With the matching condition this gives the ratio

    gm5 / (gm1 + gmb1) = 1 / α = 1 + (Cgs5 + Cgd5 + Cw) / C1.

The signal adds differentially under the same conditions. With v(INP) = vs, M1 delivers v(LP) = +G1 R vs and M5 delivers v(LN) = -α gm5 R vs, so the core's differential gain over the available source voltage is

    Av = (G1 + α gm5) R = 2 R / Rs.

## 4. Noise left after cancellation

The noise of M5 itself reaches only LN and is not cancelled. Referred to the source, the pair M5 and M6 adds

    F5 - 1 = γ gm5 Rs = γ / α,

so a large C1 (α near 1) and a short channel with low excess noise are what keep this term down. The rppd loads add Rs / RL, and the buffer, cascodes, chokes and bias lines add the rest of the noise budget.

## 5. First sizes

These are the sizes of the first landing, simulated with the plain MOS model. The sizes with the RF model are in section 8.

The sizes below come from DC sweeps of sg13_lv_nmos at L = 0.13 um, Vds = 0.5 V and the typical corner (run in ngspice before the schematics were drawn, at 27 C).

| Item | Value | Reason |
|---|---|---|
| M1, M2 | W = 60 um, 24 fingers, 2.0 mA | G1 = gm + gmb near 20 mS, gm/Id near 9 |
| C1, C2 | 24 x 24 um cap_cmim, 864 fF | Cgs5 near 29 fF, so α = 0.96 |
| M5, M6 | W = 80 um, 32 fingers, 2.5 mA | gm5 near 22 mS = G1 / α |
| M3, M4 | W = 80 um, 32 fingers, 4.5 mA | low Vgs keeps M1 out of triode at ss_cold |
| RL1, RL2 | rppd 4 x 6 um, 390 ohm | R near 330 ohm, so Av near 22 dB in the core and Rs / RL = 0.13 |

The operating point of the schematic at the typical corner (1.2 V, 27 C), with the bias from cgm_bias and pd_switch, is printed by `make opoint`. That run gave the values in the following table.

| Quantity | Value |
|---|---|
| Id, gm, gmb of M1 | 1.99 mA, 17.1 mS, 2.09 mS (G1 = 19.2 mS) |
| Id, gm of M5 | 2.49 mA, 22.1 mS |
| Cgs5, Cgd5 | 29.8 fF, 0.6 fF (α = 0.96 with the 4 fF wire load) |
| gm5 / G1 | 1.15, against 1 / α = 1.04 |

The pair is slightly over-cancelled, which lowers the noise of M5 relative to the signal at the cost of a small residue from M1. The same run lists the output noise at 3.5 GHz by source. The source resistors give 43% of it and the cancelling pair 42%, the rppd loads 7%, the followers 2% and the cascodes 1%, while M1 and M2 give under 0.1%, so their noise is cancelled as derived.

## 6. Terms of the RF transistor model

The RF path uses the kit's RF MOS (`sg13_lv_nmos` with `rfmode=1`). Against the plain model it adds a gate resistance, a substrate network, junction resistors and non-quasi-static charge. The gate resistance of one instance is a fixed 40 ohm plus the poly term of its fingers divided by `ng`, so it falls only with the number of parallel instances n. The bulk and well resistors are 0.002 ohm m times `ng / w`, so they fall with the finger width. The induced gate noise is present in both modes, grows with the square of frequency and is partly correlated with the channel noise.

Let x = α gm5 Rs and g = G1 Rs, so that x = g = 1 is the exact cancellation of section 3 at the exact match of section 2. With equal loads the noise factor that M1 and M5 leave at the differential output, referred to the source, is

    F - 1 = [ γ1 gm1 Rs (1 - x)^2 + γ5,eff x (1 + g)^2 / α ] / (g + x)^2,

which is γ5 / α at x = g = 1. The residue of M1 falls as x approaches 1, while the weight of M5's own noise stays between 0.8 and 1.0 times 1 / α for x from 0.5 to 2 and g from 0.75 to 1, and is largest near x = g. The gm ratio therefore does little to the pair's own term. What a larger x buys is signal, because the gain rises as (g + x) / (1 + g), and every term that is not from M1 or M5 falls with its square.

The RF model widens γ5 to

    γ5,eff = γ5 + gm5 RG / n + (induced gate and substrate terms),

where RG is 40 ohm and n is the number of instances of M5. The gate resistance is in series with the gate of M5, whose other side is INP through C1, so its noise voltage reaches the drain as gm5 times itself and is not cancelled. The induced gate current of M5 flows into the impedance at GP, which is 1 / (jω C1) in series with Rs / (1 + g), so it is converted to a gate voltage in the same way and grows towards 7 GHz. The substrate resistors of each instance add a drain current through gmb and the junctions, and are set by the finger width.

## 7. Noise breakdown with RF devices

The breakdowns below come from the noise bench's own deck with the sweep replaced by `noise v(outp,outn) Vsrc lin 1 7e9 7e9 1`, whose points-per-summary argument makes ngspice print each device's terms. They are schematic figures at ss_hot (ss, 1.08 V, 85 C), 7 GHz, the worst point of the band. Each term is given as its share of the noise factor minus one, so the terms of a column add up to F - 1 within the small terms left out (chokes, gate-bias resistors, bias lines). The first column is the landed sizes with every RF device split into 8 instances (run s8 of the redesign, NF 5.31 dB). The second is the design in section 8 (run final2_fast, NF 4.87 dB).

| Source | Landed sizes, 8 instances | Section 8 sizes |
|---|---|---|
| M5 and M6, channel | 0.99 | 1.01 |
| M5 and M6, induced gate | 0.19 | 0.17 |
| M5 and M6, gate resistance | 0.13 | 0.11 |
| M5 and M6, substrate and junctions | 0.08 | 0.03 |
| M3 and M4 (cascodes) | 0.31 | 0.25 |
| RL1 and RL2 | 0.26 | 0.17 |
| MF1 and MF2 (followers) | 0.17 | 0.14 |
| MS1, MS2, MW1 and MW2 (sinks and switches) | 0.14 | 0.10 |
| M1 and M2 | 0.08 | 0.06 |
| load inductors | 0.02 | 0.02 |
| F - 1 | 2.39 | 2.07 |

The pair takes 58% and 64% of the noise in the two columns, and its channel term alone sets a floor near 1.0 at this corner. The 0.32 that was removed came from the changes in the following table, each measured on its own against the one before it at ss_hot (schematic, RF devices, noise bench).

| Change | NF at 7 GHz, ss_hot |
|---|---|
| landed sizes, 8 instances per RF device | 5.31 dB |
| M5 and M6 in 16 instances, C1 and C2 34 x 34 um | 5.12 dB |
| M5 and M6 at a higher current (over-cancelled, x near 1.1 at ss_hot) | 4.99 dB |
| M1, M3 and the followers in 4 instances, wider cascodes, load 8 nH with 470 ohm | 4.90 dB |
| single 5 um fingers on M5 and M6, C1 and C2 40 x 40 um, 9 nH chokes, larger sinks | 4.83 dB |
| 5 um fingers on M1 (ng = 3), 8.3 um fingers on M3 (ng = 3) | 4.68 dB |
| buffer widened and load retuned to 6.5 nH with 430 ohm for IIP3 | 4.71 dB |
| C1 and C2 back to 28 x 28 um and the VBNC feed doubled, for the gain at READY (section 8) | 4.87 dB |

The fingers matter because the cascode node XP carries the drains of M1 and M6 and the source of M3. An even finger count puts the outer (larger) diffusions of M3 on XP, and narrow fingers add perimeter and substrate resistance to every instance. At 7 GHz the capacitance of XP shunts the signal current of M1 and M6 and lets the cascode's own noise through, which is why the cascode term fell by a third although the cascodes now carry more current.

## 8. Sizes with the RF model

The table below gives the sizes of the RF path as drawn in the schematics before the changes of section 9, which replace the rows of C1 and C2, RL1 and RL2 and the load inductors. The operating points are from the same runs, at tt (1.2 V, 27 C) and ss_hot.

| Item | Value | Reason |
|---|---|---|
| M1, M2 | 4 instances of 15 um, ng = 3, L = 0.13 um | G1 = 20.8 mS at tt (2.2 mA), 16.5 mS at ss_hot; odd fingers keep the drain on XP small |
| M3, M4 | 4 instances of 25 um, ng = 3 | 6.1 mA at tt; low Vgs keeps M1 at Vds 0.30 V against a Vdsat of 0.22 V at ss_hot |
| M5, M6 | 16 instances of 5 um, ng = 1 | 40 / 16 ohm of gate resistance; 3.4 mA and 27.5 mS at tt, 2.5 mA and 21.0 mS at ss_hot |
| C1, C2 | 28 x 28 um cap_cmim, 1.18 pF | α = 0.85 at tt and 0.87 at ss_hot, measured as v(GP) / v(INP) with the Miller part of Cgd5; 40 x 40 um read 0.16 dB better but left the gain 2.5 dB short at READY |
| RL1, RL2 | rppd 4 x 5.8 um, about 380 ohm | the extracted core read IIP3 -12.08 dBm at ss_cold with 4 x 6.6 um (430 ohm); 5.8 um gives -10.65 dBm there at 0.04 dB of noise figure (4.84 dB at ss_hot, extracted) |
| load inductors | 6.5 nH (Q 10) | tank centred near 5.3 GHz, so 7 GHz keeps 18 dB of core gain at ss_hot |
| input chokes | 9 nH (Q 10) | Sdd11 below -13 dB at every corner |
| MF1, MF2 | 4 instances of 30 um, ng = 4 | 5.1 mA at tt; the lower Vgs lifts OUTP, so the sink stays out of triode on the IIP3 tones |
| MS1, MS2 | 84 um, ng = 28 (plain MOS) | 28 times the VBSF replica |
| MW1, MW2 | 108 um, ng = 36 (plain MOS) | 33 mV across the switch at ss_hot |
| MR2 (replica of M5) | 3.8 um, 1 finger, fed 176 uA | about 1/21 of M5 by width, for x = 1.17 at tt and 0.91 at ss_hot; the doubled feed charges VBNC, C1 and C2 within the fast-charge window |

At tt, x = 1.17 and g = 1.04, so the pair is over-cancelled by design. The sinks, switches and bias devices stay plain MOS, because their gates are decoupled bias lines and not on the signal path.

## 9. Margin at the slow, hot corner

The sizes of section 8 read 4.84 dB at 7 GHz at ss_hot on the capacitance-extracted core (run base_noise), and 20 fixed-seed mismatch samples there spread with a σ of 0.057 dB, one of them above the limit (*nailna plan: design review*, Review of the drawn core, finding G4). The resistance of the drawn RF path, which capacitance-only extraction drops, adds 0.04 to 0.09 dB. The design therefore carries two rows of its own at ss_hot, a noise figure of at most 4.7 dB and a 3σ figure over 20 mismatch samples of at most 5.0 dB, and was aimed at 4.6 dB on the capacitance-extracted core.

### 9.1 Breakdown on the extracted core

The breakdown of section 7 was repeated on the extracted core, with each instance classed by the nets of its terminals. The following table gives the shares of F - 1 at ss_hot and 7 GHz for the sizes of section 8 (run bd_base) and for the sizes below (run bd_final).

| Source | Section 8 sizes | Sizes of this section |
|---|---|---|
| M5 and M6, channel | 1.007 | 0.984 |
| M5 and M6, induced gate | 0.174 | 0.172 |
| M5 and M6, gate resistance | 0.116 | 0.117 |
| M5 and M6, substrate and junctions | 0.027 | 0.026 |
| M3 and M4 (cascodes) | 0.254 | 0.250 |
| RL1 and RL2 | 0.198 | 0.114 |
| MF1 and MF2 (followers) | 0.100 | 0.066 |
| MS1, MS2, MW1 and MW2 (sinks and switches) | 0.082 | 0.055 |
| M1 and M2 | 0.045 | 0.047 |
| load inductors, chokes and gate resistors | 0.038 | 0.048 |
| F - 1 | 2.046 | 1.884 |
| NF | 4.84 dB | 4.60 dB |

The pair takes 65% of the noise in the first column and 69% in the second, and its channel term alone stays near 1.0 whatever is done around it, as section 7 found. The loads, the buffer and the cascodes take 0.63 together, and these are the terms that the load and the gain can reach.

### 9.2 Levers

Each lever was first measured alone against the sizes of section 8, with the new values written into the extracted netlist of the section 8 layout. IIP3 at ss_cold was read with tones at -40 dBm each, at which level the specification's row is judged, from the iip3 deck with a 30 ns record, of which the last 10 ns period is kept. That record read -8.93 dBm for the section 8 sizes (run i40s_base_ss_cold) against -8.97 dBm from the bench's own 40 ns record. The results are listed in the following table.

| Change | NF, ss_hot | IIP3, ss_cold | Runs |
|---|---|---|---|
| none (section 8) | 4.837 dB | -8.93 dBm | base_ss_hot, i40s_base_ss_cold |
| RL1, RL2 4 x 10 um (about 670 ohm) | 4.693 dB | -15.67 dBm | rl100_ss_hot, i40_rl100_ss_cold |
| MR2 3.0 um, pair current up by a quarter, 1.5 mW | 4.779 dB | -10.04 dBm | mr2_30_ss_hot, i40s_m30_ss_cold |
| C1, C2 34 x 34 um | 4.760 dB | -9.11 dBm | c34_ss_hot, i40s_c34_ss_cold |
| loads 5.5 nH | 4.800 dB | not run | L55_ss_hot |
| loads 5.0 nH, RL 4 x 8 um, C1 and C2 34 x 34 um | 4.609 dB | -7.65 dBm | L50_rl80_c34_ss_hot, i40s_A_ss_cold |
| loads 5.0 nH, RL 4 x 10 um, C1 and C2 34 x 34 um | 4.560 dB | -8.97 dBm | L50_rl100_c34_ss_hot, i40s_L50rl100c34_ss_cold |
| loads 5.2 nH, RL 4 x 10 um, C1 and C2 34 x 34 um, RG 5 kohm | 4.588 dB | -10.40 dBm | L5.2_rl10.0_c34_rg5k_ss_hot, i40s_L52rl10.0_ss_cold |
| loads 5.2 nH, RL 4 x 12 um, C1 and C2 34 x 34 um, RG 5 kohm | 4.556 dB | -11.66 dBm | L5.2_rl12.0_c34_rg5k_ss_hot, i40s_L52rl12.0_ss_cold |

The load resistance is the strongest lever. The RL share falls as 1 / RL, and the buffer's shares fall with the square of the core's gain at 7 GHz. With the 6.5 nH loads, though, the tank peaks near 5.3 GHz, next to the IIP3 tones, so a longer resistor raises the gain there most. IIP3 at ss_cold fell by 1.4 dB for every dB of gain at the tones, so the 1.7 to 3 dB of room at -40 dBm could buy only a small part of the 0.14 dB that the longer resistor gives (design failure 40). A smaller load inductance moves the peak above the tones, and the longer resistor then raises the gain at 7 GHz, where the noise figure is worst, more than at 5 GHz. At 5.0 nH the gain at 3.5 GHz fell below the core's own 15 dB row (design failure 43). At 5.2 nH, 4 x 10 um holds that row and keeps 1.6 dB of IIP3 room, while 4 x 12 um would leave 0.3 dB.

The 5.5 mW of unused power was weighed on the cancelling pair, whose current sets x. Past x = g the pair's own weight falls only slowly, its channel term rose with the current, and the larger cascode current lowered the drain-source voltage of M1 at ss_cold, which cost 1.1 dB of IIP3 (design failure 41). The power was left unused, at 26.6 mW at tt.

Larger coupling capacitors raise α, which lowers the pair's channel term as 1 / α and its induced gate term with the impedance at GP. At 34 x 34 um they gave 0.08 dB, and 40 x 40 um a further 0.04 dB. The gate node then charges more slowly behind RG1 and RG2, and the gain step at READY grew (design failure 42). Halving the gate resistors brings the time constant below that of section 8 at 34 x 34 um and costs 0.02 dB, while at 40 x 40 um the step stayed at 0.32 dB. The VBNC filter in pd_switch was left at 16 kohm, because a shorter R2 gained less than the gate resistors did.

What remains is the pair: its channel, induced-gate and gate-resistance terms are 1.27 of the 1.884 left, and the levers on them (a wider or longer pair, more instances) are the ones of design failures 17 and 18 or need the pair drawn anew.

### 9.3 Changed sizes

The following table gives the items that changed from section 8, as drawn in lna_core and in the top level. Every other size is that of section 8. Sections 9.3 and 9.4 were run on the landed layout, before the RF path was redrawn, and section 9.5 gives the one change that the redrawn layout needed.

| Item | Value | Reason |
|---|---|---|
| RL1, RL2 | rppd 4 x 10 um, about 670 ohm | RL share down by 0.08 at ss_hot; IIP3 at ss_cold -10.43 dBm at -40 dBm per tone |
| load inductors | 5.2 nH (Q 10) | tank peak above the IIP3 tones, so the longer load raises the 7 GHz gain most; core gain 15.16 dB at 3.5 GHz at ss_hot |
| C1, C2 | 34 x 34 um cap_cmim, 1.73 pF, drawn as 2 x 2 units | α = 0.89 at tt and 0.91 at ss_hot, measured as in section 8 |
| RG1, RG2 | rppd 1 x 20 um, about 5 kohm | time constant with C1 near 9 ns, against 12 ns in section 8, for the gain at READY |

The capacitance-extracted core reads 4.60 dB at 7 GHz at ss_hot with these sizes (run f_noise_ss_hot). The bias and every current are unchanged, so the operating points of section 8 still hold, except that the lower series resistance of the 5.2 nH loads lifts LP and LN by about 15 to 25 mV.

### 9.4 Results

The figures of the new sizes are listed in the following table. Every run is `signoff sim` of one bench, with lna_core and sf_buffer simulated from their capacitance-extracted layouts and the other blocks from their schematics. IIP3 is given at -40 dBm per tone, from a copy of the iip3 deck with that level, and at the bench's -25 dBm.

| Row | Figure | Worst at | Limit | Runs |
|---|---|---|---|---|
| nf_margin | 4.60 dB | ss_hot | at most 4.7 dB | f_noise_ss_hot |
| nf_margin_mismatch | 4.74 dB (4.56 to 4.75 dB, σ 0.043 dB) | ss_hot | at most 5.0 dB (3σ) | f_noise_mc2_ss_hot |
| nf | 3.84, 3.32, 4.60, 3.17 and 4.43 dB | ss_hot | at most 5.0 dB | f_noise_CORNER |
| nf_mismatch | 3.83 to 3.89 dB | tt | at most 5.0 dB | f_noise_mc_tt |
| nf at the crossings of `flow/crossings.toml` | 4.64 dB (ss_rc_best), 3.11 dB (ff_rc_worst) | ss_rc_best | at most 5.0 dB | f_noise_ss_rc_best, f_noise_ff_rc_worst |
| gain | 15.40, 14.26, 13.98, 16.46 and 16.15 dB | ss_hot | at least 11 dB | f_ac_CORNER |
| s11 | -13.7 to -12.7 dB | ss_hot | at most -7 dB | f_sp_CORNER |
| k_min, delta_max | K 18.6 or more, abs(Delta) 0.423 or less | ff_hot, ss_cold | K at least 1, abs(Delta) below 1 | f_sp_CORNER |
| iip3, -40 dBm per tone | -8.24 dBm at tt, -10.43 dBm at ss_cold | ss_cold | at least -12 dBm | f_iip3m40_tt, f_iip3m40_ss_cold |
| iip3, -25 dBm per tone | -11.48 dBm at tt, -13.29 dBm at ss_cold | ss_cold | at least -12 dBm | f_iip3m25_tt, f_iip3m25_ss_cold |
| power | 26.6 mW | tt | at most 32 mW | f_power_tt |
| ipd | 0.79 uA | ff_hot | at most 5 uA | f_pd_ff_hot |
| startup | 496 ns | ss_cold | at most 1000 ns | f_startup_ss_cold |
| t_ready, ready_gain | 219.3 ns, 0.23 dB | ss_cold, tt | at most 300 ns, at most 0.5 dB | f_wake_tt, f_wake_ss_cold |
| function | 24.2 dB | ss_cold | at least 11 dB | f_wake_ss_cold |
| model_agree | 0.018 dB | tt | at most 0.5 dB | f_model_tt |
| core_gain, buffer_gain | 15.16 dB, -2.51 dB | ss_hot | at least 15 dB, at least -4 dB | f_core |

The noise figures are given in the order tt, ss_cold, ss_hot, ff_cold and ff_hot. Slow transistors at 1.08 V and 85 C with best-case resistors and capacitors read 4.64 dB, against 4.90 dB for the sizes of section 8, with the rppd loads about a fifth lower than at ss_hot (234 against 286 ohm/sq). The nf_margin row is held at ss_hot only, so that crossing keeps 0.06 dB below 4.7 dB. At -25 dBm per tone the output swing at ss_cold reaches the DC level of OUTP, so that figure is a large-signal ratio and misses the row, while the intercept at -40 dBm keeps 1.6 dB. The gain step at READY is 0.20 dB at ss_cold and 0.23 dB at tt. At tt it comes from the wake bench's trapezoidal integration at the clock edge that raises READY, and a run with Gear integration showed no dip at that moment (design failure 44). Only tt and ss_cold were run for the wake, startup at ss_cold, power at tt and pd at ff_hot.

### 9.5 Loads on the redrawn layout

The redrawn RF path (via arrays, gates contacted at both ends, rings) loads LP and LN with less loss than the landed one, so with the sizes of section 9.3 the tank's peak at ss_cold rose by 2 dB and the 5 GHz gain by 1.4 dB, and IIP3 at ss_cold read -13.77 dBm (design failure 45). The load inductors were therefore shortened from 5.2 to 4.8 nH, with RL1 and RL2 kept at 4 x 10 um. This moves the peak further above the IIP3 tones and lowers the 5 GHz gain by about 2 dB, while the gain at 7 GHz, where the noise figure is worst, rises. The core_ac bench, which held the loads at 5.2 nH with its 40 fF stand-in for the follower, now takes the extracted follower as its load.

The figures of the final sizes on the redrawn layout are listed in the following table. Each is from `signoff sim` of one bench at the five corners, lna_core and sf_buffer extracted with capacitance only (runs main/f_noise, main/f_ac, main/f_sp and main/f_iip3). The sign-off figures are those of the datasheet.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| NF, highest in band | 3.81 dB | 3.28 dB | 4.55 dB | 3.16 dB | 4.41 dB |
| NF over 20 samples, mean plus three sigma | | | 4.68 dB | | |
| Gain, lowest in band | 14.58 dB | 13.44 dB | 13.17 dB | 15.65 dB | 15.33 dB |
| Gain at 5 GHz | 23.45 dB | 22.96 dB | 22.65 dB | 24.02 dB | 23.73 dB |
| Sdd11, highest in band | -13.48 dB | -12.22 dB | -12.05 dB | -13.17 dB | -13.11 dB |
| IIP3 at -40 dBm per tone | -7.72 dBm | -10.23 dBm | -10.08 dBm | -6.58 dBm | -8.90 dBm |
| IM3 slope, -40 to -34 dBm | 3.11 | 3.16 | 3.10 | 3.11 | 3.11 |

The IIP3 figures of this table were read with Gear integration at a 4 ps step. On the trapezoidal rule that the iip3 bench now uses they read 0.22 to 0.35 dB higher, -7.44 dBm at tt and -9.88 dBm at ss_cold (design failure 51, CI run ci-467279b; the datasheet, section 6.2, gives the present figures).


## 10. Bias design current

The beta multiplier in cgm_bias sets the current of every bias branch. MA (0.625/0.13 um, one finger) is a diode, MB is eight fingers of the same size (K = 8) with RM (rppd, 1 x 26.04 um) in its source, and MC and MD mirror the two branches 1:1. With square-law devices of equal threshold the loop settles where the transconductance of MA is

    gmA = 2 (1 - 1/sqrt(K)) / RM = 1.293 / RM,

whatever the mobility, and each branch carries the current at which MA has this gm. The start-up bench compares its settled branch current with this design current.

The closed form I = 2 (1 - 1/sqrt(K))^2 / (µn Cox (W/L) RM^2) is not used. With the kit's low-field values (UO = 0.0456 m2/Vs, TOXO = 2.24 nm, so µn Cox = 703 uA/V2) it gives 5.4 uA at tt, about a quarter of the current at which MA reaches gmA, because velocity saturation and mobility reduction lower the effective β of a 0.13 um channel that much. The design current is therefore read from the kit's models of the two devices alone, outside the circuit, at each corner's process, resistor corner and temperature:

- RM alone at 1 V gives its resistance.
- MA alone as a diode (drain and gate together, source and bulk at VSS), swept in 0.5 mV steps of gate voltage, gives gm against drain current, and the design current is the drain current at which gm equals gmA.

No part of cgm_bias takes part, so a start-up that never lets go or a mirror that is wired wrong cannot move the design value. The figures are listed in the following table.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| RM | 6760 ohm | 7363 ohm | 7508 ohm | 6038 ohm | 6155 ohm |
| gmA | 191.3 uS | 175.6 uS | 172.2 uS | 214.1 uS | 210.1 uS |
| Design current | 22.18 uA | 17.82 uA | 21.18 uA | 23.97 uA | 27.97 uA |

The crossings of the ranges that `make crossings` runs (`flow/crossings.toml`) take their design current from the following table. The formula holds no supply term, so a corner run at the other supply keeps its value.

| Figure | ss_rc_best | ff_rc_worst | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|
| RM | 6155 ohm | 7363 ohm | 6700 ohm | 6831 ohm | 6700 ohm | 6831 ohm |
| gmA | 210.1 uS | 175.6 uS | 193.0 uS | 189.3 uS | 193.0 uS | 189.3 uS |
| Design current | 29.98 uA | 17.61 uA | 20.77 uA | 24.54 uA | 20.58 uA | 23.94 uA |

The formula holds only as well as its three assumptions, and each departure can be estimated from the loop equation gmA = 2 (1 - 1/sqrt(K)) / RM alone:

- MB's source sits I RM (0.12 to 0.20 V) above its bulk. With gmb near 15% of gm (section 2) its threshold rises by 20 to 30 mV, against an overdrive of MA near 0.24 V. To first order the current falls by 2 ΔVth / ((1 - 1/sqrt(K)) Vov), which is about 30%.
- MA runs in moderate inversion (gm/ID of 8 to 10 per volt). There gm RM rises from the square law's 1.29 towards ln K = 2.08 in weak inversion, so the same RM holds a larger current, by a similar amount and in the opposite direction.
- MC and MD see drain voltages up to 0.2 V apart, which moves the 1:1 mirror by a few percent.

The first two are of opposite sign and each near 30%, so the design current is a fair reference within 30% and no closer. The own row startup_current holds the settled branch current between 0.7 and 1.3 times the design current at every corner.
