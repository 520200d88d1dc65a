* pmos-input strongarm latch with nmos reset, nor sr latch

.subckt comparator inp inn clk outp outn vdd vss

* clock inverter
* 4 um / 2 um: clkb falls about 75 ps after clk at tt, into the tail gate and four resets
xclk_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* 24 um: tail drop near 20 mv at ss, -40 c, so the pair keeps its overdrive
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pair
* l = 0.15 um because the pfet threshold rises to 1.08 v at l = 0.3 um (ss, -40 c) and starves the pair at vcm 0.6 v
* 16 um: kickback 0.16 mv on 4.7 pf at every corner (24 um gives 0.25 mv); offset is left to the mismatch run
xin_p dip inp tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xin_n din inn tail vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* latch, pmos cross pair
* 3 um: wider devices load lp and ln more than they add current at ss
xlat_pp lp ln dip vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlat_pn ln lp din vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch, nmos cross pair
* 1.5 um: fastest of 1.5, 2 and 3 um at ss, -40 c
xlat_np lp ln vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlat_nn ln lp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset to ground
* 1 um: lp and ln reset well within the low half period
xrst_lp lp clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_ln ln clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 um: dip and din only need to clear before the next evaluation
xrst_dp dip clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrst_dn din clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nor sr latch, set by ln and reset by lp
* 2 um series pmos, 1 um nmos: larger gates load lp and ln and lose more than they gain at ss
xsr_pp1 outp_pu lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_pp2 outp outn outp_pu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_np1 outp lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_np2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_pn1 outn_pu ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_pn2 outn outp outn_pu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr_nn1 outn ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_nn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
