dufel-servo power-down current and npn13G2 voltages, PD driven high and then undriven, IREF applied, LO static
.include cells/channel.spice
.include benches/fixture.spice

* The fixture's own PD source is set to the undriven pin (1 Mohm to mid-rail) and the bench
* drives the pin through 1 kohm on top of it: low for the operating point, high from 1 us,
* released at 21 us. The fixture feeds IREF from vdd, so the channel's VDD pin is read
* through a sense source of its own.
.param pd=0.5 pd_r=1meg
vsense vdd vdd_dut 0
vpin pd pd_pin 0
xdut vdd_dut 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd_pin fast channel

* PD driver, a level on the supply behind a conductance that falls to zero at release
vdrive_level drive_level 0 pwl(0 0 1u 0 1.01u 1)
vdrive_g drive_g 0 pwl(0 1m 21u 1m 21.01u 0)
bdrive pd 0 i=(v(pd)-v(vdd)*v(drive_level))*v(drive_g)

.control
set project = $ROOT
source $project/benches/solve.ngspice
source $project/benches/vce_save.ngspice
save $vce_nodes
save vsense#branch vpin#branch pd vdd
+ xdut.xcore.itail xdut.xcore.igm xdut.xcore.iquad xdut.xcore.iota xdut.xcore.icm xdut.tail xdut.gap
+ xdut.xcore.xbias.pg xdut.xcore.xbias.tg
tran 10n 41u

* each phase averaged over its last 5 us
meas tran driven avg i(vsense) from=16u to=21u
meas tran undriven avg i(vsense) from=36u to=41u
meas tran pd_undriven_v avg v(pd) from=36u to=41u
let idd_ua = driven*1e6
let float_ua = undriven*1e6

* The pull-up carries the most with the pin driven low, at the operating point.
let pull_ua = -i(vpin)[0]*1e6

* the highest NMOS bias line and the lowest PMOS gate line below VDD, PD driven high
let nmos_lines = v(xdut.xcore.itail)
foreach line xcore.igm xcore.iquad xcore.iota xcore.icm tail gap
  let next = v(xdut.$line)
  let nmos_lines = (nmos_lines+next+abs(nmos_lines-next))/2
end
let pmos_lines = v(vdd)-v(xdut.xcore.xbias.pg)
let next = v(vdd)-v(xdut.xcore.xbias.tg)
let pmos_lines = (pmos_lines+next+abs(pmos_lines-next))/2
meas tran nmos_line_v max nmos_lines from=16u to=21u
meas tran pmos_line_v max pmos_lines from=16u to=21u
let nmos_line_uv = nmos_line_v*1e6
let pmos_line_uv = pmos_line_v*1e6

* every npn13G2's collector-emitter voltage, from 1 us after PD rose to the end of the
* undriven phase
source $project/benches/vce_read.ngspice
meas tran vce_max_v max vce from=2u to=41u
meas tran vce_gm_v max vce_gm from=2u to=41u
meas tran vce_quad_v max vce_quad from=2u to=41u
meas tran vce_bias_v max vce_bias from=2u to=41u
print idd_ua float_ua pull_ua pd_undriven_v nmos_line_uv pmos_line_uv
print vce_max_v vce_gm_v vce_quad_v vce_bias_v
.endc
