* kc_comparator train of sixteen pulses at Y
* ============================================================================
* train.sp  Sixteen 5.8 uA pulses on the 3 uA threshold every period
* ============================================================================
* The pulses stand for the 8 uA pulses of the train8 rows as they reach Y
* through the mirror pole (architecture, section 2.5). A pulse is counted
* when OUT rises above 0.8 VDD12 within 2 ns of its peak after it has fallen
* below 0.2 VDD12 since the pulse before (second review, case 3).

.param iref=1.7u cy=20f ithr=3u peak=5.8u fwhm=300p period=2n
.param sigma={fwhm/2.3548} t1=5n
.csparam t1={t1}
.csparam period={period}

Vdd   vdd  0 {vdd}
Vf    vddf 0 {vdd}
Iref  iref 0 {iref}
Xdut  y iref out vddf vdd 0 kc_comparator
Cy    y    0 {cy}
Cl    out  0 20f

* Pulse train
* Each brace holds a single name, as in recovery.sp.
.func bump(t0) {exp(-0.5*((time - t0)/sigma)^2)}
Bin   0 y I = -{ithr}
+ + {peak}*(bump({t1})               + bump({t1} + 1*{period})  + bump({t1} + 2*{period})  + bump({t1} + 3*{period}))
+ + {peak}*(bump({t1} + 4*{period})  + bump({t1} + 5*{period})  + bump({t1} + 6*{period})  + bump({t1} + 7*{period}))
+ + {peak}*(bump({t1} + 8*{period})  + bump({t1} + 9*{period})  + bump({t1} + 10*{period}) + bump({t1} + 11*{period}))
+ + {peak}*(bump({t1} + 12*{period}) + bump({t1} + 13*{period}) + bump({t1} + 14*{period}) + bump({t1} + 15*{period}))

.control
tran 5p 40n 0 5p
let high    = 0.8*v(vdd)[0]
let low     = 0.2*v(vdd)[0]
let counted = 0
let last    = 0
let pulse   = 0

* Count each pulse
* The rise is preset to -1 before each search, as in recovery.sp.
while pulse lt 16
  let peak_at   = t1 + pulse*period
  let low_from  = peak_at - period + 0.3n
  let low_to    = peak_at - 0.3n
  let rise_from = peak_at - 0.3n
  let rise_to   = peak_at + 2n
  let rise      = -1
  meas tran rise   when v(out)=$&high rise=1 from=$&rise_from to=$&rise_to
  meas tran bottom min v(out) from=$&low_from to=$&low_to
  let counted = counted + (rise gt last)*(bottom lt low)
  if rise gt 0
    let last = rise
  end
  let pulse = pulse + 1
end

let missed = 16 - counted
print missed
.endc
.end
