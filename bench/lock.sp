Ring lock near a rational phase advance
.param vin_level=1.15 vdd_level={vdd} advance=3
.csparam target={advance * 20e6 / 8}
.include $ROOT/bench/adc_fixture.spice

* Supply, input and a kick as in reset
vdd vdd 0 {vdd_level}
vsource source 0 {vin_level}
vkick kick_drive 0 pwl(0 {vdd_level} 100n {vdd_level} 100.2n 0)
rkick kick_drive kick 200

.control
set wr_singlescale
set wr_vecnames

* Declare the loop variables before the first analysis
* A vector made after a transient lives in that transient's plot and is lost at the next one.
let level = 1.0
let search = 0
let frequency = 0
let low = 0
let chord = 0
let centre = 0
let index = 0

* Find the input for the target frequency
* Both ends of the span give a chord, and two corrections along that chord
* bring the centre within a fraction of a millivolt.
repeat 4
  alterparam vin_level = $&level
  reset
  save p1 n1
  tran 0.5n 4.5u 1.5u
  meas tran start when v(p1)=v(n1) rise=1
  meas tran stop when v(p1)=v(n1) rise=11
  let frequency = 10 / (stop - start)
  if search = 0
    let low = frequency
    let level = 1.3
  else
    if search = 1
      let chord = (frequency - low) / 0.3
      let level = 1.0 + (target - low) / chord
    else
      let level = level + (target - frequency) / chord
    end
  end
  echo "search $&search: $&frequency Hz, next $&level V"
  let search = search + 1
end
let centre = level

* Sweep 8 mV about the centre in 0.5 mV steps
* Near a lock the ring takes a few microseconds to be pulled in, so each point
* settles for 5 us before its 10 us window. The input is read at the source,
* because the pin carries millivolts of kickback at uneven time steps.
repeat 17
  let level = centre + (index - 8) * 0.5m
  alterparam vin_level = $&level
  reset
  save source p1 n1
  tran 0.5n 15u 5u
  let input = v(source)
  let d1 = v(p1) - v(n1)
  wrdata lock_{$&index}.dat input d1
  let index = index + 1
end

rusage time
.endc
.end
