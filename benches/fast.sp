dufel-servo fast-settle mode: high-pass corner, offset loop margin, step settling and release, LO static
.include cells/channel.spice
.include benches/fixture.spice
.param release=0
.param undriven=0
.param fast={undriven > 0.5 ? 0 : 1}
.param fast_r={undriven > 0.5 ? 1e6 : 1e3}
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

* bench modes for the control block
vmode mode 0 {release}
vundriven undriven_mode 0 {undriven}

.control
set project = $ROOT
source $project/benches/solve.ngspice
save bbp bbn sp sn voff_p#branch voff_n#branch
+ xdut.xoffset.fp xdut.xoffset.fn xdut.xoffset.inp xdut.xoffset.inn
let release_mode = @vmode[dc]
let undriven_mode = @vundriven[dc]
let default_mode = 1-release_mode-undriven_mode
set release_on = "$&release_mode"
set undriven_on = "$&undriven_mode"
set default_on = "$&default_mode"

* Three runs share this deck. The release_mv row reruns it on every mismatch sample, so with
* release=1 it runs the release transient alone: FAST falls at 200 ns, and the output offset
* 2 us later is read against its value before the edge. With undriven=1 it compares FAST
* undriven with FAST low, and the default run reads the rest with FAST high.
if $release_on > 0.5
  tran 5n 2.25u 0 10n
  let offset = v(bbp)-v(bbn)
  meas tran before find offset at=200n
  meas tran after find offset at=2.2u
  let release_mv = abs(after-before)*1e3
  print release_mv
end

if $default_on > 0.5
  * closed-loop response to the current injection
  * The band is read at 5 MHz, as the model bench does with FAST high: at 2 MHz, four times
  * the corner, it read the corner about 6% low.
  ac dec 40 100 100meg
  set band = 5meg
  source $project/benches/high_pass.ngspice
  let hp_khz = hp_corner_khz
  meas ac transimpedance find response at=10meg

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
end

* FAST low, then undriven
* The pin sits at 0 V through 1 Mohm here, which is FAST low, since the on-chip pull-down
* draws nothing at 0 V. Its level is then swept to mid-rail, each point from the last, and the
* last point loaded as the nodeset, as the solve route does. A third supply sweep in one run
* stopped at its 2.5 V start (tt), and an operating point from the undriven nodeset with the
* pin moved to 0 V failed at ss, wcs, 3.0 V, 105 C.
if $undriven_on > 0.5
  save bbp bbn fast_level
  ac dec 40 100 100meg
  set band = 2meg
  source $project/benches/high_pass.ngspice
  let hp_low_khz = hp_corner_khz
  set hp_low = "$&hp_low_khz"

  dc vfast_level 0 0.5 0.05
  let level_points = 0
  let level_points = length(v(fast_level))
  let level_reached = 0
  let level_reached = v(fast_level)[level_points-1]
  if level_points < 2 or abs(level_reached-0.5) > 1e-6
    echo "fast: the FAST level sweep stopped at $&level_reached"
    quit 1
  end
  wrnodev undriven.ic
  shell python3 $project/scripts/solved_deck.py run.sp undriven.ic undriven.sp
  source undriven.sp
  alterparam fast=0.5
  reset
  save bbp bbn
  ac dec 40 100 100meg
  source $project/benches/high_pass.ngspice
  let hp_float_khz = hp_corner_khz
  let hp_low_khz = $hp_low
  let float_error_pct = 100*abs(hp_float_khz/hp_low_khz-1)
  print hp_low_khz hp_float_khz float_error_pct
end
.endc
