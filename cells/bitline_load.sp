* ---------------------------------------------------------------------------
* bitline_load.sp      off cell drains and Metal2 wire of one bitline
* ---------------------------------------------------------------------------

.subckt bitline_load bl vss drains=128

* off access drains
* Lumped at the middle node, which gives the same Elmore delay as drains spread evenly.
xdrains  mid  vss  vss  vss  sg13_hv_nmos  w=0.50u  l=0.50u  m={drains}

* Metal2 wire estimate
* 954 um at 0.3 um width and 88 mohm/sq is about 280 ohm, and 190 fF in all.
* Six pi sections of 46.7 ohm and 31.7 fF.
cwire0   bl     vss  15.83f
rwire1   bl     n1   46.7
cwire1   n1     vss  31.67f
rwire2   n1     n2   46.7
cwire2   n2     vss  31.67f
rwire3   n2     mid  46.7
cwire3   mid    vss  31.67f
rwire4   mid    n4   46.7
cwire4   n4     vss  31.67f
rwire5   n4     n5   46.7
cwire5   n5     vss  31.67f
rwire6   n5     far  46.7
cwire6   far    vss  15.83f

.ends bitline_load
