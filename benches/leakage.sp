access device off current into the storage node

* ---------------------------------------------------------------------------
* leakage.sp      access device off current at two bitline levels
* ---------------------------------------------------------------------------

.options method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* access device
* ---------------------------------------------------------------------------
* Same size as the bitcell access device. The storage node is forced here,
* so the kit device is placed directly instead of the bitcell.
vbl      bl      0    {vdd/2}
vwl      wl      0    0
vsn      sn      0    0
xaccess  bl      wl   sn   0    sg13_hv_nmos  w=0.60u  l=0.50u

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
* Printed once at VDS = VDD/2 (bitline held at VBLP) and then at VDS = VDD
* (bitline restoring a 1 in another row).
.control
set num_threads=1
save i(vsn) v(bl)
op
let ioff_fa = abs(i(vsn)) * 1e15
echo "ioff_fa = $&ioff_fa"
let full = 2 * v(bl)
alter vbl dc = $&full
op
let ioff_fa = abs(i(vsn)) * 1e15
echo "ioff_fa = $&ioff_fa"
.endc
.end
