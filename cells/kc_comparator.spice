* ============================================================================
* kc_comparator.spice  Floating-stack current comparator with replica decision
* ============================================================================
* Current into Y above the trip drives OUT high. IREF sinks the reference
* current from which every source of the cell is mirrored. VDDF feeds the
* drain of the input follower N1 alone, so that a testbench can read the
* follower idle current. The level above ties VDDF to VDD12.

.subckt kc_comparator Y IREF OUT VDDF VDD12 VSS

* ----------------------------------------------------------------------------
* Reference mirrors
* ----------------------------------------------------------------------------
XMR    IREF IREF VDD12 VDD12 sg13_lv_pmos w=2u    l=0.5u  ng=2
XMP    NB   IREF VDD12 VDD12 sg13_lv_pmos w=2u    l=0.5u  ng=2
XMN    NB   NB   VSS   VSS   sg13_lv_nmos w=2u    l=0.5u  ng=2

* ----------------------------------------------------------------------------
* Input core
* ----------------------------------------------------------------------------
* The stack ND and PD floats between the source PB into GN and the sink NS
* from GP. The inverter P2 and N2 drives its midpoint MID. P1 and PD each
* sit in an n-well tied to their source.
XPB    GN   IREF VDD12 VDD12 sg13_lv_pmos w=2u    l=0.5u  ng=2
XNS    GP   NB   VSS   VSS   sg13_lv_nmos w=2u    l=0.5u  ng=2
XND    GN   GN   MID   VSS   sg13_lv_nmos w=5u    l=0.26u ng=2
XPD    GP   GP   MID   MID   sg13_lv_pmos w=10u   l=0.26u ng=4
XN1    VDDF GN   Y     VSS   sg13_lv_nmos w=5u    l=0.26u ng=2
XP1    VSS  GP   Y     Y     sg13_lv_pmos w=10u   l=0.26u ng=4
XP2    MID  Y    VDD12 VDD12 sg13_lv_pmos w=1.6u  l=0.26u ng=4
XN2    MID  Y    VSS   VSS   sg13_lv_nmos w=0.8u  l=0.26u ng=2

* Copy of the inverter on MID
XP3    A    MID  VDD12 VDD12 sg13_lv_pmos w=1.6u  l=0.26u ng=4
XN3    A    MID  VSS   VSS   sg13_lv_nmos w=0.8u  l=0.26u ng=2

* ----------------------------------------------------------------------------
* Replica core without input
* ----------------------------------------------------------------------------
* Every device is half of its partner in the core, with the same finger
* width, so that the replica's nodes sit at the core's levels at half the
* current.
XPBR   GNR  IREF VDD12 VDD12 sg13_lv_pmos w=1u    l=0.5u  ng=1
XNSR   GPR  NB   VSS   VSS   sg13_lv_nmos w=1u    l=0.5u  ng=1
XNDR   GNR  GNR  MIDR  VSS   sg13_lv_nmos w=2.5u  l=0.26u ng=1
XPDR   GPR  GPR  MIDR  MIDR  sg13_lv_pmos w=5u    l=0.26u ng=2
XN1R   VDD12 GNR YR    VSS   sg13_lv_nmos w=2.5u  l=0.26u ng=1
XP1R   VSS  GPR  YR    YR    sg13_lv_pmos w=5u    l=0.26u ng=2
XP2R   MIDR YR   VDD12 VDD12 sg13_lv_pmos w=0.8u  l=0.26u ng=2
XN2R   MIDR YR   VSS   VSS   sg13_lv_nmos w=0.4u  l=0.26u ng=1
XP3R   AR   MIDR VDD12 VDD12 sg13_lv_pmos w=0.8u  l=0.26u ng=2
XN3R   AR   MIDR VSS   VSS   sg13_lv_nmos w=0.4u  l=0.26u ng=1

* ----------------------------------------------------------------------------
* Decision on A against AR
* ----------------------------------------------------------------------------
* The pair NA and NAR has its mirror diode PL on the replica's side, so D
* falls as A rises above AR. PC is half of PL and NC sinks half of the pair's
* share of the tail, so E crosses over where D equals DR and the trip needs
* no match between a logic threshold and the pair.
XNA    D    A    T     VSS   sg13_lv_nmos w=1u    l=0.26u ng=1
XNAR   DR   AR   T     VSS   sg13_lv_nmos w=1u    l=0.26u ng=1
XTL    T    NB   VSS   VSS   sg13_lv_nmos w=16u   l=0.5u  ng=16
XPL    DR   DR   VDD12 VDD12 sg13_lv_pmos w=2u    l=0.26u ng=4
XPM    D    DR   VDD12 VDD12 sg13_lv_pmos w=2u    l=0.26u ng=4
XPC    E    D    VDD12 VDD12 sg13_lv_pmos w=1u    l=0.26u ng=2
XNC    E    NB   VSS   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=4

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
XI1P   F    E    VDD12 VDD12 sg13_lv_pmos w=1u    l=0.13u ng=2
XI1N   F    E    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XI2P   OUT  F    VDD12 VDD12 sg13_lv_pmos w=4u    l=0.13u ng=2
XI2N   OUT  F    VSS   VSS   sg13_lv_nmos w=2u    l=0.13u ng=2

* ----------------------------------------------------------------------------
* Pull-up on GN after an overload
* ----------------------------------------------------------------------------
* UA is six times UB, so UO falls and UP pulls GN up only once GN is about
* 60 mV below the replica's GNR. At idle and at the trip UP is off.
XUA    UL   GN   TU    VSS   sg13_lv_nmos w=1.5u  l=0.26u ng=6
XUB    UO   GNR  TU    VSS   sg13_lv_nmos w=0.25u l=0.26u ng=1
XTU    TU   NB   VSS   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=4
XUL    UL   UL   VDD12 VDD12 sg13_lv_pmos w=0.5u  l=0.26u ng=1
XUM    UO   UL   VDD12 VDD12 sg13_lv_pmos w=0.5u  l=0.26u ng=1
XUP    GN   UO   VDD12 VDD12 sg13_lv_pmos w=1u    l=0.13u ng=1

.ends kc_comparator
