dufel-servo loop gains, LO static, by voltage and current injection
.include cells/channel.spice
.include benches/fixture.spice

* Every loop of the channel is opened at its port pair by a 0 V source in series and a 0 A
* source at the sense side, so one operating point serves all twelve AC runs. Each run drives
* one loop's voltage or current injection, and T = (Tv Ti - 1) / (Tv + Ti + 2).
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast sp sn dp dn op on cp cn
+ fb_drive fb_sense tail_drive tail_sense gap_drive gap_sense channel_open

* offset loop, differential, at the steering drains
voff_p bbp sp dc 0 ac 0
voff_n bbn sn dc 0 ac 0 180
ioff_p 0 bbp dc 0 ac 0
ioff_n 0 bbn dc 0 ac 0 180

* mixer common-mode loop, at the common-mode PMOS drains
vcm_p bbp dp dc 0 ac 0
vcm_n bbn dn dc 0 ac 0
icm_p 0 bbp dc 0 ac 0
icm_n 0 bbn dc 0 ac 0

* OTA common-mode feedback
vfb fb_sense fb_drive dc 0 ac 0
ifb 0 fb_sense dc 0 ac 0

* OTA loop around its integrating capacitors, differential
vint_p cp op dc 0 ac 0
vint_n cn on dc 0 ac 0 180
iint_p 0 cp dc 0 ac 0
iint_n 0 cn dc 0 ac 0 180

* bias cell tail-current amplifier, at the gate of its follower
vtail tail_sense tail_drive dc 0 ac 0
itail 0 tail_sense dc 0 ac 0

* bias cell bandgap amplifier, at the gates of its current sinks
vgap gap_sense gap_drive dc 0 ac 0
igap 0 gap_sense dc 0 ac 0

* A 1 Tohm shunt at every node, kept from the twelve-channel form of this bench (where the slow
* operating point hung in gmin stepping without it); it moves no figure.
.options rshunt=1e12

.control
set project = $ROOT
source $project/benches/solve.ngspice
save bbp bbn sp sn dp dn op on cp cn xdut.xoffset.inp xdut.xoffset.inn
+ fb_drive fb_sense tail_drive tail_sense gap_drive gap_sense
+ voff_p#branch voff_n#branch vcm_p#branch vcm_n#branch vfb#branch vint_p#branch vint_n#branch
+ vtail#branch vgap#branch

* one AC run a source, in this order, so each loop's runs are the plots ac1 to ac12
alter @voff_p[acmag]=0.5
alter @voff_n[acmag]=0.5
ac dec 20 0.1 1g
let ota_gain = abs((v(op)-v(on))/(v(xdut.xoffset.inp)-v(xdut.xoffset.inn)))
let tv = -(v(sp)-v(sn))/(v(bbp)-v(bbn))
alter @voff_p[acmag]=0
alter @voff_n[acmag]=0

alter @ioff_p[acmag]=0.5
alter @ioff_n[acmag]=0.5
ac dec 20 0.1 1g
let back = (i(voff_p)-i(voff_n))/2
let ti = back/(0.5-back)
alter @ioff_p[acmag]=0
alter @ioff_n[acmag]=0

alter @vcm_p[acmag]=0.5
alter @vcm_n[acmag]=0.5
ac dec 20 0.1 1g
let tv = -(v(dp)+v(dn))/(v(bbp)+v(bbn))
alter @vcm_p[acmag]=0
alter @vcm_n[acmag]=0

alter @icm_p[acmag]=0.5
alter @icm_n[acmag]=0.5
ac dec 20 0.1 1g
let back = (i(vcm_p)+i(vcm_n))/2
let ti = back/(0.5-back)
alter @icm_p[acmag]=0
alter @icm_n[acmag]=0

alter @vfb[acmag]=1
ac dec 20 0.1 1g
let tv = -v(fb_drive)/v(fb_sense)
alter @vfb[acmag]=0

alter @ifb[acmag]=1
ac dec 20 0.1 1g
let back = i(vfb)
let ti = back/(1-back)
alter @ifb[acmag]=0

alter @vint_p[acmag]=0.5
alter @vint_n[acmag]=0.5
ac dec 20 0.1 1g
let tv = -(v(op)-v(on))/(v(cp)-v(cn))
alter @vint_p[acmag]=0
alter @vint_n[acmag]=0

alter @iint_p[acmag]=0.5
alter @iint_n[acmag]=0.5
ac dec 20 0.1 1g
let back = (i(vint_p)-i(vint_n))/2
let ti = back/(0.5-back)
alter @iint_p[acmag]=0
alter @iint_n[acmag]=0

alter @vtail[acmag]=1
ac dec 20 0.1 1g
let tv = -v(tail_drive)/v(tail_sense)
alter @vtail[acmag]=0

alter @itail[acmag]=1
ac dec 20 0.1 1g
let back = i(vtail)
let ti = back/(1-back)
alter @itail[acmag]=0

alter @vgap[acmag]=1
ac dec 20 0.1 1g
let tv = -v(gap_drive)/v(gap_sense)
alter @vgap[acmag]=0

alter @igap[acmag]=1
ac dec 20 0.1 1g
let back = i(vgap)
let ti = back/(1-back)

let ota_gain_db = db(ac1.ota_gain[0])
let tv_off = ac1.tv
let ti_off = ac2.ti
let tv_cm = ac3.tv
let ti_cm = ac4.ti
let tv_fb = ac5.tv
let ti_fb = ac6.ti
let tv_int = ac7.tv
let ti_int = ac8.ti
let tv_tail = ac9.tv
let ti_tail = ac10.ti
let tv_gap = ac11.tv
let ti_gap = ac12.ti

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
