`timescale 1ns / 1ps

module reset_bench;

  localparam real HALF_PERIOD_NS = 3.846;
  localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;
  localparam real VCM = 0.6;
  localparam int CODES = 1024;
  localparam int OUTPUTS = 31;
  // conversions checked after each release
  localparam int AFTER_RELEASE = 3;
  localparam int SHOWN = 20;
  localparam real NEAR_EDGE_NS = 0.05;

  logic clk = 1'b0;
  // unknown at power-up, as every register is
  logic rst_n;
  logic sample, cmp_en, valid;
  logic [8:0] act, dec;
  logic [9:0] data;

  real vin_p, vin_n, vdiff;
  real slope = 0.0;
  real vref, p_units, width;
  int seed = 7;
  int failures = 0;
  bit watching = 1'b0;
  bit seen_unknown[OUTPUTS];

  firma_converter converter (
      .vin_p(vin_p), .vin_n(vin_n), .slope_p(slope), .slope_n(slope), .clk(clk), .rst_n(rst_n),
      .sample(sample), .cmp_en(cmp_en), .act(act), .dec(dec), .data(data), .valid(valid)
  );

  code_check codes (
      .clk(clk), .rst_n(rst_n), .sample(sample), .valid(valid), .data(data),
      .vdiff(vdiff), .width(width)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  function automatic void miss(string message);
    failures++;
    if (failures <= SHOWN) $display("reset_bench %0.3f ns: %s", $realtime, message);
  endfunction

  function automatic void next_input();
    vdiff = (($unsigned($random(seed)) % CODES) - 511.5) * width;
    vin_p = VCM + 0.5 * vdiff;
    vin_n = VCM - 0.5 * vdiff;
  endfunction

  function automatic void look_for_unknowns();
    logic [OUTPUTS-1:0] outputs;
    outputs = {sample, cmp_en, act, dec, data, valid};
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) seen_unknown[index] = 1'b1;
  endfunction

  function automatic void report();
    int unknown = 0;
    look_for_unknowns();
    for (int index = 0; index < OUTPUTS; index++) unknown += seen_unknown[index];
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures + codes.failures);
    $display("checked_conversions = %0d", codes.checked);
    $finish;
  endfunction

  // The window holds AFTER_RELEASE codes whether or not the release edge
  // counted, with the synchroniser's two edges before the first R0.
  task automatic convert_after(string case_name);
    int checked_at_release;
    checked_at_release = codes.checked;
    repeat (AFTER_RELEASE * 13 + 5) @(posedge clk);
    if (codes.checked - checked_at_release != AFTER_RELEASE)
      miss($sformatf("%s: %0d codes after release, expected %0d", case_name, codes.checked - checked_at_release, AFTER_RELEASE));
  endtask

  always @(clk) if (watching) look_for_unknowns();

  always @(negedge sample) begin
    if (rst_n === 1'b1) #1 next_input();
  end

  initial begin
    string mode;

    if ($value$plusargs("mode=%s", mode) && mode != "ideal") begin
      $display("reset_bench: the model must run in ideal mode, not %s", mode);
      $fatal(1);
    end
    if (!$value$plusargs("p_units=%f", p_units)) begin
      $display("reset_bench: no +p_units");
      $fatal(1);
    end
    if (!$value$plusargs("vref=%f", vref)) vref = 1.2;
    width = vref / (511.0 + p_units);
    next_input();

    // power-up: asserted before the first edge, released between edges
    #(0.25 * PERIOD_NS) rst_n = 1'b0;
    watching = 1'b1;
    repeat (3) @(posedge clk);
    #(0.3 * PERIOD_NS) rst_n = 1'b1;
    convert_after("power-up");

    // asserted and released between edges in the comparisons
    @(negedge sample);
    repeat (4) @(posedge clk);
    #(0.3 * PERIOD_NS) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(0.6 * PERIOD_NS) rst_n = 1'b1;
    convert_after("between edges");

    // asserted at a rising edge, released at a falling edge
    @(negedge sample);
    repeat (6) @(posedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    convert_after("rising assert, falling release");

    // asserted at a falling edge, released at a rising edge
    @(negedge sample);
    repeat (3) @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    convert_after("falling assert, rising release");

    // a 1 ns pulse while sampling
    @(posedge sample);
    #(0.7 * PERIOD_NS) rst_n = 1'b0;
    #1 rst_n = 1'b1;
    convert_after("pulse while sampling");

    // asserted during the valid strobe, so its code is dropped
    @(posedge valid);
    #(0.2 * PERIOD_NS) rst_n = 1'b0;
    @(posedge clk);
    #(0.2 * PERIOD_NS) rst_n = 1'b1;
    convert_after("during valid");

    // released 50 ps either side of a rising and of a falling edge
    release_near(1'b1, -NEAR_EDGE_NS, "release before a rising edge");
    release_near(1'b1, NEAR_EDGE_NS, "release after a rising edge");
    release_near(1'b0, -NEAR_EDGE_NS, "release before a falling edge");
    release_near(1'b0, NEAR_EDGE_NS, "release after a falling edge");

    report();
  end

  task automatic release_near(bit rising, real offset_ns, string case_name);
    @(negedge sample);
    repeat (5) @(posedge clk);
    #(0.3 * PERIOD_NS) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #((rising ? PERIOD_NS : HALF_PERIOD_NS) + offset_ns) rst_n = 1'b1;
    convert_after(case_name);
  endtask

  // watchdog
  initial begin
    #(100 * 13 * PERIOD_NS);
    miss("timed out");
    report();
  end

endmodule
