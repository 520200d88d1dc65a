`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sample,
    output logic       cmp_en,
    output logic [8:0] act,
    output logic [8:0] dec,
    output logic [9:0] data,
    output logic       valid
);

  localparam int unsigned LAST = 12;

  // reset asserted at once and released in step with clk
  logic [1:0] reset_sync;
  logic       reset_n;

  // cycle k runs from rising edge Rk to R(k+1)
  logic [3:0] cycle;
  logic       last;
  logic       sample_rise;
  logic       sample_hold;

  // gated clocks that rise at the falling edge of their cycle
  logic       clock_inverted;
  logic [8:0] decide_enable;
  logic [8:0] decide_clock;
  logic [8:0] act_enable;
  logic [8:0] act_clock;
  logic       data_clock;

  // copy of act[0] for valid, so that the register at the port drives nothing else
  logic       act_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle       <= 4'(LAST);
      sample_rise <= 1'b0;
    end else begin
      cycle       <= last ? 4'd0 : cycle + 4'd1;
      sample_rise <= last || (cycle < 4'd2);
    end
  end

  assign last = (cycle == 4'(LAST));

  // Falling-edge registers: the comparator clock enable changes only while clk is low.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sample_hold <= 1'b0;
      cmp_en      <= 1'b0;
      valid       <= 1'b0;
      data[9:1]   <= '0;
    end else begin
      sample_hold <= last || (cycle < 4'd2);
      cmp_en      <= (cycle >= 4'd2) && !last;
      // act[0] tells a finished conversion from the first edge after reset
      valid       <= last && act_seen;
      if (last) data[9:1] <= dec;
    end
  end

  // high from R0 to F2
  assign sample = sample_rise & sample_hold;

  // clock gates
  for (genvar i = 0; i < 9; i++) begin : gate_enables
    assign decide_enable[i] = (cycle == 4'(LAST - 1 - i));
    assign act_enable[i]    = decide_enable[i] || last;
  end

  // The gates are fed from clk ahead of the tree by an inverter of their own
  // and are kept out of synthesis, so cmp reaches each decision register's D
  // directly and the registers' clock is late enough for cmp and early enough
  // for the ports at every library corner.
  // Synthesis takes the kit cells; the simulations take their function below.
`ifdef SYNTHESIS
  (* keep *) sky130_fd_sc_hd__clkinv_16 gate_feed (.A(clk), .Y(clock_inverted));

  for (genvar i = 0; i < 9; i++) begin : gates
    (* keep *) sky130_fd_sc_hd__dlclkp_2 decide_gate (.CLK(clock_inverted), .GATE(decide_enable[i]), .GCLK(decide_clock[i]));
    (* keep *) sky130_fd_sc_hd__dlclkp_2 act_gate (.CLK(clock_inverted), .GATE(act_enable[i]), .GCLK(act_clock[i]));
  end

  (* keep *) sky130_fd_sc_hd__dlclkp_2 data_gate (.CLK(clock_inverted), .GATE(last), .GCLK(data_clock));
`else
  logic [8:0] decide_latched;
  logic [8:0] act_latched;
  logic       data_latched;

  assign clock_inverted = ~clk;

  // the kit's gate: a latch open while its clock is low, and an AND
  always_latch begin
    if (!clock_inverted) begin
      decide_latched = decide_enable;
      act_latched    = act_enable;
      data_latched   = last;
    end
  end

  assign decide_clock = {9{clock_inverted}} & decide_latched;
  assign act_clock    = {9{clock_inverted}} & act_latched;
  assign data_clock   = clock_inverted & data_latched;
`endif

  // Decision registers load at F(11 - i) only, so dec keeps the previous
  // conversion's bit until then. act of the same bit rises on the twin gate
  // at that edge and falls at F12. The copy of act[0] is kept, since
  // synthesis merges equal registers.
  for (genvar i = 0; i < 9; i++) begin : decisions
    always_ff @(posedge decide_clock[i] or negedge reset_n) begin
      if (!reset_n) dec[i] <= 1'b0;
      else dec[i] <= cmp;
    end

    (* keep *)
    always_ff @(posedge act_clock[i] or negedge reset_n) begin
      if (!reset_n) act[i] <= 1'b0;
      else act[i] <= !last;
    end
  end

  (* keep *)
  always_ff @(posedge act_clock[0] or negedge reset_n) begin
    if (!reset_n) act_seen <= 1'b0;
    else act_seen <= !last;
  end

  // D0 goes straight to data[0] at F12, with D9 to D1 from dec on the falling edge
  always_ff @(posedge data_clock or negedge reset_n) begin
    if (!reset_n) data[0] <= 1'b0;
    else data[0] <= cmp;
  end

endmodule
