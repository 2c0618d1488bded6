* kc_sink output conductance at the levels of X and Y
* ============================================================================
* sink.sp  Largest output conductance of a sink over each node's range
* ============================================================================
* The sink's gate bias comes from kc_bias. D is swept over the range that Y
* takes over the corners, 0.53 to 0.59 V, and over that of X, 0.70 to
* 0.85 V, and the largest slope of the sink current in each range is its
* output conductance there.

.param ibias=20u

Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Ib    0 ibias dc {ibias}
Vref  iref 0 0.65
Vd    d 0 dc 0.55
Xb    ibias vb2 vb3 vbc vgn vbp iref vdd25 vdd12 0 kc_bias
Xdut  d vgn vbp vdd12 0 kc_sink

.control
dc Vd 0.45 0.95 5m
let id = -i(vd)
let g = abs(deriv(id))
meas dc g_y max g from=0.53 to=0.59
meas dc g_x max g from=0.70 to=0.85
meas dc i_d find id at=0.55
let y_us = g_y*1e6
let x_us = g_x*1e6
let sink_ua = i_d*1e6
print y_us
print x_us
print sink_ua
.endc
.end
