* kc_channel input impedance at the pad
* ============================================================================
* zin.sp  |Zin| at the pad with the 200 fF pad and ESD capacitance
* ============================================================================
* The line is removed and Cpad kept (architecture, section 4). A 1 A ac
* source at the pad makes v(pad) the impedance. The threshold current enters
* ITH and IBIAS its pin, as in the channel's idle state.

.param ithr=3u cpad=200f ibias=20u

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Ith   0 ith   dc {ithr}
Xdut  pad ith ibias out vdd25 vdd12 0 kc_channel
Cpad  pad 0 {cpad}
Cl    out 0 20f
Iin   0 pad dc 0 ac 1

.control
ac dec 40 1e6 3e9
meas ac min_ohm    min vm(pad) from=1e7 to=1e9
meas ac max_ohm    max vm(pad) from=1e7 to=1e9
meas ac min_2g_ohm min vm(pad) from=1e7 to=2e9
meas ac max_2g_ohm max vm(pad) from=1e7 to=2e9
.endc
.end
