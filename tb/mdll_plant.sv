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
  localparam real C_T = 275.0e-15;           // C1 + C2 at cscale = 1
  localparam real R1 = 150.0e3;              // at rscale = 1
  localparam real V_PRESET = 0.325;
  localparam real V_LOW = 0.20;
  localparam real V_HIGH = 0.45;
  localparam real MUX_PS = 25.0;             // REF input of the mux to its output
  localparam real SAMPLER_BASE_PS = 5.8;     // sampler clock at SDLY = 0
  localparam real SDLY_LSB_PS = 1.2;
  localparam real TRIM_LSB_PS = 1.2;
  localparam real GCAL_RATIO = 0.275;        // I_gcal / I_cp
  localparam real ACQ_RATIO = 0.10;          // I_acq / I_cp
  localparam int  BIAS_SETTLE = 32;          // 100 ns

  localparam int TT = 0;
  localparam int SLOW = 1;
  localparam int FAST = 2;

  // Ring tuning per band at V_c = 0.20, 0.325 and 0.45 V (GHz)
  // Typed in from the ring bench of the CI run of 0399a9b (bandNN_lo, _preset and _hi_ghz) at
  // tt_25c, ss_125c (slow plant) and ff_m40c (fast plant).
  real tt_low [32] = '{
    4.12874, 3.9269, 3.75102, 3.57706, 3.39842, 3.24928, 3.11839, 2.98844,
    2.86246, 2.74879, 2.64197, 2.54855, 2.44373, 2.3564, 2.2789, 2.20141,
    2.12511, 2.05579, 1.99407, 1.93225, 1.86652, 1.81704, 1.76274, 1.71349,
    1.66257, 1.61849, 1.57895, 1.53909, 1.49637, 1.46058, 1.42837, 1.39583};
  real tt_preset [32] = '{
    7.19115, 6.88316, 6.59123, 6.31808, 6.01902, 5.77876, 5.55068, 5.33789,
    5.11729, 4.92821, 4.7377, 4.58079, 4.3941, 4.24662, 4.10585, 3.97453,
    3.85204, 3.7335, 3.62024, 3.51463, 3.39588, 3.31655, 3.21291, 3.1292,
    3.03718, 2.96271, 2.89121, 2.82423, 2.74874, 2.68898, 2.63154, 2.57761};
  real tt_high [32] = '{
    8.36666, 8.0003, 7.66232, 7.34103, 7.01241, 6.73144, 6.47115, 6.22345,
    5.95619, 5.73815, 5.52764, 5.34217, 5.14108, 4.97036, 4.81093, 4.65865,
    4.51273, 4.3755, 4.24707, 4.12427, 3.99516, 3.89588, 3.78282, 3.68422,
    3.57219, 3.48417, 3.40133, 3.32171, 3.23756, 3.16584, 3.09819, 3.03304};

  real ss_low [32] = '{
    4.69838, 4.45967, 4.22927, 4.02296, 3.80623, 3.62841, 3.45611, 3.30218,
    3.14062, 3.00628, 2.87193, 2.75889, 2.63292, 2.53178, 2.43282, 2.34424,
    2.26006, 2.18069, 2.10286, 2.03323, 1.9569, 1.90532, 1.83597, 1.78207,
    1.7198, 1.67245, 1.62563, 1.58345, 1.53688, 1.49946, 1.46238, 1.42887};
  real ss_preset [32] = '{
    6.03886, 5.74761, 5.45908, 5.20604, 4.91522, 4.69715, 4.48029, 4.2905,
    4.09552, 3.92858, 3.76049, 3.61621, 3.44453, 3.31821, 3.19145, 3.08032,
    2.9695, 2.86973, 2.76943, 2.68152, 2.57647, 2.50722, 2.42193, 2.35362,
    2.27667, 2.21621, 2.15496, 2.10091, 2.03588, 1.98798, 1.93934, 1.89629};
  real ss_high [32] = '{
    6.51115, 6.18536, 5.87593, 5.59625, 5.31912, 5.07814, 4.84773, 4.63902,
    4.43155, 4.24896, 4.07611, 3.91407, 3.75218, 3.6128, 3.47799, 3.3552,
    3.23752, 3.12706, 3.0199, 2.92221, 2.8214, 2.73972, 2.65056, 2.57339,
    2.48954, 2.42081, 2.35355, 2.29182, 2.22748, 2.17205, 2.11763, 2.06753};

  real ff_low [32] = '{
    3.19543, 3.06349, 2.90612, 2.79318, 2.68981, 2.59039, 2.4709, 2.38467,
    2.28497, 2.20927, 2.13858, 2.05134, 1.9896, 1.93008, 1.85771, 1.80502,
    1.75137, 1.70378, 1.64572, 1.60332, 1.56351, 1.52013, 1.47786, 1.44332,
    1.40188, 1.37073, 1.33247, 1.30436, 1.27782, 1.25203, 1.22027, 1.19688};
  real ff_preset [32] = '{
    8.01982, 7.71421, 7.42388, 7.15163, 6.84626, 6.60563, 6.3764, 6.16139,
    5.94093, 5.74846, 5.55743, 5.39211, 5.19621, 5.04267, 4.8956, 4.75731,
    4.62788, 4.50225, 4.38174, 4.26834, 4.13869, 4.05134, 3.93939, 3.84726,
    3.74947, 3.66626, 3.58613, 3.51044, 3.42367, 3.35535, 3.28949, 3.22716};
  real ff_high [32] = '{
    10.1851, 9.78622, 9.41287, 9.06296, 8.72356, 8.4154, 8.12524, 7.85202,
    7.58477, 7.34142, 7.10537, 6.89352, 6.67955, 6.48444, 6.29903, 6.12316,
    5.94944, 5.79005, 5.63811, 5.49363, 5.35033, 5.22259, 5.09379, 4.97423,
    4.85341, 4.74435, 4.63979, 4.53986, 4.44018, 4.34857, 4.26055, 4.17625};

  // I_cp per PDAC code at V_c = 0.325 V (uA)
  // Typed in from the pump bench of the CI run of 0399a9b (cp_icp_codeNN_ua), same corners.
  real tt_pump [16] = '{
    5.48883, 6.57815, 7.84962, 9.40527, 11.3169, 13.5528, 16.1593, 19.3433,
    23.4316, 28.0408, 33.403, 39.9346, 47.9098, 57.1505, 67.7699, 80.4397};
  real ss_pump [16] = '{
    5.4981, 6.57289, 7.83786, 9.36981, 11.2805, 13.4782, 16.0553, 19.1609,
    23.3519, 27.8171, 33.0027, 39.158, 46.5847, 54.6638, 63.2968, 72.2342};
  real ff_pump [16] = '{
    6.15848, 7.38138, 8.8048, 10.5484, 12.6849, 15.1883, 18.099, 21.6606,
    26.2423, 31.4082, 37.4107, 44.7489, 53.7187, 64.1959, 76.3267, 91.0784};

  // Case settings
  integer corner = TT;
  real    frequency_scale = 1.0;   // every band
  real    tuning_scale = 1.0;      // V_c reach about the preset, so K_f too
  real    band_step = 0.0;         // above zero, bands in even steps in place of the table
  real    path_offset_ps = -8.0;   // REFD against DIV at mid TRIM
  real    mux_mismatch_ps = 2.5;   // FB input against REF input
  real    sampler_offset_ps = 3.0;
  real    sdly_noise_fs = 300.0;   // REF jitter on an injected decision
  real    trim_noise_fs = 2000.0;  // REF and free-running ring jitter on a skipped decision
  real    acq_error_ps = 3.0;   // static DIV - REFD in ACQ from the pump's net charge
  logic   force_slip = 1'b0;
  logic   skip_phase_start = 1'b0;   // selgen's skip phase at power-up
  logic   skip_phase_held = 1'b1;    // skip phase held in reset while SKIP is low
  integer seed = 1;

  // Plant state
  logic   latched;
  integer bias_cycles, force_cycles;
  logic   skip_phase, skipped;
  real    v_c, phase_ps, count, jump_ps;
  logic   slip_next, early_next, slip_edge, early_edge;
  integer edges, detector_edge;

  // Observed by the testbench
  real    residual_ps, gain, error_ps;
  logic   injected;
  integer injections;

  task automatic configure(input integer plant_corner, input real f_scale, input real t_scale,
                           input real step, input integer s);
    corner = plant_corner;
    frequency_scale = f_scale;
    tuning_scale = t_scale;
    band_step = step;
    seed = s;
    path_offset_ps = -8.0;
    sdly_noise_fs = 300.0;
    trim_noise_fs = 2000.0;
    force_slip = 1'b0;
    acq_error_ps = 3.0;
    mux_mismatch_ps = 2.0 + 0.5 * (s % 3);
    sampler_offset_ps = 3.0 - 1.5 * (s % 4);
  endtask

  // SLIP window W (ps) and VCTRL's fall a REF cycle with the pump in hold (V)
  // W at tt is the checks bench's (ipd_slip_w_pos_ps) and at ff the design review's, both from CI
  // runs of the schematic; the slow plant keeps the earlier 19 ps. The hold drift is the droop
  // bench's fixed-VCTRL figure for the whole core at each corner.
  function automatic real window_ps();
    return (corner == SLOW) ? 19.0 : (corner == FAST) ? 13.3 : 17.47;
  endfunction

  function automatic real hold_drift();
    return (corner == SLOW) ? 0.18e-3 : (corner == FAST) ? 0.34e-3 : 0.22e-3;
  endfunction

  // Start from a latched ring with no bias
  task automatic power_up();
    latched = 1'b1;
    bias_cycles = 0;
    force_cycles = 0;
    skip_phase = skip_phase_start;
    skipped = 1'b0;
    v_c = V_PRESET;
    phase_ps = 0.0;
    count = 0.0;
    jump_ps = 0.0;
    slip_next = 1'b0;
    early_next = 1'b0;
    slip_edge = 1'b0;
    early_edge = 1'b0;
    edges = 0;
    detector_edge = -1;
    residual_ps = 0.0;
    gain = 0.0;
    error_ps = 0.0;
    injected = 1'b0;
    injections = 0;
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

  // Passive spread of the corner
  function automatic real passive_scale();
    return (corner == SLOW) ? 1.2 : (corner == FAST) ? 0.8 : 1.0;
  endfunction

  function automatic real table_low(input integer band);
    return (corner == SLOW) ? ss_low[band] : (corner == FAST) ? ff_low[band] : tt_low[band];
  endfunction

  function automatic real table_preset(input integer band);
    return (corner == SLOW) ? ss_preset[band] : (corner == FAST) ? ff_preset[band] : tt_preset[band];
  endfunction

  function automatic real table_high(input integer band);
    return (corner == SLOW) ? ss_high[band] : (corner == FAST) ? ff_high[band] : tt_high[band];
  endfunction

  // Tuning points of a band
  // Even steps put the fastest band at the table's and give each band -8 % and +4 % of reach.
  function automatic real band_preset(input integer band);
    return (band_step > 0.0) ? table_preset(0) * (1.0 + band_step) ** (-band) : table_preset(band);
  endfunction

  function automatic real band_low(input integer band);
    return (band_step > 0.0) ? 0.92 * band_preset(band) : table_low(band);
  endfunction

  function automatic real band_high(input integer band);
    return (band_step > 0.0) ? 1.04 * band_preset(band) : table_high(band);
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
    real table_ua;
    table_ua = (corner == SLOW) ? ss_pump[code] : (corner == FAST) ? ff_pump[code] : tt_pump[code];
    return table_ua * 1.0e-6;
  endfunction

  // Loop gain a REF cycle at a band, V_c and pump code
  function automatic real loop_gain(input integer band, input real v, input integer code);
    return tuning_gain(band, v) * pump_current(code) * T_REF * 1.0e-12 / (C_T * passive_scale());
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
    real f, ring_ps, offset, error, i_cp, kf, c_t, cycles, start, step, sampler, output_ps, noise_fs;
    real ring_free;

    #1;

    // Take the comparisons of this edge, which the ipd shows on REFD's falling edge
    edges = edges + 1;
    slip_edge = slip_next;
    early_edge = early_next;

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
    c_t = C_T * passive_scale();
    gain = loop_gain(BAND, v_c, PDAC);

    // Skip phase
    // SKIP is retimed at the arm edge, and the phase toggles as ARM falls on every running cycle.
    // Held in reset while SKIP is low, it makes the first armed cycle after SKIP rises the skipped one.
    skipped = SKIP && skip_phase;
    if (running) skip_phase = !skip_phase;
    if (skip_phase_held && !SKIP) skip_phase = 1'b1;

    // Own edge of the ring at the next REF edge
    ring_free = phase_ps + (n * ring_ps - T_REF) - jump_ps;
    jump_ps = 0.0;
    if (FORCE && bias_ok) ring_free = 0.0;
    offset = path_offset_ps + TRIM_LSB_PS * (TRIM - 32.0);
    error = clamp(ring_free - offset, -0.95 * T_REF, 0.95 * T_REF);
    error_ps = error;
    injected = running && INJ_EN && !skipped && (wrap(ring_free) < ring_ps / 4.0)
               && (wrap(ring_free) > -ring_ps / 4.0);
    if (injected) injections = injections + 1;
    residual_ps = mux_mismatch_ps + ring_free;

    // Detectors
    slip_next = running && (error > window_ps() || error < -window_ps());
    sampler = SAMPLER_BASE_PS + SDLY_LSB_PS * SDLY + sampler_offset_ps;
    if (injected) begin
      output_ps = MUX_PS;
      noise_fs = sdly_noise_fs;
    end else begin
      output_ps = MUX_PS + mux_mismatch_ps + ring_free;
      noise_fs = trim_noise_fs;
    end
    early_next = running
                 && (sampler + $dist_normal(seed, 0, integer'(noise_fs)) * 1.0e-3 <= output_ps);

    // Pump and filter
    if (PRESET) begin
      v_c = V_PRESET;
    end else if (GCALDN || GCALUP) begin
      v_c = v_c + (GCALUP ? 1.0 : -1.0) * GCAL_RATIO * i_cp * T_REF * 1.0e-12 / c_t;
    end else if (CP_EN && running) begin
      // The pump's net charge in ACQ balances I_acq at a static error
      if (ACQ) begin
        v_c = v_c + ACQ_RATIO * i_cp * (error - acq_error_ps) * 1.0e-12 / c_t;
        ring_free = ring_free - kf * ACQ_RATIO * i_cp * R1 * passive_scale() * (error - acq_error_ps);
      end else begin
        v_c = v_c + i_cp * error * 1.0e-12 / c_t;
      end
    end
    // Leak with the pump in hold
    if (!PRESET && !CP_EN) v_c = v_c - hold_drift();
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

  // Show the comparisons of the edge just past, retimed on REFD's falling edge
  always @(negedge clk) begin
    SLIP = slip_edge || force_slip;
    EARLY = early_edge;
    detector_edge = edges;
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
