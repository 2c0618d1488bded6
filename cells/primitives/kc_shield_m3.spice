* ============================================================================
* kc_shield_m3.spice  Shielded route ending on an antenna diode
* ============================================================================

.subckt kc_shield_m3 SIG VSS
XD1 VSS SIG dantenna w=0.78u l=0.78u
.ends kc_shield_m3
