* ============================================================================
* kc_nmos_pair_abba.spice  Interdigitated lv NMOS pair ABBA in a ptap ring
* ============================================================================
* The dummy at each row end has all terminals on VSS, so LVS drops it.

.subckt kc_nmos_pair_abba DA DB GA GB S VSS
XMA DA GA S VSS sg13_lv_nmos w=4u l=0.5u ng=4
XMB DB GB S VSS sg13_lv_nmos w=4u l=0.5u ng=4
.ends kc_nmos_pair_abba
