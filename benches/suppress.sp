dufel-servo suppression of a load-mismatch offset
.include cells/channel.spice
.include benches/fixture.spice

* loop closed
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 channel

* loop open: the steering drains go to a bench level in place of the loads
iref_open vdd iref_open 50u
xopen vdd 0 rfp rfn lop lon bbp_open bbn_open iref_open trim0 trim1 trim2 trim3 trim4
+ steer_p steer_n bbp_open bbn_open ota_p ota_n ota_p ota_n cmfb cmfb channel_open
vsteer_p steer_p 0 {vdd-0.8}
vsteer_n steer_n 0 {vdd-0.8}
cload_open bbp_open bbn_open 2p

* load mismatch: an rhigh across each BBP load, switched in by its series resistor
xmis vdd mis 0 rhigh w=1u l=26u
rmis mis bbp 1e12
xmis_open vdd mis_open 0 rhigh w=1u l=26u
rmis_open mis_open bbp_open 1e12

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
op
let closed0 = v(bbp)-v(bbn)
let open0 = v(bbp_open)-v(bbn_open)
alter rmis=1m
alter rmis_open=1m
op
let injected = v(bbp_open)-v(bbn_open)-op1.open0
let left = v(bbp)-v(bbn)-op1.closed0
let injected_mv = injected*1e3
let left_mv = left*1e3
let suppression_db = db(injected/left)
print injected_mv left_mv suppression_db
.endc
