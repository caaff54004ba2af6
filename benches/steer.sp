dufel-servo switch_quad commutation, LO held static in each state
* Only the switch_quad is listed in its configuration; the other blocks are the schematics below.
.include cells/bias_cell.spice
.include cells/gm_stage.spice
.include cells/switch_quad.spice
.include cells/cm_loop.spice
.include cells/offset_core.spice
.include cells/trim_dac.spice
.include benches/fixture.spice

* The channel's blocks are placed here, joined as in cells/channel.spice, so that the quad's
* emitter and collector pins can carry current sensors. The bench is DC, so the channel's
* wire-load capacitors are left out.
xbias vdd 0 iref itail igm iquad iota icm vcmref tail tail gap gap pd fast pdb fastb bias_cell
xgm vdd 0 rfp rfn itail igm cp cn pdb gm_stage
xquad vdd 0 lop lon cp_quad cn_quad bbp_quad bbn_quad iquad pdb switch_quad
xcm vdd 0 bbp bbn bbp bbn vcmref icm cm_loop
xoffset vdd 0 bbp bbn bbp bbn iota dacp dacn vtail ota_p ota_n ota_p ota_n cmfb cmfb fastb offset_core
xtrim vdd 0 trim0 trim1 trim2 trim3 trim4 dacp dacn vtail trim_dac

* current sensors, positive into the quad's collectors and out of its emitters
vcp cp_quad cp 0
vcn cn_quad cn 0
vbbp bbp bbp_quad 0
vbbn bbn bbn_quad 0

* differential test current, drawn from CP and returned into CN
itest cp cn dc 0

* The test current steps by 20 uA with the LO held at -0.3 V and then +0.3 V. In each state
* the change of the collector difference over the change of the emitter difference is the
* fraction that the quad steers to the side its LO selects. The smaller of the two is printed.
.control
save i(vcp) i(vcn) i(vbbp) i(vbbn)
dc itest -10u 10u 20u vlo -0.3 0.3 0.6
let emitter = i(vcp)-i(vcn)
let collector = i(vbbp)-i(vbbn)
let steered_low = -(collector[1]-collector[0])/(emitter[1]-emitter[0])
let steered_high = (collector[3]-collector[2])/(emitter[3]-emitter[2])
let steered_pct = 100*(steered_low+steered_high-abs(steered_low-steered_high))/2
print steered_pct
.endc
