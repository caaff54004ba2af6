dufel-servo loop gains, LO static, by voltage and current injection
.include cells/channel.spice
.include benches/fixture.spice

* Each wrapper opens one loop of the channel at its port pair. One copy takes a
* voltage injection (v=1) and its twin a current injection (i=1), so a single
* operating point serves both and T = (Tv Ti - 1) / (Tv + Ti + 2).

* Each copy has its own RF termination and floating LO source, because copies
* that shared the fixture's LO and RF nodes coupled to each other through the
* quad's junction capacitances, and the common-mode loop's gain above 10 MHz
* then depended on how many copies the deck held.
.subckt own_ports rf_p rf_n lo_p lo_n
rrfp rf_p 0 50
rrfn rf_n 0 50
vlo lo_sp lo_sn dc {lo_dc}
rlop lo_sp lo_p 50
rlon lo_sn lo_n 50
.ends

* offset loop, differential, at the steering drains
.subckt open_offset vdd iref rfp rfn lop lon t0 t1 t2 t3 t4 bbp bbn params: v=0 i=0
xc vdd 0 rf_p rf_n lo_p lo_n bbp bbn iref t0 t1 t2 t3 t4 sp sn bbp bbn op on op on cmfb cmfb tail tail gap gap channel_open
xports rf_p rf_n lo_p lo_n own_ports
vinj_p bbp sp dc 0 ac {0.5*v}
vinj_n bbn sn dc 0 ac {0.5*v} 180
iinj_p 0 bbp dc 0 ac {0.5*i}
iinj_n 0 bbn dc 0 ac {0.5*i} 180
.ends

* mixer common-mode loop, at the common-mode PMOS drains
.subckt open_cm vdd iref rfp rfn lop lon t0 t1 t2 t3 t4 bbp bbn params: v=0 i=0
xc vdd 0 rf_p rf_n lo_p lo_n bbp bbn iref t0 t1 t2 t3 t4 bbp bbn dp dn op on op on cmfb cmfb tail tail gap gap channel_open
xports rf_p rf_n lo_p lo_n own_ports
vinj_p bbp dp dc 0 ac {0.5*v}
vinj_n bbn dn dc 0 ac {0.5*v}
iinj_p 0 bbp dc 0 ac {0.5*i}
iinj_n 0 bbn dc 0 ac {0.5*i}
.ends

* OTA common-mode feedback
.subckt open_cmfb vdd iref rfp rfn lop lon t0 t1 t2 t3 t4 bbp bbn params: v=0 i=0
xc vdd 0 rf_p rf_n lo_p lo_n bbp bbn iref t0 t1 t2 t3 t4 bbp bbn bbp bbn op on op on drive sense tail tail gap gap channel_open
xports rf_p rf_n lo_p lo_n own_ports
vinj sense drive dc 0 ac {v}
iinj 0 sense dc 0 ac {i}
.ends

* OTA loop around its integrating capacitors, differential
.subckt open_integrator vdd iref rfp rfn lop lon t0 t1 t2 t3 t4 bbp bbn params: v=0 i=0
xc vdd 0 rf_p rf_n lo_p lo_n bbp bbn iref t0 t1 t2 t3 t4 bbp bbn bbp bbn op on cp cn cmfb cmfb tail tail gap gap channel_open
xports rf_p rf_n lo_p lo_n own_ports
vinj_p cp op dc 0 ac {0.5*v}
vinj_n cn on dc 0 ac {0.5*v} 180
iinj_p 0 cp dc 0 ac {0.5*i}
iinj_n 0 cn dc 0 ac {0.5*i} 180
.ends

* bias cell tail-current amplifier, at the gate of its follower
.subckt open_tail vdd iref rfp rfn lop lon t0 t1 t2 t3 t4 bbp bbn params: v=0 i=0
xc vdd 0 rf_p rf_n lo_p lo_n bbp bbn iref t0 t1 t2 t3 t4 bbp bbn bbp bbn op on op on cmfb cmfb drive sense gap gap channel_open
xports rf_p rf_n lo_p lo_n own_ports
vinj sense drive dc 0 ac {v}
iinj 0 sense dc 0 ac {i}
.ends

* bias cell bandgap amplifier, at the gates of its current sinks
.subckt open_bandgap vdd iref rfp rfn lop lon t0 t1 t2 t3 t4 bbp bbn params: v=0 i=0
xc vdd 0 rf_p rf_n lo_p lo_n bbp bbn iref t0 t1 t2 t3 t4 bbp bbn bbp bbn op on op on cmfb cmfb tail tail drive sense channel_open
xports rf_p rf_n lo_p lo_n own_ports
vinj sense drive dc 0 ac {v}
iinj 0 sense dc 0 ac {i}
.ends

xoff_v vdd iref rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bbp bbn open_offset v=1
xoff_i vdd ir2 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb2p bb2n open_offset i=1
xcm_v vdd ir3 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb3p bb3n open_cm v=1
xcm_i vdd ir4 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb4p bb4n open_cm i=1
xfb_v vdd ir5 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb5p bb5n open_cmfb v=1
xfb_i vdd ir6 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb6p bb6n open_cmfb i=1
xint_v vdd ir7 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb7p bb7n open_integrator v=1
xint_i vdd ir8 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb8p bb8n open_integrator i=1
xtail_v vdd ir9 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb9p bb9n open_tail v=1
xtail_i vdd ir10 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb10p bb10n open_tail i=1
xgap_v vdd ir11 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb11p bb11n open_bandgap v=1
xgap_i vdd ir12 rfp rfn lop lon trim0 trim1 trim2 trim3 trim4 bb12p bb12n open_bandgap i=1
iref2 vdd ir2 50u
iref3 vdd ir3 50u
iref4 vdd ir4 50u
iref5 vdd ir5 50u
iref6 vdd ir6 50u
iref7 vdd ir7 50u
iref8 vdd ir8 50u
iref9 vdd ir9 50u
iref10 vdd ir10 50u
iref11 vdd ir11 50u
iref12 vdd ir12 50u
cload2 bb2p bb2n 2p
cload3 bb3p bb3n 2p
cload4 bb4p bb4n 2p
cload5 bb5p bb5n 2p
cload6 bb6p bb6n 2p
cload7 bb7p bb7n 2p
cload8 bb8p bb8n 2p
cload9 bb9p bb9n 2p
cload10 bb10p bb10n 2p
cload11 bb11p bb11n 2p
cload12 bb12p bb12n 2p

* With twelve channels the slow operating point hung in gmin stepping. A 1 Tohm shunt
* at every node lets it converge and moves no figure.
.options rshunt=1e12

.control
save bbp bbn xoff_v.sp xoff_v.sn xoff_v.op xoff_v.on xoff_v.xc.xoffset.inp xoff_v.xc.xoffset.inn
+ bb3p bb3n xcm_v.dp xcm_v.dn xfb_v.sense xfb_v.drive xint_v.cp xint_v.cn xint_v.op xint_v.on
+ v.xoff_i.vinj_p#branch v.xoff_i.vinj_n#branch v.xcm_i.vinj_p#branch v.xcm_i.vinj_n#branch
+ v.xfb_i.vinj#branch v.xint_i.vinj_p#branch v.xint_i.vinj_n#branch
+ xtail_v.sense xtail_v.drive xgap_v.sense xgap_v.drive v.xtail_i.vinj#branch v.xgap_i.vinj#branch
ac dec 20 0.1 1g

let ota_gain = abs((v(xoff_v.op)-v(xoff_v.on))/(v(xoff_v.xc.xoffset.inp)-v(xoff_v.xc.xoffset.inn)))
let ota_gain_db = db(ota_gain[0])

let tv_off = -(v(xoff_v.sp)-v(xoff_v.sn))/(v(bbp)-v(bbn))
let tv_cm = -(v(xcm_v.dp)+v(xcm_v.dn))/(v(bb3p)+v(bb3n))
let tv_fb = -v(xfb_v.drive)/v(xfb_v.sense)
let tv_int = -(v(xint_v.op)-v(xint_v.on))/(v(xint_v.cp)-v(xint_v.cn))
let tv_tail = -v(xtail_v.drive)/v(xtail_v.sense)
let tv_gap = -v(xgap_v.drive)/v(xgap_v.sense)
let back_off = (i(v.xoff_i.vinj_p)-i(v.xoff_i.vinj_n))/2
let back_cm = (i(v.xcm_i.vinj_p)+i(v.xcm_i.vinj_n))/2
let back_fb = i(v.xfb_i.vinj)
let back_int = (i(v.xint_i.vinj_p)-i(v.xint_i.vinj_n))/2
let back_tail = i(v.xtail_i.vinj)
let back_gap = i(v.xgap_i.vinj)
let ti_off = back_off/(0.5-back_off)
let ti_cm = back_cm/(0.5-back_cm)
let ti_fb = back_fb/(1-back_fb)
let ti_int = back_int/(0.5-back_int)
let ti_tail = back_tail/(1-back_tail)
let ti_gap = back_gap/(1-back_gap)

let t_off = (tv_off*ti_off-1)/(tv_off+ti_off+2)
let mag_off = db(t_off)
let phase_off = cph(t_off)*180/pi
meas ac unity_off when mag_off=0 fall=last
meas ac lag_off find phase_off when mag_off=0 fall=last
let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
let mag_cm = db(t_cm)
let phase_cm = cph(t_cm)*180/pi
meas ac unity_cm when mag_cm=0 fall=last
meas ac lag_cm find phase_cm when mag_cm=0 fall=last
let t_fb = (tv_fb*ti_fb-1)/(tv_fb+ti_fb+2)
let mag_fb = db(t_fb)
let phase_fb = cph(t_fb)*180/pi
meas ac unity_fb when mag_fb=0 fall=last
meas ac lag_fb find phase_fb when mag_fb=0 fall=last
let t_int = (tv_int*ti_int-1)/(tv_int+ti_int+2)
let mag_int = db(t_int)
let phase_int = cph(t_int)*180/pi
meas ac unity_int when mag_int=0 fall=last
meas ac lag_int find phase_int when mag_int=0 fall=last
let t_tail = (tv_tail*ti_tail-1)/(tv_tail+ti_tail+2)
let mag_tail = db(t_tail)
let phase_tail = cph(t_tail)*180/pi
meas ac unity_tail when mag_tail=0 fall=last
meas ac lag_tail find phase_tail when mag_tail=0 fall=last
let t_gap = (tv_gap*ti_gap-1)/(tv_gap+ti_gap+2)
let mag_gap = db(t_gap)
let phase_gap = cph(t_gap)*180/pi
meas ac unity_gap when mag_gap=0 fall=last
meas ac lag_gap find phase_gap when mag_gap=0 fall=last
let dc_gain_offset_db = mag_off[0]
let pm_offset_deg = 180+lag_off
let pm_cm_deg = 180+lag_cm
let pm_cmfb_deg = 180+lag_fb
let pm_integrator_deg = 180+lag_int
let dc_gain_tail_db = mag_tail[0]
let dc_gain_bandgap_db = mag_gap[0]
let pm_tail_deg = 180+lag_tail
let pm_bandgap_deg = 180+lag_gap
print ota_gain_db dc_gain_offset_db pm_offset_deg pm_cm_deg pm_cmfb_deg pm_integrator_deg
print dc_gain_tail_db dc_gain_bandgap_db pm_tail_deg pm_bandgap_deg

* curves for the datasheet, in the run's folder
wrdata loop_gain.txt mag_off phase_off mag_cm phase_cm mag_fb phase_fb mag_int phase_int mag_tail phase_tail mag_gap phase_gap
.endc
