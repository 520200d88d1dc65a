comparator decision time at +-1 mV, the comparator alone with an ideal clock

.include ../spice/comparator.spice
.param vdd=1.8 vcm=0.6
.param period=7.6923e-9 start=1e-9 edge=60p

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vclk clk 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})

* array-loaded floating inputs as in the converter's comparator bench
* 1 gohm stands for the open sampling switch
.subckt decision_case clk vcm vdd outp outn vdiff=1m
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

xpos clk vcm vdd outp_pos outn_pos decision_case vdiff=1m
xneg clk vcm vdd outp_neg outn_neg decision_case vdiff=-1m

* each sr latch starts opposite to the decision it must make
.ic v(outp_pos)=0 v(outn_pos)={vdd} v(outp_neg)={vdd} v(outn_neg)=0

.tran 5p {start+0.6*period}
.save v(clk) v(outp_pos) v(outn_pos) v(outp_neg) v(outn_neg)

* decisions, searched in the first evaluation only, so a wrong decision leaves the measure unfound
.meas tran t_clk_s when v(clk)={vdd/2} rise=1
.meas tran t_outp_pos_s when v(outp_pos)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran t_outn_neg_s when v(outn_neg)={vdd/2} rise=1 from={start} to={start+period/2}
.meas tran decision_pos_ns param='(t_outp_pos_s-t_clk_s)*1e9'
.meas tran decision_neg_ns param='(t_outn_neg_s-t_clk_s)*1e9'
.meas tran decision_ns param='max(decision_pos_ns,decision_neg_ns)'

.control
set num_threads=1
.endc

.end
