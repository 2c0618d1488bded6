* kc_comparator single 300 ps pulse 2.8 uA above the trip
* ============================================================================
* pulse.sp  Delay and charge of one detector pulse at Y
* ============================================================================
* An 8 uA pulse at the pad reaches Y through the mirror pole at about 5.8 uA
* peak (architecture, section 2.5). With a 3 uA threshold it peaks 2.8 uA
* above the trip. The delay runs from the input crossing the trip to OUT
* crossing VDD12/2, and the charge is the part of the pulse above the trip.

.param iref=1.7u cy=20f ithr=3u peak=5.8u fwhm=300p tpeak=10n
.param sigma={fwhm/2.3548}
.param tcross={tpeak - sigma*sqrt(2*ln(peak/ithr))}
.csparam tcross={tcross}

Vdd   vdd  0 {vdd}
Vf    vddf 0 {vdd}
Iref  iref 0 {iref}
Xdut  y iref out vddf vdd 0 kc_comparator
Cy    y    0 {cy}
Cl    out  0 20f

* Input current less the threshold, in volts for amperes
Bnet  net  0 V = -{ithr} + {peak}*exp(-0.5*((time - {tpeak})/{sigma})^2)
Bin   0    y I = v(net)
Bq    q    0 V = max(v(net), 0)

.control
* The pulse gives the simulator no breakpoints, so the step is held to 2 ps.
tran 2p 16n 0 2p
let half = v(vdd)[0]/2
let high = 0.8*v(vdd)[0]
let low  = 0.2*v(vdd)[0]

* Edge and levels
* The rise is preset to the end of the run, so that a pulse that is not
* detected reads as a delay beyond the window instead of voiding the run.
let out_rise = 16n
meas tran out_rise when v(out)=$&half rise=1 from=8n
meas tran out_high max v(out) from=9n to=12n
meas tran out_low  min v(out) from=13n to=16n
meas tran charge   integ v(q) from=8n to=12n

* Figures
let pulse_delay_ns = (out_rise - tcross)*1e9
let detected       = (out_high gt high)*(out_low lt low)
let charge_fc      = charge*1e15
print pulse_delay_ns
print detected
print charge_fc
.endc
.end
