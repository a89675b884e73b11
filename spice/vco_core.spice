* VCO core

.subckt vco_core clk kick pbias q0 q1 q2 q3 p1 n1 p2 n2 p3 n3 p4 n4 vring vdd vss
* Ring
xring vring vss kick p1 n1 p2 n2 p3 n3 p4 n4 ring

* Shared clock inverter
XMcp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ drives four branch inverters
XMcn clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=2 ad=0.244 as=0.487 pd=2.26 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0

* Branch inverters, one per sampler
* Each branch drives one sampler pin alone, so the four clocks see equal loads and equal delays.
XMp0 clk0 clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMn0 clk0 clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMp1 clk1 clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMn1 clk1 clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMp2 clk2 clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMn2 clk2 clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMp3 clk3 clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMn3 clk3 clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0

* Samplers
* Every stage inverts, so the samplers of stages 2 and 4 take their inputs crossed to keep q a Johnson code.
xs0 p1 n1 clk0 pbias q0 vdd vss sampler
xs1 n2 p2 clk1 pbias q1 vdd vss sampler
xs2 p3 n3 clk2 pbias q2 vdd vss sampler
xs3 n4 p4 clk3 pbias q3 vdd vss sampler
.ends
