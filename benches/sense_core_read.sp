sense core reads of a +15 mV and a -15 mV bitline step

* ---------------------------------------------------------------------------
* sense_core_read.sp      two reads on the sense core, lumped bitlines
* ---------------------------------------------------------------------------

.include benches/phases.inc

.param edge    = 50p
.param v_inj   = 0.165
.param t_probe = {t_lat_en_fall - 0.5n}

* ---------------------------------------------------------------------------
* supplies and controls
* ---------------------------------------------------------------------------
* Two accesses of the phase table. Each control line and its complement come
* from their own source through 200 Ohm.
vdd      vdd        0  {vdd}
vblp     vblp_s     0  {vdd/2}
rblp     vblp_s     vblp  100

veq      eq_s       0  pwl(0 {vdd} {t_eq_fall} {vdd} {t_eq_fall+edge} 0
+                           {t_access} 0 {t_access+edge} {vdd}
+                           {t_access+t_eq_fall} {vdd} {t_access+t_eq_fall+edge} 0)
veqb     eq_b_s     0  pwl(0 0 {t_eq_fall} 0 {t_eq_fall+edge} {vdd}
+                           {t_access} {vdd} {t_access+edge} 0
+                           {t_access+t_eq_fall} 0 {t_access+t_eq_fall+edge} {vdd})
vtrim    trim_s     0  pwl(0 {vdd} {t_trim_fall} {vdd} {t_trim_fall+edge} 0
+                           {t_access} 0 {t_access+edge} {vdd}
+                           {t_access+t_trim_fall} {vdd} {t_access+t_trim_fall+edge} 0)
vtrimb   trim_b_s   0  pwl(0 0 {t_trim_fall} 0 {t_trim_fall+edge} {vdd}
+                           {t_access} {vdd} {t_access+edge} 0
+                           {t_access+t_trim_fall} 0 {t_access+t_trim_fall+edge} {vdd})
vsense   sense_s    0  pwl(0 0 {t_sense_rise} 0 {t_sense_rise+edge} {vdd}
+                           {t_sense_fall} {vdd} {t_sense_fall+edge} 0
+                           {t_access+t_sense_rise} 0 {t_access+t_sense_rise+edge} {vdd}
+                           {t_access+t_sense_fall} {vdd} {t_access+t_sense_fall+edge} 0)
vsenseb  sense_b_s  0  pwl(0 {vdd} {t_sense_rise} {vdd} {t_sense_rise+edge} 0
+                           {t_sense_fall} 0 {t_sense_fall+edge} {vdd}
+                           {t_access+t_sense_rise} {vdd} {t_access+t_sense_rise+edge} 0
+                           {t_access+t_sense_fall} 0 {t_access+t_sense_fall+edge} {vdd})
vset     set_s      0  pwl(0 0 {t_set_rise} 0 {t_set_rise+edge} {vdd}
+                           {t_set_fall} {vdd} {t_set_fall+edge} 0
+                           {t_access+t_set_rise} 0 {t_access+t_set_rise+edge} {vdd}
+                           {t_access+t_set_fall} {vdd} {t_access+t_set_fall+edge} 0)
vlat     lat_s      0  pwl(0 0 {t_lat_en_rise} 0 {t_lat_en_rise+edge} {vdd}
+                           {t_lat_en_fall} {vdd} {t_lat_en_fall+edge} 0
+                           {t_access+t_lat_en_rise} 0 {t_access+t_lat_en_rise+edge} {vdd}
+                           {t_access+t_lat_en_fall} {vdd} {t_access+t_lat_en_fall+edge} 0)
vlatb    lat_b_s    0  pwl(0 {vdd} {t_lat_en_rise} {vdd} {t_lat_en_rise+edge} 0
+                           {t_lat_en_fall} 0 {t_lat_en_fall+edge} {vdd}
+                           {t_access+t_lat_en_rise} {vdd} {t_access+t_lat_en_rise+edge} 0
+                           {t_access+t_lat_en_fall} 0 {t_access+t_lat_en_fall+edge} {vdd})

req      eq_s       eq        200
reqb     eq_b_s     eq_b      200
rtrim    trim_s     trim      200
rtrimb   trim_b_s   trim_b    200
rsense   sense_s    sense     200
rsenseb  sense_b_s  sense_b   200
rset     set_s      set       200
rlat     lat_s      lat_en    200
rlatb    lat_b_s    lat_en_b  200

* ---------------------------------------------------------------------------
* lumped bitlines and the step
* ---------------------------------------------------------------------------
* About 270 fF of wire and drains a side, plus the injection capacitor. The
* step comes at the wordline tick, +15 mV on BL in the first access and
* -15 mV in the second; v_inj sets it through the capacitive divider. The
* source returns to 0 while the latch holds the bitlines.
xcbl     bl         0     cap_cmim  w=13.2u  l=13.2u
xcblb    blb        0     cap_cmim  w=13.2u  l=13.2u

vinj     inj_s      0  pwl(0 0 {t_wl_rise} 0 {t_wl_rise+edge} {v_inj}
+                           {t_lat_en_fall-2n} {v_inj} {t_lat_en_fall-2n+edge} 0
+                           {t_access+t_wl_rise} 0 {t_access+t_wl_rise+edge} {-v_inj})
rinj     inj_s      inj   1k
xcinj    inj        bl    cap_cmim  w=4.83u  l=4.83u
vinjb    injb_s     0  0
rinjb    injb_s     injb  1k
xcinjb   injb       blb   cap_cmim  w=4.83u  l=4.83u

xcore    bl blb eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd 0  sense_core

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.csparam t_before = {t_wl_rise - 0.05n}
.csparam t_after  = {t_sense_rise - 0.05n}
.csparam t_end    = {t_probe}
.csparam t_next   = {t_access}
.csparam t_stop   = {2*t_access}

.control
set num_threads=1
save v(bl) v(blb)
tran 10p $&t_stop
let split = v(bl) - v(blb)

let t_before_2 = t_before + t_next
let t_after_2  = t_after + t_next
let t_end_2    = t_end + t_next
meas tran split_before_1 find split at=$&t_before
meas tran split_after_1  find split at=$&t_after
meas tran split_end_1    find split at=$&t_end
meas tran split_before_2 find split at=$&t_before_2
meas tran split_after_2  find split at=$&t_after_2
meas tran split_end_2    find split at=$&t_end_2

let step_mv = 1000 * (split_after_1 - split_before_1)
echo "step_mv = $&step_mv"
let step_mv = 1000 * (split_after_2 - split_before_2)
echo "step_mv = $&step_mv"
let bits_correct = (split_end_1 gt 0) + (split_end_2 lt 0)
echo "bits_correct = $&bits_correct"
.endc
.end
