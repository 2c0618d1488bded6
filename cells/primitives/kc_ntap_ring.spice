* ============================================================================
* kc_ntap_ring.spice  ntap n-well ring around one lv PMOS
* ============================================================================
* The ring ties the n-well, so it carries the body net VDD.

.subckt kc_ntap_ring D G S VDD
XM1 D G S VDD sg13_lv_pmos w=1u l=0.5u ng=1
.ends kc_ntap_ring
