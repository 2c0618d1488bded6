* ============================================================================
* kc_rhigh_loads.spice  Pair of rhigh loads from one supply
* ============================================================================

.subckt kc_rhigh_loads VDD OUTA OUTB VSS
XRA VDD OUTA VSS rhigh w=0.5u l=9.5u
XRB VDD OUTB VSS rhigh w=0.5u l=9.5u
.ends kc_rhigh_loads
