# nailna: design failures

Each failure met while building the design is kept here with its cause and its fix.

## 1. Noise figure at the slow, hot corner

The first core (C1 and C2 of 384 fF, 280 ohm rppd loads) read 4.87 to 5.05 dB across the band at ss, 1.08 V, 85 C, against the 5.0 dB limit. The cause was the noise of the cancelling pair M5 and M6, which is not cancelled and grows as γ / α, together with 11% from the load resistors. C1 and C2 were raised to 864 fF (α from 0.93 to 0.96) and the loads to 390 ohm (Rs / RL from 0.18 to 0.13). The same run then read 4.20 to 4.54 dB, with the gain up by 2 dB. These figures come from the schematic with the replica bias fed by ideal currents, in a design run outside the project's benches.

*Superseded.* The sizes of this fix no longer stand. C1 and C2 are now 34 x 34 um and the loads 4 x 10 um of rppd (about 670 ohm) with 4.8 nH (sections 42 and 45).

## 2. Gain read low in the wake bench

The first wake bench read a 5 GHz gain of 14.4 dB where the AC bench gave 17.0 dB. The transient was run with a 50 ps maximum step, four points a cycle of the tone, and the solver lost amplitude. The maximum step is now 5 ps, and the same scenario read 17.0 dB.

*Superseded.* The wake benches now integrate with the trapezoidal method at `trtol=1`, whose step the truncation error holds small while the tone is on (section 44 and the benches' own notes).

## 3. Bench cells counted in the supply current

The bench's own clock inverter and enable buffers were first fed from the IP's supply, so their switching at 32 MHz would have been counted in the powered-down current. The bench cells now have their own supply (vddb), and only the IP's current flows through VDD.

## 4. Supply voltage in the power bench

The power bench first multiplied the supply current by the parameter vdd inside the control block, where ngspice cannot read a netlist parameter, and the run stopped with an error. The power is now averaged from the product of the supply current and v(vdd).

## 5. Replica currents short of the core's

The bias replicas were first fed 1/24, 1/32 and 1/16 of the core currents. They run with Vds = Vgs (0.61 to 0.82 V) while the core drains sit near 0.45 V, so at the same gate voltage the core devices drew less than their share and M1 settled near 1.8 mA instead of 2.0 mA. The feeds were raised to 94, 88 and 218 uA, which gives 2.0, 2.5 and 3.0 mA in the core at tt (0.43 mA for the whole bias).

## 6. VBCG late at the end of the fast charge

At ss, 1.08 V, -40 C, VBCG was still 5.4 mV short of its final value 94 ns after enable, because its 4 pF line is charged by a degenerated replica. A boost mirror now adds twice the VBCG feed while VBCG_RAW is below a sense threshold near 0.46 V, and is off in operation. The line is then within 0.83 mV at 94 ns at every corner, in a block testbench run outside the project with copies of the core devices as loads.

## 7. Fast-charge switch resistance at the slow, cold corner

The PMOS half of each fast-charge transmission gate first had its n-well at VDD. Near 0.6 V at ss, 1.08 V, -40 C, body effect tripled its resistance and VBCG fell behind. Each PMOS well is now tied to its _RAW node, so the layout needs a separate n-well for each switch.

## 8. Wide single PMOS fingers

A 48 um single-finger sg13_lv_pmos carried about 1% of the current of its 8-finger equivalent in the kit's PSP model. Every PMOS in the bias and power-down blocks uses fingers of 4 um or less.

## 9. Estimated wire loads refused by LVS

The first LVS of lna_core and sf_buffer stopped at once because the schematics hold the kit's cparasitic capacitors (XCW1 to XCW8 and XCW1 to XCW3), which LVS treats as ideal elements that no layout can match. The drawn leaves must lose them, since extraction gives the real wire loads. Until the schematics are changed, LVS was run against copies of the two netlists without the cparasitic lines, kept under build/layout/nowire.

*Superseded.* The cparasitic capacitors were taken out of lna_core and sf_buffer once they were drawn, and LVS now matches the layouts against the leaf netlists built from the schematics. No copies under build/layout/nowire are made.

## 10. Capacitor arrays left open

CD1, CD2 and CD3 are larger than the 30 um unit that the kit's cap_cmim generator draws, so each is drawn as a 2 by 2 array. The generator joins the units of a column only, and LVS found eight capacitors where the schematic has five, with the top plates of one column of each array open. A TopMetal1 bar now joins the columns along the top row of each array, and a Metal5 bar their bottom plates along the lower edge. When CD3 and CD2 were first placed 1 um below C1 and C2, the generator's TopMetal1 tabs, which stand 0.3 um beyond the plates, broke the 1.64 um TopMetal1 spacing (TM1.b); the gap is now 2.5 um.

## 11. Shorts between vertical routes in lna_core

Two shorts were found by LVS in the first drawings. The metal4 strap that joins the GP lines of the two cancelling rows was drawn 0.5 um from the VBCG riser, so the two 0.5 um wide lines touched. The VCAS line crossed the metal3 riser from LP to its load resistor on the left side. The VBCG riser now has its own column, and VCAS runs to its capacitor on the right side, where the riser from LN crosses nothing.

## 12. IIP3 read 6 dB high

The IIP3 bench drove each tone with 25.15 mV open circuit behind the 100 ohm differential source, which is -31.0 dBm available, while the measurement was told -25 dBm. Every IIP3 figure was therefore 6.0 dB high. The tone amplitude is now computed in the deck from one parameter, the available power per tone, and the deck writes that level beside its data for the measurement to read. A cubic stage of known intercept behind the bench's own source and load now reads within 0.2 dB. At tt and -25 dBm per tone the schematic reads -6.99 dBm, where the old bench printed -0.40 dBm.

## 13. Wake scenarios that never ran

The wake bench set each scenario's enable edges with one alterparam line holding several assignments, and ngspice 45 applies only the first of them. The second-burst and short-pulse scenarios therefore ran as a single burst enabled at 71.5 ns, and read exactly the figures of the first scenario (188.872 ns to READY at tt). Each parameter now has its own alterparam line, and a test rejects a bench line with more than one assignment. At tt the second burst then reads 188.8 ns to READY and the pulse 194.1 ns, both with a gain step under 0.02 dB.

## 14. Cascode finger width off the drawing grid

With the RF structure of lna_core (M3 and M4 as four instances of 25 um in 3 fingers), layout/core.tcl stopped at its check of the generator's outline. A finger of 25 / 3 um is not on the grid, so the generator drew 8.33 um, and the cell came out 3.3 nm shorter than the check expected, beyond its 3 nm tolerance. The script now rounds every finger width to 10 nm before it asks the generator for a device, so the check compares like with like and keeps its 3 nm tolerance. LVS accepts the 24.99 um drawn against the 25 um of the schematic, within its 1%.

## 15. CD1 over the bias risers

The same change made the transistor rows narrower (3 fingers per instance in place of 6 and 10, and single fingers in M5 and M6), while CD1 stayed 53 um wide in Metal5. The VBCG and VCAS risers were placed from the width of the rows, so the via stack from the VBCG riser to CD1's top plate would have landed inside CD1's Metal5 bottom plate, which is VSS, and the script stopped. The two risers are now placed at the larger of the old column and 1.5 um outside CD1's plate, mirrored about the centre line, and the gate resistors, C1 and C2, the loads, CD2 and CD3 move out with them.

## 16. Noise figure with the RF transistor model

With the kit's RF MOS on the landed sizes, each RF device split into 8 instances, the noise figure at ss_hot read 5.31 dB at 7 GHz (schematic, noise bench, run s8 of the RF redesign), against the 5.0 dB limit. The cause was the cancelling pair, whose channel, induced gate, gate-resistance and substrate noise is not cancelled and took 58% of the amplifier's own noise, with the cascodes, loads and buffer rising towards 7 GHz. The breakdown and the changes that brought the figure to 4.71 dB are in the derivation, sections 7 and 8.

## 17. Wide cancelling pair at a low current density

M5 and M6 were widened to 160 um (16 instances of 10 um) at about the same current, to move them towards moderate inversion and lower their channel noise coefficient. The noise figure at ss_hot rose to 5.74 dB at 7 GHz (run f1). The drains of M5 and M6 load the cascode nodes, and their larger gate capacitance lowered α, so the extra capacitance outweighed the lower excess noise. The pair was kept at 80 um.

## 18. Longer channel in the cancelling pair

M5 and M6 were drawn with L = 0.2 um (replica scaled with them) to lower the short-channel excess noise. The noise figure at ss_hot read 5.55 dB at 7 GHz (run f4), and 5.52 dB with the current raised to 2.9 mA (run f5). The longer gate added capacitance at GP, which lowered α, and lowered gm at a given current. The pair was kept at L = 0.13 um.

## 19. Cascodes narrowed to shrink the cascode node

M3 and M4 were narrowed from 80 um to 60 um to lower the capacitance of XP and XN. The noise figure at ss_hot rose from 5.00 to 5.09 dB (run i5), because the higher Vgs of the cascode pushed M1 towards triode and lowered gm3. The cascodes were widened to 100 um instead, and the node capacitance was cut with odd finger counts.

## 20. Cascode source and drain swapped

The cascode's terminals were swapped, so that the smaller inner diffusions of its even finger count sat on XP. The noise figure at ss_hot read 4.91 dB against 4.90 dB unswapped (run k1s), and the swap was dropped in favour of an odd finger count.

## 21. IIP3 at the slow, cold corner

With the noise figure at 4.68 dB at ss_hot, IIP3 at ss_cold read -12.4 dBm (run D2, iip3 bench, tones at -31.0 dBm available), against the -12 dBm limit. The core alone, measured across LP and LN in the same run, gave -8.5 dBm, so the buffer set the figure. At ss_cold the follower sink sits near 0.26 V and the tones swing it into triode. Larger sinks alone gave -11.9 and -12.0 dBm (runs V2 and V3). The followers were widened to 4 x 30 um and the EN switches to 108 um, which lifts OUTP, and the load tank was retuned from 8 nH to 6.5 nH, which lowers the 5 GHz peak of the gain. IIP3 at ss_cold then read -10.6 dBm (run X2).

*Superseded.* The load tank was changed again after this (sections 23, 40 and 45). The loads are now 4.8 nH.

## 22. Gain short at READY with large coupling capacitors

With C1 and C2 at 40 x 40 um (2.4 pF each), the wake bench read a gain step of 0.53 dB at tt and 2.47 dB at ss_cold when READY rose (run final_wake, schematic), against the 0.5 dB limit. The VBNC line charges CD3 and, through RG1 and RG2, both coupling capacitors. Its 88 uA feed slewed 6.7 pF for most of the fast-charge window, and after FC fell the line filter in pd_switch left a time constant near 100 ns. A transient of the EN-ahead case at ss_cold showed GP 171 mV short when FC fell and 86 mV short at READY (run diag_wake). With C1 and C2 at 28 x 28 um, GP was 15 mV short at READY (run diag_A). With the feed doubled at 40 x 40 um, it was 39 mV short (run diag_B). The design now uses 28 x 28 um and a doubled VBNC feed (MF2 of 30 units, MR2 of 3.8 um), which costs 0.16 dB of noise figure at ss_hot (4.87 dB, run final2_fast).

*Superseded.* C1 and C2 are now 34 x 34 um with the gate resistors halved (section 42).

## 23. IIP3 at the slow, cold corner on the extracted core

The first whole-circuit sign-off on the extracted core read an IIP3 of -12.08 dBm at ss_cold (tones at -25 dBm available), against the -12 dBm limit, while every other binding row held. The same bench at -31 and -37 dBm read -11.38 and -10.73 dBm, so the figure was not an artefact of the level. The load resistors were shortened from 4 x 6.6 um to 4 x 5.8 um (about 430 to 380 ohm), which lowers the 5 GHz gain peak by 0.8 dB. The extracted core then read -10.65 dBm at ss_cold and a noise figure of 4.84 dB at ss_hot, against 4.80 dB before (run rl58 of the integration, signoff sim of iip3, noise and ac at ss_cold and ss_hot).

*Superseded.* The load resistors are now 4 x 10 um with 4.8 nH (sections 40 and 45).

## 24. Clock gate lost in the stock flow's synthesis settings

The first run of the stock flow on the sequencer stopped in synthesis with "No such module: nailna_seq_clock_gate". SYNTH_KEEP_MODULES takes exact module names, and read_slang names each module after its instance (nailna_seq_clock_gate$nailna_seq.u_clock_gate). The flow now sets keep_hierarchy on the clock gate and the enable buffer in its canonicalize hook, by pattern, and the gate maps to one sg13g2_nand2b_1.

## 25. Sequencer die too small for the platform's power grid

With a 60 x 60 um die (25 um core), the floorplan stopped at the grid with PDN-0185, because the TopMetal straps (75.6 um pitch, 13.6 um offset) need a core about 54 um wide. A 56 um core, snapped to 52.9 um of rows, failed the same way. The cells also filled 93% of the small core. The die is now 95 x 95 um with a 60 um core, which the stock grid accepts, at 15% utilisation.

## 26. Gating check on the clock gate's enable

The first constraints bounded en into the clock gate's B pin with a max delay, and OpenSTA dropped it with STA-1551 ("not a valid endpoint"), because it infers no gating check on that cell. en's path into the gate therefore ends in no check. The constraint was removed, and the comment in the constraints states why the path needs none.

## 27. Routing check read faults after extraction

The first timing script ran drt's check_drc on 6_final.odb after extract_parasitics and read 86 violations (57 minimum-area on Metal2, 27 shorts on Metal3, 2 spacing), where the router had ended at 0. The same check on the same database without extraction read 0, and with extraction alone read 86, so extraction leaves the wires in a state that the checker misreads. The check now runs before extraction.

## 28. Flow figures not read by signoff

The first `signoff sim` of the flow bench (run try1) read no figure, because the script printed flow.setup_slack_ns and the like, while signoff expects the name without the bench's prefix and adds it itself. The script now prints setup_slack_ns, hold_slack_ns and route_violations, and the rows were met in run try2.

## 29. RF transistor capacitances from the operating point

The model's device capacitances were first to come from the operating-point values of the kit's RF MOS (`cgs`, `cgd`, `cgb` and their overlap and junction parts). A standalone 5 um finger of M1 at the tt operating point summed to 3.9 fF of gate capacitance in those values, while a 100 MHz AC analysis of the same device read 5.8 fF. With `rfmode=1` the non-quasi-static model keeps most of the channel charge out of the operating-point capacitances. The model bench now reads each device's full capacitance matrix (drain, gate and source, bulk at ground) from a 100 MHz AC analysis of three copies, each driven on one terminal, and keeps gm, gmb and gds from the operating point, which the same AC analysis confirmed within 0.1%.

## 30. Model run crashed in Icarus

The first model run ended in a segmentation fault of vvp with no output. Icarus 13 crashes when a task writes an output argument into an array element, which the back substitution of the node equations did. The result now goes through two scalars and is then stored.

## 31. Model gain 0.3 to 0.4 dB high with quasi-static devices

With gm, gmb and gds from the operating point and the capacitances from 100 MHz, the model read 0.34 dB above the extracted circuit at 5 GHz at tt and 0.40 dB at ss_hot, and 0.30 dB at 7 GHz, inside the 0.5 dB limit but with little margin. The same bench with every device switched to `rfmode=0` agreed within 0.05 dB at all three frequencies, and with the standalone devices' own admittances at 3.5, 5 and 7 GHz in place of the quasi-static ones the model agreed within 0.01 dB. The cause is the real part of the RF MOS admittances, which grows with the square of frequency (gate resistance and non-quasi-static charge) by 0.1 to 2% of each entry at 5 GHz. These changes are amplified at the cascode node, whose current is the difference of two large terms, and at the tank near resonance. M3 gave 0.17 dB of the error and the followers 0.12 dB. Each device now carries a loss matrix, the change of the real part of its admittance between 100 MHz and 1 GHz divided by the change of the square of the angular frequency. Its coefficients stayed within 1% from 3.5 to 7 GHz, so no parameter is read in the band. The model then agreed within 0.01 dB at 5 GHz at every corner and within 0.04 dB at 3.5 and 7 GHz (*nailna: real-number model*, section 6).

## 32. Wake-up time constant from the 63% point

The bias settling was first fitted as a first-order lag whose time constant was the time from EN_A to 63% of the final core current, 37 ns with FC high at tt. The rise is S-shaped, a delay near 20 ns and then a tail of 17 ns, so by the model's own equations that fit put the gain 0.28 dB below its final value at READY (219 ns), where the wake bench reads a step of 0.03 dB. The model now has a delay and two tail time constants, each taken from the time between 63% and 86% of the final current, with FC held high and held low.

## 33. Floating-net resistors in the extracted netlist

The model bench's netlist reader first stopped on `Rfloat0 net_29_75_n11_19 0 1e15` in the extracted lna_core, a resistor that signoff adds to hold a floating net. The reader now accepts resistors as well as capacitors and subcircuit calls, and still rejects any other element.

## 34. Model IIP3 from the input pair alone

The first IIP3 of the model took the cubic terms of M1 and M5 only and read +16.2 dBm at tt and 5 GHz, 24 dB above the iip3 bench's -7.8 dBm, because the distortion of the circuit does not come from the input pair. The cubic terms of M3 (against its drain) and of the followers were added, each carried to the output by the model's own transfer. The model then reads -15.0 dBm at tt, but 1.4 to 28 dB below the transistors over the corners (-37.1 dBm against -9.3 dBm at ss_hot), because the second-order interaction and the cross terms that the circuit cancels are not carried. The model's IIP3 stays a recorded figure, not a prediction, and the model document says so.

*Superseded.* IIP3 was taken out of the model, its bench and its records, and IIP3 across the band is recorded on the transistors (`make record-iip3-band`, datasheet section 6).

## 35. IIP3 read past the small-signal range

The iip3 row was read with tones of -25 dBm available each, the level quoted in section 23. At ss_cold on the extracted core that level gave -10.65 dBm (run iip3/before_ss_cold), while -40 and -32 dBm gave -8.97 and -9.65 dBm with the third-order products rising 3.16 dB for each dB (*nailna plan: design review*, section "Review of the drawn core", finding G4b), so the -25 dBm figure was a large-signal ratio, and the load resistors of section 23 were shortened on it. The bench now runs its deck twice from a fresh start, at -40 and -34 dBm per tone, and the IIP3 row reads the lower level. A row of the project's own holds the IM3 slope between the two levels to 2.7 to 3.3 at every corner.

At -40 dBm a single 10 ns record did not give a stable figure. With the records starting at 10, 13 and 20 ns the intercept read -9.09, -9.54 and -8.93 dBm, and the spread did not shrink in records up to 60 ns (runs iip3/exp/A_m40_2p and iip3/exp/B2_m40_4p_60n, ngspice on the ss_cold deck of iip3/before_ss_cold with a longer transient, extracted). The bias lines still move by 0.15 to 0.37 mV between 10 and 40 ns (run iip3/exp/E_drift), and the products lie 62 dB below the tones, so the slowly drifting tones leak into the product bins of a rectangular window. The script now takes two periods under a window that ramps over one period at each end, whose transform has double zeros on the 100 MHz grid, and a linear drift of the tones no longer leaks. The figure then stays within 0.04 dB for any record start from 10 to 40 ns, and at -25 dBm the two windows agree within 0.01 dB. The earlier -8.97 dBm at -40 dBm was 0.28 dB high for this reason.

With that window, the former step and settling (2 ps, 20 ns) read -9.25 dBm at -40 dBm and -9.51 dBm at -34 dBm, a slope of 3.08 (runs iip3/exp/A_m40_2p and iip3/exp/C_m34_2p). The bench now uses 4 ps and 10 ns and reads -9.29 and -9.56 dBm, a slope of 3.08 (run iip3/after_ss_cold). One corner takes 5.9 minutes in `signoff sim` against 7.9 minutes before. At the five corners the bench reads -4.60 to -9.29 dBm at -40 dBm and slopes of 3.035 to 3.083 (run iip3/final_corners, extracted).

*Superseded in part.* The drift came from the sequencer's flops resolving after the operating point and dropping FC (section 49). The bench now holds the sequencer in its state after wake-up and reads one 10 ns period after 10 ns of settling with a rectangular window, checked for drift by a second window 1 ns earlier.

## 36. Single cuts on the drawn RF path

The landed layout read a noise figure of 6.81 dB at ss_hot with both leaves extracted with wire resistance, against 4.84 dB with capacitance only, and its lowest gain in the band (at 7 GHz) fell from 15.56 to 12.26 dB (runs base_rc_noise_ss, base_c_ac_ss and base_rc_ac_ss in the layout run folder, extracted layout). The cause was the single via1 and via2 on every source and drain strip and the single-cut stacks at the plates and tracks. Grouping the terminals of all fingers in the netlist extracted with resistance gave 9.3 ohm from INP to the bottom plate of C1, 27.7 ohm from its top plate to the gates of M5, 16.2 ohm from INP to the sources of M1 and 7.5 ohm from VSS to the sources of M5, and in the buffer 12.2 ohm from OUTP to the followers' sources and 14.9 ohm from the sinks to the switches. With one leaf at a time extracted with resistance (runs base_rccore_ac_ss and base_rcbuf_ac_ss), dividing the wiring resistance of one net by 1000 in the deck showed where the 7 GHz gain went. The buffer's outputs gave back 0.86 dB, the core's VSS at the sources of the cancelling pair 0.75 dB, the buffer's VSS 0.47 dB, INP 0.29 dB and the cascode nodes 0.28 dB (run probe_buf, extracted layout). Source resistance degenerates the followers and the cancelling pair, so no single line was at fault. The layout was redrawn with the generator's via coverage on every strip and gate bar, gates contacted at both ends, bands and plates over the rows and landings on via arrays. The same paths now read 0.92, 0.89 and 0.80 ohm, and the noise figure with resistance is 4.92 dB at ss_hot against 4.81 dB with capacitance only, with the 7 GHz gain 0.3 dB lower (runs v7_c_noise_ss_hot, v7_rc_noise_ss_hot, v7_c_ac_ss_hot and v7_rc_ac_ss_hot, extracted layout).

## 37. Script's resistance count off by a factor of 2.6

The first redrawn layout's script printed 2.65 ohm from INP to the sources of M1, while the netlist extracted with resistance read 1.07 ohm for all of M1's source terminals together (run v1_rc_noise_ss, extracted layout). The script was wrong. It divided the via2 resistance by the cuts on one strip instead of those on all strips of the net, and where a net has two bands it kept the cuts of one band only, since Tcl's `dict lappend` had appended both counts to one flat list. Both were mended, and the script now reads 0.80 ohm against 0.89 ohm extracted, and 0.86 ohm against 0.92 ohm on the path to the gates of M5 (run v7_rc_noise_ss_hot).

## 38. Strip coupling from the redrawn layout

With via1 and metal2 over the full length of every strip, the first redrawn layout read a noise figure of 4.87 dB at ss_hot and a lowest gain of 14.67 dB, against 4.84 and 15.56 dB on the landed layout, both with capacitance only (run v1_c_noise_ss, extracted layout). The load node LP held 61 fF of wiring in lna_core and 29 fF in sf_buffer, against 27 and 12 fF before, and the cascode node XP 126 fF against 89 fF. Each strip's metal2 doubles its coupling to the strips of the other net (30 fF between LP and XP over M3), and the buffer's gate lines ran out to the ring of its widest row. Scaling the capacitances of LP back to the landed ones gave back 0.11 dB of noise figure, XP 0.07 dB and GP 0.04 dB (run probe_cap). The full-length metal2 stays, because a strip of M3 carries 1.40 mA at ff_hot. Each buffer row now has its own ring and 1 um gate heads, the metals above metal2 in the heads keep 0.75 um from the bands, and the input row has two bands instead of three. The layout then read 4.81 dB and 15.73 dB (run v7_c_noise_ss_hot and v7_c_ac_ss_hot, extracted layout).

## 39. Gate antenna ratio from joined capacitor plates

Joining the units of each capacitor array by one TopMetal1 sheet over the whole array put 3,100 um2 of TopMetal1 on the gates of M1 and M2 (15.6 um2) through CD1, and the kit's antenna check (`run_drc.py --antenna_only`) failed Ant.b on TopMetal1 for all 24 fingers, where the landed layout passed (run folder antenna). The top plates are now joined by a TopMetal1 bar through the top row of units, as the landed script did, and the check passes on both cells.

## 40. Longer load resistors alone

To lower the load and follower shares of the noise at ss_hot, RL1 and RL2 were lengthened from 4 x 5.8 um to 4 x 10 um (about 390 to 670 ohm) with the 6.5 nH loads kept. The noise figure at ss_hot fell from 4.84 to 4.69 dB, but IIP3 at ss_cold read -15.67 dBm with tones at -40 dBm each (run i40_rl100_ss_cold), against the -12 dBm limit. The tank peaks near 5.3 GHz, so the longer resistor raised the 5 GHz gain at ss_cold by 4.7 dB (run rl100_ss_cold), and IIP3 fell by 1.4 dB for each dB of gain there. The loads were retuned to 5.2 nH, which moves the peak above the tones and keeps most of the gain at 7 GHz (section 9 of the derivation). Both figures are from the extracted core with the new values written into its netlist.

*Superseded.* On the redrawn layout the loads became 4.8 nH (section 45).

## 41. Cancelling pair at a higher current

The unused power at tt was first spent on M5 and M6. MR2 was narrowed from 3.8 um to 3.0 um, which raises the pair's current by about a quarter (0.7 mA a side at ss_hot) and adds 1.5 mW there. The noise figure at ss_hot fell only from 4.84 to 4.78 dB (run mr2_30_ss_hot), because the pair's own channel term rose from 1.01 to 1.07 of F - 1 while the other terms fell by 0.10. IIP3 at ss_cold fell by 1.1 dB at -40 dBm per tone (run i40s_m30_ss_cold), because the larger cascode current lowers XP and so the drain-source voltage of M1. A narrower MR2 (2.6 um) read 4.78 dB as well (run mr2_26_ss_hot). The pair's current was left as it was. These figures are from the extracted core with the new values written into its netlist.

## 42. Gain at READY with 34 x 34 um coupling capacitors

With C1 and C2 at 34 x 34 um (1.73 pF) and the 10 kohm gate resistors, the EN-ahead scenario of the wake bench at ss_cold read a gain step of 0.38 dB at READY (run wk_c34_ss_cold), against 0.10 dB for the 28 x 28 um capacitors (run wk_base_ss_cold). GP charges from VBNC through RG1, whose time constant with C1 rose from 12 to 18 ns. GP was therefore still short when FC fell, drew charge from CD3 after that, and left VBNC 11 mV short at READY. Halving the VBNC filter resistor R2 in pd_switch gave 0.28 dB (run wk_c34_r2h_ss_cold). Halving RG1 and RG2 instead (1 x 20 um, about 5 kohm) gave 0.10 dB (run wk_c34_rg5k_ss_cold) at 0.02 dB of noise figure, and that was kept. At 40 x 40 um the same change read 0.32 dB, and 0.24 dB with R2 halved as well (runs wk_c40_rg5k_ss_cold and wk_c40_rg5k_r2h_ss_cold), so C1 and C2 stay at 34 x 34 um. These figures are from the extracted core with the new values written into its netlist, and the scenario was run alone.

## 43. Core gain with 5.0 nH loads

With 5.0 nH loads, RL1 and RL2 at 4 x 10 um and C1 and C2 at 34 x 34 um, the drawn core met DRC and LVS but read a core gain of 14.72 dB at ss_hot in the core_ac bench (run core1 of `signoff run signoff/core.toml`), against the 15 dB row. The tank centred higher, and the gain at 3.5 GHz fell with it. Longer chokes (10 and 11 nH) did not raise it. The loads are 5.2 nH, which reads 15.16 dB there (run core2).

*Superseded.* The 5.2 nH loads of this section read low only because core_ac loaded the core with the old follower's 40 fF. The bench now takes the extracted follower, and the loads are 4.8 nH (section 45).

## 44. Gain step at READY from the wake bench's integration

With the new loads, the wake bench read a gain step at READY of 0.23 dB at tt in every EN phase (run f_wake_tt), against 0.03 dB before. The bias lines were within 0.2 mV of their final values at READY. READY rises 0.4 ns after a clock edge, and the bench's trapezoidal integration (trtol=1) cuts its step at that edge. The 5 GHz amplitude across LP and LN then dipped by 0.25 dB for about 1 ns, in the fit window that starts at READY, with no common-mode disturbance (run wk_lr_save_tt). The EN-ahead scenario rerun up to 263 ns with Gear integration and a 5 ps step limit read the amplitude in that window within 0.001 dB of its value 3 ns earlier, where the trapezoidal run read 0.245 dB (run wk_lr_gear_tt). The artefact came with the loads alone, since the EN-ahead scenario read 0.23 dB with only RL1, RL2 and the load inductors changed and 0.007 dB with only C1, C2 and the gate resistors changed (runs wk_lr_tt and wk_crg_tt). The higher Q of the new tank is the likely reason, which was not examined further. The bench was left unchanged, because Gear at 5 ps takes about six times as long, and the bench's 0.23 dB stays inside the 0.5 dB row. Both runs are on the extracted core with the new values written into its netlist.

Resolved by the wake-integration record (`make record-wake-integration`, run wake-integration at commit 66876a6, extracted). The wake benches now keep the trapezoidal rule with breakpoints every 25 ps while the tone is on, and every scenario at every corner reads its step within 0.02 dB of a Gear run at a 5 ps step limit whose reference is on Gear as well (largest difference 0.019 dB, ss_hot, EN ahead). The steps now read -0.11 to -0.01 dB, and the gain after READY reads 0.67 dB lower at tt than before (23.59 dB), within 0.14 dB of the small-signal gain at 5 GHz. The record is in the datasheet, section 8.

## 45. IIP3 at ss_cold on the redrawn layout

The sizes of sections 40 to 44 were chosen on the landed layout. Drawn with the redrawn RF path, the same sizes read an IIP3 of -13.77 dBm at ss_cold with the iip3 bench at -40 dBm per tone (run main/iip3, all five corners, -13.29 dBm at ss_hot), against the -12 dBm limit, while the noise figure at ss_hot was 4.57 dB (run main/noise_sshot). The redrawn core loads LP with less lossy wiring, so the tank's peak at ss_cold rose from 27.8 to 29.8 dB at 5.6 GHz and the 5 GHz gain from 23.5 to 24.9 dB (runs nf/f_ac_ss_cold and main/ac). Six candidates were drawn and run at once, each with `make all layout` in its own work tree, the noise bench at ss_hot, ac at ss_cold and ss_hot, iip3 at ss_cold and the core_ac row of `signoff/core.toml`. They are listed in the following table (runs cand/c1 to cand/c6, extracted, capacitance only).

| Candidate | RL1, RL2 | Loads | NF, ss_hot | IIP3, ss_cold | Gain, lowest, ss_hot | core_gain, 40 fF | core_gain, follower |
|---|---|---|---|---|---|---|---|
| c1 | 4 x 8 um | 5.2 nH | 4.620 dB | -11.65 dBm | 13.95 dB | 15.04 dB | 16.15 dB |
| c2 | 4 x 10 um | 4.8 nH | 4.551 dB | -10.23 dBm | 13.17 dB | 14.34 dB | 15.36 dB |
| c3 | 4 x 8 um | 4.8 nH | 4.600 dB | -8.94 dBm | 12.98 dB | 14.16 dB | 15.16 dB |
| c4 | 4 x 7 um | 5.2 nH | 4.654 dB | -10.37 dBm | 13.78 dB | 14.89 dB | not run |
| c5 | 4 x 10 um | 4.5 nH | 4.535 dB | -7.51 dBm | 12.37 dB | 13.61 dB | not run |
| c6 | 4 x 9 um | 4.8 nH | 4.573 dB | -9.65 dBm | 13.08 dB | 14.26 dB | 15.27 dB |

The core_ac bench still loaded LP and LN with the 40 fF of the follower before the RF redesign, while the extracted follower loads them with several times that, so its core gain at 3.5 GHz read low and held the loads at 5.2 nH. The bench now takes the extracted sf_buffer itself as the load, into 200 fF per side, and the loads are 4.8 nH with RL1 and RL2 at 4 x 10 um (candidate c2), which keeps 1.8 dB of IIP3 and 0.15 dB of noise figure below the 4.7 dB row at ss_hot.

## 46. Via1 spacing at the gate resistors' heads

When the redesign's gate resistors (1 x 20 um) were drawn by the redrawn layout script, KLayout's deck found eight V1.b violations (via1 space 0.22 um) at the heads of RG1 and RG2 (run main/core1 of `signoff run signoff/core.toml`). The kit's rppd generator draws its own via1 over the head's contacts, two cuts at 1 um, and the script stacked a 0.26 um via area on the head's centre line, whose single cut fell 15 nm from each of the generator's. The script's stacks now cover the whole head, where their cuts fall on the generator's, as they already did at the load resistors. The planted VBNC fault patch was rewritten for the new lines and is caught by LVS again (run main/core3).

## 47. Model bench stopped at one point of the band record

`make record-band` on the final sizes ran 43 of its 45 points. At fast MOS, 27 C and 1.32 V (one point, listed under ff_cold and ff_hot) the model bench stopped with "devices.log: no value for m5_1_dgd", because its standalone device deck printed no gate-drain capacitance for the single M5 finger there (run records/band, model only). The same point ran in the record of the landed design. The cause was not found and the point stands without figures in the datasheet's record. No sign-off row reads this point.

## 48. READY ahead of the bias after a supply ramp with EN high

In the startup bench, where VDD, EN and RST_N ramp together from 0 to VDD in 200 ns with the clock running, READY rose at 107 ns at tt and 167 ns at ss_cold, against 260 to 292 ns at the other three corners (runs startup/new_tt to new_ff_hot). That is after the 4th and 6th rising clock edge from the start of the ramp, where the 7th after EN is expected, and at tt it comes before the branch current of cgm_bias has settled (174 ns). EN and RST_N never fall below the logic threshold once the logic has supply, so the sequencer's clear is never asserted and its flops start from whatever state they reached during the ramp. No row judges READY in this case and it was not examined further. Nothing was changed, and either a power-on clear in the sequencer or a rule that RST_N or EN is held low until VDD is up is needed.

The sequencer was left as it is, and the datasheet (section 11.5) now requires RST_N or EN to be held low until VDD is within its operating range.

## 49. Bias drift in the two-tone records from the sequencer's operating point

The iip3 bench holds EN high and CLK still and leaves the sequencer's flops to the operating point. At ss_cold ngspice settled them with FC high, and the flops resolved 6.9 ns into the run. FC then fell, and the fast-charge switches kicked VBCG by 0.6 mV, VBNC by 0.4 mV and VBSF by 1.2 mV, which relaxed over tens of ns (run exp_iip3, the ss_cold deck run for 40 ns at -40 dBm per tone, extracted). This was the drift of section 35. The tone's phase moved by about 1e-3 rad between 10 and 40 ns, and the reading of a one-period rectangular window swung by 0.3 dB with the window's start. The bench now holds the slave latches of the sync, fc_done and ready_q flops in their state after wake-up while the operating point is found (`benches/seq_state.spice`), so FC is low from the start. The 5.0 GHz tone then stays within 1e-6 of its amplitude from 9 to 20 ns, and one-period windows starting from 9 to 10 ns read -10.248 to -10.250 dBm. The bench now reads one 10 ns period after 10 ns of settling with a rectangular window, -10.247 dBm at ss_cold against -10.229 dBm from the two-period ramped window of the former bench (runs iip3_ic_ss_cold and iip3_old_ss_cold). The same hold gives the wake benches their steady-state reference.

## 50. Leaf gain rows refused in the analog configuration

The gain rows of `signoff/core.toml` (core_gain and buffer_gain) took their bias lines from voltage sources whose levels were typed in from an operating-point run at three corners, so they went stale with any change to the bias. With cgm_bias and pd_switch in the same decks, listed as cells without a layout, both rows were met at all five corners (15.36 dB and -2.57 dB at ss_hot, the same as with the typed levels to 0.01 dB), but `signoff run signoff/core.toml` failed them, because a configuration of kind analog holds a row open while a block that its bench simulates has no layout. What stays a schematic is judged in the configuration of kind models. The self-biased core_ac and buffer_ac benches and their rows therefore moved to `signoff/nailna.toml`, at every corner. `signoff/core.toml` keeps DRC, LVS and the layout fault, and judges each drawn leaf alone powered down (core_off and buffer_off), where every bias line of the leaf sits at VSS and no level is typed in (0.157 uA and 0.097 uA at ff_hot, run main/off, extracted).

## 51. IIP3 read through Gear's damping at a 4 ps step

The iip3 bench ran its two-tone records with the configuration's Gear integration at a 4 ps step limit. Halving the step moved IIP3 at 5.0 GHz and ss_cold from -10.247 to -9.882 dBm and halving it again to -9.789 dBm (runs step/iip3_ss_cold_4p, _2p and _1p, extracted), so the bench's figure carried about 0.49 dB of solver error, more than a tenth of the row's margin. With the tones at 5.8 and 5.9 GHz Gear read -21.53 dBm at 4 ps and -21.85 dBm at 2 ps. Gear's numerical damping acts as extra loss in the high-Q load tank and moves gain and intercept together. The trapezoidal rule has no such damping. At 4 ps it read -9.884 dBm at 5.0 GHz and -21.864 dBm at 5.8 GHz, and at 2 ps -9.789 and -21.906 dBm (runs step/trap_ss_cold_4p, _2p, trap58_ss_cold_4p, _2p), which puts its error at 4 ps at about 0.13 and 0.06 dB against the extrapolated step-free figure, for the same run time. The iip3 and iip3_peak benches now set the trapezoidal rule before each transient. The clock is held still in both benches, so no logic edge falls inside their records (the hazard of design failure 44).

## 52. Step limits tried for the wake benches' tone window

Three ways of holding the wake benches' steps small while the tone is on failed at tt on the EN-ahead scenario (runs wake2/price). A tighter trtol of 0.03 stopped the run at 0.1 ps with "timestep too small" at VDDB's branch, because trtol tightens the steps of the whole circuit and the first steps after the operating point no longer converged, and trtol=0.1 still read the step 0.041 dB from Gear at a 5 ps limit. A breakpoint pulse with zero width set breakpoints in its first period only, which a short test deck showed and ngspice does not report. Breakpoints every 30 ps read the step 0.033 dB from Gear. The benches now use a pulse whose ramps, width and gap are all 25 ps, 0.003 dB from Gear there (section 44).

## 53. CI over its core-minute budget with the peak bench at every corner

With the stretch rows of the band figures, `signoff run` ran the iip3_peak bench at every corner, and `.ci/run` on a clean clone at commit 02a0d9d was green in 25.0 minutes but took 160.4 core-minutes (user 9540 s, sys 86 s), over the 150 of the budget. The iip3_peak runs took 18.7 of them (197 to 264 s a corner), and the other benches ran up to 37% longer than in the run before at the same settings (iip3 838 against 1145 s over five corners, wake_aperture the same), on a machine loaded with eight runs at once. The wake benches were about half of the total (82 core-minutes with the main job) and the two-tone benches about 45. The wake benches' integration is held by the record of section 44 and was left alone. The two-tone benches settled for 10 ns before their one-period record, where the record needs less: at ss_cold the one-period windows of one 20 ns run, started every 0.5 ns from 2 to 10 ns, read IIP3 within 0.015 dB of each other from 4.5 ns on, both with tones at 5.0/5.1 GHz (-9.872 to -9.885 dBm) and at the gain peak at 5.8/5.9 GHz (-21.864 to -21.871 dBm), while windows from 2 to 3.5 ns read up to 1.4 dB off (runs prof/S1 and prof/S2, extracted). The power and pd benches stepped at 100 ps over 500 ns with no RF tone. Both two-tone benches now settle for 5 ns, and the power and pd benches allow a 1 ns step between the clock edges. At five corners the iip3 bench then read 0.002 to 0.023 dB higher than with 10 ns (-9.877 against -9.884 dBm at ss_cold), iip3_peak within 0.006 dB (runs main/s5_iip3 and main/s5_iip3_peak), power 26.665 mW against 26.665 mW at tt and pd 0.790 against 0.791 uA at ff_hot (runs main/s5_power and main/s5_pd). The band record of datasheet section 6.3 was made with 10 ns of settling and was not rerun.

The CI run after that change (clean clone at commit f65ff07) was green in 25.8 minutes but still took 157.0 core-minutes (user 9337 s, sys 85 s): the two-tone and power benches saved 12.5 core-minutes, and the wake benches ran 8.9 core-minutes longer than in the run before with the same decks. A profile of one two-tone run showed where the time goes. With the tones running, the sequencer is static (EN high, the clock still, its flops held in their state after wake-up), yet its kit cells are about half the transistors of the deck, and every one is evaluated at every step. The same ss_cold run with the sequencer replaced by two sources, EN_A at VDD and FC at 0 V, took 61.5 s against 146.1 s, with the same 5049 time points, and read IIP3 within 0.0012 dB at every window start (runs prof/Q0 and prof/Q1). The two-tone benches therefore drive nailna_rf, the top level without its sequencer, which `make top` writes from ip/nailna.spice (flow/nailna_rf.tcl, tests/test_nailna_rf.py), from those two levels. The wake, power and pd benches keep the whole circuit, where the sequencer acts or draws current.

## 54. Powered-down current with RST_N low over the limit

With RST_N low, EN high and the clock running, the whole circuit drew 6.75 uA at ff_hot against the specification's 5 uA (bench pd_reset, run issue22/pd_before, extracted), while EN low drew 0.79 uA. The clock gate worked on raw EN (gclk = clk or not en), so with EN high it stayed open and the gated clock and the seven flops toggled at 32 MHz while RST_N held them in reset. EN_A was low and the analog blocks were off, so the whole excess was the sequencer's switching. The pd bench powers the amplifier down with EN alone, and no bench had powered it down with RST_N. The gate's enable now takes the clear (en and rst_n, the clear_n net that already cleared the flops and drove EN_A), in the same single sg13g2_nand2b_1, and the synthesis script checks that en and rst_n reach the sequencer through the clear alone. With RST_N low the circuit then draws 0.790 uA at ff_hot, and EN low still 0.790 uA (run issue22/pd_after, extracted). The rise of the clear can no more make a rising edge than the rise of EN could. At every corner and in every wake scenario the time to READY moved by 0.01 to 0.02 ns and the gain step at READY by at most 0.008 dB, within the 0.02 dB that the wake-integration record allows, and every wake row is met (run issue22/wake_after, extracted; the same figures in the CI run at commit a4af456).

## 55. Wake decks stopped on the held flops' names after resynthesis

After the clock-gate change of section 54, every wake deck stopped at once with ".ic syntax error" on v(xdut.xseq.x22.net5) (run issue22/wake_after_failed_ic). `benches/seq_state.spice` holds the slave latches of the sync, fc_done and ready_q flops by their instance names, which synthesis numbers afresh, and the enable buffer had taken the name x22 that belonged to ready_q's flop. The instances are now x17, x24, x18 and x23. tests/test_wake.py already compares those names with the flops that drive the four nets in the built netlist, and fails on such a change; the wake decks had been run before that test.
