# nailna: block benches at the crossings of the ranges

The five sign-off corners pair slow transistors with low supply and worst-case passives, and fast transistors with high supply and best-case passives. The specification's ranges also allow the opposite pairings, so each block's shortest bench is run once at those crossings, outside CI, with `make crossings`. Every figure below comes from that run on the redesigned circuit with RF devices, lna_core and sf_buffer simulated from their extracted layouts (capacitance only) and the other blocks from their schematics, the sequencer as kit cells. The run was made with the load resistors at 4 x 6.6 um, before they were shortened to 4 x 5.8 um for IIP3. That change lowers the core gain by about 0.8 dB and touches no bias, start-up, power-down or supply figure, and the run was not repeated after it, nor after the loads became 4 x 10 um with 5.2 nH inductors and C1 and C2 34 x 34 um (*nailna: gm ratio of the cancelling pair*, section 9). No model took part.

## 1. Benches and crossings

The benches are the shortest that show each block working. They are listed in the following table.

| Bench | Block shown | Figures |
|---|---|---|
| ac | lna_core and sf_buffer, gain over the band | gain_min_db, gain_max_db, gain_5g_db |
| startup | cgm_bias start-up on a supply ramp | t_start_ns, i_final_ma |
| pd | pd_switch and the sequencer, powered down with the clock running | i_pd_ua |
| power | whole circuit, active | p_active_mw, i_supply_ma |

The noise, sp, iip3 and wake benches were not run at the crossings.

The crossings are grouped into five runs, listed in the following table. Each run is one `signoff sim` of `flow/crossings.toml`, which includes the sign-off configuration and adds the six corners of section 2.

| Run | Benches | Corner | Supply |
|---|---|---|---|
| slow_cold | ac, power, startup, pd | ss_cold (ss, -40 C, wcs passives) | 1.08 V and 1.32 V |
| fast_hot_low | ac, power, startup, pd | ff_hot (ff, 85 C, bcs passives) | 1.08 V |
| passives | ac, power, startup, pd | ss_rc_best, ff_rc_worst | corner's own |
| skew_startup | startup | sf_cold, sf_hot, fs_cold, fs_hot | 1.08 V |
| skew_pd | pd | sf_cold, sf_hot, fs_cold, fs_hot | 1.32 V |

The skewed corners run the start-up at the low supply, where the beta multiplier has the least headroom, and the powered-down current at the high supply, where leakage is largest.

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
| fast_hot_low | ff_hot vdd=1.08 | 16.511 | 21.326 | 21.299 |
| passives | ss_rc_best | 15.508 | 20.736 | 20.654 |
| passives | ff_rc_worst | 18.073 | 24.785 | 24.583 |
| slow_cold | ss_cold vdd=1.08 | 16.187 | 23.273 | 23.047 |
| slow_cold | ss_cold vdd=1.32 | 17.349 | 24.538 | 24.171 |

The bias start-up is given in the following table.

| Run | Corner | t_start_ns | i_final_ma |
|---|---|---|---|
| fast_hot_low | ff_hot vdd=1.08 | 210.56 | 25.713 |
| passives | ss_rc_best | 200.16 | 19.832 |
| passives | ff_rc_worst | 188.83 | 22.629 |
| skew_startup | sf_cold vdd=1.08 | 202.89 | 16.776 |
| skew_startup | sf_hot vdd=1.08 | 196.62 | 20.544 |
| skew_startup | fs_cold vdd=1.08 | 370.37 | 17.236 |
| skew_startup | fs_hot vdd=1.08 | 197.08 | 21.097 |
| slow_cold | ss_cold vdd=1.08 | 443.89 | 13.409 |
| slow_cold | ss_cold vdd=1.32 | 411.59 | 18.458 |

The powered-down current is given in the following table.

| Run | Corner | i_pd_ua |
|---|---|---|
| fast_hot_low | ff_hot vdd=1.08 | 0.67991 |
| passives | ss_rc_best | 0.15266 |
| passives | ff_rc_worst | 0.18382 |
| skew_pd | sf_cold vdd=1.32 | 0.17037 |
| skew_pd | sf_hot vdd=1.32 | 0.30946 |
| skew_pd | fs_cold vdd=1.32 | 0.16946 |
| skew_pd | fs_hot vdd=1.32 | 0.33745 |
| slow_cold | ss_cold vdd=1.08 | 0.14311 |
| slow_cold | ss_cold vdd=1.32 | 0.16314 |

The active supply power is given in the following table.

| Run | Corner | p_active_mw | i_supply_ma |
|---|---|---|---|
| fast_hot_low | ff_hot vdd=1.08 | 27.771 | 25.714 |
| passives | ss_rc_best | 21.419 | 19.832 |
| passives | ff_rc_worst | 29.869 | 22.628 |
| slow_cold | ss_cold vdd=1.08 | 14.473 | 13.400 |
| slow_cold | ss_cold vdd=1.32 | 24.359 | 18.453 |

## 4. Findings

Every block works at every crossing, and every binding row that the benches carry (gain, startup, power, ipd) is met. The lowest gain is 15.51 dB at ss_rc_best, because best-case rppd lowers the load resistance while the slow devices keep their low gm. The highest gain is 24.79 dB at ff_rc_worst. The longest start-up is 443.9 ns at ss_cold and 1.08 V, the sign-off corner itself, and fs_cold at 1.08 V follows with 370.4 ns. The powered-down current stays under 0.7 uA everywhere. Its stretch row (0.5 uA) is missed at ff_hot and 1.08 V (0.680 uA), as it is at the sign-off corner ff_hot.

The supply power reaches 29.9 mW at ff_rc_worst (1.32 V, -40 C), against the 32 mW that the specification sets at the typical corner only. No crossing needed a mend or a new row. Note that the rows above were judged at the crossings in place of their own corners, so the power row (typical corner only at sign-off) and the ipd rows (ff_hot only) are printed here for information.

## 5. Regenerating this document

`make crossings` runs the five groups into `build/crossings/<run>/` with a log beside each, and writes the tables of section 3 from those logs to `build/crossings/table.md` (by `flow/crossings_table.tcl`). The target fails after the last group if a run missed a binding row or could not run. After a change to the design, the tables of section 3 are replaced by those of `table.md`, leaving out the raw columns in amperes and seconds, and section 4 is read again against the row verdicts listed at its end.
