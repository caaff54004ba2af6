* bench sources and loads around one dufel-servo channel (xdut is placed by each deck)
.param code=16 lo_dc=0.3 lo_amp=0 flo=5.24g rf_amp=0 frf=5.25g

vsupply vdd 0 {vdd}
iref vdd iref 50u

* RF port, 100 ohm differential with its centre grounded
vrfp rf_sp 0 dc 0 sin(0 {rf_amp/2} {frf})
vrfn rf_sn 0 dc 0 sin(0 {-rf_amp/2} {frf})
rrfp rf_sp rfp 50
rrfn rf_sn rfn 50

* LO, 100 ohm differential and floating: the channel sets its common mode
vlo lo_sp lo_sn dc {lo_dc} sin({lo_dc} {lo_amp} {flo})
rlop lo_sp lop 50
rlon lo_sn lon 50

* trim pins, static CMOS levels on the supply, so that they follow it in a supply sweep
etrim0 trim_s0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
etrim1 trim_s1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
etrim2 trim_s2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
etrim3 trim_s3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
etrim4 trim_s4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
rtrim0 trim_s0 trim0 1k
rtrim1 trim_s1 trim1 1k
rtrim2 trim_s2 trim2 1k
rtrim3 trim_s3 trim3 1k
rtrim4 trim_s4 trim4 1k

* mode pins, static CMOS levels on the supply like the trim pins, low (operation, normal
* mode) unless a bench sets pd or fast to 1. A pin left undriven is modelled as 1 Mohm to
* mid-rail: level 0.5 with pd_r or fast_r = 1meg. A pin falls with a 10 ns edge at pd_fall or
* fast_fall (never, by default).
.param pd=0 fast=0 pd_r=1k fast_r=1k pd_fall=1 fast_fall=1
vpd_level pd_level 0 pwl(0 {pd} {pd_fall} {pd} {pd_fall+10n} 0)
vfast_level fast_level 0 pwl(0 {fast} {fast_fall} {fast} {fast_fall+10n} 0)
bpd pd_s 0 v=v(vdd)*v(pd_level)
bfast fast_s 0 v=v(vdd)*v(fast_level)
rpd pd_s pd {pd_r}
rfast fast_s fast {fast_r}

* baseband load
cload bbp bbn 2p
