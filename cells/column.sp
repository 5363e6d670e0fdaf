* ---------------------------------------------------------------------------
* column.sp      one folded bitline pair with 16 drawn rows
* ---------------------------------------------------------------------------

.subckt column io iob din_in eq_in trim_in sense_in set_in lat_en_in csl_in
+ iopre_in wen_in wl_in0 wl_in1 wl_in2 wl_in3 wl_in4 wl_in5 wl_in6 wl_in7 wl_in8 wl_in9 wl_in10 wl_in11 wl_in12 wl_in13 wl_in14 wl_in15
+ vdd vpp vblp vss

* control lines
xctl eq_in trim_in sense_in set_in lat_en_in csl_in iopre_in wen_in din_in
+ eq eq_b trim trim_b sense sense_b set lat_en lat_en_b csl iopre_b write_zero write_one
+ vdd vss control_buffers

* row enables into the level shifters
* buf_1 is enough: each input is one small gate
xwlb0  wlb0  wl_in0  vdd vss sg13g2_buf_1
xwlb1  wlb1  wl_in1  vdd vss sg13g2_buf_1
xwlb2  wlb2  wl_in2  vdd vss sg13g2_buf_1
xwlb3  wlb3  wl_in3  vdd vss sg13g2_buf_1
xwlb4  wlb4  wl_in4  vdd vss sg13g2_buf_1
xwlb5  wlb5  wl_in5  vdd vss sg13g2_buf_1
xwlb6  wlb6  wl_in6  vdd vss sg13g2_buf_1
xwlb7  wlb7  wl_in7  vdd vss sg13g2_buf_1
xwlb8  wlb8  wl_in8  vdd vss sg13g2_buf_1
xwlb9  wlb9  wl_in9  vdd vss sg13g2_buf_1
xwlb10 wlb10 wl_in10 vdd vss sg13g2_buf_1
xwlb11 wlb11 wl_in11 vdd vss sg13g2_buf_1
xwlb12 wlb12 wl_in12 vdd vss sg13g2_buf_1
xwlb13 wlb13 wl_in13 vdd vss sg13g2_buf_1
xwlb14 wlb14 wl_in14 vdd vss sg13g2_buf_1
xwlb15 wlb15 wl_in15 vdd vss sg13g2_buf_1

* wordline drivers
xwld0  wlb0  wl0  vdd vpp vss wordline_driver
xwld1  wlb1  wl1  vdd vpp vss wordline_driver
xwld2  wlb2  wl2  vdd vpp vss wordline_driver
xwld3  wlb3  wl3  vdd vpp vss wordline_driver
xwld4  wlb4  wl4  vdd vpp vss wordline_driver
xwld5  wlb5  wl5  vdd vpp vss wordline_driver
xwld6  wlb6  wl6  vdd vpp vss wordline_driver
xwld7  wlb7  wl7  vdd vpp vss wordline_driver
xwld8  wlb8  wl8  vdd vpp vss wordline_driver
xwld9  wlb9  wl9  vdd vpp vss wordline_driver
xwld10 wlb10 wl10 vdd vpp vss wordline_driver
xwld11 wlb11 wl11 vdd vpp vss wordline_driver
xwld12 wlb12 wl12 vdd vpp vss wordline_driver
xwld13 wlb13 wl13 vdd vpp vss wordline_driver
xwld14 wlb14 wl14 vdd vpp vss wordline_driver
xwld15 wlb15 wl15 vdd vpp vss wordline_driver

* wordline wire, 20 fF a row (estimate)
cwl0   wl0  vss 20f
cwl1   wl1  vss 20f
cwl2   wl2  vss 20f
cwl3   wl3  vss 20f
cwl4   wl4  vss 20f
cwl5   wl5  vss 20f
cwl6   wl6  vss 20f
cwl7   wl7  vss 20f
cwl8   wl8  vss 20f
cwl9   wl9  vss 20f
cwl10  wl10 vss 20f
cwl11  wl11 vss 20f
cwl12  wl12 vss 20f
cwl13  wl13 vss 20f
cwl14  wl14 vss 20f
cwl15  wl15 vss 20f

* drawn cells, all on BL at the far end of the pair
xcell0  bl wl0  vss bitcell
xcell1  bl wl1  vss bitcell
xcell2  bl wl2  vss bitcell
xcell3  bl wl3  vss bitcell
xcell4  bl wl4  vss bitcell
xcell5  bl wl5  vss bitcell
xcell6  bl wl6  vss bitcell
xcell7  bl wl7  vss bitcell
xcell8  bl wl8  vss bitcell
xcell9  bl wl9  vss bitcell
xcell10 bl wl10 vss bitcell
xcell11 bl wl11 vss bitcell
xcell12 bl wl12 vss bitcell
xcell13 bl wl13 vss bitcell
xcell14 bl wl14 vss bitcell
xcell15 bl wl15 vss bitcell

* the other 112 BL positions and all 128 BLB positions
xload_bl  bl  vss bitline_load drains=112
xload_blb blb vss bitline_load drains=128

* sense amplifier, latch and equalizer
xcore bl blb eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd vss sense_core

* I/O
xcol  bl blb io iob csl iopre_b write_zero write_one vdd vss column_select

.ends column
