* ---------------------------------------------------------------------------
* offset_trim_sa.sp      offset-trimming sense amplifier pair
* ---------------------------------------------------------------------------

.subckt offset_trim_sa bl blb trim trim_b sense sense_b set vdd vss

* true and complement halves
* Each half's trim switch feeds back to its own input, and its cross-couple
* switch drives the other half's input.
xtrue  bl   xt  xt  yt  xc  trim  trim_b  sense  sense_b  foot  vdd  vss  sense_half
xcomp  blb  xc  xc  yc  xt  trim  trim_b  sense  sense_b  foot  vdd  vss  sense_half

* set foot
xfoot  foot  set  vss  vss  sg13_lv_nmos  w=2.0u  l=0.13u

.ends offset_trim_sa

* ---------------------------------------------------------------------------
* One half of the pair. The trim switch ends on its own port (fb) so that the
* loop-gain testbench can break the trim loop without copying the devices.
* ---------------------------------------------------------------------------

.subckt sense_half bl in fb out far trim trim_b sense sense_b foot vdd vss

* coupling capacitor, top plate on the input
* about 34 fF, scaled with the inverter so that k stays near 0.6
xcc   in    bl       cap_cmim      w=4.75u  l=4.75u

* inverter
* Long channel for a gain near 28 at the trip point. The widths are 0.57 of
* the first cut, the smallest scale at which the error budget keeps the
* offset within 6 mV at the lowest-gain corner (ff_hot); about 9 uA of bias.
xmp   out   in       vdd   vdd  sg13_lv_pmos  w=0.8u  l=0.3u
xmn   out   in       vss   vss  sg13_lv_nmos  w=0.4u  l=0.3u

* trim switch
* Sized for settling at ss_cold, where both devices sit near threshold at
* the trip point. On the drawn core 0.8 um left the trim 7 mV short of its
* trip point. The layout splits each device into two 1.3 um fingers for its
* common-centroid row, since 1.0 um fingers of a 2.0 um switch conduct
* about a quarter less there and left the trim 2.1 mV short.
xtn   out   trim     fb    vss  sg13_lv_nmos  w=2.6u  l=0.13u
xtp   out   trim_b   fb    vdd  sg13_lv_pmos  w=2.6u  l=0.13u

* cross-couple switch
* Not scaled with the pair, because it holds each input while a write
* swings the bitlines. At 0.55 um a held input was kicked past its rail.
xsn   out   sense    far   vss  sg13_lv_nmos  w=1.0u  l=0.13u
xsp   out   sense_b  far   vdd  sg13_lv_pmos  w=1.0u  l=0.13u

* set device, gate-driven
* It puts the pair's decision on the bitlines before the untrimmed latch is
* enabled. At ss_cold the pair has barely regenerated then, and at 1.0 um the
* latch shared the decision. With the same mismatch draws at ss_cold, 2.0 um
* took the offset after trim from 10.3 to 8.9 mV over 90 samples, and its gate
* load on the output added 0.14 mV of nominal offset. 3.0 um gained 0.3 mV
* more on 30 samples for another 0.15 mV of nominal offset.
xset  bl    out      foot  vss  sg13_lv_nmos  w=2.0u  l=0.3u

.ends sense_half
