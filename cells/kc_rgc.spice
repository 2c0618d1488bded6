* ============================================================================
* kc_rgc.spice  Regulated-cascode current buffer of the channel
* ============================================================================
* The photocurrent leaves X through Rm to IN. Q1 senses X and drives the
* base of Q2 through the cascode Q3, so X is held at Q1's base voltage and
* the input current flows through Q2 into the mirror MA, MB. The mirror's
* output passes the cascode MC into Y, where the second sink removes the
* current that the first one drew from X, so Y receives the input current
* less the threshold current that enters X.

.subckt kc_rgc IN X Y VB2 VB3 VBC VGN VBP VDD25 VDD12 VSS
XRM    IN   X    VSS   rppd  w=10u l=1.48u

* Input loop
XQ1    C1   X    VSS   VSS   npn13G2 Nx=2
XQ3    B2   VB3  C1    VSS   npn13G2 Nx=1
XM2    B2   VB2  VDD25 VDD25 sg13_hv_pmos w=15u   l=1u    ng=6
XQ2    CM   B2   X     VSS   npn13G2 Nx=2

* Mirror to Y with its output cascode
XMA    CM   CM   VDD25 VDD25 sg13_hv_pmos w=40u   l=0.5u  ng=8
XMB    MO   CM   VDD25 VDD25 sg13_hv_pmos w=40u   l=0.5u  ng=8
XMC    Y    VBC  MO    MO    sg13_hv_pmos w=8u    l=0.4u  ng=2

* Decoupling of the bias lines
* Each line is held by 0.6 pF to VDD25 or VSS. The undecoupled lines moved
* with the input current, VBC by about 1 kV/A through MC's gate-source
* capacitance, and raised the largest |Zin| up to 1 GHz by about 2 ohm.
XCB2   VB2  VDD25 cap_cmim w=20u l=20u
XCBC   VBC  VDD25 cap_cmim w=20u l=20u
XCB3   VB3  VSS   cap_cmim w=20u l=20u
XCGN   VGN  VSS   cap_cmim w=20u l=20u

* Sinks at X and at Y
XST    X    VGN  VBP   VDD12 VSS   kc_sink
XSS    Y    VGN  VBP   VDD12 VSS   kc_sink
.ends kc_rgc
