* ============================================================================
* detector.sp  MCP detector model: pulse train, 50 ohm line, pad
* ============================================================================
* The detector is an ideal current source at the far end of a lossless
* 50 ohm line. It draws sixteen Gaussian pulses out of the line, and so out
* of the pad, the k-th peaking at t1 + k period, with ipeak on even and
* ipeak2 on odd pulses.
* The pad and its ESD diodes are the capacitor cpad at the chip end. The
* current source has no shunt, so the far end is open and an echo from
* the chip comes back after two line delays.

.subckt kc_detector pad ipeak=8u ipeak2=8u period=2n fwhm=300p tline=500p cpad=200f t1=5n
.param sigma={fwhm/2.3548}
.func bump(t0) {exp(-0.5*((time - t0)/sigma)^2)}

* Pulse train, even pulses then odd pulses
Bdet  far 0 I = ipeak*(bump(t1)              + bump(t1 + 2*period)  + bump(t1 + 4*period)  + bump(t1 + 6*period)
+                    + bump(t1 + 8*period)  + bump(t1 + 10*period) + bump(t1 + 12*period) + bump(t1 + 14*period))
+             + ipeak2*(bump(t1 + period)   + bump(t1 + 3*period)  + bump(t1 + 5*period)  + bump(t1 + 7*period)
+                    + bump(t1 + 9*period)  + bump(t1 + 11*period) + bump(t1 + 13*period) + bump(t1 + 15*period))

* Line and pad
Tline far 0 pad 0 Z0=50 TD={tline}
Cpad  pad 0 {cpad}
.ends kc_detector
