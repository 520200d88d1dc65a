# FIRMA

FIRMA is a 10-bit, 10 MS/s fully differential SAR ADC hard macro in SKY130 for the digital control loop of a multiphase buck controller. It samples a 2.4 V peak-to-peak differential input on the top plates of two binary-weighted MIM arrays (511 units a side, no split bridge) and resolves it with merged capacitor switching: the first comparison is made on the sampled charge, and each later decision moves one bottom-plate pair from Vcm to Vref or ground, so the comparator's input common mode stays at Vcm. A synchronous controller on sky130_fd_sc_hd runs from a 130 MHz clock and takes 13 cycles a conversion (2.5 sampling, 10 comparisons, 0.5 reset). The comparator is fired about 1.2 ns after each rising edge at ss by comparator_clock, the kit's clock gate followed by a chain of the project's own inverters, so that the array settles in the low half plus that delay. The capacitor array is drawn in Magic and simulated from its extraction.

```
            bootstrap_switch         cap_array                      comparator
vinp ───────[ S ]───────── top_p ──┬──||── bot_p8..0 ──┐      ┌──────────────┐
                                   └──────────────────────────►│ inp     outp ├──► cmp
vinn ───────[ S ]───────── top_n ──┬──||── bot_n8..0 ──┤      │ inn     outn │
                                   └──────────────────────────►│     clk      │
                                                        │      └──────▲───────┘
                                          driver_bank ◄─┘             │ comparator_clock
vref, vcm (bond wire) ──────────────────►  (three-level TGs, decoupling)
                                            ▲ act[8:0], dec[8:0]
clkin (bond wire) ──► clock buffer ──► sar_ctrl ──► sample, cmp_en, data[9:0], valid
```

## Results

The figures below come from one clean-clone `bash .ci/run` of revision bbcaa2f, whose sign-off runs (`signoff run signoff/cap_array.toml` and `signoff run signoff/firma.toml`) write build/signoff/NAME/spec/table.md and keep each run's log. The capacitor array is simulated from its Magic extraction, capacitance only. Every other block is the schematic of spice/ with estimated wire loads, and the model rows come from the real-number model on parameters from those netlists at the same corner. doc/datasheet.rst gives the same figures as a datasheet. Rows not met are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| ramp_tt: largest ramp code error after the endpoint fit | at most 1 LSB | 0 | | | met |
| ramp_corners: the same at every corner, extracted array | at most 2 LSB | 0 | 0 | 0 | met |
| cmp_margin: smallest time from a decision to the registering edge, less 0.35 ns setup | at least 0.3 ns | 2.033 | 1.257 | 2.292 | met |
| gain error of the ramp against 2.4 V full scale, untrimmed | reported | +1.84% | +1.48% | +2.26% | |
| offset_mismatch: converter offset, five fixed-seed mismatch samples at tt | reported (stretch) | 2, 3.5, 2, -1 and -2 LSB; 3 sigma about the mean from -6.0 to +7.8 LSB | | | |
| settle_msb: MSB settled to 0.5 LSB, extracted array | at most 3 ns at ss | 1.83 | 2.35 | 1.58 | met |
| settle_vref and settle_vcm: references at the comparison instant | at most 1 mV | 0.141, 0.018 | 0.169, 0.010 | 0.005, 0.011 | met |
| comparator_delay: decision at 1 mV | at most 1.5 ns | 0.537 | 1.046 | 0.404 | met |
| comparator fires after clk rises (clkb at vdd/2) | 0.55 to 2.06 ns at ss | 0.936 | 1.203 | 0.815 | |
| comparator_noise: input-referred noise, an estimate from .noise | at most 0.8 mV | 0.292 | 0.186 | 0.632 | met |
| power: vdd, vref and vcm at 10 MS/s, routed controller | at most 1.2 mW | 0.512 | | | met |
| switch_ron: Ron at vin = 1.2 V | at most 150 ohm at ss | 79.4 | 79.5 | 95.5 | met |
| switch_droop: held top plate over 80 ns | at most 0.23 mV at ff | 0.0002 | 0.0010 | 0.0020 | met |
| switch_gate_stress: main switch's gate against either terminal, over vdd | at most 1.0 | 0.882 | 0.898 | 0.880 | met |
| switch_channel_stress: every device of the switch, over vdd | at most 1.0 | 1.028 | 1.033 | 1.037 | missed after three attempts, pending |
| sndr_model: SNDR, 4.9 MHz at -1 dBFS (model) | at least 55 dB at ss | 59.74 | 60.11 | 57.97 | met |
| sfdr_model: SFDR (model) | at least 66 dB (stretch) | 77.3 | 77.1 | 75.5 | met |
| dnl_model: largest DNL, extracted unit mismatch (model) | at most 0.5 LSB at ss (stretch) | 0.33 | 0.29 | 0.43 | met |
| model_agreement: largest code difference on the ramp, model against transistors | at most 1 LSB | 0 | 0 | 0 | met |
| logic_bench: failed checks of the controller's self-checking bench | at most 0 | 0 | | | met |
| logic_checked: conversions checked against the model | at least 1,024 | 1,047 | | | met |
| logic_reset: outputs unknown after reset | at most 0 | 0 | | | met |
| flow_violations: routing violations of the controller's flow | at most 0 | 0 | | | met |
| flow_setup_slack: worst setup slack, slow and fast libraries | at least 0 ns | -0.019 (slow), -0.008 (fast) | | | missed after three attempts, pending |
| flow_hold_slack: worst hold slack, slow and fast libraries | at least 0 ns | 0.960 (slow), 0.292 (fast) | | | met |
| cap_array area, drawn with its dummy ring | at most 28,900 um2 | 22,695 | | | met |
| cap_array weights: largest bit weight error, extracted | at most 0.1 LSB | 0.013 | 0.011 | 0.016 | met |

The logic and flow rows have no corner of their own and are reported at tt. The converter ramp's eight codes are 66, 193, 320, 447, 576, 703, 830 and 957 at every corner, the code centres aimed at. The gain error is the top-plate parasitic and the 511/512 ratio, as the transfer floor(v / w) + 512 with w = 1.2 V / (511 + p) predicts. The offset samples move every code together (66 to 957 become 68 to 959 in the first sample and 64 to 955 in the fifth), and the second sample also reads 0.71 LSB after the endpoint fit.

The power figure counts vdd, vref and vcm over three conversions after start-up (0.5118 mW: vdd 0.4774 mW, vref 0.0352 mW, vcm -0.0008 mW). Its controller is the flow's routed netlist at transistor level (Controller flow), with its clock network and each net's extracted wire capacitance to vss. Yosys's netlist of the earlier controller, which had no clock tree, no wires and 36 registers where the routed one has 64, gave 0.3017 mW in the CI run of 0b80adf.

### Top-plate parasitic

The ramp calibrates p on the converter's own MSB step in its first conversion, held once the sampling switch is open and again as the comparator's clock rises for D8. The settle bench gives p from its step ratio, 256 / (511 + p). Both are from the same CI run.

| p (units of the mean unit) | tt | ss | ff |
|---|---|---|---|
| ramp calibration | 10.44 | 8.56 | 12.56 |
| settle bench, from step_ratio 0.49101, 0.49258, 0.48898 | 10.37 | 8.71 | 12.54 |
| difference | 0.07 | 0.15 | 0.02 |
| array alone, extracted (array bench of signoff/cap_array.toml) | 6.91 | 5.79 | 8.31 |

The rest of p is the comparator's input pair, the sampling switch and the wiring outside the array.

### Capacitor array layout

![capacitor array](doc/cap_array.png)

layout/cap_array.tcl draws the array from the kit's cap_mim_m3_1 generator in 168.86 x 134.40 um (22,695 um2). Each half holds 16 x 32 units at a 5.0 x 4.0 um pitch, and the two halves are mirrored about the centre line inside a ring of dummy units with both plates on vss. Bits 5 to 8 take whole pairs of rows placed symmetrically about the centre of their half, bit 4 sits at the ends of the two centre rows, and bits 0 to 3 with one spare vss unit sit in the middle. Every unit has a met2 tile of its own under its plate, strapped to its bit's track on met1 beneath, and the top plates run on met4 that crosses no bottom-plate route. The picture is drawn by scripts/layout_png.py (`make png`).

Extracted weights at tt, in units of the side's mean unit (10.24 fF), the same on both sides (`make weights`, and the array bench of the CI run):

| Bit | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|---|---|
| ideal | 256 | 128 | 64 | 32 | 16 | 8 | 4 | 2 | 1 |
| extracted | 255.9998 | 128.0038 | 64.0024 | 32.0029 | 16.0004 | 8.0040 | 3.9868 | 1.9982 | 1.0017 |

Bit 2 is 0.013 units low because one of its units sits beside the spare. The extraction carries no wire resistance. The planted fault (tests/cases/faults/cap_array_bit3_unit_on_bit2.patch, one unit of bit 3 strapped to bit 2) is caught by the array's LVS in every CI run.

### Crossings and duty cycle

Each block's shortest bench was run once at the crossings of the specification's ranges, by `signoff sim studies/crossings.toml BENCH --corner CROSSING --samples 0` on revision 01f31e6 (the switch on 4d757b4), whose leaves this revision keeps. The switch and settle decks have since gained measurements for the model, and their earlier figures at tt, ss and ff are unchanged in the CI run. The settle bench holds the extracted array.

| Figure | Limit | ss, 125 C | ff, 1.71 V, 125 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|
| settle_msb (ns) | at most 3 | 2.14 | 1.64 | 2.15 | 2.28 |
| settle_vref, settle_vcm (mV) | at most 1 | 0.100, 0.012 | 0.009, 0.012 | 0.043, 0.003 | 0.055, 0.022 |
| comparator_delay (ns) | at most 1.5 | 0.659 | 0.476 | 1.047 | 0.404 |
| comparator_noise (mV) | at most 0.8 | 0.334 | 0.526 | 0.186 | 0.631 |
| switch_ron at 1.2 V (ohm) | at most 150 | 134.2 | 110.5 | 85.6 | 91.8 |
| switch_droop (mV) | at most 0.23 | 0.023 | 0.001 | 0.024 | 0.001 |
| switch_gate_stress | at most 1.0 | 0.892 | 0.878 | 0.873 | 0.897 |
| switch_channel_stress | at most 1.0 | 1.040 | 1.033 | 1.033 | 1.038 |

The first cut of the switch read 231 ohm at ss and 125 C and 161 ohm at ff with 1.71 V and 125 C, and was widened from 8 to 13 um (Design failures, Sampling switch). switch_channel_stress misses at the crossings as at the corners.

`make duty` ran the ramp at ss with the clock at 48% and 52% duty on revision 0aaf4cf, at reltol = 1e-4 with no step limit (SIGNOFF PASS of studies/duty.toml, extracted array):

| Duty | max_error_lsb (at most 2) | cmp_margin_ns (at least 0.3) | p (units) | codes |
|---|---|---|---|---|
| 48% | 0 | 1.070 | 8.61 | 66 to 957, every code centre |
| 52% | 0 | 1.388 | 8.52 | 66 to 957, every code centre |

### Offset

`make offset` ran the comparator offset bench (a slow differential ramp of 0.5 mV a decision at the array-loaded inputs, the input at which the decision flips) over 30 fixed-seed mismatch samples at tt on revision 0aaf4cf. signoff gives a sigma of 6.78 mV, 2.95 LSB at w = 2.30 mV, with samples from -11.7 to +16.3 mV. The converter's offset over its five samples above has a sigma of 2.3 LSB, which five samples cannot tell from the comparator's 2.95. The array adds no offset at the first decision, which switches no capacitor, and only about 0.2 LSB through the endpoint fit (the MSB transition's sigma with 1.4% a unit). The sampling switches' charge injection differs between the sides by the threshold mismatch of two 13 um devices, a few microvolts. The comparator's own offset is therefore the converter's. The design has no trim, and the offset is reported untrimmed.

### Real-number model

rtl/firma_model.sv models the analog part of the converter between the controller's ports: both sampling switches, both arrays with their drivers and references, and the comparator. In benches/model_converter.sv the controller, rtl/sar_ctrl.sv, closes the loop around it on a 130 MHz clock as it does on silicon, and its codes are taken on valid. Each side holds its input one RC earlier, vin - Ron(vin) C dvin/dt, with C the side's whole capacitance, and each bottom plate moves the top plate by its bit's share of that capacitance as act and dec take it from vcm to vref or ground. At every comparison the pair switched last is still short of its step by the settle deck's residue, and vref and vcm stand off their settled values by the settle deck's shift after the MSB step, scaled to the charge of that pair. The comparator decides on the top-plate difference less its offset.

| Mode | Terms | Used by |
|---|---|---|
| ideal | floor(v / w) + 512 with w = vref / (511 + p), nothing else | the controller's self-checking bench and reset test |
| agreement | p, the extracted bit weights, Ron(vin), the settling residue, the vref and vcm shift, the comparator's offset at the corner | model_agreement, on the transistor ramp's own inputs |
| product | agreement's terms with unit mismatch, kT/C of each side, the comparator's noise at every decision and its offset drawn with the kit's mismatch, all from fixed seeds | sndr_model, sfdr_model, dnl_model |

The model bench (firma/model_bench.py) takes every parameter from runs at its own corner, through the corner's models and the extracted array:

| Run | Deck | Parameter taken |
|---|---|---|
| settle | benches/settle.spice with a 20 ps step limit | p = 256 / step_ratio - 511, the MSB's residue at the comparison instant, the vref and vcm shift |
| switch | benches/switch.spice | Ron at 0, 0.3, 0.6, 0.9 and 1.2 V, interpolated between |
| offset | benches/comparator_offset.spice over 5 mV of either sign | the comparator's offset |
| offset, drawn | the same deck with the kit's mismatch at seed 7, over 20 mV of either sign | the offset of product mode |
| noise | benches/comparator_noise.spice | the comparator's input-referred noise (an estimate from .noise) |
| weights | the array bench's ac deck | the extracted bit weights and the mean unit, for kT/C |
| ramp | benches/ramp.spice | the eight transistor codes and the inputs they were converted from |

Unit mismatch is 2.8% over the square root of the extracted unit's area in um2, 1.4% for the 2 x 2 um unit (Design review, finding 14), drawn for each bit as the sum of its units. The sine is 4,096 samples of 2,007 cycles at -1 dBFS of the nominal 2.4 V full scale, and DNL and INL come from code density on a slow ramp of 20,480 conversions over 103% of the full scale, with INL against the line through the end transitions. SNDR, SFDR and ENOB follow IEEE Std 1241 with no window, and ENOB is referred to the full scale. The settle deck's 20 ps step gives the same step ratio to five digits as its own 5 ps run (Design failures, Real-number model).

The figures below come from the model bench in the clean-clone CI run of bbcaa2f, and the same figures came from the run of 4836a50 and from `signoff sim` runs at each corner.

| Figure (model) | Limit | tt | ss | ff |
|---|---|---|---|---|
| sndr_model: SNDR, 4.9 MHz at -1 dBFS | at least 55 dB at ss | 59.74 | 60.11 | 57.97 |
| sfdr_model: SFDR | at least 66 dB (stretch) | 77.3 | 77.1 | 75.5 |
| ENOB | reported | 9.77 | 9.84 | 9.47 |
| dnl_model: largest DNL | at most 0.5 LSB at ss (stretch) | 0.33 | 0.29 | 0.43 |
| largest INL | reported | 0.50 | 0.40 | 0.55 |
| model_agreement: largest code difference on the ramp | at most 1 LSB | 0 | 0 | 0 |
| p from the settle deck (units) | | 10.37 | 8.71 | 12.54 |
| Ron at 0 V and 1.2 V (ohm) | | 65.7, 79.4 | 62.2, 79.5 | 81.0, 95.5 |
| comparator offset, nominal and drawn (mV) | | -0.21, 7.79 | -0.20, 6.80 | -0.22, 7.28 |
| comparator noise (mV rms, estimate) | | 0.29 | 0.19 | 0.63 |

SNDR is lowest at ff, where the comparator's noise is largest. The agreement mode converts the transistor ramp's eight inputs to the same codes at every corner.

`make curves` runs longer records of the model outside CI. On the parameters of the ss model bench run in the CI run of 4836a50 (`python3 -m firma.model_curves`), a 16,384-sample sine reads 60.12 dB of SNDR and 77.8 dB of SFDR, SNDR stays between 60.07 and 60.16 dB from 27 kHz to 4.9 MHz, a ramp of 64 conversions a code gives 0.195 LSB of DNL and 0.314 LSB of INL, and 20 seeds of the model's own draws give SNDR from 58.77 to 60.34 dB, SFDR from 67.96 to 79.62 dB and DNL from 0.227 to 0.485 LSB. doc/datasheet.rst shows these curves.

### Controller bench

The controller is verified in Icarus around the real-number model in ideal mode with p = 10.4 units, where each code must equal floor(v / w) + 512, clamped to 0..1023, exactly. benches/logic.sv converts 1,028 inputs in an order shuffled from a fixed seed: every code centre from 0 to 1023, the centre one step past each end and 1.25 V of either sign. It compares every code taken on valid with the expected one, holds valid to one clock period between falling edges with one code for each sampling, and follows the sequence after every edge: sample from R0 to F2, cmp_en from F2 to F12 and moving only while clk is low, each act bit rising once and clearing at F12, and each dec bit loaded with its act bit from the decision expected there. benches/reset.sv starts with every register unknown and asserts reset before the first edge, then five more times during conversions: between edges, at a rising edge with release at a falling edge, at a falling edge with release at a rising edge, as a 1 ns pulse while sampling and during the valid strobe. It counts the output bits that are unknown at any clock edge after the first assertion, and checks the three codes after each release, which count in failures and checked_conversions with those of the self-checking bench.

| Figure | Limit | tt |
|---|---|---|
| logic_bench: failed checks | at most 0 | 0 |
| logic_checked: conversions checked against the model | at least 1,024 | 1,047 (1,028 and 19 after resets) |
| logic_reset: outputs unknown after reset | at most 0 | 0 |

The figures come from `signoff sim signoff/firma.toml logic --corner tt --samples 0` on revision baace3f, on the RTL, and both testbenches take 1.5 s (`make logic`). The planted fault tests/cases/faults/sar_ctrl_d0_late.patch retimes cmp through a falling-edge register and loads D0 from it, so every code carries D1 in its last bit. `signoff run signoff/firma.toml --only faults` catches it with 522 failed checks, 513 in the self-checking bench (512 wrong codes, and one for the codes never reached) and 9 in the reset test.

### Planted faults

Each fault is a patch in tests/cases/faults that sign-off applies to a copy of the project, and each must fail the check named beside it.

| Patch | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| cap_array_bit3_unit_on_bit2.patch | one unit of bit 3 strapped to bit 2's track | LVS of the array (signoff/cap_array.toml) | LVS mismatch |
| comparator_tail_tenth.patch | the comparator's tail drawn 2.4 um wide instead of 24 um | comparator_delay | 1.771 ns at ss, against at most 1.5 |
| switch_not_boosted.patch | the boost capacitor's bottom plate held at vss instead of lifted to the input, so the switch's gate stays near vdd | sndr_model at ss | 46.07 dB at ss, against at least 55 |
| sar_ctrl_d0_late.patch | D0 taken from a copy of cmp registered one cycle late | logic_bench | 522 failed checks |

Halving the comparator's tail, the first slip tried, moved the decision at ss from 1.046 to only 1.109 ns, which the row does not catch, so the planted slip is the misplaced decimal point. The switch fault is aimed at the model's SNDR as the specification asks: its bench reruns the switch, settle, comparator and ramp decks on the faulty switch, and the model takes the switch's on-resistance from them.

### CPU time

The clean-clone `bash .ci/run` of revision bbcaa2f took 2,101 s (35 minutes) of wall time on 8 cores and 94.8 CPU-minutes, against 120 for the whole run. Sign-off runs at most four simulations side by side (`make signoff`).

| Run | Count | CPU-minutes each, analysis |
|---|---|---|
| ramp | 3 corners and 5 mismatch samples | 5.1 to 5.8 |
| model bench: its ramp, then the settle deck | 3 corners | 5.3 to 5.4, then 0.4 |
| power, routed controller | 1 | 9.8 |
| settle | 3 corners | 1.1 to 1.5 |
| planted faults (the model bench at ss, the comparator at three corners, the logic bench) | 3 | 558 s of wall time for the three |

The model bench's other decks and its three Icarus runs add about a minute to each corner, which puts it near its budget of 7 CPU-minutes (7.1 at tt in a `signoff sim` run with the other two corners beside it). The power bench is over the budget of 6 CPU-minutes that each converter transient is given. Its routed controller has 64 registers and a clock network where Yosys's netlist had 36 registers and no tree, and the bench took 8.2 CPU-minutes of analysis in a `signoff sim` run beside only its reference run of `make tolerance_power`, 9.0 in the CI run of 4836a50 and 9.8 here, with the other simulations beside it. On the flow's earlier netlist of 36 registers it took 7.3. It is listed in signoff/pending. Every transient runs with ngspice's device bypass, and the ramp and power decks at the tolerances that `make tolerance` and `make tolerance_power` compare with the reference (Design failures, Whole converter). `make tolerance_power` held on the flow's earlier netlist of 36 registers; on the final one its reference run stopped at the bench's 50-minute limit, so that comparison was not made. The flow takes about 3 CPU-minutes (145 s on 3 cores) and the flow bench about a second.

An earlier clean-clone run of 4836a50, whose model bench ran its ramp beside its other decks, took 1,927 s and 99.3 CPU-minutes, with ramps of 6.3 to 7.3 CPU-minutes, because up to eight simulations then ran side by side.

## Controller flow

`make flow` takes rtl/sar_ctrl.sv through the stock OpenROAD flow on the sky130hd platform (flow/run.sh with flow/config.mk and flow/sar_ctrl.sdc) and leaves everything in build/flow. `make routed` then types the routed netlist, clock tree included, out as SPICE with each net's extracted capacitance to vss (build/sar_ctrl_routed.spice), which the power bench simulates. Tap, fill and decap cells have no function and are left out. `make all` builds both, so CI runs the flow once, in about 2.5 minutes on 3 cores.

The flow repairs timing at two library corners at once, and the flow bench times each of them alone:

| Library corner | Liberty | Locked corner | ctrl_delay | Extraction rules in the bench |
|---|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss, 1.71 V, -40 C | 1.6 ns | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff, 1.89 V, 125 C | 0.5 ns | rules.openrcx.sky130A.min.calibre |

The kit's slow libraries at -40 C are at 1.60 V and 1.76 V, and only the first covers the ss corner's 1.71 V. The fast library is the fastest ff library of the kit (1.95 V, and at that supply -40 C is faster than 100 C), so hold met there bounds the ff corner.

The constraints are the same for the flow and the bench:

| Item | Constraint |
|---|---|
| clk | 7.692 ns (130 MHz), high for 48% of the period, driven by clkbuf_4 |
| derate | 5% early and late on cells and nets |
| cmp | settles 0.35 ns before the falling edge that ends the high half, driven by buf_2 |
| sample, cmp_en, act, dec, data, valid | change within ctrl_delay of the clk edge that launches them, tree and register included, and not before it, each into 5 fF with no buffer between register and port |
| rst_n | asynchronous, released to every register within half a period, with removal not timed |

Every budget counts from the clk port, as in the converter's runs. The SDC sets its port delays with the sign-off tool's at_mean_arrival and adds back the tree's mean latency (mean_clock_arrival). One SDC serves both corners of the flow, so the flow holds the outputs to the ss corner's 1.6 ns, and the 0.5 ns of the ff corner is judged by the bench alone. The flow reads the SDC again after the tree, for the budgets, and at the end of global routing, where it would otherwise lose the 48% duty cycle (Design failures, Controller flow).

The falling-edge registers are dfrtp_1 on an inverted clock, since dfrtn_1 is kept out of the flow. After clock tree synthesis the flow keeps the tree builder's root buffer and builds the network below it (flow/post_cts.tcl):

| Registers | Clock path | Latency, slow | Latency, fast |
|---|---|---|---|
| falling edge | root clkbuf_16, clkinv_16 | 0.639 to 0.646 ns | 0.231 to 0.236 ns |
| rising edge | root clkbuf_16, clkinv_2, clkinv_4 | 0.648 to 0.649 ns | 0.231 ns |
| sample_rise | clk port | 0.111 ns | 0.041 ns |
| sample_hold | clk port, clkinv_2 | 0.185 ns | 0.070 ns |

The rising-edge registers, from which the port budgets count, arrive with the falling-edge ones, 0.021 ns after the mean at the slow library and 0.003 ns at the fast one. The registers at the ports drive nothing else: the next-state logic reads kept copies of act, dec and data, so the routed controller has 64 registers.

The flow bench (`python3 flow/bench.py`, no corners) reads what `make flow` left in build/flow. It prints route_violations from the detailed router's final report, which must agree with the router's log. It then opens 6_final.odb in one OpenROAD session for each library corner (flow/timing.tcl), extracts the routed wires afresh, reads the SDC with that corner's ctrl_delay from the locked limits, and prints slow_ and fast_setup_slack_ns and hold_slack_ns, and the worst of each as setup_slack_ns and hold_slack_ns. It fails when a file, report or figure is missing, when check_setup finds an untimed path, or when a buffer or inverter drives an output port.

`signoff sim signoff/firma.toml flow --corner tt --samples 0 --out build/flow_bench` on the routed controller gives:

| Figure | slow | fast | Row |
|---|---|---|---|
| route_violations | 0 | | flow_violations, met |
| setup_slack_ns | -0.0190 | -0.0081 | flow_setup_slack, missed, pending |
| hold_slack_ns | 0.9599 | 0.2917 | flow_hold_slack, met |

The worst setup paths run through the decision registers. At the slow library cmp reaches dec[3] 0.019 ns late through an inverter and an o31ai_4, while every output meets by 0.034 ns or more and sample by 0.286 ns. At the fast library the outputs of dec, act, data, cmp_en and valid miss by up to 0.008 ns (dec[1]). cmp needs a late clock at the decision registers and their outputs an early one, and no single latency serves both libraries (Design failures, Controller flow).

## Sign-off

`signoff` is a tool that the project needs: it runs the benches at every corner and holds each figure to the specification's locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Two configurations are signed off in CI. signoff/firma.toml (kind models) holds every locked row and the project's own rows on the transistor benches, with the capacitor array simulated from its extracted layout, the model bench, the controller's logic and flow benches, and three planted faults (Planted faults). signoff/cap_array.toml (kind analog) holds the drawn array alone: DRC in KLayout and Magic, LVS against spice/cap_array.spice, capacitance extraction, its area and its bit weights, and the planted layout fault.

## Use

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the co-simulated controller, takes the controller through the OpenROAD flow and types out its routed netlist, draws the array's layout, runs the pytest suite and then signs off both configurations. `bash .ci/run` is what CI runs: it installs the packages, calls `make test` and prints its wall and CPU time.

| Target | What it does |
|---|---|
| `make flow` | the controller through the stock OpenROAD flow into build/flow |
| `make routed` | the routed controller as SPICE, for the power bench |
| `make gates` | Yosys's netlist of the controller as SPICE, with no clock tree |
| `make ramp` | the whole converter once at tt, its eight codes and their errors |
| `make layout` | draws the array in Magic into build/layout |
| `make weights` | extracts the array and prints each bit's weight and the top-plate parasitic |
| `make png` | redraws doc/cap_array.png from the layout |
| `make tolerance`, `make tolerance_power` | the converter transients at their own settings against the same decks at reltol = 1e-4 with no step limit |
| `make offset` | the comparator offset over 30 fixed-seed mismatch samples at tt |
| `make crossings` | switch, comparator, comparator_noise and settle at the crossings of the specification's ranges |
| `make duty` | the ramp at ss with the clock at 48% and 52% duty |
| `make logic` | the controller's self-checking bench and reset test in Icarus |
| `make curves` | the model bench at tt, ss and ff, then the model's longer records at ss and the datasheet's curves (doc/spectrum_ss.png, linearity_ss.png, sndr_frequency_ss.png, ramp_codes.png) |

`make tolerance`, `make tolerance_power`, `make offset`, `make crossings`, `make duty` and `make curves` run outside CI. `make offset`, `make crossings` and `make duty` take their corners from the configurations in studies/, and `make tolerance` runs its reference through `--at tolerance_reference=1`.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| ramp | benches/ramp.spice, post firma/ramp_post.py | max_error_lsb after an endpoint fit over eight DC inputs at code centres, ideal_error_lsb, offset_lsb, gain_error_pct, cmp_margin_ns, cmp_latch_ns, the eight codes, p_units |
| settle | benches/settle.spice | msb_settle_ns, step_ratio, vref_error_mv, vcm_error_mv, overlap_ua, and for the model residue_ratio, vref_shift_mv and vcm_shift_mv |
| comparator | benches/comparator.spice | decision_ns at +1 mV and -1 mV, clock_path_ns, fire_ns, kickback_mv |
| comparator_noise | benches/comparator_noise.spice, post firma/noise_post.py | noise_mv (an estimate from .noise), t_int_ns |
| switch | benches/switch.spice | ron_ohm at 0, 0.3, 0.6, 0.9 and 1.2 V, droop_mv, gate_stress_ratio, stress_channel_ratio |
| power | benches/power.spice, with the routed controller | power_mw and its vdd, vref and vcm parts |
| flow | command flow/bench.py, no corners | route_violations, setup_slack_ns and hold_slack_ns, each slack also at the slow and fast library |
| array | command firma/array_bench.py, in signoff/cap_array.toml | weight_error_units, each bit's weight and p of the extracted array |
| comparator_offset | benches/comparator_offset.spice, in studies/comparator_offset.toml | offset_mv, the input at which the decision flips |
| model | command firma/model_bench.py: block runs at the corner, the transistor ramp, then rtl/firma_model.sv with sar_ctrl in Icarus | sndr_db, sfdr_db, enob, snr_db, thd_db, dnl_lsb, inl_lsb, ramp_diff_lsb, every parameter taken (param_*), and the transistor and model codes of the ramp |
| logic | command firma/logic_bench.py, no corners: benches/logic.sv and benches/reset.sv in Icarus | failures, checked_conversions, unknown_outputs |

Every converter bench uses benches/board.spice: vref and vcm from sources behind 1 ohm (the reference buffer's output), 1 uF and 100 nF board capacitors with their ESR and ESL, 1.5 nH and 0.15 ohm of bond wire and 1 pF of pad; the clock from a 50 ohm generator with 200 ps edges through the same bond wire and pad; each input from a 50 ohm source. The comparator benches clock the comparator through the clock buffer and comparator_clock, as in the converter, and the switch bench loads the sample buffer with both sides' switches.

The ramp bench co-simulates rtl/sar_ctrl.sv under Icarus through ngspice's d_cosim. The controller's outputs are delayed by the corner's ctrl_delay and enter kit buffers through 100 ps bridges, and cmp reaches its registers 0.35 ns late, the slow corner's net setup budget, at every corner. Because d_cosim takes part in one analysis only, p is measured inside the transient on the first conversion's MSB step, before the ramp inputs are applied at the code centres (c - 511.5) w with w = 1.2 V / (511 + p). The first conversion is this calibration and is not judged. cmp_margin_ns takes each decision where cmp crosses the level the controller reads, or, where cmp does not move, where the winning StrongARM output crosses vdd/2 plus the longest latch and buffer delay of the same run.

The ramp and power decks run with the KLU solver at reltol = 1e-4, a 200 ps step limit, a widened truncation limit (xtrtol = 30 for the ramp, whose XSPICE devices make xtrtol the one that counts, and trtol = 70 for the power bench) and ngspice's device bypass, which skips the model of a device whose voltages and current moved by less than the convergence tolerance. `make tolerance` compares the ramp's top-plate difference at every comparison instant and its codes with the same deck at the configuration's reltol = 1e-4 and no step limit, at tt, ss and ff, and `make tolerance_power` does the same for the power bench at tt, with its power figure (Design failures, Whole converter, gives both comparisons). The block benches run at the configuration's reltol = 1e-4, and the settle bench with KLU too, which printed the same figures to the last digit at tt, ss and ff in 15% less CPU time.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | the five leaf cells and the top, sar_adc.spice; cap_array.spice is typed out by scripts/cap_array.py |
| layout/ | cap_array.tcl, the array's Magic script |
| rtl/ | the controller, its co-simulation wrapper and the real-number model |
| flow/ | the controller's OpenROAD flow: its script, configuration, constraints and step hooks, and the flow bench with its timing script |
| benches/ | the ngspice benches, the board network and the Icarus testbenches of the model and the controller |
| firma/ | measurement code (endpoint fit, code centres, decision margin, noise integration, array weights, tolerance comparison, SNDR and code density), the benches' post scripts and command benches, the model's longer records and the datasheet's plot script |
| scripts/ | the array generator, the layout picture, the controller's synthesis script and the netlist writer, which types out Yosys's netlist or the flow's routed one |
| signoff/ | the locked limits, the two configurations and the pending list |
| studies/ | configurations of the runs outside CI (crossings, duty cycle, comparator offset) |
| doc/ | the datasheet and its curves, the design review, the failure log and the layout picture |
| tests/ | pytest tests of the measurement code, and tests/cases/faults with the planted faults |
