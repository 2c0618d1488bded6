.. ============================================================================
.. rgc.rst  Datasheet of the current buffer kc_rgc and its bias
.. ============================================================================

kc_rgc, kc_sink and kc_bias
===========================

1. Function
-----------

kc_rgc presents about 50 ohm to the line and copies the photocurrent into the
comparator's input Y. The detector draws the photocurrent out of the pad node
IN, and so out of X through the match resistor Rm. The regulated cascode of
Q1, Q3 and M2 holds X at Q1's base voltage and passes the current through Q2
into the hv PMOS mirror MA and MB. The mirror's output reaches Y through the
cascode MC. The sink at X draws about 140 uA from X, and the threshold
current at ITH joins X, so Q2 carries the sink's current and the
photocurrent less the threshold. The matched sink at Y removes the sink's
current again, so Y receives the photocurrent less the threshold. The
channel's offset bench shows the sense: OUT is high with 4 uA drawn out of
the pad and low with 3 uA, at a 3 uA threshold.

kc_sink is the sink with a regulated cascode. kc_bias derives every bias of
the buffer and the comparator's reference current from the 20 uA at IBIAS,
with an rhigh start-up path from VDD25.

2. Ports
--------

The ports of kc_rgc are listed in the order of the subcircuit.

======  ======  ==============================================================
Port    Kind    Use
======  ======  ==============================================================
IN      input   Pad node, the detector's line
X       inout   Summing node of the threshold current, 0.72 to 0.83 V
Y       output  Current output into the comparator, 0.53 to 0.59 V in use
VB2     bias    Gate of the load M2, from kc_bias
VB3     bias    Base of the cascode Q3, two Vbe above VSS
VBC     bias    Gate of the output cascode MC
VGN     bias    Gate of the sinks' MS
VBP     bias    Gate of the sink amplifiers' loads AP
VDD25   supply  2.5 V supply of the buffer
VDD12   supply  1.2 V supply of the sink amplifiers
VSS     ground  Ground and substrate
======  ======  ==============================================================

The ports of kc_sink are D, the drain, VG, the gate of MS, VBP, VDD12 and VSS.
The ports of kc_bias are IBIAS, the bias outputs VB2, VB3, VBC, VGN and VBP,
IREF, which sinks the comparator's reference current, and the supplies
VDD25, VDD12 and VSS.

3. Circuit
----------

3.1 Devices
~~~~~~~~~~~

The devices of the buffer and the sink are listed below with their currents
at tt.

========  ================  ====================  =========  ======================================
Device    Model             Size                  Current    Role
========  ================  ====================  =========  ======================================
RM        rppd              10 um x 1.48 um       0          Match resistor, 45.4 ohm at tt
Q1        npn13G2           2 emitters            140 uA     Senses X
Q3        npn13G2           1 emitter             140 uA     Cascode of Q1, base at VB3
M2        sg13_hv_pmos      15/1 um, 6 fingers    140 uA     Load of Q1, six copies of PD2
Q2        npn13G2           2 emitters            130 uA     Carries the input current to CM
MA, MB    sg13_hv_pmos      40/0.5 um, 8 fingers  130 uA     Output mirror
MC        sg13_hv_pmos      8/0.4 um, 2 fingers   130 uA     Output cascode, well at its source
MS        sg13_lv_nmos      72/1 um, 18 fingers   137 uA     Sink device, six copies of ND
MK        sg13_lv_nmos      8/0.5 um, 4 fingers   137 uA     Regulated cascode of the sink
AN        sg13_lv_nmos      1.5/9 um              0.14 uA    Sink amplifier input, gate at S
AP        sg13_lv_pmos      1/12 um               0.14 uA    Sink amplifier load
========  ================  ====================  =========  ======================================

3.2 Decoupling
~~~~~~~~~~~~~~

Each bias line of kc_rgc is held by a 20 x 20 um cap_cmim of about 0.6 pF,
VB2 and VBC to VDD25, VB3 and VGN to VSS. Without it the lines followed the
input current. In an .ac run at tt VBC moved by 1.1 to 1.3 kV per ampere
between 0.5 and 1 GHz through MC's gate-source capacitance, VB2 by about
22 V per ampere, and the largest \|Zin\| of the channel up to 1 GHz was
51.4 ohm against 49.5 ohm with the capacitors.

In each kc_sink the amplifier output G is held by an 8 x 8 um cap_cmim of
about 100 fF to VSS. Without it the sink's loop was fast and D showed a
negative conductance, down to -23 uS between 3 and 400 MHz at tt, and a
capacitance of -25.5 fF at 100 MHz. The port was active, which a channel
cannot accept. With the capacitor the conductance at D is positive from
100 kHz to 10 GHz at tt, fast_hot and slow_cold.

3.3 Bias
~~~~~~~~

IBIAS flows into the hv NMOS diode R0, which also takes about 3.4 uA from the
three rhigh segments of the start-up path. The copies S1, S2 and S3 feed the
hv PMOS diodes of VB2, of the cascode replica PC1 and PC2 for VBC, and of the
source line VBP25. From VBP25, PQ feeds two npn diodes for VB3, PN feeds the
lv NMOS diode ND for VGN, and PI feeds the fifteen fingers of NI, of which IREF
and the amplifiers' bias VBP take one each.

4. Hand sizing
--------------

`build/venv/bin/python -m kristalcells.sizing.rgc` prints the hand sizing at
the five corners. The table below is its output for this design. Each device
point comes from an ngspice sweep of the single device. Zin at DC is Rm and
the loop's 1/(gm,Q2 (1 + gm,Q1 Ro)), where Ro at Q2's base holds M2's drain,
Q3's output and Q2's input. The inductance is the capacitance at Q2's base
over gm,Q1 gm,Q2. Q2's part of that capacitance is read from an .ac run of the
device at 1 GHz, and its base-collector part is raised by the swing of the
mirror's diode. The columns Mag Z, the magnitude of Zin, include the 200 fF of
the pad. The echo is the largest current that the pad's reflection returns
from a 100 uA pulse of 300 ps FWHM. The worst margin is the smallest margin
above saturation of the branches. CY, gY and gX are the capacitance at Y at
100 MHz and the sinks' conductance at Y and X. The offset is the systematic
error at Y, and the sigma is its random spread from the kit's mismatch terms.

=============  =====  =====  =====  ====  =====  =====  =====  ====  =====  =====  =====  ======  =======  ======  =====  ====  =====  =====  ======  =====  =====
Corner         IQ1    IQ2    Zin    L     Mag Z  Mag Z  Mag Z  Echo  Vce    Vce    Vce    Vbc     Worst    Margin  Pole   CY    gY     gX     Offset  Sigma  Power
                             DC           10M    1G     2G           Q1     Q2     Q3     Q2      branch
               uA     uA     ohm    nH    ohm    ohm    ohm    uA    V      V      V      V                V       ns     fF    uS     uS     uA      uA     mW
=============  =====  =====  =====  ====  =====  =====  =====  ====  =====  =====  =====  ======  =======  ======  =====  ====  =====  =====  ======  =====  =====
tt             139.5  129.7  45.83  1.18  45.83  46.78  49.66  1.18  0.70   0.79   0.86   -0.02   MK at Y  +0.061  0.167  18.0  0.103  0.068  +0.038  2.06   1.42
slow_cold      131.0  122.5  49.80  1.12  49.80  50.64  53.20  2.89  0.76   0.53   0.90   +0.30   MK at Y  +0.031  0.162  19.7  0.103  0.059  -0.263  2.11   1.27
fast_hot       154.5  142.3  41.92  1.19  41.92  42.93  45.98  0.27  0.62   1.07   0.81   -0.36   MS       -0.014  0.174  17.6  0.161  0.117  +0.241  2.04   1.64
sf_hot_low     147.0  136.9  42.62  1.67  42.62  44.41  49.80  2.10  0.63   0.78   0.83   -0.05   MK at Y  +0.027  0.179  20.4  0.143  0.089  +0.054  1.97   1.42
fs_cold_high   135.3  126.0  49.44  0.81  49.44  49.93  51.38  1.18  0.75   0.83   0.89   -0.01   MK at Y  +0.087  0.158  16.7  0.085  0.057  +0.034  2.18   1.44
=============  =====  =====  =====  ====  =====  =====  =====  ====  =====  =====  =====  ======  =======  ======  =====  ====  =====  =====  ======  =====  =====

The power counts kc_rgc and kc_bias, IBIAS at VDD25 included. The margin of
MS at fast_hot is an EKV estimate of the saturation voltage. The sink's
regulation holds its current there, and the sink bench measures its
conductance at 0.141 uS.

The hand echo at slow_cold, 2.89 uA, is above the budget of 2.5 uA
(architecture, section 2.6), and below the 3.5 uA threshold. The
channel's train_alt bench gives 3.10 uA there, and alt_extra holds (channel
datasheet, section 6.1).

The tests in tests/test_sizing_rgc.py compare the hand figures with .op and
.ac of the schematics at tt, with the buffer and sink benches at tt, with the
offset bench at slow_cold and with 16 samples of the kit's mismatch. At tt
the hand Zin at DC is 45.83 ohm against 45.88 ohm simulated, the loop's part
0.40 ohm against 0.45 ohm, the inductance 1.18 nH against 1.26 nH, CY
18.0 fF against 22.7 fF and the sigma 2.06 uA against 2.38 uA over the
40 samples of signoff run signoff/rgc.toml.

5. Results on the schematic
---------------------------

The table lists the figures of signoff sim with --schematic at the five
corners for the benches of signoff/rgc.toml and signoff/channel.toml. The
channel's Zin is taken with the 200 fF of the pad. The sigma is that of 40
samples of the kit's mismatch at each corner.

=============  ======  =========  =====  ======  ======  =======  ======  =====  ============  ======  =====
Corner         Zin DC  Bandwidth  Cap Y  Sink Y  Sink X  Sink     Offset  Sigma  Channel Zin   Zin at  Power
                                                         current                 to 1 GHz      2 GHz
               ohm     GHz        fF     uS      uS      uA       uA      uA     ohm           ohm     mW
=============  ======  =========  =====  ======  ======  =======  ======  =====  ============  ======  =====
tt             45.88   0.786      22.7   0.093   0.060   136.6    -0.045  2.38   45.9 to 49.6  52.8    1.54
slow_cold      49.91   0.799      22.8   0.118   0.065   126.0    -0.274  2.35   49.9 to 53.8  57.1    1.31
fast_hot       41.95   0.768      24.0   0.141   0.092   152.6    +0.057  2.45   42.0 to 45.5  48.6    1.89
sf_hot_low     42.75   0.732      24.8   0.145   0.079   142.0    -0.004  2.28   42.8 to 48.2  53.4    1.52
fs_cold_high   49.47   0.838      21.9   0.075   0.053   134.6    -0.075  2.52   49.5 to 52.0  54.0    1.61
=============  ======  =========  =====  ======  ======  =======  ======  =====  ============  ======  =====

The channel's Zin rows of 40 to 60 ohm are met on the schematic at every
corner, and so are the sink rows of 0.15 uS. The power is that of the whole
channel, against 3.5 mW. The offset at slow_cold comes from the cascode
replica's sink S2, which has only VBC, 0.36 V at tt, across it and leaves
saturation at slow_cold, so MB's drain sits lower than MA's.

The capacitance at Y misses its 15 fF row at every corner. The drains of MC
and MK give about 9 fF. Node S behind MK carries about 140 fF, of which 67 fF
is the gate of the amplifier AN, 45 fF the drain and overlap of MS, and 27 fF
the gate of MK. With G held by its capacitor, S follows Y by MK's gds over
gm, 0.065 at tt, and adds about 9 fF at 100 MHz. Above the sink loop's
bandwidth the capacitance falls, to 14.9 fF at 1 GHz at tt. Below it the
slow loop appears as a large capacitance, 77 fF at 10 MHz and 392 fF at
100 kHz at tt.

The attempts on the capacitance are listed below, each at tt, fast_hot and
slow_cold on the schematic. All used MS 72/1 um and MC 8/0.4 um.

==========================================================  =====================  ======================
Sink                                                        Cap Y, fF              Sink Y, uS
==========================================================  =====================  ======================
1. AN 2/12 um, MK 8/0.26 um, G not held, D active           -25.5, -27.1, -28.0    0.095, 0.149, 0.117
2. As 1, G held by 100 fF                                   31.1, 34.4, 29.3       0.095, 0.149, 0.117
3. AN 0.5/3 um, MK 8/0.4 um, G held                         15.8, 16.0, 17.6       0.120, 0.165, 0.321
4. AN 1/6 um, MK 8/0.5 um, G held                           18.4, 19.1, 19.4       0.105, 0.151, 0.163
5. AN 2/12 um, MK 8/0.5 um, G held                          30.0, 32.2, 28.9       0.085, 0.134, 0.097
6. AN 1.5/9 um, MK 8/0.5 um, G held (this design)           22.7, 24.0, 22.8       0.093, 0.141, 0.118
==========================================================  =====================  ======================

The two rows pull against each other through AN. A shorter AN has a smaller
gate at S and a larger gds, which lowers the amplifier's gain and raises the
sink's conductance. Without AN's gate, MS and MK alone would still leave
about 14 fF at Y, so the row needs both a smaller node S and more gain than
one common-source stage gives at 0.14 uA. The row stays open in
signoff/pending with this figure.

6. Faults
---------

The fault q1_emitters_cut of the architecture, section 7.2, is the patch
tests/faults/q1_emitters_cut.patch, which cuts Q1 to one emitter. M2 forces
Q1's collector current, so the cut moves Vbe,Q1 by about 18 mV. On the
schematic the channel's Zin up to 1 GHz stays within 42.02 to 54.53 ohm
against 41.98 to 53.76 ohm without the fault, and the fault is not caught.
It stays listed in signoff/pending.

7. Simulation settings
----------------------

Both configurations set the ngspice options reltol=1e-4 and rshunt=1e12. The
operating point at fast_hot converges only with the tighter tolerance. One
mismatch sample at tt failed its operating point after the self-heating node
of an npn13G2 of the bias took a NaN in gmin stepping, and the 1 Tohm shunts
of rshunt cure it.

The hand sizing sweeps npn13G2 with its self-heating turned off, since the
thermal node took a NaN at some collector voltages at the hot corners and
ngspice reported a singular matrix. At the buffer's 0.1 mW per device the
model warms a device by about 1 K, which moves Vbe by about 2 mV.

8. Open items
-------------

The rows below stay open in signoff/pending.

==============================  ==============================================================
Item                            State
==============================  ==============================================================
rgc:spec:cap_y                  21.9 to 24.8 fF on the schematic against 15 fF (section 5)
rgc:spec:sink_y, sink_x         Met on the schematic, no layout
channel:spec:zin_low, zin_high  Met on the schematic, no layout
channel:spec:power, out_idle    Met on the schematic, no layout
channel:faults:q1_emitters_cut  Not caught (section 6)
Layouts of kc_rgc, kc_sink,     Not drawn
kc_bias and kc_channel
==============================  ==============================================================
