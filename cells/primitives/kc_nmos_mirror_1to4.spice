* ============================================================================
* kc_nmos_mirror_1to4.spice  Common-centroid lv NMOS mirror of ratio 1 to 4
* ============================================================================

.subckt kc_nmos_mirror_1to4 IN OUT VSS
XMA IN  IN VSS VSS sg13_lv_nmos w=1u l=1u ng=2
XMB OUT IN VSS VSS sg13_lv_nmos w=4u l=1u ng=8
.ends kc_nmos_mirror_1to4
