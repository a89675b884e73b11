VCO ADC datasheet
=================

diesel-phase is a first-order noise-shaping VCO-based converter for the
telemetry of a power-management chip on SKY130. It digitizes a rail or
current-sense voltage between 1.00 and 1.30 V into a 3-bit code every cycle
of a 20 MHz clock, for 36 dB SNDR or better at -6 dBFS in a 100 kHz band,
with no trim. A test mode lets the production tester read the converter's
gain and offset through the same output bus.

A regulated feed copies the input onto the supply of a four-stage
differential ring oscillator (VRING), so the ring's frequency follows the
input. A two-stage Miller op-amp drives a PMOS pass device that holds VRING at
the input with a low output impedance, and the input sees only the op-amp's
gate. Four StrongARM samplers capture the ring's state once a clock as a
4-bit Johnson code. The logic decodes the phase and puts its modulo-8
difference from the previous clock on dout. The code is therefore the ring's
phase advance per clock in eighths of a cycle, and its quantization error is
first-order shaped. Beside the code, the logic decimates the codes and
corrects them with a cubic whose coefficients come from the test mode, and
gives a calibrated 16-bit word every 1.6 us and a calibrated 1024-clock mean
every 51.2 us (see Telemetry word).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Levels
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - Analog supply of the feed, the bias, the ring and the samplers
   * - vin
     - analog in
     - 1.00 to 1.30 V in the span (see Outside the input span)
     - From a source of 1 kohm or less. No signal current flows into it
   * - ibias
     - analog in
     - set by its NMOS diode
     - 10 uA
   * - clk
     - digital in
     - vss to vdd
     - 20 MHz. Each sampler evaluates on its own delayed and buffered copy
       of clk after each rising edge
   * - rst_n
     - digital in
     - vss to vdd
     - Active low. Asserts asynchronously and releases through a two-flop
       synchronizer
   * - test
     - digital in
     - vss to vdd
     - Test-mode request, asynchronous, synchronized by two flops
   * - dout[2:0]
     - digital out
     - vss to vdd
     - Normal mode: the code. Test mode: dout[0] serial data, dout[1] frame,
       dout[2] low
   * - c0, c1, c2, c3 [27:0]
     - digital in
     - vss to vdd
     - Coefficients of the cubic corrector, signed, in 1/64 of a word LSB,
       from the chip's registers
   * - coef_load
     - digital in
     - vss to vdd
     - Takes c0 to c3 into shadow registers at a rising edge of clk. They
       apply from the next word boundary
   * - word[15:0], word_valid
     - digital out
     - vss to vdd
     - Calibrated decimated value, 0 at 1.00 V and 65,535 at 1.30 V.
       word_valid is high for one clock with each valid word
   * - over_range, under_range
     - digital out
     - vss to vdd
     - The word's value lay above 65,535 or below 0 and was saturated.
       under_range is also set while no valid word is available
   * - mean[15:0], mean_valid
     - digital out
     - vss to vdd
     - Calibrated 1024-clock mean on the same scale, mean_valid high for one
       clock with each valid mean
   * - mean_over_range, mean_under_range
     - digital out
     - vss to vdd
     - The mean's own flags, as for the word

The analog top (vco_adc) exports q[3:0] and takes kick from the logic top
(vco_adc_logic), which you place beside it. Both run from the same vdd in
every bench. The digital levels are those of the benches, which drive and
read the pins between vss and vdd. Ratings beyond these ranges have not been
simulated.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
     - Note
   * - Supply
     - 1.62 V
     - 1.80 V
     - 1.98 V
     -
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
     -
   * - Input
     - 1.00 V
     - 1.15 V
     - 1.30 V
     - Full scale is a sine of 0.15 V amplitude about 1.15 V
   * - Source resistance
     -
     - 1 kohm
     - 1 kohm
     -
   * - Clock frequency
     -
     - 20 MHz
     -
     -
   * - Clock duty
     - 40%
     - 50%
     - 60%
     - See Interface timing
   * - Clock edges
     -
     - 0.3 ns
     -
     - Driven through 50 ohm in the benches
   * - Bias current
     -
     - 10 uA
     -
     -
   * - Process corners
     -
     - tt
     -
     - Signed off at tt_27C_1v80, ss_70C_1v62, ff_0C_1v98, sf_0C_1v62 and
       fs_0C_1v62

Performance
-----------

Every figure below comes from one run of ``signoff run
signoff/vco_adc.toml`` by the project's CI on a clean clone on 2026-12-23
(commit fb80073), at the five sign-off corners, with the mismatch samples at
tt_27C_1v80, unless its row says otherwise. Every bench that holds the core
simulated the netlist extracted from its layout (capacitance only). The bias
mirror and the feed are schematics. Model figures come from the model of
errors and noise, whose parameters the same run took from block simulations
at each corner. The typical column is tt_27C_1v80 and the worst column names
its corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Best
     - Typical
     - Worst
     - Source
   * - SNDR at -6 dBFS, 100 kHz band, uncorrected
     - at least 36 dB
     - 44.6
     - 44.5
     - 42.7 (sf_0C_1v62)
     - model
   * - SNDR after a static cubic correction (stretch)
     - at least 45 dB
     - 58.7
     - 58.7
     - 51.3 (ss_70C_1v62)
     - model
   * - SNDR of the calibrated words at -6 dBFS, 100 kHz band (project row)
     - at least 45 dB
     - 59.3
     - 58.9
     - 51.4 (ss_70C_1v62)
     - model codes through the RTL
   * - Largest error of the calibrated 1024-clock mean at DC (project row)
     - at most 0.5 % of span
     - 0.045
     - 0.045
     - 0.091 (ss_70C_1v62)
     - model codes through the RTL
   * - Largest error of a single calibrated word at DC
     -
     - 1.27
     - 1.68
     - 2.12 (ss_70C_1v62)
     - model codes through the RTL
   * - Word SNDR with four sampler offsets drawn from mismatch (4 samples)
     - at least 45 dB
     - 59.8
     -
     - 58.6 (sample 4)
     - model codes through the RTL
   * - Words and means that differ from the reference arithmetic
     - 0
     -
     - 0
     - 0 (every corner)
     - RTL in Icarus against Python
   * - Model against transistors at 1.00, 1.15 and 1.30 V
     - at most 1.5 % of span
     -
     - 0.18
     - 0.38 (fs_0C_1v62)
     - model and extracted
   * - SNDR with four sampler offsets drawn from mismatch (4 samples)
     - at least 36 dB
     - 44.9
     -
     - 44.4 (sample 2)
     - model
   * - HD2 and HD3 combined at -6 dBFS, from the static tuning curve
     - at most -38 dBc
     - -45.6
     - -45.1
     - -44.2 (sf_0C_1v62)
     - extracted
   * - Phase advance at 1.00 V
     - at least 0.5 steps
     - 2.39
     - 1.78
     - 1.25 (sf_0C_1v62)
     - extracted
   * - Phase advance at 1.30 V
     - at most 6.5 steps
     - 2.36
     - 3.15
     - 4.15 (ff_0C_1v98)
     - extracted
   * - Phase advance under mismatch (10 samples)
     - 0.5 to 6.5 steps
     -
     - 1.77 to 3.16
     -
     - extracted
   * - Ring frequency shift over 1.62 to 1.98 V, at 1.00, 1.15 and 1.30 V
     - at most 0.3 % of span
     - 0.045
     - 0.072
     - 0.072 (tt_27C_1v80)
     - extracted, CI run of commit 7d9956a
   * - Ring frequency shift over 1.62 to 1.98 V, through each whole-step
       advance inside the span
     - at most 0.3 % of span
     - 0.060
     - 0.145
     - 0.145 (tt_27C_1v80)
     - extracted, ``make supply-steps`` on commit 7d9956a, outside CI
   * - Feed loop phase margin
     - at least 55 deg
     - 82.9
     - 74.2
     - 64.7 (ff_0C_1v98)
     - schematic feed, ring from the extracted core
   * - Feed output impedance at 100 kHz
     - at most 20 ohm
     - 5.9
     - 8.4
     - 12.2 (ss_70C_1v62)
     - schematic feed, ring from the extracted core
   * - Ring start-up after reset release
     - at most 5 us
     - 0.117
     - 0.131
     - 0.151 (ss_70C_1v62)
     - extracted
   * - Start-up from power-up, the complement latch, an input drop and two
       supply dips (project row)
     - at most 5 us
     - 0.008
     -
     - 0.707 (sf_0C_1v62, input drop)
     - extracted
   * - Phase advance with the input at vdd (project row)
     - at most 7 steps, no wrapped clock
     - 2.88
     - 4.38
     - 6.51 (ff_0C_1v98), no clock wrapped
     - extracted
   * - Sampler chatter band on a ramp of 0.1 mV a clock both ways (project row)
     - at most 3 mV
     - 0.16
     - 0.16
     - 0.16 (every corner)
     - sampler schematic
   * - Analog power at 1.30 V input
     - at most 0.8 mW at typical
     - 0.570 (sf_0C_1v62)
     - 0.646
     - 0.784 (ff_0C_1v98)
     - extracted. The corners other than tt_27C_1v80 are a run outside CI
       (see Supply current)
   * - Slips at three DC inputs, corners and 5 mismatch samples
     - 0 clocks
     -
     - 0
     - 0
     - extracted, with the RTL
   * - Reversals of the mean code over a ramp
     - 0 blocks
     -
     - 0
     -
     - extracted, with the RTL
   * - Logic bench failures
     - 0
     -
     - 0
     -
     - RTL around the model
   * - Unknown outputs after reset, test low and high
     - 0 bits
     -
     - 0
     -
     - RTL
   * - Routed logic: DRC and antenna violations
     - 0
     -
     - 0
     -
     - OpenROAD flow
   * - Routed logic: worst setup or hold slack, slow and fast libraries
     - at least 0 ns
     -
     - 0.85 and 0.19
     -
     - OpenROAD flow, 5% derate
   * - Routed logic: cell area
     -
     -
     - 49,741 um2
     -
     - OpenROAD flow

One step is an eighth of a ring cycle. The span is the advance at 1.30 V
less that at 1.00 V, 1.36 steps at tt_27C_1v80. The agreement compares the
model's advance with the transistors' advance timed over whole ring cycles
in the same 100-clock windows, which resolves it to 0.0005% of span or finer
at every corner. The code sums of the model and the transistors over the
same windows serve as a consistency check, and they stay at least 1.2 steps
inside their bound of two steps of end error plus the advances' difference.

DC transfer
-----------

The mean code is the ring's phase advance a in steps per clock, and the ring
frequency is a x 2.5 MHz. The table gives the advance at the ends of the span
and the gain between them at each sign-off corner. It comes from ``signoff
sim signoff/vco_adc.toml span --corner NAME --samples 0`` at each corner on
2026-12-22 (commit 7d7349c, the extracted core with the schematic feed). The
frame columns are 4096 a, what a test-mode frame reads at each end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Advance at 1.00 V (steps)
     - Advance at 1.30 V (steps)
     - Gain (steps per volt)
     - Ring at 1.00 and 1.30 V (MHz)
     - Frames at 1.00 and 1.30 V
   * - tt_27C_1v80
     - 1.782
     - 3.147
     - 4.55
     - 4.46 and 7.87
     - 7301 and 12892
   * - ss_70C_1v62
     - 1.339
     - 2.358
     - 3.40
     - 3.35 and 5.90
     - 5486 and 9659
   * - ff_0C_1v98
     - 2.390
     - 4.150
     - 5.87
     - 5.97 and 10.38
     - 9789 and 17000
   * - sf_0C_1v62
     - 1.246
     - 2.518
     - 4.24
     - 3.12 and 6.30
     - 5105 and 10315
   * - fs_0C_1v62
     - 1.852
     - 3.275
     - 4.74
     - 4.63 and 8.19
     - 7585 and 13414

The same bench at tt_27C_1v80 with its 10 mismatch samples gave 1.773 to
1.798 steps at 1.00 V (sigma 0.009) and 3.138 to 3.167 steps at 1.30 V (sigma
0.010). Between the ends the transfer bends slightly (see the distortion row
and the tuning curve), so the gain in the table is a secant. The gain varies
by a factor of 1.7 over the corners, so every part must be calibrated (see
Calibration).

Supply current
--------------

The power bench holds the input at 1.30 V, the top of the span, and
averages the supply current over 2 us after the start-up. The current
includes the 10 uA bias reference, which the bench draws from vdd. The
logic's own supply current is not included, because the logic runs as RTL
in every bench. Each figure is one run of ``signoff sim signoff/vco_adc.toml
power --corner NAME --samples 0`` on 2026-12-23 with the feed's limit
(extracted core, schematic feed and bias). CI judges the power row at tt_27C_1v80 alone. The other
corners, and every corner at 1.98 V with ``--at vdd=1.98``, are runs outside
CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current at the corner's supply
     - Power at the corner's supply
     - Current at 1.98 V
     - Power at 1.98 V
   * - tt_27C_1v80 (1.80 V)
     - 359 uA
     - 0.646 mW
     - 367 uA
     - 0.726 mW
   * - ss_70C_1v62 (1.62 V)
     - 359 uA
     - 0.582 mW
     - 344 uA
     - 0.681 mW
   * - ff_0C_1v98 (1.98 V)
     - 396 uA
     - 0.784 mW
     - 396 uA
     - 0.784 mW
   * - sf_0C_1v62 (1.62 V)
     - 352 uA
     - 0.570 mW
     - 339 uA
     - 0.671 mW
   * - fs_0C_1v62 (1.62 V)
     - 397 uA
     - 0.643 mW
     - 383 uA
     - 0.758 mW

The worst supply current is 397 uA at fs_0C_1v62 and the worst power
0.784 mW at ff_0C_1v98. Plan your supply for those figures. The converter
has no power-down mode. The feed's limit adds about 25 uA (its divider, its
bias copy and its pair's tail). At 1.62 V the top of the span lies about
34 mV below the limit, where the limiter's pair already steers about 30 uA
into the dead zone that keeps the pass gate free, so at the 1.62 V corners
the current at 1.30 V input rises by about 60 uA against the feed without
the limit (297 to 359 uA at ss_70C_1v62), and less at 1.98 V, where the
limit lies further above.

Interface timing
----------------

Clock
~~~~~

Every ngspice bench drives clk at 20 MHz with 50% duty and 0.3 ns edges.
clk drives one inverter in the core, which feeds one branch inverter per
sampler. Inside each sampler a chain of inverters delays the clock, and a
NAND of the delayed clock and a later, inverted copy opens an evaluation
window of about 11 ns (8 ns at ff_0C_1v98, 16 ns at ss_70C_1v62, schematic
sampler in the duty runs below). On the drawn core the chain drives its
wiring more slowly, and the window runs from 4.8 to 23.9 ns after the clk pin
at tt_27C_1v80 and from 7.4 to 33.0 ns at ss_70C_1v62 (a copy of the ``core``
bench that also saves each sampler's clkb, extracted, 2026-12-22). At
ss_70C_1v62 it therefore closes through clk's falling edge, 8 ns after it,
so a shorter high time shortens the window there. The NOR latch holds the
decision from then until the next one. The window closes through the
late chain, and the chain must recover while clk is low before the next
window can open on time, so the duty matters.

A copy of the ``sampler`` bench with the duty as a parameter (outside the
project, schematic sampler, 2026-12-22) showed this at the sampler's own
clock pin:

.. list-table::
   :header-rows: 1

   * - Duty
     - Corners
     - Result
   * - 30 to 70%
     - tt_27C_1v80, ss_70C_1v62, ff_0C_1v98
     - q holds, and clock-to-q is within 0.01 ns of its value at 50%
   * - 10 and 20%
     - ss_70C_1v62
     - q holds, clock-to-q unchanged. The window shortens to 5.6 and 10.6 ns
   * - 80%
     - ss_70C_1v62
     - q holds, but the window opens 1.15 ns late and q changes 1.2 ns later
   * - 90%
     - ss_70C_1v62
     - The sampler stops deciding

Keep the duty between 40 and 60%. The drawn sampler's clock chain is slower
than the schematic's, and it was not run at other duties. The logic uses
rising edges only.

Reset
~~~~~

rst_n low drives kick at once, without a clock, and clears every flop. kick
pulls the outn nodes of stages 1 and 2 low, which moves the ring out of
either of its common-mode latch states. When rst_n rises, kick falls on the
second rising clock edge, and the first code after the release is zero. Hold rst_n low
with the supply at its level and clk running for at least 300 ns (6 clocks).
That is what the start-up benches apply from each latch state (290 ns, 6
rising edges). Shorter resets have not been simulated. If the ring should
still stand, the stall watchdog kicks it once a bit of q[3:0] has not
changed for 16 clocks.

Power-up
~~~~~~~~

The power-up scenario of the start-up bench ramps vdd from 0 V to the
corner's supply in 1 us, with the input at 1.15 V, clk running from 10 ns,
and rst_n low until 1.5 us, 0.5 us after the supply reaches its level. Hold
rst_n low in the same way until your supply has settled. Slower ramps and a
release during the ramp have not been simulated.

The table gives the time from the event to the ring's full oscillation for
each scenario of the start-up bench, from the CI run of commit fb80073
(extracted core with the RTL). The input drop takes the input to 0 V for
2 us and restores it with no reset, and its time counts from the input's
return. The supply dips take the analog vdd to 1.2 V or to 0 V for 2 us
with 1 us edges, with the logic on its own supply, and their time counts
from the end of the supply's rising edge (see Supply dips).

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up, from reset release (us)
     - Latch with stages 1 and 3 low, from reset release (us)
     - Complement latch, from reset release (us)
     - Input drop, from the input's return (us)
     - Dip to 1.2 V, from the supply's return (us)
     - Dip to 0 V, from the supply's return (us)
   * - tt_27C_1v80
     - 0.114
     - 0.131
     - 0.103
     - 0.324
     - 0.060
     - 0.008
   * - ss_70C_1v62
     - 0.131
     - 0.151
     - 0.113
     - 0.383
     - 0.107
     - 0.070
   * - ff_0C_1v98
     - 0.101
     - 0.117
     - 0.095
     - 0.266
     - 0.028
     - 0.020
   * - sf_0C_1v62
     - 0.132
     - 0.150
     - 0.115
     - 0.707
     - 0.008
     - 0.061
   * - fs_0C_1v62
     - 0.110
     - 0.128
     - 0.100
     - 0.304
     - 0.045
     - 0.058

After a power-up the ring is therefore running within 0.14 us of the reset
release at every corner, 1.64 us after the supply starts to rise in this
scenario.

Sampler outputs
~~~~~~~~~~~~~~~

q[3:0] leave the analog top and are captured by the logic on the next rising
edge of clk. On the schematic sampler q changes 1.22 to 3.25 ns after the
sampler's clock pin over the five corners at 1.62 and 1.98 V (``signoff sim
signoff/vco_adc.toml sampler``, 2026-12-22). On the drawn core it changes
4.9 ns (ff_0C_1v98) to 16.2 ns (ss_70C_1v62) after the core's clk pin (``signoff sim signoff/vco_core.toml core`` at the five corners, extracted, 2026-12-22). The logic's constraints take their input delays on
q from the drawn core: 4 ns at least and 20 ns at most after the clock pin.
The core's configuration holds every change of q inside that window at
every corner (row core_q_timing). Keep the wiring of q and kick between the two tops
short, because the benches load each q with about 7 fF and kick drives two
kick gates and about 50 fF of wire.

Outputs
~~~~~~~

dout changes after each rising edge of clk and is meant to be captured by
your logic on the next rising edge. The logic's constraints leave 10 ns of
each period to your wiring and setup time, and the routed logic meets them
at the slow and fast libraries with a 5% derate.

Normal operation
----------------

Each code is the phase advance of the ring over one clock, registered on dout
two clocks after the sampling edge. Its mean over many clocks is
8 f / 20 MHz for a ring frequency f, and rises with the input. No code wraps
inside the span, because the advance stays below 6.5 steps at every corner.
A stall watchdog drives kick for 4 clocks whenever a bit of q[3:0] has not
changed for 16 clocks, so the ring restarts after the input drops and
returns without a reset.

Telemetry word
--------------

The logic turns the codes into two calibrated readings of the input. A
third-order sinc filter decimates the codes by 32 into a value d every
1.6 us (625 kS/s), and a plain sum of 1024 codes, scaled by 32 to the same
units, gives a value m every 51.2 us. Both are 32,768 times a mean advance
in steps, from 0 to 229,376 for codes of 7 on every clock. One cubic
corrector, with one multiplier shared by both, maps each value to a 16-bit
reading that is 0 at 1.00 V and 65,535 at 1.30 V once the part is
calibrated. Use the word for waveforms and the mean for DC telemetry.

The filter droops by 1.1 dB at 100 kHz and nulls the shaped noise at
multiples of 625 kHz. Its kernel spans 94 clocks. When the advance sits
near a whole step, the first-order loop makes a slow idle pattern of codes,
and a single word can then be off by up to the kernel's largest weight,
768/32,768 = 0.023 step, about 2% of span. The mean is never more than
1/1024 step from the ring's own mean over its window, 0.1% of span or less
at every corner.

Corrector
~~~~~~~~~

The corrector evaluates the cubic in Horner form on the value's distance
from three steps, x = v - 98,304, with integer arithmetic:

   p1 = ((c3 x) >>> 17) + c2, p2 = ((p1 x) >>> 17) + c1, p3 = ((p2 x) >>> 17) + c0,

   r = (p3 + 32) >>> 6,

where >>> is an arithmetic shift to the right (a floor division). In other
words the reading is c0 + c1 u + c2 u^2 + c3 u^3 with u = x / 2^17, and each
coefficient is in word LSBs with six fractional bits (raw value / 64). A
reading r below 0 gives 0 with the under flag, above 65,535 gives 65,535
with the over flag. Because x is centred, the four terms are of similar size
and a stale c2 or c3 costs little.

.. list-table::
   :header-rows: 1

   * - Coefficient set
     - c0
     - c1
     - c2
     - c3
     - Reading
   * - Identity (after reset)
     - 1,572,864
     - 2,097,152
     - 0
     - 0
     - d / 4 rounded, 0 to 57,344
   * - Calibrated at tt_27C_1v80 (worked example below)
     - 3,749,374
     - 11,868,789
     - -561,075
     - 2,696,358
     - 0 at 1.00 V, 65,535 at 1.30 V

A coef_load high at a rising edge takes c0 to c3 into shadow registers. The
corrector takes the shadow set at the next word boundary, so every word and
mean whose boundary follows that edge uses the new set, and no reading mixes
two sets. Reset puts the identity set in both.

Timing and validity
~~~~~~~~~~~~~~~~~~~

The logic counts clocks from the release of reset. Every 32nd clock is a
word boundary and every 1024th a mean boundary. The word of a boundary is
registered 3 clocks after it, and its newest code comes from a sample taken
5 clocks before the word appears. The mean is registered 6 clocks after its
boundary, and the multiplier serves the word first. word_valid and
mean_valid are each high for exactly one clock.

.. list-table::
   :header-rows: 1

   * - Event
     - First valid word
     - First valid mean
   * - rst_n rises in clock r
     - at edge r + 101 (the third word boundary)
     - at edge r + 2056 (the second mean boundary)
   * - The watchdog kicks a stalled ring
     - none while it kicks, then none for the three word boundaries after
       its last kick
     - the first mean whose whole window follows the last kick

A reading is valid only when every code in the kernel, or in the mean's
window, was formed from ring samples taken at or after the edge at which the
last kick was released. A reading that is not valid reads 0 with its under
flag set and comes with no strobe, so the word and the mean also read 0 with
under_range set from reset until the first valid reading. This matters for a
stalled ring: a stopped ring with one sampler deciding at random gives codes
0, 1 and 7 with a mean near 2 steps, which would otherwise read as an input
inside the span. The word path keeps running in test mode, and dout is the
same as without it.

Accuracy
~~~~~~~~

The figures below come from the model bench at each corner in the CI run
of commit fb80073. The bench calibrates each corner from the RTL's own test-mode frames
of the model's codes, then runs the model's codes through the RTL in Icarus:
the -6 dBFS sine over 2048 words, nine DC levels at the centres of nine
equal parts of the span, and one level just above each whole-step advance
inside the span (0.001 step above it). Every word and mean of both runs
equalled the Python reference arithmetic on the same q.

.. list-table::
   :header-rows: 1

   * - Corner
     - Advance at 1.00 and 1.30 V (steps)
     - Word SNDR (dB)
     - Largest mean error (% of span)
     - Largest single-word error (% of span)
   * - tt_27C_1v80
     - 1.780, 3.150
     - 58.9
     - 0.045
     - 1.68
   * - ss_70C_1v62
     - 1.338, 2.359
     - 51.4
     - 0.091
     - 2.12
   * - ff_0C_1v98
     - 2.387, 4.155
     - 56.5
     - 0.051
     - 1.27
   * - sf_0C_1v62
     - 1.244, 2.518
     - 53.7
     - 0.081
     - 1.61
   * - fs_0C_1v62
     - 1.846, 3.273
     - 59.3
     - 0.056
     - 1.63

The largest single-word errors are those of words within a few
thousandths of a step of a whole-step advance, some of which the nine levels
also hit (1.05 V at tt_27C_1v80, 1.1833 V at sf_0C_1v62). Near a half step
(1.05 V at ss_70C_1v62, 1.51 steps) a single word erred by 1.07% in the CI run
of commit c045ece, and at
every other level by 0.32% of span or less. Read the mean for DC telemetry.
With four sampler offsets drawn from mismatch, the four samples of the same
CI run at tt_27C_1v80 gave word SNDRs from 58.6 to 59.8 dB.

These figures come from the model, which has no pulling. On the extracted
core the samplers' kickback still pulls the ring toward a whole-step
advance, so near one a DC reading changes less with the input over a
small band. At tt_27C_1v80 process and temperature with vdd at 1.98 V the
advance reads 1.99997, 2.00013 and 2.00059 steps at 1.05245, 1.05275 and
1.05305 V, where at 1.62 V it rises by about 0.0013 steps every 0.3 mV
(supply steps bench, extracted, 2026-12-23, commit 7d9956a). Over those
0.6 mV a reading at 1.98 V moves at about a quarter of its usual rate. See
Lock to the clock.

The calibration holds at the temperature at which it was made. ``make
drift`` calibrates the model at tt_27C_1v80 and reads the mean at nine
levels at 0 and 70 C with that set (model, 2026-12-23, commit 0a7925a). The
mean then errs by up to 5.3% of span at 0 C and 6.9% at 70 C, against 0.07%
at 27 C, because the ring's tuning moves with temperature (1.756 to 3.231
steps over the span at 0 C, 1.815 to 3.045 steps at 70 C). Calibrate at the
temperature at which you will read the converter. A correction over
temperature has not been simulated.

Test mode
---------

In test mode the logic sums the codes over back-to-back windows of 4096
clocks and shifts each sum out on dout as a 16-bit frame. The largest sum,
7 x 4096 = 28,672, fits in 16 bits.

Procedure
~~~~~~~~~

1. Set the first input level and let it settle. The whole-converter benches
   judge codes from 0.5 us (10 clocks) after each input step.
2. Raise test and read one frame.
3. Lower test, set the next level and let it settle.
4. Raise test again and read one frame. Repeat for every level.

A frame is shifted out while the next window runs, so a level change or a
reset during a window spoils the frame that carries it. Discard such a frame.
With test held high through a reset, the first window after the release
holds the ring's start-up, so discard that frame too.

Frames and latencies
~~~~~~~~~~~~~~~~~~~~

A pin change "in clock k" falls between rising edges k and k + 1. Sample n
is the code that normal mode puts on dout at edge n + 2.

.. list-table::
   :header-rows: 1

   * - Event
     - Clocks
     - Timing
   * - test rises in clock k
     - 3
     - Edge k + 3 is the first with test-mode output. The first window holds samples k + 1 to k + 4096
   * - Window ends at sample m
     - 3
     - The frame's MSB is on dout[0] at edge m + 3, the LSB at edge m + 18. dout[1] is high at exactly those 16 edges
   * - Frames
     - 4096
     - Each following window ends 4096 samples later, and so does its frame
   * - test falls in clock j, in a window or a shift
     - 3
     - The window and the frame are dropped. Edge j + 3 carries the normal code of sample j + 1
   * - rst_n rises in clock r with test high
     - 5
     - The logic runs from edge r + 3, test-mode output starts at edge r + 5, and the first window starts with sample r + 3

In test mode dout[2] is low, and dout[1:0] are low between frames. The first
frame after test rises in clock k therefore occupies edges k + 4099 to
k + 4114, and each level costs about 4115 clocks (206 us) after it settles.

Calibration
-----------

There is no trim, so you calibrate each part from test-mode frames. A frame
S read at input v gives the mean advance a = S / 4096 steps a clock. Each
sum is within one step of the ring's continuous phase change over its
window, so each mean carries up to 1/4096 step of error, 54 uV at
tt_27C_1v80 and 72 uV at ss_70C_1v62 (0.018% and 0.024% of span).

Two levels
~~~~~~~~~~

From frames S1 at v1 and S2 at v2:

* gain G = (S2 - S1) / (4096 (v2 - v1)) steps per volt,
* offset a0 = S1 / 4096 - G v1 steps (the advance extrapolated to 0 V), or
  the advance at 1.00 V, a(1.00) = S1 / 4096 + G (1.00 - v1).

A reading a then gives v = (a - a0) / G. The straight line leaves the
transfer's bend in the reading.

The logic bench of the CI run followed this procedure at 1.00 and 1.30 V
with the model's codes at tt_27C_1v80, and read frames of 7290 and 12903.
They give G = 4.568 steps per volt and a0 = -2.788 steps, against the
secant of the transistors' tuning curve at the same levels of 4.549 steps per
volt and -2.767 steps (extracted core). The bench's tolerance, from the end
error of the two sums and the 1.5% agreement limit, is 0.138 steps per volt
and 0.159 steps.

Four or more levels, on chip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To remove the bend and calibrate the word and the mean, read frames at four
or more levels across the span, including its ends (for example 1.00, 1.10,
1.20 and 1.30 V). Then:

1. Fit the input voltage as a cubic in the mean advance a = S / 4096 by
   least squares. With exactly four levels the cubic passes through every
   point, so a fifth level shows you the residual.
2. Scale the fit to the word, w = (v - 1.00) / 0.30 x 65,535.
3. Substitute a = 3 + 4 u, which is the corrector's variable, and round each
   coefficient of the cubic in u, times 64, to a whole number.
4. Put the four numbers on c0 to c3 and raise coef_load for one clock.

The Python package does these steps in ``vcoadc.calibration.calibrate``,
which your test program can call with the levels and their frame sums. It
fails on fewer than four distinct levels, on sums that do not rise with the
level, and on a coefficient that does not fit 28 bits. ``read_frames`` in
the same module reads the frames from a record of dout in test mode.

The model bench runs this procedure at every corner: the RTL in Icarus reads
frames of the model's own codes at the four levels above, the package fits
them, and the words and means of the model's codes are then judged with that
set. At tt_27C_1v80 (``signoff sim signoff/vco_adc.toml model``, commit
32b5d3a) the frames were 7290, 9099, 10979 and 12903, so the mean advances
were 1.77979, 2.22144, 2.68042 and 3.15015 steps, and the set came out as
c0 = 3,749,374, c1 = 11,868,789, c2 = -561,075 and c3 = 2,696,358 (58,584.0,
185,449.8, -8,766.8 and 42,130.6 word LSBs). The calibrated mean then read
every DC level within 0.044% of span.

The cubic is a static correction fitted from DC levels. The corrector
applies it after the decimator and the sum, never to the raw 3-bit codes,
because on the codes it would fold the shaped quantization noise into the
band. Four levels take about 0.83 ms and their settling on the tester.

Inputs outside the span and supply disturbances
-----------------------------------------------

Above the span
~~~~~~~~~~~~~~

Above 1.30 V the feed follows the input until a limiter in the feed takes
over. The limiter compares VRING with 14/17 of vdd and, once VRING passes
that level, lifts the pass device's gate against the op-amp, so VRING stops
60 to 125 mV above 14/17 of vdd whatever the input (1.40 to 1.46 V at
1.62 V, 1.56 V at 1.80 V and 1.69 V at 1.98 V). The limit is a fraction
of vdd because only a high supply can carry VRING to a wrap, and because the
ring's speed at a given VRING varies with process, temperature and
capacitance more than any threshold or resistor level on the chip tracks.

The range bench holds the input at vdd and reads 20 settled clocks of the
whole converter with its logic (``signoff sim signoff/vco_adc.toml range``
on the extracted core, 2026-12-23, the limit from commit 032c3dc). Before
the limit, the ring at ff_0C_1v98 advanced 7.94 steps a clock, 11 of the
window's 16 codes wrapped, and q moved so slowly that the watchdog kicked
the running ring.

.. list-table:: The converter with its input at vdd
   :header-rows: 1

   * - Corner
     - VRING (V)
     - Advance (steps)
     - Wrapped clocks
     - Without the limit: VRING, advance, wrapped
   * - tt_27C_1v80
     - 1.563
     - 4.38
     - 0
     - 1.781, 5.35, 0
   * - ss_70C_1v62
     - 1.449
     - 2.88
     - 0
     - 1.602, 3.41, 0
   * - ff_0C_1v98
     - 1.694
     - 6.51
     - 0
     - 1.960, 7.94, 11
   * - sf_0C_1v62
     - 1.458
     - 3.20
     - 0
     - 1.545, 3.57, 0
   * - fs_0C_1v62
     - 1.400
     - 3.77
     - 0
     - 1.601, 4.77, 0

At the ten crossing corners the advance at vdd is at most 5.50 steps
(ff_0C_1v98_high_rc, 6.71 without the limit) and no clock wraps. The limiter
is off inside the span: VRING at 1.30 V moved by at most 0.018 mV at either
end of the supply range. The limiter's diode adds a little capacitance to
the pass gate, and the feed's phase margin fell by 0.2 deg at the five
corners and by up to 2.8 deg at the hot crossing corners with a fast PMOS
(57.8 deg at fs_70C_1v62_low_rc, see the README). When the input steps
from 1.30 V to vdd, VRING averaged over each clock overshoots by 79 mV
(tt_27C_1v80) and 85 mV (ff_0C_1v98) for about two clocks, while the
limiter's output charges, then returns within 3 mV in 700 and 350 ns
without ringing (``make limit-step``). At ff_0C_1v98 the ring then advances
about 7.1 steps a clock (its advance at VRING = 1.80 V before the limit, from
the input sweep below), short of the 8 steps at which a code wraps.

Over the whole input range
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make input-sweep`` runs the whole converter with its logic and steps the
input from vdd down to 0 V on a 50 mV grid, one level a microsecond, at the
five corners and the ten crossing corners (extracted core, 2026-12-23,
outside CI). At each level it reads the advance from the stage crossings
over the last 0.6 us and counts the watchdog's kicks. The calibrated mean
at each level is the one that the word path reads for a steady ring at that
advance, through the reference arithmetic of the corrector, with the
coefficients of the model bench at the five corners (CI run of commit
fb80073) and, at the crossing corners, a calibration from the sweep's own
advance at 1.00, 1.10, 1.20 and 1.30 V. While the watchdog kicks, the mean
reads 0 with under_range set, as the logic's Icarus benches show.

.. list-table:: The converter from 0 V to vdd (make input-sweep, extracted core)
   :header-rows: 1

   * - Corner
     - Ring runs from (V)
     - Watchdog kicks at and below (V)
     - Largest advance (steps)
     - Wrapped clocks
     - Mean rises, flags set outside the span
     - Calibration
   * - tt_27C_1v80
     - 0.60
     - 0.55
     - 4.38
     - 0
     - yes
     - model bench
   * - ss_70C_1v62
     - 0.60
     - 0.55
     - 2.88
     - 0
     - yes
     - model bench
   * - ff_0C_1v98
     - 0.55
     - 0.50
     - 6.51
     - 0
     - yes
     - model bench
   * - sf_0C_1v62
     - 0.70
     - 0.65
     - 3.21
     - 0
     - yes
     - model bench
   * - fs_0C_1v62
     - 0.65
     - 0.60
     - 3.77
     - 0
     - yes
     - model bench
   * - ff_0C_1v98_high_rc
     - 0.60
     - 0.55
     - 5.50
     - 0
     - yes
     - own levels
   * - ff_70C_1v62
     - 0.50
     - 0.45
     - 4.35
     - 0
     - yes
     - own levels
   * - fs_0C_1v62_low_rc
     - 0.65
     - 0.60
     - 4.47
     - 0
     - yes
     - own levels
   * - fs_70C_1v62
     - 0.55
     - 0.50
     - 3.44
     - 0
     - yes
     - own levels
   * - fs_70C_1v62_low_rc
     - 0.55
     - 0.50
     - 4.06
     - 0
     - yes
     - own levels
   * - sf_0C_1v62_low_rc
     - 0.70
     - 0.65
     - 3.80
     - 0
     - yes
     - own levels
   * - sf_70C_1v62
     - 0.60
     - 0.55
     - 3.02
     - 0
     - yes
     - own levels
   * - sf_70C_1v62_low_rc
     - 0.60
     - 0.55
     - 3.58
     - 0
     - yes
     - own levels
   * - ss_0C_1v62
     - 0.70
     - 0.65
     - 3.04
     - 0
     - yes
     - own levels
   * - ss_70C_1v62_low_rc
     - 0.60
     - 0.55
     - 3.41
     - 0
     - yes
     - own levels

After each kick at the lowest inputs the ring can run a few cycles before it
stops again, so a kicked level may show a brief advance. No level above
the span was kicked at any corner.

At every corner the calibrated mean rises with the input over the whole
range, reads 0 with under_range set below the span and 65,535 with
over_range set above it, and no code wraps. Near 0.5 to 0.7 V the ring stops
and the watchdog starts to kick it, once every 20 clocks. What the codes
read from a stopped ring cannot be simulated, because ngspice's devices are
silent in transient, so the words of a stopped ring are blanked rather than
trusted (see Timing and validity). Do not rely on a reading outside 1.00 to
1.30 V, and take over_range or under_range as the sign of an input outside
the span.

.. figure:: input_sweep.png
   :alt: Advance and calibrated mean against the input from 0 V to vdd

   Advance a clock and the calibrated mean's reading against the input from
   0 V to vdd at the five corners (``make input-sweep``, extracted core).
   The span is shaded, and the dashed line marks 7 steps.

Supply dips
~~~~~~~~~~~

Two scenarios of the start-up bench dip the analog vdd from its corner
value for 2 us, with 1 us edges, and restore it with no reset, while the
logic stays on its own undipped supply: one to 1.2 V and one to 0 V. Both
are held in the startup_scenarios row, which requires full oscillation
within 5 us of the supply's return (the run ends 2 us after it). Read from
the waveforms of separate runs with kick and dout saved (``--at traces=1``,
outside CI):

* In a dip to 1.2 V the limiter holds VRING at about 1.04 V, 14/17 of vdd
  and its dead zone, so the codes read low, about 2.0 steps at tt_27C_1v80
  against 2.5 steps before the dip at a 1.15 V input. At sf_0C_1v62 VRING
  falls as low as 0.94 V, the samplers stop deciding, every code of the hold
  is 0, and the watchdog kicks the running ring twice. The codes are normal
  from the first clock after the supply is back at every corner.
* In a dip to 0 V the ring stops during the fall, VRING holds 0.18 to
  0.35 V on its own capacitance (tt_27C_1v80 and sf_0C_1v62), every code of
  the hold is 0, and the watchdog kicks once a microsecond. The ring
  restarts by itself as vdd rises through 1.3 to 1.4 V, and is in full
  oscillation within 0.06 us of the supply's return.

The logic cannot tell a dip from a low input, and no flag is raised while
the ring keeps running. Discard the words for 5 us (the kernel's 94 clocks)
and the means for 52 us (1024 clocks) after the analog supply has returned
from any dip below 1.62 V.

Supply ripple
~~~~~~~~~~~~~

The loop bench drives the supply with a small signal and reads VRING, at
each of 1.00, 1.15 and 1.30 V input. The table gives the worst of the three
levels at each frequency, and the in-band tone that 10 mV of supply ripple
at 100 kHz gives, where VRING's ripple counts one to one as input ripple and
full scale is a sine over the whole span (CI run of commit fb80073,
schematic feed with the ring's stand-in from the extracted core).

.. list-table:: Supply rejection, VRING over vdd
   :header-rows: 1

   * - Corner
     - 10 kHz (dB)
     - 100 kHz (dB)
     - 1 MHz (dB)
     - Tone of 10 mV at 100 kHz (dBFS)
   * - tt_27C_1v80
     - -84.6
     - -65.1
     - -36.1
     - -88.6
   * - ss_70C_1v62
     - -78.7
     - -60.1
     - -32.5
     - -83.6
   * - ff_0C_1v98
     - -86.4
     - -68.8
     - -39.1
     - -92.3
   * - sf_0C_1v62
     - -60.0
     - -59.5
     - -32.9
     - -83.1
   * - fs_0C_1v62
     - -80.5
     - -62.2
     - -35.3
     - -85.8

The least rejection at 10 kHz, -60.0 dB at sf_0C_1v62, comes at 1.30 V
input, where the op-amp's gain is lowest. At the hot crossing corners with
a fast PMOS the rejection falls to -40.6 dB at 10 kHz, and 10 mV of 100 kHz
ripple gives a tone of -59.5 dBFS (fs_70C_1v62, see the README). The ring's
own supply sensitivity apart from VRING is held by the supply-shift row.


Corrected SNDR over the tuning
------------------------------

The corrected SNDR depends on where the sine sits against whole-step
advances. At tt_27C_1v80 the -6 dBFS sine sweeps the advance over about 2.1
to 2.8 steps and never crosses a whole step, so the main idle tone stays out
of the band. ``make tuning-spread`` runs the model again with the tuning
scaled by 0.95 and 1.05, from the parameters of the model bench at each
corner (``signoff sim`` of the model bench, outside CI, 2026-12-22):

.. list-table:: Uncorrected and corrected SNDR (dB) with the tuning scaled
   :header-rows: 1

   * - Corner
     - 0.95
     - 1.00
     - 1.05
   * - tt_27C_1v80
     - 43.6 / 50.1
     - 44.5 / 59.4
     - 44.6 / 59.3
   * - ss_70C_1v62
     - 44.4 / 51.7
     - 44.0 / 50.3
     - 44.0 / 50.6
   * - ff_0C_1v98
     - 44.7 / 55.8
     - 44.6 / 56.4
     - 44.6 / 54.6
   * - sf_0C_1v62
     - 42.1 / 50.4
     - 42.5 / 53.5
     - 42.5 / 53.7
   * - fs_0C_1v62
     - 44.0 / 58.7
     - 44.0 / 59.7
     - 43.7 / 53.3

The least corrected SNDR is 50.1 dB, at tt_27C_1v80 with the tuning scaled by
0.95, where the low end of the sine's swing sits at about 2.0 steps. Quote 50 dB as the
converter's corrected SNDR. The uncorrected SNDR stays between 42.1 and 44.7 dB.

Model inputs
------------

At each corner the model takes the feed's DC transfer and closed-loop
response (with the ring replaced by its average conductance and
capacitance), the drawn core's frequency against a driven ring supply at nine
levels from 0.98 to 1.32 V, the sampler's input offset, and a jitter from
.noise of one ring stage, divided by the stage's slew rate at its crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Feed offset, worst (mV)
     - Sampler offset, 50% point (mV)
     - Sampler chatter band (mV)
     - Jitter per crossing (ps rms)
   * - tt_27C_1v80
     - -0.067
     - 0.00
     - 0.0
     - 1.73 (bound 2.81)
   * - ss_70C_1v62
     - -0.064
     - 0.00
     - 0.0
     - 2.61 (bound 3.84)
   * - ff_0C_1v98
     - -0.073
     - 0.00
     - 0.0
     - 1.22 (bound 2.10)
   * - sf_0C_1v62
     - -0.125
     - 0.00
     - 0.0
     - 2.44 (bound 3.51)
   * - fs_0C_1v62
     - -0.072
     - 0.00
     - 0.0
     - 1.14 (bound 2.45)

Every figure in this table comes from the model bench in the CI run of
commit fb80073. The jitter is an
estimate. ngspice has no periodic noise analysis and its devices are silent
in transient, so the stage is linearized where its own outputs cross. At
these levels jitter adds nothing visible to the SNDR.

The sampler's offset is the 50% point of slow input ramps in both
directions, at 1 mV a clock of differential input. A band where the decision
chatters would be treated as a random threshold, and the sampler shows none
at a relative tolerance of 1e-5 (0.16 mV at 0.1 mV a clock on the band
bench). A corner loads no mismatch models, so the offset in this table is
the systematic one. The model_offsets row draws four offsets from mismatch
in each of four samples at tt_27C_1v80. Their spread was 4.6 to 15.9 mV rms
in the CI run of commit fb80073, and the SNDR stayed between 44.4 and
44.9 dB. Static threshold errors of this kind are shaped like the
quantization error, because the code is a difference of phases.

Curves
------

The plots are drawn by ``doc/plots.py`` (``make plots``) from the run folders
of the CI run of commit fb80073.

.. figure:: tuning.png

   Phase advance per clock against the ring supply, drawn core at each
   corner (extracted, model bench block runs).

.. figure:: spectrum.png

   Model spectrum of a -6 dBFS sine at the corner of lowest SNDR, before and
   after the cubic correction (model).

.. figure:: word_spectrum.png

   Spectrum of the calibrated words of a -6 dBFS sine at the corner of
   lowest word SNDR, 2048 words at 625 kS/s (model codes through the RTL).

.. figure:: loop.png

   Feed loop gain and phase at 1.00, 1.15 and 1.30 V (schematic feed, ring
   stand-in from the extracted core).

.. figure:: zout.png

   Feed output impedance (schematic feed, ring stand-in from the extracted
   core).

.. figure:: startup.png

   Start-up from power-up in reset at tt_27C_1v80 (extracted core with the
   RTL).

.. figure:: vco_core.png

   Layout of the core: four ring stages over their four samplers, 206.5 by
   126.4 um.

Crossing corners
----------------

The shortest bench of each block ran once outside CI at the crossings that
the ranges allow (``make crossings``, extracted core, 2026-12-22). Every
figure meets its limit. Two rows are worse there than at any sign-off
corner: the least advance, 1.24 steps at ss_0C_1v62, and the phase margin,
59.7 deg at fs_70C_1v62 with low resistance and capacitance, 4.7 deg above
its limit (rerun with ``signoff sim bench/crossings.toml loop`` on
2026-12-22, same figure). The README has the whole table. The model was not
run at the crossings.

Lock to the clock
-----------------

Near a rational ratio of ring and clock frequency, the samplers' kickback
can pull the ring, so a steady input could read a sticky code. The kick grows
with vdd, so a lock at one end of the supply range would also move the ring
with the supply. Each sampler cancels most of its kick with a 4.4 fF
capacitor from each input to its internal clock, and the sampler tails have
a bias diode of their own.

``make lock`` sweeps the input in 0.5 mV steps over 8 mV around whole and
half advances and prints the largest residual from a straight line,
referred to the input. At 2 steps, with tt_27C_1v80 process and temperature,
the residual is 0.012% of span with vdd at 1.62 V and 0.058% at 1.98 V
(extracted, 2026-12-23, commit 7d9956a). Before the kickback capacitors
and the tail bias diode (extracted, 2026-12-23, commit 7599bee) the
residuals were 0.038% of span at 2.5 steps, 0.131% at 3 steps
(tt_27C_1v80) and 0.074% at 4 steps (ff_0C_1v98). The point of 3.5 steps
falls at 1.3749 V, above the input span, and was not swept.

``make supply-steps`` reads the shift between 1.62 and 1.98 V at 9 inputs
0.3 mV apart about every whole-step advance inside the span, where a lock
at one end of the supply range would show. Its worst figure is
0.145% of span, at tt_27C_1v80 near 2 steps (extracted, 2026-12-23,
commit 7d9956a).

Delivered views
---------------

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - State
   * - Schematics and symbols of the leaf cells (bias_mirror, feed_amp,
       ring_stage, sampler)
     - ``cells/``
     - xschem, committed
   * - SPICE netlists of the leaf cells
     - ``build/netlist/`` from ``make netlist``
     - generated by xschem, not committed
   * - Hand-written SPICE levels (ring, feed, vco_core, vco_adc) and the
       logic's co-simulation wrapper
     - ``spice/``
     - committed
   * - Layout of the core
     - ``layout/vco_core.tcl``, built into ``build/layout/vco_core.gds`` by
       ``make layout``
     - Magic script committed, GDS built and not committed
   * - Extracted netlist of the core
     - ``netlists/vco_core.spice`` in the folder of any ``signoff`` run
     - Magic, capacitance only, built and not committed
   * - RTL of the logic
     - ``rtl/``
     - SystemVerilog, committed
   * - Timing constraints of the logic
     - ``flow/constraint.sdc``
     - committed
   * - Reference arithmetic and calibration of the telemetry word
     - ``vcoadc/word.py``, ``vcoadc/calibration.py``
     - Python, committed
   * - Routed logic
     - ``results/sky130hd/vco_adc_logic/base/`` in the flow's run folder
       (``make flow`` writes ``build/flow``): ``6_final.gds``, ``.def``,
       ``.v``, ``.sdc``, ``.spef`` and ``.odb``
     - OpenROAD flow on sky130hd, built and not committed
   * - Model of errors and noise, measurements
     - ``vcoadc/``
     - Python, committed
   * - Benches and sign-off configurations
     - ``bench/``, ``signoff/``
     - ngspice decks and commands, committed
   * - Datasheet
     - ``doc/datasheet.rst``
     - this document

The routed logic holds 49,741 um2 of cells in a die of 405 by 405 um, whose
cells are spread to 32% so that the detailed router converges quickly
(``flow/run.sh``, 2026-12-23). The corrector's multiplier takes most of the
cell area. The die is the flow's own floorplan, and you can place the logic
at a higher density in your own flow.

The feed, the bias mirror and the analog top are not drawn yet, and there is
no LEF of the core. The drawn core measures 206.5 by 126.4 um, 26,102 um2
(``signoff run signoff/vco_core.toml`` in the CI run of commit 4fd1d69, and
the GDS's bounding box at commit 7d7349c). That run found zero errors in the
kit's KLayout DRC deck and in Magic's full rules, antenna rules aside, and an
LVS match against the schematic of vco_core. The extraction of ``signoff sim
signoff/vco_core.toml core`` on 2026-12-22 matched its schematic in LVS
too.

Limitations
-----------

* The feed and the bias mirror are simulated as schematics, with estimated
  wire loads. Only the core is drawn.
* The core was extracted with capacitance only, and its wiring is the same
  at every corner. Scaled by 0.85 and 1.15, it moves the advance by about
  2% and the distortion by less than 0.1 dB (``make wiring-spread``, see the
  README).
* Every bench drives ibias from an ideal 10 uA source, which keeps flowing
  through a supply dip and adds no supply coupling to the rejection figures.
* The sign-off's DRC leaves antenna rules aside on the core.
* The jitter is an estimate from .noise, as above.
* The SDC's input delay on q (20 ns) does not cover the drawn sampler's
  whole evaluation window. An input within about 0.15 mV of a sampler's
  threshold at ss_70C_1v62 puts q as late as 21.6 ns after the clock, still
  about 28 ns before the logic takes it.
* The feed's VRING limit is 14/17 of vdd, so in a supply dip below the
  supply range the converter reads low without a flag (see Supply dips).
* At 1.62 V the limiter's pair steers about 30 uA into its dead zone at the
  top of the span, which costs power without moving VRING (see Supply
  current). A smaller mirror ratio or a limit further above the span would
  save it, and neither has been tried.
* The calibration of the word holds at its own temperature only (see
  Accuracy).
* The corrector multiplies in one clock, so one multiplier of 31 by 19 bits
  sets most of the logic's area, although the word needs only six products
  in 32 clocks.
