* ============================================================================
* kc_pmos_pair_tied.spice  lv PMOS pair ABBA, n-well tied to the common source
* ============================================================================
* The n-well, its ntap ring and the dummies are on the source net S.

.subckt kc_pmos_pair_tied DA DB GA GB S
XMA DA GA S S sg13_lv_pmos w=3u l=0.3u ng=4
XMB DB GB S S sg13_lv_pmos w=3u l=0.3u ng=4
.ends kc_pmos_pair_tied
