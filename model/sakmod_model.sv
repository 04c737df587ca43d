// sakmod real-number model

`timescale 1ns/1ps

module sakmod_model;

  // run settings and block parameters, read from +params=FILE
  string  params_path, codes_path;
  integer sine, record_length, skip, signal_bin, level_cycles, seed_value;
  real    amplitude, level[3];
  real    vref, period, settle_int1, settle_int2, temperature;
  real    cs1, ci1, cp1, cu[7], cs2, ci2, cp2;
  real    weight_v1, weight_v2, attenuation, tap[7], offset[7];
  real    a0_1, gbw_1, slew_1, a0_2, gbw_2, slew_2, v1_limit;
  real    sigma_sample, flicker_1k;

  // loop state
  real    x, u, v1, v2, v1_next, v2_next, dac, noise, v1_peak;
  real    beta_1, beta_2, tau_1, tau_2, gain_error_1, gain_error_2, leak_1, leak_2;
  real    flicker_phase[1:256];
  integer flicker_bins;
  logic [63:0] state;

  // logic under test: the DWA and wake sequencer itself
  logic       pd, fast, lclk;
  logic [6:0] therm;
  logic [10:0] logic_out;
  wire        hold = logic_out[10];
  wire  [6:0] select = logic_out[9:3];
  wire  [2:0] dout = logic_out[2:0];

  sakmod_logic dwa (.in({pd, fast, lclk, therm}), .out(logic_out));

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // xorshift64* uniform in (0, 1)
  function automatic real uniform();
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller standard normal
  function automatic real gaussian();
    real r, a;
    r = $sqrt(-2.0 * $ln(uniform()));
    a = 6.283185307179586 * uniform();
    return r * $cos(a);
  endfunction

  // one phase of an integrator: linear settling with time constant tau, slewing at rate slew
  function automatic real settle(real start, real target, real tau, real slew, real available);
    real step, t_slew;
    step = target - start;
    if (magnitude(step) <= slew * tau)
      return start + step * (1.0 - $exp(-available / tau));
    t_slew = magnitude(step) / slew - tau;
    if (t_slew >= available)
      return start + (step > 0 ? 1.0 : -1.0) * slew * available;
    return target - (step > 0 ? 1.0 : -1.0) * slew * tau * $exp(-(available - t_slew) / tau);
  endfunction

  // flicker as low-frequency noise: random-phase tones on the in-band bins, 1/f power
  function automatic real flicker(integer n);
    real sum, f, df, density;
    sum = 0.0;
    df = 1.0 / (period * record_length);
    for (int k = 1; k <= flicker_bins; k++) begin
      f = k * df;
      density = flicker_1k * flicker_1k * 1.0e3 / f;
      sum = sum + $sqrt(2.0 * density * df) * $cos(6.283185307179586 * k * n / record_length + flicker_phase[k]);
    end
    return sum;
  endfunction

  // read one "name value" line after another
  task automatic read_params(string path);
    integer fd, count, index;
    string  name;
    real    value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "sakmod_model: cannot read %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count != 2) begin
        if ($feof(fd)) break;
        $fatal(1, "sakmod_model: unreadable line in %s", path);
      end
      // indexed names: level0..2, cu0..6, offset0..6
      index = name.len() - 1;
      if (name.substr(0, index - 1) == "level" && name[index] inside {["0":"2"]})
        level[name[index] - "0"] = value;
      else if (name.substr(0, index - 1) == "cu" && name[index] inside {["0":"6"]})
        cu[name[index] - "0"] = value;
      else if (name.substr(0, index - 1) == "offset" && name[index] inside {["0":"6"]})
        offset[name[index] - "0"] = value;
      else case (name)
        "sine": sine = integer'(value);
        "record_length": record_length = integer'(value);
        "skip": skip = integer'(value);
        "signal_bin": signal_bin = integer'(value);
        "amplitude": amplitude = value;
        "level_cycles": level_cycles = integer'(value);
        "seed": seed_value = integer'(value);
        "fast": fast = value > 0.5;
        "vref": vref = value;
        "period": period = value;
        "settle_int1": settle_int1 = value;
        "settle_int2": settle_int2 = value;
        "temperature": temperature = value;
        "cs1": cs1 = value;
        "ci1": ci1 = value;
        "cp1": cp1 = value;
        "cs2": cs2 = value;
        "ci2": ci2 = value;
        "cp2": cp2 = value;
        "weight_v1": weight_v1 = value;
        "weight_v2": weight_v2 = value;
        "attenuation": attenuation = value;
        "a0_1": a0_1 = value;
        "gbw_1": gbw_1 = value;
        "slew_1": slew_1 = value;
        "a0_2": a0_2 = value;
        "gbw_2": gbw_2 = value;
        "slew_2": slew_2 = value;
        "v1_limit": v1_limit = value;
        "sigma_sample": sigma_sample = value;
        "flicker_1k": flicker_1k = value;
        default: $fatal(1, "sakmod_model: unknown parameter %s", name);
      endcase
    end
    $fclose(fd);
  endtask

  // one bench clock: phi1 samples and decides, phi2 integrates
  task automatic clock_cycle(integer n, output integer fired);
    // phi1 rising clocks the pointer and DOUT
    lclk = 1'b1;
    #1;

    // sample the input and sum
    fired = 0;
    if (hold) begin
      v1 = 0.0;
      v2 = 0.0;
      therm = 7'd0;
    end else begin
      u = x + noise + weight_v1 * v1 + weight_v2 * v2;
      for (int j = 0; j < 7; j++) begin
        therm[j] = attenuation * u > tap[j] + offset[j];
        fired += therm[j];
      end
    end
    #1;

    // phi2: the DAC of the selected elements against the sampled input
    lclk = 1'b0;
    #1;
    if (!hold) begin
      dac = 0.0;
      for (int i = 0; i < 7; i++)
        dac += (select[i] ? 1.0 : -1.0) * cu[i] * vref;
      v1_next = (1.0 - leak_1) * v1 + (1.0 - gain_error_1) * (cs1 * (x + noise) - dac) / ci1;
      v2_next = (1.0 - leak_2) * v2 + (1.0 - gain_error_2) * cs2 / ci2 * v1;
      v1_next = settle(v1, v1_next, tau_1, slew_1, settle_int1);
      v2 = settle(v2, v2_next, tau_2, slew_2, settle_int2);
      v1 = v1_next > v1_limit ? v1_limit : v1_next < -v1_limit ? -v1_limit : v1_next;
      if (magnitude(v1) > v1_peak) v1_peak = magnitude(v1);
    end
    #1;
  endtask

  integer codes_file, fired, cycle, total, mismatches, previous, released;

  initial begin
    sine = 1; record_length = 16384; skip = 256; signal_bin = 31; level_cycles = 150;
    amplitude = 0.5; seed_value = 1; v1_limit = 10.0; sigma_sample = 0.0; flicker_1k = 0.0;
    cp1 = 0.0; cp2 = 0.0;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "sakmod_model: no +params=FILE");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "sakmod_model: no +codes=FILE");
    read_params(params_path);

    // integrator equations: finite gain, settling, slewing
    beta_1 = ci1 / (ci1 + cs1 + cu[0] + cu[1] + cu[2] + cu[3] + cu[4] + cu[5] + cu[6] + cp1);
    beta_2 = ci2 / (ci2 + cs2 + cp2);
    gain_error_1 = 1.0 / (a0_1 * beta_1);
    gain_error_2 = 1.0 / (a0_2 * beta_2);
    leak_1 = cs1 / ci1 / a0_1;
    leak_2 = cs2 / ci2 / a0_2;
    tau_1 = 1.0 / (6.283185307179586 * gbw_1 * beta_1);
    tau_2 = 1.0 / (6.283185307179586 * gbw_2 * beta_2);

    // ladder taps at the summer's attenuation
    for (int j = 0; j < 7; j++)
      tap[j] = attenuation * (2 * j - 6) / 7.0 * vref;

    // noise sources from the seed
    state = 64'h9E3779B97F4A7C15 ^ 64'(seed_value);
    void'(uniform());
    flicker_bins = record_length / 128;
    if (flicker_bins > 256) flicker_bins = 256;
    for (int k = 1; k <= flicker_bins; k++)
      flicker_phase[k] = 6.283185307179586 * uniform();

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "sakmod_model: cannot write %s", codes_path);
    $fwrite(codes_file, "# sakmod model codes\n");

    // power-down, then the wake sequencer's count
    pd = 1'b1; lclk = 1'b0; therm = 7'd0; x = 0.0; noise = 0.0;
    v1 = 0.0; v2 = 0.0; v1_peak = 0.0;
    #10;
    pd = 1'b0;
    #10;
    released = 0;
    while (hold) begin
      clock_cycle(-1, fired);
      released++;
      if (released > 64) $fatal(1, "sakmod_model: HOLD never fell");
    end

    // convert
    total = sine ? skip + record_length : 3 * level_cycles;
    mismatches = 0;
    previous = -1;
    for (cycle = 0; cycle < total; cycle++) begin
      if (sine) begin
        x = amplitude * vref * $sin(6.283185307179586 * signal_bin * (cycle - skip) / record_length);
        noise = sigma_sample * gaussian() + (flicker_1k > 0.0 ? flicker(cycle) : 0.0);
      end else
        x = level[cycle / level_cycles] * vref;
      clock_cycle(cycle, fired);
      if (previous >= 0 && dout != 3'(previous)) mismatches++;
      previous = fired;
      if (!sine || cycle >= skip) $fwrite(codes_file, "%0d\n", fired);
    end
    $fclose(codes_file);

    $display("sakmod_model: cycles %0d v1_peak %.6f dout_mismatches %0d", total, v1_peak, mismatches);
    $finish;
  end

endmodule
