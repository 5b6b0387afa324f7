// REF-cycle plant of the MDLL around mdll_ctrl

`timescale 1ps / 1fs

module mdll_plant (
  input  logic       clk,
  input  logic [4:0] BAND,
  input  logic [5:0] TRIM,
  input  logic [4:0] SDLY,
  input  logic [3:0] PDAC,
  input  logic [2:0] NSEL,
  input  logic       INJ_EN,
  input  logic       SKIP,
  input  logic       FORCE,
  input  logic       GCALUP,
  input  logic       GCALDN,
  input  logic       CNT_EN,
  input  logic       ACQ,
  input  logic       PRESET,
  input  logic       CP_EN,
  input  logic       BIAS_EN,
  output logic       DIV,
  output logic       EARLY,
  output logic       SLIP,
  output logic       CARRY,
  output logic [3:0] Q
);

  localparam real T_REF = 3200.0;            // ps
  localparam real F_REF = 0.3125;            // GHz
  localparam real C_T = 275.0e-15;           // C1 + C2
  localparam real R1 = 62.0e3;               // acquisition zero resistor
  localparam real V_PRESET = 0.325;
  localparam real V_LOW = 0.20;
  localparam real V_HIGH = 0.45;
  localparam real WINDOW_PS = 19.0;          // SLIP window W
  localparam real MUX_PS = 25.0;             // REF input of the mux to its output
  localparam real SAMPLER_BASE_PS = 5.8;     // sampler clock at SDLY = 0
  localparam real SDLY_LSB_PS = 1.2;
  localparam real TRIM_LSB_PS = 1.2;
  localparam real TRIM_MID_PS = -8.0;        // REFD against DIV at mid TRIM
  localparam int  BIAS_SETTLE = 32;          // 100 ns

  // Ring tuning per band at V_c = 0.20, 0.325 and 0.45 V (GHz)
  // Typed in from the ring bench at tt_25c in the last CI run (ring_bandNN_lo/preset/hi_ghz).
  real ring_low [32] = '{
    3.12224, 2.97294, 2.89592, 2.76465, 2.75636, 2.63522, 2.57295, 2.46515,
    2.5123,  2.40907, 2.35627, 2.2636,  2.25875, 2.17279, 2.12963, 2.05164,
    2.12773, 2.05015, 2.01099, 1.94054, 1.93738, 1.87154, 1.83772, 1.77755,
    1.80525, 1.74707, 1.71729, 1.66394, 1.66186, 1.61205, 1.58632, 1.53991};
  real ring_preset [32] = '{
    5.0367,  4.80491, 4.68604, 4.48031, 4.4673,  4.27786, 4.1815,  4.01476,
    4.08746, 3.92508, 3.84276, 3.69856, 3.69057, 3.55496, 3.48642, 3.36392,
    3.48299, 3.36178, 3.29998, 3.1885,  3.18379, 3.08086, 3.02786, 2.93267,
    2.97732, 2.88452, 2.83775, 2.75445, 2.75131, 2.67167, 2.63147, 2.55681};
  real ring_high [32] = '{
    5.94992, 5.67975, 5.53966, 5.30007, 5.28526, 5.06403, 4.95058, 4.7546,
    4.84022, 4.65063, 4.55374, 4.38472, 4.37508, 4.21806, 4.13726, 3.9937,
    4.13332, 3.99062, 3.918,   3.78817, 3.78295, 3.66175, 3.59863, 3.48837,
    3.53943, 3.43276, 3.37673, 3.278,   3.27491, 3.18103, 3.13365, 3.04719};

  // Case settings
  real    frequency_scale = 1.0;   // every band
  real    tuning_scale = 1.0;      // V_c reach about the preset, so K_f too
  real    band_step = 0.0;         // above zero, bands in even steps in place of the table
  // I_cp at PDAC = 0, each code 1.2x more
  // With tuning scales of 1.85, 1 and 0.19 (K_f of 3.95, 2.13 and 0.40 /V, the ring bench's spread),
  // 3 uA puts g = 0.20 near codes 2, 5 and 14.
  real    pump_base = 3.0e-6;
  real    acq_ratio = 0.27;        // I_acq / I_cp
  real    mux_mismatch_ps = 2.5;   // FB input against REF input
  real    sampler_offset_ps = 3.0;
  real    sdly_noise_fs = 300.0;   // REF jitter on an injected decision
  real    trim_noise_fs = 2000.0;  // REF and free-running ring jitter on a skipped decision
  integer seed = 1;

  // Plant state
  logic   latched;
  integer bias_cycles, force_cycles;
  logic   skip_last, skipped;
  real    v_c, phase_ps, count, jump_ps;
  logic   slip_next, early_next;

  // Observed by the testbench
  real    residual_ps, gain, error_ps;
  logic   injected;

  task automatic configure(input real f_scale, input real t_scale, input real step, input integer s);
    frequency_scale = f_scale;
    tuning_scale = t_scale;
    band_step = step;
    seed = s;
    mux_mismatch_ps = 2.0 + 0.5 * (s % 3);
    sampler_offset_ps = 3.0 - 1.5 * (s % 4);
  endtask

  // Start from a latched ring with no bias
  task automatic power_up();
    latched = 1'b1;
    bias_cycles = 0;
    force_cycles = 0;
    skip_last = 1'b0;
    skipped = 1'b0;
    v_c = V_PRESET;
    phase_ps = 0.0;
    count = 0.0;
    jump_ps = 0.0;
    slip_next = 1'b0;
    early_next = 1'b0;
    residual_ps = 0.0;
    gain = 0.0;
    error_ps = 0.0;
    injected = 1'b0;
    SLIP = 1'b0;
    EARLY = 1'b0;
    DIV = 1'b0;
    CARRY = 1'b1;
    Q = 4'd0;
  endtask

  task automatic jump(input real ps);
    jump_ps = ps;
  endtask

  function automatic real clamp(input real x, input real low, input real high);
    return (x < low) ? low : (x > high) ? high : x;
  endfunction

  // Tuning points of a band
  // Even steps put the fastest band at the table's and give each band -8 % and +4 % of reach.
  function automatic real band_preset(input integer band);
    return (band_step > 0.0) ? ring_preset[0] * (1.0 + band_step) ** (-band) : ring_preset[band];
  endfunction

  function automatic real band_low(input integer band);
    return (band_step > 0.0) ? 0.92 * band_preset(band) : ring_low[band];
  endfunction

  function automatic real band_high(input integer band);
    return (band_step > 0.0) ? 1.04 * band_preset(band) : ring_high[band];
  endfunction

  function automatic real frequency(input integer band, input real v);
    real u, f, low, preset, high;
    low = band_low(band);
    preset = band_preset(band);
    high = band_high(band);
    u = (clamp(v, V_LOW, V_HIGH) - V_PRESET) / (V_HIGH - V_PRESET);
    f = preset + u * (high - low) / 2.0 + u * u * (high + low - 2.0 * preset) / 2.0;
    return frequency_scale * (preset + tuning_scale * (f - preset));
  endfunction

  // K_f = (1/f) df/dV_c, zero outside the window where the curve is flat
  function automatic real tuning_gain(input integer band, input real v);
    real u, slope, low, preset, high;
    if (v <= V_LOW || v >= V_HIGH) return 0.0;
    low = band_low(band);
    preset = band_preset(band);
    high = band_high(band);
    u = (v - V_PRESET) / (V_HIGH - V_PRESET);
    slope = ((high - low) / 2.0 + u * (high + low - 2.0 * preset)) / (V_HIGH - V_PRESET);
    return frequency_scale * tuning_scale * slope / frequency(band, v);
  endfunction

  function automatic real pump_current(input integer code);
    return pump_base * (1.2 ** code);
  endfunction

  function automatic real wrap(input real ps);
    real x;
    x = ps;
    while (x > T_REF / 2.0) x = x - T_REF;
    while (x < -T_REF / 2.0) x = x + T_REF;
    return x;
  endfunction

  // Step one REF period
  always @(posedge clk) begin : period
    integer n, crossing;
    logic running, bias_ok;
    real f, ring_ps, offset, error, i_cp, kf, cycles, start, step, sampler, output_ps, noise_fs;
    real ring_free;

    #1;

    // Show the detector outputs of the edge just past
    SLIP = slip_next;
    EARLY = early_next;

    n = 8 + NSEL;
    bias_cycles = BIAS_EN ? bias_cycles + 1 : 0;
    bias_ok = bias_cycles > BIAS_SETTLE;
    if (!BIAS_EN) latched = 1'b1;

    // FORCE breaks a latched ring only with the bias settled and held for N + 2 cycles
    if (FORCE && bias_ok) begin
      force_cycles = force_cycles + 1;
    end else begin
      if (force_cycles >= n + 2) latched = 1'b0;
      force_cycles = 0;
    end
    running = bias_ok && !latched && !FORCE;

    f = frequency(BAND, v_c);
    ring_ps = 1000.0 / f;
    kf = tuning_gain(BAND, v_c);
    i_cp = pump_current(PDAC);
    gain = kf * i_cp * T_REF * 1.0e-12 / C_T;

    // Every other injection dropped from the first edge after SKIP rises
    if (SKIP) skipped = skip_last ? !skipped : 1'b1;
    else skipped = 1'b0;
    skip_last = SKIP;

    // Own edge of the ring at the next REF edge
    ring_free = phase_ps + (n * ring_ps - T_REF) - jump_ps;
    jump_ps = 0.0;
    if (FORCE && bias_ok) ring_free = 0.0;
    offset = TRIM_MID_PS + TRIM_LSB_PS * (TRIM - 32.0);
    error = clamp(ring_free - offset, -0.95 * T_REF, 0.95 * T_REF);
    error_ps = error;
    injected = running && INJ_EN && !skipped && (wrap(ring_free) < ring_ps / 4.0)
               && (wrap(ring_free) > -ring_ps / 4.0);
    residual_ps = mux_mismatch_ps + ring_free;

    // Detectors
    slip_next = running && (error > WINDOW_PS || error < -WINDOW_PS);
    sampler = SAMPLER_BASE_PS + SDLY_LSB_PS * SDLY + sampler_offset_ps;
    if (injected) begin
      output_ps = MUX_PS;
      noise_fs = sdly_noise_fs;
    end else begin
      output_ps = MUX_PS + mux_mismatch_ps + ring_free;
      noise_fs = trim_noise_fs;
    end
    early_next = running
                 && (output_ps + $dist_normal(seed, 0, integer'(noise_fs)) * 1.0e-3 < sampler);

    // Pump and filter
    if (PRESET) begin
      v_c = V_PRESET;
    end else if (GCALDN || GCALUP) begin
      v_c = v_c + (GCALUP ? 1.0 : -1.0) * acq_ratio * i_cp * T_REF * 1.0e-12 / C_T;
    end else if (CP_EN && running) begin
      if (ACQ) begin
        v_c = v_c + acq_ratio * i_cp * error * 1.0e-12 / C_T;
        ring_free = ring_free - kf * acq_ratio * i_cp * R1 * error;
      end else begin
        v_c = v_c + i_cp * error * 1.0e-12 / C_T;
      end
    end
    v_c = clamp(v_c, 0.05, 0.65);
    phase_ps = (injected || (FORCE && bias_ok)) ? 0.0 : clamp(ring_free, -0.95 * T_REF, 0.95 * T_REF);

    // Prescaler
    // CARRY is the inverted top bit of Q, so it rises as Q wraps to zero.
    if (CNT_EN && running) begin
      cycles = T_REF / ring_ps;
      start = count;
      count = count + cycles;
      crossing = $rtoi(start / 8.0) + 1;
      step = 0.0;
      while (crossing * 8.0 <= count) begin
        #((crossing * 8.0 - start) / cycles * (T_REF - 40.0) - step);
        step = (crossing * 8.0 - start) / cycles * (T_REF - 40.0);
        CARRY = (crossing % 2 == 0);
        crossing = crossing + 1;
      end
      Q = 4'($rtoi(count) % 16);
    end
  end

  // DIV follows the ring's own or injected edge
  always @(posedge clk) begin
    #2;
    if (bias_cycles > BIAS_SETTLE && !latched) begin
      DIV = 1'b1;
      #(T_REF / 2.0);
      DIV = 1'b0;
    end
  end

endmodule
