dufel-servo output offset made by LO leakage into the RF port
.include cells/channel.spice
.include benches/fixture.spice
.param lo_dc=0 lo_amp=0.3
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast channel

* the same channel with no leakage, its own RF termination, as the reference
iref_ref vdd iref_ref 50u
xref vdd 0 rfp_ref rfn_ref lop lon bbp_ref bbn_ref iref_ref trim0 trim1 trim2 trim3 trim4 pd fast channel
rrfp_ref rfp_ref 0 50
rrfn_ref rfn_ref 0 50
cload_ref bbp_ref bbn_ref 2p

* about 6 fF from LOP into RFP
xleak lop rfp cap_cmim w=2u l=2u

* The offset is averaged over 131 whole LO cycles (25 ns) from 20 ns, once the outputs have
* settled. The offset loop then removes about 0.02% of it a nanosecond, so a later window
* reads less: 2.902 mV at tt over 100 to 150 ns against 2.956 mV here.
.control
set project = $ROOT
source $project/benches/solve.ngspice
save bbp bbn bbp_ref bbn_ref
tran 2p 45n 0 4p
let leaky_dm = v(bbp)-v(bbn)
let clean_dm = v(bbp_ref)-v(bbn_ref)
meas tran leaky avg leaky_dm from=20n to=45n
meas tran clean avg clean_dm from=20n to=45n
let offset_mv = abs(leaky-clean)*1e3
print offset_mv
.endc
