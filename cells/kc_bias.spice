* ============================================================================
* kc_bias.spice  Bias of the channel from the reference current IBIAS
* ============================================================================
* IBIAS flows into the diode XR0. The rhigh string XRS1 to XRS3 adds about
* 4 uA from VDD25, so that the buffer keeps a fifth of its current while
* IBIAS is absent (design review, DR-10). Every branch of the cell carries
* that reference current or a fixed fraction of it.

.subckt kc_bias IBIAS VB2 VB3 VBC VGN VBP IREF VDD25 VDD12 VSS

* ----------------------------------------------------------------------------
* Reference and start-up path
* ----------------------------------------------------------------------------
XR0    IBIAS IBIAS VSS  VSS   sg13_hv_nmos w=10u   l=1u    ng=2
XRS1   VDD25 RS1 VSS         rhigh w=0.5u l=50u
XRS2   RS1   RS2 VSS         rhigh w=0.5u l=50u
XRS3   RS2   IBIAS VSS       rhigh w=0.5u l=50u

* ----------------------------------------------------------------------------
* Biases from VDD25
* ----------------------------------------------------------------------------
* Gate of M2, a sixth of it at the reference current
XS1    VB2  IBIAS VSS   VSS   sg13_hv_nmos w=10u   l=1u    ng=2
XPD2   VB2  VB2   VDD25 VDD25 sg13_hv_pmos w=2.5u  l=1u    ng=1

* Gate of MC: a sixth of MA, then a sixth of MC, at the reference current
XS2    VBC  IBIAS VSS   VSS   sg13_hv_nmos w=10u   l=1u    ng=2
XPC1   PC1  PC1   VDD25 VDD25 sg13_hv_pmos w=6.5u  l=0.5u  ng=1
XPC2   VBC  VBC   PC1   PC1   sg13_hv_pmos w=1.3u  l=0.4u  ng=1

* PMOS bias of the sources below
XS3    VBP25 IBIAS VSS  VSS   sg13_hv_nmos w=10u   l=1u    ng=2
XPD3   VBP25 VBP25 VDD25 VDD25 sg13_hv_pmos w=2.5u l=1u    ng=1

* Base of Q3, two npn diodes above ground
XPQ    VB3  VBP25 VDD25 VDD25 sg13_hv_pmos w=2.5u  l=1u    ng=1
XQD1   VB3  VB3   QD    VSS   npn13G2 Nx=1
XQD2   QD   QD    VSS   VSS   npn13G2 Nx=1

* Gate of the sinks MT and MS, a sixth of MS
XPN    VGN  VBP25 VDD25 VDD25 sg13_hv_pmos w=2.5u  l=1u    ng=1
XND    VGN  VGN   VSS   VSS   sg13_lv_nmos w=12u   l=1u    ng=3

* ----------------------------------------------------------------------------
* Comparator reference and the biases of the sink amplifiers on VDD12
* ----------------------------------------------------------------------------
* XNI splits the reference current into fifteen fingers, and IREF and VBP
* each take one.
XPI    NI   VBP25 VDD25 VDD25 sg13_hv_pmos w=2.5u  l=1u    ng=1
XNI    NI   NI    VSS   VSS   sg13_lv_nmos w=15u   l=1u    ng=15
XNIR   IREF NI    VSS   VSS   sg13_lv_nmos w=1u    l=1u    ng=1
XNB    VBP  NI    VSS   VSS   sg13_lv_nmos w=1u    l=1u    ng=1
XPB    VBP  VBP   VDD12 VDD12 sg13_lv_pmos w=1u    l=1u    ng=1
.ends kc_bias
