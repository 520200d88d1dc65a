* firma converter top: leaves, clock path and the controller's output stage

.include bootstrap_switch.spice
.include cap_array.spice
.include driver_bank.spice
.include comparator.spice
.include comparator_clock.spice

.subckt sar_adc vinp vinn vref vcm clkin clk sample cmp_en
+ act8 act7 act6 act5 act4 act3 act2 act1 act0
+ dec8 dec7 dec6 dec5 dec4 dec3 dec2 dec1 dec0 cmp vdd vss

* clock buffer
xclkbuf clkin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* comparator clock, fired about 1.2 ns after clk at ss so that the array has
* the low half plus this delay to settle
xcmp_clock clk cmp_en_buf cmp_clk vdd vss comparator_clock

* controller output stage
xbuf_sample sample vss vss vdd vdd sample_buf sky130_fd_sc_hd__buf_2
xbuf_cmp_en cmp_en vss vss vdd vdd cmp_en_buf sky130_fd_sc_hd__buf_2
xbuf_act8 act8 vss vss vdd vdd act_buf8 sky130_fd_sc_hd__buf_2
xbuf_act7 act7 vss vss vdd vdd act_buf7 sky130_fd_sc_hd__buf_2
xbuf_act6 act6 vss vss vdd vdd act_buf6 sky130_fd_sc_hd__buf_2
xbuf_act5 act5 vss vss vdd vdd act_buf5 sky130_fd_sc_hd__buf_2
xbuf_act4 act4 vss vss vdd vdd act_buf4 sky130_fd_sc_hd__buf_2
xbuf_act3 act3 vss vss vdd vdd act_buf3 sky130_fd_sc_hd__buf_2
xbuf_act2 act2 vss vss vdd vdd act_buf2 sky130_fd_sc_hd__buf_2
xbuf_act1 act1 vss vss vdd vdd act_buf1 sky130_fd_sc_hd__buf_2
xbuf_act0 act0 vss vss vdd vdd act_buf0 sky130_fd_sc_hd__buf_2
xbuf_dec8 dec8 vss vss vdd vdd dec_buf8 sky130_fd_sc_hd__buf_2
xbuf_dec7 dec7 vss vss vdd vdd dec_buf7 sky130_fd_sc_hd__buf_2
xbuf_dec6 dec6 vss vss vdd vdd dec_buf6 sky130_fd_sc_hd__buf_2
xbuf_dec5 dec5 vss vss vdd vdd dec_buf5 sky130_fd_sc_hd__buf_2
xbuf_dec4 dec4 vss vss vdd vdd dec_buf4 sky130_fd_sc_hd__buf_2
xbuf_dec3 dec3 vss vss vdd vdd dec_buf3 sky130_fd_sc_hd__buf_2
xbuf_dec2 dec2 vss vss vdd vdd dec_buf2 sky130_fd_sc_hd__buf_2
xbuf_dec1 dec1 vss vss vdd vdd dec_buf1 sky130_fd_sc_hd__buf_2
xbuf_dec0 dec0 vss vss vdd vdd dec_buf0 sky130_fd_sc_hd__buf_2

* sampling switches
xswitch_p vinp top_p sample_buf vdd vss bootstrap_switch
xswitch_n vinn top_n sample_buf vdd vss bootstrap_switch

* top-plate route from the array to the switches and the comparator
cw_route_p top_p vss 5f
cw_route_n top_n vss 5f

xarray top_p top_n
+ bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vss cap_array

xdrivers act_buf8 act_buf7 act_buf6 act_buf5 act_buf4 act_buf3 act_buf2 act_buf1 act_buf0
+ dec_buf8 dec_buf7 dec_buf6 dec_buf5 dec_buf4 dec_buf3 dec_buf2 dec_buf1 dec_buf0
+ bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vref vcm vdd vss driver_bank

xcomparator top_p top_n cmp_clk cmp_out cmp_outb vdd vss comparator

* decision into the controller's registers
xbuf_cmp cmp_out vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
xbuf_cmpb cmp_outb vss vss vdd vdd cmp_unused sky130_fd_sc_hd__buf_2

* routes between the drawn leaves, estimated until the floorplan is drawn
* the decision buffers sit beside the comparator, so the route across the macro hangs on cmp
cw_route_cmp cmp vss 10f
cw_route_cmp_clk cmp_clk vss 3f

.ends sar_adc
