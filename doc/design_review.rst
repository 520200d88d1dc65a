Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner, the converter was reviewed again once it ran on transistors at typical, and the whole project once more when every part of the specification was built. The tables keep each finding with its failing case, the fix taken into the design and the test or run that covers it. Nothing was eased to close a finding.

Review of the plan
------------------

Findings 1 to 8 come from the review of the plan, 16 to 18 from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss the controller's selects leave 1.0 to 1.6 ns after the falling edge, so an MSB that just meets its 3 ns row is still 0.7 to 1.2 LSB off at the next decision. A controller co-simulated with no delay hides it.
     - high
     - The co-simulated outputs are delayed by ctrl_delay (0.8, 1.6 and 0.5 ns at tt, ss and ff). The comparator fires about 1.2 ns after the rising edge at ss (finding 9), so the array has the low half plus that delay. The MSB is designed to settle in 2.3 ns.
     - ramp at every corner with ctrl_delay; settle_msb; cmp_margin; the ramps at 48% and 52% duty (``make duty``, outside CI, recorded in the README). The flow holds every output to ctrl_delay (flow_setup_slack, met once the decision registers took gated clocks of their own, finding 19).
   * - 2
     - The model's gain left out the top-plate capacitance outside the array (comparator, switch, route), so model and transistor codes differ by 1.6 to 2.3 codes at 1.05 V.
     - high
     - The settle bench places both switches and the comparator on the top plates and prints step_ratio, from which the model takes p.
     - step_ratio is printed by settle at every corner, and the model bench takes p from it. model_agreement at every corner.
   * - 3
     - A .noise of the latch at its balanced, regenerating point integrated over an arbitrary band reads 0.63 mV for a comparator with 1.0 mV of real noise.
     - high
     - .noise at an operating point that stands for integration, with the latch held off by bench sources, integrated to 1/(2 T_int) with T_int from the same deck. The run fails when the held outputs differ by more than 5 mV.
     - comparator_noise at every corner; tests of the integration on an RC of known kT/C.
   * - 4
     - An eight-point ramp at evenly spaced inputs counts its own quantization (0.43 LSB at 5% parasitic), leaving little of the 1 LSB for the circuit.
     - medium
     - The eight inputs sit at code centres of the converter's own step, with p measured in the same run before the ramp inputs are applied. The bench prints ideal_error_lsb beside max_error_lsb.
     - ramp_tt, ramp_corners; tests of the endpoint fit and of the code centres.
   * - 5
     - round(v / 2.344 mV) + 512 is half an LSB and the 511/512 gain away from the circuit's floor(v / w) + 512. A 0 V input leaves the comparator balanced.
     - medium
     - The transfer is floor(v / w) + 512 with w = 1.2 V / (511 + p). No DC input sits on a transition.
     - The ramp post and its tests, the model in ideal mode and the controller's self-checking bench (logic_bench) use this transfer with exact equality.
   * - 6
     - Separate reference and ground select registers loaded at one edge can both go high when a decision resolves inside their aperture, shorting Vref to ground.
     - medium
     - The controller registers each decision once (dec) with the pair's activation (act), and each driver decodes its level, with act one gate behind dec and break-before-make inside the driver.
     - The ramp post fails when cmp is unknown at a registering edge or a data bit is unknown. The settle bench prints the peak current between levels of the MSB driver.
   * - 7
     - The CPU budget left out the power deck, whose gate-level controller makes a 1.1 us run take about 18 minutes on one thread.
     - medium
     - Power is taken over one start-up and three conversions (about 0.42 us).
     - The CI time of each landing is recorded in the README.
   * - 8
     - A 20% limit on the switch's Ron variation cannot be met with the body at vss.
     - medium
     - Ron is held to 150 ohm at 1.2 V at ss, and the model takes Ron against vin.
     - switch_ron on the switch bench, which also prints Ron at 0, 0.3, 0.6 and 0.9 V. The model bench runs the switch deck at each corner and interpolates Ron between those five inputs.
   * - 16
     - Successive samples that nearly alternate at ff leave the top plate at the old sample while the gate is lifted to vin + vdd, so the switch would see about 2.9 V from gate to drain.
     - high
     - The boost capacitor's bottom plate is raised to vin through a weak device, so the gate rises more slowly than the top plate follows.
     - switch_gate_stress on the switch bench, which alternates full-scale samples in both directions at every corner.
   * - 17
     - The model's SNDR leaves out the reference error that the SNDR budget counts, so a reference that settles poorly would still read 58.7 dB.
     - medium
     - The model takes the vref and vcm shift at the comparison instant after the MSB step, from the settle deck (driver bank and board network) at each corner, and applies it at every comparison in proportion to the charge of the step just taken.
     - The settle bench prints vref_error_mv and vcm_error_mv and their signed shifts; sndr_model at ss and model_agreement at every corner.
   * - 18
     - The co-simulated controller accepts cmp until the falling edge, whereas the real register needs it a setup and logic budget earlier (3.5 ns after the rising edge at ss).
     - medium
     - The ramp bench delays cmp into the controller by the slow corner's net setup budget of 0.35 ns, at every corner.
     - ramp at every corner; the flow's input constraint on cmp (flow_setup_slack, met since finding 19).

Review of the converter at typical
----------------------------------

The converter was read again once it ran on transistors: every leaf, bench, the controller and the measurement code, with ramps rerun at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The comparator's clock passed the kit's clock gate and five dlygate4sd3_1 cells, whose long hvt PMOS has invalid parameters at ss and -40 C in the combined models. The path read 1.37 ns where the kit's classic models give 2.75 ns and its Liberty about 3.5 ns, so on silicon the decisions at ss could reach the registers after the falling edge. The comparator benches used two such cells, so they timed another path.
     - high
     - The delay is a leaf of own regular-vt devices, comparator_clock (the kit's clock gate, then skewed inverters), used by the converter and by both comparator benches. The comparator fires 0.55 to 2.06 ns after the rising edge at ss.
     - cmp_margin (the ramp's smallest time from a decision to the falling edge less the 0.35 ns setup, at least 0.3 ns at every corner); comparator_delay and comparator_noise through the same leaf; the duty-cycle ramps.
   * - 10
     - The ramp's in-run calibration read p = 16.3 units at ss where the settle bench gives 12.3, because charge was injected while the sampling switch could still conduct. The ramp's inputs then sat 0.8% off the intended code centres.
     - high
     - The ramp calibrates on the converter's own MSB step in its first conversion, held once the switch is open and again before the next pair moves.
     - ramp at every corner; the README gives the ramp's p and the settle bench's p at every corner.
   * - 11
     - A whole-converter transient took 17 to 25 CPU-minutes and a whole CI run about 230, where CI stops at 120 minutes and may have 2 cores.
     - high
     - The two whole-converter benches run KLU with a 200 ps step limit, a widened truncation limit and device bypass at reltol = 1e-4, kept because the top-plate difference at every comparison instant and every code agree with the reltol = 1e-4 run with no step limit, at tt, ss and ff for the ramp and at tt for the power bench. reltol = 1e-3 flipped comparator decisions and is not used.
     - ``make tolerance`` and ``make tolerance_power``; the CPU time that every CI run prints, recorded in the README.
   * - 12
     - A model that draws unit mismatch, offset and noise from seeds would fail its agreement with the transistor ramp, which runs without mismatch.
     - high
     - The model has an agreement mode with systematic terms only, a product mode with seeded draws and an ideal mode for the controller's bench.
     - model_agreement at every corner (agreement mode); sndr_model, sfdr_model and dnl_model (product mode); logic_bench (ideal mode).
   * - 13
     - The ramp reported gain error against its own measured step, so it read 0%.
     - medium
     - Gain error is taken against the nominal 2.4 V full scale (2.344 mV a code) from the endpoint fit, untrimmed.
     - gain_error_pct of the ramp at every corner, with its tests.
   * - 14
     - The plan gave the MIM unit's sigma as 0.22%. The kit's figure is 2.8% over the square root of w l in um2, so 1.4% for a 2 um unit, and the MSB transition's DNL has a sigma of about 0.22 LSB on the differential array.
     - medium
     - The plan is corrected. No figure of the project took the old number. The model draws 2.8% over the square root of the extracted unit's w l, 1.4% a unit.
     - dnl_model (stretch) at ss.
   * - 15
     - The flow's slow libraries at -40 C are at 1.60 V and 1.76 V, and 1.76 V is faster than the 1.71 V corner. At 1.60 V, register, tree and output buffer take 1.5 to 2.0 ns with the 5% derate, against the 1.6 ns ctrl_delay.
     - medium
     - The flow times the 1.60 V library, holds each output to ctrl_delay from clk with no buffer between register and port, and takes cmp at the high half less 0.35 ns.
     - flow_setup_slack and flow_hold_slack. Hold was met, and setup missed by 0.019 ns at the slow library and 0.008 ns at the fast one after three recorded attempts until the fix of finding 19.

Review of the built specification
---------------------------------

Every part of the specification was built when the project was reviewed again. The landed project was run from a clean clone with an empty HOME, every leaf, bench, the controller, its constraints and the model were read, and the converter was run on transistors on a coherent 4.84 MHz sine at -1 dBFS at tt and ss. Findings 26 to 30 come from a reading of the plan of the fixes against the netlists, the controller and the CPU record, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The decision registers missed setup by 0.019 ns at the slow library (cmp through an inverter and an o31ai_4 to dec[3]), and their outputs missed ctrl_delay by 0.008 ns at the fast one. One clock for registers that must be late for cmp and early for their ports cannot serve both libraries.
     - high
     - Each decision register takes cmp on a kit clock gate (dlclkp_2) of its own, enabled for the falling edge of its cycle, and D0 goes to data[0] on a gate of its own, so cmp reaches every D pin through no logic. The copies of dec for the next-state logic are gone, so cmp drives 10 D pins where it drove 19. data[9:1] load from dec on the tree's falling edge at F12.
     - flow_setup_slack at both libraries (0.077 ns slow, 0.018 ns fast in the flow bench on the routed controller); logic_bench; the ramp and cmp_margin at every corner.
   * - 20
     - Each driver interlocked Vref and ground only against the Vcm device. A dec that reaches a driver after act turns the old decision's level on first and then hands over with both devices on, so the MSB's Vref PMOS and ground NMOS conduct together and the plate first swings the wrong way.
     - high
     - Each of Vref, ground and Vcm is enabled only when the last devices of both other levels are off: the Vref and ground decodes are 4-input NANDs that also take the other level's gate, inverted.
     - settle_overlap, settle_overlap_early and settle_overlap_late (at most 100 uA) and settle_msb_early and settle_msb_late (at most 3 ns) at every corner.
   * - 21
     - Reset was released asynchronously to every register with recovery and removal untimed. A release near an edge that only some bits of the cycle counter see leaves it at 4 or 8, so no sampling takes place and valid strobes a code of unsampled plates. The zero-delay reset test cannot see it.
     - medium
     - rst_n is asserted asynchronously and released through two registers on clk. Every other register resets from them, and the flow bench times recovery and removal from them at both libraries.
     - flow_recovery_slack and flow_removal_slack; logic_reset, with the reset test releasing reset 50 ps before and after a rising and a falling edge; the planted sar_ctrl_raw_reset fault.
   * - 22
     - The DC ramp never leaves a residue of microvolts, so it never times the comparator's slowest decisions. On the sine at ss, D0 decisions on residues of tens of microvolts left 0.93 ns to the registering edge, against 1.26 ns on the ramp, and no bench measured the latch's regeneration time constant.
     - medium
     - The comparator bench times decisions at 100 uV, 10 uV and 1 uV besides 1 mV and gives the latch's regeneration time constant, taken against the input plus the offset that the SR latch's held state adds. firma/metastability.py turns them, with the comparator's noise, into the input window whose decision misses the registering edge and the rate of such decisions at mid-scale, and the sine bench prints cmp_margin_ns.
     - The comparator bench at every corner (comparator_delay still reads the 1 mV case); ``make metastability`` at ss, whose window and rate the README gives; cmp_margin_sine at ss.
   * - 23
     - On the sine the model in agreement mode differed from the transistors by up to 2 LSB, because its hold had no switch turn-off delay. The switch opens 0.24 to 0.41 ns after sample falls, linearly in vin.
     - medium
     - The model holds each side at the switch's effective sampling instant, vin + dvin/dt (toff(vin) - Ron(vin) C), with the turn-off delay taken from the switch bench at the corner on the converter's own sampling network (array, drivers at vcm, board vcm) and interpolated between 0, 0.3, 0.6, 0.9 and 1.2 V as Ron is.
     - The sine bench's rows sine_held_diff (at most 0.5 LSB) and sine_code_diff (at most 1 LSB) at ss in CI, run once at tt and ff outside it; model_agreement on the ramp at every corner.
   * - 24
     - The extraction is capacitance only, so settle_msb leaves out the array's wires (bit 8's met2 collector of about 20 ohm, met1 row tracks of about 5 ohm, the met4 top-plate spine of about 21 ohm) against MSB drivers of 70 to 80 ohm at ss. An estimate from the layout script put the settling time constant 15 to 30% longer.
     - medium
     - A study runs the settle bench with the array's drawn routes as the kit's metal resistors, from the geometry of the layout script, lumped at the pins and as ladders that tap every unit. The MSB step overshoots and its tail sets the settling time, and the added resistance damps it, so the ladder settled in 2.33 ns at ss against 2.35 ns without the wires. The comparator fires 3.06 ns after act8 reaches the drivers at ss with 52% duty, a margin of 22%, so no route was widened.
     - ``make wires`` (studies/wires.toml, outside CI), whose figures the README gives.
   * - 25
     - The SNDR code returned a figure (2.1 dB) for a sine record that was not coherent with its cycle count.
     - low
     - The sine figures are refused when fitting the frequency as well (the four-parameter fit of IEEE Std 1241-2010, searched within half a bin) removes more than 5% of the noise and distortion, or more than 30 times what one more fitted parameter removes from noise alone.
     - Tests of known answer in tests/test_spectrum.py: tones 0.3, 0.01 and 0.001 of a bin off in 4096 samples and 7.2 cycles in 64 are refused, and twenty coherent records with 1 LSB of noise are accepted with the expected SNDR.
   * - 26
     - Gating the decision clocks behind the tree's root buffer would add the gate's delay to registers whose outputs need their clock within about 0.23 ns of clk at the fast library, and moving about 19 registers off the tree shifts the mean clock arrival that every port is timed from.
     - high
     - The gates are fed from the clk port by a kept clkinv_16 of their own, ahead of the root buffer, and the flow keeps that inverter and the gated clock nets after the tree. The flow bench prints the gated clocks' latency against both bounds: at least 0.487 ns at the slow library for cmp (0.619 ns) and at most 0.283 ns at the fast one for the ports (0.264 ns).
     - flow_setup_slack at both libraries; the flow bench's gated latency figures.
   * - 27
     - dec keeps the previous conversion's bit until it is loaded, so a dec that arrives after act drives the old level first. With dec 1.6 ns late at ss the MSB settles in about 4.3 ns, and gated decision clocks alone would make dec lag act by about 0.3 ns at ss on every conversion, which no whole-converter run sees because the co-simulation delays act and dec alike.
     - high
     - act of each bit is launched at the same falling edge from a twin gate on the same inverter, enabled at F(11 - i) and at F12, since dec must hold at F12 while act clears. The flow bench prints the largest delay of dec after act at the ports (0.259 ns slow, 0.086 ns fast), and the settle bench takes dec early by ctrl_delay and late by 0.3 ns, that bound rounded up.
     - settle_msb_late and settle_overlap_late at every corner; the flow bench's dec_after_act figures.
   * - 28
     - The constraints kept a half-period max_delay and a hold false path from rst_n, so a register left on the raw pin would pass, and a reset synchroniser moves the first conversion two periods later while the ramp deck fixed its first conversion in time.
     - medium
     - Only the synchroniser's two registers keep rst_n's exceptions. rst_n may arrive anywhere within a period of either edge, so no delay can repair a register left on the raw pin. The ramp, power and logic benches find the first conversion from the first rise of sample.
     - flow_recovery_slack and flow_removal_slack; the planted sar_ctrl_raw_reset fault, caught by flow_recovery_slack; the ramp at every corner.
   * - 29
     - 16 conversions cannot be coherent near 4.9 MHz, and a short record compared code by code catches the missing turn-off delay only about two times in three.
     - medium
     - The sine bench takes 7 cycles in 16 conversions (4.375 MHz), whose samples fall at evenly spread phases, and compares the transistors' held top-plate difference with the model's held value sample by sample in LSB, besides the codes. With the turn-off delay set to zero the held difference reads 0.915 LSB at ss, and the codes still agree within 1 LSB.
     - sine_held_diff at ss in CI; ``make sine_no_delay`` (studies/sine_no_delay.toml, outside CI), recorded in the README.
   * - 30
     - The sine bench at three corners, the skewed settle cases and three more drawn leaves would take CI from 75 to about 120 CPU-minutes, and the power bench already took 9.8 against its 6.
     - medium
     - The sine bench runs at ss in CI and at tt and ff once outside it (``make sine_corners``), the model bench runs the settle deck's aligned case alone, and the README's CPU table lists every run.
     - The CPU time that CI prints, within 120 minutes.

Review of the drawn leaves
--------------------------

The comparator, its clock and the sampling switch were drawn, and each extraction was read net by net against the wire loads that its schematic had estimated before the converter's benches were run on the four extractions at tt, ss and ff. Findings 31 to 33 come from those runs, 34 from a reading of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The comparator's drawn wiring (lp and ln 8.0 fF each, tail 28 fF and clkb 29 fF, against estimates of 2 to 3 fF) slows the decision at 1 mV at ss from 1.046 to 1.384 ns, doubles the regeneration time constant there (120.6 to 242.8 ps) and raises the latch state offset to about 0.5 mV at tt and ff, where the model has none. A placement with the NOR latch beside the latch's cross pairs took lp and ln to 6.5 fF and the decision to 1.356 ns, but then decided wrongly at ff at +1 mV with the latch already holding the right state, and was not kept.
     - medium
     - The kept layout meets the row with 0.12 ns to spare at ss, and the ramp's cmp_margin stays above 0.85 ns at every corner. The latch state offset is listed in signoff/pending as a term the model leaves out.
     - comparator_delay and cmp_margin at every corner; the comparator row of signoff/comparator.toml; model_latch_state_offset in signoff/pending.
   * - 32
     - Removing the leaves' estimates also removed the routes between leaves that no cell draws yet: cmp from the comparator to the controller (10 fF, once on outp and outn) and cmp_clk from the clock leaf to the comparator (3 fF). Left on outp and outn, 10 fF would put the decision at ss at 1.52 ns, over the row.
     - medium
     - The decision buffers are to sit beside the comparator in the floorplan, so the long route hangs on cmp after the buffer. spice/sar_adc.spice and the comparator benches carry both routes as estimates until the floorplan is drawn.
     - comparator_delay and cmp_margin, with the routes in place.
   * - 33
     - The switch's drawn boost nodes slow the gate's climb, so Ron at 1.2 V rises by about 15% (79.5 to 92.1 ohm at ss), the turn-off delay comes 0.1 to 0.2 ns later, and its change with vin widens, which moves the model's sampling instants.
     - low
     - The model bench and the sine bench take Ron and the turn-off delay from the switch bench on the extraction at each corner, and the sine bench compares the held values sample by sample.
     - switch_ron; sine_held_diff; sndr_model and sfdr_model.
   * - 34
     - The datasheet gave 13 periods of latency; valid comes at F12, 10 after F2. It gave no supply order; with vdd at 0 the vref switches conduct into vdd.
     - medium
     - Latency 10; vdd first on, last off.
     - No test.
