* kc_comparator recovery after 100 uA pulses
* ============================================================================
* recovery.sp  Alternating large and small pulses at Y
* ============================================================================
* A 100 uA pulse at the pad reaches Y at about 72.5 uA and a 10 uA pulse at
* about 7.25 uA, scaled as the 8 uA pulse is (architecture, section 2.5).
* Eight pulses of 300 ps FWHM alternate large and small every period, with a
* 3.5 uA threshold. A pulse is counted when OUT rises above 0.8 VDD12 within
* 2 ns of its peak after it has fallen below 0.2 VDD12 since the pulse before
* (second review, case 3).

.param iref=1.7u cy=20f ithr=3.5u big=72.5u small=7.25u fwhm=300p period=2n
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
* Each brace holds a single name. A sum in braces such as {t1 + period} is
* pasted into a B-source expression without parentheses, so that
* time - {t1 + period} would place the pulse at t1 - period.
.func bump(t0) {exp(-0.5*((time - t0)/sigma)^2)}
Bin   0 y I = -{ithr}
+ + {big}  *(bump({t1})            + bump({t1} + 2*{period}) + bump({t1} + 4*{period}) + bump({t1} + 6*{period}))
+ + {small}*(bump({t1} + {period}) + bump({t1} + 3*{period}) + bump({t1} + 5*{period}) + bump({t1} + 7*{period}))

.control
* The pulses give the simulator no breakpoints, so the step is held to 5 ps.
tran 5p 24n 0 5p
let high    = 0.8*v(vdd)[0]
let low     = 0.2*v(vdd)[0]
let counted = 0
let last    = 0
let pulse   = 0

* Count each pulse
* The rise is preset to -1 before each search, so that a pulse that OUT
* does not follow counts as missed instead of voiding the run. The search
* windows of two pulses overlap by 0.3 ns, and a rise is counted only if it
* comes after the last counted rise, so that one edge never counts twice.
while pulse lt 8
  let peak      = t1 + pulse*period
  let low_from  = peak - 1.5n
  let low_to    = peak - 0.3n
  let rise_from = peak - 0.3n
  let rise_to   = peak + 2n
  let rise      = -1
  meas tran rise   when v(out)=$&high rise=1 from=$&rise_from to=$&rise_to
  meas tran bottom min v(out) from=$&low_from to=$&low_to
  let counted = counted + (rise gt last)*(bottom lt low)
  if rise gt 0
    let last = rise
  end
  let pulse = pulse + 1
end

let missed = 8 - counted
print missed
.endc
.end
