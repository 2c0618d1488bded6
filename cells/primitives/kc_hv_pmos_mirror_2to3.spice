* ============================================================================
* kc_hv_pmos_mirror_2to3.spice  Common-centroid hv PMOS mirror of ratio 2 to 3
* ============================================================================

.subckt kc_hv_pmos_mirror_2to3 IN OUT VDD
XMA IN  IN VDD VDD sg13_hv_pmos w=4u l=1u ng=4
XMB OUT IN VDD VDD sg13_hv_pmos w=6u l=1u ng=6
.ends kc_hv_pmos_mirror_2to3
