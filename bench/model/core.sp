Drawn core on a driven ring supply
.include @HEADER@
.include @NETLIST@
.option noinit

* Supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias nbias pbias vdd 0 bias_mirror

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
