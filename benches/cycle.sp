row cycle and restore level, reads and writes over opposite data

* ---------------------------------------------------------------------------
* cycle.sp      read 1, read 0, write 1 over 0, write 0 over 1
* ---------------------------------------------------------------------------

.include benches/phases.inc

.include benches/four_accesses.inc

* the last cell is read once idle EQ has run as long as a read's
.param t_stop  = {t_start + 4*t_access + t_eq_fall + 1n}

.csparam t_first = {t_start}
.csparam span    = {t_access}
.csparam stop_cs = {t_stop}
.csparam vdd_cs  = {vdd}
.csparam vpp_cs  = {vpp}
.csparam eq_done = {t_eq_fall}

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(xcol.wl0) v(xcol.wl1) v(xcol.wl2) v(xcol.wl3) v(xcol.xcell0.sn) v(xcol.xcell1.sn)
+ v(xcol.xcell2.sn) v(xcol.xcell3.sn) v(xcol.xwld0.select) v(xcol.xwld0.select_b) v(io)
+ v(iob) v(vdd) v(xcol.bl) v(xcol.blb) v(xcol.csl) v(xcol.eq) v(xcol.eq_b) v(vblp)
+ v(xcol.write_zero) v(xcol.write_one) v(xcol.wlb0) v(xcol.xcore.xlat_sink)
+ v(xcol.xcore.xlat_source) v(xcol.xcore.xsa_foot) v(xcol.xcore.xsa_xc) v(xcol.xcore.xsa_xt)
+ v(xcol.xcore.xsa_yc) v(xcol.xcore.xsa_yt) v(xcol.xwld0.foota) v(xcol.xwld0.footb)
+ v(xcol.xwld0.in_b) v(xcol.xwld0.outfoot)
tran 100p $&stop_cs 0 1n uic

let wl_half = 0.5 * vpp_cs
let last = t_first + 4 * span

* activate to activate
meas tran act0 when v(xcol.wl0)=wl_half rise=1
meas tran act1 when v(xcol.wl1)=wl_half rise=1
meas tran act2 when v(xcol.wl2)=wl_half rise=1
meas tran act3 when v(xcol.wl3)=wl_half rise=1
let row_cycle_ns = (act1 - act0) * 1e9
echo "row_cycle_ns = $&row_cycle_ns"
let row_cycle_ns = (act2 - act1) * 1e9
echo "row_cycle_ns = $&row_cycle_ns"
let row_cycle_ns = (act3 - act2) * 1e9
echo "row_cycle_ns = $&row_cycle_ns"

* cell level as a share of its rail at the EQ fall tick of the next access,
* since EQ can still reach the cell while its wordline falls
let done0 = t_first + span + eq_done
let done1 = t_first + 2 * span + eq_done
let done2 = t_first + 3 * span + eq_done
let done3 = t_first + 4 * span + eq_done
meas tran cell0 find v(xcol.xcell0.sn) at=$&done0
meas tran cell1 find v(xcol.xcell1.sn) at=$&done1
meas tran cell2 find v(xcol.xcell2.sn) at=$&done2
meas tran cell3 find v(xcol.xcell3.sn) at=$&done3
let restore_pct = 100 * cell0 / vdd_cs
echo "restore_pct = $&restore_pct"
let restore_pct = 100 * (vdd_cs - cell1) / vdd_cs
echo "restore_pct = $&restore_pct"
let restore_pct = 100 * cell2 / vdd_cs
echo "restore_pct = $&restore_pct"
let restore_pct = 100 * (vdd_cs - cell3) / vdd_cs
echo "restore_pct = $&restore_pct"

* device stress
* largest voltage between two terminals of any one lv device
define spread(x, y) vecmax(abs(x - y))
let lv = vector(55) * 0
let lv[0] = spread(v(xcol.xcore.xsa_xt), 0)
let lv[1] = spread(v(xcol.xcore.xsa_xt), v(vdd))
let lv[2] = spread(v(xcol.xcore.xsa_xc), 0)
let lv[3] = spread(v(xcol.xcore.xsa_xc), v(vdd))
let lv[4] = spread(v(xcol.xcore.xsa_yt), 0)
let lv[5] = spread(v(xcol.xcore.xsa_yt), v(vdd))
let lv[6] = spread(v(xcol.xcore.xsa_yc), 0)
let lv[7] = spread(v(xcol.xcore.xsa_yc), v(vdd))
let lv[8] = spread(v(xcol.xcore.xsa_xt), v(xcol.xcore.xsa_yt))
let lv[9] = spread(v(xcol.xcore.xsa_xc), v(xcol.xcore.xsa_yc))
let lv[10] = spread(v(xcol.xcore.xsa_xt), v(xcol.xcore.xsa_yc))
let lv[11] = spread(v(xcol.xcore.xsa_xc), v(xcol.xcore.xsa_yt))
let lv[12] = spread(v(xcol.bl), v(xcol.xcore.xsa_yt))
let lv[13] = spread(v(xcol.blb), v(xcol.xcore.xsa_yc))
let lv[14] = spread(v(xcol.bl), v(xcol.xcore.xsa_foot))
let lv[15] = spread(v(xcol.blb), v(xcol.xcore.xsa_foot))
let lv[16] = spread(v(xcol.xcore.xsa_yt), v(xcol.xcore.xsa_foot))
let lv[17] = spread(v(xcol.xcore.xsa_yc), v(xcol.xcore.xsa_foot))
let lv[18] = spread(v(xcol.xcore.xsa_foot), 0)
let lv[19] = spread(v(xcol.bl), v(xcol.blb))
let lv[20] = spread(v(xcol.bl), 0)
let lv[21] = spread(v(xcol.blb), 0)
let lv[22] = spread(v(xcol.bl), v(vdd))
let lv[23] = spread(v(xcol.blb), v(vdd))
let lv[24] = spread(v(xcol.bl), v(xcol.xcore.xlat_sink))
let lv[25] = spread(v(xcol.blb), v(xcol.xcore.xlat_sink))
let lv[26] = spread(v(xcol.xcore.xlat_sink), 0)
let lv[27] = spread(v(xcol.bl), v(xcol.xcore.xlat_source))
let lv[28] = spread(v(xcol.blb), v(xcol.xcore.xlat_source))
let lv[29] = spread(v(xcol.xcore.xlat_source), v(vdd))
let lv[30] = spread(v(xcol.bl), v(vblp))
let lv[31] = spread(v(xcol.blb), v(vblp))
let lv[32] = spread(v(xcol.eq), v(xcol.bl))
let lv[33] = spread(v(xcol.eq_b), v(xcol.bl))
let lv[34] = spread(v(io), v(xcol.bl))
let lv[35] = spread(v(iob), v(xcol.blb))
let lv[36] = spread(v(xcol.csl), v(xcol.bl))
let lv[37] = spread(v(xcol.csl), v(io))
let lv[38] = spread(v(io), v(iob))
let lv[39] = spread(v(io), v(vdd))
let lv[40] = spread(v(iob), v(vdd))
let lv[41] = spread(v(io), 0)
let lv[42] = spread(v(iob), 0)
let lv[43] = spread(v(xcol.write_zero), v(io))
let lv[44] = spread(v(xcol.write_one), v(iob))
let lv[45] = spread(v(xcol.write_zero), 0)
let lv[46] = spread(v(xcol.write_one), 0)
let lv[47] = spread(v(xcol.xwld0.foota), 0)
let lv[48] = spread(v(xcol.xwld0.footb), 0)
let lv[49] = spread(v(xcol.xwld0.outfoot), 0)
let lv[50] = spread(v(xcol.wlb0), v(xcol.xwld0.foota))
let lv[51] = spread(v(xcol.xwld0.in_b), v(xcol.xwld0.footb))
let lv[52] = spread(v(xcol.xwld0.in_b), v(xcol.xwld0.outfoot))
let lv[53] = spread(v(xcol.xwld0.in_b), 0)
let lv[54] = spread(v(xcol.xwld0.in_b), v(vdd))
let lv_stress_v = vecmax(lv)
echo "lv_stress_v = $&lv_stress_v"

let hv_high = vpp_cs
let hv_low = 0
foreach node xcol.wl0 xcol.wl1 xcol.wl2 xcol.wl3 xcol.xwld0.select xcol.xwld0.select_b xcol.xcell0.sn xcol.xcell1.sn xcol.xcell2.sn xcol.xcell3.sn
  let node_max = vecmax(v($node))
  let node_min = vecmin(v($node))
  if node_max gt hv_high
    let hv_high = node_max
  end
  if node_min lt hv_low
    let hv_low = node_min
  end
end
let hv_stress_v = hv_high - hv_low
echo "hv_stress_v = $&hv_stress_v"
.endc
.end
