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
