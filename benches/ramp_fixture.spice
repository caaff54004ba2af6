* bench sources around a channel on a ramping supply (start-up and wake-up decks): the IREF
* mirror after the deck's own iref_bias, the ports and the trim pins, all on the supply node vdd
xmref iref_gate iref_gate vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
xmout iref iref_gate vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u

* RF port, 100 ohm differential with its centre grounded
rrfp rfp 0 50
rrfn rfn 0 50

* LO, 100 ohm differential and floating, held static
vlo lo_sp lo_sn dc {lo_dc}
rlop lo_sp lop 50
rlon lo_sn lon 50

* trim pins, levels on the ramping supply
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
