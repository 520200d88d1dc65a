* bootstrapped nmos sampling switch, conducting while sample is high

.subckt bootstrap_switch vin vout sample vdd vss

* hold phase
* minimum pull-up: with the drawn wiring on hold, hold rises after the bottom plate
* has started down, so the gate never leads the discharge node by more than vdd.
* l = 0.15 um: on the extraction at ss, 0.25 um put the turn-off delay at vin = 0
* at 0.38 ns against 0.2 ns, and 0.5 um let sample's rising edge lift hold 0.1 v
* over vdd through the pair's gate-drain overlap. Without the wiring (schematic
* alone) hold rises early and a channel sees 1.15 vdd at ss.
xinvp hold sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-down: hold falls within 0.1 ns of sample rising
xinvn hold sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* late release of the bottom plate
* the bottom plate must stay grounded until the gate has taken its charge
* from the boost capacitor, otherwise it is dragged about 0.6 v below vss
* 1.5 um: bottom_hold rises 0.15 ns after sample falls, ahead of hold
xlatep bottom_hold sample vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* weak pull-down: bottom_hold falls to half vdd about 0.6 ns after sample rises
xlaten bottom_hold sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4.5 um2 gate, about 40 ff: load that sets the release delay
xdelay vss bottom_hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sampling switch
* 13 um: ron at vin 1.2 v under 150 ohm at ss up to 125 c, where 8 um gave
* 231 ohm; drain (small side) on the top plate
xmain vout gate vin vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16

* boost capacitor and precharge
* 14 x 14 um, about 420 ff: gate ends about 0.89 vdd above vin
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 1 um: recharges the boost capacitor in a few ns of the 80 ns hold
xcharge boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um: holds the bottom plate within 0.1 v of vss while the gate charges
xbottom boost_bottom bottom_hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate drive
* 5 um: gate reaches 0.9 vdd in 0.2 ns and tracks the boost capacitor down at turn-off
xpass gate pass_control boost_top boost_top sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* minimum: only turns xpass off
xrelease pass_control gate boost_top boost_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 um: overpowers xrelease until the gate is up
xstart pass_control sample boost_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum: keeps pass_control on the bottom plate once xstart runs out of overdrive
xfollow pass_control gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slow bottom-plate connection
* the bottom plate is raised to vin through about 10 squares, so the gate climbs
* over 5 to 8 ns while the top plate settles in about 1 ns. The gate then never
* leads vout by more than vdd when the old sample sits a full scale below vin.
xinput boost_bottom gate vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate discharge
* 6 um: holds discharge near vdd - vt while the gate falls
xprotect gate vdd discharge vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2 um: gate below 0.3 v within 0.75 ns of the sample falling
xdischarge discharge hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum: holds discharge at vdd while sampling, so xprotect sees at most vin
xclamp discharge hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bootstrap_switch
