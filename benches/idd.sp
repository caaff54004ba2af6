dufel-servo supply current, LO static
.include cells/channel.spice
.include benches/fixture.spice
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel

.control
set project = $ROOT
source $project/benches/solve.ngspice
save vsupply#branch
tran 5n 3u
meas tran supply avg i(vsupply) from=2u to=3u
let idd_ma = -supply*1e3
print idd_ma
.endc
