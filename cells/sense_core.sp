* ---------------------------------------------------------------------------
* sense_core.sp      equalizer, sense amplifier and restore latch
* ---------------------------------------------------------------------------

.subckt sense_core bl blb eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd vss

xeq   bl  blb  eq  eq_b  vblp  vss                          equalizer
xsa   bl  blb  trim  trim_b  sense  sense_b  set  vdd  vss  offset_trim_sa
xlat  bl  blb  lat_en  lat_en_b  vdd  vss                   restore_latch

.ends sense_core
