* ============================================================================
* kc_hv_nmos_pair_abba.spice  Interdigitated hv NMOS pair ABBA in a ptap ring
* ============================================================================

.subckt kc_hv_nmos_pair_abba DA DB GA GB S VSS
XMA DA GA S VSS sg13_hv_nmos w=4u l=0.45u ng=4
XMB DB GB S VSS sg13_hv_nmos w=4u l=0.45u ng=4
.ends kc_hv_nmos_pair_abba
