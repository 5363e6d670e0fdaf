trim settling from the previous access rails

* ---------------------------------------------------------------------------
* trim_settle.sp      trim error at release against a long trim
* ---------------------------------------------------------------------------

.include benches/phases.inc
.include cells/sense_core.sp
.options method=gear reltol=1e-4

.param edge    = 100p
.param t_long  = 20n
.param step_v  = 0.2

* ---------------------------------------------------------------------------
* supplies and controls
* ---------------------------------------------------------------------------
* The access starts as the previous one ends: the latch still enabled, the
* bitlines split and the pair inputs at opposite rails. The reference trims
* t_long longer than the real sequence.
vdd      vdd       0  {vdd}
vblp     vblp_s    0  {vdd/2}
rblp     vblp_s    vblp  100

veq      eq_s      0  pwl(0 0 {edge} {vdd} {t_eq_fall} {vdd} {t_eq_fall+edge} 0)
veqb     eq_b_s    0  pwl(0 {vdd} {edge} 0 {t_eq_fall} 0 {t_eq_fall+edge} {vdd})
vtrim    trim_s    0  pwl(0 0 {edge} {vdd} {t_trim_fall} {vdd} {t_trim_fall+edge} 0)
vtrimb   trim_b_s  0  pwl(0 {vdd} {edge} 0 {t_trim_fall} 0 {t_trim_fall+edge} {vdd})
vref     ref_s     0  pwl(0 0 {edge} {vdd} {t_trim_fall+t_long} {vdd} {t_trim_fall+t_long+edge} 0)
vrefb    ref_b_s   0  pwl(0 {vdd} {edge} 0 {t_trim_fall+t_long} 0 {t_trim_fall+t_long+edge} {vdd})
vlat     lat_s     0  pwl(0 {vdd} {edge} 0)
vlatb    lat_b_s   0  pwl(0 0 {edge} {vdd})
vsense   sense_s   0  0
vsenseb  sense_b_s 0  {vdd}
vset     set_s     0  0

req      eq_s      eq        200
reqb     eq_b_s    eq_b      200
rtrim    trim_s    trim      200
rtrimb   trim_b_s  trim_b    200
rref     ref_s     ref       200
rrefb    ref_b_s   ref_b     200
rlat     lat_s     lat_en    200
rlatb    lat_b_s   lat_en_b  200
rsense   sense_s   sense     200
rsenseb  sense_b_s sense_b   200
rset     set_s     set       200

* bitline step at EQ fall
vstep    step_s    0  pwl(0 0 {t_eq_fall} 0 {t_eq_fall+edge} {step_v})
rstep    step_s    step  1k

* ---------------------------------------------------------------------------
* three cores with lumped bitlines
* ---------------------------------------------------------------------------
* one, zero: real sequence after a read of 1 and of 0; long: reference
xcbl_one    bl_one    0  cap_cmim  w=13.2u  l=13.2u
xcblb_one   blb_one   0  cap_cmim  w=13.2u  l=13.2u
xcinj_one   step      bl_one   cap_cmim  w=4.83u  l=4.83u
xcinjb_one  0         blb_one  cap_cmim  w=4.83u  l=4.83u
xone   bl_one  blb_one  eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd 0  sense_core

xcbl_zero   bl_zero   0  cap_cmim  w=13.2u  l=13.2u
xcblb_zero  blb_zero  0  cap_cmim  w=13.2u  l=13.2u
xcinj_zero  step      bl_zero  cap_cmim  w=4.83u  l=4.83u
xcinjb_zero 0         blb_zero cap_cmim  w=4.83u  l=4.83u
xzero  bl_zero blb_zero eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd 0  sense_core

xcbl_long   bl_long   0  cap_cmim  w=13.2u  l=13.2u
xcblb_long  blb_long  0  cap_cmim  w=13.2u  l=13.2u
xcinj_long  step      bl_long  cap_cmim  w=4.83u  l=4.83u
xcinjb_long 0         blb_long cap_cmim  w=4.83u  l=4.83u
xlong  bl_long blb_long eq eq_b vblp ref ref_b sense sense_b set lat_en lat_en_b vdd 0  sense_core

.ic v(bl_one)={vdd} v(blb_one)=0 v(xone.xsa.xt)={vdd} v(xone.xsa.yt)=0 v(xone.xsa.xc)=0 v(xone.xsa.yc)={vdd}
.ic v(bl_zero)=0 v(blb_zero)={vdd} v(xzero.xsa.xt)=0 v(xzero.xsa.yt)={vdd} v(xzero.xsa.xc)={vdd} v(xzero.xsa.yc)=0
.ic v(bl_long)={vdd} v(blb_long)=0 v(xlong.xsa.xt)={vdd} v(xlong.xsa.yt)=0 v(xlong.xsa.xc)=0 v(xlong.xsa.yc)={vdd}

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
* Values are read from a linearized copy at fixed indices, not with meas,
* whose own printed lines would read as figures.
.csparam t_release = {t_trim_fall - 20p}
.csparam t_settled = {t_trim_fall + t_long - 20p}
.csparam t_stop    = {t_trim_fall + t_long + 0.5n}

.control
set num_threads=1
save v(xone.xsa.xt) v(xone.xsa.xc) v(xzero.xsa.xt) v(xzero.xsa.xc) v(xlong.xsa.xt) v(xlong.xsa.xc)
tran 5p $&t_stop
linearize
let released = floor(t_release/5p + 0.5)
let settled  = floor(t_settled/5p + 0.5)
let trip_t = v(xlong.xsa.xt)[$&settled]
let trip_c = v(xlong.xsa.xc)[$&settled]
let one_t  = abs(v(xone.xsa.xt)[$&released] - trip_t)
let zero_t = abs(v(xzero.xsa.xt)[$&released] - trip_t)
let one_c  = abs(v(xone.xsa.xc)[$&released] - trip_c)
let zero_c = abs(v(xzero.xsa.xc)[$&released] - trip_c)
let error_t = 1000*((one_t gt zero_t)*one_t + (one_t le zero_t)*zero_t)
let error_c = 1000*((one_c gt zero_c)*one_c + (one_c le zero_c)*zero_c)
echo "settle_error_mv = $&error_t"
echo "settle_error_mv = $&error_c"
let start_t = v(xone.xsa.xt)[0]
let start_c = v(xone.xsa.xc)[0]
echo "start after a 1: $&start_t $&start_c V"
echo "after a 1: $&one_t $&one_c V, after a 0: $&zero_t $&zero_c V, trip points $&trip_t $&trip_c V"
.endc
.end
