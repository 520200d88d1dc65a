comparator offset: inputs at which the decision flips on slow differential ramps up and down

.include ../spice/comparator.spice
.include ../spice/comparator_clock.spice
.param vdd=1.8 vref=1.2 vcm=0.6 ctrl_delay=0.8e-9
.param period=7.6923e-9 start=1e-9
* coarse ramp of 1 mv a decision over +-ramp_reach: 5 mv finds the offset without mismatch, and a
* mismatch run needs +-40 mv, about five sigma
.param ramp_reach=5e-3 coarse_step=1e-3
.param ramp_centre=0 ramp_span={2 * ramp_reach} decisions={2 * ramp_reach / coarse_step} direction=1
* fine ramps of 100 uv a decision over +-2 mv
.param fine_span=4e-3 fine_decisions=40
.csparam t_start={start}
.csparam t_period={period}
.csparam coarse_reach={ramp_reach}
.csparam coarse_step_c={coarse_step}
.csparam tstop_fine={start + fine_decisions * period + 4n}
.csparam fine_span_c={fine_span}
.csparam fine_decisions_c={fine_decisions}
.csparam fine_half_step={fine_span / fine_decisions / 2}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* clock path as in the converter
vclk clock_source 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
xclkbuf clock_source 0 0 vdd vdd sysclk sky130_fd_sc_hd__clkbuf_4
xclock sysclk vdd clk vdd 0 comparator_clock
croute_clk clk 0 3f

* array-loaded inputs
* 100 ohm keeps the inputs within 0.03 mv of the ramp and lets kickback recover
* within the low half
bramp level 0 v = {ramp_centre} + {direction} * {ramp_span} * (max(time - {start}, 0) / ({decisions} * {period}) - 0.5)
bramp_p level_p 0 v = {vcm} + 0.5 * v(level)
bramp_n level_n 0 v = {vcm} - 0.5 * v(level)
rlevel_p level_p inp 100
rlevel_n level_n inn 100
xarray_p inp vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xarray_n inn vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3

xdut inp inn clk outp outn vdd 0 comparator
xreg_p 0 outp 0 0 vdd vdd regp sky130_fd_sc_hd__dfxtp_1
xreg_n 0 outn 0 0 vdd vdd regn sky130_fd_sc_hd__dfxtp_1
.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(inp) v(inn) v(vdd)

* each run is a plot of its own, so figures carried between runs are shell variables
* the flip of each ramp lies between its decision and the one before, so half a step is taken off
* coarse ramp up
let tstop = t_start + 2 * coarse_reach / coarse_step_c * t_period + 4e-9
tran 10p $&tstop 0 50p
let half_vdd = v(vdd)[0] / 2
meas tran t_flip when v(outp)=$&half_vdd rise=1
let cycle = floor((t_flip - t_start) / t_period)
let t_cycle = t_start + cycle * t_period
meas tran t_fire when v(clk)=$&half_vdd rise=1 from=$&t_cycle
let vin_diff = v(inp) - v(inn)
meas tran vin_fire find vin_diff at=$&t_fire
let coarse = vin_fire - coarse_step_c / 2
set coarse = $&coarse
set cycle_coarse = $&cycle

* fine ramps up and down about the coarse flip
alterparam ramp_centre = $coarse
alterparam ramp_span = $&fine_span_c
alterparam decisions = $&fine_decisions_c
reset
tran 10p $&tstop_fine 0 50p
let half_vdd = v(vdd)[0] / 2
meas tran t_flip when v(outp)=$&half_vdd rise=1
let cycle = floor((t_flip - t_start) / t_period)
let t_cycle = t_start + cycle * t_period
meas tran t_fire when v(clk)=$&half_vdd rise=1 from=$&t_cycle
let vin_diff = v(inp) - v(inn)
meas tran vin_fire find vin_diff at=$&t_fire
let flip = vin_fire - fine_half_step
set flip_up = $&flip
set cycle_up = $&cycle

* falling ramp: outp rises at the first decision and falls at the flip
alterparam direction = -1
reset
tran 10p $&tstop_fine 0 50p
let half_vdd = v(vdd)[0] / 2
meas tran t_flip when v(outp)=$&half_vdd fall=1
let cycle = floor((t_flip - t_start) / t_period)
let t_cycle = t_start + cycle * t_period
meas tran t_fire when v(clk)=$&half_vdd rise=1 from=$&t_cycle
let vin_diff = v(inp) - v(inn)
meas tran vin_fire find vin_diff at=$&t_fire
let flip_down = vin_fire + fine_half_step

* the latch's held state favours a change of state, so it moves the two flips apart by the same amount
* a flip at the first decision of a ramp lies outside it, and no figure is printed
let offset_mv = ($flip_up + flip_down) / 2 * 1e3
let offset_abs_mv = abs(offset_mv)
let latch_offset_mv = (flip_down - $flip_up) / 2 * 1e3
if $cycle_coarse < 1 | $cycle_up < 1 | cycle < 1
  echo "a ramp flipped at its first decision: the offset lies outside it"
else
  echo "offset_mv = $&offset_mv"
  echo "offset_abs_mv = $&offset_abs_mv"
  echo "latch_offset_mv = $&latch_offset_mv"
end
.endc

.end
