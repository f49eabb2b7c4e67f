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

The gate resistor RG1 (10 kohm) sets the DC level of the M5 gate from VBNC. Its corner with C1 is near 18 MHz, so it is an open circuit in the band and is left out of α.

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

The table below gives the sizes of the RF path as drawn in the schematics. The operating points are from the same runs, at tt (1.2 V, 27 C) and ss_hot.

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
