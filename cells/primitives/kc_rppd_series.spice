* ============================================================================
* kc_rppd_series.spice  Three rppd segments in series
* ============================================================================

.subckt kc_rppd_series A B VSS
XR1 A  N1 VSS rppd w=0.5u l=2u
XR2 N1 N2 VSS rppd w=0.5u l=2u
XR3 N2 B  VSS rppd w=0.5u l=2u
.ends kc_rppd_series
