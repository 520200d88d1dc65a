FIRMA 10-bit 10 MS/s SAR ADC
============================

FIRMA is a 10-bit, 10 MS/s fully differential successive-approximation ADC hard macro in SKY130 for the digital control loop of a multiphase buck controller. The input is sampled on the top plates of two binary-weighted MIM capacitor arrays of 511 units each through bootstrapped NMOS switches. The conversion uses merged capacitor switching: the first comparison is made on the sampled charge, and each later decision moves one bottom-plate pair from Vcm to Vref or to ground, so the comparator's input common mode stays at Vcm. A PMOS-input StrongARM comparator with an SR latch resolves each bit, and a synchronous controller on sky130_fd_sc_hd runs the 13-cycle conversion from a 130 MHz clock.

::

               bootstrap_switch         cap_array                      comparator
   vinp ───────[ S ]───────── top_p ──┬──||── bot_p8..0 ──┐      ┌──────────────┐
                                      └──────────────────────────►│ inp     outp ├──► cmp
   vinn ───────[ S ]───────── top_n ──┬──||── bot_n8..0 ──┤      │ inn     outn │
                                      └──────────────────────────►│     clk      │
                                                           │      └──────▲───────┘
                                             driver_bank ◄─┘             │ comparator_clock
   vref, vcm ──────────────────────────────►  (three-level drivers, decoupling)
                                               ▲ act[8:0], dec[8:0]
   clkin ──► clock buffer ──► sar_ctrl ──► sample, cmp_en; data[9:0], valid

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Type
     - Description
   * - vinp, vinn
     - analog in
     - Differential input, each side 0 to 1.2 V about vcm. Each side presents the sampling switch and one array, 5.3 pF at tt, while sampling.
   * - vref
     - analog in
     - Reference, 1.2 V, from a low-impedance source with board decoupling. It supplies the charge of the array's bottom plates.
   * - vcm
     - analog in
     - Common mode, 0.6 V. The input's common mode must equal it.
   * - clkin
     - digital in
     - Conversion clock, 130 MHz, 48% to 52% duty cycle.
   * - rst_n
     - digital in
     - Reset, active low, asserted asynchronously and released in step with clk through two registers. Conversions run continuously after its release, the first sampling starting two or three rising edges after it.
   * - data[9:0]
     - digital out
     - Offset-binary code of the last conversion, held for one conversion.
   * - valid
     - digital out
     - One-cycle strobe, high for the clock period in which a new code appears on data.
   * - vdd, vss
     - supply
     - 1.8 V core supply and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Reference vref
     -
     - 1.2
     -
     - V
   * - Common mode vcm
     -
     - 0.6
     -
     - V
   * - Differential input, peak to peak (full scale)
     -
     - 2.4
     -
     - V
   * - Clock frequency
     -
     - 130
     -
     - MHz
   * - Clock duty cycle
     - 48
     - 50
     - 52
     - %
   * - Conversion rate
     -
     - 10
     -
     - MS/s

vdd must be applied before vref and vcm and removed after them, because with vdd at 0 the driver bank's switches conduct from vref into the vdd rail.

The macro is characterised at three corners: tt (typical devices, 1.80 V, 27 C), ss (slow devices, high resistance and capacitance, 1.71 V, -40 C) and ff (fast devices, low resistance and capacitance, 1.89 V, 125 C). The benches feed vref and vcm through 1.5 nH and 0.15 ohm of bond wire and 1 pF of pad from 1 uF and 100 nF board capacitors, the clock through the same bond wire from a 50 ohm generator with 200 ps edges, and each input side from 50 ohm.

Transfer function
-----------------

The code is

   code = floor(v / w) + 512, clamped to 0..1023, with w = vref / (511 + p)

where v is the differential input vinp - vinn at the sampling instant and p the top-plate parasitic in units of the array's unit capacitor (array wiring, switch and comparator input). The 511/512 transition lies at 0 V. Because p is 8.7 to 12.6 units over the corners, w is 2.30 to 2.29 mV and the gain is 1.5% to 2.3% above the nominal 2.4 V / 1024 = 2.344 mV a code. The gain and offset errors below are untrimmed, and the macro has no trim.

Conversion timing
-----------------

Rk is the rising clock edge at k T and Fk the falling edge half a period later (T = 7.69 ns).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Phase
     - Edges
     - Action
   * - Sample
     - R0 to F2
     - The switches are on and every bottom plate is at vcm.
   * - First comparison
     - F2 to F3
     - The comparator fires after R3 on the sampled charge. F3 registers D9 and moves the 256-unit pair.
   * - Comparisons 2 to 10
     - F(k+1) to F(k+2)
     - The array settles in the low half, the comparator fires after R(k+2), and F(k+2) registers D(10-k) and moves the next pair (none after D0).
   * - Reset
     - F12 to R13
     - The code is registered on data, valid is strobed and the bottom plates return to vcm.

A code is registered on data and valid is strobed at F12, 10 clock periods after its sampling instant (F2), and a new conversion starts every 13 periods.

Characteristics
---------------

Each figure names its source: the transistor-level converter with its four drawn leaves (capacitor array, comparator, comparator clock and sampling switches) from their Magic extractions and the driver bank and kit cells from their schematics (extracted), or the real-number model on parameters from the same corner's block runs on those netlists (model). Unless a figure names another run, every value is from the clean-clone CI run of revision 9a73607, `signoff run signoff/firma.toml`. The README's results table gives the schematic figure of each row beside the extracted one.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 9 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     -
     - 10
     -
     - bit
     -
   * - Conversion rate
     - 130 MHz clock
     -
     - 10
     -
     - MS/s
     -
   * - Latency, sampling instant to code
     -
     -
     - 10
     -
     - clock periods
     -
   * - Input capacitance while sampling, each side
     - (511 + p) units
     - 4.47
     - 5.35
     - 6.37
     - pF
     - extracted
   * - Top-plate parasitic p
     - settle bench
     - 9.52
     - 11.34
     - 13.70
     - units
     - extracted
   * - Code error after the endpoint fit
     - eight code centres, no mismatch
     -
     - 0
     - 0.86
     - LSB
     - extracted
   * - Gain error, untrimmed
     - against 2.4 V full scale
     - +1.64
     - +2.04
     - +2.60
     - %
     - extracted
   * - Offset, untrimmed
     - five mismatch samples at tt
     - -4.5
     -
     - 5.5
     - LSB
     - extracted
   * - Comparator offset, sigma
     - 30 mismatch samples at tt, `make offset`
     -
     - 1.99
     -
     - LSB
     - extracted
   * - Comparator offset without mismatch, magnitude
     - mean of rising and falling flips
     - 0.053
     - 0.170
     - 0.306
     - mV
     - extracted
   * - Comparator latch state offset, in favour of a change
     - half the distance of those flips
     - 0.190
     - 0.443
     - 0.443
     - mV
     - extracted
   * - SNDR
     - 4.9 MHz, -1 dBFS
     - 58.93
     - 59.97
     - 60.29
     - dB
     - model
   * - SFDR
     - 4.9 MHz, -1 dBFS
     - 73.2
     - 75.5
     - 76.3
     - dB
     - model
   * - ENOB, referred to full scale
     - 4.9 MHz, -1 dBFS
     - 9.63
     - 9.80
     - 9.86
     - bit
     - model
   * - DNL, largest magnitude
     - code density, slow ramp
     -
     - 0.29
     - 0.33
     - LSB
     - model
   * - INL, largest magnitude, end-point
     - code density, slow ramp
     -
     - 0.34
     - 0.56
     - LSB
     - model
   * - Model against transistors, largest code difference
     - eight code centres
     -
     - 0
     - 1
     - LSB
     - model and extracted
   * - Model against transistors, largest held difference
     - 4.375 MHz sine, -1 dBFS, 16 samples; tt and ff outside CI
     - 0.258
     - 0.258
     - 0.287
     - LSB
     - model and extracted
   * - Model against transistors on the sine, largest code difference
     - the same sine
     - 1
     - 1
     - 1
     - LSB
     - model and extracted
   * - MSB settling to 0.5 LSB
     -
     - 1.59
     - 1.84
     - 2.36
     - ns
     - extracted
   * - MSB settling to 0.5 LSB, dec8 after act8 by 0.3 ns
     - bound of the flow's dec after act
     - 2.07
     - 2.07
     - 2.60
     - ns
     - extracted
   * - vref and vcm error at the comparison instant
     - after the MSB step
     -
     - 0.144, 0.018
     - 0.178, 0.018
     - mV
     - extracted
   * - Comparator decision time
     - 1 mV input
     - 0.522
     - 0.702
     - 1.384
     - ns
     - extracted
   * - Comparator decision time
     - 1 uV input
     - 0.581
     - 0.761
     - 1.715
     - ns
     - extracted
   * - Latch regeneration time constant
     - from 100 uV to 1 uV
     - 66.9
     - 66.9
     - 242.8
     - ps
     - extracted
   * - Comparator input-referred noise
     - estimate from .noise
     - 0.147
     - 0.228
     - 0.435
     - mV rms
     - extracted
   * - Decision to registering edge, less 0.35 ns setup
     - DC ramp
     - 0.855
     - 1.828
     - 2.148
     - ns
     - extracted
   * - Decision to registering edge, less 0.35 ns setup
     - 4.375 MHz sine; tt and ff outside CI
     - 0.551
     - 1.798
     - 1.999
     - ns
     - extracted
   * - Switch on-resistance
     - vin = 1.2 V
     - 87.7
     - 87.7
     - 104.6
     - ohm
     - extracted
   * - Switch droop over 80 ns
     -
     - 0.0041
     - 0.0588
     - 0.0760
     - mV
     - extracted
   * - Power from vdd, vref and vcm
     - tt, 10 MS/s
     -
     - 0.543
     -
     - mW
     - extracted

Typ is the tt corner, and min and max are the extremes over tt, ss and ff, so a min or max may fall at either extreme corner. Rows with a condition at tt hold at that corner alone. The comparator's offset sigma comes from `make offset` on the extracted comparator (30 fixed-seed mismatch samples at tt, on the revision after 25ad7ad), and the converter's five offset samples from the ramp's mismatch run in the CI run above. The comparator's offsets without mismatch are the mean of the flips on a rising and a falling fine ramp, and its latch state offset is half their distance, an offset that the SR latch's held state adds in favour of a change of state. The model's DNL and INL come from 20 conversions a code, so each code's width is known to about 0.05 LSB.

Noise figures are estimates from ngspice's .noise at an operating point that stands for the comparator's integration phase, because ngspice has no periodic noise analysis and its devices are silent in transient analysis.

Crossings and duty cycle
------------------------

Each block's shortest bench was run once at the crossings of the operating ranges, outside CI (`signoff run studies/crossings.toml` on revision 6f6653b, before the comparator, its clock and the switch were drawn). The settle bench holds the extracted array, and every other figure is from the schematic with estimated wire loads. These crossings were not run again on the extractions.

.. list-table::
   :header-rows: 1
   :widths: 28 12 15 15 15 15

   * - Figure
     - Limit
     - ss, 125 C
     - ff, 1.71 V, 125 C
     - ss, res and cap low
     - ff, res and cap high
   * - MSB settling to 0.5 LSB (ns)
     - at most 3
     - 2.16
     - 1.65
     - 2.16
     - 2.29
   * - vref and vcm at the comparison instant (mV)
     - at most 1
     - 0.107, 0.012
     - 0.015, 0.013
     - 0.049, 0.003
     - 0.060, 0.022
   * - Comparator decision at 1 mV (ns)
     - at most 1.5
     - 0.659
     - 0.476
     - 1.046
     - 0.404
   * - Comparator noise, estimate from .noise (mV rms)
     - at most 0.8
     - 0.334
     - 0.526
     - 0.186
     - 0.631
   * - Switch on-resistance at 1.2 V (ohm)
     - at most 150
     - 134.1
     - 110.5
     - 85.5
     - 91.8
   * - Switch droop over 80 ns (mV)
     - at most 0.23
     - 0.027
     - 0.001
     - 0.025
     - 0.002
   * - Switch gate against either terminal, over vdd
     - at most 1.0
     - 0.893
     - 0.879
     - 0.873
     - 0.898
   * - Every switch device, largest terminal pair over vdd
     - at most 1.0
     - 1.039
     - 1.034
     - 1.033
     - 1.039

The converter's ramp at ss with the clock at 48% and 52% duty (`signoff run studies/duty.toml` on revision 6f6653b, extracted array and schematic leaves, not run again on the extractions) converts every code centre of the ramp exactly (66 to 957), with 1.105 and 1.404 ns between the last decision and the registering edge less the 0.35 ns setup, against at least 0.3 ns.

Controller
----------

The controller is synthesised and routed by the stock OpenROAD flow on sky130_fd_sc_hd and timed on its routed layout at the kit's ss_n40C_1v60 and ff_n40C_1v95 libraries with a 5% derate, 130 MHz at 48% duty. Each output must change within 1.6 ns (slow) and 0.5 ns (fast) of clk with no buffer between its register and the port, and cmp arrives 0.35 ns before the falling edge that registers it. Each decision register takes cmp directly on a kit clock gate of its own, fed from clk ahead of the clock tree, and rst_n is released through two registers on clk. The routing has no violation, setup is met by 0.077 ns at the slow library and 0.018 ns at the fast one, hold by 0.554 and 0.207 ns, and recovery and removal from the reset synchroniser by 1.847 and 0.228 ns at the least. A dec output reaches its port at most 0.259 ns after the act output of the same pair, and the MSB settles within 3 ns with that skew rounded up to 0.3 ns. In its self-checking testbench around the model, every code of 1,059 conversions equals the ideal transfer exactly, and no output is unknown after reset at power-up, in the middle of a conversion or with reset released 50 ps from a clock edge.

Known deviations
----------------

This row of the specification is not met, and it stays open with its best figure:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Figure
     - Cause
   * - Every switch device, largest terminal pair over vdd, at most 1.0
     - 1.041, 1.062 and 1.030 at tt, ss and ff (extracted)
     - The kit buffer's own edges overshoot the rails on sample by about 55 mV, and a node held through an on-resistance overshoots by Cgd dV/dt Ron. The gate's stress against either terminal of the main switch meets its row (0.879 at most).

Layout
------

.. image:: cap_array.png
   :width: 60%

The capacitor array with its dummy ring measures 168.86 x 134.40 um (22,695 um2). The two halves are mirrored about the centre line, bits of 16 units and more are placed common-centroid within each half, and the top plates run on met4 crossing no bottom-plate route.

.. image:: comparator.png
   :width: 30%

The comparator measures 21.2 x 52.8 um (1,119.9 um2). Its input pair is a cross quad with a dummy at each end of both rows, and the tail, the latch's cross pairs, the resets and the NOR latch are mirrored about the pair's axis, with inp and inn, dip and din, lp and ln and outp and outn routed as mirrored pairs.

.. image:: comparator_clock.png
   :width: 60%

The comparator clock measures 40.0 x 3.2 um (128.1 um2): the kit's dlclkp_1 and a tap cell from their library layouts beside one row of the delay chain's thirteen devices.

.. image:: bootstrap_switch.png
   :width: 50%

The sampling switch measures 45.6 x 36.4 um (1,660.6 um2), one cell for both sides: its devices in one row, the main device in two fingers that share the drain on the top plate, and the boost capacitor below the bottom-plate devices. The driver bank and the controller's placement in the macro are not yet drawn, and the routes between leaves (cmp and cmp_clk) are estimated in the top-level netlist.

Curves
------

The curves are drawn by firma/datasheet_plots.py. Its records were made by firma/model_curves.py on the parameters of the ss model bench run in the clean-clone CI run of revision 6f6653b, on the schematic comparator, clock and switches with their estimated wire loads, and were not made again on the extractions, and the ramp codes come from that run's three model bench runs. `make curves` does the same on fresh model bench runs. They are from the model in product mode, with unit mismatch, kT/C, the comparator's noise and its offset drawn from fixed seeds.

.. image:: spectrum_ss.png

Spectrum of a 16,384-sample coherent sine at -1 dBFS and 4.9 MHz (8,029 cycles), at ss. SNDR is 59.78 dB, SFDR 70.3 dB and ENOB 9.78.

.. image:: linearity_ss.png

DNL and INL by code density on a slow ramp of 64 conversions a code, at ss. INL is taken against the line through the end transitions. The largest magnitudes are 0.195 LSB of DNL and 0.314 LSB of INL.

.. image:: sndr_frequency_ss.png

SNDR and SFDR against input frequency at -1 dBFS, 4,096 samples a point, at ss. SFDR falls with frequency because the switch's turn-off delay changes with vin.

.. image:: ramp_codes.png

Codes of the converter on transistors with the extracted array and of the model in agreement mode, on the same eight inputs at code centres, at each corner.

Over 20 seeds of the model's own draws at ss (unit mismatch, kT/C and comparator noise; the comparator's offset stays the one drawn on transistors), SNDR lies between 58.47 and 60.06 dB, SFDR between 66.32 and 71.98 dB, the largest DNL between 0.236 and 0.485 LSB and the largest INL between 0.292 and 0.665 LSB, each seed with 4,096 sine samples and 20 ramp conversions a code.
