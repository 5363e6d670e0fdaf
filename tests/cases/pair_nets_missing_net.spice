* pair-net reader test netlist: unequal true and complement values
.subckt sense_core bl blb eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd vss
X0 xsa_yt xsa_xt vss vss sg13_lv_nmos w=0.2u l=0.3u
X2 xsa_xt bl cap_cmim l=4.75u w=4.75u
X3 xsa_xc blb cap_cmim l=4.75u w=4.75u
Cw0 xsa_xt vss 1.0e-15
Cw1 xsa_xc vss 1.5e-15
Cw2 xsa_xt trim 0.2e-15
Cw3 trim xsa_xc 0.3e-15
Cw4 xsa_xt xsa_xc 0.4e-15
Cw5 xsa_xt xsa_yt 0.05e-15
Cw7 xsa_yt set 0.11e-15
Cw10 bl blb 2e-15
Cw11 bl lat_en 0.8f
Cw12 blb lat_en_b 0.9f
Cw13 xsa_xt vss 0.5e-15
.ends sense_core
