Phase advance at the ends of the input span
.param vin_level=1.0 vdd_level={vdd}
.include $ROOT/bench/adc_fixture.spice

* Supply, input and a kick as in reset
vdd vdd 0 {vdd_level}
vsource source 0 {vin_level}
vkick kick_drive 0 pwl(0 {vdd_level} 100n {vdd_level} 100.2n 0)
rkick kick_drive kick 200

.control
set wr_singlescale
set wr_vecnames
let index = 0

* Run both ends of the span
foreach level 1.00 1.30
  alterparam vin_level = $level
  reset
  save vin vring vdd p1 n1
  tran 0.5n 3u 1u
  let d1 = v(p1) - v(n1)
  wrdata point_{$&index}.dat vin vring vdd d1
  let index = index + 1
end

rusage time
.endc
.end
