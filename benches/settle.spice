FIRMA settle: MSB transition of the array through the driver bank and the board references

.param vdd=1.8 vref=1.2 vcm=0.6 ctrl_delay=0.8n
* 20 ps puts every settling time within 10 ps of a 5 ps run, in about a quarter of the time
.param max_step=20p
.csparam max_step={max_step}
.option scale=1u
* gear: trapezoidal integration rings on the bond wires and stalls the step
.options method=gear

.include ../spice/cap_array.spice
.include ../spice/driver_bank.spice
.include ../spice/bootstrap_switch.spice
.include ../spice/comparator.spice
.include board.spice

* supplies and references
vsupply vdd vss dc {vdd}
vground vss 0 dc 0
xvref vref vss board_ref level={vref}
xvcm vcm vss board_ref level={vcm}

* input, 3 mV differential about vcm from 50 ohm
vinp source_p vss dc {vcm+1.5m}
vinn source_n vss dc {vcm-1.5m}
rinp source_p vin_p 50
rinn source_n vin_n 50

* dec8 against act8: aligned, early by ctrl_delay, and late by the flow
* bench's dec_after_act_ns, the larger of its two libraries, rounded up
.param dec_late=0.3n
.param skew_case=0
* 0 runs the aligned case alone
.param skew_cases=1
.csparam skew_cases={skew_cases}

* controller outputs through kit buffers
* the sample ends at 20 ns; the msb pair is selected at the falling clock
* edge at 24 ns plus the controller's clock-to-output, with d9 = 1, and dec8
* holds the previous conversion's 0 until it is loaded
vsample sample_reg vss pulse(0 {vdd} 2n 100p 100p 18n 100n)
vselect select_reg vss pulse(0 {vdd} {24n+ctrl_delay} 100p 100p 100n 200n)
* ctrl_delay is written again after the deck, so it enters the source itself rather than a .param
vdecide decide_reg vss pulse(0 {vdd} {24n + ctrl_delay + (skew_case == 2) * dec_late - (skew_case == 1) * ctrl_delay} 100p 100p 100n 200n)
vidle idle_reg vss dc 0
xbuf_sample sample_reg vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_act8 select_reg vss vss vdd vdd act8 sky130_fd_sc_hd__buf_2
xbuf_dec8 decide_reg vss vss vdd vdd dec8 sky130_fd_sc_hd__buf_2
xbuf_act7 idle_reg vss vss vdd vdd act7 sky130_fd_sc_hd__buf_2
xbuf_act6 idle_reg vss vss vdd vdd act6 sky130_fd_sc_hd__buf_2
xbuf_act5 idle_reg vss vss vdd vdd act5 sky130_fd_sc_hd__buf_2
xbuf_act4 idle_reg vss vss vdd vdd act4 sky130_fd_sc_hd__buf_2
xbuf_act3 idle_reg vss vss vdd vdd act3 sky130_fd_sc_hd__buf_2
xbuf_act2 idle_reg vss vss vdd vdd act2 sky130_fd_sc_hd__buf_2
xbuf_act1 idle_reg vss vss vdd vdd act1 sky130_fd_sc_hd__buf_2
xbuf_act0 idle_reg vss vss vdd vdd act0 sky130_fd_sc_hd__buf_2
xbuf_dec7 idle_reg vss vss vdd vdd dec7 sky130_fd_sc_hd__buf_2
xbuf_dec6 idle_reg vss vss vdd vdd dec6 sky130_fd_sc_hd__buf_2
xbuf_dec5 idle_reg vss vss vdd vdd dec5 sky130_fd_sc_hd__buf_2
xbuf_dec4 idle_reg vss vss vdd vdd dec4 sky130_fd_sc_hd__buf_2
xbuf_dec3 idle_reg vss vss vdd vdd dec3 sky130_fd_sc_hd__buf_2
xbuf_dec2 idle_reg vss vss vdd vdd dec2 sky130_fd_sc_hd__buf_2
xbuf_dec1 idle_reg vss vss vdd vdd dec1 sky130_fd_sc_hd__buf_2
xbuf_dec0 idle_reg vss vss vdd vdd dec0 sky130_fd_sc_hd__buf_2
xbuf_clk idle_reg vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* sampling switches, array, drivers and the comparator held in reset
xswitch_p vin_p top_p sample vdd vss bootstrap_switch
xswitch_n vin_n top_n sample vdd vss bootstrap_switch
xarray top_p top_n bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vss cap_array
xdrv act8 act7 act6 act5 act4 act3 act2 act1 act0
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0
+ bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0
+ vref vcm vdd vss driver_bank
xcmp top_p top_n cmp_clk cmp_p cmp_n vdd vss comparator

* top-plate route to the switches and the comparator, as in the converter
cw_route_p top_p vss 5f
cw_route_n top_n vss 5f

.control
set num_threads=1
save v(top_p) v(top_n) v(act8) v(vdd) v(vss) v(vref) v(vcm) v(bot_p8) v(bot_n8)
+ @m.xdrv.xp8.xlevel.xref_p.xm.msky130_fd_pr__pfet_01v8[id]
+ @m.xdrv.xp8.xlevel.xref_n.xm.msky130_fd_pr__nfet_01v8[id]
+ @m.xdrv.xp8.xlevel.xcm_n.xm.msky130_fd_pr__nfet_01v8[id]
+ @m.xdrv.xp8.xlevel.xcm_p.xm.msky130_fd_pr__pfet_01v8[id]
+ @m.xdrv.xp8.xlevel.xgnd.xm.msky130_fd_pr__nfet_01v8[id]
+ @m.xdrv.xn8.xlevel.xref_p.xm.msky130_fd_pr__pfet_01v8[id]
+ @m.xdrv.xn8.xlevel.xref_n.xm.msky130_fd_pr__nfet_01v8[id]
+ @m.xdrv.xn8.xlevel.xcm_n.xm.msky130_fd_pr__nfet_01v8[id]
+ @m.xdrv.xn8.xlevel.xcm_p.xm.msky130_fd_pr__pfet_01v8[id]
+ @m.xdrv.xn8.xlevel.xgnd.xm.msky130_fd_pr__nfet_01v8[id]
* klu solves the same time points faster
option klu
let last_case = 2 * (skew_cases gt 0)
let case = 0
while case le last_case
  alterparam skew_case = $&case
  reset
  tran 5p 44n 0 $&max_step
  rusage time

  * select edge at the driver input
  let half_vdd = 0.5 * v(vdd)
  meas tran t_select when v(act8)=half_vdd rise=1
  let t_final = t_select + 16n
  let t_compare = t_select + 3.6n

  * msb step and the settling band of half an lsb
  let top_diff = v(top_p) - v(top_n)
  meas tran diff_before avg top_diff from=21n to=24n
  meas tran diff_final avg top_diff from=$&t_final to=44n
  meas tran vref_final avg v(vref) from=$&t_final to=44n
  meas tran vcm_final avg v(vcm) from=$&t_final to=44n
  let step = abs(diff_final - diff_before)
  let step_ratio = step / vref_final
  let band = step / 512
  let outside = (abs(top_diff - diff_final) gt band) * time
  meas tran t_outside max outside from=$&t_select to=44n
  let msb_settle_ns = (t_outside - t_select) * 1e9

  * references at the comparison instant
  meas tran vref_compare find v(vref) at=$&t_compare
  meas tran vcm_compare find v(vcm) at=$&t_compare
  let vref_error_mv = abs(vref_compare - vref_final) * 1e3
  let vcm_error_mv = abs(vcm_compare - vcm_final) * 1e3

  * signed, for the model: share of the msb step still to come, and the references' shift
  meas tran diff_compare find top_diff at=$&t_compare
  let residue_ratio = (diff_compare - diff_final) / (diff_before - diff_final)
  let vref_shift_mv = (vref_compare - vref_final) * 1e3
  let vcm_shift_mv = (vcm_compare - vcm_final) * 1e3

  * overlap current in each msb driver
  * A device's id is the magnitude of its channel current, which flows from the
  * higher of its two terminals, so each level's current into the plate takes
  * the sign of the level against the plate. The sum of the three charges the
  * plate; what passes from one level to another is the part that cancels in
  * that sum, (|i_ref| + |i_cm| + |i_gnd| - |i_ref + i_cm + i_gnd|) / 2.
  let ref_p = (@m.xdrv.xp8.xlevel.xref_p.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdrv.xp8.xlevel.xref_n.xm.msky130_fd_pr__nfet_01v8[id]) * (2 * ((v(vref) - v(bot_p8)) gt 0) - 1)
  let cm_p = (@m.xdrv.xp8.xlevel.xcm_n.xm.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xp8.xlevel.xcm_p.xm.msky130_fd_pr__pfet_01v8[id]) * (2 * ((v(vcm) - v(bot_p8)) gt 0) - 1)
  let gnd_p = @m.xdrv.xp8.xlevel.xgnd.xm.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(vss) - v(bot_p8)) gt 0) - 1)
  let ref_n = (@m.xdrv.xn8.xlevel.xref_p.xm.msky130_fd_pr__pfet_01v8[id] + @m.xdrv.xn8.xlevel.xref_n.xm.msky130_fd_pr__nfet_01v8[id]) * (2 * ((v(vref) - v(bot_n8)) gt 0) - 1)
  let cm_n = (@m.xdrv.xn8.xlevel.xcm_n.xm.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xn8.xlevel.xcm_p.xm.msky130_fd_pr__pfet_01v8[id]) * (2 * ((v(vcm) - v(bot_n8)) gt 0) - 1)
  let gnd_n = @m.xdrv.xn8.xlevel.xgnd.xm.msky130_fd_pr__nfet_01v8[id] * (2 * ((v(vss) - v(bot_n8)) gt 0) - 1)
  let cross_p = (abs(ref_p) + abs(cm_p) + abs(gnd_p) - abs(ref_p + cm_p + gnd_p)) / 2
  let cross_n = (abs(ref_n) + abs(cm_n) + abs(gnd_n) - abs(ref_n + cm_n + gnd_n)) / 2
  meas tran cross_p_peak max cross_p from=$&t_select to=$&t_final
  meas tran cross_n_peak max cross_n from=$&t_select to=$&t_final
  let overlap_ua = (cross_p_peak + cross_n_peak + abs(cross_p_peak - cross_n_peak)) / 2 * 1e6

  if case eq 0
    print msb_settle_ns step_ratio vref_error_mv vcm_error_mv overlap_ua
    print residue_ratio vref_shift_mv vcm_shift_mv
  end
  if case eq 1
    let msb_settle_early_ns = msb_settle_ns
    let overlap_early_ua = overlap_ua
    print msb_settle_early_ns overlap_early_ua
  end
  if case eq 2
    let msb_settle_late_ns = msb_settle_ns
    let overlap_late_ua = overlap_ua
    print msb_settle_late_ns overlap_late_ua
  end
  let case = case + 1
end
.endc

.end
