* ---------------------------------------------------------------------------
* control_buffers.sp      kit-cell drivers for the column control lines
* ---------------------------------------------------------------------------

.subckt control_buffers eq_in trim_in sense_in set_in lat_en_in csl_in iopre_in wen_in din_in
+ eq eq_b trim trim_b sense sense_b set lat_en lat_en_b csl iopre_b write_zero write_one vdd vss

* equalize
* inv_2 pair for the equalizer gate and its wire (about 30 fF), so EQ falls
* in 0.10 ns at ss_cold, inside the 0.15 ns edge that the trim window is
* timed with. The lone inv_1 on eq_b is slowed by the injection dummies, so
* they turn on just after EQ is down.
xeq1       eq_n       eq_in      vdd  vss  sg13g2_inv_2
xeq2       eq         eq_n       vdd  vss  sg13g2_inv_2
xeqb       eq_b       eq_in      vdd  vss  sg13g2_inv_1

* trim switches
* A complement pair is two inverters against one. The first of the two is
* inv_4 and the lone one inv_1, so the one-stage path is as slow as the
* two-stage one. Into the 2 um switch pairs (about 13 fF a line) the 50%
* crossings stay within 9 ps from tt to ss_cold in the sequencer bench.
xtrim1     trim_n     trim_in    vdd  vss  sg13g2_inv_4
xtrim2     trim       trim_n     vdd  vss  sg13g2_inv_2
xtrimb     trim_b     trim_in    vdd  vss  sg13g2_inv_1

* cross-couple switches
* same kit cells as the trim switches, into the 1 um switch pairs
xsense1    sense_n    sense_in   vdd  vss  sg13g2_inv_4
xsense2    sense      sense_n    vdd  vss  sg13g2_inv_2
xsenseb    sense_b    sense_in   vdd  vss  sg13g2_inv_1

* set foot
* buf_1 for the foot NMOS gate, its wire and the CSL gate (about 12 fF). The
* pair takes more than a nanosecond to resolve, so the slower edge costs
* nothing.
xset       set        set_in     vdd  vss  sg13g2_buf_1

* restore latch enables
* lat_en_b carries the PMOS enable (about 14 fF against 11 fF on lat_en).
* That extra load slows the one-stage path enough with inv_1 throughout,
* within 21 ps of lat_en at ss_cold.
xlat1      lat_n      lat_en_in  vdd  vss  sg13g2_inv_1
xlat2      lat_en     lat_n      vdd  vss  sg13g2_inv_1
xlatb      lat_en_b   lat_en_in  vdd  vss  sg13g2_inv_1

* column select
* SET falls and CSL rises on the same clock edge, so CSL is gated by the SET
* line itself and rises only once the foot is off. The gate drives the two
* transfer-gate NMOS (about 12 fF) without a buffer, whose delay it makes up
* with its slower edge.
xcslgate   csl        set        csl_in     vdd  vss  sg13g2_nor2b_1

* I/O precharge
* inv_1 for the precharge and equalize PMOS (about 6 fF)
xiopre     iopre_b    iopre_in   vdd  vss  sg13g2_inv_1

* write driver gates
* The data bit is combined with wen here, so it may change at any time while
* wen is low. Each output drives one 3 um pull-down (about 8 fF).
xwzero     write_zero din_in     wen_in     vdd  vss  sg13g2_nor2b_1
xwone      write_one  din_in     wen_in     vdd  vss  sg13g2_and2_1

.ends control_buffers
