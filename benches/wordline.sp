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

* largest voltage between two terminals of one device
* Each entry is a device, its terminal pair and the two node voltages.
set hv_pair = ( "xloada gate-source" "xloada gate-drain" "xloada drain-source"
+  "xloadb gate-source" "xloadb gate-drain" "xloadb drain-source"
+  "xcasa gate-source" "xcasa gate-drain" "xcasa drain-source" "xcasa drain-bulk" "xcasa source-bulk"
+  "xcasb gate-source" "xcasb gate-drain" "xcasb drain-source" "xcasb drain-bulk" "xcasb source-bulk"
+  "xoutp gate-source" "xoutp gate-drain" "xoutp drain-source"
+  "xoutc gate-source" "xoutc gate-drain" "xoutc drain-source" "xoutc drain-bulk" "xoutc source-bulk"
+  "xoutd gate-source" "xoutd gate-drain" "xoutd drain-source"
+  "xaccess gate-bulk" "xaccess gate-drain" "xaccess gate-source" "xaccess drain-source" )
set hv_one = ( "v(xdut.select)" "v(xdut.select)" "v(xdut.select_b)"
+  "v(xdut.select_b)" "v(xdut.select_b)" "v(xdut.select)"
+  "v(vdd)" "v(vdd)" "v(xdut.select_b)" "v(xdut.select_b)" "v(xdut.foota)"
+  "v(vdd)" "v(vdd)" "v(xdut.select)" "v(xdut.select)" "v(xdut.footb)"
+  "v(xdut.select_b)" "v(xdut.select_b)" "v(wl)"
+  "v(vdd)" "v(vdd)" "v(wl)" "v(wl)" "v(xdut.outfoot)"
+  "v(xdut.select_b)" "v(xdut.select_b)" "v(wl)"
+  "v(wl)" "v(wl)" "v(wl)" "v(bl)" )
set hv_two = ( "v(vpp)" "v(xdut.select_b)" "v(vpp)"
+  "v(vpp)" "v(xdut.select)" "v(vpp)"
+  "v(xdut.foota)" "v(xdut.select_b)" "v(xdut.foota)" "0" "0"
+  "v(xdut.footb)" "v(xdut.select)" "v(xdut.footb)" "0" "0"
+  "v(vpp)" "v(wl)" "v(vpp)"
+  "v(xdut.outfoot)" "v(wl)" "v(xdut.outfoot)" "0" "0"
+  "0" "v(wl)" "0"
+  "0" "v(bl)" "v(xcell.sn)" "v(xcell.sn)" )

set lv_pair = ( "xinvp gate-source" "xinvp gate-drain" "xinvp drain-source"
+  "xinvn gate-source" "xinvn gate-drain" "xinvn drain-source"
+  "xina gate-source" "xina gate-drain" "xina drain-source"
+  "xinb gate-source" "xinb gate-drain" "xinb drain-source"
+  "xoutn gate-source" "xoutn gate-drain" "xoutn drain-source" )
set lv_one = ( "v(in)" "v(in)" "v(xdut.in_b)"
+  "v(in)" "v(in)" "v(xdut.in_b)"
+  "v(in)" "v(in)" "v(xdut.foota)"
+  "v(xdut.in_b)" "v(xdut.in_b)" "v(xdut.footb)"
+  "v(xdut.in_b)" "v(xdut.in_b)" "v(xdut.outfoot)" )
set lv_two = ( "v(vdd)" "v(xdut.in_b)" "v(vdd)"
+  "0" "v(xdut.in_b)" "0"
+  "0" "v(xdut.foota)" "0"
+  "0" "v(xdut.footb)" "0"
+  "0" "v(xdut.outfoot)" "0" )

let hv_stress_v = 0
set hv_device = none
let entry = 1
foreach name $hv_pair
  let across = vecmax(abs($hv_one[$&entry] - $hv_two[$&entry]))
  if across > hv_stress_v
    let hv_stress_v = across
    set hv_device = "$name"
  end
  let entry = entry + 1
end

let lv_stress_v = 0
set lv_device = none
let entry = 1
foreach name $lv_pair
  let across = vecmax(abs($lv_one[$&entry] - $lv_two[$&entry]))
  if across > lv_stress_v
    let lv_stress_v = across
    set lv_device = "$name"
  end
  let entry = entry + 1
end

* level-shifter nodes beyond the rails
meas tran select_low min v(xdut.select)
meas tran select_b_high max v(xdut.select_b)
let select_under_mv = -select_low * 1e3
let select_b_over_mv = (select_b_high - rail) * 1e3

echo "wl_delay_ns = $&wl_delay_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "idle_vpp_na = $&idle_vpp_na"
echo "hv_stress_v = $&hv_stress_v"
echo "lv_stress_v = $&lv_stress_v"
echo "largest hv voltage $&hv_stress_v V on $hv_device"
echo "largest lv voltage $&lv_stress_v V on $lv_device"
echo "select below ground by $&select_under_mv mV, select_b above VPP by $&select_b_over_mv mV"
echo "vpp_energy_pj = $&vpp_energy_pj"
.endc
.end
