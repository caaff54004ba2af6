dufel-servo output noise added by the offset loop, a .noise estimate with the LO static
.include cells/channel.spice
.include benches/fixture.spice
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel

* the same channel with its steering drains off the loads, so the loop adds nothing
iref_open vdd iref_open 50u
xopen vdd 0 rfp rfn lop lon bbp_open bbn_open iref_open trim0 trim1 trim2 trim3 trim4 pd fast
+ steer_p steer_n bbp_open bbn_open ota_p ota_n ota_p ota_n cmfb cmfb tail tail gap gap channel_open
vsteer_p vdd steer_p 0.8
vsteer_n vdd steer_n 0.8
cload_open bbp_open bbn_open 2p

.control
set project = $ROOT
source $project/benches/solve.ngspice
alter @vrfp[acmag]=1
noise v(bbp,bbn) vrfp lin 3 0.99meg 1.01meg
noise v(bbp_open,bbn_open) vrfp lin 3 0.99meg 1.01meg
let density_nv = noise1.onoise_spectrum[1]*1e9
let density_open_nv = noise3.onoise_spectrum[1]*1e9
let penalty_db = db(noise1.onoise_spectrum[1]/noise3.onoise_spectrum[1])
print density_nv density_open_nv penalty_db
.endc
