* kc_rgc current into Y at zero photocurrent
* ============================================================================
* offset.sp  Buffer's output current at Y with the threshold at X
* ============================================================================
* With no photocurrent and the threshold current ithr into X, the buffer
* draws ithr out of Y. iy_error_ua is the difference, the buffer's share of
* the channel's offset, positive where Y receives more than it should.

.param ithr=3u ibias=20u yv=0.55

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Ith   0 x     dc {ithr}
Vref  iref 0 0.65
Vy    y 0 dc {yv}
Iin   0 in dc 0
Xb    ibias vb2 vb3 vbc vgn vbp iref vdd25 vdd12 0 kc_bias
Xdut  in x y vb2 vb3 vbc vgn vbp vdd25 vdd12 0 kc_rgc
.csparam ithr_a={ithr}

.control
op
let iy_error_ua = (i(vy) + ithr_a)*1e6
print iy_error_ua
.endc
.end
