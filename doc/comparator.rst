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
Y       input   Current input, 0.46 to 0.63 V at idle
IREF    bias    Sinks the reference current, 1.7 uA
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

The input core is the class-AB Traff comparator with the changes of the
architecture, section 2.4. N1 and P1 are source followers with their sources
at Y. The inverter N2 senses Y and drives GP, loaded by the mirror P3. P2 feeds
GN. The diode stack ND and PD lies between GN and GP and carries the P2
current, so that the product of the follower currents follows the reference in
weak inversion. ND is six times N1 and PD is six times P1, which sets the
follower idle current near one sixth of the P2 current. P1 and PD each sit in
an n-well tied to their own source.

A replica core with the same devices and no input sets the node YR. It is
biased from the same mirror.

3.2 Decision chain
~~~~~~~~~~~~~~~~~~

The decision compares Y with YR, not GP with the replica's GP as the
architecture, section 2.4, proposed. The reason is speed. GP carries the
capacitance of PD, P1 and N2, about 40 to 66 fF in the schematic, and in
simulation it crossed the replica's GP 0.9 to 1 ns after a 1 uA step at tt,
which left nothing of the 1.2 ns budget for the gain stages. Y moves by
Zin times the input current and reaches the replica's level within about
0.2 ns.

Y and YR drive a pseudo-differential stage N3 and N3R with rhigh loads. Three
differential pairs with rhigh loads and NMOS tails follow. A five-transistor
stage N7A, N7B, P7D and P7 turns the difference into the single node DEC. Two
inverters drive OUT. The path from Y to OUT has an even number of inversions.

The tails are mirrored from the diode NB, which a string of six rhigh
segments feeds from VDD12. The tail currents therefore follow the rhigh sheet
resistance, and the drop on each rhigh load of stages 2 to 4 stays within
11 mV when the RES corner alone changes. Over the five corners the drops
still vary by 1.7 times, and the drop of stage 1, which has no tail, by more
than two (design review, RC-8).

3.3 Damping
~~~~~~~~~~~

The string RD1 to RD6, 130 kohm of rhigh, ties Y to YR. At zero input Y equals
YR and no current flows. The string damps the ringing of the input loop,
which otherwise gives a second output pulse about 10 ns after a long input
pulse (design review, RC-2). At 100 kohm the single 300 ps pulse was missed at
sf_hot_low, and at 200 kohm the second pulse remained at slow_cold.

3.4 Sizes
~~~~~~~~~

The schematic is cells/kc_comparator.spice. The table lists the devices by
group.

==============  ==========  ====================  ==========================
Group           Device      W/L (um)              Fingers
==============  ==========  ====================  ==========================
Reference       MR          1/0.5                 2
Core            P2, P3      1/0.5, 3/0.5          2, 6
Core            ND, PD      48/0.5, 24/0.5        12, 6
Core            N1, P1      8/0.5, 4/0.5          2, 1
Core            N2          1/0.13                1
Damping         RD1 to RD6  0.5/8.35 each         rhigh
Tail bias       NB          1/0.5                 2
Tail bias       RB1 to RB6  0.5/12.5 each         rhigh
Stage 1         N3, N3R     0.8/0.13              1, loads 0.5/9.5 rhigh
Stage 2         N4A, N4B    0.6/0.13              1, loads 0.5/7.5 rhigh
Stage 3         N5A, N5B    2/0.13                2, loads 0.5/10.2 rhigh
Stage 4         N6A, N6B    1.3/0.13              1, loads 0.5/12.5 rhigh
Tails           T2 to T5    4/0.5                 8
Stage 5         N7A, N7B    0.5/0.13              1
Stage 5         P7D, P7     1.3/0.3               1
Output          I1P, I1N    0.8/0.13, 0.4/0.13    1
Output          I2P, I2N    2.1/0.13, 1.05/0.13   2, 1
==============  ==========  ====================  ==========================

4. Layout
---------

blocks/kc_comparator.py draws the layout from the library's primitives. Each
group of devices with one length and finger width is a mos_row with dummies
and its own guard ring. Each pair of stage loads and the bias string is an
rppd_string. The rows are stacked and right-aligned against a channel of
Metal3 tracks. Every Metal2 rail of a row runs into the channel to the track
of its net. The nets of the decision path take the tracks nearest the rows.
The ports are labelled on their tracks in the top cell.

The table lists the rows from the bottom of the block to its top.

=========================  ==========================================================
Rows                       Devices
=========================  ==========================================================
pd, p1, stack              PD, P1, ND with N1 of the input core
mirror                     MR, P2, P3, P2R and P3R in one interdigitated row
stackr, p1r, pdr           the replica core
gain                       N2 and N2R
damp                       RD1 to RD6
tail, bias                 NB with T2 to T5, and RB1 to RB6
s1, r1 to s5               the decision stages, each followed by its loads
p7, i1n, i1p, i2n, i2p     the load of stage 5 and the output inverters
=========================  ==========================================================

The block measures 45.2 um by 259.3 um, 11708 um2 as signoff reports it. It
is clean in DRC and LVS in the sign-off run of signoff/comparator.toml.

5. Results
----------

5.1 Conditions
~~~~~~~~~~~~~~

Every figure is taken with an ideal current source and 100 fF at Y, 1.7 uA
into IREF, VDDF tied to VDD12 and 20 fF at OUT, at the five corners of the
project. The figures after extraction come from signoff run
signoff/comparator.toml on the layout that make layouts draws. The schematic
figures come from signoff sim signoff/comparator.toml with --schematic on the
same benches.

5.2 After extraction
~~~~~~~~~~~~~~~~~~~~

The table lists each row after extraction at each corner.

==================  ========  =======  =========  ========  ==========  ============  ======
Row                 Limit     tt       slow_cold  fast_hot  sf_hot_low  fs_cold_high  Unit
==================  ========  =======  =========  ========  ==========  ============  ======
Delay, rising       none      3.12     4.12       2.45      3.09        3.37          ns
Delay, falling      none      4.10     5.22       3.37      3.83        4.64          ns
Delay, worse edge   1.2 max   4.10     5.22       3.37      3.83        4.64          ns
Offset              +-0.1     -0.011   0.004      -0.050    0.045       -0.013        uA
Follower idle       0.2-0.5   0.370    0.297      0.434     0.372       0.373         uA
Static power        0.2 max   0.113    0.075      0.181     0.128       0.104         mW
OUT at idle         0.12 max  0.000    0.000      0.000     0.000       0.000         V
Pulse detected      1 min     0        0          0         0           0
Recovery, missed    0 max     5        7          7         7           7
Extra edges         0 max     0        0          0         0           0
Train, missed       0 max     16       16         16        16          16
==================  ========  =======  =========  ========  ==========  ============  ======

The offset, idle, power, OUT at idle and extra-edge rows are met. The delay,
pulse, recovery and train rows are not met and stand on the pending list.
With the kit's mismatch, 40 samples at tt give a trip sigma of 46.5 uA, where
each sample that does not trip within 40 uA counts as 99 uA. The stretch row
offset_sigma prints this figure.

5.3 Schematic
~~~~~~~~~~~~~

The table lists the same rows on the schematic.

==================  =======  =========  ========  ==========  ============  ======
Row                 tt       slow_cold  fast_hot  sf_hot_low  fs_cold_high  Unit
==================  =======  =========  ========  ==========  ============  ======
Delay, rising       1.09     1.34       0.94      1.18        1.13          ns
Delay, falling      1.34     1.59       1.24      1.38        1.50          ns
Offset              -0.011   0.004      -0.050    0.045       -0.013        uA
Follower idle       0.370    0.297      0.434     0.372       0.373         uA
Static power        0.113    0.075      0.181     0.128       0.104         mW
Pulse detected      1        1          1         1           1
Pulse delay         1.00     1.35       0.83      1.23        1.06          ns
Recovery, missed    4        4          4         4           4
Extra edges         0        0          0         0           0
Train, missed       15       15         15        15          15
==================  =======  =========  ========  ==========  ============  ======

The charge of the single pulse above the 3 uA trip is 0.51 fC at every corner.
The layout adds 10 to 16 fF to each node of the decision chain, which makes
the chain three to four times slower (design review, section 5.3).

6. Limitations
--------------

The comparator meets its offset, idle current, power and OUT-at-idle rows
after extraction, and it does not meet its delay row. The decision on Y
against YR has a random offset of tens of uA with the kit's mismatch, and it
does not count trains of pulses. The design review, sections 4 and 5, gives
the analysis and the attempts. A next design has to take the decision on a
node with much more swing per uA, and to damp the input loop without losing
its speed.
