# diesel-phase: VCO telemetry ADC on SKY130

diesel-phase is a first-order noise-shaping VCO-based converter for the telemetry of a power-management chip. It digitizes a rail or current-sense voltage between 1.00 and 1.30 V, driven from a 1 kohm source, into a 3-bit code every cycle of a 20 MHz clock, for 36 dB SNDR at -6 dBFS in a 100 kHz band with no trim. It runs from 1.62 to 1.98 V between 0 and 70 C, and takes a 10 uA bias current and a TEST pin from the chip.

A regulated feed copies the input onto the supply of a four-stage differential ring oscillator (VRING), so the ring's frequency follows the input. A two-stage Miller op-amp with an LVT NMOS pair drives a PMOS pass device that holds VRING at the input with a low output impedance. The input sees only the op-amp's gate. This feed is the design's distinguishing technique, because the ring's frequency is a far more linear function of its supply voltage than of its supply current.

Four StrongARM samplers capture the ring's state on every rising clock edge as a 4-bit Johnson code with eight phases per ring cycle. The logic decodes the phase and outputs its modulo-8 difference from the previous clock. The code is the phase advance in eighths of a ring cycle, and its quantization error is first-order shaped because the residual phase carries into the next clock.

```
             +----------------- feed -------------------+     +------------- vco_core -------------+
 vin --1k--->| feed_amp (-) ---------> PMOS pass --+-----+---->| VRING                              |
             |    (+) <--------- VRING ------------+     |     | ring_stage x4, stage 4 crossed to 1|
             |        bleed transconductance on VRING    |     | kick on stages 1 and 2, dummies    |
             +-------------------------------------------+     | sampler x4 (StrongARM + NOR latch) |--q[3:0]--+
 ibias --> bias_mirror --> feed_amp, bleed, sampler tails      +------------------------------------+          |
                                                                          ^ kick                              v
 clk, rst_n, test -------------------------------------------------> vco_adc_logic ------------------------> dout[2:0]
```

## Results

The extracted and model figures come from `signoff run signoff/vco_adc.toml` and `signoff run signoff/vco_core.toml`, run by `.ci/run` on a clean clone on 2026-12-23 (commit 7d9956a, with the sampler's kickback capacitors and the separate tail bias), whose last lines were `SIGNOFF PASS` for both configurations, at the five locked corners (tt_27C_1v80, ss_70C_1v62, ff_0C_1v98, sf_0C_1v62 and fs_0C_1v62) and the mismatch samples at tt_27C_1v80. Every bench that includes the core simulated the netlist extracted from its layout (capacitance only), which each run's netlist shows, while bias_mirror and the feed are schematics. signoff's values table labels these rows "schematic", because the configuration is of kind models. The schematic column is the CI run of 2026-12-21, before the core was drawn, with estimated wire loads in the core.

| Row | Limit | Schematic, tt_27C_1v80 | Extracted, tt_27C_1v80 | Extracted, worst | Where |
|---|---|---|---|---|---|
| distortion (HD2 and HD3, -6 dBFS) | at most -38 dBc | -44.4 | -45.2 | -44.2 | sf_0C_1v62 |
| advance_min | at least 0.5 steps | 2.11 | 1.77 | 1.24 | sf_0C_1v62 |
| advance_max | at most 6.5 steps | 3.74 | 3.13 | 4.13 | ff_0C_1v98 |
| advance_min_mismatch (10 samples) | at least 0.5 steps | 2.08 | | 1.74 | tt_27C_1v80 sample 3 |
| advance_max_mismatch (10 samples) | at most 6.5 steps | 3.77 | | 3.15 | tt_27C_1v80 sample 5 |
| supply_shift (1.00, 1.15 and 1.30 V) | at most 0.3 % of span | 0.054 | 0.072 | 0.072 | tt_27C_1v80 |
| supply_shift through the whole steps (`make supply-steps`, outside CI) | at most 0.3 % of span | | 0.145 | 0.145 | tt_27C_1v80, 1.0525 V |
| loop_phase_margin | at least 55 deg | 75.3 | 74.2 | 64.7 | ff_0C_1v98 |
| feed_impedance (100 kHz) | at most 20 ohm | 8.3 | 8.4 | 12.2 | ss_70C_1v62 |
| ring_startup | at most 5 us | 0.122 | 0.132 | 0.152 | ss_70C_1v62 |
| analog_power (1.30 V input) | at most 0.8 mW | 0.548 (bias counted twice) | 0.666 | 0.666 | tt_27C_1v80 |
| conversion_dc | at most 0 clocks | 0 | 0 | 0 | every corner |
| conversion_dc_mismatch (5 samples) | at most 0 clocks | 0 | | 0 | every sample |
| conversion_ramp | at most 0 blocks | 0 | 0 | 0 | tt_27C_1v80 |
| startup_scenarios (project row, five scenarios with both supply dips) | at most 5 us | 0.268 | 0.332 | 0.707 | sf_0C_1v62, input drop |
| sampler_hold (project row, sampler schematic) | at least 1 | 1 | 1 | 1 | every corner, 1.62 and 1.98 V |
| sampler_band (project row, sampler schematic) | at most 3 mV | | 0.16 | 0.16 | every corner |
| range_advance (project row, input at vdd) | at most 7 steps | | 4.35 | 6.47 | ff_0C_1v98 |
| range_wraps (project row, input at vdd) | at most 0 clocks | | 0 | 0 | every corner |
| logic_reset | at most 0 bits | 0 | 0 | 0 | RTL, Icarus |
| core_advance (drawn core alone) | 0.5 to 6.5 steps | | 1.77 and 3.13 | 1.23 and 4.13 | sf_0C_1v62 and ff_0C_1v98 |
| core_q_timing (project row, drawn core alone) | at least 1 | | 1 (q 7.1 to 10.3 ns after clk) | 1 (q 4.9 to 14.8 ns after clk) | every corner |
| ring_node_spread, complement_coupling (project rows, drawn core alone) | at most 3 %, at most 6 fF | | 1.6 %, 3.1 fF | | the extracted netlist |
| sndr (model) | at least 36 dB | | 44.5 | 42.5 | ss_70C_1v62 |
| sndr_cubic (model, stretch) | at least 45 dB | | 58.3 | 52.6 | ss_70C_1v62 |
| model_agreement (model against the whole converter, from whole ring cycles) | at most 1.5 % of span | | 0.21 | 0.45 | fs_0C_1v62 |
| model_slips (project row, whole converter in the model bench) | at most 0 clocks | | 0 | 0 | every corner |
| model_offsets (project row, model, 4 samples) | at least 36 dB | | | 43.6 | tt_27C_1v80 sample 1 |
| model_offset_spread (project row, 4 samples) | at least 1 mV | | | 7.1 | tt_27C_1v80 sample 1 |
| word_sndr (project row, model codes through the RTL, calibrated) | at least 45 dB | | 59.0 | 53.2 | ss_70C_1v62 |
| word_sndr_offsets (project row, 4 samples) | at least 45 dB | | | 58.4 | tt_27C_1v80 sample 1 |
| mean_error (project row, calibrated 1024-clock mean) | at most 0.5 % of span | | 0.068 | 0.088 | ss_70C_1v62 |
| word_mismatches (project row, RTL against the reference arithmetic) | at most 0 edges | | 0 | 0 | every corner |
| logic_bench (with the transistors' q through the word path) | at most 0 failures | | 0 | 0 | RTL around the model |
| flow_violations | 0 | | 0 | 0 | OpenROAD flow |
| flow_slack_slow, flow_slack_fast | at least 0 ns | | 0.85, 0.19 | 0.19 | fast library |

The routed logic holds 49,741 um2 of cells (flow.area_um2 in the same run), most of it the corrector's multiplier, and the datasheet gives the word's accuracy at each corner and its drift over temperature. The drawn core loads each ring node with 95 fF of wiring, so the ring runs about 16% slower than on the schematic. The power row counts the bias current once since 2026-12-22; the schematic with that count gave 0.530 mW (`signoff sim`, tt_27C_1v80). The rise to 0.595 mW in the CI run of c045ece came with the extracted wiring and the sampler's clock buffer, which were not measured apart, and the feed's limit adds the rest, 0.051 mW at 1.30 V input (its divider and its bias copy). The model figures moved from the CI run of c045ece because the model's sampler run now reads no chatter band (see the design failures). Against the CI run of commit fb80073, the sampler tails' own bias diode adds 0.020 mW (0.646 to 0.666 mW), and the kickback capacitors, 4.4 fF more on each ring node, slow the ring by about 0.6% (3.15 to 3.13 steps at 1.30 V, tt_27C_1v80).

The slip count leaves a clock unjudged where a stage is within 50 mV of its crossing, so a sampler's input offset must stay inside 50 mV. `make offset` runs one sampler behind its clock branch inverter through a ramp of 1 mV a clock up and back down at 24 mismatch samples, and takes the offset as the mean of the two 50% points (schematic, tt_27C_1v80, outside CI, 2026-12-23). It gives a mean of -3.4 mV and 13.9 mV rms, so the mean plus and minus three sigma lies between -45.2 and 38.4 mV, and the samples range from -27.0 to 27.0 mV. No sample shows a chatter band. The run of 2026-12-22, which took the last turn of q on a rising ramp of 2.5 mV a clock, gave a mean of 0.0 mV and 12.5 mV rms (-37.6 to 37.5 mV). The bench now holds more devices and its fixed seeds give other mismatch draws, so the two runs differ as two sets of 24 samples, which know the rms to about 15%. The drawn sampler adds 0.40 to 0.80 mV of offset over the five corners, with a chatter band of at most 0.10 mV (`make sampler-drawn`, ramps of 0.1 mV a clock).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| vin | analog in | 1.00 to 1.30 V from a 1 kohm source |
| ibias | analog in | 10 uA into an NMOS diode |
| clk | digital in | 20 MHz, 50% duty in every ngspice bench. Each sampler evaluates on its own delayed and buffered copy of the clock, from about 5 ns after each rising edge for about 19 ns at tt_27C_1v80 (from 7.4 to 33 ns after the edge at ss_70C_1v62, drawn core), and its latch holds the decision until the next |
| rst_n | digital in | Active low. Asserts asynchronously and releases on clk |
| test | digital in | Test-mode request, asynchronous, synchronized in the logic. While it is high, dout carries the code sums of 4096-clock windows as serial frames (see the datasheet) |
| dout[2:0] | digital out | Normal mode: phase advance of the ring per clock, registered, two clocks after the sampling edge. Test mode: dout[0] serial data, dout[1] frame, dout[2] low |

The analog top (vco_adc, SPICE) exports q[3:0] and takes kick from the logic top (vco_adc_logic, SystemVerilog).

## Blocks

| Cell | View | Contents |
|---|---|---|
| bias_mirror | xschem | NMOS diode for ibias, copied into a PMOS diode for the feed (pbias), a second NMOS diode (nbias), and a PMOS diode of its own for the sampler tails (tail_bias), so that their clock-rate kick stays off the op-amp's bias |
| feed_amp | xschem | Two-stage Miller op-amp, LVT NMOS pair with a PMOS mirror, PMOS second stage, nulling resistor in series with the Miller capacitor |
| feed | SPICE | feed_amp, PMOS pass device, an LVT PMOS bleed on VRING whose gate is held by a replica and a low-pass, so it carries a fixed 75 uA and acts as a 1 mS transconductance above 350 kHz, and a limiter that lifts the pass gate through a diode once VRING passes 14/17 of vdd |
| ring_stage | xschem | LVT NMOS pair with grounded sources, cross-coupled LVT PMOS loads from VRING, a 0.5 pF MIM capacitor and a kick NMOS on each output |
| ring | SPICE | Four stages with stage 4 crossed into stage 1. The kick devices on the outn of stages 1 and 2 take kick and the six others are dummies |
| sampler | xschem | StrongARM with a small PMOS pair (W=1.6 L=0.6) and an 80 uA biased PMOS tail, evaluating after each delayed and buffered rising edge, for about 11 ns on the schematic (8 to 16 ns over the corners) and about 19 ns on the drawn core at tt_27C_1v80, a NOR SR latch that holds q for the rest of the clock, and a 1.3 um MIM capacitor (4.4 fF) from each input to the internal clock clkb, which swings against the tail and cancels the pair's kickback on the ring node |
| vco_core | SPICE and Magic | ring, four samplers and a balanced clock buffer. This is the layout core, drawn by `layout/vco_core.tcl` |
| vco_adc | SPICE | bias_mirror, feed and vco_core, with estimated wire loads between them |
| vco_adc_logic | SystemVerilog | Johnson decoder, modulo-8 difference, reset and test synchronizers, kick during reset, the stall watchdog, the test window with its 16-bit shift register (test_window), and the telemetry word path: a sinc3 decimator by 32 (sinc3_decimator), a 1024-clock code sum (code_sum), a cubic corrector with one shared multiplier (cubic_corrector) and its control with the coefficient registers (word_control) |

The decoder maps q[3:0], written stage 1 first, through a 16-entry table. Each invalid code maps to the phase midway between its valid neighbours, so a sampler bubble costs at most one step. The watchdog drives kick for 4 clocks whenever some bit of q[3:0] has not changed for 16 clocks. At 0.5 steps per clock or more every bit changes within 16 clocks, so the watchdog is silent in normal operation, and one noisy sampler on a latched ring cannot hold it off.

## Layout

The layout core is vco_core: the ring, the four samplers and their clock tree. `layout/vco_core.tcl` draws it in Magic from the kit's own device generators, placed at explicit coordinates and wired by the script itself. `make layout` writes `build/layout/vco_core.gds`, and `make picture` redraws `doc/vco_core.png` from it.

![vco_core](doc/vco_core.png)

The four stages sit in a row at a 50 um pitch over their four samplers, with the node channel between the two rows. Each node of the ring has one metal3 track across the whole width of the channel, between two ground tracks, and three metal4 risers that each span the whole channel: one from the stage that drives it, one to the stage it drives and one to its sampler. The crossed link is therefore as long as the others, and the eight nodes carry the same wiring (94.9 to 96.5 fF, extracted). Inside a stage the input pair is drawn as six fingers, dummy, A, B, B, A, dummy, between the two kick devices, and the two 0.5 pF MIM loads are mirror images. The stage's own tracks for each differential pair have equal extents, and vring and vss run on wide tracks along the whole row.

Each sampler sits under its stage, with its own clock branch inverter. The inverter's two devices are placed by the core, as in the schematic of vco_core, so the layout's sampler cell holds exactly the sampler's schematic and can be extracted alone. Its StrongARM and latch are mirrored about one axis: every track level near the core holds either a common net or a left and right pair of mirror nets, the cross-coupled nets change sides only on crossing levels at the foot of the cell, and ground tracks and spines separate the pairs, the inputs, the latch outputs and the StrongARM's outputs. The two kickback capacitors sit at the top of the cell under the input spines, mirror images of each other, with their bottom plates on the clkb track. The kit's generator stops at a 2 um plate, so the script lowers its limit to the 1 um of the kit's rule capm.1 for them. The shared clock inverter drives the four branch inverters through a two-level tree, so every sampler sees 75 um of the same wire.

| Figure | Value | Run |
|---|---|---|
| Area | 26,102 um2 (206.5 by 126.4 um) | `signoff run signoff/vco_core.toml` in the CI run of 2026-12-22 |
| Devices | 228 MOS (186 in the schematic, plus 8 grounded dummies and 34 fingers drawn apart), 8 MIM | the same run's extracted netlist |
| Wiring per ring node | 94.9 to 96.5 fF, a spread of 1.6% of the mean, and 3.1 fF between the two outputs of each stage | the core's `wiring` bench on its extracted netlist (rows ring_node_spread, at most 3%, and complement_coupling, at most 6 fF), the same before and after the sampler's ground spines |
| Sampler offset and chatter band | 0.70 and 0.10 mV at tt_27C_1v80, 0.40 to 0.80 mV and at most 0.10 mV over the five corners (schematic 0.00 and 0.16 mV at every corner) | the sampler cell extracted alone, ramps of 0.1 mV a clock up and down, `make sampler-drawn` and `signoff sim signoff/vco_adc.toml sampler_band` at each corner, before the kickback capacitors |
| Sampler decision after its clock edge | 0.50 to 1.25 ns over the five corners (schematic 0.14 to 0.28 ns) | one extracted sampler, see the design failures |

`signoff run signoff/vco_core.toml` checks the drawn core alone. It requires zero errors in the kit's KLayout DRC deck and in Magic's full rules, an LVS match against the schematic of vco_core (the hand-written levels with the xschem leaves beneath them), and holds `core_advance` and `core_q_timing` on the extracted core at the five corners and the wiring rows at tt_27C_1v80 (the extracted netlist is the same at every corner). One planted fault ties the gate of stage 3's kick dummy to the kick line, and LVS must catch it.

Magic's wiring capacitance does not move with the rc corners, so `make wiring-spread` scales every extracted capacitance of the core by 0.85 and 1.15 and runs the span and tuning benches at the corners that bound each row (extracted core with the feed's limit and the sampler's spines, before the sampler's kickback capacitors, 2026-12-23, outside CI). Every row keeps its margin:

| Row (corner) | Wiring times 0.85 | Wiring as drawn (CI run of commit fb80073) | Wiring times 1.15 | Limit |
|---|---|---|---|---|
| advance_min (sf_0C_1v62) | 1.271 steps | 1.25 steps | 1.222 steps | at least 0.5 |
| advance_max (ff_0C_1v98) | 4.247 steps | 4.15 steps | 4.058 steps | at most 6.5 |
| distortion (sf_0C_1v62) | -44.23 dBc | -44.2 dBc | -44.29 dBc | at most -38 |

## Using it

A fresh machine needs the tools below. The versions are those of the machine on which the figures in this README were made. The Makefile takes the PDK from `PDK_ROOT` (default `/opt/pdk`) and the OpenROAD flow from `FLOW_HOME` (default `/opt/orfs/flow`), and exports both to the tools it starts.

| Tool | Version in use | Used for |
|---|---|---|
| SKY130 PDK (sky130A) under `PDK_ROOT` | open_pdks 1.0.493 | device models, xschem and Magic set-up, DRC decks, standard cells |
| xschem | 3.4.7 | netlists of the leaf cells |
| Magic | 8.3.629 | the core's layout, its extraction and DRC |
| ngspice with its `ivlng` library | 45 | the benches, `ivlng` co-simulating the logic in Icarus |
| Icarus Verilog | 13.0 | the logic's benches and the co-simulation |
| Yosys with `read_slang` built in | 0.69 | synthesis in the flow |
| OpenROAD, and the OpenROAD flow under `FLOW_HOME` | 26Q2 | the logic's place and route (`make flow`) |
| KLayout and its Python module | 0.30.8 (module 0.30.12) | the kit's DRC deck and the layout picture |
| Netgen | 1.5.321 | LVS, run by signoff |
| Python with numpy, pytest and matplotlib | 3.11.7, numpy 2.4.6, pytest 9.2.0, matplotlib 3.11.2 | measurements, the model, the tests and the plots (Python 3.11 or later, for `tomllib`) |
| signoff | 1.6c | sign-off |

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off.

Run the whole converter with its logic at the typical corner:

```
make sim BENCH=top CORNER=tt_27C_1v80
```

Run the tests (the measurement package, the logic's Icarus benches and the co-simulation wrapper):

```
make test
```

`make layout` draws the core into `build/layout/vco_core.gds`, and `make all` builds the netlists, the layout and the logic. `make signoff` runs `signoff run signoff/vco_adc.toml`, every bench at the five locked corners with the mismatch samples and the planted faults, on the extracted core. In the CI run of 2026-12-23 (commit fb80073) on eight cores its rows took 21.3 minutes and its five planted faults 4.5 minutes. The core's own configuration runs beside it and took 3.3 minutes. The whole `.ci/run` took 184.9 CPU-minutes and 25.9 minutes, which misses the budget of 170 CPU-minutes, and the next run, of commit 62f735e with documents and plots alone changed, took 177.3 CPU-minutes and 24.9 minutes. The run of commit dfc9c31, with the sampler's kickback capacitors and the separate tail bias, took 187.4 CPU-minutes and 26.3 minutes and added no bench, so the budget is still missed. The run of commit 8e5bd3c, with documents alone changed since dfc9c31, took 194.1 CPU-minutes and 27.3 minutes. Against the run of commit c045ece (152.2 CPU-minutes) the two supply dips add 12.8 CPU-minutes over the five corners, the range bench and its planted fault 5.3 and the sampler's band 1.6, while small_mim's move to advance_max saves about 14. The same machine was slower that day: the unchanged power bench took 26.5 s against 24.6 s in the run of c045ece. The start-up bench is now the largest at 25.5 CPU-minutes (the two dips 12.8 of them), then the model bench at about 6.6 CPU-minutes a corner (3.5 of them in its whole-converter run) and the top bench at 14.4. Each model_offsets sample costs about 4.1 CPU-minutes, because its four samplers each ramp both ways. The logic's flow costs about 10.4 CPU-minutes, most of it in detailed routing of the corrector's multiplier. `.ci/run` builds everything, runs the tests, signs off every configuration (the converter and the drawn core), prints `signoff/pending`, the list of rows and parts that are not met or not built yet, and ends with its CPU and wall time.

These targets run outside CI and print their results:

| Target | What it runs |
|---|---|
| `make crossings` | span, loop, sampler, start-up and range at the crossing corners |
| `make limit-step` | the feed's VRING limit after an input step from 1.30 V to vdd, at tt_27C_1v80 and ff_0C_1v98 |
| `make offset` | one sampler's input offset over 24 mismatch samples (schematic) |
| `make sampler-drawn` | the drawn sampler's offset and chatter band at the five corners, from its cell extracted alone |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow`, as the `flow` bench runs it |
| `make plots` | the datasheet's plots in `doc/` from a sign-off run's folders (needs matplotlib) |
| `make lock` | the lock bench, 8 mV sweeps around 2.5, 3 and 3.5 steps at tt_27C_1v80 and 4 steps at ff_0C_1v98 |
| `make drift` | the model bench at tt_0C_1v80, tt_27C_1v80 and tt_70C_1v80, then the calibrated mean at each temperature with the set calibrated at 27 C |
| `make loop-probe` | the loop bench at tt_27C_1v80 with its probe at 2, 5 and 12 MHz |
| `make input-sweep` | the whole converter with its logic, the input stepped down from vdd to 0 V in 50 mV steps at the five corners and the crossing corners, then the calibrated mean and its flags at each level |
| `make wiring-spread` | the span and tuning benches on the extracted core with every wiring capacitance scaled by 0.85 and 1.15, at sf_0C_1v62 and ff_0C_1v98 |
| `make picture` | the layout picture in `doc/` |

## Verification

Most benches are plain ngspice decks under `bench/`. The whole-converter benches run the RTL in Icarus inside ngspice through d_cosim, one transient per ngspice run, because Icarus cannot be restarted within one run. Python post scripts in `vcoadc/` turn the waveforms into figures. Five benches are commands rather than decks: `model` and `model_offsets` run the model and its block simulations, `logic` runs the logic around the model, `flow` runs the OpenROAD flow, and the core's `wiring` reads its extracted netlist.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| tune | vco_adc at 9 DC inputs, ring frequency from stage 1's crossings | tune.hd_dbc, from the cubic fit at -6 dBFS |
| span | vco_adc at 1.00 and 1.30 V | span.advance_min_steps, span.advance_max_steps |
| supply | vco_adc at 1.00, 1.15 and 1.30 V, at 1.62 and 1.98 V supply | supply.shift_pct, with the VRING shift beside it |
| loop | feed and bias with the ring as its average conductance and capacitance, taken from a transient of vco_core at each input, and an AC run with the stimulus on the supply | loop.pm_deg, loop.zout_ohm, with the supply rejection (VRING over vdd) at 10 kHz, 100 kHz and 1 MHz and the tone of 10 mV of 100 kHz ripple (loop.tone_dbfs) beside them |
| startup | vco_adc with its logic: power-up in reset, reset release from each latch state set by .ic, an input drop to 0 V and back, and dips of the analog vdd to 1.2 V and to 0 V for 2 us with 1 us edges, each with no reset and the logic on its own supply | startup.time_us |
| power | vco_adc at 1.30 V, average supply current over 2 us | power.analog_mw |
| top | vco_adc with its logic, 20 settled clocks at each of 1.00, 1.15 and 1.30 V | top.slips |
| ramp | vco_adc with its logic, the input ramped over its span in 512 clocks | ramp.reversals |
| range | vco_adc with its logic, 20 settled clocks with the input at vdd | range.advance_steps from whole ring cycles, range.wrapped, with range.increment_max and range.vring_v beside them |
| limit_step | vco_adc with the input stepped from 1.30 V to vdd, VRING averaged over each clock, outside CI | limit_step.reversals, limit_step.settle_ns, with the overshoot beside them |
| sampler | one sampler (schematic) with a small and a large input of both signs, at 1.62 and 1.98 V | sampler.hold_ok |
| sampler_band | one sampler (schematic) behind its clock branch inverter on a differential ramp of 0.1 mV a clock from -3 to +3 mV, up and back down, at a relative tolerance of 1e-5 | sampler_band.band_mv, with both 50% points and the offset beside it |
| wiring (core's configuration) | the extracted netlist of vco_core, read for the wiring capacitance on each ring node and between the two outputs of each stage | wiring.node_spread_pct, wiring.complement_ff_max |
| core | the drawn core alone, its ring supply driven at 1.00 and 1.30 V through 5 ohm, clocked through 50 ohm, q loaded by logic inputs | core.advance_steps, core.hold_ok with the clock-to-q of each sampler |
| lock | vco_adc at inputs 0.5 mV apart over 8 mV around whole and half advances, and around 2 steps at both ends of the supply range, outside CI | lock.residual_pct |
| supply steps | vco_adc at 1.00, 1.15 and 1.30 V and at 9 inputs 0.3 mV apart about each whole-step advance inside the span, each for 25 us with the first 5 us dropped, at 1.62 and 1.98 V, outside CI (`make supply-steps`) | supply.shift_pct, judged by the locked supply_shift row, with each step's shift and worst input beside it |
| model | the model's block runs at the corner (the drawn core on a driven ring supply at 9 levels with a 5 MHz probe, the feed with the ring's stand-in, one sampler on a differential input ramp of 1 mV a clock up and down for its offset and chatter band, .noise of one ring stage balanced where its outputs cross), the model's spectra of 65,536 clocks, the whole converter for 100 clocks at each of 1.00, 1.15 and 1.30 V, and the RTL in Icarus on the model's own codes: test-mode frames at 1.00, 1.10, 1.20 and 1.30 V, their calibration, then the -6 dBFS sine and the DC levels in word mode | model.sndr_db, model.sndr_cubic_db, model.agreement_pct from whole ring cycles, model.slips on the converter's own q, with the samplers' instant fitted after the clk pin (model.sampling_delay_ns), model.word_sndr_db, model.mean_error_pct, model.word_error_pct, model.word_mismatches and the calibrated set (model.cal_c0 to model.cal_c3) |
| model_offsets | the same block runs with four samplers under mismatch, the model's spectrum, and the calibrated words of the sine | model_offsets.sndr_db, model_offsets.offset_spread_mv, model_offsets.word_sndr_db |
| logic | the whole converter at 1.00 and 1.30 V for the tuning secant, the model's q through the tester's procedure into the RTL in Icarus, the reset test at both levels of test, and the transistors' q through the word path against the reference arithmetic | logic.failures (word mismatches included), logic.unknowns, logic.word_mismatches |
| flow | vco_adc_logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast libraries with a 5% derate | flow.violations, flow.slack_slow_ns, flow.slack_fast_ns, flow.area_um2 |

The operating point of the clocked core does not converge in the tune, span and supply benches, so ngspice falls back to a transient for it and signoff notes that a node may be unsettled. Those benches kick the ring at the start and keep only what follows its start-up (the first 1.5 us in tune and supply, the first microsecond in span).

A slip is a clock whose code differs from the number of stage crossings between its two sampling instants. The drawn samplers decide 0.5 to 1.25 ns after the falling edge of their internal clock, so each sampling instant is taken to lie anywhere in the 1.5 ns after that edge, and a clock is judged only where every stage stays at least 50 mV from its crossing over both spans. A reversal is a fall of the 64-clock mean code from one block to the next.

The project adds fifteen rows to the locked ones, twelve in the converter's configuration and three in the core's. Four judge the telemetry word, the calibrated reading that the logic makes from the codes (see the datasheet). The model bench calibrates from the RTL's own test-mode frames of the model's codes and then runs the model's codes through the RTL in Icarus: word_sndr holds the SNDR of the calibrated words of the -6 dBFS sine to the specification's stretch level, 45 dB, at every corner, and word_sndr_offsets does the same with the four sampler offsets of each model_offsets sample. mean_error holds the calibrated 1024-clock mean within 0.5% of span at nine levels across the span and just above each whole-step advance inside it. word_mismatches counts the codes, words and means of the RTL that differ from the Python reference arithmetic on the same q, at every edge of both runs, and must be 0. The logic bench makes the same comparison on the transistors' own q at tt_27C_1v80, cycled over 4400 clocks with a calibrated set loaded in the middle of a word, and counts any difference among its failures. model_offsets and model_offset_spread run the model with four sampler offsets drawn from mismatch (see the results). model_slips counts slips on q in the model bench's whole-converter runs, 100 clocks at each of three inputs at every corner, because the top bench judges only about 36 clocks a corner. startup_scenarios holds the start-up from power-up, from the complement latch, after an input drop and after dips of the analog vdd to 1.2 V and to 0 V to 5 us at every corner, because each is a run of its own (the locked ring_startup row runs the latch with stages 1 and 3 low, and its description in the locked file still calls the input drop a rail drop). sampler_hold checks that q holds from 5 ns after one rising edge to 1 ns after the next, at both ends of the supply range. range_advance and range_wraps hold the whole converter with its input at vdd at every corner: the advance from whole ring cycles over 20 settled clocks must stay at or below 7 steps, and no clock may advance 8 steps or more or read a code other than its crossings where it can be judged, so an over-voltage never reads low. sampler_band holds the chatter band of the sampler's decision, from the lowest input decided high to the highest decided low on a ramp of 0.1 mV a clock up and back down, to 3 mV at every corner. In the core's configuration, ring_node_spread and complement_coupling bound the extracted wiring: the spread of the eight ring nodes' capacitance to 3% of its mean and the coupling between the two outputs of any stage to 6 fF, about twice the drawn figures, so that a drawn core with unequal nodes or coupled complements fails even where its advance still passes. The drawn core is extracted flat, so the sampler bench runs the sampler's schematic, whose q changes 1.22 to 3.25 ns after its clock pin over the five corners at 1.62 and 1.98 V (`signoff sim signoff/vco_adc.toml sampler`, 2026-12-22). The drawn samplers' q changes later, 4.9 ns (ff_0C_1v98) to 16.2 ns (ss_70C_1v62) after the core's clk pin (`signoff sim signoff/vco_core.toml core` at the five corners, extracted, 2026-12-22), and the logic's input delays on q are set from the core bench. The core's configuration holds every change of q between 1 ns and the SDC's maximum input delay (20 ns) after the clock pin's rising edge, at most once a clock, for all four samplers at every corner (core_q_timing).

Six planted faults are checked by `signoff run`, each a patch in `tests/faults/`.

| Fault | Slip | Row that must fail | Caught in the CI run of commit fb80073 |
|---|---|---|---|
| miller_bypass | the op-amp's Miller capacitor wired past its nulling resistor | loop_phase_margin | 28.1 deg at ff_0C_1v98, every corner below 55 |
| small_mim | the ring stages' MIM loads drawn 5.6 um square instead of 15.6 um in the core's script, so they reach neither plate's wiring and the ring runs about 3.6 times faster | advance_max | 13.4 steps at ff_0C_1v98, 9.0 to 13.4 steps at every corner |
| short_window | each test window ends one clock early | logic_bench | 58 failures |
| swapped_products | c2 and c3 swapped in the corrector's first Horner step | logic_bench | 6379 failures, every one an edge whose word or mean differs from the reference arithmetic |
| dummy_kick (core's configuration) | the gate of stage 3's kick dummy tied to kick | lvs | LVS mismatch |
| limit_top_tap | the feed's limiter takes its reference from the divider's top tap, 16/17 of vdd, instead of 14/17 | range_advance | 7.70 steps at ff_0C_1v98 (VRING 1.914 V) |

small_mim was aimed at the model's SNDR row until the CI run of commit c045ece, which reran the model bench at every corner (about 17 CPU-minutes). The same slip takes the advance at 1.30 V to 9.0 to 13.4 steps, far past advance_max, and the span bench finds it at every corner in about 3 CPU-minutes. A regular-Vt pair in the ring (HD of -41.9 dBc at sf_0C_1v62) and regular-Vt loads (the ring stalls at sf_0C_1v62 and tt_27C_1v80, a crash rather than a figure) were tried as faults and not kept.

## Crossing corners

Each block's shortest bench was run once outside CI at the crossings that the ranges allow, with the feed's limit, the sampler's ground spines and the supply dips (`signoff sim bench/crossings.toml span loop sampler startup range --samples 0 -j 3`, extracted core, 2026-12-23, commit 7599bee). The low_rc and high_rc corners put low or high resistance and capacitance against the process, so the skewed corners with low capacitance bound the fastest ring. Every figure meets its limit. The sampler hold runs on the sampler's schematic. Each start-up run covered the six scenarios, the dips in runs that end 5.4 us after the supply's return (CI's end 2 us after it).

| Corner | Advance min (steps) | Advance max (steps) | Phase margin (deg) | Zout (ohm) | Supply rejection at 10 kHz (dB) | Start-up, worst scenario (us) | Advance at vin = vdd (steps) | Sampler hold |
|---|---|---|---|---|---|---|---|---|
| ss_0C_1v62 | 1.24 | 2.44 | 83.5 | 10.0 | -76.2 | 0.49 (input drop) | 3.04 | held |
| ff_70C_1v62 | 2.40 | 3.86 | 60.5 | 7.8 | -43.4 | 0.26 (input drop) | 4.35 | held |
| sf_70C_1v62 | 1.40 | 2.47 | 81.7 | 11.9 | -71.7 | 0.50 (input drop) | 3.02 | held |
| fs_70C_1v62 | 1.86 | 3.04 | 73.8 | 10.3 | -40.6 | 0.27 (input drop) | 3.43 | held |
| sf_0C_1v62_low_rc | 1.48 | 2.98 | 66.8 | 7.9 | -60.0 | 0.67 (input drop) | 3.79 | held |
| sf_70C_1v62_low_rc | 1.66 | 2.93 | 66.6 | 9.4 | -71.7 | 0.41 (input drop) | 3.58 | held |
| fs_0C_1v62_low_rc | 2.20 | 3.88 | 61.2 | 6.4 | -80.9 | 0.24 (input drop) | 4.47 | held |
| fs_70C_1v62_low_rc | 2.21 | 3.60 | 57.8 | 8.2 | -40.6 | 0.24 (input drop) | 4.06 | held |
| ss_70C_1v62_low_rc | 1.59 | 2.79 | 65.6 | 9.6 | -79.0 | 0.40 (input drop) | 3.41 | held |
| ff_0C_1v98_high_rc | 2.01 | 3.51 | 82.5 | 7.5 | -85.8 | 0.33 (input drop) | 5.50 | held |

Three figures are worse here than at any CI corner, all inside their limits: the least advance, 1.24 steps at ss_0C_1v62 against 1.25 at sf_0C_1v62, the phase margin, 57.8 deg at fs_70C_1v62_low_rc, and the supply rejection, -40.6 dB at 10 kHz at fs_70C_1v62 and fs_70C_1v62_low_rc, where 10 mV of 100 kHz supply ripple gives a tone of -59.5 dBFS. Before the limit (`make crossings`, 2026-12-22) the phase margins there were 59.7 and 76.6 deg, so the limiter's diode on the pass gate costs up to 2.8 deg at the hot corners with a fast PMOS, against 0.2 deg at the CI corners. The advance with the input at vdd is at most 5.50 steps (ff_0C_1v98_high_rc, 6.71 without the limit), VRING at most 1.694 V, and no clock wraps. At ff_0C_1v98_high_rc the ring runs at 5.50 steps, where every other sampling instant falls within 1.5 ns of a crossing, so no clock can be judged there and the bench counts increments alone.

## Loop probe

The loop bench takes the ring's average conductance and capacitance from a transient of the core with a small sine on its supply. `make loop-probe` moves the sine from 2 to 12 MHz at tt_27C_1v80 (schematic core, 2026-12-22, before the core was drawn). The margin moves by 0.7 deg and the output impedance not at all.

| Probe | Phase margin (deg) | Zout at 100 kHz (ohm) |
|---|---|---|
| 2 MHz | 75.01 | 8.298 |
| 5 MHz | 75.12 | 8.299 |
| 12 MHz | 75.74 | 8.299 |

## Lock to the clock

Near a rational ratio of ring and clock frequency, the samplers' kickback can pull the ring, so a steady input can read a sticky code that no other bench sees. The kick grows with vdd, so the ring can lock at one end of the supply range and not at the other, which moves the ring frequency with the supply. Each sampler therefore has a 4.4 fF MIM capacitor from each input to its internal clock, which swings against the pair's tail and cancels most of the kick, and the sampler tails take their bias from a diode of their own, so that their clock-rate current stays off the op-amp's bias.

`make lock` sweeps the input in 0.5 mV steps over 8 mV around the points where the advance is 2.5, 3 and 3.5 steps at tt_27C_1v80, 4 steps at ff_0C_1v98, and 2 steps at tt_27C_1v80 process and temperature with vdd at each end of its range. It fits a straight line to the ring frequency and prints the largest residual referred to the input as a share of the 300 mV span. The bench holds each sweep to 0.3% of span.

| Sweep | Schematic: centre (V), slope (kHz/mV), residual (% of span) | Extracted: centre (V), slope (kHz/mV), residual (% of span) |
|---|---|---|
| tt_27C_1v80, 2 steps, vdd 1.62 V | | 1.0529 V, 10.96, 0.012 |
| tt_27C_1v80, 2 steps, vdd 1.98 V | | 1.0526 V, 10.89, 0.058 |
| tt_27C_1v80, 2.5 steps | 1.0751 V, 13.31, 0.007 | 1.1609 V, 11.47, 0.038 |
| tt_27C_1v80, 3 steps | 1.1676 V, 13.15, 0.278 | 1.2690 V, 11.45, 0.131 |
| tt_27C_1v80, 3.5 steps | 1.2567 V, 13.98, 0.028 | 1.3749 V, above the span, no figure |
| ff_0C_1v98, 4 steps | 1.1609 V, 17.36, 0.185 | 1.2755 V, 15.03, 0.074 |

The two sweeps at 2 steps ran on 2026-12-23 on the core with the kickback capacitors and the separate tail bias (`signoff sim bench/lock.toml lock --corner tt_27C_1v80 --at advance=2 --at vdd_level=1.62,1.98` from commit 7d9956a). The other extracted sweeps ran on 2026-12-23 before those two changes (`make lock` from commit 7599bee, and the sweep at ff_0C_1v98 again alone with `signoff sim bench/lock.toml lock --corner ff_0C_1v98 --at advance=4`, because beside the crossing runs it passed signoff's 30-minute time-out), and the schematic sweeps on 2026-12-22 before the core was drawn. On the extracted core 3.5 steps at tt_27C_1v80 falls at 1.3749 V, and the bench refuses a sweep outside the input span, so that point has no figure.

`make supply-steps` reads the supply shift where a lock would show it: at 9 inputs 0.3 mV apart about every whole-step advance inside each corner's span, at 1.62 and 1.98 V, each run for 25 us with the first 5 us dropped, and judges the locked supply_shift row on those points and the supply bench's three. On the extracted core with the kickback capacitors and the separate tail bias, with the feed and the bias mirror as schematics (2026-12-23, commit 7d9956a, `signoff sim bench/supply_steps.toml supply --corner NAME` at each of the five corners), the row is met at every corner. The worst shift is 0.145% of span at tt_27C_1v80, at 1.0525 V near 2 steps, where the ring at 1.98 V is pulled toward the whole step, against 0.42% at tt_27C_1v80 at 1.0488 V on the core before the change (the same bench on the design of commit 11165d2, where the ring held exactly 2 steps at 1.98 V from 1.0491 to 1.0506 V and not at 1.62 V). The 174 runs took 527 CPU-minutes of ngspice, so the bench runs outside CI, and CI's supply bench keeps its three inputs.

| Corner | Shift at 1.00, 1.15 and 1.30 V (% of span) | Worst shift through each whole step (% of span, at the input) | Worst of all (% of span) |
|---|---|---|---|
| tt_27C_1v80 | 0.072 | 2 steps: 0.145 at 1.0525 V, 3 steps: 0.098 at 1.2731 V | 0.145 |
| ss_70C_1v62 | 0.060 | 2 steps: 0.052 at 1.2008 V | 0.060 |
| ff_0C_1v98 | 0.069 | 3 steps: 0.087 at 1.1095 V, 4 steps: 0.036 at 1.2789 V | 0.087 |
| sf_0C_1v62 | 0.053 | 2 steps: 0.060 at 1.1835 V | 0.060 |
| fs_0C_1v62 | 0.045 | 2 steps: 0.088 at 1.0357 V, 3 steps: 0.063 at 1.2491 V | 0.088 |

## Datasheet

`doc/datasheet.rst` is written for the integrator: ports, operating conditions, every row with its best, typical and worst figure, the DC transfer and the supply current at each corner, the interface timing (clock duty, reset, power-up, the sampler outputs), decimation and calibration, what is known outside the input span, the model's inputs, the test mode's procedure, frames and latencies, the main curves, and the delivered views. `make plots` redraws its PNGs in `doc/` from the run folders of a `signoff run` (by default `build/signoff/vco_adc/spec`) and needs matplotlib.
