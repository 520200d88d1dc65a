FIRMA power: whole converter with the routed controller on kit cells, three conversions after start-up

.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/130e6}
.param tconv={13*tclk}
.param tswitch={(tconv - 2n)*1e9}

.include ../spice/sar_adc.spice
.include ../build/sar_ctrl_routed.spice
.include board.spice

* supplies, references and clock; the macro's reference pins are measured behind the bond wires
vvdd vdd 0 {vdd}
* the controller's own supply, so that its part can be told apart
vvdd_ctrl vdd_ctrl 0 {vdd}
xvref vref_bond 0 board_ref level={vref}
xvcm vcm_bond 0 board_ref level={vcm}
vmeasure_ref vref_bond vref 0
vmeasure_cm vcm_bond vcm 0
xclock clkin 0 board_clock period={tclk} duty=0.5 level={vdd} delay=2n

* the first conversion, found from the first rise of sample
xstart sample since first_conversion level={0.5*vdd}

* three DC inputs away from any transition, from 50 ohm sources, each set 2 ns
* before the R0 of its conversion
binput_p source_p 0 v = ({vcm + 0.1503}) + ({-0.2771 - 0.1503}) * min(max((v(since) - ({tswitch})) / 0.2, 0), 1)
+ + ({0.4137 + 0.2771}) * min(max((v(since) - ({tswitch + tconv*1e9})) / 0.2, 0), 1)
binput_n source_n 0 v = ({vcm - 0.1503}) - ({-0.2771 - 0.1503}) * min(max((v(since) - ({tswitch})) / 0.2, 0), 1)
+ - ({0.4137 + 0.2771}) * min(max((v(since) - ({tswitch + tconv*1e9})) / 0.2, 0), 1)
rsource_p source_p vinp 50
rsource_n source_n vinn 50

xadc vinp vinn vref vcm clkin clk sample cmp_en
+ act8 act7 act6 act5 act4 act3 act2 act1 act0
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 cmp vdd 0 sar_adc

* controller from the flow's routed netlist, clock tree and extracted wire capacitance included
* released before the first clock edge, so the synchroniser's two edges put R0 at the third
vreset reset_n 0 pwl(0 0 0.5n 0 0.7n {vdd})
xcontroller clk reset_n cmp sample cmp_en
+ act8 act7 act6 act5 act4 act3 act2 act1 act0
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vdd_ctrl 0 sar_ctrl_routed

* the comparator's sr latch starts from a defined state, not from its balanced point
.ic v(xadc.cmp_out)=0 v(xadc.cmp_outb)={vdd}

* tolerance_reference=1 runs the analysis at the configuration's own tolerance
.param tolerance_reference=0
.csparam tolerance_reference={tolerance_reference}

.control
set num_threads=1
save vvdd#branch vvdd_ctrl#branch vmeasure_ref#branch vmeasure_cm#branch valid sample vdd xvref.source xvcm.source
save clk data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
save xadc.top_p xadc.top_n xadc.cmp_clk
* started here rather than by a dot line, so that ngspice -b runs it once;
* 417.6 ns holds four conversions after the third rising edge
if tolerance_reference > 0
  echo "analysis at the reference tolerance"
  tran 20p 417.6n
else
  * reltol = 1e-3 moved a code by one, so only the truncation limit is widened,
  * and bypass skips the model of a device whose terminal voltages moved by
  * less than the convergence tolerance; trtol = 50 with chgtol = 1e-13 moved
  * two codes, so chgtol stays at its default
  option klu trtol=70 bypass=1
  tran 20p 417.6n 0 200p
end
rusage time traniter tranpoints

* Three conversions' time from 1 ns before conversion 1, which begins one
* conversion after the first rise of sample; conversion 0 is the start-up.
meas tran vdd_start find v(vdd) at=1n
let sample_half = vdd_start / 2
meas tran t_first when v(sample)=$&sample_half rise=1
let t_from = t_first + 13 / 130e6 - 1e-9
let t_to = t_from + 3 * 13 / 130e6
let window = t_to - t_from
meas tran vdd_charge integ i(vvdd) from=$&t_from to=$&t_to
meas tran ctrl_charge integ i(vvdd_ctrl) from=$&t_from to=$&t_to
meas tran ref_charge integ i(vmeasure_ref) from=$&t_from to=$&t_to
meas tran cm_charge integ i(vmeasure_cm) from=$&t_from to=$&t_to
meas tran vdd_level avg v(vdd) from=$&t_from to=$&t_to
meas tran vref_level avg v(xvref.source) from=$&t_from to=$&t_to
meas tran vcm_level avg v(xvcm.source) from=$&t_from to=$&t_to

* a source's current out of its positive terminal is negative
let ctrl_mw = -ctrl_charge * vdd_level / window * 1e3
let vdd_mw = -vdd_charge * vdd_level / window * 1e3 + ctrl_mw
let ref_mw = ref_charge * vref_level / window * 1e3
let cm_mw = cm_charge * vcm_level / window * 1e3
let power_mw = vdd_mw + ref_mw + cm_mw
echo "vdd_mw = $&vdd_mw"
echo "ctrl_mw = $&ctrl_mw"
echo "ref_mw = $&ref_mw"
echo "cm_mw = $&cm_mw"
echo "power_mw = $&power_mw"

* fails unless three conversions end in the run
let half = vdd_level / 2
meas tran conversions_ns trig v(valid) val=$&half rise=1 targ v(valid) val=$&half rise=3
wrdata power_waves.txt clk valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
wrdata plate_waves.txt xadc.top_p xadc.top_n xadc.cmp_clk
.endc

.end
