`timescale 1ns / 1ps

module logic_bench;

  localparam real HALF_PERIOD_NS = 3.846;
  localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;
  localparam real VCM = 0.6;
  localparam real OVERRANGE_V = 1.25;
  localparam int LAST = 12;
  localparam int CODES = 1024;
  // every code centre, one centre past each end and the overrange pair
  localparam int CONVERSIONS = CODES + 4;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sample, cmp_en, valid;
  logic [8:0] act, dec;
  logic [9:0] data;

  real vin_p, vin_n, vdiff;
  real slope = 0.0;
  real vref, p_units, width;
  real inputs[CONVERSIONS];
  int seed = 1;
  int sampled = 0;
  int failures = 0;
  int cycle = -1;
  int conversions = 0;
  int rises[9];
  logic [8:0] previous_act = '0;
  logic [8:0] previous_dec;
  logic [9:0] previous_data;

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
    if (failures <= SHOWN) $display("logic_bench %0.3f ns: %s", $realtime, message);
  endfunction

  function automatic void set_input(real value);
    vdiff = value;
    vin_p = VCM + 0.5 * value;
    vin_n = VCM - 0.5 * value;
  endfunction

  function automatic void report();
    codes.final_check(CONVERSIONS);
    if (conversions <= CONVERSIONS) miss($sformatf("sequence followed over %0d conversions", conversions));
    if (codes.distinct_codes() != CODES) miss($sformatf("%0d distinct codes reached", codes.distinct_codes()));
    $display("failures = %0d", failures + codes.failures);
    $display("checked_conversions = %0d", codes.checked);
    $finish;
  endfunction

  // inputs and run
  initial begin
    string mode;
    real swap;
    int other;

    if ($value$plusargs("mode=%s", mode) && mode != "ideal") begin
      $display("logic_bench: the model must run in ideal mode, not %s", mode);
      $fatal(1);
    end
    if (!$value$plusargs("p_units=%f", p_units)) begin
      $display("logic_bench: no +p_units");
      $fatal(1);
    end
    if (!$value$plusargs("vref=%f", vref)) vref = 1.2;
    width = vref / (511.0 + p_units);

    for (int code = -1; code <= CODES; code++) inputs[code + 1] = (code - 511.5) * width;
    inputs[CODES + 2] = -OVERRANGE_V;
    inputs[CODES + 3] = OVERRANGE_V;

    // Fisher-Yates shuffle
    for (int index = CONVERSIONS - 1; index > 0; index--) begin
      other = $unsigned($random(seed)) % (index + 1);
      swap = inputs[index];
      inputs[index] = inputs[other];
      inputs[other] = swap;
    end

    set_input(inputs[0]);

    // released between a rising and a falling edge, so the first conversion samples from R0
    #(1.75 * PERIOD_NS) rst_n = 1'b1;

    wait (sampled == CONVERSIONS);
    #(12 * PERIOD_NS) report();
  end

  // the next input once the held one is on the arrays
  always @(negedge sample) begin
    if (rst_n === 1'b1) begin
      sampled++;
      #1 if (sampled < CONVERSIONS) set_input(inputs[sampled]);
    end
  end

  // watchdog
  initial begin
    #((CONVERSIONS + 3) * 13 * PERIOD_NS);
    miss($sformatf("timed out after %0d samplings", sampled));
    report();
  end

  // own cycle count from the first rise of sample, which reset's synchroniser
  // puts two or three rising edges after release
  always @(clk) begin
    if (rst_n === 1'b1) begin
      #1;
      if (clk === 1'b1) begin
        if (cycle >= 0) cycle = (cycle == LAST) ? 0 : cycle + 1;
        else if (sample === 1'b1) cycle = 0;
        if (cycle == 0) start_conversion();
      end
      if (cycle >= 0) check_sequence(clk, cycle);
    end
  end

  function automatic void start_conversion();
    if (conversions == 0) begin
      previous_dec = dec;
      previous_data = data;
    end
    for (int i = 0; i < 9; i++) begin
      if (conversions > 0 && rises[i] != 1)
        miss($sformatf("act[%0d] rose %0d times in conversion %0d", i, rises[i], conversions));
      rises[i] = 0;
    end
    conversions++;
  endfunction

  // outputs after each edge: sample R0 to F2, cmp_en F2 to F12, act[i] from
  // F(11 - i) to F12 with dec[i] loaded there, data and valid at F12
  function automatic void check_sequence(logic high, int k);
    logic expected_sample, expected_cmp_en, expected_valid;
    logic [8:0] expected_act;
    int rise_edge;
    string edge_name;

    edge_name = $sformatf("%s%0d", high ? "R" : "F", k);
    expected_sample = high ? (k <= 2) : (k < 2);
    expected_cmp_en = high ? (k > 2) : (k >= 2 && k < LAST);
    expected_valid = high ? (k == 0 && conversions > 1) : (k == LAST);
    for (int i = 0; i < 9; i++) begin
      rise_edge = LAST - 1 - i;
      expected_act[i] = high ? (k > rise_edge) : (k >= rise_edge && k < LAST);
    end

    if (sample !== expected_sample) miss($sformatf("sample %b after %s", sample, edge_name));
    if (cmp_en !== expected_cmp_en) miss($sformatf("cmp_en %b after %s", cmp_en, edge_name));
    if (act !== expected_act) miss($sformatf("act %b after %s, expected %b", act, edge_name, expected_act));
    if (valid !== expected_valid) miss($sformatf("valid %b after %s", valid, edge_name));

    for (int i = 0; i < 9; i++) begin
      rise_edge = LAST - 1 - i;
      if (!high && k == rise_edge) begin
        if (dec[i] !== codes.held_code[i + 1])
          miss($sformatf("dec[%0d] %b after %s, decision %b", i, dec[i], edge_name, codes.held_code[i + 1]));
      end else if (dec[i] !== previous_dec[i]) miss($sformatf("dec[%0d] moved at %s", i, edge_name));
    end
    previous_dec = dec;

    if (data !== previous_data && (high || k != LAST)) miss($sformatf("data moved at %s", edge_name));
    previous_data = data;
  endfunction

  // the comparator's clock gate takes cmp_en while clk is low
  always @(cmp_en) if (cycle >= 0 && clk !== 1'b0) miss("cmp_en moved while clk was high");

  always @(act) begin
    if (cycle >= 0)
      for (int i = 0; i < 9; i++) if (act[i] === 1'b1 && previous_act[i] !== 1'b1) rises[i]++;
    previous_act = act;
  end

endmodule
