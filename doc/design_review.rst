.. ==============================================================================
.. design_review.rst  plan review findings and their coverage
.. ==============================================================================

nailna design review
====================

1. Findings
-----------

The plan was reviewed before any circuit existed, by reviewers who saw only the
requirements and the plan. Each finding below was worked as a concrete failing
case, and each is covered by a bench or test of this project. The table lists
the finding, its severity, the fix taken into the design and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Nothing set the load. With only the Q = 10 inductor and the cascode the
       tank Q was 8 to 15, the gain peaked near 38 dB at 5 GHz and fell 15 dB
       at the band edges, and IIP3 fell near -20 dBm.
     - blocks gain and IIP3
     - rppd load resistors from LP and LN to VDD inside lna_core (4 x 10 um,
       about 670 ohm, in this design), with 4.8 nH load inductors.
     - ``ac`` (gain_min_db, gain_max_db), ``iip3`` and ``sp`` (k_min) at every
       corner
   * - R2
     - A 1.6 nH choke left the 3.5 GHz input node far off resonance:
       Sdd11 = -6.3 dB and a complex source seen by M1, so the cancellation
       failed and NF rose near 5.5 dB.
     - blocks S11 and NF
     - 9 nH chokes resonate the real input node near 5 GHz. The VBCG replica
       copies their DC drop with a scaled rppd in its source.
     - ``sp`` (s11_max_db over the band) and ``noise`` (nf_max_db over the band)
       at every corner
   * - R3
     - Gating the clock on registered state never samples EN. Gating on raw EN
       froze the counter at its enabled values, so a second burst started with
       READY high and no fast charge. A short EN low pulse clamped the bias
       unseen, and READY stayed high for up to three clocks after EN fell.
     - blocks t_ready and ready_gain
     - The clear (EN and RST_N) gates the clock at the first cell. EN low
       asynchronously clears the synchroniser (D tied high), the counter, FC
       and READY, and FC and READY are gated with EN so that they fall with it
       at once.
     - Icarus testbench (pulses of 5 to 30 ns at every count, EN falling
       mid-count, reset while enabled, two bursts), and ``wake_burst`` and
       ``wake_pulse`` with their own rows at every corner
   * - R4
     - Power-down stopped only the start-up of the beta multiplier, so the
       replica feeds poured at least 40 uA into the clamps.
     - blocks the powered-down current
     - EN low pulls the multiplier's gates to the rails and opens the replica
       feeds. The bias restarts at every wake.
     - ``pd`` at ff_hot, ``wake`` (gain at READY) at every corner
   * - R5
     - A free-running synchroniser and clock gate drew 2 to 3 uA, and each
       follower sink was one off device with 0.9 V across it.
     - uses the powered-down margin
     - The clock is gated by the clear (EN and RST_N) at one cell, so it stops
       whether EN or RST_N powers the amplifier down, and each sink has an EN
       switch in series.
     - ``pd`` (EN low) and ``pd_reset`` (RST_N low, EN high) at ff_hot, with
       the clock running and the sequencer as kit transistors
   * - R6
     - No single EN phase is worst for both wake rows. EN just ahead of an edge
       gives the shortest fast charge, EN just after one the latest READY, and
       EN inside the first flop's aperture can lose an edge.
     - a row judged at its easy case
     - The wake benches run every phase. ``wake`` holds EN just ahead of and
       just after an edge and prints the worst of each figure, and EN inside
       the aperture has a bench and rows of its own.
     - ``wake`` (scenarios ahead and after) and ``wake_aperture`` (own rows
       ``t_ready_aperture`` and ``ready_gain_aperture``) at every corner
   * - R7
     - ngspice 45 takes a resistor's ``temp=`` 27 K high in noise, so a 5.00 dB
       noise figure reads 4.74 dB.
     - can hide a failing NF row
     - The source resistors are set to 290 K through ``dtemp`` after the
       operating point, from the circuit temperature.
     - ``tests/test_noise.py``: a matched 3 dB pad deck reads
       10 log10(1 + T/290) within 0.05 dB at -40, 27 and 85 C
   * - R8
     - An ngspice S-parameter port is a 50 ohm source at DC too, so a port on
       OUTP drew about 11 mA and K and Delta described another circuit.
     - K and Delta measure another circuit
     - Every port of the ``sp`` bench is AC-coupled, and the 200 fF load stays
       in the circuit.
     - ``sp`` prints its supply current (i_supply_ma) beside the ``power``
       bench's

2. Second review
----------------

A second reading of the plan found one more case. It is listed in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An AND clock gate makes a rising edge when EN rises while CLK is high.
       If the first synchroniser flop takes it, FC falls at 79 ns and READY
       rises at 173 ns, shorter than the 94 and 188 ns the bias is designed
       for, and the wake bench never placed EN there.
     - can hide a failing ready_gain row
     - The gate is CLK or not the clear (EN and RST_N), so the gated clock
       idles high and neither EN nor RST_N rising can make a rising edge.
     - Icarus testbench (EN 1 ns before CLK falls) and ``wake_falling``
       (with the tone, own rows at every corner)

3. Changes to the plan
----------------------

The plan put the fast-charge switches across the bias-line filter resistors
inside pd_switch, but gave pd_switch only one port for each line, so no switch
could span a series resistor. The filter resistors and their switches were
therefore placed in pd_switch, which takes the unfiltered lines from cgm_bias
on three more ports (VBCG_RAW, VBNC_RAW and VBSF_RAW). No other port changed.

4. Review of the first landing
------------------------------

The landed whole circuit (schematic, five corners) was reviewed by a reviewer
who had no part in it. Its figures were reproduced with separate decks before
the findings below were written. Each finding is covered as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The RF-path transistors were simulated without gate, bulk and junction
       resistance and without non-quasi-static charge. With the kit's RF MOS
       the tt noise figure rose from 3.75 to 6.25 dB, mostly from the
       cancelling pair's gate resistance (about 40 ohm per instance), whose
       noise is not cancelled. Splitting in 8 still left 5.38 dB at ss_hot.
     - blocks NF with real devices
     - Every RF-path transistor is the kit's RF MOS (``sg13_lv_rf_nmos``),
       split into separate instances as in the layout, and the core was
       resized from a noise breakdown by device and mechanism (derivation,
       section on the RF model).
     - ``noise`` at every corner and over 20 mismatch samples, ``ac``, ``sp``
       and ``wake``, on the extracted core in ``signoff/nailna.toml``
   * - F2
     - The IIP3 deck drove -31.0 dBm per tone and told its script -25 dBm, so
       every IIP3 figure read 6.0 dB high (about -9.5 dBm true at ss_cold).
     - overstated a row's margin by 6 dB
     - The deck sets each tone from one parameter, the available power, and
       writes that level beside its data, where ``meas.iip3`` reads it.
     - ``tests/test_iip3.py``: a cubic stage with a closed-form IIP3, behind
       the bench's source and load, read through ngspice within 0.2 dB
   * - F3
     - The leaf schematics were grids of devices joined only by labels, so
       neither the signal path nor the cross-coupling could be seen.
     - readability of the design record
     - lna_core and sf_buffer are drawn with wires along the signal path and
       the cross-coupling drawn crossing.
     - ``make schematic-png`` and the schematic PNGs in ``doc/``
   * - F4
     - The power row is judged at tt only, while the landed circuit drew
       30.1 mW at ff_hot.
     - a figure a user needs is missing
     - The datasheet gives the supply power at every corner.
     - the datasheet, section 7 (power bench at the five corners, extracted
       core)

5. Review of the next two issues
--------------------------------

A reviewer who had no part in the plan read the requirements, the plan as
revised after the first landing and the work planned next. Four findings were
shown with a case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Splitting alone cannot close the noise figure. Fitted as F = F0 + a/n,
       the 4- and 8-way splits give 5.16 dB at ss_hot with unlimited
       splitting.
     - blocks NF at ss_hot
     - The RF noise was broken down by device and mechanism before sizing,
       and the missing part was budgeted against named changes (derivation).
     - ``noise`` at every corner with RF devices, extracted
   * - P2
     - A wake scenario that stops shortly after READY and compares READY with
       the end of its own record reads a 0.87 dB shortfall with a 16 ns
       recovery as 0.11 dB, so the row cannot fail.
     - a row that cannot fail
     - Every scenario is judged against that corner's steady state, from a
       record in the same deck that starts at the enabled operating point with
       the tone on, and never against the end of its own record.
     - ``tests/test_wake.py``: a short record with a 0.9 dB shortfall that
       recovers slowly fails the row
   * - P3
     - Once lna_core is drawn, a fault patched into ``lna_core.sch`` alone
       never reaches the extracted netlist that the rows simulate.
     - a planted fault that cannot catch
     - The circuit faults are planted in a leaf that stays a schematic
       (``cgm_bias``).
     - the start-up fault and the beta multiplier's resistor ten times too
       long (``tests/faults/bias_resistor_decimal.patch``), caught by the gain
       row at every corner in ``signoff/nailna.toml``
   * - P4
     - A model whose parameters are the core's and the buffer's 5 GHz gains
       with their real loads equals the whole circuit's gain by construction,
       so the agreement row cannot fail.
     - a row that cannot fail
     - The model takes operating-point gm, gmb and gds, the devices' 100 MHz
       capacitance and loss matrices and the components' values, and the
       model bench prints its error at 3.5 and 7 GHz too.
     - ``tests/test_model.py``: a factor-of-2 slip between single-ended and
       differential gain, patched into a copy of the model, moves its 5 GHz
       gain 6.0 dB from the recorded reference and fails the comparison

6. Review of the drawn core
---------------------------

The review was held on the landed whole circuit, with lna_core and sf_buffer
drawn and extracted and both configurations passing on a clean clone. The
landed figures were reproduced with separate decks first. Eight findings were
measured on that tree and are listed below, each with the test or run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The drawn RF path landed C1/C2 and every diffusion strip with single
       via cuts, about 20 ohm from each C1 top plate to GP and 18 ohm from
       INP to its bottom plate, in series with the cancelling pair's gates.
       With resistance extracted the noise figure read 6.81 dB at ss_hot and
       5.92 dB at tt (capacitance only: 4.84 and 4.02 dB).
     - blocks NF on silicon
     - Via arrays at every plate landing, gate feed and strip, gates
       contacted at both ends, wide RF lines. The layout script prints each
       side's series resistance from its own cut counts and widths.
     - ``make rc-record`` (noise, ac and sp at tt and ss_hot with resistance
       extracted, into the datasheet's layout section), and the series
       resistance that ``layout/core.tcl`` prints for each side
   * - G2
     - LP and LN (6 to 9 mA) ran on 0.5 um Metal3, the buffer's VDD carried
       10 mA, and single cuts carried up to 1.7 mA, against 2 mA/um and
       0.4 mA a cut in the kit's tech LEF.
     - reliability
     - Every supply and RF line and every cut sized for its ff_hot current.
     - the current-density table in the datasheet's layout section, from the
       power bench's operating point at ff_hot
   * - G3
     - The RF devices were drawn with the plain generator, the gate
       contacted at one end and no guard ring, while the RF model assumes
       gates contacted at both ends.
     - model validity
     - A p+ guard ring tied to VSS around each matched RF row, and every RF
       gate contacted at both ends.
     - DRC and LVS in ``signoff/core.toml``; the extracted rows in
       ``signoff/nailna.toml``; ``make antenna`` (the kit's antenna deck,
       which signoff does not run) in CI
   * - G4
     - Noise-figure margin 0.16 dB at ss_hot; 4.90 dB at slow transistors
       with best-case resistors; 4.78 to 5.02 dB over 20 mismatch samples at
       ss_hot.
     - margin
     - Load resistors from about 390 to 670 ohm with the load inductors
       from 6.5 to 4.8 nH, so the tank peaks above the IIP3 tones, and C1 and
       C2 from 28 x 28 to 34 x 34 um with the gate resistors halved, so the
       gate node still settles before READY (derivation, section 9).
     - own rows ``nf_margin`` (at most 4.7 dB at ss_hot) and
       ``nf_margin_mismatch`` (20 samples at ss_hot, mean plus three sigma at
       most 5.0 dB) in
       ``signoff/nailna.toml``; ``make crossings`` with the noise bench at
       every crossing
   * - G4b
     - IIP3 was read at -25 dBm per tone, past the small-signal range: at
       ss_cold -40 dBm gave -8.97 dBm and -25 dBm -10.65 dBm, and the loads
       had been cut from 430 to 380 ohm on the large-signal reading.
     - measurement
     - The iip3 bench runs two levels in the small-signal range, each with
       its tones at 5.0 and 5.1 GHz, and the row reads the intercept at the
       lower one.
     - own row ``im3_slope`` (IM3 slope 2.7 to 3.3 at every corner);
       ``tests/test_iip3.py``, a stage with a fifth-order term whose slope is
       known in closed form
   * - G5
     - The README's first command stopped on a fresh clone after 24 s (no
       layout built), and with the layout the main job took 14 minutes.
     - user
     - ``make run`` builds the netlists, the sequencer and the layouts, runs
       every bench at tt with the wake benches last, and prints each bench's
       figures and rows as it ends.
     - ``.ci/run`` runs ``make venv run`` on its clean checkout before
       ``make venv test``, so a missing build step fails CI. The time of the
       main job on a fresh clone is given in the README.
   * - G6
     - Clean-clone CI took 45 minutes and 194 core-minutes, the fault stage
       16 minutes with the start-up fault's long bench at five corners in
       series.
     - CI
     - The wake scenarios run as separate benches, each judged against a
       short steady-state record that starts at the enabled operating point.
       The iip3 records read one period after settling, and the startup bench
       takes about a minute a corner.
     - CI's wall time and core-minutes on a clean clone with 8 cores, at most
       30 minutes and 150 core-minutes, given with the cost of each bench in
       the README
   * - G7
     - The seq bench read a committed copy of the model bench's tt output,
       stale once a block changes, and the model's gain at READY was
       checked at tt only.
     - benches share no results
     - The seq bench runs the model on a parameter set written for that test
       (``tests/cases/seq_model_params.txt``) and checks READY, FC and the
       model's power state. The model bench wakes the model with the
       sequencer RTL at every corner, on the parameters it has just made, and
       prints the largest gap at READY over 127 enable leads.
     - own row ``model_ready_gap`` (at most 0.5 dB at every corner);
       ``tests/test_seq_bench.py`` (planted parameter files at
       ``model/nailna_params_*.txt`` change nothing, and no tracked file names
       one); ``tests/test_ready_gap.py`` (known answer, and a bias three times
       slower that fails)
   * - G8
     - The startup bench compared the supply current with its own final
       average, so a bias that settles 30% off or overshoots passed.
     - measurement
     - The startup bench reads the beta multiplier's branch current (MB's
       drain current) and the kicker's own current. Its figure is the time
       after which the branch current stays within 10% of its settled value
       from both sides and the kicker carries less than 1% of it. The settled
       current is printed beside the design current of the derivation,
       section 10.
     - ``tests/test_startup.py`` (a record that overshoots by 50% and settles
       late, and one whose kicker stays on, both fail the row; a clean record
       reads its known time); own row ``startup_current`` (settled current
       within 30% of the design current at every corner); the kicker fault,
       caught by both rows at every corner

7. Review of the repair plans
-----------------------------

The plans for the repairs of G1 to G8 were read against the requirements, the
lock and the landed tree before the work began. The five findings are listed
below with what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A five-minute main job cannot hold the wake bench, whose scenarios
       ran one after another in one deck.
     - user
     - The main job starts the short benches first and the wake benches
       last, and the README gives the time of each.
     - ``make run``, run by ``.ci/run`` on its clean checkout
   * - Q2
     - The CI budget named levers that did not exist, and the kicker fault
       reruns the startup bench at five corners.
     - CI
     - Each wake scenario is a bench of its own with a reference that starts
       at the enabled operating point, and the startup bench takes about a
       minute a corner.
     - the cost of each bench, before and after, and CI's time on a clean
       clone, in the README
   * - Q3
     - Two tone pairs in one IIP3 record cross-modulate and are not the
       specification's test.
     - measurement
     - The deck runs twice from a fresh start, each run with its tones at
       5.0 and 5.1 GHz.
     - ``iip3`` and the own row ``im3_slope`` at every corner
   * - Q4
     - A resistance record could spend the whole noise-figure margin on
       wiring and leave gain, Sdd11 and K unjudged.
     - margin
     - Every row of the record's benches must be met at tt and ss_hot, and
       the noise figure with resistance may rise at most 0.2 dB.
     - ``make rc-record`` (datasheet, section 10.3)
   * - Q5
     - A design current taken from the same circuit's operating point moves
       with a stuck start-up.
     - measurement
     - The kicker's own current must fall below 1% of the branch current,
       the branch current must stay within 10% from both sides, and the
       derivation's design current is printed beside the settled one.
     - ``tests/test_startup.py`` (a kicker that stays on fails), own row
       ``startup_current``

8. Review of the redrawn RF path
--------------------------------

The landed redesign was reviewed with lna_core and sf_buffer extracted with
capacitance only. The three findings below are covered by benches and records
of this project. The redesign of the core against H1 and H2, with rows of its
own, is the next piece of work, and until then their figures are printed
without a row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - IIP3 holds only at the specification's 5.0 and 5.1 GHz tones. The gain
       peaks at 5.8 to 5.9 GHz, where IIP3 is -16.2 dBm at tt and -21.8 dBm
       at ss_cold.
     - serious
     - Benches first: IIP3 read at every gain maximum within 1 dB of the
       highest, with tones straddling it on the 100 MHz grid. A core whose
       IIP3 holds at its gain peak comes next, with its row.
     - ``iip3_peak`` at every corner of the sign-off run (stretch row
       ``iip3_peak_stretch`` against the specification's -12 dBm, gating
       nothing),
       ``tests/test_iip3_peak.py`` (two unequal humps in both orders, a peak
       off the grid, a peak at 7.0 GHz), ``make record-iip3-band``
       (datasheet, section 6.3)
   * - H2
     - The in-band gain ripple is 12 to 17 dB over the corners, with the
       peak on the 5.725 to 5.850 GHz WLAN band.
     - serious
     - Benches first: ripple, peak frequency, the gain's fall inside UWB
       channels 2 and 5 and the group delay at their centres, from a 10 MHz
       sweep. A flatter core comes next, with its row.
     - ``ac`` with ``meas.band`` at every corner of the sign-off run (stretch
       row ``gain_ripple_stretch`` against the 6 dB band budget, gating
       nothing), ``tests/test_band.py`` (a closed-form two-tank network through
       ngspice)
   * - H3
     - The wake benches' trapezoidal integration read a gain step at READY of
       0.27 to 0.30 dB where Gear at a 5 ps step limit reads 0.003 to 0.025 dB.
     - measurement
     - Breakpoints every 25 ps while the tone is on, each deck's integration
       checked by meas.wake on every run.
     - ``make record-wake-integration`` (every corner and scenario within
       0.02 dB of Gear at 5 ps, datasheet section 8), ``tests/test_wake.py``
       (a deck run without the chosen settings fails)

9. Finding in use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - RST_N low with EN high left the gate on raw EN open: 6.75 uA at
       ff_hot.
     - blocks ipd_reset
     - The gate takes the clear (EN and RST_N).
     - ``pd_reset`` at ff_hot
