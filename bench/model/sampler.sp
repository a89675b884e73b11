Sampler offsets and chatter bands
.include @HEADER@
.include @NETLIST@
.include @ROOT@/build/netlist/sampler.spice
.param vcm=@VCM@ span=@SPAN@ start=@START@ ramp=@RAMP@

* Supply, bias and clock
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias nbias pbias tail_bias vdd 0 bias_mirror
vclock clock_drive 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)

* Ramp the input up and back down about the ring's crossing level
vcm cm 0 {vcm}
vdiff dp cm pwl(0 {-span} {start} {-span} {start + ramp} {span} {start + 2 * ramp} {-span})
edn dn cm dp cm -1

* One sampler for each offset drawn, each clocked through its own resistance
@SAMPLERS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clock_drive dp dn @SAVED@
* Tighten the tolerance, because with the default of 1e-3 the integration
* error of the latch's regeneration decides small inputs, which reads as a
* chatter band of up to 58 mV.
option reltol=1e-5
tran 0.5n @STOP@
let differential = v(dp) - v(dn)
wrdata sampler.dat clock_drive differential @SAVED@
rusage time
.endc
.end
