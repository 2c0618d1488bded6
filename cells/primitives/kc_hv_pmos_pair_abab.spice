* ============================================================================
* kc_hv_pmos_pair_abab.spice  Interdigitated hv PMOS pair ABAB in an ntap ring
* ============================================================================

.subckt kc_hv_pmos_pair_abab DA DB GA GB S VDD
XMA DA GA S VDD sg13_hv_pmos w=8u l=0.5u ng=4
XMB DB GB S VDD sg13_hv_pmos w=8u l=0.5u ng=4
.ends kc_hv_pmos_pair_abab
