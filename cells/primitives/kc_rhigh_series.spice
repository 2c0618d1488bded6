* ============================================================================
* kc_rhigh_series.spice  Three rhigh segments in series
* ============================================================================

.subckt kc_rhigh_series A B VSS
XR1 A  N1 VSS rhigh w=1u l=4u
XR2 N1 N2 VSS rhigh w=1u l=4u
XR3 N2 B  VSS rhigh w=1u l=4u
.ends kc_rhigh_series
