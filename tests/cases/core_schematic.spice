* ---------------------------------------------------------------------------
* core_schematic.spice      hierarchical core netlist for the mismatch split tests
* ---------------------------------------------------------------------------

.subckt restore_latch bl blb lat_en lat_en_b vdd vss
xn    bl     blb       sink    vss  sg13_lv_nmos  w=2.0u  l=0.3u
xnb   blb    bl        sink    vss  sg13_lv_nmos  w=2.0u  l=0.3u
xp    bl     blb       source  vdd  sg13_lv_pmos  w=3.0u  l=0.3u
xpb   blb    bl        source  vdd  sg13_lv_pmos  w=3.0u  l=0.3u
xfoot sink   lat_en    vss     vss  sg13_lv_nmos  w=4.0u  l=0.13u
xhead source lat_en_b  vdd     vdd  sg13_lv_pmos  w=8.0u  l=0.13u
.ends restore_latch

.subckt sense_half bl in fb out far trim trim_b sense sense_b foot vdd vss
xcc   in    bl       cap_cmim      w=4.75u  l=4.75u
xmp   out   in       vdd   vdd  sg13_lv_pmos  w=0.8u  l=0.3u
xmn   out   in       vss   vss  sg13_lv_nmos  w=0.4u  l=0.3u
xtn   out   trim     fb    vss  sg13_lv_nmos  w=2.0u  l=0.13u
xset  bl    out      foot  vss  sg13_lv_nmos  w=1.0u  l=0.3u
.ends sense_half

.subckt sense_core bl blb eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd vss
xtrue  bl   xt  xt  yt  xc  trim  trim_b  sense  sense_b  foot  vdd  vss  sense_half
xlat   bl  blb  lat_en  lat_en_b  vdd  vss                   restore_latch
.ends sense_core
