* The cells of bench logic
* bias_mirror
.subckt bias_mirror ibias nbias pbias vdd vss
X0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends bias_mirror
