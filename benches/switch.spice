bootstrapped sampling switch: on-resistance, stress, droop, settling and turn-off delay
.param vdd=1.8 vref=1.2 vcm=0.6
.param tclock=7.692n tsample={2.5*tclock} tconversion={13*tclock}
* the clock source's fall in the first conversion, and each input change 1.3 ns after a fall
.param tfall={3n + tsample} tramp={tfall + 1.3n}
* each ramp starts 6 ns ahead of its fall, over ten time constants of the source and switch
.param ramp_slope=1e7 tlead=6n ramp_lead={ramp_slope*(tlead + 1n)}
.include ../spice/bootstrap_switch.spice
.include ../spice/cap_array.spice
.include ../spice/driver_bank.spice
.include ../spice/comparator.spice
.include board.spice

* supplies
vsupply vdd 0 {vdd}
vbottom bottom 0 {vcm}

* sample from the kit buffer at the block edge
vclock clock 0 pulse(0 {vdd} 3n 100p 100p {tsample-100p} {tconversion})
xdriver clock 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

* input: alternating full-scale samples, then dc levels for ron
* each level is applied 1.2 ns after the previous sample ends, so the
* hold before it sees the opposite input across the open switch
vinput source 0 pwl(0 1.135
+ 23.5n 1.135 23.7n 0.065
+ 123.5n 0.065 123.7n 1.135
+ 223.5n 1.135 223.7n 0.065
+ 323.5n 0.065 323.7n 1.2
+ 423.5n 1.2 423.7n 0
+ 523.5n 0 523.7n 0.6
+ 623.5n 0.6 623.7n 0.3
+ 723.5n 0.3 723.7n 0.9)
rsource source vin 50

xdut vin vout sample vdd 0 bootstrap_switch

* the other side's switch on the same sample buffer, as in the converter,
* with the complementary input and its own array
bsource_n source_n 0 v = {2*vcm} - v(source)
rsource_n source_n vin_n 50
xother vin_n vout_n sample vdd 0 bootstrap_switch
xload_n vout_n bottom sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
cparasitic_n vout_n 0 20f

* top-plate load: 511 units of array and its wiring
xload1 vout bottom sky130_fd_pr__cap_mim_m3_1 w=24.15 l=24.15
xload2 vout bottom sky130_fd_pr__cap_mim_m3_1 w=24.15 l=24.15
xload3 vout bottom sky130_fd_pr__cap_mim_m3_1 w=24.15 l=24.15
xload4 vout bottom sky130_fd_pr__cap_mim_m3_1 w=24.15 l=24.15
cparasitic vout 0 20f

* the converter's sampling network, for the turn-off delay
* Both switches on a buffer of their own, the array with every bottom plate
* held at vcm by its driver from the board's vcm, and the comparator in reset,
* so the top plates track with the array's own capacitance and through the
* drivers' vcm devices as in the converter.
* Each level is sampled once held still and once on a 10 mv/ns ramp that
* ends on it 1 ns after sample falls, so that the input never leaves 0 to 1.2 v.
xvref_array vref 0 board_ref level={vref}
xvcm_array vcm 0 board_ref level={vcm}
xdriver_array clock 0 0 vdd vdd sample_array sky130_fd_sc_hd__buf_2
vinput_array source_array 0 pwl(0 0.9
+ {tramp} 0.9 {tramp + 0.2n} 0
+ {tramp + tconversion} 0 {tramp + tconversion + 0.2n} {0 + ramp_lead}
+ {tfall + 2*tconversion - tlead} {0 + ramp_lead} {tfall + 2*tconversion + 1n} 0
+ {tramp + 2*tconversion} 0 {tramp + 2*tconversion + 0.2n} 0.3
+ {tramp + 3*tconversion} 0.3 {tramp + 3*tconversion + 0.2n} {0.3 - ramp_lead}
+ {tfall + 4*tconversion - tlead} {0.3 - ramp_lead} {tfall + 4*tconversion + 1n} 0.3
+ {tramp + 4*tconversion} 0.3 {tramp + 4*tconversion + 0.2n} 0.6
+ {tramp + 5*tconversion} 0.6 {tramp + 5*tconversion + 0.2n} {0.6 - ramp_lead}
+ {tfall + 6*tconversion - tlead} {0.6 - ramp_lead} {tfall + 6*tconversion + 1n} 0.6
+ {tramp + 6*tconversion} 0.6 {tramp + 6*tconversion + 0.2n} 0.9
+ {tramp + 7*tconversion} 0.9 {tramp + 7*tconversion + 0.2n} {0.9 - ramp_lead}
+ {tfall + 8*tconversion - tlead} {0.9 - ramp_lead} {tfall + 8*tconversion + 1n} 0.9
+ {tramp + 8*tconversion} 0.9 {tramp + 8*tconversion + 0.2n} 1.2
+ {tramp + 9*tconversion} 1.2 {tramp + 9*tconversion + 0.2n} {1.2 - ramp_lead}
+ {tfall + 10*tconversion - tlead} {1.2 - ramp_lead} {tfall + 10*tconversion + 1n} 1.2)
rsource_array source_array vin_array 50
bsource_array_n source_array_n 0 v = {2*vcm} - v(source_array)
rsource_array_n source_array_n vin_array_n 50
xsampler_p vin_array top_p sample_array vdd 0 bootstrap_switch
xsampler_n vin_array_n top_n sample_array vdd 0 bootstrap_switch
cw_route_p top_p 0 5f
cw_route_n top_n 0 5f
xarray top_p top_n
+ bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 0 cap_array
xdrivers 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vref vcm vdd 0 driver_bank
xcomparator top_p top_n 0 cmp_outp cmp_outn vdd 0 comparator

* ron probe: 200 ua forced into the top plate late in the last five samples
itest 0 vout pwl(0 0
+ 415.2n 0 415.3n 200u 422.0n 200u 422.1n 0
+ 515.2n 0 515.3n 200u 522.0n 200u 522.1n 0
+ 615.2n 0 615.3n 200u 622.0n 200u 622.1n 0
+ 715.2n 0 715.3n 200u 722.0n 200u 722.1n 0
+ 815.2n 0 815.3n 200u 822.0n 200u 822.1n 0)

.control
set num_threads=1
save v(vdd) v(source) v(vin) v(vout) v(sample)
+ v(xdut.hold) v(xdut.bottom_hold) v(xdut.gate) v(xdut.boost_top) v(xdut.boost_bottom)
+ v(xdut.pass_control) v(xdut.discharge)
+ v(sample_array) v(vin_array) v(top_p)

* the 100 ps step cap avoids a false timestep failure at the pulse period
* klu: the array and drivers make the matrix large and sparse
option klu
tran 10p 1030n 0 100p

let supply = mean(v(vdd))
let period = 13 * 7.692e-9
let start = 3e-9

* stress over every device of the block
* stress_ratio takes all six terminal pairs. The main switch and every device
* on the gate node keep their body at vss, so their gate-body or drain-body pair
* reaches vin + vdd by construction; stress_channel_ratio (gate-source,
* gate-drain, drain-source) and stress_body_ratio separate the two
define larger(x, y) (x + y + abs(x - y)) / 2
define channel(d, g, s) larger(larger(abs(g - s), abs(g - d)), abs(d - s))
define body(d, g, s, b) larger(larger(abs(g - b), abs(d - b)), abs(s - b))
let vss = 0 * v(vdd)
let hold = v(xdut.hold)
let late = v(xdut.bottom_hold)
let gate = v(xdut.gate)
let top = v(xdut.boost_top)
let bot = v(xdut.boost_bottom)
let control = v(xdut.pass_control)
let discharge = v(xdut.discharge)
let channel_all = larger(channel(hold, v(sample), v(vdd)), channel(hold, v(sample), vss))
let channel_all = larger(channel_all, channel(late, v(sample), v(vdd)))
let channel_all = larger(channel_all, channel(late, v(sample), vss))
let channel_all = larger(channel_all, channel(vss, late, vss))
let channel_all = larger(channel_all, channel(v(vout), gate, v(vin)))
let channel_all = larger(channel_all, abs(top - bot))
let channel_all = larger(channel_all, channel(top, gate, v(vdd)))
let channel_all = larger(channel_all, channel(bot, late, vss))
let channel_all = larger(channel_all, channel(gate, control, top))
let channel_all = larger(channel_all, channel(control, gate, top))
let channel_all = larger(channel_all, channel(control, v(sample), bot))
let channel_all = larger(channel_all, channel(control, gate, bot))
let channel_all = larger(channel_all, channel(bot, gate, v(vin)))
let channel_all = larger(channel_all, channel(gate, v(vdd), discharge))
let channel_all = larger(channel_all, channel(discharge, hold, vss))
let channel_all = larger(channel_all, channel(discharge, hold, v(vdd)))
let body_all = larger(body(hold, v(sample), v(vdd), v(vdd)), body(hold, v(sample), vss, vss))
let body_all = larger(body_all, body(late, v(sample), v(vdd), v(vdd)))
let body_all = larger(body_all, body(late, v(sample), vss, vss))
let body_all = larger(body_all, body(vss, late, vss, vss))
let body_all = larger(body_all, body(v(vout), gate, v(vin), vss))
let body_all = larger(body_all, body(top, gate, v(vdd), top))
let body_all = larger(body_all, body(bot, late, vss, vss))
let body_all = larger(body_all, body(gate, control, top, top))
let body_all = larger(body_all, body(control, gate, top, top))
let body_all = larger(body_all, body(control, v(sample), bot, vss))
let body_all = larger(body_all, body(control, gate, bot, vss))
let body_all = larger(body_all, body(bot, gate, v(vin), vss))
let body_all = larger(body_all, body(gate, v(vdd), discharge, vss))
let body_all = larger(body_all, body(discharge, hold, vss, vss))
let body_all = larger(body_all, body(discharge, hold, v(vdd), v(vdd)))
let stress_channel_ratio = vecmax(channel_all) / supply
let stress_body_ratio = vecmax(body_all) / supply
let stress_ratio = vecmax(larger(channel_all, body_all)) / supply

* main switch alone, gate against both of its terminals
let gate_stress_ratio = vecmax(larger(abs(gate - v(vin)), abs(gate - v(vout)))) / supply

* settling and hold of the alternating samples (conversions 1 to 3)
let error = v(vout) - v(source)
let half = supply / 2
meas tran error1 find error when v(sample)=half fall=2
meas tran error2 find error when v(sample)=half fall=3
meas tran error3 find error when v(sample)=half fall=4
let sample_error_mv = 1000 * larger(larger(abs(error1), abs(error2)), abs(error3))

* droop over the hold, from 21 ns after the sample starts to just before the next,
* scaled to 80 ns
let droop_worst = 0
let k = 1
while k < 3
  let t_begin = start + k * period + 21e-9
  let t_end = start + (k + 1) * period - 0.1e-9
  meas tran v_begin find v(vout) at=$&t_begin
  meas tran v_end find v(vout) at=$&t_end
  let droop_worst = larger(droop_worst, abs(v_end - v_begin) * 80e-9 / (t_end - t_begin))
  let k = k + 1
end
let droop_mv = 1000 * droop_worst

* ron from the forced current, as the drop across the switch
let drop = v(vout) - v(vin)
let t_base = start + 4 * period + 12.0e-9
let t_load = t_base + 6.9e-9
meas tran base_1v2 find drop at=$&t_base
meas tran load_1v2 find drop at=$&t_load
let ron_ohm = (load_1v2 - base_1v2) / 200e-6
let t_base = t_base + period
let t_load = t_load + period
meas tran base_0v find drop at=$&t_base
meas tran load_0v find drop at=$&t_load
let ron_0v_ohm = (load_0v - base_0v) / 200e-6
let t_base = t_base + period
let t_load = t_load + period
meas tran base_0v6 find drop at=$&t_base
meas tran load_0v6 find drop at=$&t_load
let ron_0v6_ohm = (load_0v6 - base_0v6) / 200e-6
let t_base = t_base + period
let t_load = t_load + period
meas tran base_0v3 find drop at=$&t_base
meas tran load_0v3 find drop at=$&t_load
let ron_0v3_ohm = (load_0v3 - base_0v3) / 200e-6
let t_base = t_base + period
let t_load = t_load + period
meas tran base_0v9 find drop at=$&t_base
meas tran load_0v9 find drop at=$&t_load
let ron_0v9_ohm = (load_0v9 - base_0v9) / 200e-6

* turn-off delay at 0, 0.3, 0.6, 0.9 and 1.2 v
* The held value of a ramp against that of the same level held still, over the
* pin's slope, puts the effective sampling instant after sample crosses half
* vdd; the charge injection drops out. That instant is one tracking lag before
* the switch opens, so the lag (pin less top plate over the slope) is added
* back to give the turn-off delay itself. The delay so found also holds the
* bottom plates' return to vcm once the sampling current stops, which the
* floating top plates follow; against bottom plates on an ideal source the
* held value came 0.19 ns of the input later at tt.
let plate_drop = v(top_p) - v(vin_array)
let toff = vector(5)
let lag = vector(5)
let level = 0
while level < 5
  let fall_still = 2 + 2 * level
  let fall_ramp = fall_still + 1
  meas tran t_still when v(sample_array)=half fall=$&fall_still
  meas tran t_ramp when v(sample_array)=half fall=$&fall_ramp
  let t_late = t_still - 0.3e-9
  let t_held = t_still + 3e-9
  meas tran pin_still find v(vin_array) at=$&t_late
  meas tran drop_still find plate_drop at=$&t_late
  meas tran held_still find v(top_p) at=$&t_held
  let t_early = t_ramp - 1.3e-9
  let t_late = t_ramp - 0.3e-9
  let t_held = t_ramp + 3e-9
  meas tran pin_early find v(vin_array) at=$&t_early
  meas tran pin_ramp find v(vin_array) at=$&t_late
  meas tran drop_ramp find plate_drop at=$&t_late
  meas tran held_ramp find v(top_p) at=$&t_held
  let slope = (pin_ramp - pin_early) / 1e-9
  let pin_ramp = pin_ramp + slope * 0.3e-9
  let effective = ((held_ramp - pin_ramp) - (held_still - pin_still)) / slope
  let lag[level] = (drop_still - drop_ramp) / slope
  let toff[level] = effective + lag[level]
  let level = level + 1
end
let toff_ns = toff * 1e9
let toff_0v_ns = toff_ns[0]
let toff_0v3_ns = toff_ns[1]
let toff_0v6_ns = toff_ns[2]
let toff_0v9_ns = toff_ns[3]
let toff_1v2_ns = toff_ns[4]
let lag_ns = lag * 1e9
let lag_0v_ns = lag_ns[0]
let lag_0v3_ns = lag_ns[1]
let lag_0v6_ns = lag_ns[2]
let lag_0v9_ns = lag_ns[3]
let lag_1v2_ns = lag_ns[4]

echo "ron_ohm = $&ron_ohm"
echo "ron_0v_ohm = $&ron_0v_ohm"
echo "ron_0v6_ohm = $&ron_0v6_ohm"
echo "ron_0v3_ohm = $&ron_0v3_ohm"
echo "ron_0v9_ohm = $&ron_0v9_ohm"
echo "stress_ratio = $&stress_ratio"
echo "stress_channel_ratio = $&stress_channel_ratio"
echo "gate_stress_ratio = $&gate_stress_ratio"
echo "stress_body_ratio = $&stress_body_ratio"
echo "droop_mv = $&droop_mv"
echo "sample_error_mv = $&sample_error_mv"
echo "toff_0v_ns = $&toff_0v_ns"
echo "toff_0v3_ns = $&toff_0v3_ns"
echo "toff_0v6_ns = $&toff_0v6_ns"
echo "toff_0v9_ns = $&toff_0v9_ns"
echo "toff_1v2_ns = $&toff_1v2_ns"
echo "lag_0v_ns = $&lag_0v_ns"
echo "lag_0v3_ns = $&lag_0v3_ns"
echo "lag_0v6_ns = $&lag_0v6_ns"
echo "lag_0v9_ns = $&lag_0v9_ns"
echo "lag_1v2_ns = $&lag_1v2_ns"
.endc
.end
