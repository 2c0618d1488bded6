* ============================================================================
* kc_npn_array_single.spice  Three matched npn13G2 with separate emitters
* ============================================================================
* The dummy at each row end has collector, base and emitter on VSS, so LVS
* drops it.

.subckt kc_npn_array_single C B EA EB EC VSS
XQA C B EA VSS npn13G2 Nx=1
XQB C B EB VSS npn13G2 Nx=1
XQC C B EC VSS npn13G2 Nx=1
.ends kc_npn_array_single
