* offset servo integrator, OTA and steering pair
* Each loop inside leaves through a port pair (STEER, OTA/CAP, CMFBO/CMFBI) that the
* channel joins, so the loops bench can open it.
.subckt offset_core VDD VSS BBP BBN STEERP STEERN IOTA DACP DACN VTAIL OTAP OTAN CAPP CAPN CMFBO CMFBI FASTB
* FASTB low is fast mode: R_f joins each R_in and the high-pass corner rises about 16 times.

* reference and bias line
XMREF IOTA IOTA VSS VSS sg13_hv_nmos w=10u l=5u ng=2 as=3.8p ad=1.9p ps=21.52u pd=10.76u $ 20 uA, two 10 uA units
XRFILT IOTA VTAIL VSS rppd w=1u l=11.775u b=5 $ 20k, six segments
XCFILT VTAIL VSS cap_cmim w=25.8u l=25.8u $ 1 pF, filters the tail gate line, which also runs to the trim DAC

* input resistors and integrating capacitors
XRINP BBP INP VSS rhigh w=1u l=14.66u b=11 $ 280k, twelve segments
XRINN BBN INN VSS rhigh w=1u l=14.66u b=11 $ 280k
* fast mode: R_f, about R_in/17, through a PMOS switch at the BBP/BBN end, the low-impedance
* side. The corner rises 17.2 times at tt (fast bench): the OTA adds no measurable delay.
XMFP BBP FASTB FP VDD sg13_hv_pmos w=27u l=0.45u ng=3 as=7.02p ad=5.4p ps=39.56u pd=29.04u $ 2.5% of R_f at fast, where bcs and 105 C take R_f to 10 kohm
XMFN BBN FASTB FN VDD sg13_hv_pmos w=27u l=0.45u ng=3 as=7.02p ad=5.4p ps=39.56u pd=29.04u
XRFP FP INP VSS rhigh w=1u l=4.91u b=1 $ 16.48k at tt, R_in/17 with the bend counted
XRFN FN INN VSS rhigh w=1u l=4.91u b=1 $ 16.48k
XCINTP INP CAPN cap_cmim w=70.71u l=70.71u $ 7.5 pF
XCINTN INN CAPP cap_cmim w=70.71u l=70.71u $ 7.5 pF

* first stage
XMTAIL TAIL VTAIL VSS VSS sg13_hv_nmos w=30u l=5u ng=6 as=7.6p ad=5.7p ps=43.04u pd=32.28u $ 60 uA, six units
XM1 DACP INP TAIL VSS sg13_hv_nmos w=30u l=3.6u ng=2 as=11.4p ad=5.7p ps=61.52u pd=30.76u $ 108 um2 for 1 mV offset sigma
XM2 DACN INN TAIL VSS sg13_hv_nmos w=30u l=3.6u ng=2 as=11.4p ad=5.7p ps=61.52u pd=30.76u $ 108 um2 for 1 mV offset sigma
XM3 DACP CMFBI VDD VDD sg13_hv_pmos w=21u l=5u ng=3 as=5.32p ad=5.32p ps=29.52u pd=29.52u $ long, 0.7 V overdrive keeps gm low
XM4 DACN CMFBI VDD VDD sg13_hv_pmos w=21u l=5u ng=3 as=5.32p ad=5.32p ps=29.52u pd=29.52u $ long, 0.7 V overdrive keeps gm low

* second stage
XM5 OTAP DACP VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u $ 60 uA, sets the first-stage outputs near VDD - 1.1 V
XM6 OTAN DACN VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u $ 60 uA, sets the first-stage outputs near VDD - 1.1 V
XM7 OTAP VTAIL VSS VSS sg13_hv_nmos w=30u l=5u ng=6 as=7.6p ad=5.7p ps=43.04u pd=32.28u $ 60 uA, six units
XM8 OTAN VTAIL VSS VSS sg13_hv_nmos w=30u l=5u ng=6 as=7.6p ad=5.7p ps=43.04u pd=32.28u $ 60 uA, six units

* Miller compensation
XRZP DACP ZP VSS rppd w=1u l=10.865u b=1 $ 6k, zero near the output pole
XRZN DACN ZN VSS rppd w=1u l=10.865u b=1
XCCP ZP OTAP cap_cmim w=36.5u l=36.5u $ 2 pF
XCCN ZN OTAN cap_cmim w=36.5u l=36.5u

* steering pair and its replica
XMSP STEERP OTAP VDD VDD sg13_hv_pmos w=64u l=2u ng=4 as=18.24p ad=12.16p ps=98.28u pd=65.52u $ 120 uA at 0.5 V overdrive, gm 0.45 mS
XMSN STEERN OTAN VDD VDD sg13_hv_pmos w=64u l=2u ng=4 as=18.24p ad=12.16p ps=98.28u pd=65.52u $ 120 uA at 0.5 V overdrive, gm 0.45 mS
XMREP VREF VREF VDD VDD sg13_hv_pmos w=16u l=2u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u $ one steering finger, 30 uA
XMREPB VREF VTAIL VSS VSS sg13_hv_nmos w=15u l=5u ng=3 as=3.8p ad=3.8p ps=21.52u pd=21.52u $ 30 uA, three units

* common-mode feedback
* The pairs are degenerated to keep the CMFB crossover well below the pole at
* CMFBO, which carries the gate area of both first-stage loads.
XMC1 CMFBO OTAP SP1 VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 10 uA, 0.45 V overdrive covers the output swing
XMC2 CMR VREF SR1 VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMC3 CMFBO OTAN SP2 VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMC4 CMR VREF SR2 VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XRDEG1 SP1 SR1 VSS rhigh w=1u l=12.89u b=1 $ 40k, CMFB gain down to about 50 dB
XRDEG2 SP2 SR2 VSS rhigh w=1u l=12.89u b=1 $ 40k
XMT1 SP1 VTAIL VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u $ 10 uA each
XMT2 SR1 VTAIL VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
XMT3 SP2 VTAIL VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
XMT4 SR2 VTAIL VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
XMCD CMFBO CMFBO VDD VDD sg13_hv_pmos w=13.5u l=5u ng=2 as=5.13p ad=2.565p ps=28.52u pd=14.26u $ 20 uA, loads are 1.55x for the DAC share
XMRD CMR CMR VDD VDD sg13_hv_pmos w=13.5u l=5u ng=2 as=5.13p ad=2.565p ps=28.52u pd=14.26u
.ends offset_core
