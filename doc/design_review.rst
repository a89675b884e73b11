Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and saw only the requirements and the plan. They worked concrete cases by
hand and reported only faults they could show. A second reading of the plan
added cases C1 to C3, and a reading of the converter as first landed added
D1 to D9. The floorplan of the drawn core was reviewed by reading its script
and the capacitance extracted from its first cut, which had already been
drawn, and that review added L1 to L7. A reading of the converter as built,
with its drawn core, model, test mode, flow and documents, added E1 to E20.
A reading of the plan for the calibrated telemetry word and the behaviour
outside the span added F1 to F5.
Each finding below names its failing case, its severity, the fix and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With stage 4 crossed into stage 1, stage 1 changes first. A
       ones-count decoder selected on stage 1 ran the phase backwards, so at
       3.2 steps per clock the codes averaged 8 - a, with inverted gain and a
       wrap near one step.
     - critical
     - q[0] is stage 1, samplers of stages 2 and 4 compare inverted, and an
       explicit 16-entry table decodes the phase.
     - ``top`` bench (``top.slips`` at 1.00, 1.15 and 1.30 V), ``ramp``
       bench (``ramp.reversals``), logic test of all 16 codes.
   * - R2
     - Half the invalid Johnson codes decoded two or more steps off, so a
       bubble between phases 7 and 1 at one step per clock gave an unshaped
       error of eight steps.
     - major
     - Each invalid code maps to the midpoint of its valid neighbours, so a
       bubble costs at most one step.
     - Logic test that injects every invalid code at 1.0 and 6.0 steps per
       clock and checks that no code wraps.
   * - R3
     - A NAND latch after a PMOS-input StrongARM sits in its forbidden state
       through reset, so the logic read 1111 and every code was 0.
     - critical
     - NOR latch, which holds while both StrongARM outputs are reset low.
     - ``sampler`` bench (q holds from 5 ns after one rising edge to 1 ns
       after the next, at 1.62 and 1.98 V), ``top`` bench.
   * - R4
     - The feed loop's phase margin ignored the op-amp's second pole and its
       Miller zero, which sat inside a crossover near six times GBW. The
       planned 70 deg was 4 to 20 deg.
     - critical
     - Every pole and the zero budgeted, a nulling resistor near 2/gm2, the
       pass-gate pole above 35 MHz, crossover about twice GBW.
     - ``loop`` bench (``loop.pm_deg``) at 1.00, 1.15 and 1.30 V at every
       corner.
   * - R5
     - About 2 pF of ring capacitance sits on VRING through the on PMOS
       loads, which alone used the plan's allowance for the VRING pole.
     - major
     - Counted in the budget. No bare decoupling capacitor on VRING.
     - ``loop`` bench, whose ring stand-in takes its conductance and
       capacitance from transients of vco_core.
   * - R6
     - At slow, hot, 1.00 V input the feed's output impedance reached 21 to
       27 ohm against 20 ohm, while every CI corner was cold.
     - major
     - GBW times gm of the pass device at least 8,300 S/s at the weakest
       point, a fixed bleed current that keeps the pass device above 95 uA,
       and the slow CI corner moved to ss_70C_1v62.
     - ``loop`` bench (``loop.zout_ohm``) at every corner, ss_70C_1v62 at
       1.00 V included.
   * - R7
     - A resistor or diode bleed that gives the loop its VRING conductance
       drew 220 to 565 uA, well beyond the power budget.
     - major
     - A fixed-current transconductance on VRING, or a series RC snubber with
       no DC current.
     - ``power`` bench at typical, ``loop`` bench.
   * - R8
     - With no tail, the ring's four stages form a non-inverting common-mode
       loop with a stable latch, which a symmetric power-up or an input drop
       reaches.
     - critical
     - A kick device on the ring, driven during reset and by a stall
       watchdog, with identical dummies on the other outputs. The kick on
       stage 1's outn alone cannot leave the latch with stage 1 low, so the
       kick devices on the outn of stages 1 and 2 are driven together (see
       the design failures).
     - ``startup`` bench from power-up, from the latch and its complement
       set by ``.ic``, and after an input drop, at every corner.
   * - R9
     - A sampling instant within 0.1 to 0.3 ns of a crossing gives a +1 and
       -1 pair of codes, which is correct, but a plain code-against-count
       comparison flagged it about six times in 450 clocks.
     - major
     - A clock is judged only where every stage is at least 50 mV from its
       crossing at both instants, against the unwrapped crossing count.
     - Measurement tests with a crossing 10 ps before the clock (0 slips) and
       a dropped step (1 slip), ``top`` bench.
   * - R10
     - The kit moves the LVT PMOS threshold about 150 mV at the skewed
       corners and the feed is weakest hot, but the CI corners were ss, ff
       and tt, all cold.
     - major
     - CI corners tt_27C_1v80, ss_70C_1v62, ff_0C_1v98, sf_0C_1v62 and
       fs_0C_1v62. The other crossings run once outside CI and are recorded.
     - The locked corners of every row, the crossing runs recorded in the
       README.
   * - R11
     - The supply-rejection split left 0.22 to 0.41% of span against 0.3%,
       and a 150-clock mean carried half the 1.5% agreement allowance as end
       error.
     - major
     - The op-amp's own DC gain at least 70 dB, small sampler pairs, VRING
       and frequency shifts reported apart. The sampler pair was later made
       larger for offset, and an evaluation window of about 11 ns keeps its
       supply-dependent capacitance off the ring for most of each clock (see
       the design failures). Agreement judged on code
       sums over the same window, with the model started from the
       transistors' phase.
     - ``supply`` bench (``supply.shift_pct`` and the VRING shift),
       ``model`` bench (``model.agreement_pct``).
   * - C1
     - On a latched ring both outputs of stage 1 sit low and nearly equal, so
       a sampler with an offset within about 1 mV toggles its bit at random.
       Every single-bit change moves the decoded phase, so a watchdog that
       waits for 16 clocks without a phase change could take milliseconds to
       fire. ngspice's devices are silent in transient, so no transistor run
       shows it.
     - major
     - The watchdog kicks unless every bit of q[3:0] has changed within the
       last 16 clocks. At 0.5 steps per clock or more each bit changes at
       least once in 16 clocks, so it never fires in normal operation.
     - Logic tests with the ring latched and one sampler bit toggling at
       random (each of the four bits), and without kick at 0.5 and 6.5 steps
       per clock over 4,000 clocks.
   * - C2
     - The skewed CI corners run with high capacitance, which slows the ring.
       With low MIM capacitance the same transistors run up to 1.1/0.9 times
       faster, and the planned crossing runs named no capacitance setting for
       sf and fs.
     - major
     - sf and fs with low capacitance, at 0 and 70 C, are among the crossing
       runs of the ``span`` bench outside CI, held to 6.5 steps.
     - Crossing runs of ``span`` recorded in the README.
   * - C3
     - No configuration checked the drawn core's DRC and LVS. A spacing error
       or a dummy tied differently from the schematic would leave every
       simulated row passing.
     - major
     - A vco_core configuration of kind analog with zero DRC errors and an
       LVS match, and every converter bench on the netlist extracted from
       that same layout.
     - ``signoff run signoff/vco_core.toml``: zero DRC errors in the kit's
       KLayout deck and in Magic's full rules, an LVS match, and the planted
       ``dummy_kick`` fault caught by LVS.
   * - D1
     - The first CI run took 273 CPU-minutes and 39 minutes on eight cores.
       On a two-core machine that is about 137 minutes against CI's 120,
       before the extracted core adds its parasitics. The ``top`` bench alone
       took 113 CPU-minutes, 11 a run.
     - major
     - Per-bench budgets, shorter settling and windows, a coarser time step
       where the measurement allows it, and scenario 1 of the start-up run
       once. ``.ci/run`` prints its CPU and wall time.
     - The CI log.
   * - D2
     - The README gave about four minutes for ``signoff run``, which took 34
       minutes for the rows and 5 for the planted fault.
     - major
     - The README gives the measured time and names its run.
     - The README against the CI log.
   * - D3
     - The ``power`` bench added the 10 uA bias current to a supply current
       that already held it, so ``power.analog_mw`` read 18 uW high.
     - minor
     - The bias current is counted once.
     - ``power`` bench.
   * - D4
     - The ring's stand-in in the ``loop`` bench came from one probe
       frequency, 5 MHz, near both the ring frequency and the crossover.
     - held
     - The probe frequency is a parameter, and ``make loop-probe`` runs the
       bench at 2, 5 and 12 MHz.
     - ``make loop-probe``, recorded in the README.
   * - D5
     - The samplers' kickback pulls the ring toward rational fractions of the
       clock. Sweeps in 0.5 mV steps left residuals of 0.06 to 0.22% of span
       against a straight line (schematic), which none of tune, span or ramp
       can see.
     - major
     - ``make lock`` sweeps the input around 2.5, 3 and 3.5 steps at
       tt_27C_1v80 and 4 steps at ff_0C_1v98 and prints the largest
       residual. The samplers' kickback is reduced wherever it exceeds 0.3%
       of span.
     - ``make lock`` on the schematic and on the extracted core, recorded in
       the README.
   * - D6
     - A tuning polynomial fitted to the converter itself reproduces the
       converter's mean code whatever the circuit does, so the model's
       agreement row could not see a 10 mV feed offset.
     - major
     - The model composes the feed's DC and AC response with the drawn
       core's tuning polynomial, taken on a driven ring supply, and is
       compared with a whole-converter run.
     - The ``model`` bench's agreement_pct at every corner, against a
       100-clock window of the whole converter at 1.00, 1.15 and 1.30 V.
       The planted fault small_mim must fail the sndr row.
   * - D7
     - A command bench at a corner gets no mismatch models, so sampler
       offsets taken there are the systematic ones only.
     - major
     - The corner rows use the systematic offsets and say so. A project row
       with mismatch samples at tt_27C_1v80 runs the model with real offset
       draws.
     - The project rows model_offsets and model_offset_spread (4 mismatch
       samples at tt_27C_1v80). The second fails when the four drawn offsets
       of a sample spread by less than 1 mV.
   * - D8
     - Two 4096-clock sums carry more gain uncertainty than a test window one
       clock short causes, so a secant check alone cannot see a logic slip.
     - major
     - The logic bench checks every frame bit for bit against the model's own
       code sum over the same window, and the frame's timing exactly.
     - The ``logic`` bench's failures figure, and the planted fault
       short_window, which ends each window one clock early.
   * - D9
     - The tester's procedure and the abort and resume latencies were not
       defined, so a frame could straddle two input levels or a reset.
     - minor
     - The procedure and the latencies in clocks are fixed and documented.
     - The ``logic`` bench checks the entry, frame and exit latencies edge by
       edge, aborts in a window and in a shift, and a reset with test high.
       The datasheet gives the procedure and the latencies.
   * - L1
     - The first sampler layout was not mirrored. Its integrating nodes xp
       and xn carried 10.8 and 10.3 fF of wiring, its outputs 15.9 and
       14.5 fF, and the clock coupled three times more to one side. At the
       input pair's I/gm of about 0.3 V each 1% of imbalance is worth about
       3 mV, against a margin of 9 mV left by the random offset.
     - major
     - The StrongARM and its latch are mirrored about one axis, devices,
       spines and track levels alike (see the design failures). The extracted
       sampler's offset is 0.03 mV, with 1.0 mV of hysteresis, read with
       input steps of 2.5 mV.
     - The sampler offset deck on the extracted sampler, rising and falling
       ramps, recorded in the design failures. ``conversion_dc_mismatch`` on
       the extracted core.
   * - L2
     - The neighbouring sampler's clock coupled 0.24 fF onto n1, p2 and n3
       but not onto their complements or p4 and n4, which could add to the
       pulling of D5.
     - minor
     - A ground spine at each sampler's edge, between its input riser and
       the next sampler's clock, and another between the inputs and the
       latch outputs. No ring node couples more than 0.01 fF to a clock.
     - ``make lock`` on the extracted core.
   * - L3
     - The bias line ran beside the clock tree for 100 um with 13.6 fF of
       coupling, so each clock edge stepped pbias by 40 to 55 mV, and pbias
       also sets the feed's bias.
     - minor
     - A ground track between the clock tree and the bias line. The coupling
       is 1.6 fF.
     - ``supply`` and ``loop`` benches on the extracted core.
   * - L4
     - The eight ring nodes carried 89.2 to 92.7 fF, the outp nodes 3 fF more
       than the outn nodes, from the track order inside each stage.
     - minor
     - Equal extents for the tracks of each differential pair in the stage.
       The nodes carry 94.9 to 96.5 fF, the outp nodes 95.95 fF and the outn
       nodes 95.31 fF on average.
     - Extracted capacitance of vco_core: the wiring capacitance on each ring
       node, summed from the extracted netlist of ``signoff sim
       signoff/vco_core.toml core`` at tt_27C_1v80.
   * - L5
     - vring and the ring's ground reached the stages only on 0.29 um
       metal1 rails from the left end, about 22 ohm per stage, so stage 4
       would sit about 9 mV below the feed's output. Extraction is
       capacitance only, so no run shows it.
     - minor
     - Wide metal3 tracks for vring and vss along the whole stage row, tied
       to the rails at four points in every stage.
     - Not simulated, because extraction is capacitance only.
   * - L6
     - Magic extracts the n-well's area capacitance but not its edge, which
       leaves out about 7.5 fF on each sampler tail and about 0.18 pF on
       VRING, worth about 1 deg of the loop's margin.
     - minor
     - No fix in the layout. The ``loop`` bench's least margin is 64.9 deg
       at ff_0C_1v98, 9.9 deg above its limit, and 59.7 deg at the crossing
       corner fs_70C_1v62 with low resistance and capacitance, 4.7 deg above
       it. Both cover the 1 deg.
     - ``loop`` bench.
   * - L7
     - Each kick riser was 16 um of metal4 on a gate of 0.063 um2, an
       antenna ratio of 448 against 400, and the kick line reaches no
       diffusion inside the core.
     - minor
     - The kick riser ends at the kick track, and the rest of the riser is
       grounded.
     - Not checked, because the sign-off runs no antenna rules.

   * - E1
     - The model's agreement compared code sums over 100 clocks, which move
       in steps of 1/100 step, 0.73% of span at tt_27C_1v80 against the 1.5%
       limit. The row could pass a true error of 2.2% at tt_27C_1v80 and fail
       one of 0.8% at sf_0C_1v62, while the same run's whole ring cycles gave
       the transistors' advance to 0.006% of span.
     - major
     - The agreement compares the model's advance with the transistors'
       advance timed over whole ring cycles in each window. The code sums
       stay as a consistency check.
     - ``model`` bench (``model.agreement_pct``,
       0.17% of span at tt_27C_1v80 and 0.39% at fs_0C_1v62,
       resolved to 0.0005% of span or finer),
       and a test with a known advance.
   * - E2
     - The jitter deck held the stage's inputs at the ring's crossing level,
       where its LVT pair carried 0.14 nA and its outputs sat at 1.138 V. Most
       of the noise power lay below 10 kHz, so the figure (1.0 ps at
       tt_27C_1v80) was set by where the sweep started. The deck used the
       schematic stage with a typed-in node load.
     - major
     - The stage is biased where its own outputs cross, with inputs from the
       core's transient and the balance asserted, loaded by the extracted
       node capacitance, and its noise is integrated over the bandwidth that
       a crossing sees and compared with the thermal bound of the ring's
       power. The SNDR moved by less than 0.1 dB for 0 to 3 ps, so the row
       stands.
     - ``model`` bench's jitter figure
       (1.75 ps rms at tt_27C_1v80 against a thermal bound of 2.81 ps,
       both estimates),
       and a test.
   * - E3
     - On a slow ramp the sampler decides 1 from -27.6 mV and settles high
       only at +30.4 mV at ss_70C_1v62 (-2.6 to +3.4 mV at tt_27C_1v80),
       mirrored on a falling ramp. The model took the upper edge of this
       band (29.4 mV) as an offset on all four samplers, and the datasheet
       called it half the hysteresis.
     - major
     - The offset is the 50% point of a slow ramp in both directions, and
       the band is reported apart and modelled as a random threshold. The
       band's cause was ngspice's default relative tolerance of 1e-3, at
       which the integration error decides the latch's regeneration from
       microvolts. The sampler holds no memory from clock to clock, and its
       schematic did not change. The band deck and the model's sampler deck
       run at a relative tolerance of 1e-5, which matches a run at a 20 ps
       step at every corner.
     - ``sampler_band`` bench and its project row (band at most 3 mV, 0.16 mV
       at every corner on a ramp of 0.1 mV a clock both ways, sampler
       schematic), the model's sampler run, ``make offset`` (13.9 mV rms,
       no sample with a band) and pytest.
   * - E4
     - Six mutations of the model passed every test: the sample delay
       negated, the starting phase shifted by 3 steps, the first turn of the
       offset ramp taken for the last, the cubic fitted from the sine, the
       feed response conjugated and the signal window narrowed.
     - major
     - Tests assert the starting phase exactly, a chattering ramp, a one-pole
       feed response of known gain and phase, a cubic fitted from DC points
       only, and tones at the band's edge bins.
     - pytest.
   * - E5
     - dout was unknown from time zero to the first clock edge and nothing
       checked it. The check that dout clears as rst_n falls ran while dout
       was already 0, and the test-mode bench applied reset one edge late, so
       a normal-mode reset in mid-run failed on the correct RTL.
     - major
     - kick and dout are monitored from time zero, reset is asserted while
       dout is non-zero, the expected output clears at the reset edge, and
       resets are added in normal mode and inside a frame.
     - The logic's Icarus benches.
   * - E6
     - The largest frame that any bench read was about 12,905, so a 14-bit
       accumulator passed every test, while ff_0C_1v98 reaches 4.15 steps a
       clock, about 17,000 a frame.
     - major
     - Synthetic codes of 6.5 and 7 steps a clock, up to a frame of 28,672.
     - The logic's Icarus benches.
   * - E7
     - The watchdog bench accepted a kick 16 to 20 clocks after a stall, so a
       watchdog window of 19 clocks passed.
     - minor
     - The exact delay is checked.
     - The logic's Icarus watchdog bench.
   * - E8
     - rst_n and test were timed as synchronous inputs with input delays of
       0 to 25 ns, and the flow inserted hold buffers on them.
     - minor
     - Both are constrained as asynchronous inputs: no hold check and a
       maximum delay.
     - ``flow`` bench.
   * - E9
     - On the extracted core q changes 7.2 to 10.2 ns after the clock pin at
       tt_27C_1v80 and 11.1 to 16.3 ns at ss_70C_1v62, against the 5 ns that
       the logic's constraints and the sampler_hold row assume on the
       schematic sampler. The drawn sampler's internal clock chain takes
       4.35 ns against 1.2 ns. At 20 MHz q still settles 33 ns before the
       capture edge, so no code is lost, but the constraint is false for the
       drawn core.
     - major
     - The core bench measures the clock-to-q of all four drawn samplers at
       every corner, and the logic's input delays on q are set from it.
     - ``core`` bench's clock-to-q and its project row
       (4.9 to 16.2 ns over the five corners against the SDC's 4 to 20 ns,
       ``signoff sim signoff/vco_core.toml core``, extracted, 2026-12-22).
   * - E10
     - The drawn latch outputs run 0.4 um from the StrongARM outputs
       (4.5 fF each), so the drawn sampler alternates over -0.07 to +1.53 mV
       on a ramp of 0.1 mV a clock (0.2 mV on the schematic). The drawn
       sampler's offset and hysteresis in the documents (0.03 and 1.0 mV)
       were read with steps of 2.5 mV.
     - minor
     - Ground spines between q and outn and between qb and outp, 0.3 um
       wide so that the StrongARM outputs gain only 0.5 fF. The coupling
       fell from 4.51 to 0.79 fF. The sampler cell is extracted alone and
       measured with ramps of 0.1 mV a clock in both directions.
     - ``make sampler-drawn`` (band at most 0.10 mV over the five corners,
       1.50 mV at tt_27C_1v80 before the spines, offset 0.40 to 0.80 mV,
       extracted sampler) and ``core`` bench.
   * - E11
     - The extracted netlist is the same at every corner, so the rc corners
       do not move the 95 fF of wiring on each ring node, and no check would
       catch a drawn core with 25 fF between complements, which still met
       core_advance (1.74 and 3.07 steps).
     - minor
     - A wiring run outside CI with every extracted capacitance scaled by
       0.85 and 1.15 at the corners that bound advance_min, advance_max and
       distortion, and a measurement of node spread and complement coupling
       on the extracted netlist, with a test and two project rows in the
       core's configuration.
     - ``make wiring-spread`` (figures in the README) and the ``wiring``
       bench of the core's configuration (rows ring_node_spread and
       complement_coupling), with pytest.
   * - E12
     - The ``top`` bench keeps 20 settled clocks at each input, and with the
       1.5 ns aperture the slip check judges about 36 clocks a corner,
       against about 1,300 before the benches were shortened.
     - minor
     - The model bench's whole-converter runs (100 clocks at each of three
       inputs, at every corner) count slips on their own q as well, in a
       project row.
     - ``model`` bench's slip row
       (model_slips, 0 slips in 213 to 236 judged clocks a corner,
       with the samplers' instant fitted after the clk pin)
       and pytest.
   * - E13
     - The start-up scenario called a rail drop drops the input, not the
       supply. No bench dips vdd, which a power-management chip will do.
     - major
     - The scenario is called the input drop, and two scenarios dip the
       analog vdd for 2 us with 1 us edges, to 1.2 V and to 0 V, with the
       logic on its own undipped supply and no reset.
     - ``startup`` bench's scenarios 4 and 5 in the startup_scenarios row at
       every corner, and at the crossing corners outside CI.
   * - E14
     - The documents contradicted each other or named no run: the node
       wiring, the loop's margin above its limit, the final sampler's offset,
       failure notes without a run, the benches called plain decks beside the
       command benches, and a comment that had the samplers reset with the
       clock pin rather than their own delayed clock.
     - minor
     - Each figure corrected from its run, and a figure whose run is not
       recorded says so.
     - Reading.
   * - E15
     - A fresh machine needed more than the README said: the Makefile had no
       default for PDK_ROOT, the package claimed Python 3.9 while it needs
       3.11 for tomllib, and OpenROAD, Yosys and the flow went unmentioned.
     - minor
     - Defaults for PDK_ROOT and FLOW_HOME in the Makefile, Python 3.11 in the
       package, and a list of what a fresh machine needs, with the versions
       in use.
     - Reading, and a clean clone.
   * - E16
     - The datasheet gave no DC transfer per corner, no calibration or
       decimation guidance, no behaviour outside the input span, no clock
       duty, minimum reset or supply ramp, no worst supply current and no
       list of delivered views.
     - major
     - Those sections are added. The calibrated telemetry word joins them
       when it is built.
     - Reading.
   * - E17
     - At tt_27C_1v80 the -6 dBFS sine sweeps the advance from 2.11 to 2.80
       steps and never crosses a whole step, so the main idle tone stays out
       of band. With the tuning scaled by 0.95 the corrected SNDR is
       50.1 dB, and by 1.10 it is 53.4 dB, while the uncorrected SNDR stays
       between 43.6 and 44.6 dB.
     - minor
     - The datasheet gives the corrected SNDR over plus and minus 5% of
       tuning.
     - ``model`` bench outside CI
       (``make tuning-spread``: least corrected SNDR 50.1 dB, at
       tt_27C_1v80 scaled by 0.95)
       and pytest.
   * - E18
     - Two measurement modules did too much. The logic bench's module held
       the decoder, the tester's plan, the stimulus, the Icarus build,
       netlist parsing, generated SPICE, its own ngspice runner and the
       limits reader, the block runs' module imported the model, which
       imported it back, the phase table was written twice, and the same
       q load sat in three decks.
     - minor
     - Each module does one job in about 300 lines or fewer, with one phase
       table, one ngspice runner, and the q load in a fixture.
     - Reading, and the tests staying green.
   * - E19
     - Near 2 steps at tt_27C_1v80 the ring locked to the clock at 1.98 V
       only (0.42% of span).
     - major
     - Separate tail bias diode, 4.4 fF from each sampler input to clkb.
     - ``make supply-steps``, lock bench at both supply ends.
   * - E20
     - The datasheet's DC accuracy came from the model alone and left out
       the extracted ring's pull toward a whole-step advance.
     - minor
     - Accuracy gives the advances near 2 steps at 1.98 V.
     - Supply steps run of commit 7d9956a.
   * - F1
     - At 0 V the ring stops in its latch, where stages 1 and 3 have both
       outputs low and their samplers decide on offset and noise. With one
       sampler at 50%, the decoder gives codes 0, 1 and 7 with a mean near
       2 steps, which a calibrated word would read as 1.195 V at
       ss_70C_1v62, inside the span with both flags clear. ngspice's devices
       are silent in transient, so no transistor bench can show it.
     - critical
     - While the watchdog fires, and for the three word boundaries after it
       stops, the word and the mean read 0 with their under-range flags set
       and no valid strobe.
     - Icarus bench ``tb_word_stall`` (q held with one bit toggling at
       random, each of the four bits) and ``tb_word_kick`` (one stall of a
       running ring), both in pytest.
   * - F2
     - With the coefficients applied to the raw decimated value, the 16-bit
       word saturated above 2 steps uncalibrated, one stale coefficient
       after a 1% recalibration cost 1 to 3.3% of span, and c3 needed an LSB
       of 2^-47.
     - major
     - The corrector works on x = d - 98,304 scaled by 2^-17, so the four
       terms are in word LSBs and of similar size, the coefficients are
       taken into shadow registers by coef_load and applied at the next word
       boundary, and the identity set gives d / 4.
     - Icarus benches ``tb_word_load`` (a load in the middle of a word),
       ``tb_word_identity`` and ``tb_word_signs``; ``word_mismatches`` in
       the ``model`` bench and the ``logic`` bench, which loads its set in
       the middle of a word.
   * - F3
     - A single decimated word is off by up to 0.0234 step (2.1% of span)
       when the advance sits near a whole step, because the first-order loop
       then makes a slow idle pattern, and the nine levels first planned all
       sat 0.02 step or more from a whole step.
     - major
     - A calibrated 1024-clock mean beside the word, error at most 1/1024
       step. DC accuracy is judged on the mean at nine levels and just above
       each whole-step advance inside the span, and the single word's error
       is given in the datasheet.
     - ``model`` bench: ``mean_error`` row (at most 0.5% of span at every
       corner) and ``model.word_error_pct``.
   * - F4
     - The kernel spans 94 clocks, so the second word after reset carried
       85% of its weight from the kick and read about 1.20 V at 1.30 V
       input, in range and marked valid.
     - major
     - word_valid and mean_valid stay low until every code in the kernel or
       the window was taken after the last reset or kick, and the supply dip
       applies to the analog supply only.
     - Icarus benches ``tb_word_reset`` and ``tb_word_kick``; the
       ``word_mismatches`` rows check the same rule against the reference
       arithmetic.
   * - F5
     - Three more configurations of about 2 minutes each, run one after
       another, would take CI past 30 minutes before any new row.
     - major
     - The small configurations run beside the converter's, and the word
       runs reuse the model bench's own block runs, adding about 10 s of
       Icarus and Python a corner. small_mim is aimed at advance_max rather
       than the model's SNDR, which saves about 14 CPU-minutes.
     - The CI log's CPU and wall time: 25.9 minutes, inside 30, but
       184.9 CPU-minutes, over the budget of 170, after the supply dips,
       the range bench and the sampler's band were added (CI run of commit
       fb80073). Open.

