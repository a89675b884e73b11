* Ring wiring of a small extracted core, written for the wiring tests
.subckt vco_core clk p1 n1 p2 n2 p3 n3 p4 n4 vring vdd vss
X0 n2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 p1 vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
Cw0 p1 vss 90f
Cw1 n1 vss 9.0e-14
Cw2 p1 n1 2e-15
Cw3 vss p2 9.5e-14
Cw4 n2 vss 95f
Cw5 n2 p2 4f
Cw6 p3 vss 1e-13
Cw7 n3 vss 1.0e-13
Cw8 p4 vss 9.2e-14
Cw9 n4 vss 9.2e-14
+
Cw10 p4 clk 1e-15
.ends
