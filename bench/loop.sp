Feed loop phase margin, output impedance and supply rejection
.include $ROOT/spice/feed.spice
.include $ROOT/spice/ring.spice
.include $ROOT/spice/vco_core.spice
.include $ROOT/bench/q_load.spice
.param vlevel=1.0 gring=45u cring=2p iring=45u
.param probe_freq=5meg probe_amp=10m probe_from=0.6u probe_span=2u
.csparam probe_freq={probe_freq} probe_amp={probe_amp}
.csparam probe_from={probe_from} probe_to={probe_from + probe_span}
.option noinit

* Supply and bias the feed
vsupply vdd 0 dc {vdd} ac 0
ibias vdd ibias 10u
xbias ibias nbias pbias tail_bias vdd 0 bias_mirror

* Drive the input through its source resistance
vsource source 0 {vlevel}
rsource source vin 1k

* Load the feed with the ring's average conductance and capacitance
xfeed vin vring nbias pbias vdd 0 feed
rring vring 0 {1/gring}
iring vring 0 {iring - gring*vlevel}
cring vring 0 {cring}
cwire vring 0 20f

* Inject test currents into VRING and the pass gate
* The op-amp senses VRING inside the feed, so the loop cannot be opened at its input. Two
* closed-loop runs, one current into VRING and one into the pass gate, give the loop gain as the
* product of the two node-to-node transfers.
itest 0 vring dc 0 ac 0
igate 0 xfeed.gate dc 0 ac 0

* Run the core on a driven ring supply
vdrive core_ring 0 dc {vlevel} sin({vlevel} {probe_amp} {probe_freq})
vclock clock_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclock clock_source clk 100
vkick kick_source 0 pwl(0 0 5n 0 5.3n {vdd} 100n {vdd} 100.3n 0)
rkick kick_source kick 100
xcore clk kick tail_bias q0 q1 q2 q3 p1 n1 p2 n2 p3 n3 p4 n4 core_ring vdd 0 vco_core

* Load q with the logic inputs
xload q0 q1 q2 q3 vdd 0 q_load

.save i(vdrive) v(p1) v(n1) v(vring) v(vin) v(xfeed.gate)

.control
set wr_singlescale
set wr_vecnames

* Read the probe from its parameters, which signoff's --at can set
set probe_freq = $&probe_freq
set probe_amp = $&probe_amp
set probe_from = $&probe_from
set probe_to = $&probe_to
echo "probe_hz = $probe_freq"
set pm_worst = 1000
set z_worst = 0
set failed = 0
set psrr_10k = -1000
set psrr_100k = -1000
set psrr_1meg = -1000
set psrr_levels = 0

foreach level 1.00 1.15 1.30
  alterparam vlevel = $level
  reset

* Run the core with a small sine on its ring supply
* The window opens after the kick and the ring's start-up and spans 2 us (ten periods at 5 MHz)
* under a Hann window, so the ring's own supply ripple leaks little into the probe bin.
  tran 0.1n $probe_to $probe_from 0.5n
  let d1 = v(p1) - v(n1)
  let ring_first = -1
  let ring_last = -1
  meas tran ring_first when d1=0 rise=1
  meas tran ring_last when d1=0 rise=3
  if ring_last < 0
    set failed = 1
    echo "ring at $level V did not oscillate"
    continue
  end
  let ring_mhz = 2 / ( ring_last - ring_first ) / 1e6
  echo "ring_mhz_$level = $&ring_mhz"
  linearize i(vdrive)
  let current = -i(vdrive)
  let span = time[length(time) - 1] - time[0]
  let window = 0.5 - 0.5 * cos(2 * pi * ( time - time[0] ) / span)
  let weight = mean(window)
  let phase_arg = 2 * pi * $probe_freq * time
  let dc_a = mean(current * window) / weight
  let inphase_a = 2 * mean(current * sin(phase_arg) * window) / weight
  let quadrature_a = 2 * mean(current * cos(phase_arg) * window) / weight
  let ring_s = inphase_a / $probe_amp
  let ring_f = quadrature_a / ( 2 * pi * $probe_freq * $probe_amp )
  let ring_ua = dc_a * 1e6
  let ring_us = ring_s * 1e6
  let ring_pf = ring_f * 1e12
  echo "ring_ua_$level = $&ring_ua"
  echo "ring_us_$level = $&ring_us"
  echo "ring_pf_$level = $&ring_pf"

* Put the ring's average on the feed's VRING
  alterparam gring = $&ring_s
  alterparam cring = $&ring_f
  alterparam iring = $&dc_a
  reset

* Check the operating point
  op
  let offset_mv = ( v(vring) - v(vin) ) * 1e3
  let pass_ua = @m.xfeed.xmp.msky130_fd_pr__pfet_01v8[id] * 1e6
  let pass_ms = @m.xfeed.xmp.msky130_fd_pr__pfet_01v8[gm] * 1e3
  echo "offset_mv_$level = $&offset_mv"
  echo "pass_ua_$level = $&pass_ua"
  echo "pass_ms_$level = $&pass_ms"

* Drive VRING, then the pass gate
  alter @itest[acmag] = 1
  alter @igate[acmag] = 0
  ac dec 40 10 1g
  let forward = v(xfeed.gate) / v(vring)
  let forward_db = db(forward)
  let opamp_db = -1
  meas ac opamp_db find forward_db at=10
  echo "opamp_db_$level = $&opamp_db"
  let zout = mag(v(vring))
  let zout_100k = -1
  meas ac zout_100k find zout at=100k
  set zout_now = $&zout_100k
  set first = $curplot
  alter @itest[acmag] = 0
  alter @igate[acmag] = 1
  ac dec 40 10 1g
  let loop = -{$first}.forward * v(vring) / v(xfeed.gate)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)

* Write the loop gain and the output impedance for the plots
  let zout = {$first}.zout
  wrdata loop_{$level}.dat loop_db loop_deg zout

  let crossover = -1
  let phase = 0
  meas ac crossover when loop_db=0 fall=last
  meas ac phase find loop_deg when loop_db=0 fall=last
  let margin = 180 + phase

* Keep the worst input
  if crossover > 0 & $zout_now > 0
    let crossover_mhz = crossover / 1e6
    echo "fc_mhz_$level = $&crossover_mhz"
    echo "pm_deg_$level = $&margin"
    echo "zout_ohm_$level = $zout_now"
    if margin < $pm_worst
      set pm_worst = $&margin
    end
    if $zout_now > $z_worst
      set z_worst = $zout_now
    end
  else
    set failed = 1
  end
  alter @igate[acmag] = 0

* Drive the supply for its rejection
* Names carry the level as 1v00, because signoff reads no figure whose name holds a dot.
  strslice whole $level 0 1
  strslice fraction $level 2 2
  set tag = "{$whole}v{$fraction}"
  alter @vsupply[acmag] = 1
  ac dec 10 5k 2meg
  let rejection_db = db(v(vring))
  let rejection_10k = 1000
  let rejection_100k = 1000
  let rejection_1meg = 1000
  meas ac rejection_10k find rejection_db at=10k
  meas ac rejection_100k find rejection_db at=100k
  meas ac rejection_1meg find rejection_db at=1meg
  alter @vsupply[acmag] = 0
  if rejection_10k < 1000 & rejection_100k < 1000 & rejection_1meg < 1000
    echo "psrr_db_{$tag}_10k = $&rejection_10k"
    echo "psrr_db_{$tag}_100k = $&rejection_100k"
    echo "psrr_db_{$tag}_1meg = $&rejection_1meg"
    if rejection_10k > $psrr_10k
      set psrr_10k = $&rejection_10k
    end
    if rejection_100k > $psrr_100k
      set psrr_100k = $&rejection_100k
    end
    if rejection_1meg > $psrr_1meg
      set psrr_1meg = $&rejection_1meg
    end
    let counted = $psrr_levels + 1
    set psrr_levels = $&counted
  end

* Shift the supply to both ends
  alter vsupply dc = 1.62
  op
  let low_mv = ( v(vring) - v(vin) ) * 1e3
  set low_now = $&low_mv
  alter vsupply dc = 1.98
  op
  let drift_uv = ( ( v(vring) - v(vin) ) * 1e3 - $low_now ) * 1e3
  echo "drift_uv_$level = $&drift_uv"
end

* Report the figures
if $failed = 0
  echo "pm_deg = $pm_worst"
  echo "zout_ohm = $z_worst"
end

* Report the least rejection and the tone of 10 mV supply ripple at 100 kHz
* VRING's ripple counts as input ripple, against a full-scale sine of 0.15 V amplitude.
if $psrr_levels = 3
  echo "psrr_db_10k = $psrr_10k"
  echo "psrr_db_100k = $psrr_100k"
  echo "psrr_db_1meg = $psrr_1meg"
  let tone_dbfs = $psrr_100k + db(0.01 / 0.15)
  echo "tone_dbfs = $&tone_dbfs"
end

* Print the run time
* This ngspice build has no CPU timer, so the total elapsed time of the single-thread run stands in.
rusage
.endc
.end
