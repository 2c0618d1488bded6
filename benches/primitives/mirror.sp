* Ratio error of the mirror test cells
* ============================================================================
* mirror.sp  Output current of each mirror against its ratio
* ============================================================================
* Each output is held at its input's voltage by a follower, so the error is
* that of the layout and the devices, not of a drain voltage difference.

.param iin=10u

Vdd12 vdd12 0 {vdd}
Vdd25 vdd25 0 {vdd25}

* lv NMOS 1 to 4
Iq1   vdd12 in1 dc {iin}
Xq1   in1 out1 0 kc_nmos_mirror_1to4
Eq1   hold1 0 in1 0 1
Vq1   hold1 out1 0

* lv NMOS ABBA 1 to 1
Iq2   vdd12 in2 dc {iin}
Xq2   in2 out2 0 kc_nmos_mirror_abba
Eq2   hold2 0 in2 0 1
Vq2   hold2 out2 0

* hv PMOS 2 to 3
Iq3   in3 0 dc {iin}
Xq3   in3 out3 vdd25 kc_hv_pmos_mirror_2to3
Eq3   hold3 0 in3 0 1
Vq3   out3 hold3 0

.control
op
let error_1to4_pct = (i(vq1) / (4 * 10e-6) - 1) * 100
let error_abba_pct = (i(vq2) / 10e-6 - 1) * 100
let error_2to3_pct = (i(vq3) / (1.5 * 10e-6) - 1) * 100
print error_1to4_pct
print error_abba_pct
print error_2to3_pct
.endc
.end
