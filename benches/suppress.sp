dufel-servo suppression of a load-mismatch offset
.include cells/channel.spice
.include benches/fixture.spice

* loop closed
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel

* loop open: the steering drains go to a bench level in place of the loads
iref_open vdd iref_open 50u
xopen vdd 0 rfp rfn lop lon bbp_open bbn_open iref_open trim0 trim1 trim2 trim3 trim4 pd fast
+ steer_p steer_n bbp_open bbn_open ota_p ota_n ota_p ota_n cmfb cmfb tail tail gap gap channel_open
vsteer_p vdd steer_p 0.8
vsteer_n vdd steer_n 0.8
cload_open bbp_open bbn_open 2p

* load mismatch: an rhigh across one load, switched in by its series resistor
* 20 mV across the BBP load, then 50 mV of either sign for the steering range
xmis vdd mis 0 rhigh w=1u l=26u
rmis mis bbp 1e12
xmis_open vdd mis_open 0 rhigh w=1u l=26u
rmis_open mis_open bbp_open 1e12
xwide_p vdd wide_p 0 rhigh w=1u l=9.1u
rwide_p wide_p bbp 1e12
xwide_p_open vdd wide_p_open 0 rhigh w=1u l=9.1u
rwide_p_open wide_p_open bbp_open 1e12
xwide_n vdd wide_n 0 rhigh w=1u l=9.1u
rwide_n wide_n bbn 1e12
xwide_n_open vdd wide_n_open 0 rhigh w=1u l=9.1u
rwide_n_open wide_n_open bbn_open 1e12

* Each load state is solved from a nodeset of its own (benches/solve.ngspice). The deck's
* tolerances are set after each solve, since the supply sweep fails at them.
.control
set project = $ROOT
source $project/benches/solve.ngspice
option reltol=1e-6 vntol=1e-9 abstol=1e-12
op
let closed0 = v(bbp)-v(bbn)
let open0 = v(bbp_open)-v(bbn_open)

* saturation margin of the common-mode PMOS, the smaller of the two
let margin_p = abs(@n.xdut.xcore.xcm.xmp3.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xcm.xmp3.nsg13_hv_pmos[vdss])
let margin_n = abs(@n.xdut.xcore.xcm.xmp4.nsg13_hv_pmos[vds])-abs(@n.xdut.xcore.xcm.xmp4.nsg13_hv_pmos[vdss])
let cm_margin_v = (margin_p+margin_n-abs(margin_p-margin_n))/2
print cm_margin_v

* 20 mV
alter rmis=1m
alter rmis_open=1m
source $project/benches/solve.ngspice
alter rmis=1m
alter rmis_open=1m
option reltol=1e-6 vntol=1e-9 abstol=1e-12
op
let injected = v(bbp_open)-v(bbn_open)-op1.open0
let left = v(bbp)-v(bbn)-op1.closed0
let injected_mv = injected*1e3
let left_mv = left*1e3
let suppression_db = db(injected/left)
print injected_mv left_mv suppression_db
alter rmis=1e12
alter rmis_open=1e12

* +50 mV
alter rwide_p=1m
alter rwide_p_open=1m
source $project/benches/solve.ngspice
alter rwide_p=1m
alter rwide_p_open=1m
option reltol=1e-6 vntol=1e-9 abstol=1e-12
op
let plus_injected = v(bbp_open)-v(bbn_open)-op1.open0
let plus_left = v(bbp)-v(bbn)-op1.closed0
alter rwide_p=1e12
alter rwide_p_open=1e12

* -50 mV
alter rwide_n=1m
alter rwide_n_open=1m
source $project/benches/solve.ngspice
alter rwide_n=1m
alter rwide_n_open=1m
option reltol=1e-6 vntol=1e-9 abstol=1e-12
op
let minus_injected = v(bbp_open)-v(bbn_open)-op1.open0
let minus_left = v(bbp)-v(bbn)-op1.closed0
let minus_injected_mv = minus_injected*1e3
let minus_db = db(minus_injected/minus_left)
let plus_injected_mv = op3.plus_injected*1e3
let plus_db = db(op3.plus_injected/op3.plus_left)

* the smaller of the two is min(a, b) = (a + b - |a - b|) / 2
let range_db = (plus_db+minus_db-abs(plus_db-minus_db))/2
print plus_injected_mv minus_injected_mv plus_db minus_db range_db
.endc
