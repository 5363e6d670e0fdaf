* ---------------------------------------------------------------------------
* equalizer.sp      bitline precharge and equalize
* ---------------------------------------------------------------------------

.subckt equalizer bl blb eq eq_b vblp vss

* shorting device
* The trim stores any split left at EQ fall, but it must not still be moving
* then: 6 um left 38 mV at ss_cold and the trim missed 1 mV, 10 um leaves 1 mV.
xshort  bl   eq    blb   vss  sg13_lv_nmos  w=10.0u  l=0.13u

* precharge to VBLP
* holds the common mode, which the trim does not store and which costs signal
xpre    bl   eq    vblp  vss  sg13_lv_nmos  w=1.5u  l=0.13u
xpreb   blb  eq    vblp  vss  sg13_lv_nmos  w=1.5u  l=0.13u

* injection dummies
* Turned on by eq_b as EQ falls, they take back the channel and overlap
* charge that the equalizer leaves on each bitline. 5.5 um a side is the
* same share of the switched width as in the first cut.
xdum    bl   eq_b  bl    vss  sg13_lv_nmos  w=5.5u  l=0.13u
xdumb   blb  eq_b  blb   vss  sg13_lv_nmos  w=5.5u  l=0.13u

.ends equalizer
