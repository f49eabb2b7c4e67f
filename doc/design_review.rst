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
     - rppd load resistors from LP and LN to VDD inside lna_core (390 ohm in
       this design), with 9 nH loads.
     - ``ac`` (gain_min_db, gain_max_db), ``iip3`` and ``sp`` (k_min) at every
       corner
   * - R2
     - A 1.6 nH choke left the 3.5 GHz input node far off resonance:
       Sdd11 = -6.3 dB and a complex source seen by M1, so the cancellation
       failed and NF rose near 5.5 dB.
     - blocks S11 and NF
     - 10 nH chokes resonate the real input node near 5 GHz. The VBCG replica
       copies their DC drop with a scaled rppd in its source.
     - ``sp`` (s11_max_db over the band) and ``noise`` (nf_max_db over the band)
       at every corner
   * - R3
     - Gating the clock on registered state never samples EN. Gating on raw EN
       froze the counter at its enabled values, so a second burst started with
       READY high and no fast charge. A short EN low pulse clamped the bias
       unseen, and READY stayed high for up to three clocks after EN fell.
     - blocks t_ready and ready_gain
     - Raw EN gates the clock at the first cell. EN low asynchronously clears
       the synchroniser (D tied high), the counter, FC and READY, and FC and
       READY are gated with EN so that they fall with it at once.
     - Icarus testbench (pulses of 5 to 30 ns at every count, EN falling
       mid-count, reset while enabled, two bursts) and ``wake`` (scenarios
       burst and pulse)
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
     - The clock is gated by raw EN at one cell, and each sink has an EN switch
       in series.
     - ``pd`` with the clock running and the sequencer as kit transistors
   * - R6
     - No single EN phase is worst for both wake rows. EN just ahead of an edge
       gives the shortest fast charge, EN just after one the latest READY, and
       EN inside the first flop's aperture can lose an edge.
     - a row judged at its easy case
     - The wake bench runs every phase and prints the worst of each figure.
     - ``wake`` (scenarios ahead, after and aperture) at every corner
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
     - The gate is CLK or not EN, so the gated clock idles high and EN can
       never make a rising edge.
     - Icarus testbench (EN 1 ns before CLK falls) and ``wake`` (scenario
       falling, with the tone)

3. Changes to the plan
----------------------

The plan put the fast-charge switches across the bias-line filter resistors
inside pd_switch, but gave pd_switch only one port for each line, so no switch
could span a series resistor. The filter resistors and their switches were
therefore placed in pd_switch, which takes the unfiltered lines from cgm_bias
on three more ports (VBCG_RAW, VBNC_RAW and VBSF_RAW). No other port changed.
