* ---------------------------------------------------------------------------
* four_accesses.inc      read 1, read 0, write 1 over 0, write 0 over 1
* ---------------------------------------------------------------------------
* Rows 0 and 1 are read and rows 2 and 3 written, back to back from t_start,
* each cell starting at the opposite of what its access leaves in it.

.param t_edge  = 50p
.param vth     = {0.5*vdd}
.param t_start = 11.25n

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
.include benches/clock.inc

vrst    rst_a   0  pwl(0 0 6n 0 {6n+t_edge} {vdd})
vreq    req_a   0  pwl(0 0 {t_start-t_half} 0 {t_start-t_half+t_edge} {vdd})

vwe     we_a    0  pwl(0 0 {t_start+1.5*t_access} 0 {t_start+1.5*t_access+t_edge} {vdd})
vrow0   row0_a  0  pulse(0 {vdd} {t_start+0.5*t_access} {t_edge} {t_edge} {t_access-t_edge} {2*t_access})
vrow1   row1_a  0  pwl(0 0 {t_start+1.5*t_access} 0 {t_start+1.5*t_access+t_edge} {vdd})
vrow2   row2_a  0  0
vrow3   row3_a  0  0
vdin    din_s   0  pwl(0 {vdd} {t_start+3*t_access} {vdd} {t_start+3*t_access+t_edge} 0)

.include benches/column_rig.inc

* a 1, a 0, then the opposite of what each write brings
* the transient starts from these values (uic), so the MIM's node behind its
* series resistor is set too
* x0 is the MIM of the extracted cell, whose devices signoff renumbers
.ic v(xcol.xcell0.sn)={vdd} v(xcol.xcell1.sn)=0 v(xcol.xcell2.sn)=0 v(xcol.xcell3.sn)={vdd}
.ic v(xcol.xcell0.x0.1)={vdd} v(xcol.xcell1.x0.1)=0 v(xcol.xcell2.x0.1)=0 v(xcol.xcell3.x0.1)={vdd}

