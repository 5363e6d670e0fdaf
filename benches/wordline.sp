wordline driver delay and device stress, one cell and 20 fF of wire

* ---------------------------------------------------------------------------
* wordline.sp      wordline driver delay and device stress
* ---------------------------------------------------------------------------

.include benches/phases.inc
.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
vvdd     vdd     0    {vdd}
vvpp     vpp     0    {vpp}

* bitline held at VBLP
vblp     blp     0    {vdd/2}
rblp     blp     bl   1k
cbl      bl      0    310f

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
vsel     src     0    pwl(0 0 {t_wl_rise} 0 {t_wl_rise+100p} {vdd} {t_wl_fall} {vdd} {t_wl_fall+100p} 0)
rsrc     src     in   500

* ---------------------------------------------------------------------------
* driver and its load
* ---------------------------------------------------------------------------
xdut     in      wl   vdd  vpp  0  wordline_driver
xcell    bl      wl   0    bitcell

* wordline wire estimate
cwire    wl      0    20f

* idle state of the level shifter
.ic v(xdut.select_b)={vpp} v(xdut.select)=0 v(wl)=0 v(xcell.sn)=0

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(in) v(wl) v(vdd) v(vpp) v(bl) v(xcell.sn) v(xdut.in_b) v(xdut.select) v(xdut.select_b)
+ v(xdut.foota) v(xdut.footb) v(xdut.outfoot) i(vvpp)
tran 5p 25n

let core = v(vdd)[0]
let rail = v(vpp)[0]
let in_half = core / 2
let wl_half = rail / 2

* delays from the input at 50% of VDD to the wordline at 50% of VPP
meas tran wl_rise_s trig v(in) val=$&in_half rise=1 targ v(wl) val=$&wl_half rise=1
meas tran wl_fall_s trig v(in) val=$&in_half fall=1 targ v(wl) val=$&wl_half fall=1
let wl_delay_ns = wl_rise_s * 1e9
let wl_fall_ns = wl_fall_s * 1e9

* idle supply current ahead of the access
meas tran idle_vpp_a avg i(vvpp) from=2n to=7n
let idle_vpp_na = abs(idle_vpp_a) * 1e9

* VPP energy of one wordline pulse, rise and fall
let vpp_power = -v(vpp) * i(vvpp)
meas tran vpp_joules integ vpp_power from=7n to=25n
let vpp_energy_pj = vpp_joules * 1e12

* largest voltage between any two terminals of one device
define spread(x, y) vecmax(abs(x - y))
let hv = vector(19) * 0
let hv[0]  = spread(v(vpp), v(xdut.select_b))
let hv[1]  = spread(v(vpp), v(xdut.select))
let hv[2]  = spread(v(xdut.select), v(xdut.select_b))
let hv[3]  = spread(v(xdut.select_b), v(vdd))
let hv[4]  = spread(v(xdut.select), v(vdd))
let hv[5]  = spread(v(xdut.select_b), v(xdut.foota))
let hv[6]  = spread(v(xdut.select), v(xdut.footb))
let hv[7]  = spread(v(vdd), v(xdut.foota))
let hv[8]  = spread(v(vdd), v(xdut.footb))
let hv[9]  = spread(v(wl), v(vpp))
let hv[10] = spread(v(wl), v(xdut.select_b))
let hv[11] = spread(v(wl), v(vdd))
let hv[12] = spread(v(wl), v(xdut.outfoot))
let hv[13] = spread(v(vdd), v(xdut.outfoot))
let hv[14] = vecmax(abs(v(xdut.select_b)))
let hv[15] = vecmax(abs(v(xdut.select)))
let hv[16] = spread(v(wl), v(bl))
let hv[17] = spread(v(wl), v(xcell.sn))
let hv[18] = spread(v(bl), v(xcell.sn))
let hv_stress_v = vecmax(hv)

let lv = vector(11) * 0
let lv[0]  = spread(v(vdd), v(in))
let lv[1]  = spread(v(vdd), v(xdut.in_b))
let lv[2]  = spread(v(in), v(xdut.in_b))
let lv[3]  = vecmax(abs(v(in)))
let lv[4]  = vecmax(abs(v(xdut.in_b)))
let lv[5]  = vecmax(abs(v(xdut.foota)))
let lv[6]  = vecmax(abs(v(xdut.footb)))
let lv[7]  = vecmax(abs(v(xdut.outfoot)))
let lv[8]  = spread(v(in), v(xdut.foota))
let lv[9]  = spread(v(xdut.in_b), v(xdut.footb))
let lv[10] = spread(v(xdut.in_b), v(xdut.outfoot))
let lv_stress_v = vecmax(lv)

echo "wl_delay_ns = $&wl_delay_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "idle_vpp_na = $&idle_vpp_na"
echo "hv_stress_v = $&hv_stress_v"
echo "lv_stress_v = $&lv_stress_v"
echo "vpp_energy_pj = $&vpp_energy_pj"
.endc
.end
