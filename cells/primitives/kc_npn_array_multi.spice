* ============================================================================
* kc_npn_array_multi.spice  npn13G2 pair of four emitters to one
* ============================================================================
* The dummy at each row end has collector, base and emitter on VSS, so LVS
* drops it.

.subckt kc_npn_array_multi CA CB B EA EB VSS
XQA CA B EA VSS npn13G2 Nx=4
XQB CB B EB VSS npn13G2 Nx=1
.ends kc_npn_array_multi
