comparator decision time from 1 mV down to 1 uV, regeneration time constant, clock path and kickback

.include ../spice/comparator.spice
.include ../spice/comparator_clock.spice
.param vdd=1.8 vref=1.2 vcm=0.6 ctrl_delay=0.8e-9
.param period=7.6923e-9 start=1e-9

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* system clock and its kit buffer, then each comparator's own clock leaf as in the converter
vclk clock_source 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
xclkbuf clock_source 0 0 vdd vdd sysclk sky130_fd_sc_hd__clkbuf_4

* a buffer of its own for every further pair of cases, so that each clock edge is the one at 1 mv
xclkbuf_100u clock_source 0 0 vdd vdd sysclk_100u sky130_fd_sc_hd__clkbuf_4
xclkbuf_10u clock_source 0 0 vdd vdd sysclk_10u sky130_fd_sc_hd__clkbuf_4
xclkbuf_1u clock_source 0 0 vdd vdd sysclk_1u sky130_fd_sc_hd__clkbuf_4
xclkbuf_held clock_source 0 0 vdd vdd sysclk_held sky130_fd_sc_hd__clkbuf_4
xclkbuf_held_3m clock_source 0 0 vdd vdd sysclk_held_3m sky130_fd_sc_hd__clkbuf_4
xclkbuf_3m clock_source 0 0 vdd vdd sysclk_3m sky130_fd_sc_hd__clkbuf_4
xclkbuf_path clock_source 0 0 vdd vdd sysclk_path sky130_fd_sc_hd__clkbuf_4

* one comparator on array-loaded floating inputs at vdiff, with the kit flop load
* 1 gohm stands for the open sampling switch, so the top plates float during the run
.subckt decision_case sysclk vcm vdd clk inp inn outp outn vdiff=1m
xclock sysclk vdd clk vdd 0 comparator_clock
* clock route as estimated at the converter's top level
croute_clk clk 0 3f
xarray_p inp vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xarray_n inn vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
rhold_p inp level_p 1g
rhold_n inn level_n 1g
vlevel_p level_p 0 {vcm+vdiff/2}
vlevel_n level_n 0 {vcm-vdiff/2}
xdut inp inn clk outp outn vdd 0 comparator
xreg_p 0 outp 0 0 vdd vdd regp sky130_fd_sc_hd__dfxtp_1
xreg_n 0 outn 0 0 vdd vdd regn sky130_fd_sc_hd__dfxtp_1
.ends decision_case

* the converter's output stage after the comparator: kit buffer to cmp, then the controller's register
.subckt output_case sysclk vcm vdd outp cmp vdiff=1m
xclock sysclk vdd clk vdd 0 comparator_clock
croute_clk clk 0 3f
xarray_p inp vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xarray_n inn vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
rhold_p inp level_p 1g
rhold_n inn level_n 1g
vlevel_p level_p 0 {vcm+vdiff/2}
vlevel_n level_n 0 {vcm-vdiff/2}
xdut inp inn clk outp outn vdd 0 comparator
xbuf_cmp outp 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
croute_cmp cmp 0 10f
xbuf_cmpb outn 0 0 vdd vdd cmp_unused sky130_fd_sc_hd__buf_2
xreg 0 cmp 0 0 vdd vdd reg sky130_fd_sc_hd__dfxtp_1
.ends output_case

* 1 mv, both polarities
xpos sysclk vcm vdd clk_pos inp_pos inn_pos outp_pos outn_pos decision_case vdiff=1m
xneg sysclk vcm vdd clk_neg inp_neg inn_neg outp_neg outn_neg decision_case vdiff=-1m

* small inputs, both polarities
xpos_100u sysclk_100u vcm vdd clk_pos_100u inp_pos_100u inn_pos_100u outp_pos_100u outn_pos_100u decision_case vdiff=100u
xneg_100u sysclk_100u vcm vdd clk_neg_100u inp_neg_100u inn_neg_100u outp_neg_100u outn_neg_100u decision_case vdiff=-100u
xpos_10u sysclk_10u vcm vdd clk_pos_10u inp_pos_10u inn_pos_10u outp_pos_10u outn_pos_10u decision_case vdiff=10u
xneg_10u sysclk_10u vcm vdd clk_neg_10u inp_neg_10u inn_neg_10u outp_neg_10u outn_neg_10u decision_case vdiff=-10u
xpos_1u sysclk_1u vcm vdd clk_pos_1u inp_pos_1u inn_pos_1u outp_pos_1u outn_pos_1u decision_case vdiff=1u
xneg_1u sysclk_1u vcm vdd clk_neg_1u inp_neg_1u inn_neg_1u outp_neg_1u outn_neg_1u decision_case vdiff=-1u

* 3 mv, and the sr latch already holding the decision to come at 1 mv and 3 mv
xpos_3m sysclk_3m vcm vdd clk_pos_3m inp_pos_3m inn_pos_3m outp_pos_3m outn_pos_3m decision_case vdiff=3m
xneg_3m sysclk_3m vcm vdd clk_neg_3m inp_neg_3m inn_neg_3m outp_neg_3m outn_neg_3m decision_case vdiff=-3m
xheld_pos sysclk_held vcm vdd clk_held_pos inp_held_pos inn_held_pos outp_held_pos outn_held_pos decision_case vdiff=1m
xheld_neg sysclk_held vcm vdd clk_held_neg inp_held_neg inn_held_neg outp_held_neg outn_held_neg decision_case vdiff=-1m
xheld_pos_3m sysclk_held_3m vcm vdd clk_held_pos_3m inp_held_pos_3m inn_held_pos_3m outp_held_pos_3m outn_held_pos_3m decision_case vdiff=3m
xheld_neg_3m sysclk_held_3m vcm vdd clk_held_neg_3m inp_held_neg_3m inn_held_neg_3m outp_held_neg_3m outn_held_neg_3m decision_case vdiff=-3m

* output stage at 1 mv
xpath sysclk_path vcm vdd outp_path cmp_path output_case vdiff=1m

* each sr latch starts opposite to the decision it must make, except in the held cases
.ic v(outp_pos)=0 v(outn_pos)={vdd} v(outp_neg)={vdd} v(outn_neg)=0
.ic v(outp_pos_100u)=0 v(outn_pos_100u)={vdd} v(outp_neg_100u)={vdd} v(outn_neg_100u)=0
.ic v(outp_pos_10u)=0 v(outn_pos_10u)={vdd} v(outp_neg_10u)={vdd} v(outn_neg_10u)=0
.ic v(outp_pos_1u)=0 v(outn_pos_1u)={vdd} v(outp_neg_1u)={vdd} v(outn_neg_1u)=0
.ic v(outp_held_pos)={vdd} v(outn_held_pos)=0 v(outp_held_neg)=0 v(outn_held_neg)={vdd}
.ic v(outp_pos_3m)=0 v(outn_pos_3m)={vdd} v(outp_neg_3m)={vdd} v(outn_neg_3m)=0
.ic v(outp_held_pos_3m)={vdd} v(outn_held_pos_3m)=0 v(outp_held_neg_3m)=0 v(outn_held_neg_3m)={vdd}
.ic v(outp_path)=0 v(xpath.outn)={vdd}

.tran 5p {start+1.05*period}
.save v(sysclk) v(clk_pos) v(clk_neg) v(xpos.xdut.clkb) v(xneg.xdut.clkb) v(outp_pos) v(outn_pos) v(outp_neg) v(outn_neg)
+ v(inp_pos) v(inn_pos) v(inp_neg) v(inn_neg)
+ v(clk_pos_100u) v(clk_neg_100u) v(clk_pos_10u) v(clk_neg_10u) v(clk_pos_1u) v(clk_neg_1u)
+ v(outp_pos_100u) v(outn_neg_100u) v(outp_pos_10u) v(outn_neg_10u) v(outp_pos_1u) v(outn_neg_1u)
+ v(outp_path) v(cmp_path)
+ v(xpos.xdut.ln) v(xneg.xdut.lp) v(clk_pos_3m) v(clk_neg_3m) v(xpos_3m.xdut.ln) v(xneg_3m.xdut.lp)
+ v(clk_held_pos) v(clk_held_neg) v(clk_held_pos_3m) v(clk_held_neg_3m)
+ v(xheld_pos.xdut.ln) v(xheld_neg.xdut.lp) v(xheld_pos_3m.xdut.ln) v(xheld_neg_3m.xdut.lp)

* clock path
.meas tran t_sysclk_s when v(sysclk)={vdd/2} rise=1
.meas tran t_sysclk_fall_s when v(sysclk)={vdd/2} fall=1
.meas tran sysclk_high_ns param='(t_sysclk_fall_s-t_sysclk_s)*1e9'
.meas tran t_clk_pos_s when v(clk_pos)={vdd/2} rise=1
.meas tran t_clk_neg_s when v(clk_neg)={vdd/2} rise=1
.meas tran clock_path_ns param='(t_clk_pos_s-t_sysclk_s)*1e9'
* the comparator fires when its tail turns on, as the inverted clock falls through vdd/2
.meas tran t_fire_pos_s when v(xpos.xdut.clkb)={vdd/2} fall=1
.meas tran t_fire_neg_s when v(xneg.xdut.clkb)={vdd/2} fall=1
.meas tran fire_ns param='(max(t_fire_pos_s,t_fire_neg_s)-t_sysclk_s)*1e9'

* decisions, searched in the first evaluation only, so a wrong decision leaves the measure unfound
.meas tran t_outp_pos_s when v(outp_pos)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_outn_neg_s when v(outn_neg)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran decision_pos_ns param='(t_outp_pos_s-t_clk_pos_s)*1e9'
.meas tran decision_neg_ns param='(t_outn_neg_s-t_clk_neg_s)*1e9'
.meas tran decision_ns param='max(decision_pos_ns,decision_neg_ns)'

* small inputs, each polarity against its own clock leaf
.meas tran t_clk_pos_100u_s when v(clk_pos_100u)={vdd/2} rise=1
.meas tran t_clk_neg_100u_s when v(clk_neg_100u)={vdd/2} rise=1
.meas tran t_clk_pos_10u_s when v(clk_pos_10u)={vdd/2} rise=1
.meas tran t_clk_neg_10u_s when v(clk_neg_10u)={vdd/2} rise=1
.meas tran t_clk_pos_1u_s when v(clk_pos_1u)={vdd/2} rise=1
.meas tran t_clk_neg_1u_s when v(clk_neg_1u)={vdd/2} rise=1
.meas tran t_outp_pos_100u_s when v(outp_pos_100u)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_outn_neg_100u_s when v(outn_neg_100u)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_outp_pos_10u_s when v(outp_pos_10u)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_outn_neg_10u_s when v(outn_neg_10u)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_outp_pos_1u_s when v(outp_pos_1u)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_outn_neg_1u_s when v(outn_neg_1u)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran decision_100u_ns param='max(t_outp_pos_100u_s-t_clk_pos_100u_s,t_outn_neg_100u_s-t_clk_neg_100u_s)*1e9'
.meas tran decision_10u_ns param='max(t_outp_pos_10u_s-t_clk_pos_10u_s,t_outn_neg_10u_s-t_clk_neg_10u_s)*1e9'
.meas tran decision_1u_ns param='max(t_outp_pos_1u_s-t_clk_pos_1u_s,t_outn_neg_1u_s-t_clk_neg_1u_s)*1e9'

* regeneration
* The sr latch's state loads lp and ln unequally and so adds an input offset that favours a change of
* state, tens of uv at ss and hundreds at ff, which the cases at 100 uv and below cannot tell from
* their input. The winning strongarm output, which moves in either latch state, is timed with the latch
* in each state at 1 mv and 3 mv, and t = t0 + tau ln(v_swing / (vin +- offset)) gives the offset from
* the four times in three rounds. tau is then the slope of the decision time from 100 uv to 1 uv.
.meas tran t_sa_pos_s when v(xpos.xdut.ln)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_sa_neg_s when v(xneg.xdut.lp)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_clk_pos_3m_s when v(clk_pos_3m)={vdd/2} rise=1
.meas tran t_clk_neg_3m_s when v(clk_neg_3m)={vdd/2} rise=1
.meas tran t_sa_pos_3m_s when v(xpos_3m.xdut.ln)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_sa_neg_3m_s when v(xneg_3m.xdut.lp)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_clk_held_pos_s when v(clk_held_pos)={vdd/2} rise=1
.meas tran t_clk_held_neg_s when v(clk_held_neg)={vdd/2} rise=1
.meas tran t_clk_held_pos_3m_s when v(clk_held_pos_3m)={vdd/2} rise=1
.meas tran t_clk_held_neg_3m_s when v(clk_held_neg_3m)={vdd/2} rise=1
.meas tran t_sa_held_pos_s when v(xheld_pos.xdut.ln)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_sa_held_neg_s when v(xheld_neg.xdut.lp)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_sa_held_pos_3m_s when v(xheld_pos_3m.xdut.ln)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_sa_held_neg_3m_s when v(xheld_neg_3m.xdut.lp)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran strongarm_ns param='max(t_sa_pos_s-t_clk_pos_s,t_sa_neg_s-t_clk_neg_s)*1e9'
.meas tran strongarm_3m_ns param='max(t_sa_pos_3m_s-t_clk_pos_3m_s,t_sa_neg_3m_s-t_clk_neg_3m_s)*1e9'
.meas tran strongarm_held_ns param='max(t_sa_held_pos_s-t_clk_held_pos_s,t_sa_held_neg_s-t_clk_held_neg_s)*1e9'
.meas tran strongarm_held_3m_ns param='max(t_sa_held_pos_3m_s-t_clk_held_pos_3m_s,t_sa_held_neg_3m_s-t_clk_held_neg_3m_s)*1e9'
* mean of the two states from 1 mv to 3 mv, (tau / 2) ln((9 - o^2) / (1 - o^2)), and their split at 1 mv,
* tau ln((1 + o) / (1 - o)), with o the offset over 1 mv
.meas tran regen_mean_ps param='((strongarm_held_ns+strongarm_ns)-(strongarm_held_3m_ns+strongarm_3m_ns))/2*1e3'
.meas tran regen_split_ps param='(strongarm_held_ns-strongarm_ns)*1e3'
.meas tran tau_0 param='regen_mean_ps/log(3)'
.meas tran offset_0 param='(exp(regen_split_ps/tau_0)-1)/(exp(regen_split_ps/tau_0)+1)'
.meas tran tau_1 param='2*regen_mean_ps/log((9-offset_0*offset_0)/(1-offset_0*offset_0))'
.meas tran offset_1 param='(exp(regen_split_ps/tau_1)-1)/(exp(regen_split_ps/tau_1)+1)'
.meas tran tau_2 param='2*regen_mean_ps/log((9-offset_1*offset_1)/(1-offset_1*offset_1))'
.meas tran offset_2 param='(exp(regen_split_ps/tau_2)-1)/(exp(regen_split_ps/tau_2)+1)'
.meas tran tau_large_ps param='2*regen_mean_ps/log((9-offset_2*offset_2)/(1-offset_2*offset_2))'
.meas tran latch_offset_uv param='1e3*(exp(regen_split_ps/tau_large_ps)-1)/(exp(regen_split_ps/tau_large_ps)+1)'
.meas tran tau_regen_ps param='(decision_1u_ns-decision_100u_ns)*1e3/log((100+latch_offset_uv)/(1+latch_offset_uv))'

* from the winning output at vdd/2 to cmp at 70% of vdd, where the controller reads it
.meas tran t_outp_path_s when v(outp_path)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_cmp_path_s when v(cmp_path)={0.7*vdd} rise=1 from={start} to={start+period/2}
.meas tran cmp_buffer_ns param='(t_cmp_path_s-t_outp_path_s)*1e9'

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
