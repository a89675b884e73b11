Whole converter at one DC input and one end of the supply range
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/feed.spice
.include @ROOT@/spice/vco_adc.spice

* Supply at the point's level, not the corner's, with bias and clock
vsupply vdd 0 @VDD@
ibias vdd ibias 10u
vclock clock_drive 0 pulse(0 @VDD@ 10n 0.3n 0.3n 24.7n 50n)
rclock clock_drive clk 50

* Kick the ring as in reset, and hold the input
vkick kick_drive 0 pwl(0 @VDD@ 100n @VDD@ 100.2n 0)
rkick kick_drive kick 200
vsource source 0 @VIN@
rsource source vin 1k

xadc vin ibias clk kick q0 q1 q2 q3 p1 n1 p2 n2 p3 n3 p4 n4 vring vdd 0 vco_adc

* Load q with the logic inputs
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save p1 n1
tran 0.5n @STOP@ @START@

let d1 = v(p1) - v(n1)
wrdata @NAME@.dat d1
rusage time
.endc
.end
