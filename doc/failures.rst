Design failures
===============

Each entry is a failure met while the converter was built, with its cause and the fix that was kept.

Controller and co-simulation
----------------------------

Controller counted two cycles on each clock edge
   The clock's bridge into the co-simulated controller had an unknown band between 30% and 70% of vdd, so each edge passed through x and Icarus saw a posedge on 0 to x and again on x to 1. The clock and reset bridges now switch at vdd/2 with no unknown band. Only cmp keeps the band, since an unknown decision must show.

Controller dead after an earlier analysis
   d_cosim under Icarus takes part in one analysis only. After an .ac or a first .tran, the second analysis ran with the controller's outputs frozen, and a ``reset`` between them hung ngspice. The top-plate parasitic p is therefore measured inside the single transient, from the converter's own MSB step in the first conversion.

Every converter transient ran twice
   ngspice in batch mode runs a dot .tran line and a ``run`` in the control block both, so the ramp and power decks simulated twice, and the ramp's second transient ran with the controller frozen and overwrote its waveforms. The transient is now started in the control block alone.

Converter transient held to short steps
   ngspice lowers trtol to 1 wherever XSPICE devices are present, which held the ramp's steps below what the analog needs. The ramp deck sets xtrtol to the usual 7, which ran 1.4 times as fast over the first 120 ns at tt.

Valid strobe on the first edge after reset
   valid was loaded from the cycle count alone, so the first falling edge after reset strobed a code of 0. It is now qualified by act[0], which is set only in a conversion.

First conversion found at time zero
   The ramp deck's latch that marks the first rise of sample fired at time zero, because the bridge holds an unknown sample at exactly vdd/2. It now needs a time after 1 ns and 0.7 vdd, and its capacitor is 1 fF, which lags by under a picosecond where the first cut's 1 pF lagged by 0.5 ns.

Ramp held one code with a pasted parameter
   ngspice pasted a brace parameter in a B-source as written, so {code1 - 513} * x became code1 - 513 * x and the ramp held one code. Every brace parameter inside a B-source is wrapped in parentheses.

Parameter computed from the deck's own ctrl_delay
   A .param built on ctrl_delay kept the deck's 0.8 ns, because sign-off writes ctrl_delay again after the deck. The expressions now stand in the source lines that use them. A nested ?: with -ctrl_delay was refused with "wrongly determined negation", so comparisons are multiplied instead.

Whole converter
---------------

Twenty Newton iterations at every time point
   With trapezoidal integration, the bond wires and board capacitors with the sampling switches in the circuit took about 20 iterations and 2 ps steps while nothing moved. Gear integration (``method=gear`` for every run) brought it back to a few iterations a point.

Comparator latch balanced at the operating point
   The NOR latch has no preferred state with both StrongARM outputs reset, so the operating point put both of its outputs at 0.85 V. The converter benches start it from a set state with .ic.

Ramp calibration disturbed by the sampling switch
   The ramp found p from charge put on the top plates 0.8 ns after ctrl_delay, while the sampling switch could still conduct at ss. It read p = 16.3 units at ss where the settle bench gives 12.3, and the inputs sat 0.8% below the intended code centres. p is now taken from the converter's own MSB step in the first conversion, with no injected charge.

MSB step read while the comparator evaluated
   The second hold of the calibration was first taken at F4 plus ctrl_delay. At tt and ff the comparator is then still evaluating D8 or just resetting, and with 0.58 V across its inputs it moves the top-plate difference by about 1.8 mV, so the ramp read p = 20.0 units at ff where the settle bench gives 18.5. The hold now closes as the comparator's clock starts to rise for D8, when the comparator is in reset as in the settle bench.

Gain error read against the converter's own step
   The ramp compared the fitted slope with the step that its calibration measured, so the gain error read 0% at tt and ff. It is now reported untrimmed, against 1024 codes over the nominal 2.4 V.

Converter transients over the CPU budget
   At reltol = 1e-4 with no step limit a ramp took 23 to 24 CPU-minutes and the power bench 36, against a budget of 6 each. The KLU solver alone keeps every time point of that run (the same codes, p and top-plate differences within 0.0004 LSB at tt, ss and ff on the schematic array with the charge-injection calibration, ``make tolerance``) and takes about 17 minutes. reltol = 1e-3 flips decisions: the comparator resolves half an LSB (1.2 mV) on a 0.6 V common mode, within what that tolerance allows, and at ss the codes moved by one at 447 and 830 although the top-plate difference at every comparison instant stayed within 0.012 LSB of the reference. Widening only the truncation limit keeps the decisions, and KLU with reltol = 1e-4, xtrtol = 30 and a 200 ps step limit brought a ramp to 7.2 to 9.7 CPU-minutes. xtrtol = 100 flipped the MSB at ss (64 LSB).

   That still missed the budget because every device's model was evaluated at every Newton iteration: the ramp's circuit has about 900 transistors, three quarters of them in the driver bank, whose 18 drivers sit still through most of a conversion, and the model evaluations took most of the time (still 68% in a ramp at tt with bypass and chgtol = 1e-13, from ngspice's ``rusage all``). ngspice's device bypass, off by default, skips a device whose terminal voltages and current moved by less than the convergence tolerance since its last evaluation. With ``bypass=1`` the ramp takes the same time points and iterations (32,877 points at tt against 32,811) in 37% less time, and it is kept.

   =====================================================  =====================  ========================================
   Ramp setting, each with KLU, on this revision's        CPU-minutes            Against reltol = 1e-4 with no step
   circuits with the extracted array                      tt, ss, ff             limit, every comparison instant and code
   =====================================================  =====================  ========================================
   reltol 1e-4, no step limit (the reference)             18.4, 18.6, 16.6
   reltol 1e-4, xtrtol 30, TMAX 200 ps                    8.0, 9.9, 7.1          0.010, 0.008, 0.016 LSB, same codes
   reltol 1e-4, xtrtol 30, TMAX 200 ps, bypass (kept)     5.19, 5.21, 5.07       0.0096, 0.0104, 0.0153 LSB, same codes
   the same with chgtol 1e-13                             4.0 at tt              same codes at tt; not compared further
   the same with chgtol 1e-12                             3.0 at tt              MSB of the calibration flipped
   the same with xtrtol 40                                4.89, 4.94, 4.72       0.0110, 0.0095, 0.0183 LSB, same codes
   the same with xtrtol 50                                4.32, 4.63, 4.37       0.0132, 0.0182, 0.0229 LSB, same codes
   reltol 1e-4, xtrtol 20, TMAX 200 ps                    8.9, 9.0, 8.1          0.007, 0.008, 0.009 LSB, same codes
   reltol 3e-4, TMAX 200 ps                               10.6 at ss             0.007 LSB, same codes
   reltol 1e-3, TMAX 200 ps                               6.8, 7.6, 6.5          0.019, 0.012, 0.043 LSB; codes moved at ss
   reltol 1e-4, xtrtol 100, TMAX 200 ps                   7.2 at ss              64 LSB
   =====================================================  =====================  ========================================

   These runs were ``signoff sim`` of copies of the ramp deck with the settings in its control block, with other simulations sharing the machine, so the CPU times are higher than on an idle one; the bypass row is ``make`` of the tolerance runs and ``python3 -m firma.tolerance ramp`` in such a copy, with eight runs side by side on 8 cores, and its reference is the deck's own reference branch, the default Sparse 1.3 solver at reltol = 1e-4 with no step limit (19.3, 19.4 and 18.4 CPU-minutes in that batch); the xtrtol 40 and 50 rows were compared with the same reference runs, six runs side by side. Against the reference's cmp_margin at ss, 1.231 ns, the kept setting reads 26 ps more, xtrtol 40 35 ps and xtrtol 50 79 ps, so xtrtol stays at 30, which meets the budget. At tt alone, with two runs side by side, the ramp took 4.6 CPU-minutes with bypass and 7.3 without. p agreed within 0.03 units in every run that kept its codes.

   The power bench has no XSPICE device, so trtol sets its truncation limit. It now saves the top plates and the comparator's clock as the ramp does, and ``make tolerance_power`` holds its top-plate difference at every comparison instant, read in nominal steps of 2.4 V / 1024, to 0.1 LSB, its codes to the reference's and its power to 2%. Against the reference, KLU-free at reltol = 1e-4 with no step limit (0.301827 mW, codes 642, 271 and 871, 29.7 CPU-minutes):

   =====================================================  ============  ===========  ==========================================
   Power setting, each with KLU, reltol 1e-4 and a        CPU-minutes   power_mw     Against the reference
   200 ps step limit, at tt                                                          
   =====================================================  ============  ===========  ==========================================
   trtol 30                                               8.8 to 10.1   0.302179     +0.12%, same codes (plates not saved)
   trtol 30, bypass                                       6.55          0.302266     +0.15%, 0.0058 LSB, same codes
   trtol 30, bypass, chgtol 1e-13                         5.08          0.301219     -0.20%, 0.0224 LSB, same codes
   trtol 50, bypass                                       5.34          0.302005     +0.06%, 0.0084 LSB, same codes
   trtol 70, bypass (kept)                                4.97          0.301683     -0.05%, 0.0115 LSB, same codes
   trtol 100, bypass                                      4.76          0.300952     -0.29%, 0.0202 LSB, same codes
   trtol 50, bypass, chgtol 1e-13                         4.7           0.305338     codes 644 and 272 for 642 and 271
   =====================================================  ============  ===========  ==========================================

   The bypass rows are ``make build/tolerance/power`` in copies of the deck with three to five runs side by side, compared by ``python3 -m firma.tolerance power`` with one reference run; the last row was ``signoff sim`` of such a copy, before the deck saved its top plates. trtol = 70 is kept rather than 100 because the ramp at the same truncation limit of 100 flipped its MSB at ss, and the power bench runs at tt alone. The whole CI run's CPU time is recorded in the README.

   With the routed controller in place of Yosys's netlist (153 cells against 95, with the clock tree, and 155 wire capacitors), the kept setting took 7.3 CPU-minutes in analysis in two ``signoff sim`` runs, over the budget of 6, and ``make tolerance_power`` still held: 0.450073 mW against the reference's 0.449984 mW (+0.02%, reference 42.2 CPU-minutes), the largest top-plate difference 0.0150 nominal LSB over 40 comparisons, and the codes 642, 271, 871 and 871 in both. No setting was changed for the larger netlist, so the power bench's CPU time stays open. On the final routed controller (64 registers and its clock network) the deck took 8.2 CPU-minutes and gave 0.51179 mW, but the reference run of ``make tolerance_power`` stopped at the power bench's 50-minute limit after about 50 CPU-minutes, so the comparison on that netlist was not made.

   With these settings, a clean-clone ``bash .ci/run`` of 6621e52, which let sign-off run eight simulations side by side on 8 cores, took 59.3 CPU-minutes, but its ramps took 5.6 to 6.2 CPU-minutes each (analysis time) and its power bench 5.4: with every core busy, the shared cache and memory slow each run. The ramps at tt, ss and ff and the power bench run four side by side, as the budget was measured, took 4.5, 4.6, 4.3 and 5.0. ``make signoff`` now runs at most four simulations side by side, and the clean-clone run of 0b80adf took 49.9 CPU-minutes in 947 s, with ramps of 4.6 to 5.1 CPU-minutes and a power bench of 4.8.

Sampling switch
---------------

Boost capacitor's bottom plate pulled below vss
   The bottom plate was released while the gate was still taking charge from the boost capacitor, and went about 0.6 V below vss at turn-on. A late copy of the hold phase now releases it about 0.6 ns after sample rises, with a 4 um pull-down.

Discharge cascode over vdd
   The discharge node fell before the gate, putting 1.13 to 1.16 vdd across the cascode at ss with vin at 1.2 V. The hold phase now rises about 0.3 ns after the bottom plate's, so the bottom plate pulls the gate down by vin first, the cascode is 6 um wide, and a PMOS clamp holds the discharge node at vdd while sampling.

Channel stress over vdd on the switch's control edges
   switch_channel_stress read 1.045 to 1.061 of vdd in the first cut. The largest pair was hold against vss at ss: sample's rising edge lifted hold 0.1 V above vdd through the gate-drain overlap of its inverter, whose 0.5 um pull-up was too weak to hold the node. Three attempts are recorded, each from ``signoff sim`` of the switch bench on the schematic at tt, ss and ff.

   1. First cut: 1.054, 1.061 and 1.046.
   2. The bench loaded the sample buffer with one switch, where the converter's buffer drives both. With the other side's switch and array added to the bench, the kit buffer's own overshoot on sample fell from 86 mV to 53 mV, and the figure to 1.049, 1.057 and 1.043. The bench keeps the second switch.
   3. The hold inverter's pull-up was shortened from 0.5 um to 0.25 um, which brought the hold overshoot to about 45 mV with gate stress, Ron and droop held: 1.028, 1.033 and 1.035. A 0.15 um pull-up raised the figure to 1.079 at ss, because hold then leads the discharge node again. A MOS capacitor on hold cut its overshoot further but upset the switch's timing (with the 8 um switch, droop five times larger at 1 um2 of gate, and a hold that no longer held at 4 um2), so it was not kept.

   What remains is the kit buffer's own overshoot on sample (about 55 mV past either rail at ss) at the gates of the input devices, and the same effect on every node that a device holds through a finite on-resistance: a fast edge couples through the gate-drain overlap by about Cgd dV/dt Ron. A slower edge makes that smaller but never zero, so a device whose gate swings from rail to rail always reads slightly over 1.0 of vdd. The row stays pending with its best figure, 1.035 of vdd at ff.

Sampling switch over 150 ohm when hot
   At the ss and 125 C crossing the 8 um switch read 231 ohm at vin = 1.2 V, and 161 ohm at ff with 1.71 V and 125 C. The switch was widened to 13 um, which reads 134 and 111 ohm there and 79 ohm at ss and -40 C.

Switch bench stalled at the first pulse period
   ngspice stopped with a time step too small at the first edge. The bench caps the step at 100 ps.

Comparator
----------

Input pair starved at ss
   At L = 0.3 um the PMOS threshold is 1.08 V at ss and -40 C, and no decision came within 3 ns. The pair uses L = 0.15 um (threshold 0.85 V).

Decision too slow at ss
   The first cut took 1.39 ns. The pair was widened to 16 um and the tail to 24 um, giving 1.08 ns. Wider latch or NOR devices made it slower, and a 24 um pair raised kickback to 0.25 mV.

Noise operating point in triode at ff
   Holding only the latch outputs left the input pair in triode at ff, with gm/Id near 2, and read 3.3 to 4.8 mV. The drain nodes of the pair are held at their mid-integration voltages too.

Mid-integration before the tail conducted
   With T_int taken from the comparator's clock pin, mid-integration fell before the tail device turned on. T_int now starts at the tail's gate, which shortens it and widens the noise band, so the estimate errs high.

Held outputs 8.9 mV apart at ss
   The noise bench's transient used 1 mV of input, so the outputs had already split at mid-integration. It uses 0.1 mV, only to break the symmetry.

Comparator clock timed on invalid delay-cell models
   The comparator's clock passed the kit's clock gate and five dlygate4sd3_1 cells, whose 0.5 um hvt PMOS has invalid parameters at ss and -40 C in the combined models. The path read 1.37 ns at ss where the classic models give 2.75 ns, and both comparator benches used only two of the cells. The clock now passes the kit's gate and a chain of the project's own regular-vt inverters, which the converter and both benches share.

Clock delay set by the wire estimate
   The first chain used 0.42 um slow devices, and the 1 fF wire estimates on its nodes added 0.3 ns to 1.1 ns at ss. The slow devices are now 1 um wide and 0.6 um long, so twice the estimate adds 15%.

Measure at the end of the run
   A ``find ... at=`` at the last time point found nothing, which voids the run. The transient is run to 1.05 periods.

Regeneration time constant read from the latch's own offset
   A plain slope of decision time against ln(1/vin) over 100 uV to 1 uV read 46.5 ps at ss, because below about 20 uV (ss) to 490 uV (ff) the decision time stops growing. The SR latch's held state loads lp and ln unequally, which acts as an input offset that favours a change of state. The bench now times the StrongARM output with the latch in each state at 1 mV and 3 mV, solves for that offset (latch_offset_uv) and takes tau_regen_ps against ln(1/(vin + offset)), which gives 120.6 ps at ss. The same deck at reltol = 1e-6 and a 1 ps step gave the same times within 0.5 ps.

Clock path stretched by the bench's own load
   Nine comparator clock leaves on one kit clock buffer moved clock_path_ns at ss from 1.134 to 1.160 ns. Every further pair of cases has its own clkbuf_4.

Capacitor array and driver bank
-------------------------------

Settle bench stalled on the bond wires
   Trapezoidal integration rang on the bond-wire inductors and the step fell to about 10 fs at the sample edge. The bench uses Gear integration.

Overlap current read zero
   ngspice gives a BSIM4 device's drain current as a magnitude. Each level's current into the plate now takes its sign from the level voltage against the plate voltage.

Sub-circuit parameters refused
   A .param inside a sub-circuit fails under ngspice's hsa compatibility mode, which the sign-off runs use. Widths are written as expressions on each instance through width-parameterised switch sub-circuits.

Capacitor array layout
----------------------

Bit weights set by the tracks beside each unit
   The first drawing strapped the bottom plates on met2 tracks that ran the length of each row. The fringe of every top-plate square reached the tracks left open in the gap beside it, and in the two centre rows that gap holds five bits' tracks where every other row holds one. The extraction gave bit 4 a weight of 15.947 and bit 8 one of 256.044 units. Each unit now has a met2 tile of its own under its plate and over the gap beside its square, and the row tracks run in met1 beneath the tiles, which brought every bit within 0.013 units of its ideal weight.

Spare unit left floating
   The vss collector was drawn 0.26 um wide, under the 0.28 um that Magic's via2 needs, so Magic wrote no cut for the via that joins it to the ring. DRC reads the GDS, where nothing was left to flag, and LVS drops the spare as a shorted dummy, so both passed with the spare, its track and the collector floating. It showed as a net that is no port in the extracted netlist. The collector is now 0.3 um wide, and the weight measurement refuses any netlist with a floating net.

Layout build passed after a script error
   Magic prints a Tcl error in a batch script and still exits with status 0, so a broken script left the previous GDS in place and the build went on. The build now removes build/layout first and requires the line that the script prints after it has written the GDS.

Array configuration refused with an area row alone
   Sign-off reports an error for an analog configuration whose binding rows are not measured by a bench, and the area is a figure of the layout. The array got a bench that drives each port of the extracted netlist in ngspice at every corner and prints each bit's weight and the top-plate parasitic, and a row on the largest weight error.

Real-number model
-----------------

Model sine leaked into the bins beside it
   The model's clock ran on Icarus's 1 ps grid, which rounded the half period of 3.8462 ns to 3.846 ns, while the sine's frequency was computed from the exact 130 MHz. Over 4,096 conversions the sine drifted by 0.08 of a cycle against the record, and the ideal model read 16.7 dB of SNDR. The sine's frequency is now taken from the period as simulated, and the ideal model reads 60.95 dB at -1 dBFS, within 0.01 dB of 6.02 N + 1.76 - 1.

Every model code one conversion late
   At time zero sample goes from unknown to 0, which Icarus takes as a falling edge. The model converter testbench counted it as a sampling and moved to its second input before the first conversion. Falling edges of sample now count only once reset is released.

Switch deck's measures read as simulator errors
   The model bench failed every block run whose log held a line starting with "error", and the switch deck measures error1 to error3. Only ngspice's own message forms (error:, error on, error in) now fail a run.

Controller image not found in a clone with capitals in its path
   The model bench's transistor ramp named the co-simulated controller by its path in the clone, and ngspice lowers the case of a model's string parameters. In a clone under /tmp/ci.Yp3Y the controller never loaded, ngspice only warned, and the ramp ended with no conversion at every corner. The bench now copies the image into each run folder under a lower-case name, as sign-off does for its own decks, and fails a run whose log says that a file could not be opened.

Model bench over its CPU budget
   The first model bench took 7.6 CPU-minutes at tt, of which the settle deck took 1.2 and two offset searches over -40 to +40 mV took 1 more. The model needs only the settle deck's step ratio, residue and reference shift, which agree at a 20 ps step limit (step ratio to five digits, residue ratio within 2e-6, reference shift within 2 uV at tt), so it runs that deck at 20 ps. The nominal offset is searched over 5 mV of either sign and the drawn one over 20 mV, both in 0.5 mV decisions.

Model two to three LSB off the transistors on a sine
   The model held its input one RC early with no turn-off delay. A delay measured on bottom plates driven by an ideal source still left 3.0 LSB (about 0.24 ns) at ss, because once the sampling current stops the bottom plates return to vcm through their drivers and the floating top plates follow. The switch bench now measures the delay on the converter's own sampling network (array, drivers at vcm, board vcm, comparator in reset), which left 0.26 LSB on the sine at ss.

Model tables refused by Icarus
   Icarus reserves the word table, and supports neither unpacked arrays as function ports nor arrays of queues. The model reads each table through a scalar function of its own and keeps one queue a column.

Model curves stopped at their first record
   ``make curves`` gives the model's longer records a folder relative to the project, and each Icarus run starts in that folder, so vvp could not find the compiled model. The folder is made absolute before the model is compiled.

Controller flow
---------------

Clock back at 50% duty after global routing
   The stock flow's global-route step writes a reference SDC and then defines the clock again with its period alone, so every later step and the flow's own final report timed the controller at 50% duty instead of 48%. The flow now reads the constraints again at the end of that step (POST_GLOBAL_ROUTE_TCL), which restores the waveform before the routed SDC is written.

cmp through the kit's mux2
   Synthesis loaded each decision register through a mux2, which took 0.70 ns from cmp at the slow library (mux2_4 after repair) and left the cmp paths 0.24 ns short of the falling edge. With the mux2 and mux2i cells kept out of the flow, synthesis builds the same load from nand and o21ai gates, and the cmp paths met with 0.17 ns to spare at the slow library (0.09 ns after the smaller clock buffer below).

Outputs over ctrl_delay at both library corners
   In the first cut 30 of the 31 outputs missed their budget after routing, at the slow library by 0.003 to 0.126 ns for those that come straight from a register and by 0.202 ns for sample, and at the fast library by up to 0.045 and 0.063 ns. At ss_n40C_1v60 the flow's clock tree put two buffers in every path and reached the registers' falling edge 0.72 ns after clk, and the negative-edge register with reset (dfrtn_1) took 0.85 ns or more to its port. act and dec missed most because each register also drove next-state logic, and sample, an AND of a rising-edge and a falling-edge register, lost 0.28 ns more in the AND. Behind all of it are the decision registers. cmp settles 0.35 ns before the falling edge at the port, so their clock must come late enough for cmp to pass an inverter and an o21ai and meet setup, and early enough for their own outputs to make ctrl_delay. Three attempts are recorded, each from ``python3 flow/bench.py`` on the routed layout of ``make flow``.

   1. One clock buffer. With clkbuf_16 as root and tree buffer the tree builder still made a root and four leaves (-0.230 ns at the slow library), because it builds an H-tree of at least two levels over this spread of registers and clusters sinks only above 200 of them. The flow now takes the leaf buffers out after the tree is built, so one clkbuf_16 drives all 36 registers and reaches their falling edge 0.41 ns after clk. Every register output then met at the slow library (act[0] by 0.077 ns) and sample missed by 0.024 ns, but the cmp paths, with 0.24 ns less clock latency, missed by up to 0.120 ns. Result: -0.120 ns at the slow library (cmp to dec[5]) and -0.017 ns at the fast one (sample).
   2. Registers at the ports drive nothing else. act, dec and data each got a copy for the next-state logic. The 64 registers on one clkbuf_16 slowed its rising edge to a 0.37 ns slew, which set back sample, and the rising-edge registers that the port budgets count from fell about 0.15 ns behind the falling-edge ones, which took as much from cmp's time. Each gate after cmp also loads two registers now. Result: -0.182 ns at the slow library (cmp to dec[4]) and -0.071 ns at the fast one (sample).
   3. Rising-edge registers on an inverted clock. With dfrtn_1 kept out of the flow, synthesis maps the falling-edge registers to dfrtp_1 behind an inverter, with about 0.09 ns less setup time and clock-to-output delay at the slow library. The flow builds the network below the root buffer itself: one clkinv_16 for the falling-edge registers, clkinv_2 and clkinv_4 for the rising-edge ones, which arrive within 0.01 ns of the falling-edge ones at both libraries, and the two registers of sample straight from the port. Repair's setup margin went from 0.05 to 0.2 ns. Result: -0.019 ns at the slow library (cmp to dec[3] through an o31ai_4) and -0.008 ns at the fast one (dec[1], with act, data, cmp_en and valid 0.003 to 0.007 ns short). sample meets by 0.286 and 0.099 ns, and every output at the slow library by 0.034 ns or more.

   What is left is the decision registers' window. At the slow library cmp needs their clock about 0.6 ns after clk, and at the fast library their outputs need it under about 0.23 ns, while the clock cells' delays differ by a factor of 2.5 to 3 between the two libraries. A clock of its own for each decision register and for data, rising at the falling edge of their cycle, would let cmp reach them through no logic. Synthesis merged such a NOR of clk into the cycle decode, so it needs a cell kept apart from the logic, and it is not built. The row stayed pending with the third attempt's figures.

   The fix is that clock. A kept clkinv_16 on the clk port, ahead of the tree's root buffer, feeds one kit clock gate (dlclkp) for each decision register, a twin for its act register and one for D0, each enabled for the one falling edge of its cycle, so cmp reaches every D pin through no logic. Three cuts were taken through ``make flow`` and ``python3 flow/bench.py``.

   1. clkinv_8 and dlclkp_1, with data[9:0] on one dlclkp_2 that drove ten registers at a 0.47 ns slew: -0.616 ns at the slow library and -0.187 ns at the fast one.
   2. clkinv_16 and dlclkp_2, with a dlclkp_4 for data: -0.365 ns at the slow library. cmp drove 19 D pins (decision registers and their copies) at a 0.65 ns slew, which took 0.071 ns of cmp's setup.
   3. The copies of dec dropped, data[9:1] loaded from dec on the falling clock of the tree, and data[0] alone on its gate: met by 0.077 ns at the slow library and 0.018 ns at the fast one.

Gated clocks rebuilt by the tree builder
   TritonCTS cloned the gates' inverter once for each gate, added delay buffers on the root net, and stopped with ODB-0370 on cells marked dont_touch. The gates are released before clock tree synthesis (flow/pre_cts.tcl), flow/post_cts.tcl removes every buffer but the root and merges the clones into one inverter on the port, and the gated clock nets are marked dont_touch afterwards. Keeping the gate instances too stopped repair from buffering an enable.

Planted raw reset repaired into meeting
   With rst_n changing only at the clock edges (an input delay of 0), hold repair put 2.7 ns of dlygate4sd3 on the planted register's raw reset pin, and it then met recovery and removal. rst_n now arrives anywhere from 0 to one period after either edge, which no delay can meet at both ends, and the synchroniser's two registers keep the only exceptions.

Register copies merged by synthesis
   Yosys merged each copy of act, dec and data with the equal register at its port, and the flow then drove the port through a buffer. A keep attribute on the copies' variables kept the wires but not the registers. The falling-edge always block now carries the keep attribute, and the routed netlist holds all 64 registers.

Port budgets shifted by an unbalanced clock
   The first cut of the third attempt clocked the falling-edge registers through one clkinv_16 behind the root buffer, 0.23 ns after the rising-edge ones, and every output missed by up to 0.437 ns. The port budgets count from the rising-edge register nearest the mean arrival, and the mean sat with the falling-edge majority. The rising-edge registers now have two inverters of their own, which put them within 0.01 ns of the falling-edge ones.

Port read from a comment of the RTL
   The routed netlist writer takes the port order from rtl/sar_ctrl.sv and read the words "output register" in a comment as a port declaration, so ``make routed`` stopped with different ports in the RTL and the netlist. The comments were reworded.


Leaf layouts
------------

Comparator clock slower on its extraction
   The delay chain's inner nodes carry 3.0 to 3.6 fF of guard ring, gate bridge and metal2 against the 1 fF each that the schematic had estimated, and the comparator fired 1.60 ns after clk at ss where the converter had been verified at 1.2 ns. The four slow devices were shortened from 0.6 to 0.4 um, which gives 1.185 ns on the extraction.

Kit cells rewritten by Magic
   A bare ``writeall force`` in the clock's layout script also wrote the kit's dlclkp_1 and tapvpwrvgnd_1 views back into the PDK. Their drawing layers were compared with the kit's GDS afterwards and agree. The script now points each generated cell at the build folder and names those cells alone in ``writeall``.

Generator moves the diffusion
   With gate contacts on one side only, the MOS generator moves the diffusion 0.155 um down in an nfet and 0.18 um up in a pfet, and a drain via placed on the nominal centre left a met1 notch. The scripts take their landmarks from the moved centre.

Comparator input pair in an ABBA row
   dip and din extracted 0.7 fF apart, and the +1 mV case decided wrong at ss. The drains faced different neighbours, and the clkb rails coupled into the outer columns of dip alone. The pair is drawn as a cross quad whose two halves are mirror images.

Residual imbalance of dip and din
   With the cross quad, dip still extracted 0.02 fF above din, and at ff the 100 uV decisions went wrong. The inputs swap tracks at the axis, and a short metal2 trim under the lower shield brings the two within 0.0001 fF.

Latch state offset from the latch's gate columns
   The gate columns of xsr_np1 and xsr_nn1 ran 0.22 um beside the outp and outn columns for about 3 um. The gates jog off the columns just above their row.

Slow switch turn-off from the hold wiring
   9 fF on hold put the switch's turn-off delay at vin = 0 at 0.57 ns at ss. Grouping hold's four devices brought it to 0.38 ns, and xinvp at l = 0.15 um to 0.20 ns.

Switch gate held by pass_control
   On the first extraction pass_control coupled to gate and boost_bottom and held xpass on after turn-off, the gate stayed up for about 15 ns and the droop read 0.1 mV at ss. The track order and the positions of the links keep those drops short and apart.

Input coupled into the held top plate
   vin coupled 3.65 fF into vout through the main device's strips and the tracks above them. vout takes the first track and the strip metal of the main device is shortened, which leaves 1.77 fF.

Capacitor top plate near other metal3
   capm.11 failed where the boost capacitor's top plate lay within 1.34 um of other metal3 tracks. The capacitor sits 1.4 um below the lowest track, with both plates taken up on metal4.

Converter benches slower on the extracted leaves
   With the comparator, its clock and both switches extracted, the clean-clone CI run of 9a73607 took 130.8 CPU-minutes, over its 120, with four simulations side by side. Its ramps took 4.8 to 6.0 CPU-minutes of analysis where the schematic leaves' took 3.9 to 4.6, the power bench 8.5, and the comparator offset deck, then a coarse ramp of 1 mV a decision over 40 mV of either sign and two fine ramps of 80 decisions, about 1 CPU-minute in each of its ten runs. The settle deck now steps at 20 ps, which at tt, ss and ff put msb_settle_ns, its early and late cases within 10 ps of the 5 ps run (2.3590 against 2.3579 ns at ss, 2.3693 against 2.3780 ns for the late case), vref_error_mv within 2 uV, and the overlap currents equal, in about 25 s a case where 5 ps took 90 s. The offset deck's coarse ramp reaches 5 mV of either sign without mismatch (20 mV for the model's drawn offset, 40 mV in `make offset`) and its fine ramps take 40 decisions of 100 uV, which read the offset at tt 0.170 mV against 0.145 mV in 26 s against 60 s. Sign-off runs two simulations side by side rather than four.
