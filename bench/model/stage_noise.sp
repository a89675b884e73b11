Ring stage noise at its crossing point
.include @HEADER@
.include @ROOT@/build/netlist/ring_stage.spice
.param vcm=@VCM@ vlevel=@LEVEL@

* Hold the stage's inputs at the ring's crossing level
vring vring 0 {vlevel}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
xdut inp inn outp outn vring 0 0 0 ring_stage

* Load it with the next stage and the drawn node's wiring
xload outp outn loadp loadn vring 0 0 0 ring_stage
cwirep outp 0 95f
cwiren outn 0 95f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let balance_mv = ( v(outp) - v(outn) ) * 1e3
echo "balance_mv $&balance_mv"
noise v(outp,outn) vinp dec 20 1k 100g
setplot noise1
wrdata stage_noise.dat onoise_spectrum
rusage time
.endc
.end
