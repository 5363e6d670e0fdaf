* ---------------------------------------------------------------------------
* column_select.sp      column transfer gates, I/O precharge, write driver
* ---------------------------------------------------------------------------

.subckt column_select bl blb io iob csl iopre_b write_zero write_one vdd vss

* transfer gates
* Sized with the write driver to overturn a latched pair at sf_cold. A read
* is not disturbed by the width, since 50 fF of I/O line against 310 fF of
* bitline limits the kick on the low bitline to about 0.1 V.
xpass    io     csl      bl     vss  sg13_lv_nmos  w=3.00u  l=0.13u
xpassb   iob    csl      blb    vss  sg13_lv_nmos  w=3.00u  l=0.13u

* I/O precharge and equalize
* 0.5 um still recharges 50 fF of I/O line well within the 13.75 ns precharge
* window. Its gates kick the floating lines less far above VDD as they turn
* off, which costs about 40 ps of sense time at ss_cold against 1 um.
xpre     io     iopre_b  vdd    vdd  sg13_lv_pmos  w=0.50u  l=0.13u
xpreb    iob    iopre_b  vdd    vdd  sg13_lv_pmos  w=0.50u  l=0.13u
xequ     io     iopre_b  iob    vdd  sg13_lv_pmos  w=0.50u  l=0.13u

* write driver, io low for a 0 and iob low for a 1
* Single devices whose gates combine wen and the data bit. A wen and data
* stack left its middle node floating, and a data edge while wen was low
* kicked it 0.25 V below ground. 3 um pulls as hard as the two 6 um did.
xwzero   io     write_zero  vss    vss  sg13_lv_nmos  w=3.00u  l=0.13u
xwone    iob    write_one   vss    vss  sg13_lv_nmos  w=3.00u  l=0.13u

.ends column_select
