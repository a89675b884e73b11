Phase advance of the drawn core on a driven ring supply
.include $ROOT/build/netlist/bias_mirror.spice
.include $ROOT/spice/ring.spice
.include $ROOT/spice/vco_core.spice
.param vlevel=1.0

* Supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias nbias pbias vdd 0 bias_mirror

* Drive the ring supply through about the feed's output impedance
vring ring_drive 0 {vlevel}
rring ring_drive ring 5

* Clock and kick through their drivers
vclock clock_drive 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclock clock_drive clk 50
vkick kick_drive 0 pwl(0 0 5n 0 5.3n {vdd} 100n {vdd} 100.3n 0)
rkick kick_drive kick 200
xcore clk kick pbias q0 q1 q2 q3 p1 n1 p2 n2 p3 n3 p4 n4 ring vdd 0 vco_core

* Load q with the logic inputs
xlp0 ql0 q0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
xln0 ql0 q0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
xlp1 ql1 q1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
xln1 ql1 q1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
xlp2 ql2 q2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
xln2 ql2 q2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
xlp3 ql3 q3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
xln3 ql3 q3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

.save v(p1) v(n1)

.control
set failed = 0

foreach level 1.00 1.30
  alterparam vlevel = $level
  reset

* Time six ring periods after the start-up
  tran 0.2n 3.5u 1u
  let d1 = v(p1) - v(n1)
  let first = -1
  let last = -1
  meas tran first when d1=0 rise=1
  meas tran last when d1=0 rise=7
  if first < 0 | last < 0
    set failed = 1
    echo "ring at $level V did not run six periods"
    continue
  end

* Report the advance in eighths of a cycle per 50 ns clock
  let ring_mhz = 6 / ( last - first ) / 1e6
  let advance = 8 * ring_mhz / 20
  echo "ring_mhz_$level = $&ring_mhz"
  echo "advance_steps = $&advance"
end

if $failed = 1
  echo "core bench failed"
end
rusage time
.endc
.end
