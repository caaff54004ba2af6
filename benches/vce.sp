dufel-servo npn13G2 junction voltages and common-mode ripple, LO and RF running
.include cells/channel.spice
.include benches/fixture.spice
.param lo_dc=0 lo_amp=0.3 rf_amp=20m
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel

* The bias npn13G2 (gm_stage XQB, switch_quad XQR, bias_cell Q1 to Q9) are
* diode-connected, so their Vce is one Vbe and their Vbc is zero.
* Everything is read over one settled 10 MHz baseband period from 20 ns, as in the gain
* bench, because the outputs take several nanoseconds to settle from the operating point.
.control
set project = $ROOT
source $project/benches/solve.ngspice
save bbp bbn lop lon xdut.xcore.cp xdut.xcore.cn xdut.xcore.xgm.bp xdut.xcore.xgm.bn
+ xdut.xcore.xgm.ep1 xdut.xcore.xgm.ep2 xdut.xcore.xgm.ep3 xdut.xcore.xgm.ep4
+ xdut.xcore.xgm.en1 xdut.xcore.xgm.en2 xdut.xcore.xgm.en3 xdut.xcore.xgm.en4
+ xdut.xcore.xgm.nb1 xdut.xcore.xgm.nb2 xdut.xcore.xquad.x xdut.xcore.xquad.mid
tran 2p 120n 0 4p

let cp = v(xdut.xcore.cp)
let cn = v(xdut.xcore.cn)

* collector-emitter, the larger of two is (a + b + |a - b|) / 2
let vce = cp-v(xdut.xcore.xgm.ep1)
let next = cp-v(xdut.xcore.xgm.ep2)
let vce = (vce+next+abs(vce-next))/2
let next = cp-v(xdut.xcore.xgm.ep3)
let vce = (vce+next+abs(vce-next))/2
let next = cp-v(xdut.xcore.xgm.ep4)
let vce = (vce+next+abs(vce-next))/2
let next = cn-v(xdut.xcore.xgm.en1)
let vce = (vce+next+abs(vce-next))/2
let next = cn-v(xdut.xcore.xgm.en2)
let vce = (vce+next+abs(vce-next))/2
let next = cn-v(xdut.xcore.xgm.en3)
let vce = (vce+next+abs(vce-next))/2
let next = cn-v(xdut.xcore.xgm.en4)
let vce = (vce+next+abs(vce-next))/2
let vce_gm = vce
let vce = v(bbp)-cp
let next = v(bbn)-cp
let vce = (vce+next+abs(vce-next))/2
let next = v(bbp)-cn
let vce = (vce+next+abs(vce-next))/2
let next = v(bbn)-cn
let vce = (vce+next+abs(vce-next))/2
let vce_quad = vce
let next = vce_gm
let vce = (vce+next+abs(vce-next))/2
let next = v(xdut.xcore.xgm.nb1)-v(xdut.xcore.xgm.nb2)
let vce = (vce+next+abs(vce-next))/2
let next = v(xdut.xcore.xquad.x)-v(xdut.xcore.xquad.mid)
let vce = (vce+next+abs(vce-next))/2
meas tran vce_max_v max vce from=20n to=120n
meas tran vce_gm_v max vce_gm from=20n to=120n
meas tran vce_quad_v max vce_quad from=20n to=120n

* base-collector, positive when forward-biased
let vbc_gm = v(xdut.xcore.xgm.bp)-cp
let next = v(xdut.xcore.xgm.bn)-cn
let vbc_gm = (vbc_gm+next+abs(vbc_gm-next))/2
let vbc_quad = v(lop)-v(bbp)
let next = v(lon)-v(bbn)
let vbc_quad = (vbc_quad+next+abs(vbc_quad-next))/2
let next = v(lon)-v(bbp)
let vbc_quad = (vbc_quad+next+abs(vbc_quad-next))/2
let next = v(lop)-v(bbn)
let vbc_quad = (vbc_quad+next+abs(vbc_quad-next))/2
let vbc = (vbc_gm+vbc_quad+abs(vbc_gm-vbc_quad))/2
meas tran vbc_max_v max vbc from=20n to=120n
meas tran vbc_gm_v max vbc_gm from=20n to=120n
meas tran vbc_quad_v max vbc_quad from=20n to=120n

* common-mode ripple at 2 f_LO (10.48 GHz), peak to peak of that component,
* from quadrature integrals over 1048 whole cycles
let cm_out = (v(bbp)+v(bbn))/2
let cm_lo = (v(lop)+v(lon))/2
let cm_emitter = (cp+cn)/2
let cosine = cos(2*pi*10.48e9*time)
let sine = sin(2*pi*10.48e9*time)
let out_c = cm_out*cosine
let out_s = cm_out*sine
let lo_c = cm_lo*cosine
let lo_s = cm_lo*sine
let emitter_c = cm_emitter*cosine
let emitter_s = cm_emitter*sine
meas tran out_ci integ out_c from=20n to=120n
meas tran out_si integ out_s from=20n to=120n
meas tran lo_ci integ lo_c from=20n to=120n
meas tran lo_si integ lo_s from=20n to=120n
meas tran emitter_ci integ emitter_c from=20n to=120n
meas tran emitter_si integ emitter_s from=20n to=120n
let ripple_out_mv = 4e3*sqrt(out_ci^2+out_si^2)/100e-9
let ripple_lo_mv = 4e3*sqrt(lo_ci^2+lo_si^2)/100e-9
let ripple_cpcn_mv = 4e3*sqrt(emitter_ci^2+emitter_si^2)/100e-9

* common-mode excursion over the whole period, baseband included
meas tran out_swing pp cm_out from=20n to=120n
let cm_swing_mv = out_swing*1e3
print ripple_out_mv ripple_lo_mv ripple_cpcn_mv cm_swing_mv
.endc
