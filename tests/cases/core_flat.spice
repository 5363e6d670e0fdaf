* ---------------------------------------------------------------------------
* core_flat.spice      flat core netlist for the mismatch split tests
* ---------------------------------------------------------------------------

.subckt sense_core bl blb eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd vss
X0 vdd lat_en_b xlat_source vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 xsa_foot xsa_yt bl vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.3u pre_layout=0
X4 xlat_sink bl blb vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.3u pre_layout=0
X7 xlat_sink blb bl vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.3u pre_layout=0
X8 xsa_xc blb cap_cmim l=4.75u w=4.75u
X10 vss lat_en xlat_sink vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X11 vss xsa_xt xsa_yt vss sg13_lv_nmos ad=0.104p pd=1.34u as=0.104p ps=1.34u w=0.2u l=0.3u pre_layout=0
X12 xlat_source blb bl vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.3u pre_layout=0
X17 xlat_source bl blb vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.3u pre_layout=0
X22 vblp eq bl vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X26 xsa_xt bl cap_cmim l=4.75u w=4.75u
X27 vdd xsa_xt xsa_yt vdd sg13_lv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.3u pre_layout=0
C0 bl vss 12.5f
C1 xsa_xt trim 0.31f
.ends sense_core
