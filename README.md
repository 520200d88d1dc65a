# FIRMA

FIRMA is a 10-bit, 10 MS/s fully differential SAR ADC hard macro in SKY130 for the digital control loop of a multiphase buck controller. It samples a 2.4 V peak-to-peak differential input on the top plates of two binary-weighted MIM arrays (511 units a side, no split bridge) and resolves it with merged capacitor switching: the first comparison is made on the sampled charge, and each later decision moves one bottom-plate pair from Vcm to Vref or ground, so the comparator's input common mode stays at Vcm. A synchronous controller on sky130_fd_sc_hd runs from a 130 MHz clock and takes 13 cycles a conversion (2.5 sampling, 10 comparisons, 0.5 reset). The comparator is fired about 1.2 ns after each rising edge at ss by comparator_clock, the kit's clock gate followed by a chain of the project's own inverters, so that the array settles in the low half plus that delay. The capacitor array, the comparator, its clock and the sampling switch are drawn in Magic and simulated from their extractions.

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

The figures below come from one clean-clone `bash .ci/run` of revision 25ad7ad, whose sign-off runs (`signoff run` of signoff/firma.toml and of the four leaves' configurations) write build/signoff/NAME/spec/table.md and keep each run's log. Each cell gives the schematic figure, from the clean-clone CI run of 143402f, before the extracted one. In the schematic run only the capacitor array was simulated from its extraction, and the comparator, its clock and the sampling switches were the schematics of spice/ with estimated wire loads. In the extracted run all four drawn leaves are simulated from their Magic extractions, capacitance only, and only the driver bank and the kit cells are schematics. The model rows come from the real-number model on parameters from those netlists at the same corner. doc/datasheet.rst gives the extracted figures as a datasheet. Rows not met are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| ramp_tt: largest ramp code error after the endpoint fit | at most 1 LSB | 0 / 0 | | | met |
| ramp_corners: the same at every corner | at most 2 LSB | 0 / 0 | 0 / 0 | 0 / 0.857 | met |
| cmp_margin: smallest time from a decision to the registering edge, less 0.35 ns setup | at least 0.3 ns | 2.033 / 1.828 | 1.261 / 0.855 | 2.281 / 2.148 | met |
| cmp_margin_sine: the same on the transistor sine | at least 0.3 ns at ss | 1.998 / 1.798 (outside CI) | 1.056 / 0.551 | 2.268 / 1.999 (outside CI) | met |
| gain error of the ramp against 2.4 V full scale, untrimmed | reported | +1.84% / +2.04% | +1.48% / +1.64% | +2.26% / +2.60% | |
| offset_mismatch: converter offset, five fixed-seed mismatch samples at tt | reported (stretch) | -2, 6, 2, -2 and -3 LSB, 3 sigma about the mean from -11.1 to +11.5 LSB / 0, -1.5, 0, 5.5 and -4.5 LSB, 3 sigma about the mean from -11.0 to +10.8 LSB | | | |
| settle_msb: MSB settled to 0.5 LSB | at most 3 ns at ss | 1.84 / 1.84 | 2.36 / 2.36 | 1.60 / 1.59 | met |
| settle_msb_early and settle_msb_late: the same with dec8 ahead of act8 by ctrl_delay and after it by 0.3 ns | at most 3 ns | 1.84, 2.07 / 1.85, 2.07 | 2.36, 2.38 / 2.36, 2.37 | 1.60, 2.59 / 1.59, 2.60 | met |
| settle_overlap, _early and _late: largest current from one level to another in the MSB drivers | at most 100 uA | 2.0e-6 / 2.0e-6 in each case | 3.5e-9 / 3.5e-9 in each case | 5.7e-4 / 5.7e-4 in each case | met |
| settle_vref and settle_vcm: references at the comparison instant | at most 1 mV | 0.141, 0.018 / 0.144, 0.018 | 0.177, 0.010 / 0.178, 0.010 | 0.010, 0.012 / 0.011, 0.012 | met |
| comparator_delay: decision at 1 mV | at most 1.5 ns | 0.537 / 0.702 | 1.046 / 1.384 | 0.404 / 0.522 | met |
| comparator fires after clk rises (clkb at vdd/2) | 0.55 to 2.06 ns at ss | 0.936 / 0.969 | 1.203 / 1.277 | 0.815 / 0.812 | |
| comparator_noise: input-referred noise, an estimate from .noise | at most 0.8 mV | 0.292 / 0.228 | 0.186 / 0.147 | 0.632 / 0.435 | met |
| comparator_offset_nominal: comparator offset without mismatch, mean of the flips on rising and falling ramps, magnitude | at most 0.5 mV | 0.027 / 0.170 | 0.005 / 0.053 | 0.013 / 0.306 | met |
| power: vdd, vref and vcm at 10 MS/s, routed controller | at most 1.2 mW | 0.503 / 0.543 | | | met |
| switch_ron: Ron at vin = 1.2 V | at most 150 ohm at ss | 79.4 / 87.7 | 79.5 / 92.1 | 95.5 / 104.6 | met |
| switch_droop: held top plate over 80 ns | at most 0.23 mV at ff | 0.0010 / 0.0588 | 0.0020 / 0.0760 | 0.0020 / 0.0041 | met |
| switch_gate_stress: main switch's gate against either terminal, over vdd | at most 1.0 | 0.882 / 0.863 | 0.898 / 0.879 | 0.880 / 0.866 | met |
| switch_channel_stress: every device of the switch, over vdd | at most 1.0 | 1.028 / 1.041 | 1.033 / 1.062 | 1.037 / 1.030 | missed after three attempts, pending |
| sndr_model: SNDR, 4.9 MHz at -1 dBFS (model) | at least 55 dB at ss | 59.50 / 59.97 | 59.78 / 60.29 | 57.77 / 58.93 | met |
| sfdr_model: SFDR (model) | at least 66 dB (stretch) | 71.0 / 75.5 | 70.1 / 76.3 | 69.9 / 73.2 | met |
| dnl_model: largest DNL, extracted unit mismatch (model) | at most 0.5 LSB at ss (stretch) | 0.33 / 0.29 | 0.29 / 0.28 | 0.43 / 0.33 | met |
| model_agreement: largest code difference on the ramp, model against transistors | at most 1 LSB | 0 / 0 | 0 / 0 | 0 / 1 | met |
| sine_held_diff: largest held top-plate difference, model against transistors on the sine | at most 0.5 LSB at ss | 0.242 / 0.258 (outside CI) | 0.255 / 0.279 | 0.309 / 0.287 (outside CI) | met |
| sine_code_diff: largest code difference on the sine | at most 1 LSB at ss | 1 / 1 (outside CI) | 0 / 1 | 1 / 1 (outside CI) | met |
| logic_bench: failed checks of the controller's self-checking bench | at most 0 | 0 | | | met |
| logic_checked: conversions checked against the model | at least 1,024 | 1059 | | | met |
| logic_reset: outputs unknown after reset | at most 0 | 0 | | | met |
| flow_violations: routing violations of the controller's flow | at most 0 | 0 | | | met |
| flow_setup_slack: worst setup slack, slow and fast libraries | at least 0 ns | 0.077 (slow), 0.018 (fast) | | | met |
| flow_hold_slack: worst hold slack, slow and fast libraries | at least 0 ns | 0.554 (slow), 0.207 (fast) | | | met |
| flow_recovery_slack: worst recovery slack from the reset synchroniser | at least 0 ns | 1.847 (slow), 3.154 (fast) | | | met |
| flow_removal_slack: worst removal slack from the reset synchroniser | at least 0 ns | 0.554 (slow), 0.228 (fast) | | | met |
| cap_array area, drawn with its dummy ring | at most 28,900 um2 | 22,695 | | | met |
| cap_array weights: largest bit weight error, extracted | at most 0.1 LSB | 0.013 | 0.011 | 0.016 | met |
| comparator decision at 1 mV, the comparator alone (signoff/comparator.toml) | at most 1.5 ns at ss | | 1.027 / 1.345 | | met |
| comparator clock: comparator fire after clk, the clock leaf alone (signoff/comparator_clock.toml) | 0.55 to 2.06 ns at ss | | 1.192 / 1.185 | | met |
| bootstrap_switch: Ron at vin = 1.2 V, the switch alone (signoff/bootstrap_switch.toml) | at most 150 ohm at ss | | 78.7 / 86.5 | | met |

The logic and flow rows have no corner of their own and are reported at tt, and the flow, logic and array rows do not depend on the three new layouts, so their figures are the same in both runs. The sine rows run at ss in CI, and the tt and ff figures marked outside CI come from `make sine_corners` on the same revision (Sine on transistors). The schematic figures of comparator_offset_nominal and of the three leaf rows were not part of the CI run of 143402f: they come from the same decks, run with `signoff sim` on the schematics of 143402f with their estimated loads, outside CI. The converter ramp's eight codes are 66, 193, 320, 447, 576, 703, 830 and 957 at tt and ss, the code centres aimed at. At ff the lowest input reads 65, so the endpoint fit leaves 0.857 LSB there, and the model, which has no latch state offset, reads 66 (model_latch_state_offset in signoff/pending). The gain error is the top-plate parasitic and the 511/512 ratio, as the transfer floor(v / w) + 512 with w = 1.2 V / (511 + p) predicts. The offset samples move every code together.

On the extracted leaves the decision at 1 mV is 0.34 ns slower at ss, which takes the same from cmp_margin, and the switch's Ron is about 15% higher, because the drawn wiring on the comparator's inner nodes and on the switch's boost nodes is several times what the schematics had estimated (Leaf layouts). Both rows keep their margins. The comparator's noise estimate is lower on the extraction, and at ss, where the noise bench integrates over 0.76 ns on the extraction against 0.50 ns on the schematic, that longer integration is the reason.

The power figure counts vdd, vref and vcm over three conversions after start-up (0.5435 mW: vdd 0.5091 mW, of which the controller's own supply takes 0.3056 mW, vref 0.0351 mW, vcm -0.0007 mW). Its controller is the flow's routed netlist at transistor level (Controller flow), with its clock network and each net's extracted wire capacitance to vss. On the schematic leaves it read 0.5029 mW, with vdd at 0.4685 mW, so the drawn leaves' wiring adds 0.041 mW, nearly all of it on vdd.

### Top-plate parasitic

The ramp calibrates p on the converter's own MSB step in its first conversion, held once the sampling switch is open and again as the comparator's clock rises for D8. The settle bench gives p from its step ratio, 256 / (511 + p). Both are from the same CI run.

| p (units of the mean unit) | tt | ss | ff |
|---|---|---|---|
| ramp calibration | 11.44 | 9.40 | 13.74 |
| settle bench, from step_ratio 0.49010, 0.49181, 0.48789 | 11.34 | 9.52 | 13.70 |
| difference | 0.10 | -0.12 | 0.04 |
| ramp calibration on the schematic leaves, CI run of 143402f | 10.44 | 8.56 | 12.56 |
| array alone, extracted (array bench of signoff/cap_array.toml) | 6.91 | 5.79 | 8.31 |

The rest of p is the comparator's input pair, the sampling switch and the wiring outside the array. The drawn comparator and switches add about one unit to what their schematics gave.

### Capacitor array layout

![capacitor array](doc/cap_array.png)

layout/cap_array.tcl draws the array from the kit's cap_mim_m3_1 generator in 168.86 x 134.40 um (22,695 um2). Each half holds 16 x 32 units at a 5.0 x 4.0 um pitch, and the two halves are mirrored about the centre line inside a ring of dummy units with both plates on vss. Bits 5 to 8 take whole pairs of rows placed symmetrically about the centre of their half, bit 4 sits at the ends of the two centre rows, and bits 0 to 3 with one spare vss unit sit in the middle. Every unit has a met2 tile of its own under its plate, strapped to its bit's track on met1 beneath, and the top plates run on met4 that crosses no bottom-plate route. The picture is drawn by scripts/layout_png.py (`make png`).

Extracted weights at tt, in units of the side's mean unit (10.24 fF), the same on both sides (`make weights`, and the array bench of the CI run):

| Bit | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|---|---|
| ideal | 256 | 128 | 64 | 32 | 16 | 8 | 4 | 2 | 1 |
| extracted | 255.9998 | 128.0038 | 64.0024 | 32.0029 | 16.0004 | 8.0040 | 3.9868 | 1.9982 | 1.0017 |

Bit 2 is 0.013 units low because one of its units sits beside the spare. The planted fault (tests/cases/faults/cap_array_bit3_unit_on_bit2.patch, one unit of bit 3 strapped to bit 2) is caught by the array's LVS in every CI run.

### Array wires

The extraction carries no wire resistance, so `make wires` (studies/wires.toml, outside CI) runs the settle bench with the array's drawn routes as the kit's metal resistors (res_generic_m1, m2 and m4 at the corner), placed from the geometry of layout/cap_array.tcl by firma/array_routes.py: the met2 bit collectors, the met1 row tracks and the met4 top-plate straps and spines. It runs three decks: the extracted array as it is, each route's whole resistance in series at its pins (lumped), and every route as a chain of pieces that taps each unit where it is drawn, with the extracted parasitics spread along it (ladder). Vias, the top plates' 1.2 um stubs and the route from the drivers to the array's edge, which is not drawn, are left out. Lumped at ss, bit 8's bottom plate sees 20.0 ohm and each top plate 24.9 ohm, and 33.1 and 43.1 ohm at ss and 125 C.

msb_settle_ns on revision 6f6653b (SIGNOFF PASS of studies/wires.toml, interlocked drivers, extracted array with the comparator and switches still schematics; not run again on the extracted leaves):

| Corner | extracted | lumped | ladder |
|---|---|---|---|
| ss | 2.358 | 2.229 | 2.343 |
| ss, 125 C | 2.157 | 2.181 | 2.197 |

The MSB step first overshoots by about 10 mV at 1.2 ns, and its settling time is set by the tail that follows, which the wires damp, so the ladder settles 0.6% sooner at ss and 1.9% later at 125 C. At ss with the clock at 52% duty the comparator fires 3.062 ns after act8 reaches the drivers (the low half of 3.653 ns, less ctrl_delay and the bridge and buffer, plus the comparator's fire time of 1.203 ns), 3.115 ns at 125 C. The ladder's 2.343 ns is 22% inside the 3 ns row and 23% inside that time, so no route was widened.

### Leaf layouts

The comparator, its clock and the sampling switch are drawn like the array, each by a short Magic script in layout/ that places the kit's device generators and paints the wiring, and each is signed off alone in a configuration of its own: DRC in KLayout and Magic, LVS against its schematic in spice/, capacitance extraction and one row on a bench of the leaf alone. Their schematics have lost their estimated wire loads, and every converter bench simulates the four extractions together. The two routes between leaves that no drawn cell holds yet, cmp from the decision buffer beside the comparator to the controller (10 fF) and cmp_clk from the clock leaf to the comparator (3 fF), are estimated in spice/sar_adc.spice and in the comparator benches. The table's figures come from the leaves' sign-off runs in the CI run of 25ad7ad, and the wiring capacitance of single nets below from `signoff extract` of the same layouts.

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Row, bench of the leaf alone | Limit | ss, extracted |
|---|---|---|---|---|---|---|
| comparator | 21.2 x 52.8 | 1,119.9 | 151.8 | decision at 1 mV, comparator_decision | at most 1.5 ns | 1.345 |
| comparator_clock | 40.0 x 3.2 | 128.1 | 35.9 | comparator fire after clk, clock_fire | 0.55 to 2.06 ns | 1.185 |
| bootstrap_switch | 45.6 x 36.4 | 1,660.6 | 105.1 | Ron at vin = 1.2 V, switch_ron | at most 150 ohm | 86.5 |

![comparator](doc/comparator.png)

The comparator's input pair is a cross quad in two rows (D A A | B B D over D B B | A A D, with dummies on vdd), so that each input's devices and the drains on dip and din are mirror images about the pair's axis. The tail's six 4 um fingers sit above it, three either side of the axis, and the latch's cross pairs, the resets and the NOR latch's halves below it, each pair mirrored about the same axis. inp and inn swap tracks at the axis, dip and din run between two vdd shields, and a 0.565 um metal2 trim on one din column brings dip and din within 0.0001 fF of each other. lp and ln reach the NOR latch two rows down and carry 8.0 fF each, four times the 2 fF that the schematic had estimated. That wiring, with tail and clkb at 28 and 29 fF, is most of the 0.33 ns by which the decision at ss is slower than on the schematic with its estimates.

![comparator clock](doc/comparator_clock.png)

comparator_clock places the kit's dlclkp_1 and a tap cell from their library layouts at the left of one row and the chain's thirteen devices to their right, the four slow ones among them, on the rails of the kit cell. Each inner node of the chain carries 3.0 to 3.6 fF where 1 fF had been estimated, so the slow devices were shortened from 0.6 to 0.4 um to keep the comparator's fire at ss near the 1.2 ns at which the converter was verified (Design failures, Leaf layouts).

![sampling switch](doc/bootstrap_switch.png)

bootstrap_switch is one cell for both sides: its seventeen devices in one row between met3 tracks, vin on the left edge and vout on the right, and the boost capacitor below the bottom-plate devices with both plates taken up on metal4. The main device has two fingers that share the drain on vout. xcharge, xpass and xrelease share an nwell on boost_top, apart from the vdd nwell of xinvp, xlatep and xclamp. 18.9 fF of the boost nodes' wiring lies between the capacitor's two plates and adds to it, while the rest slows the gate's climb, so Ron at ss reads 86.5 ohm on the extraction against 76.2 ohm on the schematic. vin couples 1.77 fF into vout.

### Crossings and duty cycle

Each block's shortest bench was run once at the crossings of the specification's ranges by `signoff run -j 2 studies/crossings.toml` (`make crossings` without its flow build) on revision 6f6653b, before the comparator, its clock and the switch were drawn, and not run again on their extractions. The settle bench holds the extracted array and the interlocked drivers, and its figure is the aligned case, and the other figures are from the schematics with their estimated wire loads.

| Figure | Limit | ss, 125 C | ff, 1.71 V, 125 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|
| settle_msb (ns) | at most 3 | 2.16 | 1.65 | 2.16 | 2.29 |
| settle_vref, settle_vcm (mV) | at most 1 | 0.107, 0.012 | 0.015, 0.013 | 0.049, 0.003 | 0.060, 0.022 |
| comparator_delay (ns) | at most 1.5 | 0.659 | 0.476 | 1.046 | 0.404 |
| comparator_noise (mV) | at most 0.8 | 0.334 | 0.526 | 0.186 | 0.631 |
| switch_ron at 1.2 V (ohm) | at most 150 | 134.1 | 110.5 | 85.5 | 91.8 |
| switch_droop (mV) | at most 0.23 | 0.027 | 0.001 | 0.025 | 0.002 |
| switch_gate_stress | at most 1.0 | 0.893 | 0.879 | 0.873 | 0.898 |
| switch_channel_stress | at most 1.0 | 1.039 | 1.034 | 1.033 | 1.039 |

The first cut of the switch read 231 ohm at ss and 125 C and 161 ohm at ff with 1.71 V and 125 C, and was widened from 8 to 13 um (Design failures, Sampling switch). switch_channel_stress misses at the crossings as at the corners.

The ramp at ss with the clock at 48% and 52% duty ran on revision 6f6653b by `signoff run -j 2 studies/duty.toml` (`make duty` without its builds), at the ramp deck's own tolerances (SIGNOFF PASS, extracted array, schematic comparator and switches; not run again on the extracted leaves):

| Duty | max_error_lsb (at most 2) | cmp_margin_ns (at least 0.3) | p (units) | codes |
|---|---|---|---|---|
| 48% | 0 | 1.105 | 8.60 | 66 to 957, every code centre |
| 52% | 0 | 1.404 | 8.50 | 66 to 957, every code centre |

### Offset

`make offset` ran the comparator offset bench on the extracted comparator and clock (a coarse ramp of 1 mV a decision over 40 mV of either sign at the array-loaded inputs, then fine ramps of 100 uV a decision up and down about the coarse flip, the offset being the mean of the two flips) over 30 fixed-seed mismatch samples at tt on the revision after 25ad7ad, whose offset deck takes its coarse stop time in its control block so that `--at ramp_reach` reaches it, and whose figures are otherwise the same (0.1697 mV at tt without mismatch in both). signoff gives a sigma of 4.58 mV, 1.99 LSB at w = 2.30 mV, with samples from -8.5 to +12.7 mV. On the schematic, revision 0aaf4cf, with the rising ramp alone, it gave 6.78 mV. The array adds no offset at the first decision, which switches no capacitor, and only about 0.2 LSB through the endpoint fit (the MSB transition's sigma with 1.4% a unit). The sampling switches' charge injection differs between the sides by the threshold mismatch of two 13 um devices, a few microvolts. The comparator's own offset is therefore the converter's. The design has no trim, and the offset is reported untrimmed. Without mismatch the extracted comparator's offset is 0.170, 0.053 and 0.306 mV at tt, ss and ff (comparator_offset_nominal).

### Comparator decisions on small inputs

The comparator bench times decisions at 1 mV, 100 uV, 10 uV and 1 uV of either sign on the array-loaded floating inputs, with the SR latch starting opposite to the decision. The SR latch's held state loads the StrongARM's outputs unequally, which acts as an input offset in favour of a change of state. The bench solves for that offset from the StrongARM's decision time at 1 mV and 3 mV with the latch in either state (latch_offset_uv), and takes the regeneration time constant tau_regen_ps as the slope of decision time from 100 uV to 1 uV against ln(1 / (vin + offset)). A plain slope reads 46.5 ps at ss on the schematic, because below the offset the decision time stops growing (Design failures, Comparator). Each cell gives the schematic figure from the CI run of 143402f before the extracted one from the CI run of 9a73607:

| Figure | tt | ss | ff |
|---|---|---|---|
| decision at 1 mV (ns) | 0.537 / 0.702 | 1.046 / 1.384 | 0.404 / 0.522 |
| decision at 100 uV (ns) | 0.594 / 0.750 | 1.305 / 1.637 | 0.423 / 0.566 |
| decision at 10 uV (ns) | 0.620 / 0.760 | 1.475 / 1.706 | 0.427 / 0.579 |
| decision at 1 uV (ns) | 0.625 / 0.761 | 1.519 / 1.715 | 0.427 / 0.581 |
| tau_regen_ps | 32.8 / 66.9 | 120.6 / 242.8 | 22.3 / 90.1 |
| latch_offset_uv | 61.4 / 533 | 19.2 / 259 | 489 / 552 |

On the extraction the latch state offset is about 0.5 mV at tt and ff, well above the small inputs, so the small-input times sit near that effective input and tau there is poorly conditioned, as it was at ff on the schematic. The offset bench reads the same effect as half the distance between the flips of its rising and falling ramps: 0.443, 0.190 and 0.394 mV at tt, ss and ff on the extraction, against 0.043, 0.039 and 0.394 mV on the schematic.

`make metastability` on revision 6f6653b, on the schematic leaves and not repeated on the extractions, runs the comparator, comparator_noise and settle benches at ss and then firma/metastability.py. At 48% duty a decision has 2.088 ns from the comparator's clock to its latch output before it misses the falling edge that registers it (the high half and the clock buffer's own stretch, less the clock path, the cmp buffer and the 0.35 ns setup). With t = t0 + tau ln(1 V / u) fitted within 0.045 ps, the decisions that miss it lie within an input window of +-0.181 uV about the latch's offset. For an input at the 511/512 transition, with the comparator's 0.186 mV of noise and 2.309 mV a code, 7.7e-4 conversions in every one miss the edge at their first decision, about 7,700 a second at 10 MS/s, and the later decisions, whose residues are then one code or more (over 12 sigma of the noise), add nothing measurable. Such a decision costs one code, because the array and the code both take the decision from the same dec register, and an input within 0.2 uV of the transition reads 511 or 512 with nearly equal chance from noise alone.

### Real-number model

rtl/firma_model.sv models the analog part of the converter between the controller's ports: both sampling switches, both arrays with their drivers and references, and the comparator. In benches/model_converter.sv the controller, rtl/sar_ctrl.sv, closes the loop around it on a 130 MHz clock as it does on silicon, and its codes are taken on valid. Each side holds its input at the switch's effective sampling instant, vin + dvin/dt (toff(vin) - Ron(vin) C), with toff the switch's turn-off delay after sample falls and C the side's whole capacitance, and each bottom plate moves the top plate by its bit's share of that capacitance as act and dec take it from vcm to vref or ground. At every comparison the pair switched last is still short of its step by the settle deck's residue, and vref and vcm stand off their settled values by the settle deck's shift after the MSB step, scaled to the charge of that pair. The comparator decides on the top-plate difference less its offset.

| Mode | Terms | Used by |
|---|---|---|
| ideal | floor(v / w) + 512 with w = vref / (511 + p), nothing else | the controller's self-checking bench and reset test |
| agreement | p, the extracted bit weights, Ron(vin), the settling residue, the vref and vcm shift, the comparator's offset at the corner | model_agreement, on the transistor ramp's own inputs |
| product | agreement's terms with unit mismatch, kT/C of each side, the comparator's noise at every decision and its offset drawn with the kit's mismatch, all from fixed seeds | sndr_model, sfdr_model, dnl_model |

The model bench (firma/model_bench.py) takes every parameter from runs at its own corner, through the corner's models and the extracted array:

| Run | Deck | Parameter taken |
|---|---|---|
| settle | benches/settle.spice with a 20 ps step limit, aligned case alone | p = 256 / step_ratio - 511, the MSB's residue at the comparison instant, the vref and vcm shift |
| switch | benches/switch.spice | Ron and the turn-off delay at 0, 0.3, 0.6, 0.9 and 1.2 V, interpolated between |
| offset | benches/comparator_offset.spice over 5 mV of either sign | the comparator's offset |
| offset, drawn | the same deck with the kit's mismatch at seed 7, over 20 mV of either sign | the offset of product mode |
| noise | benches/comparator_noise.spice | the comparator's input-referred noise (an estimate from .noise) |
| weights | the array bench's ac deck | the extracted bit weights and the mean unit, for kT/C |
| ramp | benches/ramp.spice | the eight transistor codes and the inputs they were converted from |

The switch bench measures the turn-off delay on a copy of the converter's own sampling network: the sample buffer, both switches, the extracted array with every bottom plate held at vcm by its driver, the board's vcm and the comparator in reset. Each of the five levels is sampled once held still and once on a 10 mV/ns ramp, and the difference of the held values over the pin's slope gives the effective sampling instant after sample crosses vdd/2, with the charge injection cancelled. The tracking lag Ron C is added back to give toff. On bottom plates driven by an ideal source the delay read about 0.24 ns less at ss, because the bottom plates return to vcm through their drivers once the sampling current stops and the floating top plates follow (Design failures, Real-number model).

Unit mismatch is 2.8% over the square root of the extracted unit's area in um2, 1.4% for the 2 x 2 um unit (Design review, finding 14), drawn for each bit as the sum of its units. The sine is 4,096 samples of 2,007 cycles at -1 dBFS of the nominal 2.4 V full scale, and DNL and INL come from code density on a slow ramp of 20,480 conversions over 103% of the full scale, with INL against the line through the end transitions. SNDR, SFDR and ENOB follow IEEE Std 1241 with no window, and ENOB is referred to the full scale. The settle deck's 20 ps step gives the same step ratio to five digits as its own 5 ps run (Design failures, Real-number model).

The figures below come from the model bench, each cell the schematic leaves' figure from the CI run of 143402f before the extracted leaves' one from the CI run of 25ad7ad.

| Figure (model) | Limit | tt | ss | ff |
|---|---|---|---|---|
| sndr_model: SNDR, 4.9 MHz at -1 dBFS | at least 55 dB at ss | 59.50 / 59.97 | 59.78 / 60.29 | 57.77 / 58.93 |
| sfdr_model: SFDR | at least 66 dB (stretch) | 71.0 / 75.5 | 70.1 / 76.3 | 69.9 / 73.2 |
| ENOB | reported | 9.73 / 9.80 | 9.78 / 9.86 | 9.44 / 9.63 |
| dnl_model: largest DNL | at most 0.5 LSB at ss (stretch) | 0.33 / 0.29 | 0.29 / 0.28 | 0.43 / 0.33 |
| largest INL | reported | 0.50 / 0.34 | 0.40 / 0.37 | 0.55 / 0.56 |
| model_agreement: largest code difference on the ramp | at most 1 LSB | 0 / 0 | 0 / 0 | 0 / 1 |
| p from the settle deck (units) | | 10.37 / 11.34 | 8.71 / 9.52 | 12.54 / 13.70 |
| Ron at 0 V and 1.2 V (ohm) | | 65.7, 79.4 / 67.3, 87.7 | 62.2, 79.5 / 64.1, 92.1 | 81.0, 95.5 / 81.9, 104.6 |
| turn-off delay at 0 V and 1.2 V (ns) | | 0.182, 0.053 / 0.188, 0.093 | 0.172, 0.013 / 0.205, 0.083 | 0.164, 0.039 / 0.161, 0.072 |
| comparator offset, nominal and drawn less nominal (mV) | | -0.21, 8.00 / 0.17, 5.00 | -0.20, 7.00 / 0.05, 4.30 | -0.22, 7.50 / 0.31, 2.80 |
| comparator noise (mV rms, estimate) | | 0.29 / 0.23 | 0.19 / 0.15 | 0.63 / 0.44 |

SNDR is lowest at ff, where the comparator's noise is largest. On the extracted leaves the agreement mode converts the transistor ramp's eight inputs to the same codes at tt and ss; at ff the lowest input reads 65 on transistors and 66 in the model, which leaves out the comparator's latch state offset (signoff/pending). SFDR rose from about 70 dB to 73 to 76 dB on the extracted switch, whose turn-off delay spreads less over the input range (0.122 ns from 0 to 1.2 V at ss, against 0.159 ns on the schematic). The comparator offsets are now the mean of the flips on rising and falling ramps, so the nominal offset no longer carries the latch state offset, and the drawn offset comes from the same seed on a different search, so the two columns are not comparable draw for draw.

`make curves` runs longer records of the model outside CI. On the schematic leaves, on the parameters of the ss model bench run in the CI run of 6f6653b (`python3 -m firma.model_curves`), a 16,384-sample sine reads 59.78 dB of SNDR and 70.3 dB of SFDR. SNDR falls from 60.14 dB at 27 kHz to 59.78 dB at 4.9 MHz and SFDR from about 77 dB to 70.1 dB, as the turn-off delay's change with vin matters more on a faster input. A ramp of 64 conversions a code gives 0.195 LSB of DNL and 0.314 LSB of INL, and 20 seeds of the model's own draws give SNDR from 58.47 to 60.06 dB, SFDR from 66.32 to 71.98 dB and DNL from 0.236 to 0.485 LSB. doc/datasheet.rst shows these curves, which were not drawn again on the extracted leaves.

### Sine on transistors

The sine bench (firma/sine_bench.py, with benches/sine.spice) runs the converter on transistors, with the extracted array and the co-simulated controller, on a coherent sine at -1 dBFS of 7 cycles in 16 conversions (4.375 MHz), whose samples fall at 16 evenly spread phases. It finds the first conversion from the first rise of sample and each sampling instant from a fall of sample, so it does not depend on when reset is released, and it fails on an unknown cmp or on phases that are not evenly spread. It then runs the model in agreement mode on the parameters of block runs at the same corner and on the transistors' own pin voltages and slopes at each sampling, and compares sample by sample the held top-plate difference, read at the next rising edge, with the model's held value, and the codes.

| Figure (extracted leaves) | Limit | tt | ss | ff |
|---|---|---|---|---|
| sine_held_diff_lsb: largest held difference, model against transistors | at most 0.5 LSB at ss | 0.258 | 0.279 | 0.287 |
| sine_code_diff_lsb: largest code difference | at most 1 LSB at ss | 1 | 1 | 1 |
| cmp_margin_ns on the sine | at least 0.3 ns at ss | 1.798 | 0.551 | 1.999 |
| transient, CPU-minutes of analysis | | 8.0 | 8.0 | 7.3 |

ss is from the CI run of 25ad7ad, and tt and ff from `make sine_corners` on the same revision, run side by side. On the schematic leaves (CI run of 143402f and `make sine_corners` on 6f6653b) the held difference read 0.242, 0.255 and 0.309 LSB and cmp_margin 1.998, 1.056 and 2.268 ns at tt, ss and ff. On the schematic leaves the remaining difference grew roughly with the input and changed sign with it, which points at the switch's input-dependent charge injection, a term the model leaves out. `make sine_no_delay` (studies/sine_no_delay.toml) runs the same bench with the model's turn-off delay set to zero, and on 6f6653b, on the schematic leaves, it read a held difference of 0.913 LSB at ss, over the row's 0.5 LSB, while its codes still agreed within 1 LSB, so the code row alone would not have seen the missing delay. It was not run again on the extractions.

### Controller bench

The controller is verified in Icarus around the real-number model in ideal mode with p = 10.4 units, where each code must equal floor(v / w) + 512, clamped to 0..1023, exactly. benches/logic.sv converts 1,028 inputs in an order shuffled from a fixed seed: every code centre from 0 to 1023, the centre one step past each end and 1.25 V of either sign. It compares every code taken on valid with the expected one, holds valid to one clock period between falling edges with one code for each sampling, and follows the sequence after every edge: sample from R0 to F2, cmp_en from F2 to F12 and moving only while clk is low, each act bit rising once and clearing at F12, and each dec bit loaded as its act bit rises, with the decision expected there, and held until the next conversion loads it again. benches/reset.sv starts with every register unknown and asserts reset before the first edge, then nine more times during conversions: between edges, at a rising edge with release at a falling edge, at a falling edge with release at a rising edge, as a 1 ns pulse while sampling, during the valid strobe, and with release 50 ps before and after a rising and a falling edge. The reset test counts the output bits that are unknown at any clock edge after the first assertion, and checks the three codes after each release, which count in failures and checked_conversions with those of the self-checking bench. Both testbenches count cycles from the first rise of sample, which the reset synchroniser puts two or three rising edges after the release.

| Figure | Limit | tt |
|---|---|---|
| logic_bench: failed checks | at most 0 | 0 |
| logic_checked: conversions checked against the model | at least 1,024 | 1,059 (1,028 and 31 after resets) |
| logic_reset: outputs unknown after reset | at most 0 | 0 |

The figures come from the logic bench in the CI run of 6f6653b, on the RTL, and both testbenches take about 2 s (`make logic`). Icarus runs the RTL with no delays, so the releases next to an edge check the sequence after the synchroniser, not the timing of its first register, which the flow bench's recovery and removal rows cover. The planted fault tests/cases/faults/sar_ctrl_d0_late.patch retimes cmp through a falling-edge register and loads D0 from it, so every code carries D1 in its last bit. Sign-off catches it with 529 failed checks.

### Planted faults

Each fault is a patch in tests/cases/faults that sign-off applies to a copy of the project, and each must fail the check named beside it. The figures are from the CI run of 25ad7ad, and the reset fault's removal slack from `make flow` and the flow bench on a patched copy of 6f6653b.

| Patch | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| cap_array_bit3_unit_on_bit2.patch | one unit of bit 3 strapped to bit 2's track | LVS of the array (signoff/cap_array.toml) | LVS mismatch |
| comparator_clock_d3_strapped_to_vss.patch | the rail strap of the third stage's slow device drawn on its drain, which shorts d3 to vss | LVS of the clock leaf (signoff/comparator_clock.toml) | LVS mismatch |
| comparator_tail_tenth.patch | the comparator's tail drawn with fingers of 0.42 um instead of 4 um, 2.52 um in all against 24 um, in the layout and the schematic alike | comparator_delay | no decision within the evaluation half at ss |
| switch_not_boosted.patch | the boost capacitor's bottom plate held at vss instead of lifted to the input, so the switch's gate stays near vdd, in the layout and the schematic alike | sndr_model at ss (signoff/firma.toml), and the ron row of signoff/bootstrap_switch.toml | 42.25 dB at ss, against at least 55 |
| sar_ctrl_d0_late.patch | D0 taken from a copy of cmp registered one cycle late | logic_bench | 529 failed checks |
| sar_ctrl_raw_reset.patch | the falling-edge registers reset from the raw rst_n pin instead of the synchroniser | flow_recovery_slack, after `make flow` on the patched copy | -3.945 ns, against at least 0 (removal -1.261 ns) |

Halving the comparator's tail, the first slip tried on the schematic, moved the decision at ss from 1.046 to only 1.109 ns, which the row does not catch, so the planted slip is a tenth of the tail. Since the converter's benches simulate the extractions, the comparator and switch faults patch the layout script with the schematic, as a slip made in both would be, and LVS still passes on them. The kit's narrowest pfet is 0.42 um, so the tenth is drawn at that width. The switch fault is aimed at the model's SNDR as the specification asks: its bench reruns the switch, settle, comparator and ramp decks on the faulty switch, and the model takes the switch's on-resistance from them.

### CPU time

The clean-clone `bash .ci/run` of revision 25ad7ad took 3,626 s (60 minutes) of wall time on 8 cores and 105.8 CPU-minutes, against 120 for the whole run, with the sine bench at tt and ff (`make sine_corners`) running beside it for its last 20 minutes. Sign-off runs at most two simulations side by side (`make signoff`), because each simulation's CPU time grows with the others beside it: the CI run of 9a73607, with four side by side, took 130.8 CPU-minutes (Design failures, Leaf layouts). The clean-clone run of 4663032, whose decks are those of 25ad7ad but for the offset deck's control block, took 4,371 s and 128.8 CPU-minutes, over the 120: its converter transients took 10 to 40% more CPU time in analysis (the ramp 5.0 to 6.7 CPU-minutes, the power bench 9.0), the settle deck 0 to 10% more, and the settle deck at tt run alone after it 75 s against its 60 s, which points at the machine and not at the decks.

| Run | Count | CPU-minutes each, analysis |
|---|---|---|
| ramp | 3 corners and 5 mismatch samples | 4.1 to 4.7 |
| model bench: its ramp, then the settle deck's aligned case | 3 corners | 3.9 to 4.2, then 0.4 |
| sine: the transistor sine, then the settle deck's aligned case | ss | 8.0, then 0.5 |
| power, routed controller | 1 | 7.7 |
| settle, three cases | 3 corners | 1.0 to 1.2 |
| comparator | 3 corners | 0.7 to 0.8 |
| planted faults (the model bench at ss, the comparator at three corners, the logic bench, the flow and its bench on the reset fault) | 4 | 460 s of wall time for the four |

The power bench is over the budget of 6 CPU-minutes that each converter transient is given, and is listed in signoff/pending. Every transient runs with ngspice's device bypass, and the ramp and power decks at the tolerances that `make tolerance` and `make tolerance_power` compare with the reference (Design failures, Whole converter). Neither comparison was run again on the extracted leaves. The flow takes about 1.4 CPU-minutes and the flow bench about 2 s.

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
| rst_n | asynchronous, changing anywhere from 0 to one period after either edge of clk; it reaches only the synchroniser's two registers, within 1.5 periods and with removal not timed |

Every budget counts from the clk port, as in the converter's runs. The SDC sets its port delays with the sign-off tool's at_mean_arrival and adds back the tree's mean latency (mean_clock_arrival). One SDC serves both corners of the flow, so the flow holds the outputs to the ss corner's 1.6 ns, and the 0.5 ns of the ff corner is judged by the bench alone. The flow reads the SDC again after the tree, for the budgets, and at the end of global routing, where it would otherwise lose the 48% duty cycle (Design failures, Controller flow).

Each decision register takes cmp straight into its D pin on a clock of its own. A kept clkinv_16 on the clk port, ahead of the tree's root buffer, feeds 19 kept kit clock gates (dlclkp_2): one for each dec bit, enabled for the falling edge F(11 - i) of its cycle alone, a twin for each act bit on the same inverter, enabled at F(11 - i) and at F12, and one for D0 (data[0]) at F12. act and dec of a bit therefore leave at the same edge from gates of one inverter. One gate cannot serve both, because act must clear at F12 while dec keeps its bit. data[9:1] load from dec on the tree's falling edge at F12. rst_n is released through two registers on clk (reset_sync), from which every other register is reset, so the first rise of sample comes two or three rising edges after the release, and every bench finds the first conversion from that rise. The routed controller has 39 registers and 19 gates.

The tree builder would clone the gates' inverter and buffer the root net, so the gates are released before clock tree synthesis (flow/pre_cts.tcl), and flow/post_cts.tcl then keeps the tree builder's root buffer alone, merges the clones into the one inverter on the port, builds the network below the root itself, and marks the gated clock nets dont_touch. The port may drive the root buffer, the gates' inverter and the two registers of sample, which are clocked from the port itself as before. Below the root, one clkinv_16 clocks the falling-edge registers (dfrtp_1 on an inverted clock, since dfrtn_1 is kept out of the flow), and a clkinv_2 and a clkinv_4 the rising-edge ones, so that the rising-edge registers that the port budgets count from sit at the mean arrival.

The flow bench (`python3 flow/bench.py`, no corners) reads what `make flow` left in build/flow. It prints route_violations from the detailed router's final report, which must agree with the router's log. It then opens 6_final.odb in one OpenROAD session for each library corner (flow/timing.tcl), extracts the routed wires afresh, reads the SDC with that corner's ctrl_delay from the locked limits, and prints for each library the setup, hold, recovery and removal slack, the gated clocks' latency after the falling edge against the bound that each slack leaves (the floor that cmp needs, the ceiling that the ports allow), and the largest delay of a dec bit at its port after the act bit of the same pair. It fails when a file, report or figure is missing, when check_setup finds an untimed path, when a path to a reset pin is not a recovery or removal check, or when a buffer or inverter drives an output port.

`signoff sim signoff/firma.toml flow` in the CI run of 6f6653b, on the routed controller, gives:

| Figure (ns) | slow | fast | Row |
|---|---|---|---|
| route_violations | 0 | | flow_violations, met |
| setup slack | 0.0767 | 0.0183 | flow_setup_slack, met |
| hold slack | 0.5539 | 0.2065 | flow_hold_slack, met |
| recovery slack | 1.8472 | 3.1536 | flow_recovery_slack, met |
| removal slack | 0.5539 | 0.2278 | flow_removal_slack, met |
| gated latency of the register nearest the floor, and the floor | 0.619, 0.487 | 0.234, -0.125 | |
| gated latency of the register nearest the ceiling, and the ceiling | 0.705, 0.832 | 0.264, 0.283 | |
| dec after act at the ports | 0.2591 | 0.0856 | taken by the settle bench's late case, 0.3 ns |

The fast library's port budget is the closest figure: the latest gated register reaches its port 0.018 ns inside ctrl_delay. The flow takes about 1.4 CPU-minutes at NUM_CORES = 1 (146 s), and the flow bench 1.5 s.

## Sign-off

`signoff` is a tool that the project needs: it runs the benches at every corner and holds each figure to the specification's locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Five configurations are signed off in CI. signoff/firma.toml (kind models) holds every locked row and the project's own rows on the transistor benches, with the four drawn leaves simulated from their extracted layouts, the model bench, the controller's logic and flow benches, and four planted faults (Planted faults). Each drawn leaf has a configuration of kind analog that holds it alone: DRC in KLayout and Magic, LVS against its schematic in spice/, capacitance extraction and its own rows. signoff/cap_array.toml judges the array's area and bit weights and catches a planted layout fault, signoff/comparator.toml the comparator's decision at 1 mV, signoff/comparator_clock.toml the comparator's fire after clk and a planted layout fault, and signoff/bootstrap_switch.toml the switch's Ron with the unboosted switch planted in its layout.

## Use

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the co-simulated controller, takes the controller through the OpenROAD flow and types out its routed netlist, draws the four leaves' layouts, runs the pytest suite and then signs off the five configurations. `bash .ci/run` is what CI runs: it installs the packages, calls `make test` and prints its wall and CPU time.

| Target | What it does |
|---|---|
| `make flow` | the controller through the stock OpenROAD flow into build/flow |
| `make routed` | the routed controller as SPICE, for the power bench |
| `make gates` | Yosys's netlist of the controller as SPICE, with no clock tree |
| `make ramp` | the whole converter once at tt, its eight codes and their errors |
| `make layout` | draws the four leaves in Magic into build/layout |
| `make weights` | extracts the array and prints each bit's weight and the top-plate parasitic |
| `make png` | redraws the layout pictures doc/cap_array.png, comparator.png, comparator_clock.png and bootstrap_switch.png |
| `make tolerance`, `make tolerance_power` | the converter transients at their own settings against the same decks at reltol = 1e-4 with no step limit |
| `make offset` | the extracted comparator's offset over 30 fixed-seed mismatch samples at tt |
| `make crossings` | switch, comparator, comparator_noise and settle at the crossings of the specification's ranges |
| `make duty` | the ramp at ss with the clock at 48% and 52% duty |
| `make logic` | the controller's self-checking bench and reset test in Icarus |
| `make sine` | the sine bench at ss, as in CI |
| `make sine_corners` | the sine bench at tt and ff |
| `make sine_no_delay` | the sine bench with the model's turn-off delay set to zero (studies/sine_no_delay.toml) |
| `make metastability` | the comparator, comparator_noise and settle benches at ss, then the window of late decisions and their rate at mid-scale |
| `make wires` | the settle bench with the array's drawn routes as the kit's metal resistors (studies/wires.toml) |
| `make curves` | the model bench at tt, ss and ff, then the model's longer records at ss and the datasheet's curves (doc/spectrum_ss.png, linearity_ss.png, sndr_frequency_ss.png, ramp_codes.png) |

`make tolerance`, `make tolerance_power`, `make offset`, `make crossings`, `make duty`, `make sine_corners`, `make sine_no_delay`, `make metastability`, `make wires` and `make curves` run outside CI. `make offset`, `make crossings`, `make duty`, `make sine_no_delay` and `make wires` take their corners from the configurations in studies/, and `make tolerance` runs its reference through `--at tolerance_reference=1`.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| ramp | benches/ramp.spice, post firma/ramp_post.py | max_error_lsb after an endpoint fit over eight DC inputs at code centres, ideal_error_lsb, offset_lsb, gain_error_pct, cmp_margin_ns, cmp_latch_ns, the eight codes, p_units |
| settle | benches/settle.spice | msb_settle_ns, step_ratio, vref_error_mv, vcm_error_mv, overlap_ua, and for the model residue_ratio, vref_shift_mv and vcm_shift_mv; msb_settle_early_ns, overlap_early_ua, msb_settle_late_ns and overlap_late_ua with dec8 ahead of act8 by ctrl_delay and after it by 0.3 ns |
| comparator | benches/comparator.spice | decision_ns at +1 mV and -1 mV, decision_100u_ns, decision_10u_ns and decision_1u_ns, tau_regen_ps, latch_offset_uv, cmp_buffer_ns, clock_path_ns, fire_ns, sysclk_high_ns, kickback_mv |
| comparator_noise | benches/comparator_noise.spice, post firma/noise_post.py | noise_mv (an estimate from .noise), t_int_ns |
| switch | benches/switch.spice | ron_ohm, toff_ns and lag_ns at 0, 0.3, 0.6, 0.9 and 1.2 V, droop_mv, gate_stress_ratio, stress_channel_ratio |
| power | benches/power.spice, with the routed controller | power_mw and its vdd, vref and vcm parts, ctrl_mw of the controller's own supply |
| flow | command flow/bench.py, no corners | route_violations, setup, hold, recovery and removal slack, each also at the slow and fast library, the gated clocks' latency against its bounds, dec_after_act_ns |
| sine | command firma/sine_bench.py: block runs at the corner, benches/sine.spice, then rtl/firma_model.sv in agreement mode on the same samplings | sine_held_diff_lsb, sine_code_diff_lsb, cmp_margin_ns, cmp_latch_ns, every sample's codes and held difference |
| array | command firma/array_bench.py, in signoff/cap_array.toml | weight_error_units, each bit's weight and p of the extracted array |
| comparator_offset | benches/comparator_offset.spice | offset_mv and offset_abs_mv, the mean of the inputs at which the decision flips on rising and falling fine ramps, and latch_offset_mv, half their distance |
| comparator_decision | benches/comparator_decision.spice, in signoff/comparator.toml | decision_ns at +1 mV and -1 mV, the comparator alone on an ideal clock |
| clock_fire | benches/clock_fire.spice, in signoff/comparator_clock.toml | fire_ns, clock_path_ns and reset_ns, the clock leaf alone into the comparator's clock inverter |
| switch_ron | benches/switch_ron.spice, in signoff/bootstrap_switch.toml | ron_ohm at vin = 1.2 V, the switch alone |
| model | command firma/model_bench.py: block runs at the corner, the transistor ramp, then rtl/firma_model.sv with sar_ctrl in Icarus | sndr_db, sfdr_db, enob, snr_db, thd_db, dnl_lsb, inl_lsb, ramp_diff_lsb, every parameter taken (param_*), and the transistor and model codes of the ramp |
| logic | command firma/logic_bench.py, no corners: benches/logic.sv and benches/reset.sv in Icarus | failures, checked_conversions, unknown_outputs |

Every converter bench uses benches/board.spice: vref and vcm from sources behind 1 ohm (the reference buffer's output), 1 uF and 100 nF board capacitors with their ESR and ESL, 1.5 nH and 0.15 ohm of bond wire and 1 pF of pad; the clock from a 50 ohm generator with 200 ps edges through the same bond wire and pad; each input from a 50 ohm source. The comparator benches clock the comparator through the clock buffer and comparator_clock, as in the converter, and the switch bench loads the sample buffer with both sides' switches.

The ramp bench co-simulates rtl/sar_ctrl.sv under Icarus through ngspice's d_cosim. The controller's outputs are delayed by the corner's ctrl_delay and enter kit buffers through 100 ps bridges, and cmp reaches its registers 0.35 ns late, the slow corner's net setup budget, at every corner. Because d_cosim takes part in one analysis only, p is measured inside the transient on the first conversion's MSB step, before the ramp inputs are applied at the code centres (c - 511.5) w with w = 1.2 V / (511 + p). The first conversion is this calibration and is not judged. The deck finds it from the first rise of sample after reset, which is released at 0.5 ns, and times every later step from there, as the power and sine benches do. cmp_margin_ns takes each decision where cmp crosses the level the controller reads, or, where cmp does not move, where the winning StrongARM output crosses vdd/2 plus the longest latch and buffer delay of the same run.

The ramp and power decks run with the KLU solver at reltol = 1e-4, a 200 ps step limit, a widened truncation limit (xtrtol = 30 for the ramp, whose XSPICE devices make xtrtol the one that counts, and trtol = 70 for the power bench) and ngspice's device bypass, which skips the model of a device whose voltages and current moved by less than the convergence tolerance. `make tolerance` compares the ramp's top-plate difference at every comparison instant and its codes with the same deck at the configuration's reltol = 1e-4 and no step limit, at tt, ss and ff, and `make tolerance_power` does the same for the power bench at tt, with its power figure (Design failures, Whole converter, gives both comparisons). The block benches run at the configuration's reltol = 1e-4, and the settle bench with KLU too, which printed the same figures to the last digit at tt, ss and ff in 15% less CPU time.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | the five leaf cells and the top, sar_adc.spice; cap_array.spice is typed out by scripts/cap_array.py |
| layout/ | the Magic scripts of the four drawn leaves |
| rtl/ | the controller, its co-simulation wrapper and the real-number model |
| flow/ | the controller's OpenROAD flow: its script, configuration, constraints and step hooks, and the flow bench with its timing script |
| benches/ | the ngspice benches, the board network and the Icarus testbenches of the model and the controller |
| firma/ | measurement code (endpoint fit, code centres, decision margin, noise integration, array weights, tolerance comparison, SNDR and code density), the benches' post scripts and command benches, the model's longer records and the datasheet's plot script |
| scripts/ | the array generator, the layout pictures, the controller's synthesis script and the netlist writer, which types out Yosys's netlist or the flow's routed one |
| signoff/ | the locked limits, the five configurations and the pending list |
| studies/ | configurations of the runs outside CI (crossings, duty cycle, comparator offset, sine without the turn-off delay, array wires) |
| doc/ | the datasheet and its curves, the design review, the failure log and the layout pictures |
| tests/ | pytest tests of the measurement code, and tests/cases/faults with the planted faults |
