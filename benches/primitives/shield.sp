* Capacitance of the shielded routes to their shields
* ============================================================================
* shield.sp  Route capacitance at 100 MHz less that of its load diode
* ============================================================================
* Each route ends on a 0.78 um dantenna. A bare diode of the same size is
* driven beside it, and its current is taken from the route's, so that the
* figure is the capacitance of the route alone. The diodes are reverse
* biased at 0.6 V.

Vs1   s1 0 dc 0.6 ac 1
Xs1   s1 0 kc_shield_m3
Vs2   s2 0 dc 0.6 ac 1
Xs2   s2 0 kc_shield_m2_wide
Vd    d 0 dc 0.6 ac 1
Xd    0 d dantenna w=0.78u l=0.78u

.control
ac lin 1 100meg 100meg
let w = 2 * pi * 100e6
let load = -imag(i(vd)) / w
let m3_route_ff = real((-imag(i(vs1)) / w - load) * 1e15)
let m2_route_ff = real((-imag(i(vs2)) / w - load) * 1e15)
let m3_af_per_um = m3_route_ff * 1000 / 20
let m2_af_per_um = m2_route_ff * 1000 / 40
print m3_route_ff m2_route_ff
print m3_af_per_um m2_af_per_um
.endc
.end
