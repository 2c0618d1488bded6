* On-current of the devices in the ring test cells against bare devices
* ============================================================================
* ring.sp  Drain current in each ring cell over a bare kit device
* ============================================================================
* The device in each ring is driven with its gate and drain at the supply.
* A bare kit device of the same size beside it is driven alike, and the
* ratio of the two currents shows what the ring and its wiring change.

Vdd12 vdd12 0 {vdd}

* NMOS in a ptap ring
Vn    dn 0 {vdd}
Xn    dn vdd12 0 0 kc_ptap_ring
Vnr   dnr 0 {vdd}
Xnr   dnr vdd12 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

* PMOS in an ntap ring
Vp    dp 0 0
Xp    dp 0 vdd12 vdd12 kc_ntap_ring
Vpr   dpr 0 0
Xpr   dpr 0 vdd12 vdd12 sg13_lv_pmos w=1u l=0.5u ng=1

.control
op
let ptap_id_ua = -i(vn) * 1e6
let ntap_id_ua = i(vp) * 1e6
let ptap_ratio = i(vn) / i(vnr)
let ntap_ratio = i(vp) / i(vpr)
print ptap_id_ua ntap_id_ua
print ptap_ratio ntap_ratio
.endc
.end
