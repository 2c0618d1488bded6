.. ============================================================================
.. comparator.rst  Datasheet of the current comparator kc_comparator
.. ============================================================================

kc_comparator
=============

1. Function
-----------

kc_comparator decides whether the current into its input Y is above or below
zero. OUT is high while current flows into Y and low while current flows out
of it. In the channel the buffer pulls the threshold current out of Y, so OUT
is high while the photocurrent exceeds the threshold. The comparator runs from
VDD12 and takes a reference current at IREF.

2. Ports
--------

The ports are listed in the order of the subcircuit.

======  ======  ==============================================================
Port    Kind    Use
======  ======  ==============================================================
Y       input   Current input, 0.54 to 0.58 V at zero input
IREF    bias    Sinks the reference current, 1.7 uA in the testbenches
OUT     output  High while current flows into Y
VDDF    supply  Drain of the input follower N1 alone, tied to VDD12 in use
VDD12   supply  1.2 V supply
VSS     ground  Ground and substrate
======  ======  ==============================================================

VDDF is a port of its own so that a testbench can read the follower idle
current. The channel ties it to VDD12.

3. Circuit
----------

3.1 Input core
~~~~~~~~~~~~~~

The input core follows the architecture, section 2.4. N1 and P1 are source
followers with their sources at Y. The stack of the diodes ND and PD floats
between the source PB, which feeds GN, and the sink NS, which drains GP, both
mirrored from IREF. The inverter P2 and N2 senses Y and drives MID, the node
between ND and PD. ND and PD match N1 and P1 in size, so the translinear loop
sets the follower idle current near the stack current. P1 and PD each sit in
an n-well tied to their own source.

3.2 Replica and decision
~~~~~~~~~~~~~~~~~~~~~~~~

A replica core has the same devices at half the width and no input, and sets
MIDR. Each device of the replica keeps its partner's finger width, so the
replica's nodes sit at the core's levels. A copy of the inverter amplifies
MID into A, and a half-size copy amplifies MIDR into AR.

The pair NA and NAR compares A with AR. Its mirror diode PL sits on the
replica's side, so D falls as A rises above AR. The common-source stage PC,
half of PL, with the sink NC, half of the pair's share of the tail, gives E,
which crosses over where D equals DR. The trip therefore does not rest on a
match between a logic threshold and the pair. Two inverters drive OUT. The
path from Y to OUT has an even number of inversions. While OUT is low, D is
high, PC is off and the stage after the pair draws no current.

3.3 Pull-up
~~~~~~~~~~~

The pair UA and UB compares GN with the replica's GNR. UA is six times as
wide as UB, so UO falls and the PMOS UP pulls GN up only once GN is about 60
mV below GNR, as after a large pulse. At idle and at the trip UP is off.

3.4 Sizes
~~~~~~~~~

The schematic is cells/kc_comparator.spice. The table lists the devices by
group, all sg13_lv.

==============  ============================  ====================  =========
Group           Device                        W/L (um)              Fingers
==============  ============================  ====================  =========
Reference       MR, MP, MN                    2/0.5                 2
Core            PB, NS                        2/0.5                 2
Core            ND, N1                        5/0.26                2
Core            PD, P1                        10/0.26               4
Core            P2, N2                        1.6/0.26, 0.8/0.26    4, 2
Copy            P3, N3                        1.6/0.26, 0.8/0.26    4, 2
Replica         every core and copy device    half width            half
Pair            NA, NAR                       1/0.26                1
Pair            TL                            16/0.5                16
Pair            PL, PM                        2/0.26                4
Stage           PC, NC                        1/0.26, 4/0.5         2, 4
Output          I1P, I1N                      1/0.13, 0.5/0.13      2, 1
Output          I2P, I2N                      4/0.13, 2/0.13        2, 2
Pull-up         UA, UB                        1.5/0.26, 0.25/0.26   6, 1
Pull-up         TU, UL, UM, UP                4/0.5, 0.5/0.26,      4, 1, 1,
                                              0.5/0.26, 1/0.13      1
==============  ============================  ====================  =========

3.5 Hand sizing
~~~~~~~~~~~~~~~

`build/venv/bin/python -m kristalcells.sizing.comparator` prints the hand
sizing at the five corners. The table below is its output for this design.
The stack current comes from the mirror PB, Y from the self-bias of the
inverter P2 and N2, the follower idle from the translinear loop, the gain from
the inverter's transconductance over the conductance at MID, and the swing of
MID from the followers' conductance closed by that gain. The worst margin is
the smallest of the headroom rules of the architecture, section 2.5, and the
sigma is the trip's from the kit's mismatch coefficients.

============  =====  =====  =====  =====  =====  =====  ====  =====  ======  =====  ======  =====  =====
Corner        Stack  Idle   Y      MID    GN     GP     Gain  Zin    Zin     MID    Worst   Power  Sigma
                                                              open   closed  swing  margin
              uA     uA     V      V      V      V            kohm   kohm    mV/uA  V       mW     uA
============  =====  =====  =====  =====  =====  =====  ====  =====  ======  =====  ======  =====  =====
tt            1.66   2.10   0.555  0.547  0.894  0.195  22.8  8.35   0.351   8.00   +0.050  0.099  1.57
slow_cold     1.55   1.76   0.543  0.539  0.971  0.107  20.8  8.27   0.378   7.89   -0.046  0.050  1.57
fast_hot      1.72   2.42   0.575  0.563  0.817  0.311  19.2  8.60   0.425   8.18   +0.140  0.179  1.52
sf_hot_low    1.66   2.07   0.558  0.551  0.877  0.274  20.9  9.78   0.446   9.33   +0.005  0.088  1.32
fs_cold_high  1.66   2.14   0.557  0.550  0.907  0.139  24.3  7.15   0.283   6.86   +0.008  0.117  1.84
============  =====  =====  =====  =====  =====  =====  ====  =====  ======  =====  ======  =====  =====

The worst margin is that of the sink NS at tt, fast_hot and fs_cold_high,
and that of the source PB at slow_cold and sf_hot_low.

tests/test_sizing_comparator.py compares these figures at tt with .op and .ac
of the schematic, the stack margins with the headroom bench, the power with
the power bench, and the sigma with 16 samples of the kit's mismatch.

4. Layout
---------

blocks/kc_comparator.py draws the layout from the schematic and a plan of
rows, with the library's primitives. Each row is a mos_row of one device
kind, length and finger width, with dummies and its own guard ring. The
rows stand in two columns with a channel of Metal3 tracks between them. The
left column holds the input core with its replica and the reference mirrors,
the right column the inverters, the decision and the outputs. Core and
replica devices of one kind share a row. The rails of left rows run into the
channel on Metal2, those of right rows on Metal4.

The table lists the rows from the bottom of each column.

=======  ======================================  ======  ======================================
Left     Devices                                 Right   Devices
=======  ======================================  ======  ======================================
nbias    MN, NS, TU, NC, NSR                     ntail   TL
pbias    MR, MP, PB, PBR                         pair    NA, NAR
ncore    N1, ND, NDR, N1R                        ninv    N2R, N2, N3, N3R
p1       P1, well on Y                           pinv    P2, P2R, P3R, P3
pd       PD, well on MID                         pload   UL, PL, PM, PC, UM
pdr      PDR, well on MIDR                       npull   UA, UB
p1r      P1R, well on YR                         nout    I1N, I2N
\        \                                       pout    I1P, I2P, UP
=======  ======================================  ======  ======================================

The block measures 52.7 um by 64.9 um, 3416 um2 as signoff reports it,
against the area row of 800 um2. It is clean in DRC and LVS in the sign-off
run of signoff/comparator.toml.

5. Results
----------

5.1 Conditions
~~~~~~~~~~~~~~

Every figure is taken with an ideal current source and 20 fF at Y, 1.7 uA
into IREF, VDDF tied to VDD12 and 20 fF at OUT, at the five corners of the
project. The figures after extraction come from signoff run
signoff/comparator.toml on the layout that make layouts draws. The schematic
figures come from signoff sim signoff/comparator.toml with --schematic on the
same benches.

In the channel, kc_bias sets IREF at a current that differs from 1.7 uA with
the corner. At fs_cold_high the laid-out comparator then gives a second
rising edge while its input is held 1 uA above the trip.

5.2 After extraction
~~~~~~~~~~~~~~~~~~~~

The table lists each row after extraction at each corner. A delay of 9.98 ns
means that OUT gave no edge within the bench's window.

==================  ========  =======  =========  ========  ==========  ============  ======
Row                 Limit     tt       slow_cold  fast_hot  sf_hot_low  fs_cold_high  Unit
==================  ========  =======  =========  ========  ==========  ============  ======
Delay, rising       none      9.64     9.98       7.19      9.98        8.75          ns
Delay, falling      none      9.52     9.98       5.97      9.98        8.56          ns
Delay, worse edge   1.2 max   9.64     9.98       7.19      9.98        8.75          ns
Offset              +-0.1     0.009    0.007      0.005     0.009       0.007         uA
Follower idle       1.0-4.0   2.05     1.58       2.62      2.13        2.01          uA
Static power        0.2 max   0.099    0.048      0.181     0.088       0.118         mW
OUT at idle         0.12 max  0.000    0.000      0.000     0.000       0.000         V
Pulse detected      1 min     0        0          0         0           0
Recovery, missed    0 max     7        7          7         7           7
Extra edges         0 max     0        0          0         0           0
Train, missed       0 max     16       16         16        16          16
Headroom margin     0 min     0.051    -0.031     0.138     0.019       0.009         V
Headroom gain       10 min    22.8     20.6       19.3      20.9        24.3
Start-up Vgs        1.5 max   1.22     1.15       1.30      1.17        1.30          V
Start-up Vgd        1.5 max   1.22     1.15       1.30      1.17        1.30          V
Start-up settling   1.0 max   0.028    0.040      0.027     0.028       0.027         us
==================  ========  =======  =========  ========  ==========  ============  ======

The offset, idle, power, OUT at idle, extra-edge, gain and start-up rows are
met. The delay, pulse, recovery, train, headroom and area rows are not met
and stand on the pending list. With the kit's mismatch, 40 samples at tt give
a trip sigma of 1.85 uA, and every sample trips. The stretch row
offset_sigma prints this figure.

5.3 Schematic
~~~~~~~~~~~~~

The table lists the rows that differ on the schematic.

==================  =======  =========  ========  ==========  ============  ======
Row                 tt       slow_cold  fast_hot  sf_hot_low  fs_cold_high  Unit
==================  =======  =========  ========  ==========  ============  ======
Delay, rising       1.20     1.71       1.00      1.32        1.08          ns
Delay, falling      1.85     2.68       1.54      1.88        1.82          ns
Pulse detected      0        0          0         0           0
Recovery, missed    4        4          4         4           4
Train, missed       16       16         16        16          16
==================  =======  =========  ========  ==========  ============  ======

With 5 fF on each internal node the schematic's delay grows to 2.42 ns at
fast_hot and past 4 ns at slow_cold. The 40-sample trip sigma on the
schematic is 1.57 uA.

6. Limitations
--------------

The comparator meets its offset, idle current, power, OUT-at-idle and
start-up rows after extraction, with a trip sigma of 1.85 uA. It misses its
delay, pulse, train and recovery rows at every corner. Within the 0.2 mW row
the self-biased inverters carry only 6 to 9 uA each at slow_cold, and the
decision after the core is too slow for a 300 ps pulse. After layout the
decision nodes carry 28 to 49 fF, which slows it further. The design review,
section 6, gives the attempts and the analysis.
