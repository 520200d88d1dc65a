`timescale 1ns / 1ps

// analog part of the converter: switches, arrays, drivers, references, comparator
module firma_model (
    input  real        vin_p,
    input  real        vin_n,
    input  real        slope_p,  // V/ns, for the tracking error
    input  real        slope_n,
    input  logic       clk,
    input  logic       sample,
    input  logic       cmp_en,
    input  logic [8:0] act,
    input  logic [8:0] dec,
    output logic       cmp
);

  localparam int BITS = 9;
  localparam real BOLTZMANN = 1.380649e-23;
  // the comparator decides within the high half; the controller registers cmp at the falling edge
  localparam real DECISION_NS = 1.0;

  // ideal: the transfer floor(v / w) + 512 alone; agreement: the corner's
  // systematic terms; product: those with mismatch and noise from fixed seeds
  typedef enum {IDEAL, AGREEMENT, PRODUCT} mode_t;
  mode_t mode;

  // corner parameters
  real vref, vcm;
  real p_units;
  real weight_p[BITS], weight_n[BITS];
  real unit_ff, temp_c;
  // switch tables at vin = 0, 0.3, 0.6, 0.9 and 1.2 V
  real ron_ohm[5];
  real toff_ns[5];  // opening after sample falls through half vdd
  real residue_ratio;
  real vref_shift_v, vcm_shift_v;
  real offset_v, offset_drawn_v, noise_v;
  real unit_sigma;
  integer seed;

  // state
  real cap_p[BITS], cap_n[BITS];  // bit capacitance in units
  real total_p, total_n;
  real held_p, held_n;
  real decision_v;

  // standard normal draw, Box-Muller on the seeded generator
  function automatic real gauss();
    real u1, u2;
    u1 = (real'($unsigned($random(seed)) % 32'd1073741824) + 1.0) / 1073741825.0;
    u2 = (real'($unsigned($random(seed)) % 32'd1073741824) + 1.0) / 1073741825.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real plusarg(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  // switch tables against the input, piecewise linear over 0.3 V steps
  function automatic real position(real vin);
    if (vin < 0.0) return 0.0;
    if (vin > 1.2) return 4.0;
    return vin / 0.3;
  endfunction

  function automatic int segment(real vin);
    return (position(vin) >= 3.0) ? 3 : int'($floor(position(vin)));
  endfunction

  function automatic real ron(real vin);
    int index;
    index = segment(vin);
    return ron_ohm[index] + (position(vin) - index) * (ron_ohm[index+1] - ron_ohm[index]);
  endfunction

  function automatic real toff(real vin);
    int index;
    index = segment(vin);
    return toff_ns[index] + (position(vin) - index) * (toff_ns[index+1] - toff_ns[index]);
  endfunction

  // held top plate: the input at the effective sampling instant, one RC
  // before the switch opens, with the side's kT/C noise; vin and slope are
  // the pin's as sample falls through half vdd
  function automatic real hold(real vin, real slope, real total);
    real tau_ns, instant_ns, noise;
    tau_ns = ron(vin) * total * unit_ff * 1e-6;
    instant_ns = toff(vin) - tau_ns;
    noise = (mode == PRODUCT) ? gauss() * $sqrt(BOLTZMANN * (temp_c + 273.15) / (total * unit_ff * 1e-15)) : 0.0;
    return vin + slope * instant_ns + noise;
  endfunction

  // lowest active bit, the one switched last; -1 before the first switching
  function automatic int last_switched();
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if (act[bit_index]) return bit_index;
    return -1;
  endfunction

  // top plate of one side at the comparison instant
  function automatic real top_plate(bit side_p);
    real held, total, level, move, top, vref_now, vcm_now, scale;
    int last;
    held  = side_p ? held_p : held_n;
    total = side_p ? total_p : total_n;
    last  = last_switched();

    // the last step still draws on the references, in proportion to its charge
    scale    = (last >= 0) ? (2.0 ** last) / 256.0 : 0.0;
    vref_now = vref + scale * vref_shift_v;
    vcm_now  = vcm + scale * vcm_shift_v;

    top = held;
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      // a decision of 1 takes the p side to ground and the n side to vref
      if (!act[bit_index]) level = vcm_now;
      else if (dec[bit_index] == side_p) level = 0.0;
      else level = vref_now;
      move = level - vcm;
      if (bit_index == last) move = move * (1.0 - residue_ratio);
      top = top + (side_p ? cap_p[bit_index] : cap_n[bit_index]) * move / total;
    end
    return top;
  endfunction

  initial begin
    string name;
    mode = IDEAL;
    if ($value$plusargs("mode=%s", name)) begin
      if (name == "agreement") mode = AGREEMENT;
      else if (name == "product") mode = PRODUCT;
      else if (name != "ideal") begin
        $display("firma_model: unknown mode %s", name);
        $fatal(1);
      end
    end

    vref    = plusarg("vref", 1.2);
    vcm     = plusarg("vcm", 0.6);
    p_units = plusarg("p_units", 0.0);
    seed    = int'(plusarg("seed", 1.0));
    unit_ff = plusarg("unit_ff", 10.0);
    temp_c  = plusarg("temp_c", 27.0);
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      weight_p[bit_index] = 2.0 ** bit_index;
      weight_n[bit_index] = 2.0 ** bit_index;
    end
    ron_ohm = '{0.0, 0.0, 0.0, 0.0, 0.0};
    toff_ns = '{0.0, 0.0, 0.0, 0.0, 0.0};
    residue_ratio  = 0.0;
    vref_shift_v   = 0.0;
    vcm_shift_v    = 0.0;
    offset_v       = 0.0;
    offset_drawn_v = 0.0;
    noise_v        = 0.0;
    unit_sigma     = 0.0;

    if (mode != IDEAL) begin
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        $sformat(name, "weight_p%0d", bit_index);
        weight_p[bit_index] = plusarg(name, weight_p[bit_index]);
        $sformat(name, "weight_n%0d", bit_index);
        weight_n[bit_index] = plusarg(name, weight_n[bit_index]);
      end
      ron_ohm[0]    = plusarg("ron_0v0", 0.0);
      ron_ohm[1]    = plusarg("ron_0v3", 0.0);
      ron_ohm[2]    = plusarg("ron_0v6", 0.0);
      ron_ohm[3]    = plusarg("ron_0v9", 0.0);
      ron_ohm[4]    = plusarg("ron_1v2", 0.0);
      toff_ns[0]    = plusarg("toff_0v0", 0.0);
      toff_ns[1]    = plusarg("toff_0v3", 0.0);
      toff_ns[2]    = plusarg("toff_0v6", 0.0);
      toff_ns[3]    = plusarg("toff_0v9", 0.0);
      toff_ns[4]    = plusarg("toff_1v2", 0.0);
      residue_ratio = plusarg("residue_ratio", 0.0);
      vref_shift_v  = plusarg("vref_shift_mv", 0.0) * 1e-3;
      vcm_shift_v   = plusarg("vcm_shift_mv", 0.0) * 1e-3;
      offset_v      = plusarg("offset_mv", 0.0) * 1e-3;
    end
    if (mode == PRODUCT) begin
      offset_drawn_v = plusarg("offset_drawn_mv", 0.0) * 1e-3;
      noise_v        = plusarg("noise_mv", 0.0) * 1e-3;
      unit_sigma     = plusarg("unit_sigma", 0.0);
    end

    // a bit of 2^k units carries the sum of 2^k unit errors, sigma sqrt(2^k) units
    total_p = p_units;
    total_n = p_units;
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      cap_p[bit_index] = weight_p[bit_index] * (1.0 + unit_sigma * gauss() / $sqrt(2.0 ** bit_index));
      cap_n[bit_index] = weight_n[bit_index] * (1.0 + unit_sigma * gauss() / $sqrt(2.0 ** bit_index));
      total_p = total_p + cap_p[bit_index];
      total_n = total_n + cap_n[bit_index];
    end

    held_p = vcm;
    held_n = vcm;
    cmp = 1'b0;
  end

  // sampling: every bottom plate is at vcm while sample is high
  always @(negedge sample) begin
    held_p = hold(vin_p, slope_p, total_p);
    held_n = hold(vin_n, slope_n, total_n);
  end

  // comparison on the comparator clock, which passes clk while cmp_en is high
  always @(posedge clk) begin
    if (cmp_en) begin
      // the offsets are the input differences at which the decision flips
      decision_v = top_plate(1'b1) - top_plate(1'b0) - offset_v - offset_drawn_v;
      if (mode == PRODUCT) decision_v = decision_v + noise_v * gauss();
      cmp <= #(DECISION_NS) (decision_v > 0.0);
    end
  end

endmodule
