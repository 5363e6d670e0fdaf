checkerboard and its inverse over 16 rows through the sequencer

* ---------------------------------------------------------------------------
* checkerboard.sp      write a pattern over its inverse, read it back
* ---------------------------------------------------------------------------

.include benches/phases.inc

.param pattern = 0
.param t_edge  = 50p
.param vth     = {0.5*vdd}
.param t_start = 11.25n
.param t_stop  = {t_start + 32*t_access + 1n}

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* The clock rises at 1.25 ns and every 2.5 ns after; the first access is
* taken at 11.25 ns, once the reset synchroniser has let go.
.include benches/clock.inc

vrst    rst_a   0  pwl(0 0 6n 0 {6n+t_edge} {vdd})
vreq    req_a   0  pwl(0 0 {t_start-t_half} 0 {t_start-t_half+t_edge} {vdd})

* Sixteen writes then sixteen reads, back to back. Address and write enable
* change in the middle of an access, far from the edge that takes them.
vwe     we_a    0  pwl(0 {vdd} {t_start+15.5*t_access} {vdd} {t_start+15.5*t_access+t_edge} 0)
vrow0   row0_a  0  pulse(0 {vdd} {t_start+0.5*t_access}  {t_edge} {t_edge} {1*t_access-t_edge} {2*t_access})
vrow1   row1_a  0  pulse(0 {vdd} {t_start+1.5*t_access}  {t_edge} {t_edge} {2*t_access-t_edge} {4*t_access})
vrow2   row2_a  0  pulse(0 {vdd} {t_start+3.5*t_access}  {t_edge} {t_edge} {4*t_access-t_edge} {8*t_access})
vrow3   row3_a  0  pulse(0 {vdd} {t_start+7.5*t_access}  {t_edge} {t_edge} {8*t_access-t_edge} {16*t_access})

* Row r is written with (r mod 2) xor pattern; data changes at each access start.
vdin    din_s   0  pulse({pattern*vdd} {(1-pattern)*vdd} {t_start+t_access+0.5n} {t_edge} {t_edge}
+                        {t_access-t_edge} {2*t_access})

.include benches/column_rig.inc

* every cell starts with the inverse of what is written
* the transient starts from these values (uic), so the MIM's node behind its
* series resistor is set too
* x0 is the MIM of the extracted cell, whose devices signoff renumbers
.ic v(xcol.xcell0.sn)={(1-pattern)*vdd}  v(xcol.xcell1.sn)={pattern*vdd}
.ic v(xcol.xcell0.x0.1)={(1-pattern)*vdd} v(xcol.xcell1.x0.1)={pattern*vdd}
.ic v(xcol.xcell2.sn)={(1-pattern)*vdd}  v(xcol.xcell3.sn)={pattern*vdd}
.ic v(xcol.xcell2.x0.1)={(1-pattern)*vdd} v(xcol.xcell3.x0.1)={pattern*vdd}
.ic v(xcol.xcell4.sn)={(1-pattern)*vdd}  v(xcol.xcell5.sn)={pattern*vdd}
.ic v(xcol.xcell4.x0.1)={(1-pattern)*vdd} v(xcol.xcell5.x0.1)={pattern*vdd}
.ic v(xcol.xcell6.sn)={(1-pattern)*vdd}  v(xcol.xcell7.sn)={pattern*vdd}
.ic v(xcol.xcell6.x0.1)={(1-pattern)*vdd} v(xcol.xcell7.x0.1)={pattern*vdd}
.ic v(xcol.xcell8.sn)={(1-pattern)*vdd}  v(xcol.xcell9.sn)={pattern*vdd}
.ic v(xcol.xcell8.x0.1)={(1-pattern)*vdd} v(xcol.xcell9.x0.1)={pattern*vdd}
.ic v(xcol.xcell10.sn)={(1-pattern)*vdd} v(xcol.xcell11.sn)={pattern*vdd}
.ic v(xcol.xcell10.x0.1)={(1-pattern)*vdd} v(xcol.xcell11.x0.1)={pattern*vdd}
.ic v(xcol.xcell12.sn)={(1-pattern)*vdd} v(xcol.xcell13.sn)={pattern*vdd}
.ic v(xcol.xcell12.x0.1)={(1-pattern)*vdd} v(xcol.xcell13.x0.1)={pattern*vdd}
.ic v(xcol.xcell14.sn)={(1-pattern)*vdd} v(xcol.xcell15.sn)={pattern*vdd}
.ic v(xcol.xcell14.x0.1)={(1-pattern)*vdd} v(xcol.xcell15.x0.1)={pattern*vdd}

.csparam t_start_cs = {t_start}
.csparam access_cs  = {t_access}
.csparam judge_cs   = {t_csl_fall - 0.1n}
.csparam stop_cs    = {t_stop}
.csparam pattern_cs = {pattern}
.csparam vdd_cs     = {vdd}

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(io) v(iob)
tran 100p $&stop_cs 0 1n uic

* A read is correct when the I/O pair is split by half of VDD in the
* direction of the data just before CSL falls.
let split = v(io) - v(iob)
let bits_correct = 0
let row = 0
while row < 16
  let at = t_start_cs + (16 + row) * access_cs + judge_cs
  let io_split = 0
  meas tran io_split find split at=$&at
  let want = abs(row - 2 * floor(row / 2) - pattern_cs)
  let good = want * (io_split gt 0.5 * vdd_cs) + (1 - want) * (io_split lt -0.5 * vdd_cs)
  let split_mv = io_split * 1e3
  echo "row $&row expected $&want io split $&split_mv mV"
  let bits_correct = bits_correct + good
  let row = row + 1
end
echo "bits_correct = $&bits_correct"
.endc
.end
