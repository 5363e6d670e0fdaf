charge-sharing reads of a stored 1 and a stored 0, one cell on a lumped bitline each

* ---------------------------------------------------------------------------
* bitcell_read.sp      charge-sharing read of the drawn cell
* ---------------------------------------------------------------------------

.include benches/phases.inc

.param t_edge = 300p
.param r_wl   = 1k

* ---------------------------------------------------------------------------
* wordline
* ---------------------------------------------------------------------------
* One source drives both wordlines through their own resistance, on the
* column's wordline tick, each loaded with the 20 fF wire estimate.
vvpp     wl_src    0        pwl(0 0 {t_wl_rise} 0 {t_wl_rise+t_edge} {vpp})
rwlone   wl_src    wl_one   {r_wl}
rwlzero  wl_src    wl_zero  {r_wl}
cwlone   wl_one    0        20f
cwlzero  wl_zero   0        20f

* ---------------------------------------------------------------------------
* cells and bitlines
* ---------------------------------------------------------------------------
* Each bitline is a kit MIM of the error budget's Cbl at typical (294 fF),
* 13.95 um square.
xone     bl_one    wl_one   0   bitcell
xzero    bl_zero   wl_zero  0   bitcell

xblone   bl_one    0   cap_cmim  w=13.95u  l=13.95u
xblzero  bl_zero   0   cap_cmim  w=13.95u  l=13.95u

* bitlines at VBLP, cells at the 90 % restore floor of each rail
.ic v(bl_one)={vdd/2} v(bl_zero)={vdd/2}
.ic v(xone.sn)={0.9*vdd} v(xzero.sn)={0.1*vdd}

.csparam t_sense = {t_sense_rise}
.csparam t_stop  = {t_sense_rise + 0.2n}
.csparam vblp    = {vdd/2}

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(bl_one) v(bl_zero) v(wl_one)
tran 10p $&t_stop

* bitline moves at the sense tick, in the direction of the stored data
meas tran level_one  find v(bl_one)  at=$&t_sense
meas tran level_zero find v(bl_zero) at=$&t_sense
let signal_mv = (level_one - vblp) * 1e3
echo "signal_mv = $&signal_mv"
let signal_mv = (vblp - level_zero) * 1e3
echo "signal_mv = $&signal_mv"
.endc
.end
