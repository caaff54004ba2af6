dufel-servo largest npn13G2 collector-emitter voltage, LO and RF running
.include cells/channel.spice
.include benches/fixture.spice
.param lo_dc=0 lo_amp=0.3 rf_amp=20m
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 channel

* The bias_cell npn13G2 are diode-connected, so their Vce is one Vbe.
* the larger of two figures is (a + b + |a - b|) / 2
.control
save bbn bbp xdut.xcore.cn xdut.xcore.cp xdut.xcore.xgm.en1 xdut.xcore.xgm.en2 xdut.xcore.xgm.en3 xdut.xcore.xgm.en4 xdut.xcore.xgm.ep1 xdut.xcore.xgm.ep2 xdut.xcore.xgm.ep3 xdut.xcore.xgm.ep4 xdut.xcore.xgm.nb1 xdut.xcore.xgm.nb2 xdut.xcore.xquad.mid xdut.xcore.xquad.x
tran 2p 2n 0 4p
let vce_gm_p1_t = v(xdut.xcore.cp)-v(xdut.xcore.xgm.ep1)
let vce_gm_n1_t = v(xdut.xcore.cn)-v(xdut.xcore.xgm.en1)
let vce_gm_p2_t = v(xdut.xcore.cp)-v(xdut.xcore.xgm.ep2)
let vce_gm_n2_t = v(xdut.xcore.cn)-v(xdut.xcore.xgm.en2)
let vce_gm_p3_t = v(xdut.xcore.cp)-v(xdut.xcore.xgm.ep3)
let vce_gm_n3_t = v(xdut.xcore.cn)-v(xdut.xcore.xgm.en3)
let vce_gm_p4_t = v(xdut.xcore.cp)-v(xdut.xcore.xgm.ep4)
let vce_gm_n4_t = v(xdut.xcore.cn)-v(xdut.xcore.xgm.en4)
let vce_quad_1_t = v(bbp)-v(xdut.xcore.cp)
let vce_quad_2_t = v(bbn)-v(xdut.xcore.cp)
let vce_quad_3_t = v(bbp)-v(xdut.xcore.cn)
let vce_quad_4_t = v(bbn)-v(xdut.xcore.cn)
let vce_gm_bias_t = v(xdut.xcore.xgm.nb1)-v(xdut.xcore.xgm.nb2)
let vce_quad_bias_t = v(xdut.xcore.xquad.x)-v(xdut.xcore.xquad.mid)
meas tran vce_gm_p1 max vce_gm_p1_t from=1n to=2n
meas tran vce_gm_n1 max vce_gm_n1_t from=1n to=2n
meas tran vce_gm_p2 max vce_gm_p2_t from=1n to=2n
meas tran vce_gm_n2 max vce_gm_n2_t from=1n to=2n
meas tran vce_gm_p3 max vce_gm_p3_t from=1n to=2n
meas tran vce_gm_n3 max vce_gm_n3_t from=1n to=2n
meas tran vce_gm_p4 max vce_gm_p4_t from=1n to=2n
meas tran vce_gm_n4 max vce_gm_n4_t from=1n to=2n
meas tran vce_quad_1 max vce_quad_1_t from=1n to=2n
meas tran vce_quad_2 max vce_quad_2_t from=1n to=2n
meas tran vce_quad_3 max vce_quad_3_t from=1n to=2n
meas tran vce_quad_4 max vce_quad_4_t from=1n to=2n
meas tran vce_gm_bias max vce_gm_bias_t from=1n to=2n
meas tran vce_quad_bias max vce_quad_bias_t from=1n to=2n
let vce_max_v = vce_gm_p1
let vce_max_v = (vce_max_v+vce_gm_n1+abs(vce_max_v-vce_gm_n1))/2
let vce_max_v = (vce_max_v+vce_gm_p2+abs(vce_max_v-vce_gm_p2))/2
let vce_max_v = (vce_max_v+vce_gm_n2+abs(vce_max_v-vce_gm_n2))/2
let vce_max_v = (vce_max_v+vce_gm_p3+abs(vce_max_v-vce_gm_p3))/2
let vce_max_v = (vce_max_v+vce_gm_n3+abs(vce_max_v-vce_gm_n3))/2
let vce_max_v = (vce_max_v+vce_gm_p4+abs(vce_max_v-vce_gm_p4))/2
let vce_max_v = (vce_max_v+vce_gm_n4+abs(vce_max_v-vce_gm_n4))/2
let vce_max_v = (vce_max_v+vce_quad_1+abs(vce_max_v-vce_quad_1))/2
let vce_max_v = (vce_max_v+vce_quad_2+abs(vce_max_v-vce_quad_2))/2
let vce_max_v = (vce_max_v+vce_quad_3+abs(vce_max_v-vce_quad_3))/2
let vce_max_v = (vce_max_v+vce_quad_4+abs(vce_max_v-vce_quad_4))/2
let vce_max_v = (vce_max_v+vce_gm_bias+abs(vce_max_v-vce_gm_bias))/2
let vce_max_v = (vce_max_v+vce_quad_bias+abs(vce_max_v-vce_quad_bias))/2
print vce_max_v
.endc
