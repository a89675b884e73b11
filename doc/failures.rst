Design failures
===============

Each failure met while the converter was designed, with its cause and the
fix. Figures name the run that showed them. Where the run that gave a
figure was not recorded, the note says so, and such a figure describes the
design of its day, not the design as it stands.

Kick on stage 1 alone left one latch state standing
---------------------------------------------------

A four-stage ring with identical tail-less stages, held at VRING = 1.15 V
and started by ``.ic`` in the latch where stages 1 and 3 are low and stages 2
and 4 high, still showed a swing of 6 uV on p1 after 3 us when only stage
1's outn kick device was driven (schematic, tt_27C_1v80, a stand-in ring of
the same topology run through ``signoff sim`` outside the project's
benches). In that state both outputs of stage 1 are already low, so pulling
outn low changes nothing. The complement latch, with stage 1 high, started at
once.

The fix drives the kick devices on the outn of stages 1 and 2 together.
Whichever latch the ring sits in, one of the two pulls a high node low, and
the same stand-in ring then started from both latch states. The six other
outputs keep their dummies, so every stage stays identical.

Co-simulated logic hung after a reset
-------------------------------------

The first ``top`` bench ran its three DC inputs in one ngspice run, with
``alterparam`` and ``reset`` between them. One of six runs at tt_27C_1v80
stopped for good at the start of its third transient, with ngspice and the
Icarus thread both waiting. A deck holding only the logic hung at its 11th
reset, and two logic instances in one run printed "This VVP simulation has
already run and can not be reused". Icarus under d_cosim can run once per
ngspice process.

The logic benches therefore run one transient per ngspice run. The ``top``
bench holds its three inputs in turn in one transient and marks the settled
clocks of each with a window signal. The ``startup`` bench takes its scenario
from a parameter, and a project row sweeps it over all four scenarios.

Slips counted against the wrong sampling instant
------------------------------------------------

The first ``top`` run at tt_27C_1v80 counted 25 slips in 382 judged clocks,
while every mean code matched the ring frequency. Each slip was a +1 and -1
pair around a stage that sat about 100 mV from its crossing at the core's clk
pin. The samplers evaluate on their own clock, which runs through three
inverters inside the sampler, so they see the ring 1.0 to 2.0 ns later than
the pin (no slips with the instants moved anywhere in that range). The bench
now takes the sampling instants from the falling edge of sampler 0's internal
clock, and the count is 0.

Sampler output changed before the hold window closed
----------------------------------------------------

With a large input the first sampler decided in 0.52 ns, so q changed less
than 1 ns after the next rising edge and the logic could capture the new
decision instead of the held one (``sampler`` bench, schematic, run not
recorded). The tail was cut from 20 to 10 uA and two long-channel inverters
were added to the sampler's clock path. The shortest clock-to-q was then
1.32 ns (ff_0C_1v98, 1.98 V, 0.4 V input) and the longest 3.46 ns
(ss_70C_1v62, 1.62 V, 5 mV input), from the ``sampler`` bench (schematic,
run not recorded). With the final sampler, described below, and its
buffered delayed clock, the same bench gives 1.22 ns (ff_0C_1v98, 1.98 V,
0.4 V input) to 3.25 ns (ss_70C_1v62, 1.62 V, 5 mV input) at the five CI
corners (``signoff sim signoff/vco_adc.toml sampler`` at each corner,
schematic, 2026-12-22). These figures are the schematic sampler's, timed
from the sampler's clock pin. On the drawn core q changes later,
4.9 ns (ff_0C_1v98) to 16.2 ns (ss_70C_1v62) after the core's clk pin (``signoff sim signoff/vco_core.toml core`` at the five corners, extracted, 2026-12-22).

The same bench first gave 5.96 ns at sf_0C_1v62 with a 5 mV input. Its input
common mode was 0.6 V, but the ring's outputs cross at 0.06 to 0.15 V. At a
common mode of 0.12 V the worst case was 2.9 ns (run not recorded), and the
bench now holds its inputs there.

Op-amp gain and drift short at the skewed corner
------------------------------------------------

The first op-amp had 55 dB of DC gain with 0.5 um devices. Longer devices (a
3 um input pair, 1.5 um load and second stage, 4 um sinks) raised it to
75 dB at typical. At sf_0C_1v62 with a 1.30 V input the input pair was then
left with 0.11 to 0.14 V across it, because the LVT PMOS load's Vsg is high
there. The gain fell to 62 to 65 dB and the offset drift over the supply range
reached 102 uV. Wider loads (W/L of 16) and a longer pair gave 71 dB and
57 uV. The runs behind these figures (schematic) are not recorded. The
``loop`` bench prints the op-amp's own DC gain as ``opamp_db``, and for the
current design it gives 75.9 to 76.1 dB at tt_27C_1v80 and 71.3 to 74.7 dB
at sf_0C_1v62 over the bench's three inputs (``signoff sim
signoff/vco_adc.toml loop`` at each corner, schematic feed, 2026-12-22).

Feed crossover too high
-----------------------

The first loop crossed over at 13 to 16 MHz with 61 deg of margin at
tt_27C_1v80 (``loop`` bench, schematic, run not recorded). The bleed device
sat in moderate inversion and gave only 0.67 mS at 73 uA. A wider bleed at
the same current gives 1.0 mS (run not recorded), and the margin at
tt_27C_1v80 is 75.3 deg with the schematic core (CI run of 2026-12-21) and
74.4 deg with the extracted core (CI run of 2026-12-22, commit 4fd1d69). The bleed replica first carried twice its intended current,
because its sink had the nbias unit's length at half its width. It was
resized to 5 uA.

Bias copy out of saturation at the skewed corner
------------------------------------------------

The bias currents fell 9% at sf_0C_1v62 (schematic, run not recorded). The
NMOS that copies ibias into the pbias diode was out of saturation. Its drain sits at pbias, which is only
0.21 V there because the slow PMOS diode takes nearly all of the 1.62 V
supply. The ibias diode and its copy are now W=16 L=4, with a saturation
voltage of 0.12 V.

Pass device gm short of its budget
----------------------------------

The plan asks for 2 mS of pass-device gm at 95 uA. pfet_01v8 reaches only
about 16.5 S/A in weak inversion, so that figure is out of reach at any
width. The lowest pass gm is 1.40 mS (ss_70C_1v62, 1.00 V input, 109 uA,
schematic, run not recorded). The loop's GBW times gm there is still about
8,500 S/s, above the 8,300 S/s that 12 ohm needs. The ``loop`` bench gives
12.1 ohm at that corner with the schematic core and 12.2 ohm with the
extracted core (CI run of 2026-12-22, commit 4fd1d69).

Period measures too short at the slow corners
---------------------------------------------

The ring ran at 3.7 to 4 MHz at ss and sf with a 1.00 V input on the
schematic core (run not recorded), so a fixed window did not hold enough
periods and the measure failed, which voided the run. The extracted core is
slower still: the ``span`` bench gives 1.339 steps at ss_70C_1v62 and
1.246 steps at sf_0C_1v62, which is 3.35 and 3.12 MHz (``signoff sim
signoff/vco_adc.toml span``, extracted core, one run at each corner). The design benches now size their windows from the slowest ring.

Kick low at time zero in co-simulation
--------------------------------------

Icarus under d_cosim sets its inputs at time zero without an edge, so an
asynchronous reset that is low from the start was not seen until the first
clock, and kick stayed low until then. The logic now also drives kick
straight from rst_n.

Reset test read as the logic bench
----------------------------------

The Icarus reset testbench ended with ``failures = 0``. Run as the ``logic``
bench, that line was taken as the figure of the logic-bench row, which would
have shown a bench that does not exist yet as met. The testbenches now print
their totals in another form and end with an error status when a check
fails.

Slips under mismatch from the sampler's offset
----------------------------------------------

The first CI run met ``conversion_dc`` at every corner but missed
``conversion_dc_mismatch``: three of the five mismatch samples at
tt_27C_1v80 slipped, with up to 4 clocks. Each slip was a +1 and -1 pair at a
stage that sat 53 to 97 mV from its crossing at the sampling instant, beyond
the 50 mV that the slip measure allows. A bench of one sampler with a slow
input ramp (24 mismatch samples) gave an input offset of 39 mV rms for the
near-minimum pair (W=0.42 L=0.15). The pair's area sets the offset, but a
larger pair loaded the ring in two ways. Its gate capacitance in the evaluate
phase depends on vdd - V(ring), because the tail sits at vdd there, so the
ring's frequency moved with the supply. A long channel also made the
sampler's aperture later and broader. The attempts below are on the
schematic, at tt_27C_1v80 unless stated. The offset is from the sampler
offset bench over 24 mismatch samples, the slips from the ``top`` bench at
the nominal point and over five mismatch samples, and the shift from the
``supply`` bench. The logs of these runs are not kept.

.. list-table::
   :header-rows: 1

   * - Pair W/L (um)
     - Tail
     - Offset rms
     - Slips, nominal and samples
     - Supply shift (% of span)
   * - 0.42/0.15
     - 10 uA
     - 39 mV
     - 0; 3 of 5 slip, up to 4
     - 0.018 (tt), 0.094 (sf)
   * - 1.5/0.7
     - 10 uA
     - 10.5 mV
     - 12; 5 of 5 slip, up to 16
     - 0.28 (tt)
   * - 1/0.5
     - 10 uA
     - 14.5 mV
     - 0; 5 of 5 slip, up to 8
     - 0.12 (tt)
   * - 1/0.5
     - 40 uA
     - not measured
     - 0; 1 of 5 slips, 2
     - 0.11 (tt), 0.06 (sf)
   * - 1.4/0.7
     - 80 uA
     - not measured
     - 0; 0 of 5
     - 0.27 (tt)
   * - 1.2/0.6
     - 80 uA
     - 17 mV
     - 0; 1 of 5 slips, 2
     - 0.25 (ff)
   * - 1.2/0.6, short evaluation window
     - 80 uA
     - 17 mV
     - 0; 0 of 5
     - 0.047 (tt), 0.147 (sf)
   * - 2/1, short evaluation window
     - 40 uA
     - 10.6 mV
     - 4; 3 of 5 slip, up to 8
     - 0.267 (fs)
   * - 1.2/0.6, short evaluation window, ring wire loads added
     - 80 uA
     - 17 mV
     - 0; 1 of 5 slips, 2
     - not run
   * - 1.6/0.6, short evaluation window, reset switches 0.84/0.3
     - 80 uA
     - 13.7 mV
     - 0; 0 of 5
     - 0.113 (sf)

A run with the samplers' clock held high gave a shift of 0.47% of span at
ff_0C_1v98, against 0.064% with it held low, which showed that the evaluate
phase was to blame (a patched copy of the converter, schematic, run not
recorded). The evaluate phase is now a window after each rising
edge, 11 ns at tt_27C_1v80, 8 ns at ff_0C_1v98 and 16 ns at ss_70C_1v62
(measured on sampler 0's clkb in the ``top`` runs): three inverters (the last
two with L=4) delay the clock, and a NAND of the clock and its delayed inverse
drives clkb. The NOR latch
holds q for the rest of the clock as before. An 80 uA tail sharpens the
aperture.

The 1.2/0.6 pair met every row until 6 fF of estimated wiring was added to
each ring node, when one mismatch sample slipped again. Without the 50 mV
rule, the nominal codes match the crossing count exactly when the instants
are taken 0.1 to 0.2 ns after the falling edge of clkb, so the aperture trails
that edge by about 0.15 ns and uses part of the 50 mV at the ring's slope.
The final sampler has a 1.6/0.6 pair and reset switches of 0.84/0.3, whose
mismatch had added to the offset. Before its delayed clock was buffered
(see below), ``make offset`` gave a mean of 0.4 mV and 13.7 mV rms over 24
mismatch samples (schematic, 2026-12-21). With the buffer, the sampler as it
stands, the same target gives a mean of 0.0 mV and 12.5 mV rms, so the mean
plus and minus three sigma lies between -37.6 and 37.5 mV, inside the 50 mV
of the slip measure (schematic, tt_27C_1v80, 2026-12-22).

Ring nodes coupled to their complements in the node channel
-----------------------------------------------------------

The first drawn core ran each node's track beside its complement's over
the full 200 um width of the node channel. Extraction gave 25 fF between
the two nodes of every stage and about 90 fF of wiring per node, against
the 6 fF that the schematic had estimated. Because the two nodes swing in
opposite directions, the coupling counts twice, and the ``core`` bench gave
1.74 and 3.07 steps at tt_27C_1v80 (extracted, ring supply at 1.00 and
1.30 V), against 2.11 and 3.74 from the schematic. A ground track now runs
between every pair of node tracks. The coupling between complements fell to
3 fF and the advance rose to 1.78 and 3.15 steps. Each node now carries
94.9 to 96.5 fF of wiring, 3.1 fF of it to its complement (the capacitance
on each ring node summed from the extracted netlist of ``signoff sim
signoff/vco_core.toml core`` at tt_27C_1v80, which also gave 1.78 and 3.15
steps). Most of it is the full-width track, which every node needs so
that the crossed link is no longer than the others.

Staggered gate contacts on a minimum-length switch
--------------------------------------------------

The sampler's clock switch (W=8, four fingers at L=0.15) was first drawn
as one four-finger device. At that length the kit's generator places the
gate contacts of alternate fingers at the top and the bottom, so two
fingers had no contact below the channel where the script connects the
gates, and Magic's DRC flagged the top contacts against the tap rail. The
switch is now four single-finger devices in a row.

Sampler offset from the layout
------------------------------

A bench of one extracted sampler with a slow input ramp (the
``sampler_offset`` deck, since replaced by ``sampler_band``, with the
sampler's clock branch, tt_27C_1v80, no
mismatch) measured the offset that the wiring adds. The extractions of the
sampler alone and these runs are not kept in the project. The deck ramps
the differential input by 2.5 mV a clock, so each figure below is known to
about 2.5 mV, and the hysteresis of 1.0 mV is below that step. The schematic gives
0.6 mV. The StrongARM's integrating nodes xp and xn carry only about 8 fF
each, so a difference of 0.1 fF between them is worth several millivolts,
and a full-swing net that couples to one side more than the other (the tail,
the latch outputs, the clock) acts as an offset too. The attempts:

.. list-table::
   :header-rows: 1

   * - Layout of the sampler core
     - Offset, rising and falling ramp
   * - Devices in netlist order, tracks in any order
     - -4.1 mV (rising only)
   * - The same with the tracks of each pair stretched to equal length
     - -24 mV (rising only)
   * - Ground tracks beside each pair and mirrored spines, pairs on two levels
     - +56 and +41 mV (rising only)
   * - Devices, spines and tracks mirrored about one axis, each level holding
       a common net or a left and right mirror pair, the cross-coupled nets
       changing sides only on crossing levels at the foot of the cell
     - +3.5 and -1.0 mV
   * - The same with the delayed clock buffered (see below), ground spines
       between the spines of outp and outn
     - +1.1 and -1.0 mV

The last layout is the drawn sampler. Its offset is 0.03 mV and its
hysteresis 1.0 mV, against 0 and 0.6 mV on the schematic.

Tracks shorted by their minimum length
--------------------------------------

A track shorter than 0.6 um is stretched about its centre to meet the
metal3 area rule. On the first mirrored sampler this stretched the xp and
xn pieces of one level into each other, and LVS found xp and xn merged. The
script now checks every level for overlapping pieces after the stretch, and
the two pieces are drawn long enough from the start.

Sampler clock slowed by the drawn wiring
----------------------------------------

On the extracted core the ``top`` bench first counted 4 slips at
tt_27C_1v80 and 1.30 V. The samplers' internal clock clkb fell in 0.94 ns
(10 to 90%), against 0.27 ns on the schematic (sampler 0's clkb in the
``top`` bench's waveforms). Its gate is driven by the
delayed clock, which comes from an inverter with L=1.5 that sets the
sampler's clock-to-q delay and cannot drive the 12 to 16 fF of wire that
reaches the gate and the late chain. Moving the gate next to the delay
inverters and spreading the chain's spines brought the delayed clock's rise
only from 3.4 to 2.8 ns (extracted sampler, run not recorded). Two minimum-length inverters now buffer the delayed
clock (M35 to M38 in the sampler), and clkb falls in 0.37 ns on the drawn
sampler and 0.13 ns on the schematic (run not recorded). The window after each edge starts and
ends through the same buffer, so its length is unchanged.

Late decisions of the drawn sampler
-----------------------------------

With the buffer the ``top`` bench still counted 4 slips at fs_0C_1v62 and
1.30 V, each a +1 and -1 pair. A sampler bench that ramps the input through
zero at a swept time found the instant at which the decision turns
(one sampler with its clock branch, no mismatch, a deck outside the project
that is not kept):

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, after the clkb edge
     - Drawn sampler, after the clkb edge
   * - tt_27C_1v80
     - 0.17 ns
     - 0.67 ns
   * - ss_70C_1v62
     - 0.24 ns
     - 1.04 ns
   * - ff_0C_1v98
     - 0.14 ns
     - 0.50 ns
   * - sf_0C_1v62
     - 0.28 ns
     - 1.25 ns
   * - fs_0C_1v62
     - 0.24 ns
     - 0.95 ns

The StrongARM's outputs carry 31 fF of wire and its integrating nodes 9.5 fF,
where the schematic has only the devices, so the integration before the
latch regenerates takes longer. Removing the outputs' wiring from the
extracted netlist brought the tt figure to 0.40 ns, and the integrating
nodes' to 0.58 ns. Doubling the tail current gave 0.53 ns, and doing so with
a third less wire on the outputs 0.44 ns (the same deck on edited copies of
the extracted sampler). A decision 0.5 to 1.25 ns after the
edge is a common delay of all four samplers, which the codes do not see,
but the slip measure took the clkb edge as the sampling instant and so
counted crossings that fell between the edge and the decision. The slip
measure now takes each sampling instant to lie anywhere in the 1.5 ns after
the edge, and judges an interval only where every stage stays at least
50 mV from its crossing over both spans. The ``top`` runs at tt, ff, sf and
fs then count no slip, with 14 to 22 of 28 intervals judged at each input.
A compact layout of the StrongARM, with its two rows beside each other
rather than across the sampler's full channel, would shorten the outputs
and bring the decision back toward the edge.


False slips at a coarse time step
---------------------------------

To shorten the ``top`` bench its maximum time step was raised to 1 ns. The
bench then counted 4 slips at ff_0C_1v98 (schematic, 40 clocks, 1.15 V
window), two +1 and -1 pairs in which a sampler reported a stage 2 crossing
about 5 ns early, while the stage was 0.36 V from it at the sampling instant.
The coarse step misplaces the samplers' decisions while the ring nodes slew
at about 75 mV/ns. The same deck counted no slip at 0.5 ns and at 0.2 ns, and
the bench keeps its 0.2 ns step.

Core tuning timed on too few periods
------------------------------------

The model's first tuning runs took the ring frequency from the rising
crossings of stage 1 over 1.1 us, and a ring with a regular-Vt pair at
sf_0C_1v62 gave only two crossings at 0.98 V, so the bench stopped
(``signoff sim`` of the model bench on a patched copy, outside CI). The
normal ring at sf_0C_1v62 and 0.98 V gives about three, which was too close
to the limit as well.

The fix times the ring over whole cycles of its phase taken from all eight
stage crossings a cycle, which needs one cycle in the window. The nine levels
now follow each other in one transient, each kept 0.85 us after a 0.15 us
settling time, which also cut the bench from about 3.5 to 3.3 CPU-minutes at
tt_27C_1v80.

Agreement stopped on wrapped codes
----------------------------------

With the planted small_mim fault the ring advanced up to 11 steps a clock at
tt_27C_1v80, and the agreement took its span from the transistors' mean
codes, which wrap at 8. The span came out negative and the bench exited with
an error, which counts as a crash and not as a caught fault (``signoff sim``
of the model bench on a patched copy, outside CI).

The span is now the transistors' advance from their continuous phase, which
no wrap can hide. The same run then printed an SNDR of -18.1 dB and an
agreement of 0.42% of span.

Slips counted from the clock pin
--------------------------------

The first count of slips on the model bench's own converter runs gave 74 in
227 judged clocks at tt_27C_1v80 (``signoff sim`` of the model bench, extracted
core, outside CI). The sampling instants were taken at the core's clk pin,
while the drawn samplers sample on their own delayed clkb, about 4.7 ns
later at that corner, and decide 0.5 to 1 ns after it. The count then took
its instants from sampler 0's clkb, probed inside the extracted core as the
``top`` bench does, and gave no slip at any corner.

That probe broke the planted small_mim fault in the CI run of 2026-12-22. The
extracted core carries the schematic's net names only where its layout
matches the schematic, so with the fault's disconnected MIM loads the name
was gone, the model bench stopped, and signoff counted no value of sndr
instead of a failing one. The converter runs now fit the samplers' instant
as the delay after the clk pin at which the most decisions of the first
window agree with the ring's phase, tried from 2 to 11 ns, and judge each
slip over 1.5 ns centred on it. The fitted delay is 3.8 ns at ff_0C_1v98 to
8.5 ns at ss_70C_1v62, with every clock agreeing, the count is still zero
at every corner, and the faulty core reads -18.1 dB at tt_27C_1v80
(``signoff sim`` of the model bench, 2026-12-22).

Noise stage unbalanced under mismatch and at ff
-----------------------------------------------

The stage-noise deck holds one ring stage where its outputs cross. With equal
inputs, the ``model_offsets`` samples left its outputs 35 to 37 mV apart, and
the deck's balance check stopped the bench (``signoff sim`` of model_offsets
at tt_27C_1v80, 4 samples, outside CI). The deck now trims the input pair by
a DC sweep until the outputs cross. At ff_0C_1v98 the stage has hysteresis,
and the sweep followed its latched branch and left the outputs 1.13 V apart
(``signoff sim`` of the model bench, outside CI). The sweep now runs only
when equal inputs leave the stage unbalanced.

Jitter taken from a stage that was switched off
-----------------------------------------------

The first stage-noise deck held both inputs at the ring's crossing level,
0.129 V at tt_27C_1v80, where the LVT pair carries 0.14 nA. Its outputs sat at
1.138 V and most of the noise power lay below 10 kHz, so the 1.0 ps it gave
was set by where the sweep began (CI run of commit b538096). The deck now
biases the stage at the driving stage's common mode at the crossing, with
the node wiring summed from the extracted netlist, checks that its outputs
cross, and integrates from the ring frequency past the stage's pole. It
gives 1.75 ps at tt_27C_1v80 against a thermal bound of 2.81 ps (``signoff
sim`` of the model bench, outside CI, 2026-12-22).

dout unknown under a reset held from time zero
----------------------------------------------

A reset held low from time zero gives the simulators no falling edge on
rst_n, so the dout register stayed unknown until the first clock edge, and
no check looked at dout before that edge (Icarus reset test, monitored from
time zero). dout is now gated by rst_n, as kick already was, and the reset
test reads kick and dout every nanosecond from time zero.

Test-mode bench expected a reset one edge late
----------------------------------------------

The test-mode testbench cleared its expected dout one clock after the reset
edge, so a reset in normal mode failed on the correct RTL (Icarus, the
session with a normal-mode reset added). The expected output now clears at
the reset row's own edge.

Asynchronous bound on rst_n to the outputs
------------------------------------------

rst_n and test are now constrained as asynchronous inputs, with a 10 ns
maximum delay to the synchronizers. The same 10 ns bound from rst_n to kick
and dout failed by 0.85 ns (``signoff sim`` of the flow bench), because the
outputs' own 10 ns output delay is taken from it. rst_n's gates to the
outputs carry a separate 20 ns bound.

First valid word after reset
----------------------------

The word path's validity rule blanks a word while fewer than 95 clocks have
passed since the last kick, and the first statement of its timing gave the
fourth word boundary after reset as the first valid word. With the counter
starting at 0, the third boundary (working edge 96) already has 95 quiet
clocks, so the rule and the statement disagreed, and the RTL and the Python
reference, written apart, would have differed there. The rule stands, the
datasheet gives the third boundary, and a test of the reference and an
Icarus bench both pin it.

Synthesis of the corrector's multiplier
---------------------------------------

With the stock operations mapping, Yosys's ABC took about 7 minutes on the
corrector's 31 by 19 bit multiplier and the whole flow about 16 minutes, with
55,555 um2 of cells (``flow/run.sh``). Mapped as a Booth multiplier with the
default adders (``SYNTH_OPERATIONS_ARGS = -booth``), the flow takes about
8.5 minutes for 48,074 um2, and the slacks moved by less than 0.02 ns.

Calibration of a ring that wraps its codes
------------------------------------------

In the small_mim fault's rerun of the model bench, the ring runs so fast that
its codes wrap, and the frames at 1.00 to 1.30 V read 26198, 2282, 6141 and
12755 (``signoff sim`` of the model bench on the patched copy at
tt_27C_1v80). No cubic can calibrate frames that do not rise with the level,
so the calibration raised and would have ended the bench before the
agreement and the slips were printed. An uncalibratable set now leaves only
the word figures out, so their rows fail as not measured while the other
figures are still printed.

No valid reading from a ring at a whole cycle a clock
-----------------------------------------------------

In the first CI run of the word path, the small_mim fault's rerun of the
model bench at ff_0C_1v98 ended with an error, so the fault was not caught.
That ring advances about 8 steps a clock, so its samples barely move, the
watchdog kicks it, and no DC level had a valid word or mean. The bench now
leaves out only the word figures that such a converter cannot give, so their
rows fail as not measured, and reports the rest. The next CI run caught the
fault at every corner it fails.

Routing time of the logic
-------------------------

The same CI run took 186.1 CPU-minutes and 32.4 minutes, over the 170 and
30 of the budget. The logic's flow alone took 16.5 CPU-minutes, 12.4 of
them in detailed routing, which started from about 1,700 violations with the
cells at 40% and the stock placement density. At 25% and a density of 0.35
the flow takes about 10.4 CPU-minutes. With the model bench's whole-converter
run beside its block runs and the mismatch samples started first, the next
CI run took 152.2 CPU-minutes and 22.5 minutes.

A chatter band made by the simulator's tolerance
------------------------------------------------

The sampler seemed to decide either way over a band of up to 59.8 mV at
ss_70C_1v62 (the model bench's sampler run, 0.5 ns maximum step), and 3.1 mV
at tt_27C_1v80 on the new band deck at ngspice's default relative tolerance
of 1e-3. At ff_0C_1v98 the band was wider than the deck's ramp of plus and
minus 5 mV, and a maximum step of 0.1 ns did not narrow it (70 ps did).
Before a decision the internal nodes are the same whatever the last decision
was, so the circuit holds no memory from clock to clock. The latch starts to
regenerate from differences of microvolts, and at the default tolerance the
integration error decides them. The band deck and the model's sampler deck
now run at a relative tolerance of 1e-5, which matches a reference run at a
20 ps step figure for figure at every corner, and the band is 0.16 mV at
0.1 mV a clock (``signoff sim signoff/vco_adc.toml sampler_band``, five
corners). The sampler's schematic did not change.

The first band deck drove each input with the whole ramp, so the
differential input moved twice the intended step. The model's sampler deck
has the same factor, and its ramp is now stated as the differential step.

The drawn sampler could not be extracted alone
----------------------------------------------

The drawn sampler cell held its clock branch inverter and a pin named clkc,
so signoff refused to extract the cell on its own ("the port clk has no
label"), and its band could not be measured. The inverter's two devices are
now placed by vco_core, as in its schematic, and the flattened core is the
same geometry as before.

Ground spines that slowed the sampler
-------------------------------------

The first ground spines between the latch outputs and the StrongARM outputs
were 0.4 um wide on a 0.7 um pitch and added 2.5 fF to each StrongARM
output, to 33.7 fF. A 3 mV decision at ss_70C_1v62 took 0.5 ns longer and
the core's latest q moved to 19.91 ns after the clock pin, against the SDC's
20 ns (``signoff sim signoff/vco_core.toml core --corner ss_70C_1v62``).
Spine bodies of 0.3 um bring the load back to 31.7 fF (31.2 fF without
spines) and the latest q to 16.55 ns. The coupling from q to outn fell from
4.51 to 0.79 fF, and the drawn sampler's band from 1.50 to 0.10 mV at
tt_27C_1v80.

The drawn sampler's metastable tail
-----------------------------------

With the coupling gone, an input within about 0.15 mV of the threshold at
ss_70C_1v62 puts q later than 20 ns after the clock (20.4 ns at 0.1 mV,
about 21.6 ns at a few microvolts, on the extracted sampler). The old
coupling decided such inputs early from the last decision, which hid the
tail. The core's bench judges 140 clocks, none that close, so core_q_timing
passes. q still settles about 28 ns before the logic's capture edge, so no
code is lost, but the SDC's input delay does not cover the whole evaluation
window yet. That input delay is set from the sampler's whole window with the
analog top's drawing.

A ring at a whole cycle a clock that the watchdog kicked
--------------------------------------------------------

Before the feed had a limit, the range bench at ff_0C_1v98 read the ring at
7.94 steps a clock with the input at vdd (``signoff sim
signoff/vco_adc.toml range``, extracted core). q barely moved from clock to
clock, so the watchdog kicked the running ring, and the advance over the
whole window read 6.30 steps, which passed the row while 11 of the 16 codes
wrapped. The bench now takes the advance from the longest stretch of the
window without a kick and prints the kicked clocks. The same run at
ff_0C_1v98_high_rc, with the limit, found the ring locked at 5.50 steps,
where every other sampling instant lies within 1.5 ns of a crossing and no
clock can be judged. The bench then counts wraps from the increments alone.

Limiters that reached into the span
-----------------------------------

The feed's VRING limit took five designs, each probed on the feed with a
stand-in for the ring (outside CI):

* A regular-Vt PMOS mirror on the limiter's pair needs about 1.1 V of
  gate-source voltage, so its diode pulled the pair's drain onto the tail at
  ff_0C_1v98 and the limit never engaged. The mirror is LVT.
* The limiter's output straight into the pass gate gave the limiting loop
  51 deg of margin, and at 1.62 V its residual current acted inside the
  span (loop crossover 46 MHz against 16 MHz). A dead zone of 40 uA now sits
  ahead of a diode into the pass gate.
* A Miller capacitor across the limiter's output cut the in-span margin at
  1.62 V from 62.4 to 47.0 deg, and was not kept.
* A 50 kohm resistor clamping the op-amp's target left the input node
  unheld, and the in-span margin fell to 48.8 deg. Not kept.
* The dead zone's sink on the shared nbias coupled the limiter's swing into
  the op-amp's tail and output sink, for a margin of -13 deg at 1.62 V with
  a small output capacitor. The limiter now has its own bias diode fed from
  pbias.
* An NMOS diode into the pass gate lost its headroom to body effect, so the
  limit sat at 1.84 V. The diode is an LVT PMOS with its body at vdd.

The limit is a fraction of vdd because the VRING that gives 6.7 steps runs
from 1.727 V (ff, 0 C, low capacitance) to above 1.98 V over fifteen
corners, a threshold level rises in the cold where the ring is fastest, and
a current limit has only about 10 mV of window on a pass gate in weak to
moderate inversion.

A stage-noise trim that took a jump for a crossing
--------------------------------------------------

In the CI run of commit af9490a, the model_offsets bench failed at its
second mismatch sample: the ring stage's outputs differed by 145 mV at the
operating point that its noise run used. With mismatch the deck trims the
input pair's offset from a DC sweep, and this sample's sweep jumped between
operating points near -42 mV and crossed zero twice there, before its true
crossing at +12.7 mV. The deck took the first crossing. It now tries the
last crossing where the first does not balance the stage, and the balance
check still fails the bench if neither does. In the CI run before (commit
c045ece) the same sample trimmed at +12.7 mV; the inputs of the noise run
had moved by a few millivolts since.

Current that the limiter burns inside the span
----------------------------------------------

With the feed's limit, the power bench at the 1.62 V corners drew about
60 uA more at 1.30 V input than before (297 to 359 uA at ss_70C_1v62,
``signoff sim signoff/vco_adc.toml power`` at each corner, 2026-12-23),
against about 28 uA at tt_27C_1v80. The limit at 1.62 V lies only about
34 mV above the top of the span, so the limiter's pair already steers
about 3 uA of its 10 uA tail to the mirror, whose eleven-fold copy sinks
about 30 uA into the dead zone. VRING does not move (0.018 mV at most), and
the power row, judged at tt_27C_1v80, is met at 0.646 mW. The waste is not
mended yet: a smaller mirror ratio or a limit further above the span would
save it, at the cost of a later or higher limit at 1.98 V.

Ring locked to the clock at 1.98 V near two steps
-------------------------------------------------

At tt_27C_1v80 process and temperature, with the whole converter at 1.0488 V
input, the ring advanced 1.99416 steps a clock at 1.62 V and 1.99993 at
1.98 V, a shift of 0.42% of span against the limit of 0.3% (``signoff sim
bench/supply_steps.toml supply --corner tt_27C_1v80`` on the design of
commit 11165d2, extracted core). At 1.98 V it held exactly two steps from 1.0491 to 1.0506 V,
and at 1.62 V it did not lock. The supply bench read the shift at 1.00, 1.15
and 1.30 V only, none of them near a whole-step advance, so it never saw the
lock.

Diagnostic runs of the converter on the extracted core (ngspice, 25 us with
the first 5 us dropped, outside the project's benches) separated two paths
for the clock into the ring:

- The sampler tails took their gate bias from pbias, the diode that also
  sets nbias. Each clock edge put 52 mV (1.62 V) to 87 mV (1.98 V) of ripple
  on pbias, which reached the op-amp's tail and output sink through nbias,
  moved the pass gate and doubled the clock-rate ripple on VRING (32 mV peak
  to peak at 1.98 V, folded over one clock). A separate tail diode halved
  that ripple but left the lock in place, 0.33% of span at worst.
- The samplers' input pairs kick both ring nodes of their stage whenever
  the tail rises or falls with clkb, and the tail's swing grows with vdd.
  With the pair's gates driven from ideal copies of the ring nodes, the
  ripple on VRING fell to 0.6 mV. 2 nF from VRING to ground, which no feed
  loop could carry, removed the ripple but not the lock, so the kick acts on
  the ring nodes directly as well as through VRING. Moving the pair's body
  from the tail to vdd raised the ripple to 26 mV.

The fix keeps both causes off the ring. The bias mirror gives the sampler
tails their own diode (tail_bias), and each sampler input has a 1.3 um MIM
capacitor (4.4 fF at typical) to its own clkb, which swings against the
tail and cancels most of the kick. In the same diagnostic runs, with ideal
4 fF capacitors, the ripple on VRING was 3 to 4 mV and the worst shift
across two steps was 0.140% of span. 8 fF over-compensated and raised the
ripple to 7 mV again. With the drawn capacitors, ``make supply-steps`` at the five corners (extracted, commit 7d9956a) gives at most 0.145% of span, at tt_27C_1v80.
