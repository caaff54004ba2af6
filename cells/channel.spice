* dufel-servo receive channel

* Every loop of the channel is opened at a port pair here, driver side first, so the
* loops bench can insert its injection sources; channel joins each pair.
.subckt channel_open VDD VSS RFP RFN LOP LON BBP BBN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD FAST
+ STEERP STEERN CMP CMN OTAP OTAN CAPP CAPN CMFBO CMFBI TAILO TAILI GAPO GAPI
xbias VDD VSS IREF itail igm iquad iota icm vcmref TAILO TAILI GAPO GAPI PD FAST pdb fastb bias_cell
xgm VDD VSS RFP RFN itail igm cp cn pdb gm_stage
xquad VDD VSS LOP LON cp cn BBP BBN iquad pdb switch_quad
xcm VDD VSS BBP BBN CMP CMN vcmref icm cm_loop
xoffset VDD VSS BBP BBN STEERP STEERN iota dacp dacn vtail OTAP OTAN CAPP CAPN CMFBO CMFBI fastb offset_core
xtrim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 dacp dacn vtail trim_dac

* wire loads between blocks
cw_bbp BBP VSS 60f
cw_bbn BBN VSS 60f
cw_cp cp VSS 15f
cw_cn cn VSS 15f
cw_itail itail VSS 30f
cw_igm igm VSS 30f
cw_iquad iquad VSS 30f
cw_iota iota VSS 30f
cw_icm icm VSS 30f
cw_vcmref vcmref VSS 30f
cw_dacp dacp VSS 10f
cw_dacn dacn VSS 10f
cw_pdb pdb VSS 40f
cw_fastb fastb VSS 30f
.ends

.subckt channel VDD VSS RFP RFN LOP LON BBP BBN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD FAST
xcore VDD VSS RFP RFN LOP LON BBP BBN IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD FAST
+ BBP BBN BBP BBN ota_p ota_n ota_p ota_n cmfb cmfb tail tail gap gap channel_open
.ends
