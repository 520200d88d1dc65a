Design failures
===============

Each entry is a failure met while the converter was built, with its cause and the fix that was kept.

Controller and co-simulation
----------------------------

Controller counted two cycles on each clock edge
   The clock's bridge into the co-simulated controller had an unknown band between 30% and 70% of vdd, so each edge passed through x and Icarus saw a posedge on 0 to x and again on x to 1. The clock and reset bridges now switch at vdd/2 with no unknown band. Only cmp keeps the band, since an unknown decision must show.

Controller dead after an earlier analysis
   d_cosim under Icarus takes part in one analysis only. After an .ac or a first .tran, the second analysis ran with the controller's outputs frozen, and a ``reset`` between them hung ngspice. The top-plate parasitic p is therefore measured inside the single transient, by equal and opposite charges put on the top plates after the first sample and the same charge on 16 kit units.

Every converter transient ran twice
   ngspice in batch mode runs a dot .tran line and a ``run`` in the control block both, so the ramp and power decks simulated twice, and the ramp's second transient ran with the controller frozen and overwrote its waveforms. The transient is now started in the control block alone.

Converter transient held to short steps
   ngspice lowers trtol to 1 wherever XSPICE devices are present, which held the ramp's steps below what the analog needs. The ramp deck sets xtrtol to the usual 7, which ran 1.4 times as fast over the first 120 ns at tt.

Valid strobe on the first edge after reset
   valid was loaded from the cycle count alone, so the first falling edge after reset strobed a code of 0. It is now qualified by act[0], which is set only in a conversion.

Whole converter
---------------

Twenty Newton iterations at every time point
   With trapezoidal integration, the bond wires and board capacitors with the sampling switches in the circuit took about 20 iterations and 2 ps steps while nothing moved. Gear integration (``method=gear`` for every run) brought it back to a few iterations a point.

Comparator latch balanced at the operating point
   The NOR latch has no preferred state with both StrongARM outputs reset, so the operating point put both of its outputs at 0.85 V. The converter benches start it from a set state with .ic.

Converter transients over the CPU budget
   At the configuration's reltol = 1e-4 a ramp took 23 to 24 CPU-minutes and the power bench 36, against 6 each, and every setting that moves the time points also moves the ramp's in-run calibration at ss, where the charge is injected while the sampling switch still conducts (reltol = 1e-3 with a 100 ps step limit gave p = 19.42 units against 16.27). The power bench's codes moved by one at reltol = 1e-3. Both decks therefore take only the KLU solver, which keeps every time point of the reference run, and neither meets the budget while the calibration of the design review's finding 10 stands.

   The figures are from the runs and the comparison of ``make tolerance`` and ``make tolerance_power`` on the schematic netlists. Other simulations shared the machine, so the CPU times are higher than on an idle one. The reference is the same deck at the configuration's tolerance (``--at tolerance_reference=1``), and the comparison reads v(top_p) - v(top_n) at every rising edge of the comparator's clock, 90 in a ramp.

   ===========================  ========  ========  ========
   Ramp                         tt        ss        ff
   ===========================  ========  ========  ========
   CPU-minutes, reference       23.57     23.13     24.32
   CPU-minutes, KLU             17.19     18.14     17.21
   Largest difference (LSB)     0.0000    0.0003    0.0004
   p in both runs (units)       14.885    16.269    18.600
   ===========================  ========  ========  ========

   The codes of both runs are 66, 193, 320, 447, 576, 703, 830 and 957 at tt and ff and 69, 195, 321, 447, 576, 702, 828 and 954 at ss. The power bench reads 0.300979 mW (vdd 0.274328, vref 0.027396 and vcm -0.000745 mW) with the codes 643, 269 and 874 in both runs, in 35.96 CPU-minutes at the reference tolerance and 24.04 with KLU.

   Faster settings were run by ``signoff sim`` on the same decks and are not kept:

   ===================================================================  =============  ======================================
   Setting, each with KLU                                               CPU-minutes    Against the reference run
   ===================================================================  =============  ======================================
   Ramp, reltol 1e-3, TMAX 100 ps                                       7.0, 7.6, 8.3  0.019 LSB at tt, 0.013 at ff, 64 at ss
   Ramp, reltol 1e-3, abstol 1e-10, vntol 1e-5, TMAX 200 ps             7.5 at tt      0.096 LSB at tt
   Power, reltol 1e-3, TMAX 100 ps                                      9.5            +0.13%, code 269 read as 268
   Power, reltol 1e-3, trtol 12, abstol 1e-10, vntol 1e-5, TMAX 200 ps  7.2            -0.52%, code 874 read as 875
   Power, reltol 1e-3, trtol 20, TMAX 200 ps                            6.0            -0.05%, codes 656, 280 and 867
   ===================================================================  =============  ======================================

   The first setting's three CPU times are for tt, ss and ff, and at ss it moved the codes by up to 3 (72, 197, 323, 448, 575, 700, 826 and 951).

Sampling switch
---------------

Boost capacitor's bottom plate pulled below vss
   The bottom plate was released while the gate was still taking charge from the boost capacitor, and went about 0.6 V below vss at turn-on. A late copy of the hold phase now releases it about 0.6 ns after sample rises, with a 4 um pull-down.

Discharge cascode over vdd
   The discharge node fell before the gate, putting 1.13 to 1.16 vdd across the cascode at ss with vin at 1.2 V. The hold phase now rises about 0.3 ns after the bottom plate's, so the bottom plate pulls the gate down by vin first, the cascode is 6 um wide, and a PMOS clamp holds the discharge node at vdd while sampling.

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

Measure at the end of the run
   A ``find ... at=`` at the last time point found nothing, which voids the run. The transient is run to 1.05 periods.

Capacitor array and driver bank
-------------------------------

Settle bench stalled on the bond wires
   Trapezoidal integration rang on the bond-wire inductors and the step fell to about 10 fs at the sample edge. The bench uses Gear integration.

Overlap current read zero
   ngspice gives a BSIM4 device's drain current as a magnitude. Each level's current into the plate now takes its sign from the level voltage against the plate voltage.

Sub-circuit parameters refused
   A .param inside a sub-circuit fails under ngspice's hsa compatibility mode, which the sign-off runs use. Widths are written as expressions on each instance through width-parameterised switch sub-circuits.
