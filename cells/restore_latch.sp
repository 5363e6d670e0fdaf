* ---------------------------------------------------------------------------
* restore_latch.sp      cross-coupled bitline restore latch
* ---------------------------------------------------------------------------

.subckt restore_latch bl blb lat_en lat_en_b vdd vss

* NMOS pair
* 0.3 um long for matching, because the latch is not trimmed. Its 3 sigma
* offset is about 31 mV in the error budget, against 65 mV of weakest signal.
xn    bl     blb       sink    vss  sg13_lv_nmos  w=2.0u  l=0.3u
xnb   blb    bl        sink    vss  sg13_lv_nmos  w=2.0u  l=0.3u

* PMOS pair
* 1.5x the NMOS width for the lower hole mobility, so a 1 restores as fast as a 0
xp    bl     blb       source  vdd  sg13_lv_pmos  w=3.0u  l=0.3u
xpb   blb    bl        source  vdd  sg13_lv_pmos  w=3.0u  l=0.3u

* enables
* twice the pair widths, so the pair and not its enable sets the restore rate
xfoot sink   lat_en    vss     vss  sg13_lv_nmos  w=4.0u  l=0.13u
xhead source lat_en_b  vdd     vdd  sg13_lv_pmos  w=8.0u  l=0.13u

.ends restore_latch
