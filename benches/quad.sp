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
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel


* quadrature products for the 10 MHz and 5.25 GHz amplitudes, as in the gain bench
bbb_i bb_i 0 v=(v(bbp)-v(bbn))*sin(2*pi*10e6*time)
bbb_q bb_q 0 v=(v(bbp)-v(bbn))*cos(2*pi*10e6*time)
brf_i rf_i 0 v=(v(rfp)-v(rfn))*sin(2*pi*5.25e9*time)
brf_q rf_q 0 v=(v(rfp)-v(rfn))*cos(2*pi*5.25e9*time)

* One settled 10 MHz period from 20 ns. At fast on the schematics it read the same
* maxima as the vce bench's 100 to 200 ns window, within 0.1 mV.
* The operating point comes from the supply sweep, from 3.3 V, since the bench runs at 3.6 V
* only. With the quad extracted, the gm_stage on its schematic and the bias cell's RF core
* release, the sweep's first point found no operating point at fast from 2.5, 2.75 and 3.0 V,
* and found one from 2.0, 2.25 and 3.3 V (3.3 V also at tt and slow).
.control
set project = $ROOT
set solve_from = 3.3
source $project/benches/solve.ngspice
save bb_i bb_q rf_i rf_q bbp bbn xdut.xcore.cp xdut.xcore.cn xdut.xcore.xquad.x xdut.xcore.xquad.mid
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

* conversion gain through the quad at this bench's 20 mV RF, which a quad that stops
* commutating loses
meas tran bbi integ v(bb_i) from=20n to=120n
meas tran bbq integ v(bb_q) from=20n to=120n
meas tran rfi integ v(rf_i) from=20n to=120n
meas tran rfq integ v(rf_q) from=20n to=120n
let gain_db = db(sqrt(bbi^2+bbq^2)/sqrt(rfi^2+rfq^2))
print gain_db
.endc
