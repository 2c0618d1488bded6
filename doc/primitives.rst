.. ============================================================================
.. primitives.rst  Datasheet of the library's primitives
.. ============================================================================

Primitives
==========

1. Function
-----------

A primitive is a Python function that draws one cell from the kit's SG13_dev
PCells, places and wires them with gdstk, and writes three files into build/.
The GDS is build/gds/NAME.gds, the netlist of the drawn devices is
build/spice/NAME.spice, and the manifest build/manifest/NAME.json lists the
cell's ports, rails, rings and shields. A block places a primitive and wires
its Metal2 rails. Every primitive refuses a parameter that the kit cannot draw
with a ParameterError whose message starts with the parameter's name.

2. Primitives
-------------

The primitives and the parameters that shape them are listed below.

================  ==============================================  ========================================================
Primitive         Draws                                           Main parameters
================  ==============================================  ========================================================
mos_row           Interdigitated lv or hv MOS units with dummies  device, length, finger_width, fingers, pattern, devices
mos_pair          Differential pair ABBA or ABAB on one row       device, pattern, repeats, drains, gates, source, body
mos_mirror        Common-centroid mirror of any integer ratio     device, ratio, fingers (even), input, output
npn_array         npn13G2 devices in a row with end dummies       devices, emitters (Nx of each device), body
rppd_string       rppd or rhigh segments in series or parallel    segments, device, width, internal
guard_ring        Closed ptap or ntap ring around a region        region, net, kind
shielded_route    Route with plates below and above, side lines   length, layer, width, gap, side_width
================  ==============================================  ========================================================

Every row primitive closes a ring on its body net around itself, unless it
is called with ring=False. An hv row is covered by one ThickGateOx shape over
its diffusion and gate heads, and its ring keeps the TGO.b space from it.

mos_mirror orders its units as a palindrome, so that the diode A and the
output B share one centroid. A row has one middle place, so a ratio of two
odd counts is drawn with both counts doubled. The ratio 1 to 4 is drawn as
BBABB and 2 to 3 as BABAB. A mirror needs an even finger count per unit, so
that every unit starts and ends on its source strip.

A pair whose body is its source has one rail for both. mos_pair then draws
the source rail next to the row and a second body rail outside the drain
rails, so that each drain rail has a grounded neighbour on both sides. With
the single rail of the first version, the drains of kc_pmos_pair_tied
differed by 29.9 percent in capacitance after extraction, and by 1.0 percent
with the second rail (section 5.2).

shielded_route draws the signal on Metal2, Metal3 or Metal4, a plate on the
metal below and the metal above, and a grounded line at each side, joined
by via rows every 0.8 um. The route starts on a 0.78 um dantenna in a ptap
ring, which stands for the gate that a route ends on, and ends in a 0.6 um
stub that carries the signal port.

3. Test cells
-------------

Each test cell below is signed off alone by signoff/primitives.toml. Its
schematic in cells/primitives/ is written apart from the layout code. The
areas are those of the run of section 5.

========================  ==============  ====================================================  ===========
Cell                      Primitive       Parameters                                            Area (um2)
========================  ==============  ====================================================  ===========
kc_nmos_pair_abba         mos_pair        lv NMOS, l 0.5 um, 1 um fingers, 2 per unit, ABBA     70.5
kc_pmos_pair_abab         mos_pair        lv PMOS, l 0.13 um, 2 um fingers, 2 per unit, ABAB    68.9
kc_pmos_pair_tied         mos_pair        lv PMOS, body on the source, l 0.3 um, ABBA           56.8
kc_hv_nmos_pair_abba      mos_pair        hv NMOS, l 0.45 um, 1 um fingers, ABBA                74.9
kc_hv_pmos_pair_abab      mos_pair        hv PMOS, l 0.5 um, 2 um fingers, ABAB                 107.5
kc_nmos_mirror_abba       mos_row         lv NMOS mirror 1 to 1, l 1 um, one finger per unit    52.3
kc_nmos_mirror_1to4       mos_mirror      lv NMOS mirror 1 to 4, l 1 um, BBABB                  85.5
kc_hv_pmos_mirror_2to3    mos_mirror      hv PMOS mirror 2 to 3, l 1 um, BABAB                  116.1
kc_rhigh_loads            rppd_string     two rhigh loads 0.5 x 9.5 um from one supply          106.5
kc_rhigh_series           rppd_string     three rhigh segments 1 x 4 um in series               96.0
kc_rppd_series            rppd_string     three rppd segments 0.5 x 2 um in series              57.4
kc_rppd_parallel          rppd_string     two rppd segments 1 x 6 um in parallel                97.2
kc_npn_array_single       npn_array       three npn13G2 of one emitter, separate emitters       375.4
kc_npn_array_multi        npn_array       npn13G2 of Nx = 4 beside one of Nx = 1                372.4
kc_shield_m3              shielded_route  Metal3, 0.2 um wide, 20 um long, 0.3 um gap           51.6
kc_shield_m2_wide         shielded_route  Metal2, 0.5 um wide, 40 um long, 0.5 um gap           107.6
kc_ptap_ring              guard_ring      ptap ring around one lv NMOS                          7.5
kc_ntap_ring              guard_ring      ntap ring around one lv PMOS                          13.6
========================  ==============  ====================================================  ===========

4. Layout check
---------------

The layout check, python -m kristalcells.layout_check or make check-layout,
reads each manifest in build/manifest that lists a ring or a shield, and the
GDS of its cell, flattened.

A ring passes when its Activ and its Metal1, each clipped to the band between
the ring's outer box and its protected region, form exactly one piece whose
outline encloses the region. A slice of one 5 nm grid step across the ring
opens it. Corners that touch only at a point count as open.

A shield passes when the route is drawn on its layer, each layer named below
and above covers the whole route, and on the side layer a line of the given
width, the given gap past each long edge, spans the whole route with nothing
of that layer in the gap. A shield shortened by one grid step at either end,
on any of its layers, fails.

A missing or unreadable manifest or GDS, a missing key, a garbled box or an
unknown layer fails with exit code 2. A cell with no ring and no shield, or a
folder with none at all, fails with exit code 1. The check runs in make
signoff before the first configuration.

The check does not prove the ring's net, its pSD, NWell and contacts, the
shield's net or its vias. LVS proves the nets.

5. Characterisation after extraction
------------------------------------

The figures below are from signoff run signoff/primitives.toml on the
extracted netlists at the five corners of signoff/corners.toml, in the run
that ended in SIGNOFF PASS with both faults caught.

5.1 Mirrors
~~~~~~~~~~~

Each output is held at its input's voltage by a follower in the testbench
benches/primitives/mirror.sp, and 10 uA enters each input. The table gives
the output current's error against the drawn ratio, held within 0.1 percent.

========================  =====================  ===============
Cell                      Error over corners     Hand value
========================  =====================  ===============
kc_nmos_mirror_1to4       -0.0005 to -0.0001 %   0 %
kc_nmos_mirror_abba       -0.0002 to -0.00002 %  0 %
kc_hv_pmos_mirror_2to3    below 1e-9 %           0 %
========================  =====================  ===============

With equal drain voltages and no mismatch the error is zero by hand. The
figure proves that the drawn fingers hold the ratio, and carries no random
part. The random part of a mirror is not run with mismatch samples.

5.2 Pairs
~~~~~~~~~

The testbench benches/primitives/pair.sp biases each pair in saturation and
drives each drain alone at 100 MHz. The table gives the drain capacitances
at tt and the difference over their mean, held within 2 percent at every
corner.

========================  =========  =========  ======================
Cell                      DA (fF)    DB (fF)    Difference
========================  =========  =========  ======================
kc_nmos_pair_abba         8.08       8.15       -0.84 to -0.87 %
kc_pmos_pair_abab         8.96       9.06       -1.13 to -1.13 %
kc_pmos_pair_tied         5.83       5.89       -1.04 to -1.05 %
kc_hv_nmos_pair_abba      6.95       7.02       -0.97 to -0.97 %
kc_hv_pmos_pair_abab      7.81       7.92       -1.37 to -1.39 %
========================  =========  =========  ======================

On the schematic both drains of every pair carry the same capacitance, 1.8
to 4.6 fF. The wiring adds 2.9 to 5.4 fF. DB's rail lies farther from the row
and its straps cross DA's rail, which gives DB about 1 percent more.

5.3 Resistors
~~~~~~~~~~~~~

The testbench benches/primitives/resistor.sp forces 10 uA through each
string. The nominal of a segment is the kit's sheet resistance times its
squares plus an end resistance at each head, from the kit's technology
values. These are 260 ohm per square and 35 ohm um per end for rppd, and
1360 ohm per square and 80 ohm um per end for rhigh. The table gives the
measured resistance over the nominal.

====================  ==========  ==============  =========================
Cell                  Nominal     Ratio at tt     Ratio over corners
====================  ==========  ==============  =========================
kc_rppd_series        3540 ohm    0.979           0.895 to 1.064
kc_rppd_parallel      815 ohm     0.989           0.901 to 1.078
kc_rhigh_series       16800 ohm   1.085           0.717 to 1.501
====================  ==========  ==============  =========================

The rppd rows are held from 0.85 to 1.15. The kit's rhigh corners move it
from 0.72 to 1.50 times the nominal, so the rhigh row is a stretch row that
is printed and gates nothing. The two loads of kc_rhigh_loads agree to 0 in
the printed digits.

5.4 npn13G2 arrays
~~~~~~~~~~~~~~~~~~

The testbench benches/primitives/npn_ratio.sp sets equal Vbe and Vce on the
two devices of kc_npn_array_multi with 10 uA in the unit device. The
testbench benches/primitives/npn_match.sp draws 10 uA from each emitter of
kc_npn_array_single and gives the Vbe difference of two devices. The table
gives both with the hand values.

==================================  ==========================  ================================
Figure                              Simulated                   Hand value
==================================  ==========================  ================================
Ratio error of Nx = 4 over 4 x 1    0.041 to 0.070 %            0.046 to 0.077 %
Sigma of the Vbe difference, tt     3.73 mV over 30 samples     3.72 mV
==================================  ==========================  ================================

The ratio error is self-heating. The four-emitter device has the lower
thermal resistance per emitter and runs about 0.012 K warmer than the unit
device at the same Vce, which raises its current by about 4.9 percent per
kelvin at tt. With selft=0 on the schematic the error falls to -0.0004
percent. The hand sigma is the square root of 2 times nf VT times the 10
percent area spread of the kit's mismatch model, which gives each device the
same spread whatever its emitter count. The rows are held within 0.2 percent
and at 5 mV.

5.5 Shielded routes
~~~~~~~~~~~~~~~~~~~

The testbench benches/primitives/shield.sp drives each route at 100 MHz and
takes away the current of a bare dantenna of the load's size. The hand band
uses the area, side-wall and fringe values of the kit's Magic extraction
rules. Its lower end counts the two plates over the route's width and the
side-wall capacitance to both side lines, and its upper end adds the whole
fringe of both route edges to both plates. The table gives the capacitance
per um of route.

====================  ==============  ==============  ==================
Cell                  Simulated       Lower end       Upper end
====================  ==============  ==============  ==================
kc_shield_m3          388 aF/um       322 aF/um       501 aF/um
kc_shield_m2_wide     319 aF/um       243 aF/um       416 aF/um
====================  ==============  ==============  ==================

A route whose upper plate is missing loses the area term and the upper
fringe and falls below the lower end. The figure is the same at every
corner, because the extraction is one netlist.

5.6 Rings
~~~~~~~~~

The testbench benches/primitives/ring.sp compares the drain current of the
device in each ring cell with that of a bare kit device of the same size.
The ratio is 1.000 at every corner for both cells and is held within 1
percent.

6. Faults
---------

The faults of signoff/primitives.toml are planted in a copy of the project.
Both were caught in the run of section 5.

=============  ==============================================================  ==========================
Fault          Planted                                                         Caught by
=============  ==============================================================  ==========================
ring_open      tests/faults/ring_open.py cuts a 5 nm slice across the ring of  the layout check
               kc_ptap_ring in the copy's GDS
rppd_width     tests/faults/rppd_width.patch draws the rppd of kc_rppd_series  lvs of kc_rppd_series
               10 nm wider than its schematic
=============  ==============================================================  ==========================

One grid step of 5 nm on a 0.5 um rppd is exactly the 1 percent that LVS
allows. A layout drawn 5 nm wide passed LVS when it was tried, so the fault
widens by 10 nm, the least grid step past the tolerance. The kit's smallest
rppd width is 0.5 um, so no rppd exists on which a single grid step exceeds
1 percent.

7. Limits
---------

The npn13G2 emitter length is fixed at 0.9 um, because the model ignores le
and the kit's rule npn13G2.a refuses any other length. npn_array draws its
dummies with one emitter each and places its devices in the order given,
with no common centroid. Each npn13G2 carries the kit's own substrate tie,
so three unit devices take about 375 um2.

The emitters of an npn_array leave on Metal3, which its manifest does not
list. A block that routes Metal3 over an npn_array must keep clear of it.
