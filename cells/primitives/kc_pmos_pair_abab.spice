* ============================================================================
* kc_pmos_pair_abab.spice  Interdigitated lv PMOS pair ABAB in an ntap ring
* ============================================================================
* The n-well and the ring are on VDD. The dummy at each row end has all
* terminals on VDD, so LVS drops it.

.subckt kc_pmos_pair_abab DA DB GA GB S VDD
XMA DA GA S VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMB DB GB S VDD sg13_lv_pmos w=8u l=0.13u ng=4
.ends kc_pmos_pair_abab
