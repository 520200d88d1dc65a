* three-level bottom-plate driver bank with reference and common-mode decoupling

* logic gates
* default 0.42/0.84 um: minimum inverter with matched edges
.subckt drv_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends drv_inv

.subckt drv_nand4 a b c d out vdd vss
* 1.68 um: four in series pull down as fast as a 0.42 um inverter
xn1 out a mid1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
xn2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
xn3 mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
xn4 mid3 d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
* 0.84 um: rises only when a level is released, off the critical path
xp1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xp2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xp3 out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xp4 out d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
.ends drv_nand4

.subckt drv_nor3 a b c out vdd vss
* 0.42 um: any one input pulls down alone
xn1 out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn3 out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* 2.5 um: three in series pull up as fast as a 0.84 um inverter
xp1 out a mid1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
xp2 mid1 b mid2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
xp3 mid2 c vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
.ends drv_nor3

* switch devices with junctions drawn as one finger
.subckt drv_nsw d g s b width=0.42
xm d g s b sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends drv_nsw

.subckt drv_psw d g s b width=0.42
xm d g s b sky130_fd_pr__pfet_01v8 w={width} l=0.15 ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}
.ends drv_psw

* one bottom plate
* actd comes two gates after act and one after the decision, so the decode
* never sees a decision that is still moving. Each level is enabled only when
* the last devices of both other levels have turned off (g_cm_p for vcm,
* g_ref_n for vref, g_gnd for ground), so a decision that arrives after act
* hands the plate from the old level to the new one with neither on.
* k is the bit weight over 256. Switch and buffer widths scale with k and stop
* at 0.42 um.
.subckt drv_level act actd ref_sel gnd_sel bot vref vcm vdd vss k=1

* decode
xnand_ref actd ref_sel g_cm_p gnd_off ref_en_b vdd vss drv_nand4
xnand_gnd actd gnd_sel g_cm_p ref_off gnd_en_b vdd vss drv_nand4
xref_off g_ref_n ref_off vdd vss drv_inv
xgnd_off g_gnd gnd_off vdd vss drv_inv
xnor_cm act g_ref_n g_gnd cm_en vdd vss drv_nor3

* vref gate drive, pmos on first and nmos off last
* 5 um: g_ref_p falls in about 60 ps into the msb pmos gate (0.3 pF)
xref_a ref_en_b ref_mid vdd vss drv_inv wn={max(0.42,1.2*k)} wp={max(0.84,2.4*k)}
xref_b ref_mid g_ref_p vdd vss drv_inv wn={max(0.42,5*k)} wp={max(0.84,10*k)}
xref_c g_ref_p g_ref_n vdd vss drv_inv wn={max(0.42,1.5*k)} wp={max(0.84,3*k)}

* ground gate drive
xgnd_a gnd_en_b g_gnd vdd vss drv_inv wn={max(0.42,2*k)} wp={max(0.84,4*k)}

* vcm gate drive, nmos on first and pmos off last
xcm_a cm_en cm_mid vdd vss drv_inv wn={max(0.42,1.2*k)} wp={max(0.84,2.4*k)}
xcm_b cm_mid g_cm_n vdd vss drv_inv wn={max(0.42,1.5*k)} wp={max(0.84,3*k)}
xcm_c g_cm_n g_cm_p vdd vss drv_inv wn={max(0.42,2*k)} wp={max(0.84,6*k)}

* switches, drain on the level
* 140 um at the msb: pmos alone 80 ohm at ss, source and well at vref
xref_p vref g_ref_p bot vref drv_psw width={max(0.42,140*k)}
* a quarter of the pmos: drives the start of the rise, cut off near vref
xref_n vref g_ref_n bot vss drv_nsw width={max(0.42,35*k)}
* 27 um at the msb: nmos alone 80 ohm at ss, vcm 0.6 v
xcm_n vcm g_cm_n bot vss drv_nsw width={max(0.42,27*k)}
* half the nmos: takes the plate down from vref at reset
xcm_p vcm g_cm_p bot vdd drv_psw width={max(0.42,13.5*k)}
* 10 um at the msb: 70 ohm at ss to ground
xgnd vss g_gnd bot vss drv_nsw width={max(0.42,10*k)}
.ends drv_level

* p side: vref when act and not dec, ground when act and dec
.subckt drv_p act dec bot vref vcm vdd vss k=1
xdec dec decb vdd vss drv_inv
xact_a act actb vdd vss drv_inv
xact_b actb actd vdd vss drv_inv
xlevel act actd decb dec bot vref vcm vdd vss drv_level k={k}
.ends drv_p

* n side: vref when act and dec, ground when act and not dec
.subckt drv_n act dec bot vref vcm vdd vss k=1
xdec dec decb vdd vss drv_inv
xact_a act actb vdd vss drv_inv
xact_b actb actd vdd vss drv_inv
xlevel act actd dec decb bot vref vcm vdd vss drv_level k={k}
.ends drv_n

.subckt driver_bank act8 act7 act6 act5 act4 act3 act2 act1 act0
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0
+ bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0
+ vref vcm vdd vss

* p side drivers
xp8 act8 dec8 bot_p8 vref vcm vdd vss drv_p k=1
xp7 act7 dec7 bot_p7 vref vcm vdd vss drv_p k=0.5
xp6 act6 dec6 bot_p6 vref vcm vdd vss drv_p k=0.25
xp5 act5 dec5 bot_p5 vref vcm vdd vss drv_p k=0.125
xp4 act4 dec4 bot_p4 vref vcm vdd vss drv_p k=0.0625
xp3 act3 dec3 bot_p3 vref vcm vdd vss drv_p k=0.03125
xp2 act2 dec2 bot_p2 vref vcm vdd vss drv_p k=0.015625
xp1 act1 dec1 bot_p1 vref vcm vdd vss drv_p k=0.0078125
xp0 act0 dec0 bot_p0 vref vcm vdd vss drv_p k=0.00390625

* n side drivers
xn8 act8 dec8 bot_n8 vref vcm vdd vss drv_n k=1
xn7 act7 dec7 bot_n7 vref vcm vdd vss drv_n k=0.5
xn6 act6 dec6 bot_n6 vref vcm vdd vss drv_n k=0.25
xn5 act5 dec5 bot_n5 vref vcm vdd vss drv_n k=0.125
xn4 act4 dec4 bot_n4 vref vcm vdd vss drv_n k=0.0625
xn3 act3 dec3 bot_n3 vref vcm vdd vss drv_n k=0.03125
xn2 act2 dec2 bot_n2 vref vcm vdd vss drv_n k=0.015625
xn1 act1 dec1 bot_n1 vref vcm vdd vss drv_n k=0.0078125
xn0 act0 dec0 bot_n0 vref vcm vdd vss drv_n k=0.00390625

* vref decoupling
* 12 x 120 um x 10 um nmos in inversion, about 110 pF at 7.7 fF/um2 and
* 0.016 mm2 with contacts. The channel side returns through a triode nmos
* so that the bank damps the bond wire near critical.
xdref1 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref2 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref3 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref4 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref5 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref6 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref7 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref8 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref9 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref10 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref11 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdref12 dref vref dref vss sky130_fd_pr__nfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
* 150 um: 5 ohm at ss, 2 sqrt(l/c) for 1.5 nh and 110 pf is 7.4 ohm
xdamp_ref dref vdd vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.6 ps=300.6

* vcm decoupling
* 6 x 120 um x 10 um pmos in accumulation with the well as the lower plate,
* about 55 pF at 7.7 fF/um2 and 0.008 mm2 with well taps.
xdcm1 dcm vcm dcm dcm sky130_fd_pr__pfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdcm2 dcm vcm dcm dcm sky130_fd_pr__pfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdcm3 dcm vcm dcm dcm sky130_fd_pr__pfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdcm4 dcm vcm dcm dcm sky130_fd_pr__pfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdcm5 dcm vcm dcm dcm sky130_fd_pr__pfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
xdcm6 dcm vcm dcm dcm sky130_fd_pr__pfet_01v8 w=120 l=10 ad=34.8 as=34.8 pd=240.6 ps=240.6
* 80 um: 9 ohm at ss, 2 sqrt(l/c) for 1.5 nh and 55 pf is 10 ohm
xdamp_cm dcm vdd vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6

.ends driver_bank
