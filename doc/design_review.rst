.. ============================================================================
.. design_review.rst  Review findings of the channel and their cover
.. ============================================================================

Design review findings
======================

1. Scope
--------

This table holds the findings of three reviews and of the project's own
sizing and layout runs. The first review read the channel plan and found DR-1
to DR-10 (Design review of the channel plan). The second review gave three
cases (second review, cases 1 to 3). The third review had only the
specification and the changed plan of the comparator (kc_comparator datasheet,
sections 1 to 3) and worked cases RC-1 to RC-12 on its schematic. Each finding
names the row, test or run meant to cover it. An open finding has a row on the
pending list.

2. Review of the channel plan
-----------------------------

The table lists each finding of the first review with its state in this
project.

=====  ========  ==============================================  ===========================================  ====================
ID     Severity  Fix in the plan                                 Row or test meant to cover it                State
=====  ========  ==============================================  ===========================================  ====================
DR-1   high      Headroom on the decision path, 1 uA transient   comparator delay row at five corners,        open, delay row
                 at slow_cold before layout                      sizing test of the 1 uA step at slow_cold    unmet
DR-2   high      Decision referenced to a replica core           comparator offset row at five corners        met without
                                                                                                              mismatch, RC-7
DR-3   high      Stack ND and PD on a reference current, idle    follower_idle row, sizing test at five       met
                 0.2 to 0.5 uA                                   corners
DR-4   high      Even number of inversions from Y to OUT         out_idle row, rising and falling delay       met
                                                                 reported apart
DR-5   high      Delay timed at the pad, edges matched in order  counter and channel benches                  not built
DR-6   medium    Mirror near 40/0.5, pulse charge budgeted       pulse row of the comparator (charge 0.51 fC  comparator part met
                                                                 above a 3 uA trip), mirror pole in kc_rgc    on the schematic
DR-7   high      Echo budgeted on the reflection                 alt_extra row                                not built
DR-8   medium    Offset search wide enough for every sample      offset_sigma row, sweep of 40 uA each way    bench built, RC-7
DR-9   medium    CI time table from measured runs                section 6 of this table                      measured
DR-10  medium    Start-up path of kc_bias from VDD25             vce_startup row                              not built
=====  ========  ==============================================  ===========================================  ====================

3. Second review
----------------

The table lists the three cases of the second review and what each became.

====  ==================================================  ==================================================================
Case  Subject                                             Outcome
====  ==================================================  ==================================================================
1     Gate nodes do not recover from a 100 uA pulse       Still open. The recovery row of the comparator runs eight pulses of
      before the next photon                              72.5 uA and 7.25 uA at Y every 2 ns. It misses 4 of 8 on the
                                                          schematic and 5 to 7 of 8 after extraction.
2     The threshold DAC cannot trim the random offset     Not built yet. The trim of both signs is on the pending list.
3     The counter accepts runt and narrow pulses          Handled in the comparator's benches, which count a pulse only when
                                                          OUT falls below 0.2 VDD12 and then rises above 0.8 VDD12. The
                                                          counter of the channel benches is not built and carries the rule
                                                          on the pending list.
====  ==================================================  ==================================================================

4. Review of the changed comparator plan
----------------------------------------

The changed plan takes the decision on Y against the replica's YR through a
chain of resistor-loaded stages (kc_comparator datasheet, section 3.2). The
review worked each case on the schematic at all five corners. The table lists
its findings and their state after the damping string RD1 to RD6 was added.
Figures after extraction come from signoff run signoff/comparator.toml.

=====  ========  ==================================================  ======================================================
ID     Severity  Case and measured figure                            State and cover
=====  ========  ==================================================  ======================================================
RC-1   blocking  1 uA step. Falling delay 1.2 to 1.6 ns on the       Open. Row delay. After extraction 3.4 to 5.2 ns.
                 schematic, over 1.2 ns at four corners.             Section 5 gives the analysis and the attempts.
RC-2   blocking  A 30 ns input pulse of 1 uA gives a second output   Fixed by RD1 to RD6, 130 kohm from Y to YR. Row
                 pulse about 10 ns after its end. The input loop     extra_edges is met at all five corners on the
                 rings, with a Zin peak of 16.8 kohm at 71 MHz.      schematic and after extraction.
RC-3   blocking  Sixteen 8 uA pulses every 2 ns. Only 1 or 2 are     Open. Row train_missed misses 16 of 16 after
                 counted at every corner.                            extraction.
RC-4   blocking  Alternating 100 uA and 10 uA pulses. Every 10 uA    Open. Row recovery_missed.
                 pulse is missed.
RC-5   blocking  One 100 uA pulse gives two output pulses.           Open. Covered by the recovery row only in part.
RC-6   major     IREF moves by 11 mV while the core swings, and YR   Open. No row yet.
                 follows by 6.8 mV, a trip shift of 1.5 to 2 uA.
RC-7   blocking  With the kit's mismatch, 11 of 40 samples leave     Open. Stretch row offset_sigma prints 46.5 uA
                 OUT high at every input, and the others spread      after extraction, samples without a trip counted as
                 with 10.5 uA sigma.                                 99 uA.
RC-8   major     The load drops change by 1.7 times over the         Open. No row. The sizing table prints the drops and
                 corners, and stage 1 by more than two.              the tail headroom at every corner.
RC-9   minor     OUT is high for 16 to 177 ns at start-up, before    Open. No row. The start-up bench of the channel is
                 IREF arrives.                                       not built.
RC-10  major     With mismatch at fast_hot the follower idle         Open. No row with mismatch on the idle current.
                 reaches 0.548 uA, and 3 of 20 samples exceed
                 0.5 uA.
RC-11  minor     Static power at fast_hot is 0.204 mW at zero net    Open. The power row, taken at the 3 uA threshold as
                 input.                                              the channel idles, reads 0.181 mW.
RC-12  minor     Y sits at 0.455 to 0.627 V over the corners, not    Fixed in the datasheet's port table.
                 at about 0.55 V.
=====  ========  ==================================================  ======================================================

The review also worked ten cases that held without mismatch. The trip lies
within 46 nA and the idle current within 0.297 to 0.434 uA at all five
corners, OUT is low at idle, the single pulse is counted once, and VDD12
steps of 60 mV give no output edge.

The hand sizing predicts the same cause of RC-7. A
threshold difference of one sigma between N2 and N2R, 15.3 mV, moves Y by
13.8 mV against YR. The loop holds Y at 3 to 5 mV per uA, so the trip moves by
-23 to +3 uA. The sizing test compares this with a schematic run in which N2
alone is shifted.

5. Delay and train rows out of reach
------------------------------------

5.1 Analysis
~~~~~~~~~~~~

The follower idle current of 0.2 to 0.5 uA gives the followers a
transconductance of only 15 to 30 uS at zero input. With 100 fF at Y the
open-loop time constant is 3 to 7 ns. The loop through N2 lowers Zin to about
4 kohm and so makes the input fast, but it acts as an inductance of
tau2/(g a) in parallel with 100 fF and 1/g, where g is the follower
transconductance, a the loop gain and tau2 the time constant at GP. The
quality factor sqrt(C a/(g tau2)) is above one at every corner, which is the
ringing of RC-2. A damped loop with the same Zin needs the pole at GP above
about 770 MHz, which takes about 1.4 mS in N2, near 100 uA, against the 0.2 mW
row. A 300 ps pulse 2.8 uA above the trip carries 0.51 fC above the trip, which
lifts Y by about 5 mV, while Y sits 3 to 6 mV below the trip at the 3 uA
threshold. So the single pulse is detected on the schematic with little
margin, and a train is not, because Y does not fall far enough below the trip
between pulses.

5.2 Attempts
~~~~~~~~~~~~

Each attempt was simulated on the schematic at tt or at all five corners with
the project's testbenches (runs in the prototype folder of this work, not
kept). The table lists the best figure of each.

=====================================================  ========================  ====================================
Attempt                                                Delay rise and fall       Trains and pulses
=====================================================  ========================  ====================================
Decision on GP against GPR, the plan of the first      GP crossed GPR 0.9 to     not run
review                                                 1 ns after the step
Decision on Y against YR, this design                  1.08 and 1.31 ns at tt    single pulse detected, 15 of 16
                                                                                 train pulses missed
Core devices at L = 0.13 um, GP damped by R and C,     1.06 to 1.90 ns at tt     14 or 15 of 16 missed
Miller capacitance GP to Y, bypass GN to GP
Resistive-feedback front end with a replica            2.1 to 2.4 ns             single pulse missed
Common-gate front end at 20 uA, resistor load          1.47 and 2.60 ns at tt    single pulse missed
Decision on the current of P1 through a mirror         4.6 to 11 ns              single pulse missed
RD1 to RD6, 130 kohm from Y to YR                      1.09 and 1.33 ns at tt    removes the second output pulse
=====================================================  ========================  ====================================

5.3 Parasitics of the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted delay at tt was 3.05 ns rising and 3.92 ns falling before RD1
to RD6 were added. Removing the extracted capacitance of one group of nets at
a time shows where it goes. The table lists the delays at tt with each group
removed.

=============================  ================  ================
Group removed                  Rising delay      Falling delay
=============================  ================  ================
none                           3.05 ns           3.92 ns
S1A to S4B, the chain          1.67 ns           2.20 ns
GP, GN, MID and the replica's  3.04 ns           3.62 ns
Y and YR                       2.83 ns           3.43 ns
DEC, M7, OUTB and OUT          2.35 ns           3.08 ns
T2 to T5 and NB                2.92 ns           3.62 ns
=============================  ================  ================

The resistor-loaded chain carries 10 to 16 fF per node after layout, against
a few fF in the schematic, and its rhigh loads of 20 to 33 kohm make each
stage three to four times slower.

6. CI time
----------

The table lists the times that one run of .ci/run printed on a clean clone
with two cores and an empty HOME, at commit 6340091 of this work. The bench
tests added later take about 5 s more.

=====================================  ==========
Step                                   Time
=====================================  ==========
Python environment, tests and layouts  about 2.5 min
signoff run of the primitives          6 s
signoff run of the comparator          120 s
signoff run of the channel             under 1 s
Whole CI run                           284 s
=====================================  ==========
