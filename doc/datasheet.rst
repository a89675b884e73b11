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
gate. Four StrongARM samplers capture the ring's state at every rising clock
edge as a 4-bit Johnson code. The logic decodes the phase and puts its
modulo-8 difference from the previous clock on dout. The code is therefore
the ring's phase advance per clock in eighths of a cycle, and its
quantization error is first-order shaped. Decimation is left to your own
logic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vin
     - analog in
     - 1.00 to 1.30 V, from a source of 1 kohm or less. No signal current flows into it
   * - ibias
     - analog in
     - 10 uA into an NMOS diode
   * - clk
     - digital in
     - 20 MHz. The samplers evaluate after each rising edge
   * - rst_n
     - digital in
     - Active low. Asserts asynchronously and releases through a two-flop synchronizer
   * - test
     - digital in
     - Test-mode request, asynchronous, synchronized by two flops
   * - dout[2:0]
     - digital out
     - Normal mode: the code. Test mode: dout[0] serial data, dout[1] frame, dout[2] low

The analog top (vco_adc) exports q[3:0] and takes kick from the logic top
(vco_adc_logic), which you place beside it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Input
     - 1.00 to 1.30 V (full scale is a sine of 0.15 V amplitude about 1.15 V)
   * - Source resistance
     - 1 kohm
   * - Clock
     - 20 MHz, rising edges at least 0.3 ns
   * - Bias
     - 10 uA

Performance
-----------

Every figure below comes from one run of ``signoff run
signoff/vco_adc.toml`` by the project's CI on a clean clone on 2026-12-22
(commit 4fd1d69), at the five sign-off corners tt_27C_1v80, ss_70C_1v62,
ff_0C_1v98, sf_0C_1v62 and fs_0C_1v62, with the mismatch samples at
tt_27C_1v80. Every bench that holds the core simulated the netlist extracted
from its layout (capacitance only). The bias mirror and the feed are
schematics. Model figures come from the model of errors and noise, whose
parameters the same run took from block simulations at each corner. The
typical column is tt_27C_1v80 and the worst column names its corner.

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
     - 42.4 (sf_0C_1v62)
     - model
   * - SNDR after a static cubic correction (stretch)
     - at least 45 dB
     - 59.4
     - 59.3
     - 50.5 (ss_70C_1v62)
     - model
   * - Model against transistors, mean code at 1.00, 1.15 and 1.30 V
     - at most 1.5 % of span
     - 0
     - 0.73
     - 0.79 (sf_0C_1v62)
     - model and extracted
   * - SNDR with four sampler offsets drawn from mismatch (4 samples)
     - at least 36 dB
     - 45.2
     -
     - 44.5 (sample 2)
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
     - 1.77 to 3.17
     -
     - extracted
   * - Ring frequency shift over 1.62 to 1.98 V
     - at most 0.3 % of span
     - 0.026
     - 0.051
     - 0.056 (sf_0C_1v62)
     - extracted
   * - Feed loop phase margin
     - at least 55 deg
     - 83.1
     - 74.4
     - 64.9 (ff_0C_1v98)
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
   * - Start-up from power-up, the complement latch and a rail drop
     - at most 5 us
     - 0.095
     -
     - 0.704 (sf_0C_1v62, rail drop)
     - extracted
   * - Analog power at 1.30 V input
     - at most 0.8 mW at typical
     -
     - 0.595
     -
     - extracted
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
     - 0.55 and 0.16
     -
     - OpenROAD flow, 5% derate

One step is an eighth of a ring cycle. The span is the advance at 1.30 V
less that at 1.00 V, 1.36 steps at tt_27C_1v80 (4.55 steps per volt). The
agreement compares sums over 100 clocks, so it moves in quanta of 1 step in
100 clocks, 0.73 % of span at tt_27C_1v80.

Model inputs
------------

At each corner the model takes the feed's DC transfer and closed-loop
response (with the ring replaced by its average conductance and
capacitance), the drawn core's frequency against a driven ring supply at nine
levels from 0.98 to 1.32 V, one sampler's input offset, and a jitter from
.noise of one ring stage held at its crossing point, divided by the stage's
slew rate there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Feed offset, worst (mV)
     - Sampler offset (mV)
     - Stage noise (uV rms)
     - Jitter per crossing (ps rms)
   * - tt_27C_1v80
     - -0.067
     - 3.4
     - 107
     - 1.0
   * - ss_70C_1v62
     - -0.064
     - 29.4
     - 199
     - 2.6
   * - ff_0C_1v98
     - -0.073
     - 7.4
     - 76
     - 0.51
   * - sf_0C_1v62
     - -0.125
     - 1.4
     - 22
     - 0.31
   * - fs_0C_1v62
     - -0.072
     - -0.6
     - 63
     - 0.50

The jitter is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the stage is linearized at its crossing
point. At these levels jitter adds nothing visible to the SNDR.

A corner loads no mismatch models, so the sampler offset in this table is
the systematic one. It is read from a rising input ramp and so includes half
the sampler's hysteresis, which is why it is not zero. The same offset is
applied to all four samplers. The model_offsets row draws four offsets from
mismatch in each of four samples at tt_27C_1v80. Their spread was 6.8 to
19.4 mV rms, and the SNDR moved by less than 1 dB. Static threshold errors
of this kind are shaped like the quantization error, because the code is a
difference of phases. Note that the 29.4 mV at ss_70C_1v62 uses more than
half of the 50 mV that the slip count leaves unjudged near a crossing.

Normal operation
----------------

Hold rst_n low at power-up. While it is low, kick pulls the ring out of its
common-mode latch. Kick falls on the second clock edge after rst_n rises,
and the ring is in full oscillation within 0.16 us of the release at every
corner. The first code after the release is zero, because there is no
earlier phase to take the difference from.

Each code is the phase advance of the ring over one clock, registered on dout
two clocks after the sampling edge. Its mean over many clocks is 8 f / 20 MHz
for a ring frequency f, and rises with the input. No code wraps, because the
advance stays below 6.5 steps at every corner. A stall watchdog drives kick
for 4 clocks whenever a bit of q[3:0] has not changed for 16 clocks, so the
ring restarts after the rail drops and returns without a reset.

To take the signal, low-pass filter and decimate the codes in your own
logic. The quantization noise rises at 20 dB per decade, so a filter of
second order or higher is needed. The static transfer is close to a straight
line, and a cubic fitted to DC points removes most of what remains (see the
stretch row above).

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
3. Lower test, set the second level and let it settle.
4. Raise test again and read one frame.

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
k + 4114.

Arithmetic
~~~~~~~~~~

A frame S at input v gives the mean advance a = S / 4096 steps a clock and the
ring frequency f = a x 20 MHz / 8. From frames S1 at v1 and S2 at v2:

* gain G = (S2 - S1) / (4096 (v2 - v1)) steps per volt,
* offset a0 = S1 / 4096 - G v1 steps (the advance extrapolated to 0 V), or
  the advance at 1.00 V, a(1.00) = S1 / 4096 + G (1.00 - v1).

Each sum is within one step of the ring's continuous phase change over its
window, so each mean carries up to 1/4096 step of error.

The logic bench of the same CI run followed this procedure at 1.00 and
1.30 V with the model's codes at tt_27C_1v80, and read frames of 7290 and
12903. They give G = 4.568 steps per volt and a0 = -2.788 steps, against the
secant of the transistors' tuning curve at the same levels of 4.549 steps per
volt and -2.767 steps (extracted core). The bench's tolerance, from the end
error of the two sums and the 1.5% agreement limit, is 0.138 steps per volt
and 0.159 steps.

Curves
------

The plots are drawn by ``doc/plots.py`` (``make plots``) from the run folders
of the same CI run.

.. figure:: tuning.png

   Phase advance per clock against the ring supply, drawn core at each
   corner (extracted, model bench block runs).

.. figure:: spectrum.png

   Model spectrum of a -6 dBFS sine at the corner of lowest SNDR, before and
   after the cubic correction (model).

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
59.7 deg at fs_70C_1v62 with low resistance and capacitance. The README has
the whole table. The model was not run at the crossings.

Lock to the clock
-----------------

Near a rational ratio of ring and clock frequency, the samplers' kickback
can pull the ring, so a steady input could read a sticky code. ``make lock``
sweeps the input in 0.5 mV steps over 8 mV around whole and half advances
and prints the largest residual from a straight line, referred to the input.
On the extracted core (2026-12-22) the residuals were 0.039% of span at 2.5
steps, 0.129% at 3 steps (tt_27C_1v80) and 0.072% at 4 steps
(ff_0C_1v98), all below the 0.3% that the bench allows. The point of 3.5
steps falls at 1.3748 V, above the input span, and was not swept.

Limitations
-----------

* The feed and the bias mirror are simulated as schematics, with estimated
  wire loads. Only the core is drawn.
* The core was extracted with capacitance only.
* The jitter is an estimate from .noise, as above.
* Antenna rules are not checked on the core.
