dufel-servo switch_quad npn13G2 collector-emitter voltage, LO and RF running
* Only the switch_quad is listed in its configuration; the other blocks are the schematics below.
.include cells/bias_cell.spice
.include cells/gm_stage.spice
.include cells/switch_quad.spice
.include cells/cm_loop.spice
.include cells/offset_core.spice
.include cells/trim_dac.spice
.include cells/channel.spice
.include benches/fixture.spice
.param lo_dc=0 lo_amp=0.3 rf_amp=20m
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 channel


* One settled 10 MHz period from 20 ns. At fast on the schematics it read the same
* maxima as the vce bench's 100 to 200 ns window, within 0.1 mV.
.control
save bbp bbn xdut.xcore.cp xdut.xcore.cn xdut.xcore.xquad.x xdut.xcore.xquad.mid
tran 2p 120n 0 4p

* XQR, the base-bias diode, first; then the larger of two is (a + b + |a - b|) / 2
let vce = v(xdut.xcore.xquad.x)-v(xdut.xcore.xquad.mid)
foreach collector bbp bbn
  foreach emitter xdut.xcore.cp xdut.xcore.cn
    let next = v($collector)-v($emitter)
    let vce = (vce+next+abs(vce-next))/2
  end
end
meas tran vce_max_v max vce from=20n to=120n
.endc
