* ---------------------------------------------------------------------------
* column_rig.inc      column, sequencer and supplies for column benches
* ---------------------------------------------------------------------------
* The including deck drives clk_a, rst_a, req_a, we_a, row3_a to row0_a and
* din_s, and sets the parameters t_edge and vth.

.include cells/sense_core.sp
.include cells/column.sp

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
* Supplies ramp up from 0 so that the operating point is the trivial one and
* the latches and level shifters settle in transient before the first access.
vdd     vdd      0  pwl(0 0 2n {vdd})
vpp     vpp      0  pwl(0 0 2n {vpp})
vblps   vblp_s   0  pwl(0 0 2n {vdd/2})
rblp    vblp_s   vblp  100

* ---------------------------------------------------------------------------
* sequencer
* ---------------------------------------------------------------------------
* d_cosim ports are the inputs then the outputs in declaration order, vectors
* most significant bit first. XSPICE defaults every delay to 1 ns, so each
* bridge and the sequencer get theirs here.
aadc    [clk_a rst_a req_a we_a row3_a row2_a row1_a row0_a]
+       [clk rst_n req we row3 row2 row1 row0] adc_in
.model  adc_in    adc_bridge  in_low={vth} in_high={vth} rise_delay=10p fall_delay=10p

aseq    [clk rst_n req we row3 row2 row1 row0]
+       [eq_d trim_d sense_d set_d lat_en_d csl_d iopre_d wen_d
+        wl15_d wl14_d wl13_d wl12_d wl11_d wl10_d wl9_d wl8_d
+        wl7_d wl6_d wl5_d wl4_d wl3_d wl2_d wl1_d wl0_d ready_d]
+       sequencer
.model  sequencer d_cosim  simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=50p

adac    [eq_d trim_d sense_d set_d lat_en_d csl_d iopre_d wen_d
+        wl15_d wl14_d wl13_d wl12_d wl11_d wl10_d wl9_d wl8_d
+        wl7_d wl6_d wl5_d wl4_d wl3_d wl2_d wl1_d wl0_d ready_d]
+       [eq_s trim_s sense_s set_s lat_en_s csl_s iopre_s wen_s
+        wl15_s wl14_s wl13_s wl12_s wl11_s wl10_s wl9_s wl8_s
+        wl7_s wl6_s wl5_s wl4_s wl3_s wl2_s wl1_s wl0_s ready_s] dac_out
.model  dac_out   dac_bridge  out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* logic output resistance into the column's kit-cell inputs
reqin   eq_s      eq_in      200
rtrin   trim_s    trim_in    200
rsein   sense_s   sense_in   200
rstin   set_s     set_in     200
rlain   lat_en_s  lat_en_in  200
rcsin   csl_s     csl_in     200
rioin   iopre_s   iopre_in   200
rwein   wen_s     wen_in     200
rwl0    wl0_s     wl_in0     200
rwl1    wl1_s     wl_in1     200
rwl2    wl2_s     wl_in2     200
rwl3    wl3_s     wl_in3     200
rwl4    wl4_s     wl_in4     200
rwl5    wl5_s     wl_in5     200
rwl6    wl6_s     wl_in6     200
rwl7    wl7_s     wl_in7     200
rwl8    wl8_s     wl_in8     200
rwl9    wl9_s     wl_in9     200
rwl10   wl10_s    wl_in10    200
rwl11   wl11_s    wl_in11    200
rwl12   wl12_s    wl_in12    200
rwl13   wl13_s    wl_in13    200
rwl14   wl14_s    wl_in14    200
rwl15   wl15_s    wl_in15    200
rready  ready_s   ready      200
cready  ready     0          5f

* write data from the bench
rdin    din_s     din_in     200

* ---------------------------------------------------------------------------
* column and its I/O lines
* ---------------------------------------------------------------------------
xcol    io iob din_in eq_in trim_in sense_in set_in lat_en_in csl_in iopre_in wen_in
+       wl_in0 wl_in1 wl_in2 wl_in3 wl_in4 wl_in5 wl_in6 wl_in7
+       wl_in8 wl_in9 wl_in10 wl_in11 wl_in12 wl_in13 wl_in14 wl_in15
+       vdd vpp vblp 0 column

* I/O line wire to the next stage (estimate)
cio     io        0  50f
ciob    iob       0  50f
