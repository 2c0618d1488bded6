.. ============================================================================
.. design_review.rst  Review findings of the channel and their cover
.. ============================================================================

Design review findings
======================

1. Scope
--------

This table holds the findings of the reviews of the channel plan and of the
project's own design runs. The first review read the channel plan and found
DR-1 to DR-10 (Design review of the channel plan). A second review gave three
cases (second review, cases 1 to 3). The review of the changed plan found
DR-11 to DR-22 (Design review of the channel plan, review of the changed
plan). Each finding names the row, test or run meant to cover it, and its
state in this project. An open finding has a row on the pending list.

2. Review of the channel plan
-----------------------------

The table lists each finding of the first review with its state.

=====  ========  ==============================================  ===========================================  ====================
ID     Severity  Fix in the architecture                         Row or test meant to cover it                State
=====  ========  ==============================================  ===========================================  ====================
DR-1   high      Headroom on the decision path, 1 uA transient   comparator delay row at five corners,        open, delay row
                 at slow_cold before layout                      sizing test of the single pulse at           unmet
                                                                 slow_cold
DR-2   high      Decision referenced to a replica core           comparator offset row at five corners        met, 0.005 to
                                                                                                              0.009 uA after
                                                                                                              extraction
DR-3   high      Stack on a reference current                    replaced by DR-11, follower_idle row of      met, 1.58 to
                                                                 1.0 to 4.0 uA                                2.62 uA
DR-4   high      Even number of inversions from Y to OUT         out_idle row, rising and falling delay       met; the counter
                                                                 reported apart, counter test of an           counts nothing
                                                                 inverted output                              from an output
                                                                                                              that idles high
DR-5   high      Delay timed at the pad, edges matched in order  counter tests, channel delay and train       built; delay row
                                                                 benches                                      unmet on the
                                                                                                              schematic
DR-6   medium    Mirror near 40/0.5, pulse charge budgeted       pulse row of the comparator (0.51 fC above   open, pulse row
                                                                 a 3 uA trip), mirror pole in kc_rgc          unmet
DR-7   high      Echo budgeted on the reflection                 alt_extra row, echo_peak_ua of train_alt     alt_extra met on the
                                                                                                              schematic; echo
                                                                                                              3.10 uA at
                                                                                                              slow_cold, over
                                                                                                              budget, open
DR-8   medium    Offset search wide enough for every sample      offset_sigma row, sweep of 40 uA each way;   met, every sample
                                                                 channel offset bench from -10 to +16 uA,     trips, 500 of 500
                                                                 offset_mc row and make mc500                 in the channel
DR-9   medium    CI time table from measured runs                section 9 of this table                      measured
DR-10  medium    Start-up path of kc_bias from VDD25             vce_startup row, startup bench               open, fails as Q2's
                                                                                                              Vce exceeds 1.5 V
                                                                                                              while VDD12 is
                                                                                                              absent
=====  ========  ==============================================  ===========================================  ====================

3. Second review
----------------

The table lists the three cases of the second review and what each became.
Cases 1 and 3 were worked on the schematics of the comparator and of the
channel at all five corners with their own testbenches.

====  ==================================================  ==================================================================
Case  Subject                                             Outcome
====  ==================================================  ==================================================================
1     Gate nodes do not recover from a 100 uA pulse       Still open and listed. The pull-up on GN from the replica (UA to
      before the next photon                              UP) is built. The recovery row misses 4 of 8 pulses on the
                                                          schematic, because the decision does not detect the 7.25 uA
                                                          pulses at all (section 6). One 72.5 uA pulse gives one output
                                                          pulse at every corner. In the channel's alternating train every
                                                          100 uA pulse is counted on the comparator's schematic, and the
                                                          10 uA pulse after it is counted at fast_hot, the only corner
                                                          where 10 uA is detected at all.
2     The threshold DAC cannot trim the random offset     Not built yet. The trim of both signs is on the pending list. The
                                                          channel's offset sigma is 2.98 uA over 500 samples (channel
                                                          datasheet, section 6.2), so the case holds.
3     The counter accepts runt and narrow pulses          Fixed. The channel's counter, kristalcells.counter, counts a
                                                          pulse only as a full swing from below 0.2 VDD12 to above 0.8
                                                          VDD12 held for 100 ps. Its tests hold a runt, a sliver of 97 ps
                                                          and an incomplete fall to 0.5 V, each counted as a miss.
====  ==================================================  ==================================================================

4. Review of the changed plan
-----------------------------

The table lists DR-11 to DR-22 with the row, test or run that covers each,
and the state on the comparator, the buffer and the sinks. Figures after
extraction come from signoff run signoff/comparator.toml, figures on the
schematic from signoff sim with --schematic at the five corners.

=====  ========  ==============================================  ===========================================  ====================
ID     Severity  Fix in the architecture                         Row or test meant to cover it                State
=====  ========  ==============================================  ===========================================  ====================
DR-11  blocking  Floating stack, inverter on MID                 headroom and headroom_gain rows, pulse,      stack built; margin
                                                                 train and delay rows                         -0.031 V at
                                                                                                              slow_cold, gain 19
                                                                                                              or more; speed rows
                                                                                                              open
DR-12  high      Decision on MID against the replica's MID       offset row at five corners, 40-sample        met, 0.005 to
                                                                 sigma                                        0.009 uA; sigma
                                                                                                              1.57 uA schematic,
                                                                                                              1.85 extracted
DR-13  high      Recovery of the gate nodes after an overload    recovery row, alt_missed row                 open, 4 of 8 missed
DR-14  high      20 fF at Y in the comparator's benches          every comparator bench (cy = 20f),           benches done;
                                                                 cap_y row of kc_rgc at Y                     cap_y open, 21.9
                                                                                                              to 24.8 fF on the
                                                                                                              schematic
DR-15  high      Regulated cascodes on both sinks                sink_y and sink_x rows of kc_sink, channel   sinks met on the
                                                                 offset row                                   schematic, 0.145 uS
                                                                                                              or less; channel
                                                                                                              offset 0.04 to
                                                                                                              0.35 uA on the
                                                                                                              schematic
DR-16  high      Trim of both signs, kc_trim                     kc_trim rows, offset_mc after trim           not built
DR-17  medium    Counts only full swings held 100 ps             comparator train and recovery benches,       comparator benches
                                                                 channel counter tests                        done; counter
                                                                                                              built (channel
                                                                                                              datasheet,
                                                                                                              section 5)
DR-18  high      Headroom rules at -Ith and zero input           headroom bench at -3.5 uA and zero input     open at slow_cold,
                                                                                                              as DR-11
DR-19  high      Pull-up on GN from the replica's error          recovery row                                 built; row open
DR-20  high      Sigma from the kit's coefficients, larger MT,   sizing code's sigma and its test against a   comparator 1.56 uA
                 MS, MA, MB                                      16-sample run, channel offset_mc row         predicted at tt;
                                                                                                              buffer 2.06 uA
                                                                                                              predicted, 2.38 uA
                                                                                                              in 40 samples;
                                                                                                              channel 2.98 uA in
                                                                                                              500 samples
DR-21  medium    Sinks at 0.15 uS or less at X and Y levels      sink_y and sink_x rows of kc_sink            met on the
                                                                                                              schematic
DR-22  medium    Sink amplifiers on VDD12, gate voltages in      stress post script, comparator start-up      sink amplifiers on
                 every transient                                 rows, channel start-up bench                 VDD12; comparator
                                                                                                              1.30 V at most;
                                                                                                              channel start-up
                                                                                                              Vce row fails
                                                                                                              (DR-10)
=====  ========  ==============================================  ===========================================  ====================

The follower idle row of the comparator reads 1.0 to 4.0 uA, because the
floating stack sets the idle from IREF at 1.6 to 2.6 uA, where the first
comparator's reference-limited stack gave 0.2 to 0.5 uA.

5. Comparator study of the architecture
---------------------------------------

The table repeats the best figure of each family that the architecture,
section 2.7, records from the study before this work, with 100 fF at Y
unless stated.

=============================================================  =================  ==================  ===============
Family                                                         1 uA delay         Train of 16         Trip over
                                                                                                      corners
=============================================================  =================  ==================  ===============
Reference-limited inverter, decision on Y against a replica    1.24 to 1.59 ns    15 or 16 missed     within 0.05 uA
Self-biased inverter, decision on GP against a replica         1.47 to 2.66 ns    16 missed           -0.26 to +0.19
Self-biased inverter, mirrored follower currents               1.08 to 4.2 ns     16 missed           within 0.10 uA
Published split-gate inverter                                  6.4 ns to no edge  16 missed           up to +2.45 uA
Split-gate inverter with a replica servo, 30 fF at Y           no edge in 10 ns   16 missed           -0.03 to +0.20
Floating stack, copy of the inverter as decision, 30 fF        0.64 to 2.19 ns    16 at slow_cold     -0.85 to -0.33
Floating stack, copies on MID and MIDR, pair, 30 fF            0.54 to 1.40 ns    16 at slow_cold     -0.05 to +0.08
Floating stack, Y-gated boosters, replica servo, 30 fF         0.58 to 2.11 ns    16 except fast_hot  -0.09 to -0.02
Pair of copies with a replica-referenced pull-up, 30 fF        0.53 to 1.38 ns    16 at slow_cold     -0.05 to +0.08
=============================================================  =================  ==================  ===============

6. Delay, pulse, train and recovery rows out of reach
-----------------------------------------------------

6.1 Attempts
~~~~~~~~~~~~

Each attempt ran the comparator's testbenches on the schematic at all five
corners with 20 fF at Y, in a prototype folder of this work that is not
kept. The least detected peak is the smallest Gaussian peak of 300 ps FWHM
on a 3 uA threshold that gives a full output pulse, on a grid of 2.6 to
8 uA. The table lists the attempts in the order they were run.

==========================================================  ===========  ============  ==============  ===========
Attempt                                                     Power at     1 uA delay    Least detected  Trip over
                                                            fast_hot                   peak            corners
==========================================================  ===========  ============  ==============  ===========
1. Starting point of the architecture, section 2.7          0.673 mW     0.59 to       4.2 to 5.2 uA,  -0.04 to
                                                                         1.42 ns       8 at slow_cold  +0.13 uA
2. Inverters and copies at L = 0.26 um and half width,      0.244 mW     1.25 to       6.6 to 8 uA,    -0.33 to
   self-biased shunt on each copy, replica at half                       2.01 ns       none at         0 uA
                                                                                       slow_cold
3. PMOS tails of 41 uA with decoupling on every inverter    0.158 mW     1.56 to       none at any     -0.59 to
   at L = 0.26 um                                                        3.28 ns       corner          -0.11 uA
4. Other decisions after the core: the five-transistor      0.15 to      1.28 ns to    none at any     -0.41 to
   pair into a matched common-source stage, a pair on       0.24 mW      no edge in    corner          +0.14 uA
   MID with diode-loaded stages, three PMOS-input stages                 4 ns
5. This design, cells/kc_comparator.spice                   0.181 mW     1.54 to       6.6 to 8 uA,    0.007 to
                                                                         2.68 ns       none at         0.011 uA
                                                                                       slow_cold
==========================================================  ===========  ============  ==============  ===========

Two further runs bound the problem. A pull-down on GP driven from MID
against MIDR latches through PD, since GP falling pulls MID down. The input
core alone, with an ideal comparator that switches 3 mV past MID against
MIDR in place of the decision, detects a 3.6 to 4.0 uA peak at all five
corners with 0.19 to 0.31 ns of delay at 0.17 mW, so the decision after the
core is what misses.

With 5 fF on each internal node, this design's delay grows to 2.42 ns at
fast_hot and past 4 ns at slow_cold.

6.2 Analysis
~~~~~~~~~~~~

The mid-rail inverters of the core, the replica and the copies are
self-biased, and their current follows VDD12 less both thresholds. From
slow_cold to fast_hot it grows 12 times at L = 0.13 um (10.2 to 123 uA for
4/2), 4.7 times at L = 0.26 um (18.6 to 87 uA) and 3.4 times at L = 0.5 um
(16.5 to 56 uA), in single-inverter runs of the kit's models. The 0.2 mW row
allows 159 uA at fast_hot. The reference, stack, followers, pair tail and
pull-up take about 40 uA of it, so the four inverters carry 6 to 9 uA each at
slow_cold. In the starting point, which spends 0.673 mW, the 1 uA step at
slow_cold already takes 0.27 ns in the core, 0.47 ns in the copy, 0.28 ns in
the pair and 0.33 ns in the output inverters.

Constant-current stages do not avoid this at 1.14 V. MID and the copies'
outputs sit at 0.53 to 0.57 V at slow_cold, which leaves 0.01 to 0.07 V on
the tail of an NMOS pair driven from them, and a PMOS pair has the same
shortage at the top. Tails on the self-biased inverters move their trip
point at tt and at the fast corners, so the copies saturate, as attempt 3
shows.

After layout the decision nodes carry 28 to 49 fF (MID 49 fF, E 40 fF, DR
36 fF, A 28 fF in the extracted netlist of kc_comparator). The delay then
grows to 7.19 to 9.64 ns, and at slow_cold and sf_hot_low OUT gives no edge
within the bench's 10 ns window.

The rows therefore stay open with their best figures. Meeting them needs a
change of the comparator's share of the channel's power or of its decision
stage, which is a change of the architecture and goes to review first.

7. Findings on the first comparator
-----------------------------------

The first comparator took its decision on Y against the replica's YR
through rhigh-loaded stages. Its review findings RC-1 to RC-12 concerned
that circuit, which this design replaces. The table lists what each became.

=====  =========================================  ===============================================================
ID     Subject                                    State on the present comparator
=====  =========================================  ===============================================================
RC-1   Falling delay over 1.2 ns                  Open as the delay row (section 6).
RC-2   Second output pulse after a long input     Met on the comparator's bench at 1.7 uA into IREF. Row
                                                  extra_edges reads 0 at all five corners after extraction. In
                                                  the channel the laid-out comparator gives a second edge at
                                                  fs_cold_high (comparator datasheet, section 5.1).
RC-3   Train pulses not counted                   Open as the train row.
RC-4   10 uA pulses after 100 uA pulses missed    Open as the recovery row.
RC-5   One 100 uA pulse gives two output pulses   Met on the schematic. One 72.5 uA pulse gives one rising edge at
                                                  every corner.
RC-6   IREF moved by the core's swing             No longer applies. The decision does not use Y against YR.
RC-7   Trip sigma of 10.5 uA and untripped        Met. Every sample trips. The sigma is 1.57 uA on the schematic
       samples                                    and 1.85 uA after extraction, 40 samples.
RC-8   Load drops of the rhigh chain              No longer applies. The decision has transistor loads.
RC-9   OUT high at start-up before IREF           Met. Row startup_settle reads 0.027 to 0.040 us after
                                                  extraction.
RC-10  Follower idle past 0.5 uA with mismatch    Listed. The follower idle is not run with mismatch.
RC-11  Static power at zero net input             Listed. 0.2046 mW at fast_hot on the schematic with zero net
                                                  input, 0.1814 mW at the 3 uA threshold.
RC-12  Y's idle level                             Y sits at 0.54 to 0.58 V over the corners in the sizing table.
=====  =========================================  ===============================================================

8. Findings on the buffer
-------------------------

The findings below came up while the buffer kc_rgc, its sink kc_sink and the
bias kc_bias were proved on the schematic. Each names its fate. The figures
come from signoff sim with --schematic and from .ac runs of the same decks
at tt. The RGC buffer datasheet gives the detail.

=====  ===============================================  ===============================================================
No.    Finding                                          Fate
=====  ===============================================  ===============================================================
B-1    The bias lines followed the input current, VBC   Each line is held by about 0.6 pF of cap_cmim to VDD25 or VSS,
       by 1.1 to 1.3 kV per ampere between 0.5 and      as the architecture, section 2.3, asks. The largest channel Zin
       1 GHz                                            up to 1 GHz fell from 51.4 to 49.5 ohm at tt
B-2    The fast regulation loop made the sink at Y      The amplifier output is held by about 100 fF. The sink is
       active, down to -23 uS from 3 to 400 MHz         passive from 100 kHz to 10 GHz at tt, fast_hot and slow_cold
B-3    With the sink passive, node S behind MK adds     Six sink sizings tried, none meets both the 15 fF row and the
       about 9 fF at Y through MK's gds over gm         0.15 uS rows. cap_y stays open at 21.9 to 24.8 fF
B-4    The cascode replica's sink S2 has only VBC,      The mirror then gives -0.27 uA at slow_cold, the largest
       0.36 V at tt, across it                          buffer offset, inside the channel's 0.5 uA offset row. Kept,
                                                        and the hand sizing models it
B-5    The kit varies each device's length by 2 or      This term does not shrink with area, so the buffer's sigma is
       3 nm whatever its area                           2.38 uA in 40 samples at tt, not the architecture's 1.5 uA.
                                                        Longer MA and MB would lower it, not done
B-6    The hand echo at slow_cold is 2.89 uA against    Below the 3.5 uA threshold. The channel's train_alt bench gives
       the 2.5 uA budget of the architecture,           3.10 uA at slow_cold, over the budget and under the threshold,
       section 2.6                                      and alt_extra holds
B-7    The fault q1_emitters_cut is not caught, Zin     Kept as a fault and listed in signoff/pending, as the
       moves by under 1 ohm                             architecture, section 7.2, foresees
=====  ===============================================  ===============================================================

9. CI time
----------

9.1 Simulation runs
~~~~~~~~~~~~~~~~~~~

The table lists the simulation time of every bench of the four
configurations, summed over its corners and mismatch samples. Each run
folder of one signoff run of each configuration was run again with ngspice
-b on one thread, four at a time on a machine with 8 cores. The figures are
the wall times of those runs. The fault runs repeat one row each and are not
in the table.

===========  ============  ==================  =========  ===========
Config       Bench         Runs                Total (s)  Longest (s)
===========  ============  ==================  =========  ===========
channel      zin           5 corners           2.8        0.7
channel      power         5 corners           2.7        0.7
channel      train8        10, 2 periods       24.6       3.3
channel      train_alt     10, 2 periods       32.5       4.9
channel      delay         5 corners           22.1       5.4
channel      offset        5 corners           19.0       5.1
channel      offset        40 samples at tt    98.9       3.4
channel      startup       10, 2 orders        374.5      60.0
channel      noise         5 corners           180.6      36.8
comparator   delay         5 corners           35.5       7.9
comparator   offset        5 corners           9.6        2.2
comparator   offset_wide   40 samples at tt    210.0      6.8
comparator   idle          5 corners           3.7        0.8
comparator   headroom      5 corners           3.4        0.8
comparator   power         5 corners           3.3        0.8
comparator   pulse         5 corners           57.5       12.5
comparator   recovery      5 corners           38.3       8.5
comparator   settle        5 corners           122.3      25.8
comparator   startup       5 corners           17.6       4.0
comparator   train         5 corners           60.5       13.4
rgc          buffer        5 corners           3.0        0.8
rgc          sink          5 corners           1.9        0.5
rgc          offset        5 corners           2.4        0.5
rgc          offset        40 samples at tt    19.4       1.0
primitives   six others    5 corners each      10.2       0.6
primitives   npn_match     30 samples at tt    8.8        0.3
===========  ============  ==================  =========  ===========

The runs take 1365 s in all, 758 s of them the channel's. On the 2 cores of
CI that is about 11.5 minutes of simulation. The start-up runs stop early
(channel datasheet, section 6.4). A start-up run that reached its end would
simulate 4.04 us, 2 to 10 times as far as the runs that stopped. The noise
transient is 100 ns, and most of the noise bench's time is its .noise runs.

9.2 Whole run
~~~~~~~~~~~~~

The table lists the steps of one run of .ci/run on a clean clone with an
empty HOME, held to 2 cores by taskset, at commit e6e9a27.

=====================================  ==========
Step                                   Time
=====================================  ==========
Python environment, tests and layouts  311 s
signoff run of the primitives          27 s
signoff run of the comparator          353 s
signoff run of the buffer              11 s
signoff run of the channel             504 s
Whole CI run                           1206 s
=====================================  ==========

The first step's time is the whole run less the four signoff runs, and
holds the layout check too. The whole run took 20 minutes of the 60 that CI
allows. signoff saw the machine's 8 cores while taskset held it to 2.
