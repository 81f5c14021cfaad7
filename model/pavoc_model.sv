`timescale 1ns / 1ps

module pavoc_model (
    input  real  vin,
    input  real  vref_in,
    input  logic smp,
    input  logic cm,
    input  logic comp_clk,
    input  logic pd_a,
    input  logic d7,
    input  logic d6,
    input  logic d5,
    input  logic d4,
    input  logic d3,
    input  logic d2,
    input  logic d1,
    input  logic d0,
    output logic comp,
    input  real  vdd,
    input  real  vss
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KELVIN = 273.15;
  localparam real PI = 3.14159265358979;
  localparam int  PARAMETERS = 42;

  // block figures at the corner, from the file named by +model_parameters
  real c_group[8];
  real c_dummy;
  real c_top_total;
  real c_hold_total;
  real leak_top[9];
  real leak_hold[9];
  real vrefp_settled;
  real vcm_settled;
  real vref_nominal;
  real t_ready;
  real vrefp_error_128;
  real vrefp_error_64;
  real vin_128;
  real offset;
  real kick;
  real noise;
  real temp_c;
  int unsigned seed_sample;
  int unsigned seed_comparator;

  // derived
  real c_array;
  real attenuation;
  real sample_noise;
  real charge_128;
  real charge_64;

  // state
  logic [7:0] code;
  logic [7:0] code_previous;
  real vin_sampled;
  real vcm_sampled;
  real top_charge;
  real vhold;
  real last_update;
  real woke_at;

  assign code = {d7, d6, d5, d4, d3, d2, d1, d0};

  task automatic load_parameters;
    string path, name;
    string seen[$];
    int file, index, found;
    real value;
    if (!$value$plusargs("model_parameters=%s", path)) $fatal(1, "pavoc_model: no +model_parameters");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pavoc_model: cannot open %s", path);
    found = 0;
    while ($fscanf(file, "%s = %g\n", name, value) == 2) begin
      foreach (seen[k]) if (seen[k] == name) $fatal(1, "pavoc_model: %s twice in %s", name, path);
      seen.push_back(name);
      found++;
      if ($sscanf(name, "c_b%d", index) == 1 && index >= 0 && index < 8) c_group[index] = value;
      else if ($sscanf(name, "leak_top_a_%d", index) == 1 && index >= 0 && index < 9) leak_top[index] = value;
      else if ($sscanf(name, "leak_hold_a_%d", index) == 1 && index >= 0 && index < 9) leak_hold[index] = value;
      else if (name == "c_dummy") c_dummy = value;
      else if (name == "c_top_total") c_top_total = value;
      else if (name == "c_hold_total") c_hold_total = value;
      else if (name == "vrefp_v") vrefp_settled = value;
      else if (name == "vcm_v") vcm_settled = value;
      else if (name == "vref_v") vref_nominal = value;
      else if (name == "t_ready_us") t_ready = value * 1e-6;
      else if (name == "vrefp_error_128_v") vrefp_error_128 = value;
      else if (name == "vrefp_error_64_v") vrefp_error_64 = value;
      else if (name == "vin_128_v") vin_128 = value;
      else if (name == "offset_v") offset = value;
      else if (name == "kick_v") kick = value;
      else if (name == "noise_v") noise = value;
      else if (name == "temp_c") temp_c = value;
      else if (name == "seed_sample") seed_sample = int'(value);
      else if (name == "seed_comparator") seed_comparator = int'(value);
      else $fatal(1, "pavoc_model: unknown parameter %s in %s", name, path);
    end
    if (!$feof(file)) $fatal(1, "pavoc_model: unreadable line after %0d parameters in %s", found, path);
    $fclose(file);
    if (found != PARAMETERS) $fatal(1, "pavoc_model: %0d of %0d parameters in %s", found, PARAMETERS, path);
  endtask

  // gaussian draws, xorshift and box-muller, so that every simulator gives the same sequence
  task automatic uniform(inout int unsigned state, output real value);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    value = (real'(state) + 0.5) / 4294967296.0;
  endtask

  task automatic gaussian(inout int unsigned state, input real sigma, output real value);
    real u1, u2;
    uniform(state, u1);
    uniform(state, u2);
    value = sigma * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endtask

  // reference: the block runs' values scaled by vref_in, settling from pd release so that
  // its error falls to 0.1 lsb (1/2560 of full scale) at the analog wake time
  function automatic real settled_fraction(input real now);
    real tau;
    if (pd_a) return 0.0;
    tau = t_ready / $ln(2560.0);
    return vref_in / vref_nominal * (1.0 - $exp(-(now - woke_at) / tau));
  endfunction

  function automatic real bottom_plate(input int bit_index, input logic [7:0] trial, input real vrefp);
    if (smp) return vin;
    return trial[bit_index] ? vrefp : vss;
  endfunction

  // top plate from charge conservation since the sampling instant
  function automatic real top_plate(input logic [7:0] trial, input real vrefp);
    real charge;
    charge = top_charge + c_dummy * ((smp ? vin : vss) - vin_sampled);
    for (int k = 0; k < 8; k++) charge += c_group[k] * (bottom_plate(k, trial, vrefp) - vin_sampled);
    return vcm_sampled + charge / c_top_total;
  endfunction

  // charge that vrefp gives the plates of a trial: each plate it holds moves from its
  // previous voltage across the array (vin at the msb trial) to vrefp across it
  function automatic real trial_charge(input logic [7:0] trial, input logic [7:0] previous,
                                       input real vtop_previous, input real vtop, input real vrefp);
    real charge, plate;
    charge = 0.0;
    for (int k = 0; k < 8; k++) begin
      plate = previous == '0 ? vin_sampled : (previous[k] ? vrefp : vss);
      if (trial[k]) charge += c_group[k] * ((vrefp - vtop) - (plate - vtop_previous));
    end
    return charge;
  endfunction

  // leakage of the input pair, linear between the sweep's 0.1 V points
  function automatic real leakage(input bit hold_node, input real vtop);
    real position, low, high;
    int  index;
    position = vtop / 0.1;
    if (position < 0.0) position = 0.0;
    if (position > 8.0) position = 8.0;
    index = int'($floor(position));
    if (index > 7) index = 7;
    low = hold_node ? leak_hold[index] : leak_top[index];
    high = hold_node ? leak_hold[index+1] : leak_top[index+1];
    return low + (high - low) * (position - index);
  endfunction

  task automatic integrate_leakage(input real now);
    real vtop;
    vtop = top_plate(code, vrefp_settled * settled_fraction(now));
    top_charge -= leakage(1'b0, vtop) * (now - last_update);
    vhold -= leakage(1'b1, vtop) * (now - last_update) / c_hold_total;
    last_update = now;
  endtask

  initial begin
    real vtop_128, vtop_64;
    load_parameters();
    c_array = c_dummy;
    for (int k = 0; k < 8; k++) c_array += c_group[k];
    attenuation = c_array / c_top_total;
    sample_noise = $sqrt(BOLTZMANN * (temp_c + KELVIN) * (1.0 / c_top_total + 1.0 / c_hold_total)) / attenuation;

    // the block run's trials from the plates on vin_128: the msb, then the msb rejected and b6 set
    vtop_128 = vcm_settled + (c_group[7] * vrefp_settled - c_array * vin_128) / c_top_total;
    vtop_64 = vcm_settled + (c_group[6] * vrefp_settled - c_array * vin_128) / c_top_total;
    charge_128 = c_group[7] * ((vrefp_settled - vtop_128) - (vin_128 - vcm_settled));
    charge_64 = c_group[6] * ((vrefp_settled - vtop_64) - (0.0 - vtop_128));

    comp = 1'b0;
    woke_at = 0.0;
    top_charge = 0.0;
    vhold = 0.0;
    vin_sampled = 0.0;
    vcm_sampled = 0.0;
    last_update = 0.0;
    code_previous = '0;
  end

  always @(negedge pd_a) woke_at = $realtime * 1e-9;

  always @(posedge pd_a) comp = 1'b0;

  // sampling instant: the top plate and the hold node leave vcm together
  always @(negedge cm) begin
    real draw;
    if (!pd_a) begin
      vcm_sampled = vcm_settled * settled_fraction($realtime * 1e-9);
      gaussian(seed_sample, sample_noise, draw);
      vin_sampled = vin + draw;
      vhold = vcm_sampled;
      top_charge = 0.0;
      last_update = $realtime * 1e-9;
      code_previous = '0;
    end
  end

  // decision at the clock's rising edge. vrefp is short of its final value by the block run's
  // settling error at the same instant, scaled by the charge the trial draws: the msb is
  // decided 4 us after the input gates open, every later trial 3 us after it is set.
  always @(posedge comp_clk) begin
    real now, vrefp, vtop, vtop_previous, error, draw;
    now = $realtime * 1e-9;
    if (!pd_a && !cm) begin
      integrate_leakage(now);
      vrefp = vrefp_settled * settled_fraction(now);
      vtop = top_plate(code, vrefp);
      vtop_previous = code_previous == '0 ? vcm_sampled : top_plate(code_previous, vrefp);
      if (code_previous == '0)
        error = vrefp_error_128 * trial_charge(code, code_previous, vtop_previous, vtop, vrefp) / charge_128;
      else
        error = vrefp_error_64 * trial_charge(code, code_previous, vtop_previous, vtop, vrefp) / charge_64;
      vtop = top_plate(code, vrefp + error);
      gaussian(seed_comparator, noise, draw);
      comp = (vtop - vhold - offset + draw) > 0.0;
      top_charge += kick * c_top_total;
      code_previous = code;
    end
  end

endmodule
