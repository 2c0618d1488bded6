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
Y       input   Current input, about 0.55 V at idle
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
resistance, and the drop on each rhigh load stays the same at every RES
corner.

3.3 Sizes
~~~~~~~~~

The schematic is cells/kc_comparator.spice. The table lists the devices by
group.

=============  ==========  ===============  ==========================
Group          Device      W/L (um)         Fingers
=============  ==========  ===============  ==========================
Reference      MR          1/0.5            2
Core           P2, P3      1/0.5, 3/0.5     2, 6
Core           ND, PD      48/0.5, 24/0.5   12, 6
Core           N1, P1      8/0.5, 4/0.5     2, 1
Core           N2          1/0.13           1
Tail bias      NB          1/0.5            2
Tail bias      RB1 to RB6  0.5/12.5 each    rhigh
Stage 1        N3, N3R     0.8/0.13         1, loads 0.5/9.5 rhigh
Stage 2        N4A, N4B    0.6/0.13         1, loads 0.5/7.5 rhigh
Stage 3        N5A, N5B    2/0.13           2, loads 0.5/10.2 rhigh
Stage 4        N6A, N6B    1.3/0.13         1, loads 0.5/12.5 rhigh
Tails          T2 to T5    4/0.5            8
Stage 5        N7A, N7B    0.5/0.13         1
Stage 5        P7D, P7     1.3/0.3          1
Output         I1P, I1N    0.8/0.13, 0.4/0.13   1
Output         I2P, I2N    2.1/0.13, 1.05/0.13  2, 1
=============  ==========  ===============  ==========================

4. Layout
---------

blocks/kc_comparator.py draws the layout from the library's primitives. Each
group of devices with one length and finger width is a mos_row with dummies
and its own guard ring. Each pair of stage loads and the bias string is an
rppd_string. The rows are stacked and right-aligned against a channel of
Metal3 tracks. Every Metal2 rail of a row runs into the channel to the track
of its net. The nets of the decision path take the tracks nearest the rows.
The ports are labelled on their tracks in the top cell.
