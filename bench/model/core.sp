Drawn core on a driven ring supply
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/q_load.spice
.option noinit

* Supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias nbias pbias tail_bias vdd 0 bias_mirror

* Step the ring supply through its levels, driven through a low impedance
* A small sine joins the last step, at mid-span, for the ring's capacitance
* on its supply, which the feed's stand-in takes.
vdrive steps 0 pwl(@STEPS@)
vprobe ring_drive steps sin(0 10m 5meg @PROBE_FROM@)
rdrive ring_drive ring 5

* Clock and kick through their drivers
vclock clock_drive 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclock clock_drive clk 50
vkick kick_drive 0 pwl(0 0 5n 0 5.3n {vdd} 100n {vdd} 100.3n 0)
rkick kick_drive kick 200
xcore clk kick tail_bias q0 q1 q2 q3 p1 n1 p2 n2 p3 n3 p4 n4 ring vdd 0 vco_core

* Load q with the logic inputs
xload q0 q1 q2 q3 vdd 0 q_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ring ring_drive p1 n1 p2 n2 p3 n3 p4 n4 i(vdrive)
tran 0.5n @STOP@ @START@ 0.5n
let current = -i(vdrive)
wrdata core.dat ring ring_drive p1 n1 p2 n2 p3 n3 p4 n4 current
rusage time
.endc
.end
