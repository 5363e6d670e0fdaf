energy per column access from every column supply

* ---------------------------------------------------------------------------
* energy.sp      supply energy of each of four accesses
* ---------------------------------------------------------------------------

.include benches/phases.inc
.include benches/four_accesses.inc

.param t_stop  = {t_start + 4*t_access + 1n}

.csparam t_first = {t_start}
.csparam span    = {t_access}
.csparam stop_cs = {t_stop}

* ---------------------------------------------------------------------------
* measurement
* ---------------------------------------------------------------------------
* VDD, VPP and VBLP feed the column alone; the sequencer is logic in
* co-simulation and draws nothing here. I/O recharge falls inside each access.
.control
set num_threads=1
save v(vdd) v(vpp) v(vblp_s) i(vdd) i(vpp) i(vblps)
tran 100p $&stop_cs 0 1n uic

let core_power = -v(vdd) * i(vdd)
let wordline_power = -v(vpp) * i(vpp)
let precharge_power = -v(vblp_s) * i(vblps)
let power = core_power + wordline_power + precharge_power
let access = 0
while access < 4
  let from = t_first + access * span
  let to = from + span
  meas tran joules integ power from=$&from to=$&to
  meas tran core_joules integ core_power from=$&from to=$&to
  meas tran wordline_joules integ wordline_power from=$&from to=$&to
  meas tran precharge_joules integ precharge_power from=$&from to=$&to
  let energy_pj = joules * 1e12
  echo "energy_pj = $&energy_pj"
  let vdd_pj = core_joules * 1e12
  let vpp_pj = wordline_joules * 1e12
  let vblp_pj = precharge_joules * 1e12
  echo "access $&access from VDD $&vdd_pj pJ, VPP $&vpp_pj pJ, VBLP $&vblp_pj pJ"
  let access = access + 1
end
.endc
.end
