Ring supply after an input step to the supply
* VRING is averaged over each clock period, which takes out the ring's own
* ripple and leaves the feed's settling.
.param vdd_level={vdd} step_at=1u bins=30
.param run_to={step_at + bins*50n}
.csparam step_at={step_at} bins={bins} run_to={run_to}
.include $ROOT/bench/adc_fixture.spice

* Supply, kick as in reset, and the input stepped from the top of the span
vdd vdd 0 {vdd_level}
vsource source 0 pwl(0 1.30 {step_at} 1.30 {step_at + 10n} {vdd_level})
vkick kick_drive 0 pwl(0 {vdd_level} 100n {vdd_level} 100.2n 0)
rkick kick_drive kick 200

.control
set wr_singlescale
set wr_vecnames
save vin vring
tran 0.2n $&run_to 0.5u
wrdata step.dat vin vring

* Average VRING before the step and over each clock after it
let before_from = step_at - 300n
meas tran before avg vring from=$&before_from to=$&step_at
let average = vector(bins)
let index = 0
while index < bins
  let from = step_at + index * 50n
  let to = from + 50n
  meas tran bin avg vring from=$&from to=$&to
  let average[index] = bin
  let index = index + 1
end

* Judge the settling against the last four clocks
* A reversal is a change of sign of the deviation between clocks more than
* 3 mV from the final value, so a single overshoot gives two and ringing more.
let final = mean(average[bins - 4, bins - 1])
let deviation = average - final
let overshoot_mv = vecmax(deviation) * 1e3
let settle_ns = 0
let reversals = 0
let sign = 0
let index = 0
while index < bins
  if abs(deviation[index]) > 3m
    let settle_ns = (index + 1) * 50
    if deviation[index] * sign < 0
      let reversals = reversals + 1
    end
    let sign = deviation[index] / abs(deviation[index])
  end
  let index = index + 1
end
echo "vring_before_v = $&before"
echo "vring_final_v = $&final"
echo "overshoot_mv = $&overshoot_mv"
echo "reversals = $&reversals"
echo "settle_ns = $&settle_ns"
rusage time
.endc
.end
