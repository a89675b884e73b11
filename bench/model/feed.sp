Feed with the ring's stand-in
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/feed.spice
.param vlevel=1.15 gring=45u iring=0 cring=2p

* Supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias nbias pbias tail_bias vdd 0 bias_mirror

* Drive the input through its source resistance
vsource source 0 dc {vlevel} ac 1
rsource source vin 1k

* Load VRING with the ring's average conductance, current and capacitance
xfeed vin vring nbias pbias vdd 0 feed
rring vring 0 {1/gring}
iring vring 0 {iring}
cring vring 0 {cring}
cwire vring 0 20f

.control
set num_threads=1

* Take the DC transfer at each input, then the response at mid-span
@POINTS@
rusage time
.endc
.end
