sense time from wordline to I/O split, stored 1 and stored 0, at 90 % and at the least signal

* ---------------------------------------------------------------------------
* sense.sp      read four stored levels through the sequencer
* ---------------------------------------------------------------------------

.include benches/phases.inc

.param t_edge  = 50p
.param vth     = {0.5*vdd}
.param t_start = 11.25n

* the model bench compares the first two reads alone and sets reads = 2
.param reads   = 4
.param t_stop  = {t_start + reads*t_access + 1n}

* rows 2 and 3 hold the levels that leave 60 mV at sense enable at ss_cold
.param v_least_one  = {0.5*vdd + 0.302}
.param v_least_zero = {0.5*vdd - 0.360}

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
.include benches/clock.inc

vrst    rst_a   0  pwl(0 0 6n 0 {6n+t_edge} {vdd})
vreq    req_a   0  pwl(0 0 {t_start-t_half} 0 {t_start-t_half+t_edge} {vdd})
vwe     we_a    0  0
vrow0   row0_a  0  pulse(0 {vdd} {t_start+0.5*t_access} {t_edge} {t_edge} {t_access-t_edge} {2*t_access})
vrow1   row1_a  0  pwl(0 0 {t_start+1.5*t_access} 0 {t_start+1.5*t_access+t_edge} {vdd})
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

* rows 2 and 3 hold a 1 and a 0 that leave the least signal
.ic v(xcol.xcell2.sn)={v_least_one} v(xcol.xcell3.sn)={v_least_zero}
.ic v(xcol.xcell2.x0.1)={v_least_one} v(xcol.xcell3.x0.1)={v_least_zero}

.csparam reads_cs = {reads}
.csparam t_first  = {t_start}
.csparam span     = {t_access}
.csparam stop_cs  = {t_stop}
.csparam vdd_cs   = {vdd}
.csparam vpp_cs   = {vpp}

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(xcol.wl0) v(xcol.wl1) v(xcol.wl2) v(xcol.wl3) v(io) v(iob) v(xcol.sense) v(xcol.lat_en)
+ v(xcol.csl) v(xcol.bl) v(xcol.blb) v(xcol.xcore.xsa_yt) v(xcol.xcore.xsa_yc)
tran 100p $&stop_cs 0 1n uic

let io_split   = abs(v(io) - v(iob))
let pair       = v(xcol.xcore.xsa_yt) - v(xcol.xcore.xsa_yc)
let pair_split = abs(pair)
let bitline    = v(xcol.bl) - v(xcol.blb)
let wl_half    = 0.5 * vpp_cs
let v_half     = 0.5 * vdd_cs
let v_split    = 0.8 * vdd_cs

* one read a row: 1, 0, then 1 and 0 at the least signal
* A failed measure keeps its old value, so every value is cleared first and a
* miss prints an error and an empty figure in place of the last read's.
let row = 0
while row < reads_cs
  unlet wl_at io_at sense_at pair_at lat_at signal_at pair_lat bitline_lat io_csl iob_csl
  unlet sense_ns resolve signal pair_lat_mv bitline_lat_mv io_at_csl_v
  let from = t_first + row * span
  let to   = from + span
  let data = 1 - 2 * (row - 2 * floor(row / 2))
  meas tran wl_at       when v(xcol.wl$&row)=wl_half rise=1 from=$&from  to=$&to
  meas tran io_at       when io_split=v_split        rise=1 from=$&wl_at to=$&to
  meas tran sense_at    when v(xcol.sense)=v_half    rise=1 from=$&from  to=$&to
  meas tran pair_at     when pair_split=v_split      rise=1 from=$&sense_at to=$&to
  meas tran lat_at      when v(xcol.lat_en)=v_half   rise=1 from=$&from  to=$&to
  meas tran signal_at   find bitline at=$&sense_at
  meas tran pair_lat    find pair    at=$&lat_at
  meas tran bitline_lat find bitline at=$&lat_at
  meas tran io_csl      find v(io)   when v(xcol.csl)=v_half rise=1 from=$&from to=$&to
  meas tran iob_csl     find v(iob)  when v(xcol.csl)=v_half rise=1 from=$&from to=$&to

  let sense_ns   = (io_at - wl_at) * 1e9
  let resolve    = (pair_at - sense_at) * 1e9
  let signal     = data * signal_at * 1e3
  if row < 2
    echo "sense_time_ns = $&sense_ns"
    echo "resolve_ns = $&resolve"
    echo "signal_mv = $&signal"
  else
    echo "sense_time_min_signal_ns = $&sense_ns"
    echo "resolve_min_signal_ns = $&resolve"
    echo "min_signal_mv = $&signal"
  end

  * splits at LAT_EN rise, signed
  let pair_lat_mv = pair_lat * 1e3
  let bitline_lat_mv = bitline_lat * 1e3
  echo "pair_split_lat_mv = $&pair_lat_mv"
  echo "bitline_split_lat_mv = $&bitline_lat_mv"

  * I/O lines at CSL rise, above VDD by the precharge gates' kick as they turn off
  let io_at_csl_v = max(io_csl, iob_csl)
  echo "io_at_csl_v = $&io_at_csl_v"
  let row = row + 1
end
.endc
.end
