comparator input-referred noise, an estimate from .noise at the integration point

.include ../spice/comparator.spice
.include ../spice/comparator_clock.spice
.param vdd=1.8 vref=1.2 vcm=0.6 ctrl_delay=0.8e-9
.param period=7.6923e-9 start=1e-9
* 0.1 mv only breaks the symmetry so that the transient decides; the held outputs then show how far
* mid-integration has moved toward regeneration, not the gain of a larger input
.param vdiff=0.1e-3

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* clock path as in the converter
vclk clock_source 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
xclkbuf clock_source 0 0 vdd vdd sysclk sky130_fd_sc_hd__clkbuf_4
xclock sysclk vdd clk vdd 0 comparator_clock
croute_clk clk 0 3f

* array-loaded inputs; vin is the noise input in series with the p-side bottom plate
xarray_p inp bottom_p sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xarray_n inn vcm sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
vin bottom_p vcm dc 0 ac 1
* noiseless 1 gohm bias, so only the comparator's own devices are counted
rlevel_p inp level_p 1g noisy=0
rlevel_n inn level_n 1g noisy=0
vlevel_p level_p 0 {vcm+vdiff/2}
vlevel_n level_n 0 {vcm-vdiff/2}

xdut inp inn clk outp outn vdd 0 comparator
xreg_p 0 outp 0 0 vdd vdd regp sky130_fd_sc_hd__dfxtp_1
xreg_n 0 outn 0 0 vdd vdd regn sky130_fd_sc_hd__dfxtp_1
.ic v(outp)=0 v(outn)={vdd}

* threshold of the latch's nmos cross pair, by constant current (100 na x w/l)
ithreshold vdd threshold 1u
xthreshold threshold threshold 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
blatch_cm latch_cm 0 v=(v(xdut.lp)+v(xdut.ln))/2

* holds for the noise point, open (1 tohm) during the transient and closed (1 ohm) before .noise
vhold_p hold_p 0 dc 0
vhold_n hold_n 0 dc 0
vhold_clk hold_clk 0 dc {vdd}
rhold_p hold_p xdut.lp 1e12 noisy=0
rhold_n hold_n xdut.ln 1e12 noisy=0
rhold_clk hold_clk clk 1e12 noisy=0
vhold_dp hold_dp 0 dc 0
vhold_dn hold_dn 0 dc 0
rhold_dp hold_dp xdut.dip 1e12 noisy=0
rhold_dn hold_dn xdut.din 1e12 noisy=0

* latch currents as voltages for the noise output
hsense_p sense_p sense_dp vhold_p 1
hsense_dp sense_dp 0 vhold_dp 1
hsense_n sense_n sense_dn vhold_n 1
hsense_dn sense_dn 0 vhold_dn 1

.control
save v(vdd) v(vcm) v(clk) v(xdut.clkb) v(latch_cm) v(threshold) v(xdut.lp) v(xdut.ln) v(xdut.dip) v(xdut.din)
tran 5p 4.5n

* integration time: from the tail's gate (the inverted clk) falling through vdd/2, where the pair starts to
* draw current, to the latch outputs' common mode reaching the threshold of the nmos cross pair, where
* the cross pair starts to conduct and regeneration takes over
let half_vdd = v(vdd)[0]/2
let vcm_level = v(vcm)[0]
meas tran t_start when v(xdut.clkb)=$&half_vdd fall=1
meas tran t_end when v(latch_cm)=v(threshold) rise=1
let t_int = t_end - t_start
let t_mid = t_start + t_int/2
meas tran held_p find v(xdut.lp) at=$&t_mid
meas tran held_n find v(xdut.ln) at=$&t_mid
meas tran held_dip find v(xdut.dip) at=$&t_mid
meas tran held_din find v(xdut.din) at=$&t_mid
echo "t_int_s $&t_int" > integration.txt
echo "held_p_v $&held_p" >> integration.txt
echo "held_n_v $&held_n" >> integration.txt

* noise point: clk held high, inputs balanced, latch held off with lp, ln, dip and din at their
* mid-integration voltages; dip and din are held too because, left free, they settle at ff to a static
* point that never occurs during integration, with the pair in triode
* the noise output is the differential current into the holds, which the latch would integrate
alter vhold_p dc = $&held_p
alter vhold_n dc = $&held_n
alter vhold_dp dc = $&held_dip
alter vhold_dn dc = $&held_din
alter rhold_dp = 1
alter rhold_dn = 1
alter vlevel_p dc = $&vcm_level
alter vlevel_n dc = $&vcm_level
alter rhold_p = 1
alter rhold_n = 1
alter rhold_clk = 1
delete all

* klu gives wrong .noise results, so the sparse solver is forced here
option sparse
set sqrnoise
noise v(sense_p,sense_n) vin dec 20 1k 100g 1
setplot noise1
wrdata density.txt inoise_spectrum
setplot noise2
print all > noise_sources.txt
.endc

.end
