dufel-servo conversion gain, 5.25 GHz RF to 10 MHz baseband
.include cells/channel.spice
.include benches/fixture.spice
.param lo_dc=0 lo_amp=0.3 rf_amp=2.83m
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel

* quadrature products for the 10 MHz and 5.25 GHz amplitudes
bbb_i bb_i 0 v=(v(bbp)-v(bbn))*sin(2*pi*10e6*time)
bbb_q bb_q 0 v=(v(bbp)-v(bbn))*cos(2*pi*10e6*time)
brf_i rf_i 0 v=(v(rfp)-v(rfn))*sin(2*pi*5.25e9*time)
brf_q rf_q 0 v=(v(rfp)-v(rfn))*cos(2*pi*5.25e9*time)

* One settled 10 MHz period from 20 ns. At fast on the schematics it read 22.248 dB
* against 22.249 dB over two periods from 100 ns.
.control
set project = $ROOT
source $project/benches/solve.ngspice
save bb_i bb_q rf_i rf_q
tran 2p 120n 0 4p
meas tran bbi integ v(bb_i) from=20n to=120n
meas tran bbq integ v(bb_q) from=20n to=120n
meas tran rfi integ v(rf_i) from=20n to=120n
meas tran rfq integ v(rf_q) from=20n to=120n
let gain_db = db(sqrt(bbi^2+bbq^2)/sqrt(rfi^2+rfq^2))
print gain_db
.endc
