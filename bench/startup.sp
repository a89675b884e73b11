Ring start-up after reset release, an input drop and a supply dip
* scenario 0: power-up from 0 V in reset
* scenario 1: reset released from the latch with stages 1 and 3 low
* scenario 2: reset released from the complement latch
* scenario 3: the input drops to 0 V and returns with no reset
* scenario 4: the analog vdd dips to 1.2 V and returns with no reset
* scenario 5: the analog vdd dips to 0 V and returns with no reset
* The logic runs in Icarus through d_cosim, which cannot restart within one
* ngspice run, so each scenario is a run of its own.
* mark rises at the event: reset release, the input's return, or the end of
* the supply's rising edge. A dip falls over 1 us, holds for 2 us and rises
* over 1 us, while the logic stays on its own supply.
* A run ends 1.5 us after reset release, time for one watchdog retry, or 2 us
* after the input or the supply returns, where the watchdog's phase sets the
* restart. A ring that needs longer fails the row, because no full
* oscillation is recorded, so these runs hold the start-up well inside 5 us.
* traces=1 also writes kick and dout from the start of the run, outside CI.
.param vdd_level={vdd} scenario=1 traces=0
.param power_up={scenario == 0 ? 1 : 0}
.param dip={scenario >= 4 ? 1 : 0}
.param reset_end={scenario == 0 ? 1.5u : 290n}
.param ic_odd={scenario == 2 ? 1.15 : 0}
.param ic_even={scenario == 1 ? 1.15 : 0}
.param drop_start={scenario == 3 ? 1u : 50u}
.param drop_end={scenario == 3 ? 3u : 60u}
.param ramp_end={dip ? 0.5u : 1u}
.param dip_start={dip ? 1u : 70u}
.param dip_end={dip_start + 4u}
.param dip_floor={scenario == 5 ? 0 : (scenario == 4 ? 1.2 : vdd_level)}
.param event={scenario == 3 ? drop_end : (dip ? dip_end : reset_end)}
.param mark_from={dip ? event : 0}
.param saved_from={traces ? 0 : (scenario >= 3 ? event - 1u : 0)}
.param run_to={event + (scenario >= 3 ? 2u : 1.5u)}
.csparam run_to={run_to} saved_from={saved_from} mark_from={mark_from} traces={traces}
.include $ROOT/bench/adc_fixture.spice
.include $ROOT/bench/logic_fixture.spice

* Analog supply with its dip, reset, and the input with its drop
vdd vdd 0 pwl(0 {vdd_level*(1-power_up)} {ramp_end} {vdd_level} {dip_start} {vdd_level}
+ {dip_start+1u} {dip_floor} {dip_start+3u} {dip_floor} {dip_end} {vdd_level})
vreset reset_drive 0 pwl(0 0 {reset_end} 0 {reset_end+0.2n} {vdd_level})
vsource source 0 pwl(0 1.15 {drop_start} 1.15 {drop_start+10n} 0 {drop_end} 0 {drop_end+10n} 1.15)

.ic v(p1)={ic_odd} v(n1)={ic_odd} v(p3)={ic_odd} v(n3)={ic_odd}
.ic v(p2)={ic_even} v(n2)={ic_even} v(p4)={ic_even} v(n4)={ic_even}

.control
set wr_singlescale
set wr_vecnames
save vring vdd p1 n1 p2 n2 p3 n3 p4 n4 rst_n source
if $&traces
  save kick dout0 dout1 dout2
end
tran 0.5n $&run_to $&saved_from
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)

* Hold mark low until the supply is back
let mark = v(rst_n) * v(source) / 1.15 * (time ge $&mark_from)
wrdata startup_00.dat vring vdd d1 d2 d3 d4 mark
if $&traces
  wrdata traces_00.dat vring vdd d1 d2 d3 d4 kick dout0 dout1 dout2
end
rusage time
.endc
.end
