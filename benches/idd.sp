dufel-servo supply current, LO static
.include cells/channel.spice
.include benches/fixture.spice
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 channel

.control
* saturation margin of the common-mode PMOS, the smaller of the two
op
let pmos_p = @n.xdut.xcore.xcm.xmp3.nsg13_hv_pmos[vds]
let pmos_p_sat = @n.xdut.xcore.xcm.xmp3.nsg13_hv_pmos[vdss]
let pmos_n = @n.xdut.xcore.xcm.xmp4.nsg13_hv_pmos[vds]
let pmos_n_sat = @n.xdut.xcore.xcm.xmp4.nsg13_hv_pmos[vdss]
let margin_p = abs(pmos_p)-abs(pmos_p_sat)
let margin_n = abs(pmos_n)-abs(pmos_n_sat)
let cm_margin_v = (margin_p+margin_n-abs(margin_p-margin_n))/2
print cm_margin_v

save vsupply#branch
tran 5n 3u
meas tran supply avg i(vsupply) from=2u to=3u
let idd_ma = -supply*1e3
print idd_ma
.endc
