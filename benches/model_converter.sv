`timescale 1ns / 1ps

// converter model: sar_ctrl around firma_model on a 130 MHz clock
module model_converter;

  // 130 MHz on the 1 ps grid; the sine is made coherent with the period as simulated
  localparam real HALF_PERIOD_NS = 3.846;
  localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;
  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sample, cmp_en, valid;
  logic [8:0] act, dec;
  logic [9:0] data;

  real vin_p, vin_n, slope_p, slope_n;
  real vcm, vdiff, amplitude, frequency_ghz, phase;
  real pin_p[$], pin_n[$], pin_slope_p[$], pin_slope_n[$];
  real row_p, row_n, row_slope_p, row_slope_n;
  string pins_file, codes_file, held_file;
  integer cycles, samples, file, held_out, status;
  integer sampled = 0;
  integer converted = 0;
  bit sine, pinned;

  firma_converter converter (
      .vin_p(vin_p), .vin_n(vin_n), .slope_p(slope_p), .slope_n(slope_n), .clk(clk), .rst_n(rst_n),
      .sample(sample), .cmp_en(cmp_en), .act(act), .dec(dec), .data(data), .valid(valid)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  initial begin
    if (!$value$plusargs("vcm=%f", vcm)) vcm = 0.6;
    if (!$value$plusargs("codes=%s", codes_file)) begin
      $display("model_converter: no +codes file");
      $fatal(1);
    end

    sine = $value$plusargs("sine=%d", cycles);
    pinned = $value$plusargs("pins=%s", pins_file);
    if (pinned) begin
      // each line: vin_p, vin_n and their slopes in V/ns as one sampling begins to hold
      file = $fopen(pins_file, "r");
      if (file == 0) begin
        $display("model_converter: cannot read %s", pins_file);
        $fatal(1);
      end
      while (!$feof(file)) begin
        status = $fscanf(file, "%f %f %f %f\n", row_p, row_n, row_slope_p, row_slope_n);
        if (status == 4) begin
          pin_p.push_back(row_p);
          pin_n.push_back(row_n);
          pin_slope_p.push_back(row_slope_p);
          pin_slope_n.push_back(row_slope_n);
        end else if (!$feof(file) || status > 0) begin
          $display("model_converter: unreadable line in %s", pins_file);
          $fatal(1);
        end
      end
      $fclose(file);
      samples = pin_p.size();
      if (samples == 0) begin
        $display("model_converter: %s holds no sampling", pins_file);
        $fatal(1);
      end
    end else if (sine) begin
      if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("amplitude=%f", amplitude)) begin
        $display("model_converter: a sine needs +samples and +amplitude");
        $fatal(1);
      end
      // one conversion takes 13 clock periods
      frequency_ghz = cycles / (samples * 13.0 * PERIOD_NS);
      // keeps every sample off the 0 V transition
      phase = 0.37 * PI / samples;
    end else begin
      $display("model_converter: neither +pins nor +sine given");
      $fatal(1);
    end

    file = $fopen(codes_file, "w");
    held_out = $value$plusargs("held=%s", held_file) ? $fopen(held_file, "w") : 0;
    set_input();
    #(2.3 * PERIOD_NS) rst_n = 1'b1;
  end

  task automatic set_input();
    real t_ns, angle;
    int index;
    if (pinned) begin
      index = sampled < samples ? sampled : samples - 1;
      vin_p = pin_p[index];
      vin_n = pin_n[index];
      slope_p = pin_slope_p[index];
      slope_n = pin_slope_n[index];
      return;
    end
    t_ns = $realtime;
    angle = 2.0 * PI * frequency_ghz * t_ns + phase;
    vdiff = amplitude * $sin(angle);
    slope_p = 0.5 * amplitude * 2.0 * PI * frequency_ghz * $cos(angle);
    vin_p = vcm + 0.5 * vdiff;
    vin_n = vcm - 0.5 * vdiff;
    slope_n = -slope_p;
  endtask

  // the sine is evaluated at every falling edge, ahead of the sample register's update
  always @(negedge clk) if (sine) set_input();

  // The first fall of sample comes from reset, not from a sampling. The held
  // difference is read after the model's own update at the same edge.
  always @(negedge sample) begin
    if (rst_n) begin
      sampled = sampled + 1;
      #1;
      if (held_out != 0 && sampled <= samples)
        $fdisplay(held_out, "%.9e", converter.analog.held_p - converter.analog.held_n);
      if (!sine) set_input();
    end
  end

  always @(posedge clk) begin
    if (valid) begin
      $fdisplay(file, "%0d", data);
      converted = converted + 1;
      if (converted == samples) begin
        $fclose(file);
        if (held_out != 0) $fclose(held_out);
        $finish;
      end
    end
  end

endmodule
