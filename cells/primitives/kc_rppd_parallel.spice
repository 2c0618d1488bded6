* ============================================================================
* kc_rppd_parallel.spice  Two rppd segments in parallel
* ============================================================================

.subckt kc_rppd_parallel A B VSS
XR1 A B VSS rppd w=1u l=6u
XR2 A B VSS rppd w=1u l=6u
.ends kc_rppd_parallel
