# nailna datasheet

## 1. Description

nailna is a differential low-noise amplifier for the 3.5 to 7 GHz receive path of a UWB positioning tag (channels 2 and 5), built on IHP SG13G2 with sg13_lv devices only. Its core is a cascode common-gate stage with a cross-coupled noise-cancelling pair, biased by a constant-gm beta multiplier, and source followers drive the 200 fF input of the mixer. The amplifier is duty-cycled. It is powered down between ranging bursts, and after enable a small sequencer holds a bias fast charge and raises READY on the 7th clock edge. It runs from one supply of 1.08 to 1.32 V over -40 to 85 C, and nothing is trimmed.

## 2. Features

- Differential gain of at least 13.1 dB across 3.5 to 7 GHz at every corner, 22.6 to 24.0 dB at 5 GHz
- Noise figure of 3.8 dB (tt) and at most 4.55 dB across the band at every corner, by noise cancelling of the input devices
- Sdd11 below -12 dB across the band into 100 ohm differential
- IIP3 of -7.7 dBm (tt) and at least -10.3 dBm at every corner with tones of -40 dBm at 5.0 and 5.1 GHz, but below -12 dBm with the tones near the gain peak (section 6.3)
- Unconditionally stable from 0.1 to 20 GHz (K above 10, |Delta| below 0.46)
- 26.7 mW at 1.2 V and 27 C, 0.8 uA or less when powered down with the clock running
- READY 188 to 250 ns after enable from a 32 MHz clock (219 ns the longest simulated), with the gain within 0.32 dB of its final value when READY rises
- Drawn core and buffer of 18,821 um2 and 1,457 um2, with under 1 ohm of wiring from each input to the cancelling pair's gates and to the input devices' sources

## 3. Block diagram

The block diagram below shows the signal path from the inputs to the buffered outputs, the bias and power-down blocks and the sequencer.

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

The 9 nH chokes (Q 10) return the input devices' current from INP and INN to VSS and resonate the input node near 5 GHz. The load of each half is a 4.8 nH inductor with a 670 ohm rppd resistor in lna_core. cgm_bias makes the unfiltered bias lines, and pd_switch filters them, shorts the filters during the fast charge (FC high) and clamps every line when EN_A is low.

## 4. Pins

The ports of the top level (`nailna` in `ip/nailna.spice`) are listed in the following table, in the order of the subcircuit.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | supply of every block, the sequencer included |
| VSS | supply | 0 V | ground and substrate |
| INP | input | RF, DC 40 to 89 mV set by the choke | positive RF input, 50 ohm, DC path to VSS through a 9 nH choke |
| INN | input | RF, DC 40 to 89 mV set by the choke | negative RF input, 50 ohm, DC path to VSS through a 9 nH choke |
| OUTP | output | RF, DC 0.31 to 0.49 V | positive buffer output, for the mixer's 200 fF |
| OUTN | output | RF, DC 0.31 to 0.49 V | negative buffer output, for the mixer's 200 fF |
| CLK | input | CMOS, VSS to VDD | 32 MHz reference clock, may run while powered down |
| RST_N | input | CMOS, VSS to VDD | reset, asserted low, asynchronous. Low clears the sequencer and powers the amplifier down, as EN low does |
| EN | input | CMOS, VSS to VDD | enable, asserted high, asynchronous |
| READY | output | CMOS, VSS to VDD | asserted on the 7th rising CLK edge after EN rises, falls with EN |

The DC levels of the RF pins are the operating points of run sheet-op at tt, ss_cold and ff_hot, on the extracted core, made on 2026-12-23 with `ngspice -b` on copies of the power bench's decks with EN held high and the transient replaced by an operating point. The lowest values belong to ss_cold and the highest to ff_hot. That run was made before the noise-figure redesign, which changed no bias current. Its shorter load inductors have less series resistance, which lifts LP and LN by about 15 to 25 mV (the derivation, section 9.3), and the levels were not read again.

## 5. Operating conditions and ratings

The conditions under which every figure of this datasheet holds are given in the following table. The specification's five corners span them.

| Condition | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.20 V typical |
| Temperature | -40 to 85 C, 27 C typical |
| Process | SG13G2 slow to fast MOS, worst-case to best-case resistors and capacitors |
| Clock | 32 MHz (31.25 ns), about 50% duty cycle, CMOS levels |
| Source | 100 ohm differential (50 ohm per side), AC-coupled or floating at 0 V DC |
| Load | 200 fF from each output to VSS |

The corners are listed in the following table.

| Corner | MOS | VDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | worst case |
| ss_hot | slow | 1.08 V | 85 C | worst case |
| ff_cold | fast | 1.32 V | -40 C | best case |
| ff_hot | fast | 1.32 V | 85 C | best case |

The absolute maximum ratings are listed in the following table. They come from the kit's *SG13G2 Process Specification* (Rev. 1.2), whose sg13_lv MOS parameters (sections 2.1 and 2.2) hold for a gate-source voltage of at most 1.65 V at 125 C. Every switch, clamp and logic cell of nailna can see the full supply across its gate, so the supply carries that limit. Stress beyond these values can damage the devices, and operation between the operating conditions and these ratings was not simulated.

| Parameter | Rating | Source in the process specification |
|---|---|---|
| Supply VDD to VSS | 1.65 V | sections 2.1 and 2.2, gate-source voltage of the sg13_lv MOS |
| Any pin | VSS to VDD | no figure given, and the pins have no ESD diodes or clamps (section 11.4) |
| Drain-source voltage of any MOS | 1.65 V, set by the supply | sections 2.1 and 2.2, breakdown at least 2.0 V (NMOS) and 2.2 V (PMOS) |
| Voltage across C1, C2 and the decoupling capacitors | 1.65 V, set by the supply | section 2.12, MIM breakdown at least 15 V |
| Junction temperature | 125 C | sections 2.1 and 2.2, the condition of the ratings above |
| Current density in the drawn lines | 1 mA/um Metal1, 2 mA/um Metal2 to Metal5 | section 2.15, for 11 years at 105 C (section 10.4 gives the drawn lines' use) |

No maximum RF input power is given. The process specification gives none, and the benches drive at most -34 dBm per tone (the iip3 bench).

## 6. Electrical characteristics

Every figure in this section comes from the clean-clone CI run of `signoff run signoff/nailna.toml` at commit a4af456 (run ci-a4af456), at the five corners and, for the mismatch rows, over 20 fixed-seed samples at tt and at ss_hot. In these runs lna_core and sf_buffer are simulated from their Magic-extracted layouts with capacitance only, every RF finger as its own device, while cgm_bias, pd_switch and the sequencer (as kit cells) stay schematics with estimated wire loads. These figures are labelled "extracted" below. Note that signoff labels every row "on the schematic", because the run mixes extracted and schematic blocks, but the netlists that it simulated carry the extracted leaves (their header reads "extracted by Magic"). Only section 13 holds figures of the real-number model, and they are labelled so.

### 6.1 Runs

The run behind the figures is listed in the following table. It was made on 2026-12-25 by `.ci/run` in a fresh clone with an empty HOME, and its bench folders are `build/signoff/nailna/spec/BENCH/CORNER/` of that clone.

| Run | Command |
|---|---|
| ci-a4af456 | `bash .ci/run`, whose `make test` runs `signoff run signoff/nailna.toml` after `make all layout` |

The iip3 bench runs its deck once at -40 dBm and once at -34 dBm per tone, each time reading one 10 ns period after 5 ns of settling. It drives the top level without its sequencer (nailna_rf, made from ip/nailna.spice by flow/nailna_rf.tcl) with EN_A high and FC low, the sequencer's static levels after wake-up (before design failure 53 it settled for 10 ns with the sequencer's kit cells in the deck, held in that state), and the row reads the intercept at the lower level. The wake figures come from five benches (section 8). The earlier datasheet runs (sheet-*, 2026-12-23) were made on the design before the RF path was redrawn and the loads were changed. Only sheet-op is still quoted, for the DC levels of section 4.

### 6.2 Characteristics

The characteristics over the five corners are given in the following table. The typical value is that of tt, and the limit is the specification's. The minimum and maximum are taken over the five corners, and the corner named is where the figure is worst.

| Parameter | Condition | Min | Typ | Max | Unit | Worst at | Limit | Label | Run |
|---|---|---|---|---|---|---|---|---|---|
| Gain, lowest in band | 3.5 to 7 GHz, output across 200 fF over available source voltage | 13.17 | 14.58 | 15.65 | dB | ss_hot | at least 11 | extracted | ci-a4af456 |
| Gain, peak | 3.5 to 7 GHz, at 5.77 to 5.90 GHz | 27.46 | 28.73 | 30.41 | dB | | | extracted | ci-a4af456 |
| Gain at 5 GHz | small signal | 22.65 | 23.45 | 24.02 | dB | | | extracted | ci-a4af456 |
| Noise figure, highest in band | 3.5 to 7 GHz, source at 290 K | 3.16 | 3.81 | 4.55 | dB | ss_hot | at most 5.0 | extracted | ci-a4af456 |
| Noise figure at 5 GHz | source at 290 K | 2.97 | 3.60 | 4.25 | dB | | | extracted | ci-a4af456 |
| Noise figure with mismatch | tt, 20 fixed-seed samples, highest in band | 3.81 | | 3.86 | dB | tt, sample 7 | at most 5.0 | extracted | ci-a4af456 |
| Noise figure with mismatch at ss_hot | 20 fixed-seed samples, highest in band, mean plus three sigma | 4.52 | 4.56 (mean) | 4.69 | dB | 4.68 at 3 sigma | at most 5.0 at 3 sigma | extracted | ci-a4af456 |
| Sdd11, highest in band | 3.5 to 7 GHz, 100 ohm differential | -13.48 | -13.48 | -12.05 | dB | ss_hot | at most -7 | extracted | ci-a4af456 |
| IIP3 | tones of -40 dBm at 5.0 and 5.1 GHz | -9.88 | -7.43 | -6.33 | dBm | ss_cold | at least -12 | extracted | ci-a4af456 |
| IIP3 at the higher level | tones of -34 dBm at 5.0 and 5.1 GHz | -10.32 | -7.74 | -6.66 | dBm | ss_cold | | extracted | ci-a4af456 |
| IM3 slope | third-order products from -40 to -34 dBm per tone | 3.097 | 3.105 | 3.152 | dB/dB | ss_cold | 2.7 to 3.3 | extracted | ci-a4af456 |
| Rollett K, lowest | 0.1 to 20 GHz, 50 ohm ports | 10.9 | 12.9 | 15.9 | | ss_hot | at least 1 | extracted | ci-a4af456 |
| abs(Delta), highest | 0.1 to 20 GHz, 50 ohm ports | 0.378 | 0.406 | 0.458 | | ss_cold | below 1 | extracted | ci-a4af456 |
| Supply power, active | clock running, after READY | | 26.66 | | mW | tt | at most 32, at tt only | extracted | ci-a4af456 |
| Supply current, powered down | EN low, clock running | | | 0.790 | uA | ff_hot | at most 5, at ff_hot only | extracted | ci-a4af456 |
| Supply current, powered down by RST_N | RST_N low, EN high, clock running | | | 0.790 | uA | ff_hot | at most 5, at ff_hot only | extracted | ci-a4af456 |
| EN to READY | worst of six EN phases | 218.95 | 219.08 | 219.32 | ns | ss_cold | at most 300 | extracted | ci-a4af456 |
| Gain step at READY | 5 GHz, against steady state, worst of six EN phases | 0.018 | 0.030 | 0.103 | dB | ss_cold | at most 0.5 | extracted | ci-a4af456 |
| Gain at 5 GHz after READY | transient, 2.5 mV available | 22.86 | 23.59 | 24.12 | dB | ss_hot | at least 11 | extracted | ci-a4af456 |
| Bias start-up | supply and EN ramped in 200 ns, branch current within 10% of its settled value and kicker below 1% of it | 168.1 | 174.3 | 181.9 | ns | ss_cold | at most 1000 | extracted | ci-a4af456 |

The power and powered-down rows are judged at one corner each by the specification (tt and ff_hot), so the sign-off run holds them there only. The IM3 slope limit and the mismatch row at ss_hot are not the specification's. The project holds the slope at every corner to keep the IIP3 row in the small-signal range, and the noise figure at ss_hot at most 4.7 dB (4.55 dB) and at most 5.0 dB at mean plus three sigma over 20 samples (sigma 0.040 dB), so that the wiring resistance of section 10.3 and the spread keep room. The gain step at READY is worst at ss_cold with EN just ahead of a clock edge (0.103 dB); it is read on the wake benches' chosen integration, which the record of section 8 holds within 0.02 dB of Gear at a 5 ps step limit (design failure 44).

The gain, noise figure, Sdd11 and stability curves at the five corners are shown in the following figures (run ci-a4af456, drawn by `make datasheet-plots`). The dashed line is the specification's limit, over the band where it applies.

![Gain over frequency at the five corners](gain_corners.png)

![Noise figure over frequency at the five corners](nf_corners.png)

![Sdd11 over frequency at the five corners](sdd11_corners.png)

The two-tone output spectrum at tt is shown below (run ci-a4af456, the 10 ns period of the lower level's transient). With -40 dBm per tone, the third-order products at 4.9 and 5.2 GHz lie about 64 dB below the tones.

![Two-tone output spectrum at tt](two_tone_tt.png)

### 6.3 IIP3 across the band

The specification states IIP3 with tones at 5.0 and 5.1 GHz, where the row is met at every corner. Across the rest of the band it is missed. The iip3 bench was run with its lower tone at 0.5 GHz steps from 3.5 to 7 GHz and the upper tone 100 MHz above it (6.9 and 7.0 GHz for the top point), at -40 and -34 dBm per tone, at tt and ss_cold, with the trapezoidal integration that the bench now uses (run iip3-band-trap, `make record-iip3-band` on 2026-12-24 at commit cffd49e, extracted). The results are listed in the following table, misses included.

| Tones | IIP3, tt | IM3 slope, tt | IIP3, ss_cold | IM3 slope, ss_cold |
|---|---|---|---|---|
| 3.5 and 3.6 GHz | no figure | - | no figure | - |
| 4.0 and 4.1 GHz | no figure | - | no figure | - |
| 4.5 and 4.6 GHz | no figure | - | no figure | - |
| 5.0 and 5.1 GHz | -7.44 dBm | 3.11 | -9.88 dBm | 3.16 |
| 5.5 and 5.6 GHz | -14.43 dBm (below -12.0) | 3.23 | -19.97 dBm (below -12.0) | 3.35 |
| 6.0 and 6.1 GHz | -15.70 dBm (below -12.0) | 3.09 | -20.66 dBm (below -12.0) | 2.81 |
| 6.5 and 6.6 GHz | -12.23 dBm (below -12.0) | 3.03 | -14.81 dBm (below -12.0) | 2.97 |
| 6.9 and 7.0 GHz | -9.26 dBm | 3.02 | -11.32 dBm | 2.99 |

IIP3 falls below the specification's -12 dBm from about 5.5 to 6.5 GHz, around the gain peak near 5.8 GHz, by up to 8.7 dB at ss_cold. The design holds the specification's IIP3 only at its stated tones, and a redesign of the load tank for a flatter gain is needed for IIP3 to hold across the band. The iip3_peak bench reads IIP3 with its tones at the gain maximum itself at every corner of the sign-off run (section 6.4). From 3.5 to 4.5 GHz the bench gave no figure. Its third-order products lie far below the tones there, and they moved by 1.1 to 17.0% when the one-period window started 1 ns earlier, against at most 1%, so the bench refused the reading. Those points are not read, and no figure stands for them. The earlier record of this table (run iip3-band at commit 2edae3b) used Gear integration at 4 ps, which read IIP3 0.1 to 0.5 dB off (design failure 51).

### 6.4 Gain and IIP3 at the gain maximum

The ac bench reads the gain from 3.5 to 7 GHz at 10 MHz steps, and the iip3_peak bench runs the two-tone test with its tones straddling every gain maximum within 1 dB of the highest. Their figures have no row of the specification yet, because the next issue redesigns the core against them; each is marked "no row yet". Two stretch rows of the project, printed and gating nothing, hold two of them: iip3_peak_stretch against the specification's -12 dBm, and gain_ripple_stretch against the ripple of at most 6 dB of the band budget in the architecture document (section 4, Budgets). The figures come from the same sign-off run (ci-a4af456) and are given in the following table.

| Figure | Condition | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| IIP3 at the gain maximum | -40 dBm per tone, no row yet | -16.19 | -21.87 | -19.14 | -13.89 | -14.53 | dBm |
| Tones of that pair | 100 MHz grid | 5.8, 5.9 | 5.8, 5.9 | 5.7, 5.8 | 5.9, 6.0 | 5.8, 5.9 | GHz |
| IIP3 there at the higher level | -34 dBm per tone | -16.72 | -21.66 | -19.15 | -14.50 | -14.90 | dBm |
| IM3 slope there | -40 to -34 dBm per tone | 3.17 | 2.79 | 2.93 | 3.20 | 3.11 | dB/dB |
| Gain maxima within 1 dB of the highest | | 1 | 1 | 1 | 1 | 1 | |
| Gain ripple | highest minus lowest, 3.5 to 7 GHz, no row yet | 14.15 | 16.96 | 15.50 | 12.89 | 12.13 | dB |
| Frequency of the highest gain | | 5.85 | 5.80 | 5.77 | 5.90 | 5.82 | GHz |
| Gain fall inside channel 2 | 3.744 to 4.2432 GHz, no row yet | 2.67 | 2.75 | 2.77 | 2.58 | 2.61 | dB |
| Gain fall inside channel 5 | 6.240 to 6.7392 GHz, no row yet | 3.54 | 4.78 | 4.23 | 2.81 | 2.68 | dB |
| Group delay, channel 2 centre | 3.9936 GHz, no row yet | 47.1 | 44.9 | 47.9 | 47.6 | 50.9 | ps |
| Group delay, channel 5 centre | 6.4896 GHz, no row yet | 141.1 | 122.5 | 121.5 | 146.5 | 132.5 | ps |

IIP3 at the gain maximum misses the specification's -12 dBm at every corner, by 1.9 dB at ff_cold and 9.9 dB at ss_cold, although the specification states its limit for tones at 5.0 and 5.1 GHz only. At ss_cold and ss_hot the IM3 slope there falls to 2.79 and 2.93, which suggests that the -34 dBm pair is leaving the small-signal range at the peak (not examined further); the figure is the intercept at -40 dBm. The gain's peak sits at 5.77 to 5.90 GHz, on the 5.725 to 5.850 GHz WLAN band, 12 to 17 dB above the lowest in-band gain, against the 6 dB of the band budget. The group delays and the falls inside the channels have no budget yet and no row.

## 7. Supply power at every corner

The specification states the active supply power at tt only, so the sign-off run holds the power bench at tt. The supply current at every corner is taken from the S-parameter bench's operating point in the same run, whose ports are AC-coupled and which drew within 0.01 mA of the power bench at tt (22.22 against 22.22 mA). The figures are given in the following table (run ci-a4af456, extracted).

| Corner | VDD | Temperature | Supply current | Supply power |
|---|---|---|---|---|
| tt | 1.20 V | 27 C | 22.22 mA | 26.66 mW |
| ss_cold | 1.08 V | -40 C | 13.47 mA | 14.55 mW |
| ss_hot | 1.08 V | 85 C | 16.86 mA | 18.21 mW |
| ff_cold | 1.32 V | -40 C | 28.01 mA | 36.98 mW |
| ff_hot | 1.32 V | 85 C | 33.23 mA | 43.86 mW |

The current rises with temperature at both process corners, as a constant-gm bias does, and is highest at the fast corners, which pair fast transistors with best-case resistors and 1.32 V. The fast corners draw more than the 32 mW that the specification allows at tt, by 5.0 mW at ff_cold and 11.9 mW at ff_hot. A supply budget for the tag must take the ff_hot figure.

## 8. Power-down and wake-up

With EN low, EN_A is low, the beta multiplier's gates are pulled to the rails, the replica feeds are open, every bias line is clamped and the follower sinks are switched off. RST_N low powers the amplifier down in the same way, whatever EN is. The clock gate works on the clear (EN and RST_N) and idles high while either is low, so the sequencer's flops do not toggle on a running clock. The powered-down current is 0.79 uA at ff_hot with EN low and 0.79 uA with RST_N low and EN high (run ci-a4af456), the corner at which the specification states it. With EN low, over the crossings of the ranges, it is 0.15 to 0.68 uA (the project's crossings document); RST_N low was not run at the crossings.

The wake-up sequence is listed in the following table, for a 32 MHz clock.

| Step | Event | Time after EN rises |
|---|---|---|
| 1 | EN_A rises, the bias restarts, FC rises and shorts the bias-line filters | at once |
| 2 | the reset synchroniser takes two gated clock edges | 1st and 2nd rising CLK edge |
| 3 | FC falls, the filters are in circuit | 4th rising CLK edge, 94 to 125 ns |
| 4 | READY rises | 7th rising CLK edge, 188 to 219 ns |
| 5 | EN falls, FC and READY fall with it at once, EN_A clamps the bias | asynchronous |

When EN rises on a clock edge, inside the first synchroniser flop's aperture, that edge may or may not be counted, and a synchroniser that resolves late can cost one more period. READY is therefore bounded at 188 to 250 ns after EN at 32 MHz, against the 300 ns limit. Six EN phases are run at every corner, in five benches. The `wake` bench holds EN just ahead of an edge (the shortest fast charge) and just after one (the longest count), and prints the worst of the two for the specification's rows. `wake_aperture` (EN on an edge), `wake_falling` (EN 1 ns before the clock falls), `wake_burst` (a second burst after 53 ns low) and `wake_pulse` (a 10 ns low pulse in mid-count) each hold one mode change, judged by the project's rows with the specification's limits. Each bench judges the 5 GHz amplitude in the 1 ns after READY against its own steady-state reference, an 8 ns record in the same deck that starts enabled, with the sequencer in its state after wake-up and the tone on, so that no scenario is judged against the end of its own record. The figures are given in the following table (run ci-a4af456, extracted), as EN to READY and gain step at READY.

| Corner | ahead and after (`wake`) | aperture | falling | burst | pulse | Gain at 5 GHz after READY |
|---|---|---|---|---|---|---|
| tt | 218.13 ns, 0.026 dB | 219.08 ns, 0.025 dB | 204.43 ns, 0.027 dB | 188.83 ns, 0.030 dB | 194.13 ns, 0.026 dB | 23.59 dB |
| ss_cold | 218.37 ns, 0.103 dB | 219.32 ns, 0.031 dB | 204.67 ns, 0.053 dB | 189.07 ns, 0.097 dB | 194.37 ns, 0.025 dB | 23.19 dB |
| ss_hot | 218.36 ns, 0.063 dB | 219.31 ns, 0.021 dB | 204.66 ns, 0.031 dB | 189.06 ns, 0.053 dB | 194.36 ns, 0.020 dB | 22.86 dB |
| ff_cold | 218.00 ns, 0.017 dB | 218.95 ns, 0.017 dB | 204.30 ns, 0.017 dB | 188.70 ns, 0.018 dB | 194.00 ns, 0.017 dB | 24.12 dB |
| ff_hot | 218.01 ns, 0.019 dB | 218.96 ns, 0.018 dB | 204.31 ns, 0.018 dB | 188.71 ns, 0.018 dB | 194.01 ns, 0.018 dB | 23.81 dB |

The longest time belongs to EN on an edge, where the first edge was not counted at any corner. The real-number model, woken by the sequencer RTL at 127 EN leads on each corner's parameters, reads a gap at READY of 0.002 to 0.293 dB (section 13).

The wake benches integrate with the trapezoidal rule (trtol=1, 1 ns step limit), and a pulse source holds a breakpoint every 25 ps from the tone's start, so that the step stays small only while the tone is on and no step is cut at the clock edge that raises READY (design failure 44). Each run writes its integration settings beside the tone level, and meas.wake refuses a run made with other settings. The settings were chosen against Gear integration at a 5 ps step limit, with each scenario's steady-state reference on the same integration as the scenario. `make record-wake-integration` runs both at every corner and scenario (run wake-integration at commit 66876a6, extracted), and its results are listed in the following table as the signed gain step at READY. Every difference is within 0.02 dB, the largest 0.019 dB at ss_hot. The record was made before the clock gate took the clear (design failure 54) and was not run again; on the chosen integration that change moved each gain step at READY by at most 0.008 dB.

| Corner | Scenario | Chosen, dB | Gear 5 ps, dB | Difference, dB | Verdict |
|---|---|---|---|---|---|
| tt | ahead | -0.0255 | -0.0221 | -0.0034 | pass |
| tt | after | -0.0253 | -0.0162 | -0.0091 | pass |
| tt | aperture | -0.0253 | -0.0161 | -0.0092 | pass |
| tt | falling | -0.0265 | -0.0175 | -0.0090 | pass |
| tt | burst | -0.0301 | -0.0218 | -0.0083 | pass |
| tt | pulse | -0.0260 | -0.0168 | -0.0092 | pass |
| ss_cold | ahead | -0.1103 | -0.1135 | +0.0032 | pass |
| ss_cold | after | -0.0322 | -0.0402 | +0.0080 | pass |
| ss_cold | aperture | -0.0313 | -0.0393 | +0.0080 | pass |
| ss_cold | falling | -0.0528 | -0.0607 | +0.0079 | pass |
| ss_cold | burst | -0.0966 | -0.1044 | +0.0078 | pass |
| ss_cold | pulse | -0.0255 | -0.0335 | +0.0080 | pass |
| ss_hot | ahead | -0.0632 | -0.0440 | -0.0192 | pass |
| ss_hot | after | -0.0214 | -0.0088 | -0.0126 | pass |
| ss_hot | aperture | -0.0210 | -0.0083 | -0.0127 | pass |
| ss_hot | falling | -0.0313 | -0.0187 | -0.0126 | pass |
| ss_hot | burst | -0.0532 | -0.0405 | -0.0127 | pass |
| ss_hot | pulse | -0.0198 | -0.0071 | -0.0127 | pass |
| ff_cold | ahead | -0.0101 | -0.0022 | -0.0079 | pass |
| ff_cold | after | -0.0187 | -0.0014 | -0.0173 | pass |
| ff_cold | aperture | -0.0187 | -0.0014 | -0.0173 | pass |
| ff_cold | falling | -0.0188 | -0.0015 | -0.0173 | pass |
| ff_cold | burst | -0.0175 | -0.0020 | -0.0155 | pass |
| ff_cold | pulse | -0.0163 | -0.0015 | -0.0148 | pass |
| ff_hot | ahead | -0.0185 | -0.0143 | -0.0042 | pass |
| ff_hot | after | -0.0183 | -0.0140 | -0.0043 | pass |
| ff_hot | aperture | -0.0183 | -0.0140 | -0.0043 | pass |
| ff_hot | falling | -0.0184 | -0.0141 | -0.0043 | pass |
| ff_hot | burst | -0.0184 | -0.0144 | -0.0040 | pass |
| ff_hot | pulse | -0.0184 | -0.0141 | -0.0043 | pass |

The wake-up at tt with EN just ahead of a clock edge is shown below (run ci-a4af456). The upper panel shows EN, FC and READY, the middle panel the bias lines, and the lower panel the amplitude of the 5 GHz output. The tone is on from 254 ns, about 6 ns ahead of READY, to the end of the record at 262.5 ns.

![Wake-up at tt](wake_tt.png)

## 9. Stability

The amplifier is unconditionally stable between 50 ohm differential ports from 0.1 to 20 GHz at every corner, with the 200 fF loads in the circuit and the ports AC-coupled. The lowest K and the highest abs(Delta) are given in the following table (run ci-a4af456, extracted).

| Corner | K, lowest | abs(Delta), highest | Sdd21 at 5 GHz |
|---|---|---|---|
| tt | 12.9 | 0.406 | 21.23 dB |
| ss_cold | 11.8 | 0.458 | 20.24 dB |
| ss_hot | 10.9 | 0.449 | 19.80 dB |
| ff_cold | 15.9 | 0.380 | 22.20 dB |
| ff_hot | 13.2 | 0.378 | 21.73 dB |

K stays above 10 and abs(Delta) below 0.46 over the whole sweep at every corner. Sdd21 is taken between 50 ohm ports and so differs from the gain of section 6, which is taken across the 200 fF load.

![Rollett K and abs(Delta) over frequency at the five corners](stability_corners.png)

## 10. Layout

### 10.1 Drawn core and buffer

lna_core and sf_buffer are drawn in Magic with the kit's device generators (`layout/core.tcl`), and pass DRC and LVS in `signoff/core.toml`. Each device of a pair is one generator block of all its fingers, with its gate contacted at both ends and via1 over every gate bar and every source and drain strip. The two devices of a pair are mirror images about the centre line, each with a two-finger dummy outside it, and every row sits in a p+ ring on VSS with contacts all round. The P side (M1, M3 and M6 on XP) is on the left and the N side on the right, so only the gate lines GP and GN cross. The halves are mirrored rather than interdigitated, so that every strip reaches its band and landing by a short straight path and the two sides' wiring is identical. A gradient across a row therefore shows as a difference between the halves, which the fixed-seed mismatch run (random mismatch only) does not simulate. Each generator block holds the fingers that the schematic splits into instances (4 of M1, 16 of M5), which LVS merges, and signoff simulates the drawn devices finger by finger. Over each row, metal3 bands take each strip through a via2 column under every band of its net. Each net gets half the height, so a strip's own metal carries at most half of its current, and a quarter under three bands. The gate heads over both gate bars are stacked via arrays. In lna_core they rise to metal5 plates, from which GP and GN run on TopMetal1 to the top plates of C1 and C2, and INP and INN land on metal5 straight from the bottom plates. In sf_buffer the currents rise through metal4 plates between the rows. The sizes in the following table are the bounding boxes of the GDS written by `make layout` on 2026-12-23.

| Cell | Width | Height | Area |
|---|---|---|---|
| lna_core | 122.2 um | 154.1 um | 18,821 um2 |
| sf_buffer | 45.36 um | 32.12 um | 1,457 um2 |

Every size of the schematics is a variable at the top of the script. Drawn at 40 x 40 um for C1 and C2 and 4 x 6.6 um for the loads, and again with 20 instances of M5 and M6, 4 um fingers on M1, five followers and 30 fingers on the sinks, both cells passed DRC and LVS against netlists with those sizes (`signoff run signoff/core.toml -D netlists=FOLDER`). cgm_bias, pd_switch and the four inductors have no layout in the project yet, so the top level has no layout and no area.

![lna_core layout](lna_core_layout.png)

![sf_buffer layout](sf_buffer_layout.png)

### 10.2 Series resistance of the RF path

Resistance in series with the cancelling pair's gates adds noise that is not cancelled, and resistance at the input devices' sources adds to the source's own. `make layout` prints both for each side, from the script's own cut counts and widths and the values of Magic's extraction deck (9 ohm a via1 to via4 cut, 2.2 ohm a TopVia1, 17 ohm a diffusion contact, 15 ohm a poly contact, 88 mohm a square on metal2 to metal5, 110 mohm on metal1 and 18 mohm on TopMetal1). The figures are given in the following table beside the same paths in the netlist extracted with resistance, from the input pin to the gate or source terminals of all fingers together (run layout-rc, ss_hot). The script's column is that of the final sizes. The extracted column was read before the noise-figure redesign, with C1 and C2 at 28 x 28 um, and was not read again.

| Path, each side | Script | Extracted with resistance |
|---|---|---|
| INP to the gates of M5, INN to those of M6 | 0.86 ohm | 0.92 ohm |
| INP to the sources of M1, INN to those of M2 | 0.80 ohm | 0.89 ohm |

Of the path to the gates, 0.47 ohm is the two poly contacts of each of the 16 fingers. The extracted netlist also reads 0.80 ohm from the VSS pin to the sources of M5, which acts on the noise in the same way and is not printed by the script.

### 10.3 Extracted with resistance

The sign-off rows simulate the drawn leaves extracted with capacitance only. `make rc-record` runs the noise, ac and sp benches at tt and ss_hot on a copy of the configuration whose leaves are extracted with wire resistance as well, and writes the record below, misses included.

<!-- rc-record begin: written by flow/rc_record.tcl, do not edit -->

The figures below come from `make rc-record`, run on 2026-12-24 at commit c738924. It copies `signoff/nailna.toml` with `parasitics = "rc"` on lna_core and sf_buffer, so that Magic extracts their wiring and via resistance as well as capacitance, and runs noise, ac, sp at tt,ss_hot on the copy (column "rc"). The noise bench also runs on the sign-off configuration itself, capacitance only (column "c"). cgm_bias, pd_switch and the sequencer stay schematics in both. The figures are listed in the following table.

| Bench | Figure | Corner | rc | c |
|---|---|---|---|---|
| ac | gain_min_db | tt | 14.364 | - |
| ac | gain_max_db | tt | 28.689 | - |
| ac | gain_5g_db | tt | 23.302 | - |
| ac | gain_min_db | ss_hot | 12.968 | - |
| ac | gain_max_db | ss_hot | 28.56 | - |
| ac | gain_5g_db | ss_hot | 22.499 | - |
| noise | nf_max_db | tt | 3.9141 | 3.8127 |
| noise | nf_5g_db | tt | 3.6818 | 3.5963 |
| noise | nf_max_db | ss_hot | 4.67 | 4.5513 |
| noise | nf_5g_db | ss_hot | 4.2719 | 4.173 |
| sp | i_supply_ma | tt | 21.276 | - |
| sp | s11_max_db | tt | -13.549 | - |
| sp | k_min | tt | 13.328 | - |
| sp | delta_max | tt | 0.40454 | - |
| sp | gain_sdd21_5g_db | tt | 20.868 | - |
| sp | i_supply_ma | ss_hot | 16.296 | - |
| sp | s11_max_db | ss_hot | -11.923 | - |
| sp | k_min | ss_hot | 11.181 | - |
| sp | delta_max | ss_hot | 0.44733 | - |
| sp | gain_sdd21_5g_db | ss_hot | 19.443 | - |

The rows that the record's benches judged with resistance are listed below, as signoff printed them. signoff calls them "on the schematic" because the run mixes extracted and schematic blocks.

- gain, met on the schematic: 12.96833 dB (at least 11) at ss_hot; 2 values from 12.968 to 14.364
- nf, met on the schematic: 4.67003 dB (at most 5) at ss_hot; 2 values from 3.9141 to 4.67
- nf_stretch, missed on the schematic: 4.67003 dB (at most 4) at ss_hot; 2 values from 3.9141 to 4.67, 1 outside
- s11, met on the schematic: -11.9234 dB (at most -7) at ss_hot; 2 values from -13.549 to -11.923
- k_min, met on the schematic: 11.1812 (at least 1) at ss_hot; 2 values from 11.181 to 13.328
- delta_max, met on the schematic: 0.447331 (at most 0.999) at ss_hot; 2 values from 0.40454 to 0.44733
- nf_margin, met on the schematic: 4.67003 dB (at most 4.7) at ss_hot; 2 values from 3.9141 to 4.67

With resistance the noise figure at ss_hot is 0.119 dB above the capacitance-only figure, against at most 0.2 dB for the record.

<!-- rc-record end -->

The runs behind sections 10.2 and 10.4 are listed in the following table. Each was made on 2026-12-23 from the project's root after `make all layout venv`, and `DIR` is a run folder outside the repository.

| Run | Command |
|---|---|
| layout-rc | `signoff sim` of noise, ac and sp at tt and ss_hot on a copy of `signoff/nailna.toml` with `parasitics = "rc"` on both leaves, as `make rc-record` writes it, before the noise-figure redesign |
| layout-power-ff | `signoff sim signoff/nailna.toml power --corner ff_hot --samples 0 -j 1 --out DIR/...`, then its deck in plain ngspice with 0 V sources on the ports of lna_core and sf_buffer |

### 10.4 Current density

Every line and cut of the drawn leaves is sized for its current at ff_hot (1.32 V, 85 C), read from the power bench's operating point with EN high, averaged from 375 to 500 ns (run layout-power-ff). The currents are DC averages, with no credit for the duty cycle. The limits are those of the kit's tech LEF: 1 mA/um on metal1, 2 mA/um on metal2 to metal5, 0.4 mA a via1 to via4 cut and 1.4 mA a TopVia1. A line on two layers counts both. Inner strips carry two fingers, and a strip's metal1 (0.26 um) and metal2 (0.20 um) together allow 0.66 mA. The lines and cuts of the P side are given in the following table, with the widths and cut counts that `make layout` prints, and the N side is their mirror image.

| Line or cut | Current at ff_hot | Width or cuts | Limit |
|---|---|---|---|
| INP from M1 to its landing, metal3 and metal4 | 3.15 mA | 2.89 um | 11.6 mA |
| INP landing, via3 and via4 | 3.15 mA | 102 and 102 | 40.8 mA |
| INP to C1, metal5 | 3.15 mA | 9.5 um | 19 mA |
| XP from M1 out to the cascode strap, metal2 and metal3 | 3.15 mA | 1.44 um | 5.8 mA |
| XP from M6 out to the cascode strap, metal2 and metal3 | 5.26 mA | 2.01 um | 8.0 mA |
| XP landings on the strap from M1, M6 and M3, via3 | 3.15, 5.26 and 8.41 mA | 27, 36 and 72 | 10.8, 14.4 and 28.8 mA |
| Cascode strap from the input row to the cascode row, metal4 | 8.41 mA | 4.4 um | 8.8 mA |
| XP from the strap into M3, metal2 and metal3 | 8.41 mA | 3.68 um | 14.7 mA |
| LP from M3 to its landing, metal3 and metal4 | 8.41 mA | 2 x 1.84 um | 14.7 mA |
| LP landing, via3 and via4 | 8.41 mA | 136 and 136 | 54 mA |
| LP line to its pin and RL1, metal5 | 7.96 mA | 8.05 um | 16.1 mA |
| VSS from M6 to its landing, metal3 and metal4 | 5.26 mA | 2 x 1.01 um | 8.1 mA |
| VSS landing, via3 | 5.26 mA | 56 | 22.4 mA |
| VSS strap down to the bus, metal4 | 5.26 mA | 3.0 um | 6.0 mA |
| VSS bus to the pin, metal3 and metal4 | 5.26 mA | 7.5 um | 30 mA |
| RL1 terminals, via1 to via4 | 0.45 mA | 9 a layer | 3.6 mA |
| VDD line, metal3 | 0.91 mA | 1.5 um | 3.0 mA |
| Strip of M3, a quarter of 1.40 mA | 0.35 mA | | 0.66 mA |
| via2 on a strip of M3 | 1.40 mA | 10 (LP), 9 (XP) | 3.6 mA |
| Strip of M1, two thirds of 0.53 mA | 0.35 mA | | 0.66 mA |
| via2 on a strip of M1 | 0.53 mA | 7 (INP), 4 (XP) | 1.6 mA |
| Strip of M5 or M6, a quarter of 0.66 mA | 0.16 mA | | 0.66 mA |
| via2 on a strip of M5 or M6 | 0.66 mA | 4 (VSS), 5 (XP) | 1.6 mA |
| via1 on a strip, from the generator | 0.43 to 1.40 mA | 6 to 20 | 2.4 to 8.0 mA |
| VDD plate of a follower, metal4 | 7.73 mA | 8.46 um | 16.9 mA |
| VDD plate onto the followers' bands, via3 | 7.73 mA | 126 | 50 mA |
| VDD from a follower's plate across to the pin, metal4 | 7.73 mA | 9.4 um | 18.7 mA |
| OUTP plate from the followers to the sinks, metal4 | 7.73 mA | 8.46 um | 16.9 mA |
| OUTP plate onto the bands, via3 | 7.73 mA | 126 and 105 | 42 mA |
| SP plate from the sinks to the switches, metal4 | 7.73 mA | 14.58 um | 29.2 mA |
| SP plate onto the bands, via3 | 7.73 mA | 210 | 84 mA |
| VSS plate of a switch, metal4 | 7.73 mA | 18.66 um | 37.3 mA |
| VSS plate onto the switches' bands, via3 | 7.73 mA | 135 | 54 mA |
| VSS from a switch's plate across to the pin, metal4 | 7.73 mA | 7.1 um | 14.2 mA |
| Strip of a follower, half of 0.97 mA | 0.49 mA | | 0.66 mA |
| via2 on a strip of a follower | 0.97 mA | 8 | 3.2 mA |
| Strip of a sink, half of 0.55 mA | 0.28 mA | | 0.66 mA |
| via2 on a strip of a sink | 0.55 mA | 3 | 1.2 mA |
| Strip of a switch, half of 0.43 mA | 0.22 mA | | 0.66 mA |
| via2 on a strip of a switch | 0.43 mA | 3 | 1.2 mA |

The currents were read before the noise-figure redesign, which changed no bias current. Its longer load resistors take a smaller DC share beside the inductors than the 0.45 mA of the table, and the widths and cut counts are those that `make layout` prints for the final sizes. The cascode strap and the VSS strap of the lowest row are the closest to their limits, at 96% and 88%, and their widths are variables of the script. The TopVia1 arrays carry no DC current, since they land gates and capacitor plates only.

### 10.5 Sequencer

The sequencer is placed and routed by the kit's stock OpenROAD flow (`flow/orfs_seq.tcl`, bench flow) on a 95 x 95 um die, whose size the platform's power grid sets, with 45 cells (7 flops and 11 hold delay cells among them). Its timing on the final database, with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5% derate, is given in the following table (the flow bench of run ci-a4af456, routed layout). The picture below was drawn by `make flow-png` at the same commit.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack | 16.90 ns | 17.91 ns | at least 0 ns |
| Worst hold slack | 0.395 ns | 0.102 ns | at least 0 ns |
| Violations after detailed routing | 0 | 0 | 0 |

![nailna_seq routed by the stock flow](nailna_seq_layout.png)

## 11. Application notes

### 11.1 Inputs

Each input has a DC path to VSS through its 9 nH choke, which carries the source current of the input device and sits at 40 to 89 mV over the corners (62 mV at tt). The inputs must therefore be AC-coupled, or driven from a source that floats at 0 V DC, as the testbenches do. A source with its own DC path to VSS or to another level takes part of that current and shifts the bias of the input devices, and so the match, gain and noise figure. Such a source was not simulated.

### 11.2 Clock

The sequencer counts rising edges of CLK, so every wake-up time scales with the clock period T. FC falls 3 to 4 periods after EN, and READY rises 6 to 7 periods after EN, or up to 8 periods when EN rises inside the synchroniser's aperture. The limit of 300 ns to READY is therefore met for clock frequencies of 26.7 MHz and above (8 T at most 300 ns). A clock faster than 32 MHz shortens the fast charge and the settling before READY below the 94 and 188 ns that the bias lines were designed for, so the gain step at READY must then be simulated again. Only 32 MHz was simulated. The clock may run while the amplifier is powered down, and the powered-down current of section 8 was measured so.

### 11.3 Load

The followers are designed for the mixer's input of 200 fF from each output to VSS, and every figure of this datasheet was simulated with that load. No other load was simulated. The outputs sit at 0.31 to 0.49 V DC, so a load with a DC path must be AC-coupled.

### 11.4 ESD

No ESD protection is included. INP and INN reach the sources of the input devices and the bottom plates of C1 and C2 directly, OUTP and OUTN the sources of the followers, and CLK, RST_N and EN the inputs of kit logic cells. Protection must be placed at the pads. A typical RF ESD pair (a diode to VDD and one to VSS at each input) adds about 100 fF from each input to AC ground, which detunes the input match. The effect was simulated once at tt with 100 fF from each input to VSS (run esd-59e4986, `make record-esd`, on the extracted core with capacitance only, commit 59e4986 with this section's edits). The results are listed in the following table.

| Figure, 3.5 to 7 GHz, tt | Without | With 100 fF a side |
|---|---|---|
| Sdd11, highest | -13.5 dB | -10.2 dB |
| Noise figure, highest | 3.81 dB | 3.98 dB |

Both stay inside the specification's limits at tt (-7 dB and 5.0 dB), but the other corners were not run with the pair, and the chokes were not retuned for it.

### 11.5 Power-up

The sequencer has no power-on clear. RST_N or EN must be held low until VDD is within its operating range, so that the sequencer's flops are cleared before they count. When VDD, EN and RST_N ramp up together, the flops start from whatever state they reach during the ramp, and READY was seen after the 4th or 6th clock edge instead of the 7th (107 ns at tt, before the bias had settled at 174 ns) in the startup bench. The bias start-up itself does not depend on the sequencer.

## 12. Making the figures

The figures of sections 6 to 9 come from the runs of section 6.1. Every bench is run at the five corners with its own output folder, one bench at a time with at most two simulations at once. Each bench's curve is left in its folder, under `spec/BENCH/CORNER/`: `ac.txt` (gain), `noise.txt` (input-referred noise), `sp.txt` (single-ended S-parameters), `iip3_low.txt` and `iip3_high.txt` (two-tone transients at the two levels) and, for the wake benches, `wake_*.txt`, `steady.txt` (the steady-state reference) and, in the `wake` bench, `bias_ahead.txt`.

    make all layout venv
    for bench in ac noise sp iip3 power pd pd_reset wake wake_aperture wake_falling wake_burst wake_pulse startup; do
      signoff sim signoff/nailna.toml $bench --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
        --samples 0 -j 2 --out DIR/$bench
    done
    make datasheet-plots RUN="DIR/ac DIR/noise DIR/sp DIR/iip3 DIR/wake"

`make datasheet-plots` reads one or more output folders of `signoff sim --out` or of `signoff run` (`build/signoff/nailna`), and writes gain_corners.png, nf_corners.png, sdd11_corners.png, stability_corners.png, two_tone_tt.png and wake_tt.png into `doc/`. It stops with an error, and draws nothing, when any file that a picture needs is missing or unreadable. The layout pictures are made by `make layout-png`.

The post script of the sp bench writes the four-port S-parameters of each corner as a Touchstone file, `spec/sp/CORNER/nailna.s4p` in the output folder. The file holds single-ended S-parameters at 50 ohm from 0.1 to 20 GHz, in real and imaginary form, with the ports in the order of the bench (1 INP, 2 INN, 3 OUTP, 4 OUTN), which its comment lines name. The ports are the bench's, not the bare pins. Each port reaches its pin through the bench's 100 pF DC block, and the 200 fF mixer loads stay on OUTP and OUTN, so the file describes nailna with those parts in place. The Touchstone files and the curves are not kept in the repository.

## 13. Real-number model and long records

`model/nailna_model.sv` is a real-number SystemVerilog model of gain, noise figure, power state and wake-up, described with its equations in the model's own document. Its parameters are taken at each corner from simulations of the blocks by the model bench (operating-point conductances and 100 MHz capacitance and loss matrices of each RF device at its bias, the passives from the netlists, the bias lines' settling after EN), and never from a gain in the band. The bench compares the model's gain with a small-signal run of the whole circuit, extracted core included, at the same corner, and then wakes the model with the sequencer RTL at 127 EN leads and reads the largest gap between its 5 GHz gain when READY rises and its steady state. Its figures are given in the following table (run ci-a4af456 of section 6.1; the model_agree row is judged at 5 GHz, and the project's model_ready_gap row holds the gap at READY at most 0.5 dB).

| Corner | Circuit, 5 GHz | Model, 5 GHz | Error, 3.5 GHz | Error, 5 GHz | Error, 7 GHz | Model NF, 5 / 7 GHz | Gap at READY |
|---|---|---|---|---|---|---|---|
| tt | 23.453 dB | 23.489 dB | 0.002 dB | 0.036 dB | 0.065 dB | 3.57 / 3.79 dB | 0.026 dB |
| ss_cold | 22.961 dB | 23.005 dB | 0.001 dB | 0.044 dB | 0.097 dB | 2.95 / 3.27 dB | 0.293 dB |
| ss_hot | 22.653 dB | 22.695 dB | 0.001 dB | 0.042 dB | 0.091 dB | 4.14 / 4.52 dB | 0.167 dB |
| ff_cold | 24.017 dB | 24.049 dB | 0.003 dB | 0.032 dB | 0.046 dB | 3.01 / 3.14 dB | 0.003 dB |
| ff_hot | 23.727 dB | 23.760 dB | 0.003 dB | 0.033 dB | 0.045 dB | 4.20 / 4.38 dB | 0.002 dB |

The model is built from the same netlists as the circuit, so a slip in a block moves the model and the transistors together, and model_agree guards the five-node reduction and the model's code rather than the blocks. With the beta multiplier's resistor ten times too long, the model and the transistors both read 12.91 dB at 5 GHz at tt (the model's own document, section 7.1), and the slip is caught by the gain row on the transistors at every corner. The model's noise figure leaves out induced gate noise, the substrate resistors and the bias lines, so it reads about 0.03 dB below the noise bench at 7 GHz. The model carries no IIP3. Its device-by-device prediction missed the iip3 bench by 3.3 to 12.1 dB at 5 GHz, and IIP3 across the band is recorded on the transistors instead (section 6.3).

The long records are made by make targets on the model, outside CI, and are listed in the following table with the command that made each.

| Record | Command | Result | Label |
|---|---|---|---|
| Wake-up at 2,000 EN phases over one clock period, tt parameters | `make record-wake MODEL_RUN=<folder of a model bench run at tt>` | READY 187.5 to 218.8 ns after EN, largest gain step at READY 0.026 dB, no phase above 300 ns or 0.5 dB | model with sequencer RTL |
| Gain and noise figure from 3.5 to 7 GHz (71 points), five corners at 1.08, 1.20 and 1.32 V and -40, 27 and 85 C | `make record-band` | 43 of 45 points. At fast MOS, 27 C and 1.32 V (listed under ff_cold and ff_hot, the same point) the model bench stopped, because its device deck wrote no value for M5's gate-drain capacitance, and that point has no figures. The cause was not found. Lowest in-band gain 13.17 dB and highest noise figure 4.52 dB, both at slow MOS, 85 C and 1.08 V, and highest supply current 33.2 mA at fast MOS, 85 C and 1.32 V | model |

The wake record was made on 2026-12-24 at commit 1ae69de on the parameters of a model bench run at tt, after the model lost its IIP3, and made again on 2026-12-25 with the sequencer RTL of commit a4af456, whose clock gate takes the clear, on a new model bench run at tt, with the same figures (run issue22/records). The band record was made at commit ee36a6b (`make record-band BAND_JOBS=8`), before IIP3 was taken out, and was not run again. Its gain and noise-figure parts are unchanged by that. Their tables are left in `build/records/`, which is not kept in the repository.

The wake record runs the sequencer as RTL with zero delays, so EN inside the first flop's aperture is not in it. The `wake_aperture` bench covers that case on transistors (section 8).
