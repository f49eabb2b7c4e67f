# nailna

nailna is a duty-cycled, noise-cancelling differential low-noise amplifier for the receive path of a UWB positioning tag, on IHP SG13G2 with sg13_lv devices only. It covers 3.5 to 7 GHz (UWB channels 2 and 5) from one supply of 1.08 to 1.32 V over -40 to 85 C, powers down between ranging bursts and raises READY within 300 ns of enable. Nothing is trimmed.

The core is a differential cascode common-gate stage. A cross-coupled pair senses each input through an equal MIM capacitor and drives the opposite cascode node, so the channel noise of each input device reaches both outputs in common mode and cancels, while the signal adds. The ratio of the pair's gm to the input devices' gm + gmb is derived in `doc/derivation.md`. A constant-gm beta multiplier biases the core, source followers drive the 200 fF mixer input, and a small sequencer holds a bias fast charge after enable and raises READY seven clocks later.

## 1. Block diagram

```
           VDD ──────┬──────────────────┬───────────────────────────────────
              4.8 nH (Q 10) ∥ 670 ohm  4.8 nH (Q 10) ∥ 670 ohm
                     │ LP               │ LN
  INP ──┬──────► ┌────────────┐ ──────► ┌───────────┐ ──► OUTP ─┤├ 200 fF
        9 nH     │  lna_core  │         │ sf_buffer │
  INN ──┬──────► │ M1..M6     │ ──────► │           │ ──► OUTN ─┤├ 200 fF
        9 nH     │ C1 C2      │         └───────────┘
                 └────────────┘           ▲      ▲
                   ▲ VBCG VBNC VCAS       │ VBSF │ EN_A
                 ┌─┴──────────────────────┴──┐   │
                 │         pd_switch         │ ◄─┤ EN_A, FC
                 └───────────────────────────┘   │
                   ▲ VBCG_RAW VBNC_RAW VBSF_RAW  │
                 ┌─┴────────────┐                │
                 │   cgm_bias   │ ◄──────────────┤ EN_A
                 └──────────────┘                │
          CLK, RST_N, EN ──► nailna_seq ─────────┴──► READY
```

The blocks are listed in the following table.

| Block | Source | Contents |
|---|---|---|
| lna_core | `ip/lna_core.sch` | M1..M6 as RF MOS instances, C1 C2 (cap_cmim), rppd loads and gate resistors, bias decoupling |
| sf_buffer | `ip/sf_buffer.sch` | two RF MOS followers, sinks with an EN switch in series |
| cgm_bias | `ip/cgm_bias.sch` | beta multiplier with rppd, start-up, diode replicas of M1, M5 and the sinks |
| pd_switch | `ip/pd_switch.sch` | bias-line filters with fast-charge switches, power-down clamps, VCAS driver |
| nailna_seq | `rtl/nailna_seq.sv` | clock gate on the clear (EN and RST_N), reset synchroniser, counter, FC and READY |
| ind_q10 | `ip/ind_q10.spice` | lumped inductor, series R for Q = 10 at 5 GHz |
| nailna | `ip/nailna.spice` | top level: the blocks, four inductors, the sequencer as kit cells |
| layout | `layout/core.tcl` | lna_core and sf_buffer drawn in Magic with the kit's device generators |

The top-level ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | RF input, 50 ohm each, DC path to VSS through the chokes |
| OUTP, OUTN | out | buffer output, loaded by the mixer's 200 fF per side |
| EN | in | enable, asserted high, asynchronous |
| CLK | in | 32 MHz reference clock, may run while powered down |
| RST_N | in | reset, asserted low, asynchronous. Low powers the amplifier down, as EN low does. Hold RST_N or EN low until VDD is up |
| READY | out | asserted on the 7th rising CLK edge after EN, falls with EN |
| VDD, VSS | supply | 1.08 to 1.32 V |

The inputs carry the chokes' DC drop (tens of millivolts) and must be driven through a floating or AC-coupled 50 ohm source, as the testbenches do. A source that is DC-coupled to VSS shifts the input bias.

## 2. Results

The figures below come from the clean-clone CI run of `.ci/run` at commit a4af456 on 2026-12-25 (run ci-a4af456: SIGNOFF PASS for `signoff/core.toml` and `signoff/nailna.toml`, 23.3 minutes and 133.2 core-minutes on 8 cores with the main job included, empty HOME), at the five corners of the specification and, for the noise figure, over 20 fixed-seed mismatch samples at tt and at ss_hot. lna_core and sf_buffer were simulated from their extracted layouts (Magic, capacitance only, every RF finger as its own device), while cgm_bias, pd_switch and the sequencer stayed schematics with estimated wire loads. The RF rows (gain, noise figure, Sdd11, IIP3, K and Delta, wake) are therefore figures of the extracted core. signoff's own table marks every row "on the schematic", because the run mixes extracted and schematic blocks, but the netlists that it simulated carry the extracted leaves (their header reads "extracted by Magic"). No figure in this table comes from a model. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 85 C), and the margin is the distance from the worst figure to the limit.

| Row | Specification | Typical | Worst | Worst at | Margin | Status |
|---|---|---|---|---|---|---|
| gain | Gain 3.5 to 7 GHz, at least 11 dB | 14.6 dB | 13.2 dB | ss_hot | 2.2 dB | met, extracted |
| nf | Noise figure 3.5 to 7 GHz, at most 5.0 dB | 3.81 dB | 4.55 dB | ss_hot | 0.45 dB | met, extracted |
| nf_mismatch | Noise figure, 20 mismatch samples at tt, at most 5.0 dB | 3.81 to 3.86 dB | 3.86 dB | tt sample 7 | 1.14 dB | met, extracted |
| s11 | Sdd11 3.5 to 7 GHz, at most -7 dB | -13.5 dB | -12.0 dB | ss_hot | 5.0 dB | met, extracted |
| iip3 | IIP3, tones of -40 dBm at 5.0 and 5.1 GHz, at least -12 dBm | -7.43 dBm | -9.88 dBm | ss_cold | 2.12 dB | met, extracted |
| k_min | Rollett K, 0.1 to 20 GHz, at least 1 | 12.9 | 10.9 | ss_hot | 9.9 | met, extracted |
| delta_max | abs(Delta), 0.1 to 20 GHz, below 1 | 0.406 | 0.458 | ss_cold | 0.54 | met, extracted |
| startup | Bias start-up on a supply ramp, at most 1000 ns | 174 ns | 182 ns | ss_cold | 818 ns | met, schematic cgm_bias in the whole circuit |
| power | Active supply power, tt only, at most 32 mW | 26.7 mW | 26.7 mW | tt | 5.3 mW | met, extracted |
| ipd | Powered-down current, EN low, ff_hot only, clock running, at most 5 uA | ff_hot only | 0.790 uA | ff_hot | 4.2 uA | met, extracted |
| ipd_reset | Powered-down current, RST_N low and EN high, ff_hot only, clock running, at most 5 uA | ff_hot only | 0.790 uA | ff_hot | 4.2 uA | met, extracted |
| t_ready | Enable to READY, worst clock phase, at most 300 ns | 218.1 ns | 218.4 ns | ss_cold | 81.6 ns | met, extracted |
| ready_gain | 5 GHz gain step when READY rises, at most 0.5 dB | 0.026 dB | 0.103 dB | ss_cold | 0.40 dB | met, extracted |
| function | 5 GHz gain after READY, transient, at least 11 dB | 23.6 dB | 22.9 dB | ss_hot | 11.9 dB | met, extracted |
| nf_stretch | Stretch: noise figure, worst corner, at most 4.0 dB | 3.81 dB | 4.55 dB | ss_hot | -0.55 dB | missed (stretch) |
| ipd_stretch | Stretch: powered-down current, at most 0.5 uA | ff_hot only | 0.790 uA | ff_hot | -0.29 uA | missed (stretch) |

The t_ready and ready_gain rows read the `wake` bench, which holds the two clock-phase extremes (EN just ahead of a clock edge, the shortest fast charge, and just after one, the longest count). The four mode changes of the wake-up have benches of their own and are judged by rows of the project with the specification's limits, in the table below. EN inside the first flop's aperture gives the longest time to READY, 219.3 ns at ss_cold.

The project holds rows of its own in the same run, listed in the following table. They are not the specification's limits.

| Row | Own limit | Worst | Worst at | Margin | Status |
|---|---|---|---|---|---|
| nf_margin | Noise figure at ss_hot, at most 4.7 dB | 4.55 dB | ss_hot | 0.15 dB | met, extracted |
| nf_margin_mismatch | Noise figure at ss_hot, 20 mismatch samples, mean plus three sigma at most 5.0 dB | 4.68 dB (samples 4.52 to 4.69 dB) | ss_hot | 0.32 dB | met, extracted |
| im3_slope | IM3 slope between -40 and -34 dBm per tone, 2.7 to 3.3 | 3.10 to 3.15 | ss_cold | 0.15 | met, extracted |
| t_ready_aperture, _falling, _burst, _pulse | Enable to READY in each mode change, at most 300 ns | 219.3, 204.7, 189.1, 194.4 ns | ss_cold | 80.7 ns | met, extracted |
| ready_gain_aperture, _falling, _burst, _pulse | Gain step at READY in each mode change, at most 0.5 dB | 0.031, 0.053, 0.097, 0.026 dB | ss_cold (pulse: tt) | 0.40 dB | met, extracted |
| startup_current | Settled branch current of the beta multiplier over its design current (derivation, section 10), 0.7 to 1.3 | 0.90 to 1.18 | ff_hot | 0.12 | met, schematic cgm_bias in the whole circuit |
| core_gain | Core gain 3.5 to 7 GHz into the extracted follower, biased by cgm_bias and pd_switch, at least 15 dB | 15.36 dB | ss_hot | 0.36 dB | met, extracted |
| buffer_gain | Follower gain 3.5 to 7 GHz into 200 fF, input level from a biased core, at least -4 dB | -2.57 dB | ss_hot | 1.43 dB | met, extracted |
| core_off, buffer_off | Each drawn leaf alone powered down, at most 0.5 uA (`signoff/core.toml`) | 0.157 and 0.097 uA | ff_hot | 0.34 uA | met, extracted |

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives these figures as minimum, typical and maximum over the corners, with their curves, the supply power at every corner and the pins. IIP3 holds at the specification's tones only. With the tones at 5.5 to 6.5 GHz, around the gain peak near 5.8 GHz, it falls below -12 dBm, to -15.7 dBm at tt and -20.7 dBm at ss_cold (`make record-iip3-band`, run iip3-band-trap, datasheet section 6.3).

The figures below judge IIP3 and gain across the band and have no row of the specification yet: the next issue redesigns the core against them. They come from the same sign-off run (ci-a4af456). Two stretch rows of the project, printed and gating nothing, hold two of them: iip3_peak_stretch against the specification's -12 dBm, and gain_ripple_stretch against the ripple of at most 6 dB of the band budget in the architecture document (section 4, Budgets). Both are missed at every corner.

| Figure | Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| iip3_peak_dbm | IIP3, -40 dBm per tone straddling the gain maximum | -16.19 dBm | -21.87 dBm | -19.14 dBm | -13.89 dBm | -14.53 dBm | no row yet: the next issue redesigns the core against it; below the specification's -12 dBm at every corner (stretch row missed) |
| tones of that pair | | 5.8, 5.9 GHz | 5.8, 5.9 GHz | 5.7, 5.8 GHz | 5.9, 6.0 GHz | 5.8, 5.9 GHz | |
| gain_ripple_db | highest minus lowest gain, 3.5 to 7 GHz at 10 MHz | 14.15 dB | 16.96 dB | 15.50 dB | 12.89 dB | 12.13 dB | no row yet: the next issue redesigns the core against it; above the 6 dB budget at every corner (stretch row missed) |
| gain_peak_ghz | frequency of the highest gain | 5.85 GHz | 5.80 GHz | 5.77 GHz | 5.90 GHz | 5.82 GHz | no row yet |
| ch2_fall_db, ch5_fall_db | gain fall inside channel 2 and channel 5 | 2.67, 3.54 dB | 2.75, 4.78 dB | 2.77, 4.23 dB | 2.58, 2.81 dB | 2.61, 2.68 dB | no row yet: the next issue redesigns the core against it |
| ch2_delay_ps, ch5_delay_ps | group delay at 3.9936 and 6.4896 GHz | 47.1, 141.1 ps | 44.9, 122.5 ps | 47.9, 121.5 ps | 47.6, 146.5 ps | 50.9, 132.5 ps | no row yet: the next issue redesigns the core against it |

Every binding transistor row is met at every corner with the core extracted, function_tt (23.6 dB at tt) included. The noise figure keeps 0.45 dB at ss_hot and 7 GHz, where the cancelling pair's own noise is about two thirds of the amplifier's (derivation, section 9.1). With wire and via resistance extracted as well, `make rc-record` reads 4.67 dB there, 0.12 dB above the capacitance-only figure, and every row of the noise, ac and sp benches is met at tt and ss_hot (datasheet, section 10.3). The layout script prints 0.86 ohm from each input to the cancelling pair's gates and 0.80 ohm to the input devices' sources. The two stretch rows are missed. The drawn leaves pass DRC and LVS in `signoff/core.toml` (SIGNOFF PASS in the same CI run), lna_core on 18,821 um2 and sf_buffer on 1,457 um2, and the kit's antenna deck, which signoff does not run, finds no violation on either (`make antenna` in the same CI run). The crossings of the ranges, the noise figure included, are recorded in `doc/crossings.md`.

The real-number model (`model/nailna_model.sv`, described in `doc/model.md`) takes its parameters at each corner from block simulations of the same netlists (operating-point conductances and 100 MHz capacitance and loss matrices of each RF device at its bias, the passives, the bias lines' settling) and solves a five-node reduction of the half circuit for gain and noise figure. The model bench compares its 5 GHz gain with a small-signal run of the whole circuit, extracted core included. Because the model is built from the same netlists, a slip in a block moves the model and the transistors together (with the beta multiplier's resistor ten times too long, both read 12.91 dB at tt), so model_agree guards the reduction and the model's code, and the rows on the transistors catch slips in the blocks. The model bench then wakes the model with the sequencer RTL at 127 EN leads and holds its gain at READY within 0.5 dB of steady state. The seq bench runs the RTL around the model on a parameter set written for that test, and no bench reads a committed result. The model carries no IIP3, since its prediction missed the transistors by 3 to 12 dB. The rows of the model and of the sequencer are listed in the following table, from the same CI run.

| Row | Specification | Worst | Worst at | Margin | Status |
|---|---|---|---|---|---|
| model_agree | Model's 5 GHz gain against the transistors', at most 0.5 dB | 0.044 dB | ss_cold | 0.46 dB | met, model against extracted |
| model_ready_gap | Own row: model's 5 GHz gain step at READY with the sequencer RTL, at most 0.5 dB | 0.293 dB | ss_cold | 0.21 dB | met, model |
| seq_bench | Sequencer bench failures around the model, at most 0 | 0 | tt (no corner) | 0 | met, RTL and model |
| seq_reset | Unknown outputs after reset, at most 0 | 0 | tt (no corner) | 0 | met, RTL |

The errors at 3.5 and 7 GHz, which no row judges, are at most 0.003 and 0.097 dB. The four planted faults of the specification are `[[fault]]` entries: the start-up kicker on the wrong node (caught by startup and startup_current at every corner) and the beta multiplier's resistor ten times too long (caught by gain at every corner, -5.1 to 5.6 dB), both in cgm_bias, which stays a schematic; a missing via on VBNC in the drawn core (caught by LVS in `signoff/core.toml`); and READY one clock early in the RTL (caught by seq_bench).

The sequencer was taken through the stock OpenROAD flow for IHP SG13G2 by the flow bench (in the CI run at a4af456, 52 s on one core) and timed on its final database with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, each in its own session, with a 5% derate and clock uncertainty of 0.1 ns. Its figures are listed in the following table.

| Row | Specification | Slow | Fast | Margin | Status |
|---|---|---|---|---|---|
| flow_setup | Worst setup slack, at least 0 ns | 16.90 ns | 17.91 ns | 16.90 ns | met |
| flow_hold | Worst hold slack, at least 0 ns | 0.395 ns | 0.102 ns | 0.102 ns | met |
| flow_drc | Violations after detailed routing, at most 0 | 0 | 0 | 0 | met |

The routed block holds 45 cells (7 flops and 11 hold delay cells among them) on a 95 x 95 um die, whose size the platform's power grid sets, and is shown in `doc/nailna_seq_layout.png` (`make flow-png` at commit a4af456). The flops are clocked through the clock gate on the clear (EN and RST_N), which the constraints (`flow/nailna_seq.sdc`) carry as a generated clock, so the clock tree is built below the gate. The setup figure is set by the input-to-output paths through the clear, and the hold figure by the counter at the fast corner.

## 3. Set-up and use

The project needs the tools of this machine image: ngspice 45, xschem, Magic, KLayout's Python module (`$PYTHON_EXE`), Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Tcl, Python 3 with venv, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

The two commands below do the whole set-up on a fresh machine. The first runs the main job, the whole circuit at the typical corner, and prints its figures. The second runs the tests and the sign-off (it is what `.ci/run` calls, after installing the Debian packages it needs).

    make venv run
    make venv test

`make run` builds the netlists, the sequencer, the top level without its sequencer for the two-tone benches and the layouts, then runs every bench of `signoff/nailna.toml` at tt (`RUN_JOBS`, default 8), each in its own folder under `build/run/`, without the mismatch samples. The short benches start first and the five wake benches last, and each bench's figures, rows and wall time are printed as it ends. It fails if any bench fails or misses a row, after every bench has run; a missed stretch row is printed and does not fail it. In CI's clean clone at commit a4af456 (empty HOME, 8 cores), `make venv run` took about 5.3 minutes, the build and the Python environment included. Every bench but the wake benches had printed within about 1.5 minutes of the build (iip3 86 s, iip3_peak 86 s), and the five wake benches took 107 to 242 s each.

Some targets stay outside CI. `make record-wake MODEL_RUN=<folder>` runs the sequencer RTL around the model at 2,000 EN phases, on the parameters that a run of the model bench (`signoff sim signoff/nailna.toml model --out <folder>`) left in that folder, and `make record-band` runs the model bench at every corner, supply and temperature and sweeps the model's gain and noise figure across the band there. Their results are recorded in the datasheet, section 13. `make record-iip3-band` runs the iip3 bench on the transistors with its tones at 0.5 GHz steps across the band at tt and ss_cold (datasheet, section 6.3), and `make record-wake-integration` runs every wake scenario at every corner beside a copy on Gear integration at a 5 ps step limit and lists the difference of each gain step at READY (datasheet, section 8), and `make record-esd` runs the noise and sp benches at tt with 100 fF from each input to VSS, as a typical RF ESD pair adds (datasheet, section 11.4). Both list their misses. `make datasheet-plots RUN=<folders>` draws the datasheet's curves into `doc/` from the output folders of `signoff sim --out` or `signoff run` (the datasheet, section 12, gives the commands). `make flow` takes the sequencer through the stock flow in `build/flow` and prints its slacks and violations, as the flow bench does in sign-off, on `NUM_CORES` cores from the environment or on at most four. `make flow-png` then copies the flow's own picture of the routed block to `doc/nailna_seq_layout.png`. `make layout-png` draws `doc/lna_core_layout.png` and `doc/sf_buffer_layout.png` from the layouts. `make rc-record` runs the noise, ac and sp benches at tt and ss_hot on a copy of `signoff/nailna.toml` whose drawn leaves are extracted with wire resistance as well, runs the noise bench on the sign-off configuration beside it, and writes their figures and rows, misses too, into the datasheet, section 10.3. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges that the sign-off corners leave out (slow and cold at both supplies, fast and hot at 1.08 V, slow transistors with best-case passives and the reverse, sf and fs at both temperatures), and writes the tables of `doc/crossings.md` to `build/crossings/table.md`. `make schematic-png` draws `doc/lna_core.png` and `doc/sf_buffer.png` from the schematics, which needs `rsvg-convert` (Debian librsvg2-bin).

`make test` builds the leaf netlists from the xschem schematics, the layouts of lna_core and sf_buffer from `layout/core.tcl` (`make layout`, headless Magic), the sequencer's gate netlist from the RTL and the top level without its sequencer for the two-tone benches (`make top`, `build/top/nailna_rf.spice`), then runs the measurement tests (pytest, including the noise-figure known-answer deck), the sequencer's Icarus testbenches on the gate netlist, the kit's KLayout antenna deck on both drawn leaves (`make antenna`, because signoff runs no antenna rules), and `signoff run` (whose seq bench runs them on the RTL around the model) on every configuration in `signoff/`, and prints the pending list. `signoff/core.toml` holds the drawn leaves alone (DRC, LVS, extraction, a powered-down current row on each at the five corners and the planted layout fault), and `signoff/nailna.toml` the whole circuit and each drawn leaf biased by cgm_bias and pd_switch, with those two leaves simulated from their extracted layouts.

## 4. Repository

| Folder | Contents |
|---|---|
| `ip/` | leaf schematics, the inductor model and the top level |
| `layout/` | the Magic script of the drawn core and buffer, the EXTBlock fix and the layout pictures' script |
| `rtl/`, `tb/`, `flow/` | the sequencer, its Icarus testbenches and the model's records, its synthesis to kit cells, its stock-flow script and constraints |
| `model/` | the real-number model and its bench |
| `benches/` | ngspice testbenches, one per figure group |
| `meas/` | measurement code (Python, scikit-rf) used after the benches, and the datasheet's plots |
| `tests/` | tests of the measurement code, their own test decks (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet and its curves, gm-ratio derivation, design review table, design failures, crossings, schematic and layout pictures |
