trim loop gain of each sense inverter by double injection

* ---------------------------------------------------------------------------
* trim_loop.sp      trim loop phase margin, both inverters
* ---------------------------------------------------------------------------
* Each trim loop is broken between the far end of its feedback switch (fb)
* and the inverter input, with a series voltage probe and a shunt current
* probe (Tian's method), so the loading of both sides is kept.

.include cells/offset_trim_sa.sp
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* supplies and trim-phase controls
* ---------------------------------------------------------------------------
vdd      vdd        0  {vdd}
vblp     vblp_s     0  {vdd/2}
vtrim    trim_s     0  {vdd}
vtrimb   trim_b_s   0  0
vsense   sense_s    0  0
vsenseb  sense_b_s  0  {vdd}
vset     set_s      0  0
rtrim    trim_s     trim     200
rtrimb   trim_b_s   trim_b   200
rsense   sense_s    sense    200
rsenseb  sense_b_s  sense_b  200
rset     set_s      set      200

* ---------------------------------------------------------------------------
* true inverter under test
* ---------------------------------------------------------------------------
* Bitlines float after EQ falls, so each is a 310 fF capacitor with a DC bias
* resistor only. That is the lightest input node and the worst phase margin.
xcbl_t    bl_t    0  cap_cmim  w=14.4u  l=14.4u
xcblb_t   blb_t   0  cap_cmim  w=14.4u  l=14.4u
rbias_t   bl_t    vblp_s  1g
rbiasb_t  blb_t   vblp_s  1g

xtrue_t  bl_t   xt_t  fb_t  yt_t  xc_t  trim trim_b sense sense_b foot_t vdd 0  sense_half
xcomp_t  blb_t  xc_t  xc_t  yc_t  xt_t  trim trim_b sense sense_b foot_t vdd 0  sense_half
xfoot_t  foot_t set 0 0  sg13_lv_nmos  w=2.0u  l=0.13u

vprobe_t  fb_t  xt_t  dc 0 ac 0
iprobe_t  0     fb_t  dc 0 ac 0

* ---------------------------------------------------------------------------
* complement inverter under test
* ---------------------------------------------------------------------------
xcbl_c    bl_c    0  cap_cmim  w=14.4u  l=14.4u
xcblb_c   blb_c   0  cap_cmim  w=14.4u  l=14.4u
rbias_c   bl_c    vblp_s  1g
rbiasb_c  blb_c   vblp_s  1g

xtrue_c  bl_c   xt_c  xt_c  yt_c  xc_c  trim trim_b sense sense_b foot_c vdd 0  sense_half
xcomp_c  blb_c  xc_c  fb_c  yc_c  xt_c  trim trim_b sense sense_b foot_c vdd 0  sense_half
xfoot_c  foot_c set 0 0  sg13_lv_nmos  w=2.0u  l=0.13u

vprobe_c  fb_c  xc_c  dc 0 ac 0
iprobe_c  0     fb_c  dc 0 ac 0

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(xt_t) v(fb_t) v(xc_c) v(fb_c) i(vprobe_t) i(vprobe_c)

* voltage injection
alter vprobe_t acmag = 1
alter vprobe_c acmag = 1
ac dec 40 1k 100g
let tv_t = -v(fb_t)/v(xt_t)
let tv_c = -v(fb_c)/v(xc_c)

* current injection
alter vprobe_t acmag = 0
alter vprobe_c acmag = 0
alter iprobe_t acmag = 1
alter iprobe_c acmag = 1
ac dec 40 1k 100g
let ti_t = (1 - i(vprobe_t))/i(vprobe_t)
let ti_c = (1 - i(vprobe_c))/i(vprobe_c)

* loop gain and margin
* The crossing is interpolated on log magnitude without meas, whose own
* printed lines would read as figures.
foreach side t c
  let loop = (ac1.tv_$side*ti_$side - 1)/(ac1.tv_$side + ti_$side + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let above = mean(loop_db gt 0)*length(loop_db)
  let upper = above - 1
  let fraction = loop_db[$&upper]/(loop_db[$&upper] - loop_db[$&above])
  let margin = 180 + loop_phase[$&upper] + fraction*(loop_phase[$&above] - loop_phase[$&upper])
  let dc_gain = mag(loop[0])
  echo "phase_margin_deg = $&margin"
  echo "trim loop $side: dc gain $&dc_gain, $&above points above unity"
end
.endc
.end
