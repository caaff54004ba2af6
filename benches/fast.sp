dufel-servo fast-settle mode: high-pass corner, offset loop margin, step settling and release, LO static
.include cells/channel.spice
.include benches/fixture.spice
.param fast=1
.param release=0
.param fast_fall={release > 0.5 ? 2e-7 : 1}

* The offset loop is opened at the steering drains as in the loops bench, by 0 V sources in
* series and 0 A sources at the sense side, and every other loop is closed. One operating point
* serves the closed-loop response, the loop gain and the step.
xdut vdd 0 rfp rfn lop lon bbp bbn iref trim0 trim1 trim2 trim3 trim4 pd fast sp sn bbp bbn
+ ota_p ota_n ota_p ota_n cmfb cmfb tail tail gap gap channel_open

* offset loop, differential, at the steering drains
voff_p bbp sp dc 0 ac 0
voff_n bbn sn dc 0 ac 0 180
ioff_p 0 bbp dc 0 ac 0
ioff_n 0 bbn dc 0 ac 0 180

* differential test current in place of the quad's baseband current
iinj_p 0 bbp dc 0 ac 0.5
iinj_n 0 bbn dc 0 ac 0.5 180

* output offset step, scaled in the control block
istep_p 0 bbp dc 0 pulse(0 0 100n 1n 1n 1 2)
istep_n 0 bbn dc 0 pulse(0 0 100n 1n 1n 1 2)

* bench mode for the control block
vmode mode 0 {release}

.control
set project = $ROOT
source $project/benches/solve.ngspice
save bbp bbn sp sn voff_p#branch voff_n#branch
+ xdut.xoffset.fp xdut.xoffset.fn xdut.xoffset.inp xdut.xoffset.inn
let release_mode = @vmode[dc]

* The release_mv row reruns the deck on every mismatch sample, so with release=1 the deck runs
* the release transient alone: FAST falls at 200 ns, and the output offset 2 us later is read
* against its value before the edge.
if release_mode > 0.5
  tran 5n 2.25u 0 10n
  let offset = v(bbp)-v(bbn)
  meas tran before find offset at=200n
  meas tran after find offset at=2.2u
  let release_mv = abs(after-before)*1e3
  print release_mv
else
  * closed-loop response to the current injection
  ac dec 40 100 100meg
  let frequency_hz = real(frequency)
  let response = db(v(bbp)-v(bbn))
  meas ac mid_band find response at=2meg
  meas ac transimpedance find response at=10meg

  * high-pass corner: last point under the band less 3 dB, then log interpolation
  let low_side = (response lt mid_band-3) and (frequency_hz lt 2meg)
  let last = vecmax(low_side*vector(length(response)))
  let fraction = (mid_band-3-response[last])/(response[last+1]-response[last])
  let hp_khz = 10^(log10(frequency_hz[last])+fraction*log10(frequency_hz[last+1]/frequency_hz[last]))/1e3

  * switch on-resistance against R_f, each side at 100 kHz
  let ron_p = abs((v(bbp)-v(xdut.xoffset.fp))/(v(xdut.xoffset.fp)-v(xdut.xoffset.inp)))
  let ron_n = abs((v(bbn)-v(xdut.xoffset.fn))/(v(xdut.xoffset.fn)-v(xdut.xoffset.inn)))
  meas ac ron_p_ratio find ron_p at=100k
  meas ac ron_n_ratio find ron_n at=100k
  let ron_pct = 100*max(ron_p_ratio, ron_n_ratio)
  let step_amp = 0.5*0.02/10^(transimpedance/20)
  let step_neg = -step_amp
  print hp_khz ron_pct

  * offset loop gain, voltage and then current injection
  alter @iinj_p[acmag]=0
  alter @iinj_n[acmag]=0
  alter @voff_p[acmag]=0.5
  alter @voff_n[acmag]=0.5
  ac dec 20 1k 1g
  let tv = -(v(sp)-v(sn))/(v(bbp)-v(bbn))
  alter @voff_p[acmag]=0
  alter @voff_n[acmag]=0

  alter @ioff_p[acmag]=0.5
  alter @ioff_n[acmag]=0.5
  ac dec 20 1k 1g
  let back = (i(voff_p)-i(voff_n))/2
  let ti = back/(0.5-back)
  alter @ioff_p[acmag]=0
  alter @ioff_n[acmag]=0

  let loop_gain = (ac2.tv*ti-1)/(ac2.tv+ti+2)
  let loop_db = db(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi
  meas ac unity_offset when loop_db=0 fall=last
  meas ac lag_offset find loop_phase when loop_db=0 fall=last
  let pm_offset_deg = 180+lag_offset
  print pm_offset_deg

  * 20 mV output offset step at 100 ns, scaled from the 10 MHz transimpedance
  let step_p = ac1.step_amp
  let step_n = ac1.step_neg
  alter @istep_p[pulse] = [ 0 $&step_p 100n 1n 1n 1 2 ]
  alter @istep_n[pulse] = [ 0 $&step_n 100n 1n 1n 1 2 ]
  tran 2n 3.1u 0 5n
  let offset = v(bbp)-v(bbn)
  let error = abs(offset-offset[length(offset)-1])
  meas tran step_v find offset at=150n
  meas tran settled when error=1m fall=last
  let settle_us = (settled-100n)*1e6
  let step_mv = step_v*1e3
  print settle_us step_mv

  * FAST undriven (1 Mohm to mid-rail) and FAST low, each on its own operating point
  * The undriven point is solved again from the bare deck, since the solved deck's nodeset,
  * taken at the full supply, stopped a new supply sweep at its 2.5 V start (tt, schematic).
  shell sed '/^\.control/,/^\.endc/d' run.sp > bare.sp
  source bare.sp
  alterparam fast=0.5
  alterparam fast_r=1meg
  reset
  source $project/benches/solve.ngspice
  alterparam fast=0.5
  alterparam fast_r=1meg
  reset
  save bbp bbn fast_level
  ac dec 40 100 100meg
  let frequency_hz = real(frequency)
  let response = db(v(bbp)-v(bbn))
  meas ac mid_band find response at=2meg
  let low_side = (response lt mid_band-3) and (frequency_hz lt 2meg)
  let last = vecmax(low_side*vector(length(response)))
  let fraction = (mid_band-3-response[last])/(response[last+1]-response[last])
  let hp_float_khz = 10^(log10(frequency_hz[last])+fraction*log10(frequency_hz[last+1]/frequency_hz[last]))/1e3
  set hp_float = "$&hp_float_khz"

  * FAST low is reached from the undriven point by sweeping the pin's level down to 0 and
  * loading its last point as the nodeset, as the solve route does. A third supply sweep
  * stopped at 2.5 V on the npn13G2 thermal nodes' NaN (tt), and an operating point from the
  * undriven nodeset with the pin moved fell into a failed transient one (ss, wcs, 3.0 V, 105 C).
  dc vfast_level 0.5 0 -0.05
  let level_points = 0
  let level_points = length(v(fast_level))
  let level_reached = 1
  let level_reached = v(fast_level)[level_points-1]
  if level_points < 2 or abs(level_reached) > 1e-6
    echo "fast: the FAST level sweep stopped at $&level_reached"
    quit 1
  end
  wrnodev low.ic
  shell python3 $project/scripts/solved_deck.py run.sp low.ic low.sp
  source low.sp
  alterparam fast=0
  alterparam fast_r=1k
  reset
  save bbp bbn
  ac dec 40 100 100meg
  let frequency_hz = real(frequency)
  let response = db(v(bbp)-v(bbn))
  meas ac mid_band find response at=2meg
  let low_side = (response lt mid_band-3) and (frequency_hz lt 2meg)
  let last = vecmax(low_side*vector(length(response)))
  let fraction = (mid_band-3-response[last])/(response[last+1]-response[last])
  let hp_low_khz = 10^(log10(frequency_hz[last])+fraction*log10(frequency_hz[last+1]/frequency_hz[last]))/1e3
  let hp_float_khz = $hp_float
  let float_error_pct = 100*abs(hp_float_khz/hp_low_khz-1)
  print hp_low_khz hp_float_khz float_error_pct
end
.endc
