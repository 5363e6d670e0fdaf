* ---------------------------------------------------------------------------
* bitcell.sp      1T1C cell with MIM store
* ---------------------------------------------------------------------------

.subckt bitcell bl wl vss

* access device
* 0.5 um still restores a 1 to 97% or more within the row cycle at ss_cold.
* Narrower than the first 0.6 um for less channel charge against a stored 0.
xaccess  bl   wl   sn   vss  sg13_hv_nmos  w=0.50u  l=0.50u  ng=1

* store, plate at vss
xstore   sn   vss  cap_cmim  w=6.85u  l=6.85u

.ends bitcell
