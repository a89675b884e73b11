Ring stage noise where its outputs cross
.include @HEADER@
.include @ROOT@/build/netlist/ring_stage.spice
.param vcm=@VCM@ vlevel=@LEVEL@ cwire=@WIRING@

* Hold both inputs at the driving stage's common mode at the crossing
vring vring 0 {vlevel}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
xdut inp inn outp outn vring 0 0 0 ring_stage

* Load it with the next stage and the extracted node wiring
xload outp outn loadp loadn vring 0 0 0 ring_stage
cwirep outp 0 {cwire}
cwiren outn 0 {cwire}

* Keep the default sparse solver, because KLU breaks .noise
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let outp_v = v(outp)
let outn_v = v(outn)
echo "stage_op $&outp_v $&outn_v"
noise v(outp,outn) vinp dec 20 1k 100g
setplot noise1
wrdata stage_noise.dat onoise_spectrum
rusage time
.endc
.end
