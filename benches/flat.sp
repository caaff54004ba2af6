dufel-servo baseband flatness, loop closed, LO static
.include cells/channel.spice
.include benches/fixture.spice
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel

* differential test current in place of the quad's baseband current
iinj_p 0 bbp dc 0 ac 0.5
iinj_n 0 bbn dc 0 ac 0.5 180

.control
set project = $ROOT
source $project/benches/solve.ngspice
ac dec 40 1k 100meg
let response = db(v(bbp)-v(bbn))
meas ac low find response at=312.5k
meas ac high find response at=10meg
let flatness_db = abs(low-high)
print flatness_db

* curve for the datasheet, in the run's folder
wrdata response.txt response
.endc
