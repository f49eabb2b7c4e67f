# nailna: block benches at the crossings of the ranges

The five sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with high supply and best-case passives. The specification's ranges also allow the opposite pairings, so each block's shortest bench is run once at those crossings, outside CI, with `make crossings`. Every figure below comes from that run on 2026-12-24 at commit ee36a6b, on the design with the redrawn RF path, the 670 ohm loads with 4.8 nH and the 34 x 34 um coupling capacitors. lna_core and sf_buffer were simulated from their extracted layouts (capacitance only), the other blocks from their schematics, and the sequencer as kit cells. No model took part.

## 1. Benches and crossings

The benches are the shortest that show each block working. They are listed in the following table.

| Bench | Block shown | Figures |
|---|---|---|
| ac | lna_core and sf_buffer, gain over the band | gain_min_db, gain_max_db, gain_5g_db |
| noise | lna_core and sf_buffer, noise figure over the band | nf_max_db, nf_5g_db |
| sp | lna_core and sf_buffer, match and stability | s11_max_db, k_min, delta_max |
| startup | cgm_bias start-up on a supply ramp | t_start_ns, i_final_ma |
| pd | pd_switch and the sequencer, powered down with the clock running | i_pd_ua |
| power | whole circuit, active | p_active_mw, i_supply_ma |

The noise bench runs at every crossing. Two benches were not run at the crossings, for the reasons below.

- iip3 takes about 5 minutes a corner. Its figure falls with the 5 GHz gain and with the follower sinks' headroom. At the crossings the 5 GHz gain lies from 21.9 to 24.5 dB (section 3), against 22.7 to 24.0 dB at the sign-off corners, and the 0.5 dB above ff_cold is at fast transistors and 1.32 V, where IIP3 reads -6.6 dBm. The least headroom is at slow transistors, -40 C and 1.08 V, which is the sign-off corner ss_cold.
- wake takes 15 to 20 minutes a corner. Its rows follow the bias lines' settling, and the start-up runs below show the slowest bias at ss_cold and 1.08 V (497 ns), the sign-off corner, ahead of fs_cold (410 ns).

The crossings are grouped into five runs, listed in the following table. Each run is one `signoff sim` of `flow/crossings.toml`, which includes the sign-off configuration and adds the six corners of section 2.

| Run | Benches | Corner | Supply |
|---|---|---|---|
| slow_cold | ac, noise, sp, power, startup, pd | ss_cold (ss, -40 C, wcs passives) | 1.08 V and 1.32 V |
| fast_hot_low | ac, noise, sp, power, startup, pd | ff_hot (ff, 85 C, bcs passives) | 1.08 V |
| passives | ac, noise, sp, power, startup, pd | ss_rc_best, ff_rc_worst | corner's own |
| skew_low | noise, startup | sf_cold, sf_hot, fs_cold, fs_hot | 1.08 V |
| skew_pd | pd | sf_cold, sf_hot, fs_cold, fs_hot | 1.32 V |

The skewed corners run the noise figure and the start-up at the low supply, where the input devices and the beta multiplier have the least headroom, and the powered-down current at the high supply, where leakage is largest. The skewed corners leave out ac, sp and power because the gain, match and current follow the NMOS devices of the RF path and the rppd loads, and the skewed corners put typical passives with one fast and one slow device type, between the pairings above.

## 2. Added corners

The corners that the locked limits do not hold are defined in `flow/crossings.toml` and listed in the following table. The resistor and capacitor settings are those of the IHP corner libraries.

| Corner | MOS | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_rc_best | ss | 1.08 V | 85 C | bcs |
| ff_rc_worst | ff | 1.32 V | -40 C | wcs |
| sf_cold | sf | 1.08 V | -40 C | typ |
| sf_hot | sf | 1.08 V | 85 C | typ |
| fs_cold | fs | 1.08 V | -40 C | typ |
| fs_hot | fs | 1.08 V | 85 C | typ |

## 3. Results

The gain of the core and buffer is given in the following table.

| Run | Corner | gain_min_db | gain_max_db | gain_5g_db |
|---|---|---|---|---|
| fast_hot_low | ff_hot vdd=1.08 | 14.295 | 26.209 | 22.886 |
| passives | ss_rc_best | 13.25 | 26.188 | 21.923 |
| passives | ff_rc_worst | 15.352 | 30.722 | 24.539 |
| slow_cold | ss_cold vdd=1.08 | 13.444 | 30.405 | 22.961 |
| slow_cold | ss_cold vdd=1.32 | 14.617 | 31.325 | 23.699 |

The noise figure is given in the following table.

| Run | Corner | nf_max_db | nf_5g_db |
|---|---|---|---|
| fast_hot_low | ff_hot vdd=1.08 | 4.4576 | 4.2248 |
| passives | ss_rc_best | 4.5964 | 4.2709 |
| passives | ff_rc_worst | 3.095 | 2.931 |
| skew_low | sf_cold vdd=1.08 | 3.2137 | 2.9696 |
| skew_low | sf_hot vdd=1.08 | 4.4993 | 4.1931 |
| skew_low | fs_cold vdd=1.08 | 3.1884 | 2.9519 |
| skew_low | fs_hot vdd=1.08 | 4.4306 | 4.1433 |
| slow_cold | ss_cold vdd=1.08 | 3.283 | 2.9725 |
| slow_cold | ss_cold vdd=1.32 | 3.113 | 2.9045 |

The match and stability are given in the following table.

| Run | Corner | s11_max_db | k_min | delta_max |
|---|---|---|---|---|
| fast_hot_low | ff_hot vdd=1.08 | -12.984 | 12.991 | 0.40032 |
| passives | ss_rc_best | -12.514 | 14.571 | 0.42919 |
| passives | ff_rc_worst | -13.484 | 10.687 | 0.3984 |
| slow_cold | ss_cold vdd=1.08 | -12.216 | 11.846 | 0.45797 |
| slow_cold | ss_cold vdd=1.32 | -13.634 | 11.324 | 0.41973 |

The bias start-up is given in the following table.

| Run | Corner | i_final_ma | t_start_ns |
|---|---|---|---|
| fast_hot_low | ff_hot vdd=1.08 | 25.932 | 213.16 |
| passives | ss_rc_best | 19.975 | 200.36 |
| passives | ff_rc_worst | 22.718 | 187.81 |
| skew_low | sf_cold vdd=1.08 | 16.859 | 202.6 |
| skew_low | sf_hot vdd=1.08 | 20.688 | 196.02 |
| skew_low | fs_cold vdd=1.08 | 17.313 | 410.41 |
| skew_low | fs_hot vdd=1.08 | 21.227 | 196.57 |
| slow_cold | ss_cold vdd=1.08 | 13.458 | 497.33 |
| slow_cold | ss_cold vdd=1.32 | 18.521 | 462.66 |

The powered-down current is given in the following table.

| Run | Corner | i_pd_ua |
|---|---|---|
| fast_hot_low | ff_hot vdd=1.08 | 0.67976 |
| passives | ss_rc_best | 0.15266 |
| passives | ff_rc_worst | 0.18419 |
| skew_pd | sf_cold vdd=1.32 | 0.17008 |
| skew_pd | sf_hot vdd=1.32 | 0.30946 |
| skew_pd | fs_cold vdd=1.32 | 0.1697 |
| skew_pd | fs_hot vdd=1.32 | 0.33745 |
| slow_cold | ss_cold vdd=1.08 | 0.14317 |
| slow_cold | ss_cold vdd=1.32 | 0.16314 |

The active supply power is given in the following table.

| Run | Corner | p_active_mw | i_supply_ma |
|---|---|---|---|
| fast_hot_low | ff_hot vdd=1.08 | 28.007 | 25.933 |
| passives | ss_rc_best | 21.573 | 19.975 |
| passives | ff_rc_worst | 29.99 | 22.719 |
| slow_cold | ss_cold vdd=1.08 | 14.523 | 13.448 |
| slow_cold | ss_cold vdd=1.32 | 24.443 | 18.517 |

## 4. Findings

Every block works at every crossing, and every binding row that the benches carry (gain, nf, s11, k_min, delta_max, startup, power, ipd) is met. The highest noise figure is 4.60 dB at ss_rc_best, slow transistors at 1.08 V and 85 C with best-case resistors, against 4.55 dB at the sign-off corner ss_hot, because the rppd loads are about a fifth lower there. On the landed design the same crossing read 4.90 dB. The own row nf_margin (at most 4.7 dB, held at ss_hot) is met there too, with 0.10 dB to spare. The lowest gain is 13.25 dB at ss_rc_best and the highest Sdd11 -12.2 dB at ss_cold and 1.08 V. The longest start-up is 497 ns at ss_cold and 1.08 V, the sign-off corner itself, and fs_cold at 1.08 V follows with 410 ns. The powered-down current stays under 0.7 uA everywhere. Its stretch row (0.5 uA) is missed at ff_hot and 1.08 V (0.680 uA), as it is at the sign-off corner ff_hot, and the noise figure's stretch row (4.0 dB) is missed at the hot crossings.

The supply power reaches 30.0 mW at ff_rc_worst (1.32 V, -40 C), against the 32 mW that the specification sets at the typical corner only. No crossing needed a mend or a new row. Note that the rows above were judged at the crossings in place of their own corners, so the power row (typical corner only at sign-off) and the ipd rows (ff_hot only) are printed here for information.

## 5. Regenerating this document

`make crossings` runs the five groups into `build/crossings/<run>/` with a log beside each, and writes the tables of section 3 from those logs to `build/crossings/table.md` (by `flow/crossings_table.tcl`). The target fails after the last group if a run missed a binding row or could not run. After a change to the design, the tables of section 3 are replaced by those of `table.md`, leaving out the raw columns in amperes and seconds and the sp bench's supply current and 5 GHz gain, and section 4 is read again against the row verdicts listed at its end. The run of this document took 14.5 minutes on 4 simulations at once (`CROSS_JOBS=4`).
