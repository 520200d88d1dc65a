sampling switch alone: on-resistance at vin = 1.2 v with the gate settled
.param vdd=1.8 vcm=0.6
.include ../spice/bootstrap_switch.spice

* supplies
vsupply vdd 0 {vdd}
vbottom bottom 0 {vcm}

* sample from the kit buffer, high from 10 ns after a full hold
vclock clock 0 pulse(0 {vdd} 10n 100p 100p 60n 100n)
xdriver clock 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

vinput vin 0 1.2
xdut vin vout sample vdd 0 bootstrap_switch

* top plate of one side's array
xload vout bottom sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3

* 200 ua forced into the top plate once the gate has settled, as in the switch bench
itest 0 vout pwl(0 0 40.2n 0 40.3n 200u 50n 200u)

.control
set num_threads=1
save v(vin) v(vout) v(sample) v(xdut.gate)
tran 10p 48n 0 100p

let drop = v(vout) - v(vin)
meas tran base find drop at=40n
meas tran load find drop at=46.9n
meas tran gate_v find v(xdut.gate) at=40n
let ron_ohm = (load - base) / 200e-6
let gate_over_vin_v = gate_v - 1.2
echo "ron_ohm = $&ron_ohm"
echo "gate_over_vin_v = $&gate_over_vin_v"
.endc
.end
