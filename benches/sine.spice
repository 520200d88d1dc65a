FIRMA sine: whole converter with the co-simulated controller on a coherent sine at -1 dBFS

.param vdd=1.8 vref=1.2 vcm=0.6 ctrl_delay=0.8n duty=0.5
.param tclk={1/130e6}
.param tconv={13*tclk}
* net setup budget of the controller's register for cmp, against the falling edge
.param cmp_setup=0.35n

* 7 cycles in 16 conversions, so the samples fall at 16 evenly spread phases
.param cycles=7 conversions=16
.param fsine={cycles / (conversions * tconv)}
.param amplitude={1.2 * 10**(-1/20)}
* The phase is set against the first sampling's nominal end, 2.5 periods after
* the first rising edge that can follow reset, and puts that sample half a
* phase step from a zero crossing. A controller that starts two periods later
* moves every phase by 1.07 steps, so no sample comes near 0 v either way.
.param tphase={2.1n + 2*tclk + 2.5*tclk}
.param phase={3.141592653589793 / conversions}
* covers the last code of a controller that starts up to two periods late
.param tstop={2.1n + 4*tclk + (conversions - 1)*tconv + 12.5*tclk + ctrl_delay + 3n}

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

* 50 ohm input sources
bsource_p source_p 0 v = {vcm} + {0.5*amplitude} * sin({2*3.141592653589793*fsine} * (time - {tphase}) + {phase})
bsource_n source_n 0 v = {vcm} - {0.5*amplitude} * sin({2*3.141592653589793*fsine} * (time - {tphase}) + {phase})
rsource_p source_p vinp 50
rsource_n source_n vinn 50

* controller, co-simulated; its outputs reach the kit buffers ctrl_delay after the edge
vreset reset_n 0 pwl(0 0 15.1n 0 15.3n {vdd})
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

* code readout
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

.csparam tstop={tstop}
.csparam fsine={fsine}
.csparam conversions={conversions}

.control
set num_threads=1
save clk cmp valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 xadc.xcomparator.lp xadc.xcomparator.ln
save xadc.sample_buf vinp vinn xadc.top_p xadc.top_n
* the ramp's transient settings, which its tolerance comparison covers
option klu xtrtol=30 bypass=1
tran 20p $&tstop 0 200p
rusage time traniter tranpoints

echo "sine_hz = $&fsine"
echo "sine_conversions = $&conversions"
wrdata sine_waves.txt clk cmp valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 xadc.xcomparator.lp xadc.xcomparator.ln
wrdata pin_waves.txt xadc.sample_buf vinp vinn xadc.top_p xadc.top_n
.endc

.end
