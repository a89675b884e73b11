Analog power at the top of the input span
.param vin_level=1.30 vdd_level={vdd}
.include $ROOT/bench/adc_fixture.spice

* Supply, input and a kick as in reset
vdd vdd 0 {vdd_level}
vsource source 0 {vin_level}
vkick kick_drive 0 pwl(0 {vdd_level} 100n {vdd_level} 100.2n 0)
rkick kick_drive kick 200

.control
save vdd#branch ibias vdd
tran 0.5n 4u 1.5u

* Average the supply current over whole clocks after settling
* The fixture's ibias draws the 10 uA reference from vdd, so the supply current already holds it.
meas tran supply_current avg vdd#branch from=2u to=4u
meas tran supply_voltage avg v(vdd) from=2u to=4u
let analog_mw = -supply_current * supply_voltage * 1000
echo "analog_mw = $&analog_mw"

rusage time
.endc
.end
