* kc_rgc capacitance at Y, DC input impedance and current bandwidth
* ============================================================================
* buffer.sp  Small-signal figures of the buffer with its bias
* ============================================================================
* Y is held at yv, the comparator's idle level, by a source that carries an
* ac voltage for the capacitance. The threshold current enters X. Three ac
* runs follow: 1 A into the pad for Zin, 1 A into the pad with Y at ac ground
* for the current gain to Y, and 1 V on Y for its capacitance.

.param ithr=3u ibias=20u yv=0.55 cpad=200f

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Ith   0 x     dc {ithr}
Vref  iref 0 0.65
Vy    y 0 dc {yv} ac 0
Iin   0 in dc 0 ac 1
Xb    ibias vb2 vb3 vbc vgn vbp iref vdd25 vdd12 0 kc_bias
Xdut  in x y vb2 vb3 vbc vgn vbp vdd25 vdd12 0 kc_rgc

.control
ac dec 20 1e6 1e10
meas ac z_dc find vm(in) at=1e6
let zin_dc_ohm = z_dc
let gain = mag(i(vy))
meas ac gain_low find gain at=1e6
let half = gain_low/sqrt(2)
meas ac f3db when gain=half fall=1
let gain_bw_ghz = f3db*1e-9
print zin_dc_ohm
print gain_bw_ghz

* Capacitance at Y from the buffer side, at 100 MHz
alter Iin ac = 0
alter Vy ac = 1
ac lin 1 1e8 1e8
let cap_y_ff = -imag(i(vy))/(2*pi*1e8)*1e15
print cap_y_ff
.endc
.end
