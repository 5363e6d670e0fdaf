* ---------------------------------------------------------------------------
* equalizer.sp      bitline precharge and equalize
* ---------------------------------------------------------------------------

.subckt equalizer bl blb eq eq_b vblp vss

* shorting device
* wide because at ss_cold its gate overdrive is only VDD/2 above VBLP
xshort  bl   eq    blb   vss  sg13_lv_nmos  w=16.0u  l=0.13u

* precharge to VBLP
xpre    bl   eq    vblp  vss  sg13_lv_nmos  w=4.0u   l=0.13u
xpreb   blb  eq    vblp  vss  sg13_lv_nmos  w=4.0u   l=0.13u

* injection dummies
* Turned on by eq_b as EQ falls, they take back the channel and overlap
* charge that the equalizer leaves on each bitline, about 43 mV at ff_hot
* without them. 10 um a side brings the common-mode step within 10 mV.
xdum    bl   eq_b  bl    vss  sg13_lv_nmos  w=10.0u  l=0.13u
xdumb   blb  eq_b  blb   vss  sg13_lv_nmos  w=10.0u  l=0.13u

.ends equalizer
