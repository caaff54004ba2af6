dufel-servo offset core alone, OTA common-mode feedback loop gain by voltage and current injection
.include cells/offset_core.spice
.include cells/trim_dac.spice

* One copy takes a voltage injection (v=1) and its twin a current injection (i=1)
* at CMFBO/CMFBI, so T = (Tv Ti - 1) / (Tv + Ti + 2).

* The integrator has no differential DC path of its own, so we close one: BBP is fed
* from the common mode through rfeed and from OTAN through rback, ten times larger.
* That is negative feedback, because INP drives OTAN through the integrating capacitor.
.subckt core_open vdd cm params: v=0 i=0
xcore vdd 0 bbp bbn cm cm iota dacp dacn vtail otap otan otap otan drive sense vdd offset_core
xtrim vdd 0 0 0 0 0 vdd dacp dacn vtail trim_dac $ code 16
iota vdd iota 20u
rfeedp cm bbp 100k
rfeedn cm bbn 100k
rbackp otan bbp 1meg
rbackn otap bbn 1meg
vinj sense drive dc 0 ac {v}
iinj 0 sense dc 0 ac {i}
.ends

* supply, and the output common mode that holds the steering drains
vsupply vdd 0 {vdd}
vcm cm 0 {vdd-0.8}

xv vdd cm core_open v=1
xi vdd cm core_open i=1

.control
save xv.drive xv.sense xv.otap xv.otan v.xi.vinj#branch
op
let out_cm_v = (v(xv.otap)+v(xv.otan))/2
let out_diff_mv = (v(xv.otap)-v(xv.otan))*1e3
let cmfb_v = v(xv.sense)
print out_cm_v out_diff_mv cmfb_v
ac dec 20 0.1 1g

let tv = -v(xv.drive)/v(xv.sense)
let back = i(v.xi.vinj)
let ti = back/(1-back)
let t = (tv*ti-1)/(tv+ti+2)
let mag = db(t)
let phase = cph(t)*180/pi
meas ac unity_cmfb_hz when mag=0 fall=last
meas ac phase_at_unity_deg find phase when mag=0 fall=last
let dc_gain_cmfb_db = mag[0]
let pm_cmfb_deg = 180+phase_at_unity_deg
print dc_gain_cmfb_db unity_cmfb_hz pm_cmfb_deg
.endc
