* ============================================================================
* kc_nmos_mirror_abba.spice  Common-centroid lv NMOS mirror ABBA in a ptap ring
* ============================================================================
* The dummies share the VSS source strips and have all terminals on VSS, so
* LVS drops them.

.subckt kc_nmos_mirror_abba IN OUT VSS
XMA IN IN VSS VSS sg13_lv_nmos w=1u l=1u ng=2
XMB OUT IN VSS VSS sg13_lv_nmos w=1u l=1u ng=2
.ends kc_nmos_mirror_abba
