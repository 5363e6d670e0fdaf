* ---------------------------------------------------------------------------
* bitline_load.sp      off cell drains and Metal2 wire of one bitline
* ---------------------------------------------------------------------------

.subckt bitline_load bl vss drains=128

* off access drains
* Lumped at the middle node, which gives the same Elmore delay as drains spread evenly.
xdrains  mid  vss  vss  vss  sg13_hv_nmos  w=0.50u  l=0.50u  m={drains}

* Metal2 wire estimate
* 128 rows of the drawn 7.45 um cell make 953.6 um. At 0.3 um width, 88 mohm/sq
* and 0.2 fF/um that is 280 ohm and 190.7 fF in all.
* Six pi sections of 46.6 ohm and 31.8 fF.
cwire0   bl     vss  15.89f
rwire1   bl     n1   46.6
cwire1   n1     vss  31.79f
rwire2   n1     n2   46.6
cwire2   n2     vss  31.79f
rwire3   n2     mid  46.6
cwire3   mid    vss  31.79f
rwire4   mid    n4   46.6
cwire4   n4     vss  31.79f
rwire5   n4     n5   46.6
cwire5   n5     vss  31.79f
rwire6   n5     far  46.6
cwire6   far    vss  15.89f

.ends bitline_load
