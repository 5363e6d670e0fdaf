bitline signal after a 10 us hold, written through the column

* ---------------------------------------------------------------------------
* hold.sp      write 1 and 0, stop the clock, read both
* ---------------------------------------------------------------------------

.include benches/phases.inc

.param preset  = 0
.param t_hold  = 10u
.param t_edge  = 50p
.param vth     = {0.5*vdd}
.param t_start = 11.25n
.param t_read  = {t_start + 2*t_access + t_hold}
.param t_stop  = {t_read + 2*t_access + 1n}

* With preset = 1 the two writes are left out and the cells start at 90 %
* of their rails, the restore_level floor.
.param t_go    = {preset > 0.5 ? t_read : t_start}
.param v_write = {preset > 0.5 ? 0 : vdd}

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* The clock stops for the hold, so the sequencer sits idle with EQ high and
* every wordline low. Two pulse trains in series, each of a set number of
* cycles, leave no clock edge inside the hold to slow the simulation.
.param n_before = {floor((t_start + 2*t_access + 5n) / (2*t_half))}
vclk1   clk_a   clk_m  pulse(0 {vdd} 1.25n {t_edge} {t_edge} {t_half-t_edge} {2*t_half} {n_before})
vclk2   clk_m   0      pulse(0 {vdd} {t_read-2*2*t_half} {t_edge} {t_edge} {t_half-t_edge} {2*t_half} 1e6)
vrst    rst_a   0  pwl(0 0 6n 0 {6n+t_edge} {vdd})

* co-simulation breakpoints
* ngspice can take back a step that the co-simulated sequencer has already run
* past, which Icarus stops on as a time reversal. A breakpoint 20 ps after each
* clock event keeps that step shorter than the sequencer's 50 ps output delay.
* Triangles, as in clock.inc, so that no corner lies 1 ps from another.
vbreak1 cosim_bp cosim_m pulse(0 1 {t_half+t_edge/2+30p} {t_half/2} {t_half/2} 0 {t_half} {2*n_before})
vbreak2 cosim_m  0       pulse(0 1 {t_read-4*t_half+t_edge/2+30p} {t_half/2} {t_half/2} 0 {t_half} 2e6)
rbreak  cosim_bp 0 1meg

* writes of row 0 (a 1) and row 1 (a 0), then reads of row 0 and row 1
vreq    req_a   0  pwl(0 0 {t_start-t_half} 0 {t_start-t_half+t_edge} {v_write}
+                      {t_start+1.5*t_access} {v_write} {t_start+1.5*t_access+t_edge} 0
+                      {t_read-t_half} 0 {t_read-t_half+t_edge} {vdd}
+                      {t_read+1.5*t_access} {vdd} {t_read+1.5*t_access+t_edge} 0)
vwe     we_a    0  pwl(0 {vdd} {t_start+1.5*t_access} {vdd} {t_start+1.5*t_access+t_edge} 0)
vrow0   row0_a  0  pwl(0 0 {t_start+0.5*t_access} 0 {t_start+0.5*t_access+t_edge} {vdd}
+                      {t_read-t_access} {vdd} {t_read-t_access+t_edge} 0
+                      {t_read+0.5*t_access} 0 {t_read+0.5*t_access+t_edge} {vdd})
vrow1   row1_a  0  0
vrow2   row2_a  0  0
vrow3   row3_a  0  0
vdin    din_s   0  pwl(0 {vdd} {t_start+t_access} {vdd} {t_start+t_access+t_edge} 0)

.include benches/column_rig.inc

* the transient starts from these values (uic), so the MIM's node behind its
* series resistor is set too
* x0 is the MIM of the extracted cell, whose devices signoff renumbers
.ic v(xcol.xcell0.sn)={preset > 0.5 ? 0.9*vdd : 0} v(xcol.xcell1.sn)={preset > 0.5 ? 0.1*vdd : vdd}
.ic v(xcol.xcell0.x0.1)={preset > 0.5 ? 0.9*vdd : 0} v(xcol.xcell1.x0.1)={preset > 0.5 ? 0.1*vdd : vdd}

.csparam sense_one  = {t_read + t_sense_rise}
.csparam sense_zero = {t_read + t_access + t_sense_rise}
.csparam stop_cs    = {t_stop}

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(xcol.bl) v(xcol.blb)
tran 100p $&stop_cs 0 1n uic

* bitline split at the sense tick, in the direction of the stored data
let split = v(xcol.bl) - v(xcol.blb)
meas tran split_one  find split at=$&sense_one
meas tran split_zero find split at=$&sense_zero
let signal_mv = split_one * 1e3
echo "signal_mv = $&signal_mv"
let signal_mv = -split_zero * 1e3
echo "signal_mv = $&signal_mv"
.endc
.end
