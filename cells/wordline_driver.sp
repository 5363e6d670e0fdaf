* ---------------------------------------------------------------------------
* wordline_driver.sp      VDD to VPP level shifter and wordline inverter
* ---------------------------------------------------------------------------

.subckt wordline_driver in wl vdd vpp vss

* input inverter
xinvp    in_b      in        vdd      vdd  sg13_lv_pmos  w=2.00u   l=0.13u
xinvn    in_b      in        vss      vss  sg13_lv_nmos  w=1.00u   l=0.13u

* cross-coupled loads
* Narrow so that the cascoded pull-downs win at sf_cold with a 3.6 V rail.
* Short, so that little gate hangs on the select nodes: a falling select
* node kicks the other one less far below ground through the load's gate,
* and select_b rises sooner as WL falls, which cuts the output stage's
* crowbar current.
xloada   select_b  select    vpp      vpp  sg13_hv_pmos  w=0.15u   l=0.50u
xloadb   select    select_b  vpp      vpp  sg13_hv_pmos  w=0.15u   l=0.50u

* cascoded pull-downs
* The input devices are lv because the cascode gates at VDD hold their drains
* below VDD less one hv threshold. The cascodes carry only VDD of gate drive.
* Two fingers share one drain, which halves the junction on the select nodes
* that swing to VPP. The select_b side at 2.2 um pulls select_b down past the
* output pull-down's threshold in time for WL to reach 50 % within 1 ns at
* fs_hot. The select side at 2.5 um raises select_b early as WL falls.
xcasa    select_b  vdd       foota    vss  sg13_hv_nmos  w=2.20u   l=0.50u  ng=2
xina     foota     in        vss      vss  sg13_lv_nmos  w=1.50u   l=0.13u
xcasb    select    vdd       footb    vss  sg13_hv_nmos  w=2.50u   l=0.50u  ng=2
xinb     footb     in_b      vss      vss  sg13_lv_nmos  w=1.50u   l=0.13u

* wordline inverter
* An hv inverter on select_b. Its pull-down has VPP of gate drive, so WL is
* below the access threshold before the next EQ at ss, 105 C, 1.08 V and
* VPP 3.6 V. It sees VPP across drain and source while WL is high. It is
* drawn at 0.30 um, the hv model's least width, because more width only
* adds junction on WL and gate on select_b, both charged to VPP. The
* pull-up is kept at 0.4 um, enough for one cell and 20 fF.
xoutp    wl        select_b  vpp      vpp  sg13_hv_pmos  w=0.40u   l=0.50u
xoutd    wl        select_b  vss      vss  sg13_hv_nmos  w=0.30u   l=0.50u

* early pull-down
* Driven from in_b, so WL starts to fall one level-shifter delay before
* select_b has risen. Small, because it only fights the pull-up until then
* and its drain junction on WL is charged to VPP in every access.
xoutc    wl        vdd       outfoot  vss  sg13_hv_nmos  w=0.60u   l=0.50u  ng=2
xoutn    outfoot   in_b      vss      vss  sg13_lv_nmos  w=0.40u   l=0.13u

.ends wordline_driver
