* ============================================================================
* kc_channel.spice  Photon-counting channel: bias, buffer and comparator
* ============================================================================
* The channel's threshold pin ITH is the buffer's node X, where the
* threshold current is summed. The comparator's follower drain VDDF is
* tied to VDD12.

.subckt kc_channel IN ITH IBIAS OUT VDD25 VDD12 VSS
XB     IBIAS VB2 VB3 VBC VGN VBP IREF VDD25 VDD12 VSS kc_bias
XR     IN ITH Y VB2 VB3 VBC VGN VBP VDD25 VDD12 VSS kc_rgc
XC     Y IREF OUT VDD12 VDD12 VSS                   kc_comparator
.ends kc_channel
