* ============================================================================
* kc_comparator.spice  Class-AB current comparator with replica reference
* ============================================================================
* Current into Y above the trip drives OUT high. IREF sinks the reference
* current that biases both cores. VDDF feeds the drain of the input follower
* N1 alone, so that a testbench can read the follower idle current. The level
* above ties VDDF to VDD12.

.subckt kc_comparator Y IREF OUT VDDF VDD12 VSS

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------
XMR    IREF IREF VDD12 VDD12 sg13_lv_pmos w=1u    l=0.5u  ng=2

* ----------------------------------------------------------------------------
* Input core: followers N1 and P1, inverter P2 and N2, stack ND and PD
* ----------------------------------------------------------------------------
* P2 sets the stack current and P3 adds the current that N2 runs at. P1 and
* PD each sit in an n-well tied to their source.
XP2    GN   IREF VDD12 VDD12 sg13_lv_pmos w=1u    l=0.5u  ng=2
XP3    GP   IREF VDD12 VDD12 sg13_lv_pmos w=3u    l=0.5u  ng=6
XND    GN   GN   MID   VSS   sg13_lv_nmos w=48u   l=0.5u  ng=12
XPD    GP   GP   MID   MID   sg13_lv_pmos w=24u   l=0.5u  ng=6
XN2    GP   Y    VSS   VSS   sg13_lv_nmos w=1u    l=0.13u ng=1
XN1    VDDF GN   Y     VSS   sg13_lv_nmos w=8u    l=0.5u  ng=2
XP1    VSS  GP   Y     Y     sg13_lv_pmos w=4u    l=0.5u  ng=1

* ----------------------------------------------------------------------------
* Replica core without input
* ----------------------------------------------------------------------------
XP2R   GNR  IREF VDD12 VDD12 sg13_lv_pmos w=1u    l=0.5u  ng=2
XP3R   GPR  IREF VDD12 VDD12 sg13_lv_pmos w=3u    l=0.5u  ng=6
XNDR   GNR  GNR  MIDR  VSS   sg13_lv_nmos w=48u   l=0.5u  ng=12
XPDR   GPR  GPR  MIDR  MIDR  sg13_lv_pmos w=24u   l=0.5u  ng=6
XN2R   GPR  YR   VSS   VSS   sg13_lv_nmos w=1u    l=0.13u ng=1
XN1R   VDD12 GNR YR    VSS   sg13_lv_nmos w=8u    l=0.5u  ng=2
XP1R   VSS  GPR  YR    YR    sg13_lv_pmos w=4u    l=0.5u  ng=1

* ----------------------------------------------------------------------------
* Damping of the input loop
* ----------------------------------------------------------------------------
* RD1 to RD6, 130 kohm in all, tie Y to YR. No current flows at zero input,
* where Y equals YR. The conductance damps the ringing of the input loop,
* which otherwise gives a second output pulse about 10 ns after a long input
* pulse (design review, finding RC-2).
XRD1   Y    RD1  VSS   rhigh w=0.5u l=8.35u
XRD2   RD2  RD1  VSS   rhigh w=0.5u l=8.35u
XRD3   RD2  RD3  VSS   rhigh w=0.5u l=8.35u
XRD4   RD4  RD3  VSS   rhigh w=0.5u l=8.35u
XRD5   RD4  RD5  VSS   rhigh w=0.5u l=8.35u
XRD6   YR   RD5  VSS   rhigh w=0.5u l=8.35u

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
* The tail current follows VDD12 over the rhigh string RB1 to RB6, so the
* drop on each rhigh load stays the same across the RES corners.
XRB1   VDD12 RB1 VSS rhigh w=0.5u l=12.5u
XRB2   RB1 RB2 VSS rhigh w=0.5u l=12.5u
XRB3   RB2 RB3 VSS rhigh w=0.5u l=12.5u
XRB4   RB3 RB4 VSS rhigh w=0.5u l=12.5u
XRB5   RB4 RB5 VSS rhigh w=0.5u l=12.5u
XRB6   RB5 NB VSS rhigh w=0.5u l=12.5u
XNB    NB   NB   VSS   VSS   sg13_lv_nmos w=1u    l=0.5u  ng=2

* ----------------------------------------------------------------------------
* Decision chain on Y against YR
* ----------------------------------------------------------------------------
* Stage 1, pseudo-differential
XN3    S1B  Y    VSS   VSS   sg13_lv_nmos w=0.8u  l=0.13u ng=1
XN3R   S1A  YR   VSS   VSS   sg13_lv_nmos w=0.8u  l=0.13u ng=1
XR1A   VDD12 S1A VSS   rhigh w=0.5u l=9.5u
XR1B   VDD12 S1B VSS   rhigh w=0.5u l=9.5u

* Stage 2
XN4A   S2A  S1A  T2    VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XN4B   S2B  S1B  T2    VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XT2    T2   NB   VSS   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=8
XR2A   VDD12 S2A VSS   rhigh w=0.5u l=7.5u
XR2B   VDD12 S2B VSS   rhigh w=0.5u l=7.5u

* Stage 3
XN5A   S3A  S2A  T3    VSS   sg13_lv_nmos w=2u    l=0.13u ng=2
XN5B   S3B  S2B  T3    VSS   sg13_lv_nmos w=2u    l=0.13u ng=2
XT3    T3   NB   VSS   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=8
XR3A   VDD12 S3A VSS   rhigh w=0.5u l=10.2u
XR3B   VDD12 S3B VSS   rhigh w=0.5u l=10.2u

* Stage 4
XN6A   S4A  S3A  T4    VSS   sg13_lv_nmos w=1.3u  l=0.13u ng=1
XN6B   S4B  S3B  T4    VSS   sg13_lv_nmos w=1.3u  l=0.13u ng=1
XT4    T4   NB   VSS   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=8
XR4A   VDD12 S4A VSS   rhigh w=0.5u l=12.5u
XR4B   VDD12 S4B VSS   rhigh w=0.5u l=12.5u

* Stage 5, differential to single-ended
XN7A   M7   S4B  T5    VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XN7B   DEC  S4A  T5    VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XT5    T5   NB   VSS   VSS   sg13_lv_nmos w=4u    l=0.5u  ng=8
XP7D   M7   M7   VDD12 VDD12 sg13_lv_pmos w=1.3u  l=0.3u  ng=1
XP7    DEC  M7   VDD12 VDD12 sg13_lv_pmos w=1.3u  l=0.3u  ng=1

* ----------------------------------------------------------------------------
* Output inverters
* ----------------------------------------------------------------------------
XI1P   OUTB DEC  VDD12 VDD12 sg13_lv_pmos w=0.8u  l=0.13u ng=1
XI1N   OUTB DEC  VSS   VSS   sg13_lv_nmos w=0.4u  l=0.13u ng=1
XI2P   OUT  OUTB VDD12 VDD12 sg13_lv_pmos w=2.1u  l=0.13u ng=2
XI2N   OUT  OUTB VSS   VSS   sg13_lv_nmos w=1.05u l=0.13u ng=1

.ends kc_comparator
