* ============================================================================
* kc_ptap_ring.spice  ptap substrate ring around one lv NMOS
* ============================================================================
* The ring is the substrate tie, so it carries the body net VSS.

.subckt kc_ptap_ring D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends kc_ptap_ring
