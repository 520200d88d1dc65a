comparator decision time, clock path and kickback at 1 mV differential input

.include ../spice/comparator.spice
.include ../spice/comparator_clock.spice
.param vdd=1.8 vref=1.2 vcm=0.6 ctrl_delay=0.8e-9
.param period=7.6923e-9 start=1e-9 vdiff=1e-3

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* system clock and its kit buffer, then each comparator's own clock leaf as in the converter
vclk clock_source 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
xclkbuf clock_source 0 0 vdd vdd sysclk sky130_fd_sc_hd__clkbuf_4

* comparator at +1 mv
xclock_pos sysclk vdd clk_pos vdd 0 comparator_clock
xarray_pos_p inp_pos vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xarray_pos_n inn_pos vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
* 1 gohm stands for the open sampling switch, so the top plates float during the run
rhold_pos_p inp_pos level_pos_p 1g
rhold_pos_n inn_pos level_pos_n 1g
vlevel_pos_p level_pos_p 0 {vcm+vdiff/2}
vlevel_pos_n level_pos_n 0 {vcm-vdiff/2}
xdut_pos inp_pos inn_pos clk_pos outp_pos outn_pos vdd 0 comparator
xreg_pos_p 0 outp_pos 0 0 vdd vdd regp_pos sky130_fd_sc_hd__dfxtp_1
xreg_pos_n 0 outn_pos 0 0 vdd vdd regn_pos sky130_fd_sc_hd__dfxtp_1

* comparator at -1 mv
xclock_neg sysclk vdd clk_neg vdd 0 comparator_clock
xarray_neg_p inp_neg vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xarray_neg_n inn_neg vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
rhold_neg_p inp_neg level_neg_p 1g
rhold_neg_n inn_neg level_neg_n 1g
vlevel_neg_p level_neg_p 0 {vcm-vdiff/2}
vlevel_neg_n level_neg_n 0 {vcm+vdiff/2}
xdut_neg inp_neg inn_neg clk_neg outp_neg outn_neg vdd 0 comparator
xreg_neg_p 0 outp_neg 0 0 vdd vdd regp_neg sky130_fd_sc_hd__dfxtp_1
xreg_neg_n 0 outn_neg 0 0 vdd vdd regn_neg sky130_fd_sc_hd__dfxtp_1

* each sr latch starts opposite to the decision it must make
.ic v(outp_pos)=0 v(outn_pos)={vdd} v(outp_neg)={vdd} v(outn_neg)=0

.tran 5p {start+1.05*period}
.save v(sysclk) v(clk_pos) v(clk_neg) v(xdut_pos.clkb) v(xdut_neg.clkb) v(outp_pos) v(outn_pos) v(outp_neg) v(outn_neg) v(inp_pos) v(inn_pos) v(inp_neg) v(inn_neg)

* clock path
.meas tran t_sysclk_s when v(sysclk)={vdd/2} rise=1
.meas tran t_clk_pos_s when v(clk_pos)={vdd/2} rise=1
.meas tran t_clk_neg_s when v(clk_neg)={vdd/2} rise=1
.meas tran clock_path_ns param='(t_clk_pos_s-t_sysclk_s)*1e9'
* the comparator fires when its tail turns on, as the inverted clock falls through vdd/2
.meas tran t_fire_pos_s when v(xdut_pos.clkb)={vdd/2} fall=1
.meas tran t_fire_neg_s when v(xdut_neg.clkb)={vdd/2} fall=1
.meas tran fire_ns param='(max(t_fire_pos_s,t_fire_neg_s)-t_sysclk_s)*1e9'

* decisions, searched in the first evaluation only, so a wrong decision leaves the measure unfound
.meas tran t_outp_pos_s when v(outp_pos)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_outn_neg_s when v(outn_neg)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran decision_pos_ns param='(t_outp_pos_s-t_clk_pos_s)*1e9'
.meas tran decision_neg_ns param='(t_outn_neg_s-t_clk_neg_s)*1e9'
.meas tran decision_ns param='max(decision_pos_ns,decision_neg_ns)'

* decisions held through reset, up to the next rising edge of the system clock
.meas tran held_pos_v min v(outp_pos) from={start+period/2} to={start+period}
.meas tran held_neg_v min v(outn_neg) from={start+period/2} to={start+period}

* kickback on the floating top plates over one evaluation and reset
.meas tran vin_pos_start find par('v(inp_pos)-v(inn_pos)') at={start}
.meas tran vin_pos_max max par('v(inp_pos)-v(inn_pos)') from={start} to={start+period}
.meas tran vin_pos_min min par('v(inp_pos)-v(inn_pos)') from={start} to={start+period}
.meas tran vin_pos_end find par('v(inp_pos)-v(inn_pos)') at={start+period}
.meas tran vin_neg_start find par('v(inp_neg)-v(inn_neg)') at={start}
.meas tran vin_neg_max max par('v(inp_neg)-v(inn_neg)') from={start} to={start+period}
.meas tran vin_neg_min min par('v(inp_neg)-v(inn_neg)') from={start} to={start+period}
.meas tran vin_neg_end find par('v(inp_neg)-v(inn_neg)') at={start+period}
.meas tran kickback_mv param='1e3*max(max(vin_pos_max-vin_pos_start,vin_pos_start-vin_pos_min),max(vin_neg_max-vin_neg_start,vin_neg_start-vin_neg_min))'
.meas tran kickback_residual_mv param='1e3*max(abs(vin_pos_end-vin_pos_start),abs(vin_neg_end-vin_neg_start))'

.end
