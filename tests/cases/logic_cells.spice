* The cells of bench logic
* vco_core, extracted by Magic
.subckt vco_core clk kick pbias q0 q1 q2 q3 p1 n1 p2 n2 p3 n3 p4 n4 vring vdd vss
X0 q0 clk vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 p1 vss 95f
C1 n1 vss 96f
.ends vco_core

* bias_mirror
.subckt bias_mirror ibias nbias pbias vdd vss
X0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends bias_mirror

* feed_amp
.subckt feed_amp inp inn out nbias vdd vss
X0 out inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends feed_amp
