sequencer in d_cosim driving the control buffers, one read and one write

* ---------------------------------------------------------------------------
* sequencer_cosim.sp      sequencer and control buffers in co-simulation
* ---------------------------------------------------------------------------

.include benches/phases.inc

.param t_read  = 11.25n
.param t_write = 36.25n
.param t_edge  = 50p
.param vth     = {0.5*vdd}

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------
vdd     vdd      0  {vdd}

* The clock rises at 1.25 ns and every 2.5 ns after. Reset is released
* between edges and the synchroniser frees the sequencer two edges later.
vclk    clk_a    0  pulse(0 {vdd} 1.25n {t_edge} {t_edge} {t_half-t_edge} {2*t_half})
vrst    rst_a    0  pwl(0 0 6n 0 {6n+t_edge} {vdd})

* Requests change on falling clock edges, a half tick before they are taken.
vreq    req_a    0  pwl(0 0
+                       {t_read-t_half}          0  {t_read-t_half+t_edge}   {vdd}
+                       {t_read+t_half}       {vdd} {t_read+t_half+t_edge}     0
+                       {t_write-t_half}         0  {t_write-t_half+t_edge}  {vdd}
+                       {t_write+t_half}      {vdd} {t_write+t_half+t_edge}    0)
vwe     we_a     0  pwl(0 0 {t_write-t_half} 0 {t_write-t_half+t_edge} {vdd})

* row 5 for the read, row 10 for the write
vrow3   row3_a   0  pwl(0 0 {t_write-t_half} 0 {t_write-t_half+t_edge} {vdd})
vrow2   row2_a   0  pwl(0 {vdd} {t_write-t_half} {vdd} {t_write-t_half+t_edge} 0)
vrow1   row1_a   0  pwl(0 0 {t_write-t_half} 0 {t_write-t_half+t_edge} {vdd})
vrow0   row0_a   0  pwl(0 {vdd} {t_write-t_half} {vdd} {t_write-t_half+t_edge} 0)

* write data, a 1 from before the write to its end
vdin    din_s    0  pwl(0 0 30n 0 {30n+t_edge} {vdd} {t_write+t_access} {vdd}
+                       {t_write+t_access+t_edge} 0)
rdin    din_s    din_in  200

* ---------------------------------------------------------------------------
* sequencer
* ---------------------------------------------------------------------------
* d_cosim port order: inputs then outputs, each in the module's declaration
* order, vectors most significant bit first. Every bridge and the sequencer
* get their delays explicitly because XSPICE defaults to 1 ns.
aadc    [clk_a rst_a req_a we_a row3_a row2_a row1_a row0_a]
+       [clk rst_n req we row3 row2 row1 row0] adc_in
.model  adc_in    adc_bridge  in_low={vth} in_high={vth} rise_delay=10p fall_delay=10p

aseq    [clk rst_n req we row3 row2 row1 row0]
+       [eq_d trim_d sense_d set_d lat_en_d csl_d iopre_d wen_d
+        wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 ready_d]
+       sequencer
.model  sequencer d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+                             delay=50p

adac    [eq_d trim_d sense_d set_d lat_en_d csl_d iopre_d wen_d wl10 wl5 ready_d]
+       [eq_s trim_s sense_s set_s lat_en_s csl_s iopre_s wen_s wl10_s wl5_s ready_s] dac_out
.model  dac_out   dac_bridge  out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* logic output resistance into the buffer inputs
reqin   eq_s      eq_in      200
rtrin   trim_s    trim_in    200
rsein   sense_s   sense_in   200
rstin   set_s     set_in     200
rlain   lat_en_s  lat_en_in  200
rcsin   csl_s     csl_in     200
rioin   iopre_s   iopre_in   200
rwein   wen_s     wen_in     200

* two wordline enables and ready, each into about one gate input (estimate)
rwl5    wl5_s     wl5_in     200
cwl5    wl5_in    0          5f
rwl10   wl10_s    wl10_in    200
cwl10   wl10_in   0          5f
rready  ready_s   ready      200
cready  ready     0          5f

* ---------------------------------------------------------------------------
* control buffers and their loads
* ---------------------------------------------------------------------------
xbuf    eq_in trim_in sense_in set_in lat_en_in csl_in iopre_in wen_in din_in
+       eq eq_b trim trim_b sense sense_b set lat_en lat_en_b csl iopre_b write_zero write_one vdd 0
+       control_buffers

* Gate loads are estimates at about 1.7 fF per um of lv gate width plus
* 5 fF of wire each, from the sized column blocks.
*   eq        equalizer short and precharge NFETs, 13 um
*   eq_b      injection dummies, 11 um
*   trim      NMOS of the two feedback switches, trim_b their PMOS, 0.9 um
*   sense     NMOS of the two cross-couple switches, sense_b their PMOS, 1.1 um
*   set       foot NMOS of 2 um
*   lat_en    latch NMOS enable of 4 um, lat_en_b the PMOS enable of 8 um
*   csl       two transfer-gate NMOS of 3 um
*   iopre_b   I/O precharge and equalize PMOS, 3 um
*   write_zero and write_one, one 3 um write pull-down each
ceq       eq        0  27f
ceqb      eq_b      0  24f
ctrim     trim      0  7f
ctrimb    trim_b    0  7f
csense    sense     0  7f
csenseb   sense_b   0  7f
cset      set       0  8f
clat      lat_en    0  12f
clatb     lat_en_b  0  19f
ccsl      csl       0  15f
ciopreb   iopre_b   0  10f
cwzero    write_zero 0  10f
cwone     write_one  0  10f

.options method=gear reltol=1e-4

* phase table edges and access starts for the measurement
.csparam half        = {t_half}
.csparam access      = {t_access}
.csparam read_start  = {t_read+t_edge/2}
.csparam write_start = {t_write+t_edge/2}
.csparam eq_fall     = {t_eq_fall}
.csparam eq_write_fall = {t_eq_write_fall}
.csparam trim_write_rise = {t_trim_write_rise}
.csparam trim_write_fall = {t_trim_write_fall}
.csparam trim_rise   = {t_trim_rise}
.csparam trim_fall   = {t_trim_fall}
.csparam wl_rise     = {t_wl_rise}
.csparam wl_fall     = {t_wl_fall}
.csparam sense_rise  = {t_sense_rise}
.csparam sense_fall  = {t_sense_fall}
.csparam sense_write_rise = {t_sense_write_rise}
.csparam sense_write_fall = {t_sense_write_fall}
.csparam set_rise    = {t_set_rise}
.csparam set_fall    = {t_set_fall}
.csparam lat_en_rise = {t_lat_en_rise}
.csparam lat_en_fall = {t_lat_en_fall}
.csparam csl_rise    = {t_csl_rise}
.csparam csl_fall    = {t_csl_fall}
.csparam csl_write_rise = {t_csl_write_rise}
.csparam csl_write_fall = {t_csl_write_fall}
.csparam iopre_rise  = {t_iopre_rise}
.csparam iopre_fall  = {t_iopre_fall}
.csparam wen_rise    = {t_wen_rise}
.csparam wen_fall    = {t_wen_fall}

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(eq) v(trim) v(trim_b) v(sense) v(sense_b) v(set) v(lat_en) v(lat_en_b)
+ v(csl) v(iopre_b) v(write_zero) v(write_one) v(wl5_in) v(wl10_in) v(ready)
tran 2p 60n

let vth = 0.5 * v(vdd)[0]

* read edges
meas tran r_eq_fall      when v(eq)=vth        fall=1  from=11n  to=33n
meas tran r_eq_rise      when v(eq)=vth        rise=1  from=20n  to=35n
meas tran r_trim_rise    when v(trim)=vth      rise=1  from=11n  to=33n
meas tran r_trim_fall    when v(trim)=vth      fall=1  from=11n  to=33n
meas tran r_trimb_fall   when v(trim_b)=vth    fall=1  from=11n  to=33n
meas tran r_trimb_rise   when v(trim_b)=vth    rise=1  from=11n  to=33n
meas tran r_wl_rise      when v(wl5_in)=vth    rise=1  from=11n  to=33n
meas tran r_wl_fall      when v(wl5_in)=vth    fall=1  from=11n  to=33n
meas tran r_sense_rise   when v(sense)=vth     rise=1  from=11n  to=33n
meas tran r_sense_fall   when v(sense)=vth     fall=1  from=11n  to=33n
meas tran r_senseb_fall  when v(sense_b)=vth   fall=1  from=11n  to=33n
meas tran r_senseb_rise  when v(sense_b)=vth   rise=1  from=11n  to=33n
meas tran r_set_rise     when v(set)=vth       rise=1  from=11n  to=33n
meas tran r_set_fall     when v(set)=vth       fall=1  from=11n  to=33n
meas tran r_lat_rise     when v(lat_en)=vth    rise=1  from=11n  to=33n
meas tran r_lat_fall     when v(lat_en)=vth    fall=1  from=11n  to=33n
meas tran r_latb_fall    when v(lat_en_b)=vth  fall=1  from=11n  to=33n
meas tran r_latb_rise    when v(lat_en_b)=vth  rise=1  from=11n  to=33n
meas tran r_csl_rise     when v(csl)=vth       rise=1  from=11n  to=33n
meas tran r_csl_fall     when v(csl)=vth       fall=1  from=11n  to=33n
meas tran r_iopreb_rise  when v(iopre_b)=vth   rise=1  from=11n  to=33n
meas tran r_iopreb_fall  when v(iopre_b)=vth   fall=1  from=11n  to=33n
meas tran r_ready_fall   when v(ready)=vth     fall=1  from=11n  to=33n
meas tran r_ready_rise   when v(ready)=vth     rise=1  from=11n  to=33n
meas tran r_wzero_peak   max v(write_zero)             from=11n  to=33n
meas tran r_wone_peak    max v(write_one)              from=11n  to=33n

* EQ edge, 10 to 90 %
let eq_low  = 0.1 * v(vdd)[0]
let eq_high = 0.9 * v(vdd)[0]
meas tran r_eq_fall_hi   when v(eq)=eq_high    fall=1  from=11n  to=33n
meas tran r_eq_fall_lo   when v(eq)=eq_low     fall=1  from=11n  to=33n
meas tran r_eq_rise_lo   when v(eq)=eq_low     rise=1  from=20n  to=35n
meas tran r_eq_rise_hi   when v(eq)=eq_high    rise=1  from=20n  to=35n

* write edges
meas tran w_eq_fall      when v(eq)=vth        fall=1  from=36n  to=58n
meas tran w_eq_rise      when v(eq)=vth        rise=1  from=45n  to=60n
meas tran w_trim_rise    when v(trim)=vth      rise=1  from=36n  to=58n
meas tran w_trim_fall    when v(trim)=vth      fall=1  from=36n  to=58n
meas tran w_trimb_fall   when v(trim_b)=vth    fall=1  from=36n  to=58n
meas tran w_trimb_rise   when v(trim_b)=vth    rise=1  from=36n  to=58n
meas tran w_wl_rise      when v(wl10_in)=vth   rise=1  from=36n  to=58n
meas tran w_wl_fall      when v(wl10_in)=vth   fall=1  from=36n  to=58n
meas tran w_sense_rise   when v(sense)=vth     rise=1  from=36n  to=58n
meas tran w_sense_fall   when v(sense)=vth     fall=1  from=36n  to=58n
meas tran w_senseb_fall  when v(sense_b)=vth   fall=1  from=36n  to=58n
meas tran w_senseb_rise  when v(sense_b)=vth   rise=1  from=36n  to=58n
meas tran w_set_peak     max v(set)                    from=36n  to=58n
meas tran w_lat_rise     when v(lat_en)=vth    rise=1  from=36n  to=58n
meas tran w_lat_fall     when v(lat_en)=vth    fall=1  from=36n  to=58n
meas tran w_latb_fall    when v(lat_en_b)=vth  fall=1  from=36n  to=58n
meas tran w_latb_rise    when v(lat_en_b)=vth  rise=1  from=36n  to=58n
meas tran w_csl_rise     when v(csl)=vth       rise=1  from=36n  to=58n
meas tran w_csl_fall     when v(csl)=vth       fall=1  from=36n  to=58n
meas tran w_iopreb_rise  when v(iopre_b)=vth   rise=1  from=36n  to=58n
meas tran w_iopreb_fall  when v(iopre_b)=vth   fall=1  from=36n  to=58n
meas tran w_ready_fall   when v(ready)=vth     fall=1  from=36n  to=58n
meas tran w_ready_rise   when v(ready)=vth     rise=1  from=36n  to=58n
meas tran w_wen_rise     when v(write_one)=vth rise=1  from=36n  to=58n
meas tran w_wen_fall     when v(write_one)=vth fall=1  from=36n  to=58n
meas tran w_wzero_peak   max v(write_zero)             from=36n  to=58n

* edge table
* Each row gives the phase table edge and the 50% crossings after the clock
* edge that starts the access, all in ns. iopre_b is the inverse of iopre,
* and ready rises two half ticks before the end of the access. A write has
* no set phase and takes the write EQ, TRIM, SENSE and CSL edges; its set
* rows are zero in both vectors so that they add nothing to the delay
* figure. Its second trim is checked in the gap figure alone.
compose table_at values eq_fall access trim_rise trim_fall wl_rise wl_fall
+ sense_rise sense_fall set_rise set_fall lat_en_rise lat_en_fall csl_rise csl_fall
+ iopre_fall iopre_rise 0 (access - 2 * half) wen_rise wen_fall
compose table_w values eq_write_fall access trim_write_rise trim_write_fall wl_rise wl_fall
+ sense_write_rise sense_write_fall 0 0 lat_en_rise lat_en_fall csl_write_rise csl_write_fall
+ iopre_fall iopre_rise 0 (access - 2 * half) wen_rise wen_fall
compose read_at values r_eq_fall r_eq_rise r_trim_rise r_trim_fall r_wl_rise r_wl_fall
+ r_sense_rise r_sense_fall r_set_rise r_set_fall r_lat_rise r_lat_fall r_csl_rise r_csl_fall
+ r_iopreb_rise r_iopreb_fall r_ready_fall r_ready_rise read_start read_start
compose write_at values w_eq_fall w_eq_rise w_trim_rise w_trim_fall w_wl_rise w_wl_fall
+ w_sense_rise w_sense_fall write_start write_start w_lat_rise w_lat_fall w_csl_rise w_csl_fall
+ w_iopreb_rise w_iopreb_fall w_ready_fall w_ready_rise w_wen_rise w_wen_fall
let table_ns = table_at * 1e9
let read_ns  = (read_at - read_start) * 1e9
let write_ns = (write_at - write_start) * 1e9
let table_w_ns = table_w * 1e9

* wen has no edge in a read, so its two rows are left out of the read figures
let index = 0
echo "edge  table_ns (read, write)  read_ns  write_ns"
foreach edge eq_fall eq_rise trim_rise trim_fall wl_rise wl_fall sense_rise sense_fall set_rise set_fall lat_en_rise lat_en_fall csl_rise csl_fall iopre_b_rise iopre_b_fall ready_fall ready_rise wen_rise wen_fall
  let at_table = table_ns[index]
  let at_read  = read_ns[index]
  let at_write = write_ns[index]
  let at_table_w = table_w_ns[index]
  if index < 18
    if (index eq 8) or (index eq 9)
      echo "$edge  $&at_table  $&at_read  none"
    else
      echo "$edge  $&at_table $&at_table_w  $&at_read  $&at_write"
    end
  else
    echo "$edge  $&at_table_w  none  $&at_write"
  end
  let index = index + 1
end

* figures
* A switch pair is off once its later line has crossed and on once its
* earlier one has. A write trims after its SENSE.
compose set_csl    values (r_csl_rise - r_set_fall)
compose trim_off   values r_trim_fall r_trimb_rise
compose sense_on   values r_sense_rise r_senseb_fall
compose w_sense_off values w_sense_fall w_senseb_rise
compose w_trim_on  values w_trim_rise w_trimb_fall
compose trim_sense values (vecmin(sense_on) - vecmax(trim_off))
+ (vecmin(w_trim_on) - vecmax(w_sense_off))
compose eq_trim    values (r_trim_fall - r_eq_fall)
compose trim_skew  values (r_trim_rise - r_trimb_fall) (r_trim_fall - r_trimb_rise)
+ (w_trim_rise - w_trimb_fall) (w_trim_fall - w_trimb_rise)
compose sense_skew values (r_sense_rise - r_senseb_fall) (r_sense_fall - r_senseb_rise)
+ (w_sense_rise - w_senseb_fall) (w_sense_fall - w_senseb_rise)
compose lat_skew   values (r_lat_rise - r_latb_fall) (r_lat_fall - r_latb_rise)
+ (w_lat_rise - w_latb_fall) (w_lat_fall - w_latb_rise)
compose delays     values vecmax(abs(read_ns[0,17] - table_ns[0,17]))
+ vecmax(abs(write_ns - table_w_ns))

let set_csl_gap_ns    = vecmin(set_csl) * 1e9
let trim_sense_gap_ns = vecmin(trim_sense) * 1e9
let eq_trim_gap_ns    = vecmin(eq_trim) * 1e9
let skew_trim_ps      = vecmax(abs(trim_skew)) * 1e12
let skew_sense_ps     = vecmax(abs(sense_skew)) * 1e12
let skew_lat_en_ps    = vecmax(abs(lat_skew)) * 1e12
compose wen_peaks  values r_wzero_peak r_wone_peak
let read_wen_peak_mv  = vecmax(wen_peaks) * 1e3
let write_zero_peak_mv = w_wzero_peak * 1e3
let write_set_peak_mv = w_set_peak * 1e3
let control_delay_ns  = vecmax(delays)
compose eq_edges   values (r_eq_fall_lo - r_eq_fall_hi) (r_eq_rise_hi - r_eq_rise_lo)
let eq_edge_ns        = vecmin(eq_edges) * 1e9
echo "set_csl_gap_ns = $&set_csl_gap_ns"
echo "trim_sense_gap_ns = $&trim_sense_gap_ns"
echo "eq_trim_gap_ns = $&eq_trim_gap_ns"
echo "skew_trim_ps = $&skew_trim_ps"
echo "skew_sense_ps = $&skew_sense_ps"
echo "skew_lat_en_ps = $&skew_lat_en_ps"
echo "read_wen_peak_mv = $&read_wen_peak_mv"
echo "write_zero_peak_mv = $&write_zero_peak_mv"
echo "write_set_peak_mv = $&write_set_peak_mv"
echo "control_delay_ns = $&control_delay_ns"
echo "eq_edge_ns = $&eq_edge_ns"
.endc
.end
