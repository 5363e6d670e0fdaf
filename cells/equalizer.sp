* ---------------------------------------------------------------------------
* equalizer.sp      bitline precharge and equalize
* ---------------------------------------------------------------------------

.subckt equalizer bl blb eq eq_b vblp vss

* shorting device
* The trim stores any split left at EQ fall, but the untrimmed latch sees it
* too when the drawn pair resolves late. 10 um left 35 mV at ss_cold after a
* read on the drawn core, 16 um leaves 5 mV.
xshort  bl   eq    blb   vss  sg13_lv_nmos  w=16.0u  l=0.13u

* precharge to VBLP
* Holds the common mode, which the trim does not store and which costs signal.
* Kept narrow against the short, because it lifts the low bitline faster than
* it lowers the high one and so leaves a split of its own.
xpre    bl   eq    vblp  vss  sg13_lv_nmos  w=2.0u  l=0.13u
xpreb   blb  eq    vblp  vss  sg13_lv_nmos  w=2.0u  l=0.13u

* injection dummies
* Turned on by eq_b as EQ falls, they take back the channel and overlap
* charge that the equalizer leaves on each bitline. 9 um a side is the same
* share of the switched width as in the first cut.
xdum    bl   eq_b  bl    vss  sg13_lv_nmos  w=9.0u  l=0.13u
xdumb   blb  eq_b  blb   vss  sg13_lv_nmos  w=9.0u  l=0.13u

.ends equalizer
