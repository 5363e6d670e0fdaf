single-cell retention of a 1 and a 0 over a 1 ms hold

* ---------------------------------------------------------------------------
* retention.sp      1 ms hold and charge-sharing read of two cells
* ---------------------------------------------------------------------------

.options method=gear reltol=1e-4

.param t_write = 1n
.param t_hold  = 1m
.param t_read  = {t_hold + 10n}
.param t_edge  = 100p

* ---------------------------------------------------------------------------
* supplies and drive
* ---------------------------------------------------------------------------
vvdd     vdd       0   {vdd}
vvpp     vpp       0   {vpp}

* wordlines, high for the write and again for the read
vwl      wl_src    0   pwl(0 0 {t_write} 0 {t_write+t_edge} {vpp} {t_write+5n} {vpp} {t_write+5n+t_edge} 0
+                           {t_read} 0 {t_read+t_edge} {vpp})
rwlone   wl_src    wl_one   1k
rwlzero  wl_src    wl_zero  1k

* bitline switch gate, open 2 ns ahead of the read
vsw      sw_src    0   pwl(0 {vpp} {t_read-2n} {vpp} {t_read-2n+t_edge} 0)
rsw      sw_src    sw  1k

* bitline levels, write data and then VBLP for the hold
vdata1   one_src   0   pwl(0 {vdd} {t_write+7n} {vdd} {t_write+7n+t_edge} {vdd/2})
vdata0   zero_src  0   pwl(0 0 {t_write+7n} 0 {t_write+7n+t_edge} {vdd/2})
vblp     blp_src   0   {vdd/2}
rone     one_src   one_drv   200
rzero    zero_src  zero_drv  200
rblp     blp_src   ref_drv   200

* ---------------------------------------------------------------------------
* cells and bitlines
* ---------------------------------------------------------------------------
* Each bitline is a lumped 310 fF released by an hv switch. The reference
* bitline has the same switch, so both see the same injection.
xone     bl_one    wl_one    0   bitcell
xzero    bl_zero   wl_zero   0   bitcell

xswone   one_drv   sw   bl_one   0   sg13_hv_nmos  w=1.00u  l=0.50u
xswzero  zero_drv  sw   bl_zero  0   sg13_hv_nmos  w=1.00u  l=0.50u
xswref   ref_drv   sw   bl_ref   0   sg13_hv_nmos  w=1.00u  l=0.50u

cblone   bl_one    0   310f
cblzero  bl_zero   0   310f
cblref   bl_ref    0   310f

.ic v(xone.sn)=0 v(xzero.sn)=0

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(bl_one) v(bl_zero) v(bl_ref)
* The step limit lets the hold run in long steps between the PWL corners.
tran 20p 1.00002m 0 20u

* differentials 5 ns after the read wordline rises, in the stored direction
meas tran diff_one  find v(bl_one)  at=1.000015m
meas tran diff_zero find v(bl_zero) at=1.000015m
meas tran level_ref find v(bl_ref)  at=1.000015m
let signal_one  = (diff_one - level_ref) * 1e3
let signal_zero = (level_ref - diff_zero) * 1e3

let bits_correct = 0
if signal_one ge 20
  let bits_correct = bits_correct + 1
end
if signal_zero ge 20
  let bits_correct = bits_correct + 1
end

echo "signal_mv = $&signal_one"
echo "signal_mv = $&signal_zero"
echo "bits_correct = $&bits_correct"
.endc
.end
