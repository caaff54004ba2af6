dufel-servo start-up from zero charge on a supply ramp, LO static
.include cells/channel.spice
.param ramp=1u iref_delay=0 code=16 lo_dc=0.3
.param iref_on={iref_delay > 0 ? ramp+iref_delay : 0}
.param settle_from={max(ramp, iref_on)}
.param stop={settle_from+100u}

* supply ramp, sensed at the channel's VDD pin
* The dc value is for any operating point: a bare PWL would solve it at 0 V.
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsense vdd vdd_dut 0

* IREF from a PMOS mirror on the ramping supply, so IREF never rises above VDD
* Long devices hold the 1:1 copy to about a percent at every corner.
iref_bias iref_gate 0 dc 50u pulse(0 50u {iref_on} 10n 10n 1 2)
.include benches/ramp_fixture.spice

* mode pins low (operation, normal mode) through 1 kohm
rpd pd 0 1k
rfast fast 0 1k

xdut vdd_dut 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel
cload bbp bbn 2p

* bench times in microseconds, as node voltages for the control block
vsettle_from settle_from 0 {settle_from*1e6}
vstop stop 0 {stop*1e6}

vlate late 0 {iref_delay > 0 ? 1 : 0}

.tran 10n {stop} 0 50n uic

.control
set project = $ROOT
source $project/benches/vce_save.ngspice
save $vce_nodes

* At reltol 1e-4, before the bias cell's release sequence, a late IREF stopped 3 to 5 of 10 fast
* runs on a too-small timestep, about 145 ns after IREF, where the tail current came up ahead
* of the quad's base bias and drove the gm_stage's transistors into saturation within 10 ns.
* Tighter, the step control follows that edge. Ramps with IREF present stay at the deck's
* tolerance, at half the time.
let late_iref = @vlate[dc]
if late_iref > 0.5
  option reltol=1e-5
end
save bbp bbn vdd iref settle_from stop vsense#branch @n.xmout.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xbias.xmp18.nsg13_hv_pmos[ids]
+ @q.xdut.xcore.xbias.xqa1.qnpn13g2[ic] @q.xdut.xcore.xbias.xqa2.qnpn13g2[ic] @q.xdut.xcore.xbias.xqa3.qnpn13g2[ic] @q.xdut.xcore.xbias.xqa4.qnpn13g2[ic]
+ @q.xdut.xcore.xbias.xqa5.qnpn13g2[ic] @q.xdut.xcore.xbias.xqa6.qnpn13g2[ic] @q.xdut.xcore.xbias.xqa7.qnpn13g2[ic] @q.xdut.xcore.xbias.xqa8.qnpn13g2[ic]
run
let final = length(time)-1
let ran_us = time[final]*1e6
let stop_us = v(stop)[final]

* A transient that stopped early prints no figure, so the row fails.
if ran_us < stop_us-0.001
  echo "transient stopped at $&ran_us us of $&stop_us"
else
  * both bands around the fixed common mode and the final supply current
  let vcm = (v(bbp)+v(bbn))/2
  let target = v(vdd)[final]-0.8
  let idd = i(vsense)
  let idd_end = idd[final]
  let outside = (abs(vcm-target) gt 0.03) or (abs(idd-idd_end) gt 0.02*abs(idd_end))

  * last sample outside either band, after the later of the ramp and IREF
  let last_out_us = vecmax(time*outside)*1e6
  let after_us = last_out_us-v(settle_from)[final]
  let settle_us = (after_us+abs(after_us))/2
  let vcm_error_mv = (vcm[final]-target)*1e3
  let idd_ma = idd_end*1e3
  let iref_ua = @n.xmout.nsg13_hv_pmos[ids][final]*1e6
  let iref_above_vdd_mv = vecmax(v(iref)-v(vdd))*1e3

  * Q1 is eight instances in parallel
  let q1 = @q.xdut.xcore.xbias.xqa1.qnpn13g2[ic]+@q.xdut.xcore.xbias.xqa2.qnpn13g2[ic]+@q.xdut.xcore.xbias.xqa3.qnpn13g2[ic]+@q.xdut.xcore.xbias.xqa4.qnpn13g2[ic]
  let q1 = q1+@q.xdut.xcore.xbias.xqa5.qnpn13g2[ic]+@q.xdut.xcore.xbias.xqa6.qnpn13g2[ic]+@q.xdut.xcore.xbias.xqa7.qnpn13g2[ic]+@q.xdut.xcore.xbias.xqa8.qnpn13g2[ic]
  let q1_ua = q1[final]*1e6
  let startup_ua = @n.xdut.xcore.xbias.xmp18.nsg13_hv_pmos[ids][final]*1e6
  print settle_us vcm_error_mv idd_ma iref_ua iref_above_vdd_mv q1_ua startup_ua

  * every npn13G2's collector-emitter voltage over the whole run, the ramp included
  source $project/benches/vce_read.ngspice
  meas tran vce_max_v max vce
  meas tran vce_gm_v max vce_gm
  meas tran vce_quad_v max vce_quad
  meas tran vce_bias_v max vce_bias
  print vce_max_v vce_gm_v vce_quad_v vce_bias_v
end
.endc
