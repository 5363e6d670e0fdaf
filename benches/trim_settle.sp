trim settling from the previous access rails

* ---------------------------------------------------------------------------
* trim_settle.sp      trim error at release against a long trim
* ---------------------------------------------------------------------------

.include benches/phases.inc
.include cells/sense_core.sp
.options method=gear reltol=1e-4

.param edge    = 100p
.param eq_edge = 150p
.param t_long  = 20n
.param step_v  = 0.2

* ---------------------------------------------------------------------------
* supplies and controls
* ---------------------------------------------------------------------------
* The access starts as the previous one ends: the latch still enabled, the
* bitlines split and the pair inputs at opposite rails. The reference trims
* t_long longer than the real sequence. EQ takes the 0.15 ns edge of its
* kit-cell driver.
vdd      vdd       0  {vdd}
vblp     vblp_s    0  {vdd/2}
rblp     vblp_s    vblp  100

veq      eq_s      0  pwl(0 0 {eq_edge} {vdd} {t_eq_fall} {vdd} {t_eq_fall+eq_edge} 0)
veqb     eq_b_s    0  pwl(0 {vdd} {eq_edge} 0 {t_eq_fall} 0 {t_eq_fall+eq_edge} {vdd})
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
* one, zero: real sequence after a read of 1 and of 0; write: each input a
* rail away from its bitline, which a write no longer leaves since it trims
* at its end, kept as the hardest entry; long: reference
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
xcbl_write   bl_write   0  cap_cmim  w=13.2u  l=13.2u
xcblb_write  blb_write  0  cap_cmim  w=13.2u  l=13.2u
xcinj_write  step       bl_write  cap_cmim  w=4.83u  l=4.83u
xcinjb_write 0          blb_write cap_cmim  w=4.83u  l=4.83u
xwrite bl_write blb_write eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd 0  sense_core

xlong  bl_long blb_long eq eq_b vblp ref ref_b sense sense_b set lat_en lat_en_b vdd 0  sense_core

.ic v(bl_one)={vdd} v(blb_one)=0 v(xone.xsa_xt)={vdd} v(xone.xsa_yt)=0 v(xone.xsa_xc)=0 v(xone.xsa_yc)={vdd}
.ic v(bl_zero)=0 v(blb_zero)={vdd} v(xzero.xsa_xt)=0 v(xzero.xsa_yt)={vdd} v(xzero.xsa_xc)={vdd} v(xzero.xsa_yc)=0
.ic v(bl_write)=0 v(blb_write)={vdd} v(xwrite.xsa_xt)={vdd} v(xwrite.xsa_yt)=0 v(xwrite.xsa_xc)=0 v(xwrite.xsa_yc)={vdd}
.ic v(bl_long)={vdd} v(blb_long)=0 v(xlong.xsa_xt)={vdd} v(xlong.xsa_yt)=0 v(xlong.xsa_xc)=0 v(xlong.xsa_yc)={vdd}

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
save v(xone.xsa_xt) v(xone.xsa_xc) v(xzero.xsa_xt) v(xzero.xsa_xc) v(xlong.xsa_xt) v(xlong.xsa_xc)
+ v(xwrite.xsa_xt) v(xwrite.xsa_xc)
tran 5p $&t_stop
linearize
let released = floor(t_release/5p + 0.5)
let settled  = floor(t_settled/5p + 0.5)
let trip_t = v(xlong.xsa_xt)[$&settled]
let trip_c = v(xlong.xsa_xc)[$&settled]
let one_t  = abs(v(xone.xsa_xt)[$&released] - trip_t)
let zero_t = abs(v(xzero.xsa_xt)[$&released] - trip_t)
let one_c  = abs(v(xone.xsa_xc)[$&released] - trip_c)
let zero_c = abs(v(xzero.xsa_xc)[$&released] - trip_c)
let write_t = abs(v(xwrite.xsa_xt)[$&released] - trip_t)
let write_c = abs(v(xwrite.xsa_xc)[$&released] - trip_c)
compose errors_t values one_t zero_t write_t
compose errors_c values one_c zero_c write_c
let error_t = 1000*vecmax(errors_t)
let error_c = 1000*vecmax(errors_c)
echo "settle_error_mv = $&error_t"
echo "settle_error_mv = $&error_c"
let start_t = v(xone.xsa_xt)[0]
let start_c = v(xone.xsa_xc)[0]
echo "start after a 1: $&start_t $&start_c V"
echo "after a 1: $&one_t $&one_c V, after a 0: $&zero_t $&zero_c V, after a write: $&write_t $&write_c V, trip points $&trip_t $&trip_c V"
.endc
.end
