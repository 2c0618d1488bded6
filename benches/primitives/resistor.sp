* Resistance of the resistor test cells against their nominal values
* ============================================================================
* resistor.sp  Resistance from A to B of each resistor string
* ============================================================================
* A 10 uA current is forced from A to B with B grounded. The nominal value
* of a segment is the kit's sheet resistance times its squares plus an end
* resistance at each head, from the kit's technology values: rppd 260 ohm
* per square and 35 ohm um per end, rhigh 1360 ohm per square and 80 ohm um
* per end.

.param itest=10u

Ir1   0 a1 dc {itest}
Xr1   a1 0 0 kc_rppd_series
Ir2   0 a2 dc {itest}
Xr2   a2 0 0 kc_rppd_parallel
Ir3   0 a3 dc {itest}
Xr3   a3 0 0 kc_rhigh_series
Ir4   0 a4 dc {itest}
Ir5   0 a5 dc {itest}
Xr4   0 a4 a5 0 kc_rhigh_loads

.control
op
let rppd_series_ohm   = v(a1) / 10e-6
let rppd_parallel_ohm = v(a2) / 10e-6
let rhigh_series_ohm  = v(a3) / 10e-6
let rppd_series_ratio   = rppd_series_ohm / (3 * (260 * 2 / 0.5 + 2 * 35 / 0.5))
let rppd_parallel_ratio = rppd_parallel_ohm / ((260 * 6 / 1 + 2 * 35 / 1) / 2)
let rhigh_series_ratio  = rhigh_series_ohm / (3 * (1360 * 4 / 1 + 2 * 80 / 1))
let rhigh_load_a_ohm   = v(a4) / 10e-6
let rhigh_load_b_ohm   = v(a5) / 10e-6
let rhigh_loads_match_pct = (rhigh_load_a_ohm / rhigh_load_b_ohm - 1) * 100
print rppd_series_ohm rppd_parallel_ohm rhigh_series_ohm rhigh_load_a_ohm rhigh_load_b_ohm
print rhigh_loads_match_pct
print rppd_series_ratio rppd_parallel_ratio rhigh_series_ratio
.endc
.end
