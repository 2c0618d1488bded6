.. ============================================================================
.. channel.rst  Datasheet of the counting channel kc_channel on its schematic
.. ============================================================================

kc_channel
==========

1. Function
-----------

kc_channel counts photons from an MCP detector on a 50 ohm line. The
buffer kc_rgc takes the photocurrent at the pad IN, takes the threshold
current at ITH away from it, and hands the rest to the comparator
kc_comparator at Y. OUT gives a rising edge for each pulse whose current
exceeds the threshold. kc_bias derives every bias from the 20 uA at IBIAS.

The channel has a schematic and no layout. Every figure below is from its
schematic, in the run of signoff run signoff/channel.toml named in each
section.

2. Ports
--------

The ports are listed in the order of the subcircuit.

======  ======  ==============================================================
Port    Kind    Use
======  ======  ==============================================================
IN      input   Pad node. The detector draws the photocurrent out of it.
ITH     input   Threshold current, drawn into the channel, 3 to 3.5 uA in use
IBIAS   input   20 uA reference from the shared bias generator
OUT     output  Rising edge for each counted photon, 1.2 V logic
VDD25   supply  2.5 V supply of the buffer and the bias
VDD12   supply  1.2 V supply of the comparator and the sink amplifiers
VSS     ground  Ground and substrate
======  ======  ==============================================================

The photocurrent leaves the pad. OUT is high with 4 uA drawn out of IN and
low with 3 uA, at a 3 uA threshold, in the offset testbench at tt.

OUT can give edges while the supplies and IBIAS come up. A counter on OUT is
therefore held in reset until both supplies and IBIAS are up and the channel
has settled.

3. Detector model
-----------------

The testbench subcircuit kc_detector in benches/channel/detector.sp is an
ideal current source at the far end of a lossless 50 ohm line of 0.5 ns.
It draws sixteen Gaussian pulses of 300 ps FWHM, the first peaking 5 ns
after the start, with ipeak on the even and ipeak2 on the odd pulses. The
pad capacitance of 200 fF sits at the chip end. The source has no shunt, so
the far end of the line is open and a wave that the chip reflects returns
after two line delays.

The test tests/test_detector.py compares the model with hand values, which
the table below lists with the simulated figures.

=========================================  ===============  ===============
Figure                                     Hand value       Simulated
=========================================  ===============  ===============
Peak into 50 ohm, 10 uA pulse              10 uA            within 1 %
Peak time into 50 ohm                      5.5 ns           within 5 ps
FWHM into 50 ohm                           300 ps           within 2 %
Peak into 100 ohm                          6.67 uA          within 1 %
Echo into 100 ohm                          2.22 uA          within 2 %
Echo delay after the peak, 100 ohm         1.0 ns           within 5 ps
=========================================  ===============  ===============

4. Testbenches
--------------

The testbenches in benches/channel are plain ngspice decks. They are
listed below with their figures.

==========  ==========================================================  =================================================
Bench       Stimulus                                                    Figures
==========  ==========================================================  =================================================
zin         1 A ac at the pad, line removed, pad capacitance kept       min_ohm, max_ohm, min_2g_ohm, max_2g_ohm
power       No photocurrent, threshold 3 uA                             static_mw, out_idle_v
train8      Sixteen equal pulses through the detector model             missed, extra, vce_max_v, vgs_max_v, vgd_max_v
train_alt   Pulses of 10 and 100 uA in turn through the detector model  missed, extra, echo_peak_ua, vce_max_v
delay       Pad current stepped 1 uA either side of the threshold       tpd_ns, tpd_rise_ns, tpd_fall_ns, vce_max_v
offset      Pad current swept from -10 to +16 uA, up and down           input_ua, hysteresis_ua
startup     Supplies ramped in turn over 1 us each, IBIAS at 3 us       vce_max_v, vgs_max_v, vgd_max_v
noise       .noise, then 100 ns of noise of the same density            irms_na, rate_hz, false_counts
==========  ==========================================================  =================================================

The delay is timed from the pad current crossing the threshold to OUT
crossing VDD12/2, with the line removed (design review, DR-5). The offset
sweep finds the trip to 50 nA, then refines it to 10 nA. It is wide enough
for every mismatch sample to trip inside it (DR-8). The echo figure is the
largest current drawn out of IN within 0.3 ns of two line delays after each
100 uA pulse (DR-7).

The transient decks write their raw file, and two post scripts read it.
kristalcells.stress gives the largest Vce of any npn13G2 and the largest
gate-source and gate-drain voltage of any lv MOS device, through every own
subcircuit of the channel. kristalcells.counter counts the train.

5. Counting
-----------

The counter matches OUT's rising edges to the pulses in order. An edge
counts only as a full swing. OUT must have been below 0.2 VDD12 since the
edge before, rise above 0.8 VDD12 and stay there for 100 ps. The edge is
timed where OUT crosses VDD12/2. The k-th pulse takes the first edge that
comes no earlier than 0.3 ns before its arrival at the pad and no later than
2 ns after it. A pulse without such an edge is missed, and every other edge
is extra.

OUT must be below 0.2 VDD12 when the first window opens. An output that
idles high, as an inverted one does, counts no pulse. Its rising edges end
each of its pulses and would otherwise fall inside the windows (DR-4).

A first version of the counter also asked OUT to be low before each pulse
arrived. On the train_alt run at fast_hot, OUT falls 0.16 ns after a 10 uA
pulse arrives, at the end of the 100 uA pulse before it, and rises again
0.83 ns after the arrival. That version missed seven such pulses, and the
rule was removed. The test that keeps it out is
test_output_still_high_at_the_next_arrival_counts_when_it_falls_before_its_edge.

The counter's tests draw trains with one step either side of each limit,
an edge dropped, an edge doubled, an edge late by more than the period, a
runt, a sliver, an incomplete fall and an inverted output. A garbled or
short waveform, a missing raw file and a missing parameter fail. On the
train8 run at fast_hot, the counter and a plain count of rising crossings
of VDD12/2 both find 16 edges at the same times, each inside its window.

6. Results on the schematic
---------------------------

The figures below are from signoff run signoff/channel.toml on the
schematic at the five corners of signoff/corners.toml, run on the files of
the commit that added this datasheet.

6.1 Rows by corner
~~~~~~~~~~~~~~~~~~

The table gives each row's figure at each corner. Pulses are counted at
500 MHz.

=================  ======  =========  =========  ==========  ============  ==========
Row                tt      slow_cold  fast_hot   sf_hot_low  fs_cold_high  Limit
=================  ======  =========  =========  ==========  ============  ==========
train8 missed      16      16         0          16          16            0
train8 extra       0       0          0          0           0             0
alt missed         8       8          0          8           8             0
alt extra          0       0          0          0           0             0
delay (ns)         2.03    2.81       1.65       2.07        1.97          1.5
offset (uA)        0.12    0.35       0.04       0.10        0.14          +-0.5
vce_train8 (V)     0.86    0.90       1.06       0.83        0.89          1.5
vce_alt (V)        0.88    0.92       1.07       0.85        0.90          1.5
vce_delay (V)      0.86    0.90       1.06       0.83        0.89          1.5
echo (uA)          0.82    3.10       0.34       1.76        1.36          2.5 budget
echo, hand (uA)    1.18    2.89       0.27       2.10        1.18
=================  ======  =========  =========  ==========  ============  ==========

With the comparator's schematic, every 100 uA pulse is counted at every
corner. With the netlist extracted from its layout in its place, the channel
misses the 100 uA pulses as well, its delay is far above the row, and OUT
can fall and rise again while the input is held above the threshold
(comparator datasheet, section 5.1). The 8 and 10 uA pulses are counted at
fast_hot only, since the comparator does not detect a 300 ps pulse of that
size at the other corners (design review, section 6). The delay misses its
1.5 ns row at every corner but fast_hot. The echo at slow_cold exceeds the
2.5 uA budget of DR-7, and stays under the 3.5 uA threshold of the
alternating train. The Zin, power and OUT-at-idle rows are met, with the
figures of the buffer's datasheet.

At 1 GHz, the stretch rows, no more than one pulse is counted at any corner.
The output pulse of a 100 uA input lasts about 1.7 ns, longer than the
period.

6.2 Offset with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The offset with the kit's mismatch is given below. The 40-sample figure is
from the signoff run, and the 500-sample figure from make mc500, whose
report is doc/mc500_report.txt.

=================  ============  ==========  ===============
Run                Samples       Sigma       3 sigma
=================  ============  ==========  ===============
signoff run        40, at tt     2.99 uA     8.98 uA
make mc500         500, at tt    2.98 uA     9.08 uA
Hand value         none          2.59 uA     7.8 uA
=================  ============  ==========  ===============

The hand value is the root sum of squares of the buffer's 2.06 uA and the
comparator's 1.57 uA at tt from the hand sizing. The offset_mc row asks 1 uA
and is a stretch row. DR-8 expects it unmet at the buffer's current, and the
trim of both signs that would reach it is not built.

Without the trim, a chip whose offset lies below minus the threshold idles
with OUT high and counts nothing. A chip whose offset lies above the pulse's
peak less the threshold misses its pulses. The 500 samples of make mc500 span
-9.27 to +10.12 uA, against a threshold of 3 to 3.5 uA.

6.3 Noise
~~~~~~~~~

The noise testbench refers the noise at Y to the pad current from 1 MHz to
1 GHz. Past 1 GHz the gain to Y falls and the input-referred density grows
without bound, so the band ends there. The table gives the figures by
corner.

=============  ==========  ============  ============
Corner         irms (nA)   Rice (Hz)     False counts
=============  ==========  ============  ============
tt             438         0.031         0
slow_cold      409         0.0009        0
fast_hot       476         1.1           0
sf_hot_low     442         0.049         0
fs_cold_high   438         0.029         0
=============  ==========  ============  ============

The false counts are from 100 ns of noise, which trnoise draws anew on each
run, so the count is a score and gates nothing.

6.4 Start-up
~~~~~~~~~~~~

The vce_startup row fails on the schematic. With VDD25 up and VDD12 absent,
as in every start-up with VDD25 first, the sinks carry no current, MA's gate
CM rises to near VDD25 and Q2's Vce exceeds 1.5 V, at DC as well. The row
fails with VDD12 first too.

The start-up testbench does not run to its end. ngspice stops with
timestep too small while VDD25 ramps, at 1.1 V at fast_hot to 1.9 V at
slow_cold, in either order of the supplies, and at 1.50 and 1.55 V at tt.
The figures below were found at tt with VDD25 first.

* A DC sweep of VDD25 from 0 to 2.5 V with VDD12 at 0 converges, and no node
  moves by more than the 1 mV step of the sweep from 1.3 to 1.8 V.
* The run still stops without the comparator, without the two sinks,
  without the VB3 diode string and without the four bias capacitors. With
  neither the comparator nor the sinks it also stops without the cascode
  MC or the mirror MA and MB. Without Q2 as well it stops later, at 1.80 us
  while VDD12 ramps. kc_bias alone runs to its end.
* With the npn13G2 self-heating switched off in a copy of the kit's model
  file (selft = 0), the run stops at the same time.
* Fourteen solver settings were tried: gear integration, gear with maxord
  2, reltol 1e-3, abstol 1e-10 with vntol 1e-5, gmin 1e-10, rshunt 1e9,
  itl4 500 and 1000, xmu 0.2, trtol 1, tmax 0.1 and 0.2 ns, KLU, and a
  start from the operating point.

The row fails whether or not the transient reaches its end, and stays open
in signoff/pending with this record.
