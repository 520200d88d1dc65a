comparator clock alone: comparator fire and clock path after the rising edge of clk
.param vdd=1.8
.param period=7.6923e-9 start=1e-9
.include ../spice/comparator_clock.spice

vdd vdd 0 {vdd}

* system clock through its kit buffer, as in the converter
vclk clock_source 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
xclkbuf clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* cmp_en changes only while clk is low, so it is held high here
xdut clk vdd cmp_clk vdd 0 comparator_clock

* the comparator's clock inverter, sized as in the comparator
xclk_p clkb cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_n clkb cmp_clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the tail gate (24 um) and the four reset gates (3 um in all) draw 26 fF, as charge over the swing
* in a transient at ss and -40 C with their drains held, and the comparator's clkb wire adds 3 fF
cfire clkb 0 29f

.control
set num_threads=1
save v(vdd) v(clk) v(cmp_clk) v(clkb)
tran 5p 9n

let half = mean(v(vdd)) / 2
meas tran t_clk_s when v(clk)=$&half rise=1
meas tran t_clk_fall_s when v(clk)=$&half fall=1
meas tran t_cmp_clk_s when v(cmp_clk)=$&half rise=1
meas tran t_fire_s when v(clkb)=$&half fall=1
meas tran t_reset_s when v(clkb)=$&half rise=1
let clock_path_ns = (t_cmp_clk_s - t_clk_s) * 1e9
let fire_ns = (t_fire_s - t_clk_s) * 1e9
let reset_ns = (t_reset_s - t_clk_fall_s) * 1e9
print clock_path_ns fire_ns reset_ns
.endc

.end
