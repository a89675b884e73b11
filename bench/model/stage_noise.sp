Ring stage noise where its outputs cross
.include @HEADER@
.include @ROOT@/build/netlist/ring_stage.spice
.param vcm=@VCM@ vlevel=@LEVEL@ cwire=@WIRING@

* Hold both inputs at the driving stage's common mode at the crossing
vring vring 0 {vlevel}
vcm cm 0 {vcm}
vinp inp cm dc 0 ac 1
vinn inn cm dc 0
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

* Balance the stage with equal inputs, which holds without mismatch
op
let unbalance = v(outp) - v(outn)
set trim_value = 0

* Else trim the input pair's own offset, which mismatch draws, so that the
* outputs cross. The sweep only serves a stage without hysteresis, and the
* balance printed below shows whether it did. The sweep can jump between
* operating points and cross zero twice beside the jump, so the last
* crossing is tried where the first does not balance the stage.
if abs(unbalance) > 1e-3
  dc vinp -50m 50m 0.25m
  let unbalance = v(outp) - v(outn)
  meas dc first when unbalance=0
  meas dc last when unbalance=0 cross=LAST
  set first_value = "$&first"
  set last_value = "$&last"
  set trim_value = $first_value
  alter @vinp[dc] = $trim_value
  op
  if abs(v(outp) - v(outn)) > 1e-3
    set trim_value = $last_value
    alter @vinp[dc] = $trim_value
    op
  end
end

let outp_v = v(outp)
let outn_v = v(outn)
echo "stage_trim $trim_value"
echo "stage_op $&outp_v $&outn_v"
noise v(outp,outn) vinp dec 20 1k 100g
setplot previous
wrdata stage_noise.dat onoise_spectrum
rusage time
.endc
.end
