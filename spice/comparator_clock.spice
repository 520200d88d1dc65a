* comparator clock: kit clock gate, then a skewed inverter delay on the rising edge

.subckt comparator_clock clk cmp_en cmp_clk vdd vss

* glitch-free gate; cmp_en changes only while clk is low
xgate clk cmp_en vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1

* delay stages
* Each stage is slow only on the edge that carries the rising clock, so the
* comparator fires late while its reset still follows the falling edge within
* 0.8 ns at ss. The slow devices are regular-vt and 0.4 um long. Long hvt
* devices are avoided because their models are invalid at ss and -40 c.
* 1 um / 0.4 um slow side: 1.2 ns from clk to the tail at ss on the extracted layout, where 0.6 um gave 1.6 ns
* 1 um / 0.15 um fast side: restores the node well inside the low half
xslow_n1 d1 gclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_p1 d1 gclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_p2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_n2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_n3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_p3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_p4 d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_n4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
* 0.5 um / 1 um: squares up the slow edge of d4 with little load on it
xbuf_n5 d5 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_p5 d5 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um / 2 um: drives the comparator's 4 um / 2 um clock inverter and the route with edges near 60 ps at tt
xbuf_n6 cmp_clk d5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_p6 cmp_clk d5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator_clock
