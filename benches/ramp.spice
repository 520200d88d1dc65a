FIRMA ramp: whole converter with the co-simulated controller, eight DC inputs at code centres

.param vdd=1.8 vref=1.2 vcm=0.6 ctrl_delay=0.8n duty=0.5
.param tclk={1/130e6}
.param tconv={13*tclk}
* The first conversion is found from the first rise of sample, which the
* bridge puts ctrl_delay and half its edge after R0; since counts from R0.
* The bridge holds an unknown sample at half vdd, so the rise is taken at 70%.
xstart sample since first_conversion level={0.7*vdd} lead={(ctrl_delay + 50p) * 1e9}
* net setup budget of the controller's register for cmp, against the falling edge
.param cmp_setup=0.35n

.include ../spice/sar_adc.spice
.include board.spice

* supplies, references and clock
vvdd vdd 0 {vdd}
xvref vref 0 board_ref level={vref}
xvcm vcm 0 board_ref level={vcm}
xclock clkin 0 board_clock period={tclk} duty={duty} level={vdd} delay=2n

* converter
xadc vinp vinn vref vcm clkin clk sample cmp_en
+ act8 act7 act6 act5 act4 act3 act2 act1 act0
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 cmp vdd 0 sar_adc

* step calibration in conversion 0
* The top-plate difference is held at R3, after the sampling switch has opened
* and before the comparator first fires, and again as the comparator's clock
* starts to rise for D8, when the msb pair has had the longest time to settle.
* The msb step is 256 vref / (511 + p) with vref at the macro pin.
* The second hold must fall while the comparator is in reset, as it is in the
* settle bench. With 0.58 V across its inputs, an evaluating comparator moves
* the difference by about 1.8 mV (1.6 units of p), and at F4 + ctrl_delay it
* is still evaluating or just resetting at tt and ff.
.param thold1={3*tclk*1e9}
.param tarm={4*tclk*1e9}
bdiff diff 0 v = v(xadc.top_p) - v(xadc.top_n)
bhold1 0 held1 i = (v(since) < ({thold1})) * 0.1 * (v(diff) - v(held1))
chold1 held1 0 1p
rhold1 held1 0 1e12
* track until cmp_clk passes 10% of vdd after R4; frozen then latches the hold
btrack track 0 v = max(v(since) < ({tarm}), (v(xadc.cmp_clk) < ({0.1*vdd})) * (v(frozen) < 0.5))
rtrack track 0 1e9
bfreeze 0 frozen i = (v(since) > ({tarm})) * (v(xadc.cmp_clk) > ({0.1*vdd})) * (v(frozen) < 1) * 1m
cfrozen frozen 0 1p
rfrozen frozen 0 1e12
bhold2 0 held2 i = v(track) * 0.1 * (v(diff) - v(held2))
chold2 held2 0 1p
rhold2 held2 0 1e12
bhold_ref 0 held_ref i = v(track) * 0.1 * (v(vref) - v(held_ref))
chold_ref held_ref 0 1p
rhold_ref held_ref 0 1e12

* converter step from the held values, w = vref / (511 + p) = vref * step / (256 vref_pin)
bstep step 0 v = (v(frozen) > 0.5) ? {vref} * abs(v(held1) - v(held2)) / (256 * max(v(held_ref), 0.1)) : {vref / 520}
rstep step 0 1e9

* eight DC inputs at code centres, one for each conversion after the calibration
.param code1=66 code2=193 code3=320 code4=447 code5=576 code6=703 code7=830 code8=957
.param tstep1={(12.5*tclk + 0.3n)*1e9} tnext={tconv*1e9}
bcode code 0 v = ({513 - 511.5})
+ + ({code1 - 513}) * min(max((v(since) - ({tstep1})) / 0.2, 0), 1)
+ + ({code2 - code1}) * min(max((v(since) - ({tstep1 + tnext})) / 0.2, 0), 1)
+ + ({code3 - code2}) * min(max((v(since) - ({tstep1 + 2*tnext})) / 0.2, 0), 1)
+ + ({code4 - code3}) * min(max((v(since) - ({tstep1 + 3*tnext})) / 0.2, 0), 1)
+ + ({code5 - code4}) * min(max((v(since) - ({tstep1 + 4*tnext})) / 0.2, 0), 1)
+ + ({code6 - code5}) * min(max((v(since) - ({tstep1 + 5*tnext})) / 0.2, 0), 1)
+ + ({code7 - code6}) * min(max((v(since) - ({tstep1 + 6*tnext})) / 0.2, 0), 1)
+ + ({code8 - code7}) * min(max((v(since) - ({tstep1 + 7*tnext})) / 0.2, 0), 1)
rcode code 0 1e9

* 50 ohm input sources
bsource_p source_p 0 v = {vcm} + 0.5 * v(code) * v(step)
bsource_n source_n 0 v = {vcm} - 0.5 * v(code) * v(step)
rsource_p source_p vinp 50
rsource_n source_n vinn 50

* controller, co-simulated; its outputs reach the kit buffers ctrl_delay after the edge
* released before the first clock edge, so the synchroniser's two edges put R0 at the third
vreset reset_n 0 pwl(0 0 0.5n 0 0.7n {vdd})
aclock_in [clk reset_n] [d_clk d_reset_n] clock_bridge
.model clock_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
* cmp is unknown between 30% and 70% of vdd, and reaches the registers late by the setup budget
acmp_in [cmp] [d_cmp] cmp_bridge
.model cmp_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay={cmp_setup} fall_delay={cmp_setup}
acontroller [d_clk d_reset_n d_cmp]
+ [d_sample d_cmp_en d_act8 d_act7 d_act6 d_act5 d_act4 d_act3 d_act2 d_act1 d_act0
+ d_dec8 d_dec7 d_dec6 d_dec5 d_dec4 d_dec3 d_dec2 d_dec1 d_dec0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"] delay={ctrl_delay}
aoutputs [d_sample d_cmp_en d_act8 d_act7 d_act6 d_act5 d_act4 d_act3 d_act2 d_act1 d_act0
+ d_dec8 d_dec7 d_dec6 d_dec5 d_dec4 d_dec3 d_dec2 d_dec1 d_dec0]
+ [sample cmp_en act8 act7 act6 act5 act4 act3 act2 act1 act0
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* code readout for the post script
acode_out [d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid]
+ [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid] output_bridge
rdata9 data9 0 1e6
rdata8 data8 0 1e6
rdata7 data7 0 1e6
rdata6 data6 0 1e6
rdata5 data5 0 1e6
rdata4 data4 0 1e6
rdata3 data3 0 1e6
rdata2 data2 0 1e6
rdata1 data1 0 1e6
rdata0 data0 0 1e6
rvalid valid 0 1e6

* the comparator's sr latch starts from a defined state, not from its balanced point
.ic v(xadc.cmp_out)=0 v(xadc.cmp_outb)={vdd}

* ngspice drops trtol to 1 where xspice devices are present; the bridges here
* need no tighter step than the analog
.options xtrtol=7

* tolerance_reference=1 runs the analysis at the configuration's own tolerance
.param tolerance_reference=0
.csparam tolerance_reference={tolerance_reference}

.control
set num_threads=1
save clk cmp valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 xadc.xcomparator.lp xadc.xcomparator.ln held1 held2 held_ref
save xadc.top_p xadc.top_n xadc.cmp_clk
* ngspice -b runs a dot analysis as well as a run command, and the
* co-simulated controller takes part in one analysis only, so the transient is
* started here; 917 ns covers the last code at the longest ctrl_delay
if tolerance_reference > 0
  echo "analysis at the reference tolerance"
  tran 20p 917n
else
  * reltol stays at 1e-4 because the comparator resolves half an lsb on a
  * 0.6 v common mode, and reltol = 1e-3 flipped decisions at ss. Only the
  * truncation limit is widened; xtrtol = 100 flipped the msb. bypass skips
  * the model of a device whose terminal voltages moved by less than the
  * convergence tolerance, as most of the drivers' devices have at any
  * instant; chgtol = 1e-12 flipped the msb, so it stays at its default
  option klu xtrtol=30 bypass=1
  tran 20p 917n 0 200p
end
rusage time traniter tranpoints

* held values stand still after the calibration
meas tran ref_v find v(held_ref) at=900n
meas tran held1_v find v(held1) at=900n
meas tran held2_v find v(held2) at=900n
let p_units = 256 * ref_v / abs(held1_v - held2_v) - 511
echo "p_units = $&p_units"
wrdata ramp_waves.txt clk cmp valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 xadc.xcomparator.lp xadc.xcomparator.ln
wrdata plate_waves.txt xadc.top_p xadc.top_n xadc.cmp_clk
.endc

.end
