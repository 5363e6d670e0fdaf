sense time from wordline to I/O split, stored 1 and stored 0

* ---------------------------------------------------------------------------
* sense.sp      read a stored 1 and a stored 0 through the sequencer
* ---------------------------------------------------------------------------

.include benches/phases.inc

.param t_edge  = 50p
.param vth     = {0.5*vdd}
.param t_start = 11.25n
.param t_stop  = {t_start + 2*t_access + 1n}

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
.include benches/clock.inc

vrst    rst_a   0  pwl(0 0 6n 0 {6n+t_edge} {vdd})
vreq    req_a   0  pwl(0 0 {t_start-t_half} 0 {t_start-t_half+t_edge} {vdd})
vwe     we_a    0  0
vrow0   row0_a  0  pwl(0 0 {t_start+0.5*t_access} 0 {t_start+0.5*t_access+t_edge} {vdd})
vrow1   row1_a  0  0
vrow2   row2_a  0  0
vrow3   row3_a  0  0
vdin    din_s   0  0

.include benches/column_rig.inc

* row 0 holds a 1 and row 1 a 0, at the 90 % restore floor
* the transient starts from these values (uic), so the MIM's node behind its
* series resistor is set too
* x0 is the MIM of the extracted cell, whose devices signoff renumbers
.ic v(xcol.xcell0.sn)={0.9*vdd} v(xcol.xcell1.sn)={0.1*vdd}
.ic v(xcol.xcell0.x0.1)={0.9*vdd} v(xcol.xcell1.x0.1)={0.1*vdd}

.csparam t_one   = {t_start}
.csparam t_zero  = {t_start + t_access}
.csparam span    = {t_access}
.csparam stop_cs = {t_stop}
.csparam vdd_cs  = {vdd}
.csparam vpp_cs  = {vpp}

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(xcol.wl0) v(xcol.wl1) v(io) v(iob) v(xcol.sense) v(xcol.csl) v(xcol.xcore.xsa_yt) v(xcol.xcore.xsa_yc)
tran 100p $&stop_cs 0 100p uic

let io_split   = abs(v(io) - v(iob))
let pair_split = abs(v(xcol.xcore.xsa_yt) - v(xcol.xcore.xsa_yc))
let wl_half    = 0.5 * vpp_cs
let v_half     = 0.5 * vdd_cs
let v_split    = 0.8 * vdd_cs
let end_one    = t_one + span
let end_zero   = t_zero + span

* stored 1
meas tran wl_one     when v(xcol.wl0)=wl_half rise=1 from=$&t_one to=$&end_one
meas tran io_one     when io_split=v_split    rise=1 from=$&wl_one to=$&end_one
meas tran sense_one  when v(xcol.sense)=v_half rise=1 from=$&t_one to=$&end_one
meas tran pair_one   when pair_split=v_split  rise=1 from=$&sense_one to=$&end_one
meas tran io_csl_one  find v(io)  when v(xcol.csl)=v_half rise=1 from=$&t_one to=$&end_one
meas tran iob_csl_one find v(iob) when v(xcol.csl)=v_half rise=1 from=$&t_one to=$&end_one

* stored 0
meas tran wl_zero    when v(xcol.wl1)=wl_half rise=1 from=$&t_zero to=$&end_zero
meas tran io_zero    when io_split=v_split    rise=1 from=$&wl_zero to=$&end_zero
meas tran sense_zero when v(xcol.sense)=v_half rise=1 from=$&t_zero to=$&end_zero
meas tran pair_zero  when pair_split=v_split  rise=1 from=$&sense_zero to=$&end_zero
meas tran io_csl_zero  find v(io)  when v(xcol.csl)=v_half rise=1 from=$&t_zero to=$&end_zero
meas tran iob_csl_zero find v(iob) when v(xcol.csl)=v_half rise=1 from=$&t_zero to=$&end_zero

let sense_time_ns = (io_one - wl_one) * 1e9
echo "sense_time_ns = $&sense_time_ns"
let sense_time_ns = (io_zero - wl_zero) * 1e9
echo "sense_time_ns = $&sense_time_ns"
let resolve_ns = (pair_one - sense_one) * 1e9
echo "resolve_ns = $&resolve_ns"
let resolve_ns = (pair_zero - sense_zero) * 1e9
echo "resolve_ns = $&resolve_ns"

* I/O lines at CSL rise, above VDD by the precharge gates' kick as they turn off
let io_at_csl_v = max(io_csl_one, iob_csl_one)
echo "io_at_csl_v = $&io_at_csl_v"
let io_at_csl_v = max(io_csl_zero, iob_csl_zero)
echo "io_at_csl_v = $&io_at_csl_v"
.endc
.end
