dufel-servo wake-up from power-down in fast mode, LO static
.include cells/channel.spice
.param ramp=1u pd_fall=4u fast_hold=5u window=30u code=16 lo_dc=0.3
.param fast_fall={pd_fall+fast_hold}
.param stop={pd_fall+window}

* supply ramp with PD high, sensed at the channel's VDD pin
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsense vdd vdd_dut 0

* IREF applied throughout, from a PMOS mirror that cannot rise above the supply
iref_bias iref_gate 0 dc 50u
.include benches/ramp_fixture.spice

* mode pins on the supply through 1 kohm, PD falling at pd_fall, FAST fast_hold later
vpd_level pd_level 0 pwl(0 1 {pd_fall} 1 {pd_fall+10n} 0)
vfast_level fast_level 0 pwl(0 1 {fast_fall} 1 {fast_fall+10n} 0)
bpd pd_s 0 v=v(vdd)*v(pd_level)
bfast fast_s 0 v=v(vdd)*v(fast_level)
rpd pd_s pd 1k
rfast fast_s fast 1k

xdut vdd_dut 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel
cload bbp bbn 2p

* bench times in microseconds, as node voltages for the control block
vpd_time pd_time 0 {pd_fall*1e6}
vfast_time fast_time 0 {fast_fall*1e6}
vstop stop 0 {stop*1e6}

* The start-up bench's tolerance, for the same step in every bias line at full supply.
.options reltol=1e-5
.tran 10n {stop} 0 50n uic

.control
set project = $ROOT
source $project/benches/vce_save.ngspice
save $vce_nodes
save bbp bbn vdd pd_time fast_time stop vsense#branch
run
let final = length(time)-1
let ran_us = time[final]*1e6
let stop_us = v(stop)[final]

* A transient that stopped early prints no figure, so the row fails.
if ran_us < stop_us-0.001
  echo "transient stopped at $&ran_us us of $&stop_us"
else
  let pd_us = v(pd_time)[final]
  let t_us = time*1e6
  let awake = t_us ge pd_us

  * power-down current before PD fell, and both bands after
  let pd_from = (pd_us-2)*1e-6
  let pd_to = (pd_us-0.1)*1e-6
  meas tran pd_supply avg i(vsense) from=$&pd_from to=$&pd_to
  let vcm = (v(bbp)+v(bbn))/2
  let target = v(vdd)[final]-0.8
  let offset = v(bbp)-v(bbn)
  let offset_end = offset[final]
  let cm_error = abs(vcm-target)*awake
  let offset_error = abs(offset-offset_end)*awake
  let outside = (cm_error gt 0.03) or (offset_error gt 0.001)

  * last sample outside either band, after PD fell
  let last_out_us = vecmax(t_us*outside)
  let after_us = last_out_us-pd_us
  let settle_us = (after_us+abs(after_us))/2

  * worst points of both traces after PD fell, and the offset's step when FAST fell
  let fast_us = v(fast_time)[final]
  let cm_worst_mv = vecmax(cm_error)*1e3
  let offset_worst_mv = vecmax(offset_error)*1e3
  let offset_end_mv = offset_end*1e3
  let late = t_us ge fast_us
  let offset_after_fast_mv = vecmax(offset_error*late)*1e3
  let cm_after_fast_mv = vecmax(cm_error*late)*1e3
  let pd_ua = pd_supply*1e6
  let idd_ma = i(vsense)[final]*1e3
  print settle_us cm_worst_mv offset_worst_mv cm_after_fast_mv offset_after_fast_mv offset_end_mv pd_ua idd_ma

  * every npn13G2's collector-emitter voltage from the moment PD fell to the end
  source $project/benches/vce_read.ngspice
  let pd_at = pd_us*1e-6
  meas tran vce_max_v max vce from=$&pd_at
  meas tran vce_gm_v max vce_gm from=$&pd_at
  meas tran vce_quad_v max vce_quad from=$&pd_at
  meas tran vce_bias_v max vce_bias from=$&pd_at
  print vce_max_v vce_gm_v vce_quad_v vce_bias_v
end
.endc
