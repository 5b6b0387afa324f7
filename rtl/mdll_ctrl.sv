// MDLL control logic

// Sequencer states, as read in STATUS
package mdll_ctrl_states;

  typedef enum logic [3:0] {
    S_RESET  = 4'd0,
    S_BIAS   = 4'd1,
    S_FORCE  = 4'd2,
    S_BAND   = 4'd3,
    S_GAIN   = 4'd4,
    S_ACQ    = 4'd5,
    S_INJECT = 4'd6,
    S_SDLY   = 4'd7,
    S_TRIM   = 4'd8,
    S_LOCK   = 4'd9,
    S_LOCKED = 4'd10,
    S_LOL    = 4'd11,
    S_FAIL   = 4'd12,
    S_PLL    = 4'd13
  } state_t;

endpackage

module mdll_ctrl (
  input  logic       clk,
  input  logic       rst_n,

  // EARLY is high when the delayed REFP reaches the sampler before the stage-0 edge. The ipd
  // retimes EARLY and SLIP on REFD's falling edge, so each is read one REF edge after its comparison.
  input  logic       DIV,
  input  logic       EARLY,
  input  logic       SLIP,
  input  logic       CARRY,
  input  logic [3:0] Q,

  output logic [4:0] BAND,
  output logic [5:0] TRIM,
  output logic [4:0] SDLY,
  output logic [3:0] PDAC,
  output logic [2:0] NSEL,
  output logic       INJ_EN,
  output logic       SKIP,
  output logic       FORCE,
  output logic       GCALUP,
  output logic       GCALDN,
  output logic       CNT_EN,
  output logic       ACQ,
  output logic       PRESET,
  output logic       CP_EN,
  output logic       BIAS_EN,

  output logic       LOCKED,
  output logic       LOL,
  output logic       CAL_FAIL,

  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata
);

  import mdll_ctrl_states::*;

  typedef enum logic [2:0] {
    P_ENTRY = 3'd0,
    P_SAR   = 3'd1,
    P_NEAR  = 3'd2,
    P_PRE   = 3'd3,
    P_DOWN  = 3'd4,
    P_LOW   = 3'd5,
    P_UP    = 3'd6,
    P_HIGH  = 3'd7
  } phase_t;

  // ACQ and TRIM reuse a few phase codes
  localparam phase_t P_RUN    = P_SAR;
  localparam phase_t P_SETTLE = P_SAR;
  localparam phase_t P_DECIDE = P_NEAR;
  localparam phase_t P_JUDGE  = P_ENTRY;

  typedef enum logic [1:0] {
    M_IDLE = 2'd0,
    M_RUN  = 2'd1,
    M_WAIT = 2'd2
  } meter_t;

  typedef struct packed {
    logic bias;
    logic force_sel;
    logic preset;
    logic cp;
    logic acq;
    logic inj;
    logic skip;
    logic gcalup;
    logic gcaldn;
  } mode_t;

  localparam int BIAS_CYCLES = 32;
  localparam int ACQ_TIMEOUT = 256;
  localparam int PIN_CYCLES = 32;

  // TRIM decisions
  // Each decision comes from one skipped edge in a frame of REF cycles, with the pump running on
  // every cycle. The injected edges of the frame let the loop recover from the kick that the edge
  // after the skip gives it, so the skipped edge shows nearly the whole offset of the trial code.
  localparam logic [3:0] FRAME_CYCLES   = 4'd6;
  localparam logic [5:0] STEP_DECISIONS = 6'd8;
  localparam logic [5:0] LAST_DECISIONS = 6'd16;

  // Settling before a TRIM decision, by the size of the move
  // The first decision needs almost none, since the loop has settled at mid TRIM through the SDLY
  // search. A 1-LSB move gets 10 cycles, which leave 20 % of it at g = 0.148, about 0.25 ps.
  localparam logic [4:0] SETTLE_FIRST = 5'd2;
  localparam logic [4:0] SETTLE_WALK  = 5'd25;
  localparam logic [4:0] SETTLE_HALF  = 5'd20;
  localparam logic [4:0] SETTLE_LAST  = 5'd10;

  // Gain thresholds
  // Entry j is 4096 * (I_gcal/I_cp) * 0.20 * 1.2^(j + 0.5) for j = -15 to 14, with I_gcal/I_cp = 11/40
  // from the pump's calibration mirror. A 32-cycle count change D beats entry j when 64 D >= N * entry,
  // so the number of entries beaten, less 15, is how many 1.2x steps g sits above 0.20.
  function automatic logic [11:0] gain_step_at(input int j);
    case (j)
      0: gain_step_at = 16;     1: gain_step_at = 19;     2: gain_step_at = 23;
      3: gain_step_at = 28;     4: gain_step_at = 33;     5: gain_step_at = 40;
      6: gain_step_at = 48;     7: gain_step_at = 57;     8: gain_step_at = 69;
      9: gain_step_at = 83;     10: gain_step_at = 99;    11: gain_step_at = 119;
      12: gain_step_at = 143;   13: gain_step_at = 171;   14: gain_step_at = 206;
      15: gain_step_at = 247;   16: gain_step_at = 296;   17: gain_step_at = 355;
      18: gain_step_at = 426;   19: gain_step_at = 512;   20: gain_step_at = 614;
      21: gain_step_at = 737;   22: gain_step_at = 884;   23: gain_step_at = 1061;
      24: gain_step_at = 1273;  25: gain_step_at = 1528;  26: gain_step_at = 1834;
      27: gain_step_at = 2200;  28: gain_step_at = 2640;  default: gain_step_at = 3168;
    endcase
  endfunction

  // Registers
  logic       ctrl_start, ctrl_manual, ctrl_relock, ctrl_force_off;
  logic [2:0] nsel;
  logic [4:0] band_override;
  logic [5:0] trim_override;
  logic [3:0] pdac_override;
  logic [3:0] lock_field, slip_limit;
  logic       lol, cal_fail, cal_done, pdac_clamp;

  state_t     state;
  phase_t     phase;
  mode_t      mode;
  logic [4:0] band_code;
  logic [5:0] trim_code;
  logic [4:0] sdly_code;
  logic [3:0] pdac_code;

  // Decode register writes
  logic write_ctrl, write_ndiv, write_band, write_trim, write_status, write_pdac;
  logic running, restart, lol_clear;

  assign write_ctrl   = we && addr == 4'd0;
  assign write_ndiv   = we && addr == 4'd1;
  assign write_band   = we && addr == 4'd2;
  assign write_trim   = we && addr == 4'd3;
  assign write_status = we && addr == 4'd4;
  assign write_pdac   = we && addr == 4'd6;

  // A write that changes the loop's setting restarts calibration from BAND
  assign running = state != S_RESET && state != S_BIAS && state != S_FORCE;
  assign restart = running && ctrl_start && (write_ndiv
                   || (write_ctrl && wdata[0] && wdata[1] != ctrl_manual)
                   || (ctrl_manual && (write_band || write_trim || write_pdac)));
  assign lol_clear = write_status && wdata[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_start     <= 1'b1;
      ctrl_manual    <= 1'b0;
      ctrl_relock    <= 1'b0;
      ctrl_force_off <= 1'b0;
      nsel           <= 3'd7;
      band_override  <= 5'd16;
      trim_override  <= 6'd32;
      pdac_override  <= 4'd6;
      lock_field     <= 4'd3;
      slip_limit     <= 4'd4;
    end else if (we) begin
      case (addr)
        4'd0: {ctrl_force_off, ctrl_relock, ctrl_manual, ctrl_start} <= wdata[3:0];
        4'd1: nsel <= wdata[2:0];
        4'd2: band_override <= wdata[4:0];
        4'd3: trim_override <= wdata[5:0];
        4'd5: {lock_field, slip_limit} <= wdata;
        4'd6: pdac_override <= wdata[3:0];
        default: ;
      endcase
    end
  end

  // Read back
  always_comb begin
    case (addr)
      4'd0:    rdata = {4'd0, ctrl_force_off, ctrl_relock, ctrl_manual, ctrl_start};
      4'd1:    rdata = {5'd0, nsel};
      4'd2:    rdata = {3'd0, band_code};
      4'd3:    rdata = {2'd0, trim_code};
      4'd4:    rdata = {3'd0, pdac_clamp, cal_done, cal_fail, lol, LOCKED};
      4'd5:    rdata = {lock_field, slip_limit};
      4'd6:    rdata = {4'd0, pdac_code};
      4'd7:    rdata = {3'd0, sdly_code};
      4'd8:    rdata = {4'd0, state};
      default: rdata = 8'd0;
    endcase
  end

  // Prescaler upper count, in the CARRY domain
  // Gray code keeps every sample in the REF domain within one count of the true value.
  logic [6:0] carry_count, carry_gray;
  logic [6:0] carry_next;

  assign carry_next = carry_count + 7'd1;

  always_ff @(posedge CARRY or negedge rst_n) begin
    if (!rst_n) begin
      carry_count <= '0;
      carry_gray  <= '0;
    end else begin
      carry_count <= carry_next;
      carry_gray  <= carry_next ^ (carry_next >> 1);
    end
  end

  // Synchronise the Gray count
  logic [6:0] gray_meta, gray_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= carry_gray;
      gray_sync <= gray_meta;
    end
  end

  function automatic logic [6:0] gray_to_binary(input logic [6:0] gray);
    gray_to_binary[6] = gray[6];
    for (int i = 5; i >= 0; i--) gray_to_binary[i] = gray_to_binary[i + 1] ^ gray[i];
  endfunction

  // Whole prescaler count
  // Q is read straight from the prescaler, which is legal only while it is stopped: the meter
  // reads it three REF cycles after CNT_EN falls, when both Q and the synchronised count are still.
  logic [10:0] snapshot;
  assign snapshot = {gray_to_binary(gray_sync), Q};

  // Targets for the current divide ratio
  logic [3:0] ratio;
  logic [6:0] lock_cycles;
  logic [3:0] slip_threshold;

  assign ratio = 4'd8 + {1'b0, nsel};
  assign lock_cycles = {1'b0, lock_field, 2'b00} + 7'd4;
  assign slip_threshold = (slip_limit == 4'd0) ? 4'd1 : slip_limit;

  function automatic logic [10:0] target(input logic [6:0] cycles, input logic [3:0] n);
    target = 11'(cycles) * 11'(n);
  endfunction

  function automatic logic [10:0] distance(input logic [10:0] a, input logic [10:0] b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits);
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + 5'(bits[i]);
  endfunction

  // Output mode of each state
  function automatic mode_t mode_of(input state_t s);
    mode_of = '0;
    case (s)
      S_RESET:  begin mode_of.preset = 1'b1; mode_of.acq = 1'b1; end
      S_BIAS, S_BAND, S_FAIL:
                begin mode_of.bias = 1'b1; mode_of.preset = 1'b1; mode_of.acq = 1'b1; end
      S_FORCE:  begin mode_of.bias = 1'b1; mode_of.preset = 1'b1; mode_of.acq = 1'b1;
                      mode_of.force_sel = 1'b1; end
      S_GAIN:   begin mode_of.bias = 1'b1; mode_of.preset = 1'b1; end
      S_ACQ:    begin mode_of.bias = 1'b1; mode_of.preset = 1'b1; mode_of.acq = 1'b1; end
      S_LOL, S_PLL:
                begin mode_of.bias = 1'b1; mode_of.acq = 1'b1; mode_of.cp = 1'b1; end
      default:  begin mode_of.bias = 1'b1; mode_of.inj = 1'b1; mode_of.cp = 1'b1; end
    endcase
  endfunction

  // Sequencer registers
  meter_t      meter_state;
  logic [6:0]  meter_timer;
  logic [10:0] meter_base;
  logic [8:0]  timer;
  logic [6:0]  clear_count;
  logic [14:0] slip_history;
  logic [4:0]  sar_bit;
  logic [1:0]  near_step;
  logic [4:0]  near_center, best_band;
  logic [10:0] best_count;
  logic [10:0] low_count;
  logic [11:0] gain_delta;
  logic        refining, at_lock, lock_pass, lock_up, retried, fell_back, resuming, resume_trim;
  logic signed [11:0] pin_last;
  logic        pin_valid;
  logic [5:0]  trim_last;
  logic [3:0]  trim_step;
  logic        trim_first, trim_up, walking;
  logic [4:0]  settle_cycles;
  logic [5:0]  age;
  logic [5:0]  votes;
  logic [3:0]  frame;

  logic        meter_done;
  logic [10:0] meter_value;

  assign meter_done  = meter_state == M_WAIT && meter_timer == 7'd0;
  assign meter_value = snapshot - meter_base;

  // Count decisions and gain step
  logic [10:0] count_error;
  logic        count_better;
  logic [4:0]  gain_beaten;
  logic signed [5:0] gain_step, pdac_new;
  logic [3:0]  pdac_clamped;
  logic [5:0]  early_votes;
  logic        sdly_keep, trim_early, last_trim_decision;
  logic [4:0]  band_edge;
  logic signed [11:0] pin_error;
  logic        pinned;

  assign count_error  = distance(meter_value, target(7'd16, ratio));
  assign count_better = count_error < distance(best_count, target(7'd16, ratio));
  assign early_votes  = votes + 6'(EARLY);
  assign pin_error    = $signed({1'b0, meter_value}) - $signed({1'b0, target(7'(PIN_CYCLES), ratio)});

  always_comb begin
    gain_beaten = '0;
    for (int j = 0; j < 30; j++)
      if (19'(gain_delta) * (at_lock ? 19'd128 : 19'd64) >= 19'(ratio) * 19'(gain_step_at(j)))
        gain_beaten = gain_beaten + 5'd1;
  end

  assign gain_step    = 6'sd15 - $signed({1'b0, gain_beaten});
  assign pdac_new     = $signed({2'b00, pdac_code}) + gain_step;
  assign pdac_clamped = pdac_new < 0 ? 4'd0 : pdac_new > 15 ? 4'd15 : 4'(pdac_new);

  // Decide a search step on a majority of its decisions
  // SDLY keeps a bit while the sampler still fires ahead of the injected edge, and a TRIM trial
  // counts as early while the ring's own edge still comes ahead of the sampler.
  assign sdly_keep = early_votes >= 6'd4;

  // Every step takes 8 decisions, and the last 1-LSB step twice as many
  logic [5:0] trim_decisions;
  assign trim_decisions = (!walking && trim_step == 4'd1) ? LAST_DECISIONS : STEP_DECISIONS;

  // A step ends as soon as its majority is settled, which gives the same decision as the whole count
  logic [5:0] trim_count, trim_late;
  assign trim_count = age + 6'd1;
  assign trim_late  = trim_count - 6'(early_votes);
  assign last_trim_decision = frame == 4'd1 && (trim_count == 6'(trim_decisions)
                                                || early_votes > (trim_decisions >> 1)
                                                || trim_late > 6'(trim_decisions >> 1));

  // A tie goes the way of the last decision, so that ties pull neither way
  assign trim_early = early_votes < (trim_decisions >> 1) || (early_votes == (trim_decisions >> 1) && !EARLY);

  // Find a pinned V_c from two 32-cycle counts in ACQ
  // Two counts in a row three or more off target on the same side, and within two of each other,
  // show a ring that no longer moves, so V_c sits at a window end. R1 lets the slipping phase move
  // a pinned ring's count by one either way, and a loop pulling in changes its count by more. The
  // sign says which end, and the ring steps to the neighbouring band on that side. A pinned loop
  // also slips, so a run of clear cycles vetoes the step.
  logic signed [11:0] pin_change;
  assign pin_change = pin_error - pin_last;
  assign pinned = pin_valid && clear_count < 7'd4
                  && (pin_error >= 3 || pin_error <= -3) && pin_error[11] == pin_last[11]
                  && (pin_last >= 3 || pin_last <= -3) && pin_change <= 2 && pin_change >= -2;
  assign band_edge = pin_error[11] ? band_code - 5'd1 : band_code + 5'd1;

  // Watch SLIP during the searches
  // The injected edge after each skipped one carries twice the trial's offset, so its SLIP is
  // passed over, in a frame and in the first settling cycle after the last frame.
  logic slip_watched, search_slip, after_skip;

  assign after_skip   = FRAME_CYCLES == 4'd2 ? frame == 4'd0 : frame == 4'd2;
  assign slip_watched = state == S_SDLY
                        || (state == S_TRIM && (phase == P_SETTLE ? timer >= 9'd1 : !after_skip));
  assign search_slip = slip_watched && SLIP
                       && ones({slip_history, 1'b1}) >= 5'(slip_threshold);

  task automatic go(input state_t s, input phase_t p);
    state <= s;
    phase <= p;
    mode  <= mode_of(s);
    timer <= '0;
  endtask

  task automatic stop_count();
    CNT_EN <= 1'b0;
    if (meter_state == M_RUN) begin
      meter_state <= M_WAIT;
      meter_timer <= 7'd2;
    end
  endtask

  task automatic start_count(input logic [6:0] cycles);
    meter_state <= M_RUN;
    meter_timer <= cycles - 7'd1;
    meter_base  <= snapshot;
    CNT_EN      <= 1'b1;
  endtask

  task automatic fail();
    go(S_FAIL, P_ENTRY);
    cal_fail <= 1'b1;
  endtask

  task automatic start_band();
    go(S_BAND, P_ENTRY);
    cal_fail   <= 1'b0;
    cal_done   <= 1'b0;
    pdac_clamp <= 1'b0;
    retried    <= 1'b0;
    lock_pass  <= 1'b0;
    fell_back  <= 1'b0;
    resuming   <= 1'b0;
    trim_code  <= 6'd32;
    stop_count();
  endtask

  // The first pass and its refine count about the preset V_c, the pass after a band step about
  // the lock point that ACQ reached
  task automatic start_gain(input logic refine, input logic about_lock);
    go(S_GAIN, P_PRE);
    refining <= refine;
    at_lock  <= about_lock;
    if (about_lock) mode.preset <= 1'b0;
  endtask

  task automatic start_acq(input logic from_preset);
    go(S_ACQ, P_PRE);
    clear_count <= '0;
    pin_valid   <= 1'b0;
    if (!from_preset) mode.preset <= 1'b0;
  endtask

  task automatic start_trim_step(input logic [5:0] code, input logic [4:0] settle);
    go(S_TRIM, P_SETTLE);
    trim_last     <= trim_code;
    trim_code     <= code;
    settle_cycles <= settle;
  endtask

  task automatic start_lock();
    go(S_LOCK, P_ENTRY);
    clear_count  <= '0;
    slip_history <= '0;
  endtask

  // Fall back to acquisition from the present V_c, once
  // The search then resumes from its last settled codes: SDLY at the bit it was deciding, TRIM
  // walking again from the code before the trial that slipped.
  task automatic fall_back();
    if (fell_back) begin
      fail();
    end else begin
      fell_back    <= 1'b1;
      resuming     <= 1'b1;
      resume_trim  <= state == S_TRIM;
      if (state == S_TRIM) trim_code <= trim_last;
      slip_history <= '0;
      start_acq(1'b0);
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_RESET;
      phase         <= P_ENTRY;
      mode          <= mode_of(S_RESET);
      band_code     <= 5'd16;
      trim_code     <= 6'd32;
      sdly_code     <= 5'd16;
      pdac_code     <= 4'd6;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
      cal_done      <= 1'b0;
      pdac_clamp    <= 1'b0;
      meter_state   <= M_IDLE;
      meter_timer   <= '0;
      meter_base    <= '0;
      CNT_EN        <= 1'b0;
      timer         <= '0;
      clear_count   <= '0;
      slip_history  <= '0;
      sar_bit       <= '0;
      near_step     <= '0;
      near_center   <= '0;
      best_band     <= '0;
      best_count    <= '0;
      low_count     <= '0;
      gain_delta    <= '0;
      refining      <= 1'b0;
      at_lock       <= 1'b0;
      lock_pass     <= 1'b0;
      lock_up       <= 1'b0;
      retried       <= 1'b0;
      fell_back     <= 1'b0;
      resuming      <= 1'b0;
      resume_trim   <= 1'b0;
      pin_last      <= '0;
      pin_valid     <= 1'b0;
      trim_last     <= '0;
      trim_step     <= '0;
      trim_first    <= 1'b0;
      trim_up       <= 1'b0;
      walking       <= 1'b0;
      settle_cycles <= '0;
      age           <= '0;
      votes         <= '0;
      frame         <= '0;
    end else begin
      timer <= timer + 9'd1;

      // Run the prescaler meter
      case (meter_state)
        M_RUN:
          if (meter_timer == 7'd0) begin
            CNT_EN      <= 1'b0;
            meter_state <= M_WAIT;
            meter_timer <= 7'd2;
          end else begin
            meter_timer <= meter_timer - 7'd1;
          end
        M_WAIT:
          if (meter_timer == 7'd0) meter_state <= M_IDLE;
          else meter_timer <= meter_timer - 7'd1;
        default: ;
      endcase

      if (lol_clear) lol <= 1'b0;

      // Keep the watched SLIP history of the searches
      if (slip_watched) slip_history <= {slip_history[13:0], SLIP};

      case (state)
        S_RESET:
          if (ctrl_start) go(S_BIAS, P_ENTRY);

        // Let the bias settle, then break a latched ring
        S_BIAS:
          if (timer == 9'(BIAS_CYCLES - 1)) go(S_FORCE, P_ENTRY);

        // Hold FORCE for N + 2 cycles of the divide ratio in use
        // A write to NDIV starts the count again, so the ring sees the new ratio's whole hold.
        S_FORCE:
          if (write_ndiv) timer <= '0;
          else if (timer >= 9'(ratio) + 9'd1) start_band();

        // Search the band on 8-cycle counts at the preset V_c
        S_BAND:
          case (phase)
            P_ENTRY:
              if (ctrl_manual) begin
                band_code <= band_override;
                trim_code <= trim_override;
                pdac_code <= pdac_override;
                start_acq(1'b1);
              end else if (meter_state == M_IDLE || meter_done) begin
                band_code <= 5'b10000;
                sar_bit   <= 5'b10000;
                phase     <= P_SAR;
                start_count(7'd8);
              end
            P_SAR:
              if (meter_done) begin
                if (sar_bit == 5'b00001) begin
                  near_center <= (meter_value < target(7'd8, ratio)) ? band_code & ~sar_bit : band_code;
                  band_code   <= (meter_value < target(7'd8, ratio)) ? band_code & ~sar_bit : band_code;
                  near_step   <= 2'd0;
                  best_count  <= 11'h7ff;
                  phase       <= P_NEAR;
                  start_count(7'd16);
                end else begin
                  band_code <= ((meter_value < target(7'd8, ratio)) ? band_code & ~sar_bit : band_code)
                               | (sar_bit >> 1);
                  sar_bit   <= sar_bit >> 1;
                  start_count(7'd8);
                end
              end

            // Count the band found and its neighbours over 16 cycles, keep the nearest
            P_NEAR:
              if (meter_done) begin
                if (near_step == 2'd0 || count_better) begin
                  best_band  <= band_code;
                  best_count <= meter_value;
                end
                if (near_step == 2'd0 && near_center != 5'd0) begin
                  band_code <= near_center - 5'd1;
                  near_step <= 2'd1;
                  start_count(7'd16);
                end else if (near_step != 2'd2 && near_center != 5'd31) begin
                  band_code <= near_center + 5'd1;
                  near_step <= 2'd2;
                  start_count(7'd16);
                end else begin
                  phase <= P_PRE;
                end
              end

            // Keep the winner
            // A rail band's reach is left to ACQ, because its tuning range about the preset differs
            // by corner: at ff_m40c band 31 locks 2.5 GHz at 0.27 V from 3.2 GHz at the preset.
            default: begin
              band_code <= best_band;
              start_gain(1'b0, 1'b0);
            end
          endcase

        // Measure g from two 32-cycle counts one V_c step below and above the preset
        // About a lock point near a window end the steps are too wide to straddle it, so that pass
        // counts at the lock point and one step towards the window's middle, and the count change
        // stands for half the usual swing.
        S_GAIN:
          case (phase)
            // Wait for the meter, which ACQ may have left counting
            P_PRE:
              if (meter_state == M_IDLE) begin
                phase       <= P_DOWN;
                mode.preset <= 1'b0;
                mode.gcaldn <= !at_lock;
              end
            P_DOWN: begin
              phase       <= P_LOW;
              mode.gcaldn <= 1'b0;
              start_count(7'd32);
            end
            P_LOW:
              if (meter_done) begin
                low_count   <= meter_value;
                phase       <= P_UP;
                timer       <= '0;
                mode.gcalup <= !at_lock || lock_up;
                mode.gcaldn <= at_lock && !lock_up;
              end
            P_UP:
              if (timer == (at_lock ? 9'd0 : 9'd1)) begin
                phase       <= P_HIGH;
                mode.gcalup <= 1'b0;
                mode.gcaldn <= 1'b0;
                start_count(7'd32);
              end
            P_HIGH:
              if (meter_done) begin
                gain_delta <= (at_lock && !lock_up) ? {1'b0, low_count} - {1'b0, meter_value}
                                                    : {1'b0, meter_value} - {1'b0, low_count};
                phase      <= P_JUDGE;
              end

            // Judge from the registered count change, which keeps the comparators off the meter's path
            // A reading more than one step off came from a code far from the target, so it is taken
            // again at the new code; a code beyond 0 to 15 is clamped and flagged.
            default:
              if (gain_delta[11] || gain_delta == '0) begin
                fail();
              end else begin
                pdac_code  <= pdac_clamped;
                pdac_clamp <= pdac_new < 0 || pdac_new > 15;
                if (at_lock) start_acq(1'b0);
                else if (!refining && (gain_step > 1 || gain_step < -1)) start_gain(1'b1, 1'b0);
                else start_acq(1'b1);
              end
          endcase

        // Acquire as a PLL until SLIP stays clear
        S_ACQ:
          case (phase)
            P_PRE:
              if (meter_state == M_IDLE || meter_done) begin
                phase       <= P_RUN;
                timer       <= '0;
                mode.preset <= 1'b0;
                mode.cp     <= 1'b1;
                start_count(7'(PIN_CYCLES));
              end

            // Step one band on a pinned V_c, once, unless the codes are the user's own
            // The new band locks near a window end, where K_f is far from its value at the preset,
            // so g is measured again about the lock point once ACQ has reached it. A loop that is
            // not pinned but never clears SLIP fails at the timeout.
            default: begin
              clear_count <= SLIP ? 7'd0 : clear_count + 7'd1;
              if (!SLIP && clear_count + 7'd1 >= lock_cycles) begin
                lock_pass <= 1'b0;
                stop_count();
                if (lock_pass) start_gain(1'b0, 1'b1);
                else if (ctrl_force_off) go(S_PLL, P_ENTRY);
                else go(S_INJECT, P_ENTRY);
              end else if (meter_done && pinned) begin
                if (!ctrl_manual && !retried && !(band_code == 5'd0 && pin_error[11])
                    && !(band_code == 5'd31 && !pin_error[11])) begin
                  band_code <= band_edge;
                  retried   <= 1'b1;
                  lock_pass <= 1'b1;
                  lock_up   <= pin_error[11];
                  start_acq(1'b1);
                end else begin
                  fail();
                end
              end else if (timer == 9'(ACQ_TIMEOUT - 1)) begin
                stop_count();
                fail();
              end else if (meter_done) begin
                pin_last  <= pin_error;
                pin_valid <= 1'b1;
                start_count(7'(PIN_CYCLES));
              end
            end
          endcase

        // Injection and R1 shorted from the same edge
        S_INJECT:
          if (timer == 9'd1) begin
            if (ctrl_manual) begin
              start_lock();
            end else if (resuming && resume_trim) begin
              resuming   <= 1'b0;
              walking    <= 1'b1;
              trim_first <= 1'b1;
              start_trim_step(trim_code, SETTLE_WALK);
            end else if (resuming) begin
              resuming     <= 1'b0;
              go(S_SDLY, P_ENTRY);
              age          <= '0;
              votes        <= '0;
              slip_history <= '0;
            end else begin
              go(S_SDLY, P_ENTRY);
              sdly_code    <= 5'b10000;
              sar_bit      <= 5'b10000;
              age          <= '0;
              votes        <= '0;
              slip_history <= '0;
            end
          end

        // Search SDLY with injection every cycle, 8 decisions a bit
        // EARLY answers for the sampler delay set two edges before, so the first sample is dropped.
        // The search ends one code past the last one kept, on the first code that samples after the
        // injected edge, which cancels the TRIM search's rounding towards early.
        S_SDLY:
          if (search_slip) begin
            fall_back();
          end else begin
            age <= age + 6'd1;
            if (age != 6'd0) votes <= early_votes;
            if (age == 6'd8) begin
              age   <= '0;
              votes <= '0;
              if (sar_bit == 5'b00001) begin
                if (sdly_keep && sdly_code == 5'd31) begin
                  fail();
                end else begin
                  sdly_code  <= (sdly_keep ? sdly_code : sdly_code & ~sar_bit) + 5'd1;
                  trim_first <= 1'b1;
                  walking    <= 1'b1;
                  start_trim_step(6'd32, SETTLE_FIRST);
                end
              end else begin
                sdly_code <= (sdly_keep ? sdly_code : sdly_code & ~sar_bit) | (sar_bit >> 1);
                sar_bit   <= sar_bit >> 1;
              end
            end
          end

        // Search TRIM on skipped edges with the pump running
        // From mid it walks in 8-LSB steps until EARLY flips, then halves 4, 2, 1 inside the last
        // step, which keeps every trial within 8 LSB of a settled code. It ends on the last early
        // code, and a walk that reaches a rail without a flip fails.
        S_TRIM:
          if (search_slip) begin
            fall_back();
          end else begin
            case (phase)
              P_SETTLE:
                if (timer >= 9'(settle_cycles) - 9'd1) begin
                  phase     <= P_DECIDE;
                  age       <= '0;
                  votes     <= '0;
                  frame     <= '0;
                  mode.skip <= 1'b1;
                end

              // Pulse SKIP once a frame and take EARLY two edges later, when it shows the skipped edge
              default: begin
                frame     <= (frame == FRAME_CYCLES - 4'd1) ? 4'd0 : frame + 4'd1;
                mode.skip <= frame == FRAME_CYCLES - 4'd1;
                if (frame == 4'd1) begin
                  age   <= age + 6'd1;
                  votes <= early_votes;
                end
                if (last_trim_decision) begin
                  trim_first <= 1'b0;
                  if (walking && (trim_first || trim_early == trim_up)) begin
                    trim_up <= trim_early;
                    if (trim_early ? trim_code == 6'd63 : trim_code == 6'd0)
                      fail();
                    else if (trim_early)
                      start_trim_step(trim_code > 6'd55 ? 6'd63 : trim_code + 6'd8, SETTLE_WALK);
                    else
                      start_trim_step(trim_code < 6'd8 ? 6'd0 : trim_code - 6'd8, SETTLE_WALK);
                  end else if (walking) begin
                    walking   <= 1'b0;
                    trim_step <= 4'd4;
                    start_trim_step((trim_up ? trim_last : trim_code) + 6'd4, SETTLE_HALF);
                  end else if (trim_step == 4'd1) begin
                    trim_code <= trim_early ? trim_code : trim_code - 6'd1;
                    cal_done  <= 1'b1;
                    start_lock();
                  end else begin
                    trim_step <= trim_step >> 1;
                    start_trim_step(trim_early ? (trim_code > 6'd63 - 6'(trim_step >> 1) ? 6'd63
                                                               : trim_code + 6'(trim_step >> 1))
                                               : (trim_code < 6'(trim_step >> 1) ? 6'd0
                                                                                : trim_code - 6'(trim_step >> 1)),
                                    trim_step >= 4'd4 ? SETTLE_HALF : SETTLE_LAST);
                  end
                end
              end
            endcase
          end

        // Count clear cycles to lock, and watch for slips
        S_LOCK, S_LOCKED: begin
          slip_history <= {slip_history[13:0], SLIP};
          clear_count  <= SLIP ? 7'd0 : clear_count + 7'd1;
          if (ones({slip_history, SLIP}) >= 5'(slip_threshold)) begin
            go(S_LOL, P_ENTRY);
            lol <= 1'b1;
          end else if (state == S_LOCK && !SLIP && clear_count + 7'd1 >= lock_cycles) begin
            go(S_LOCKED, P_ENTRY);
          end
        end

        S_LOL:
          if (ctrl_relock) start_band();

        S_FAIL: ;

        // Injection returns only on a clear cycle
        S_PLL:
          if (!ctrl_force_off && !SLIP) begin
            if (cal_done || ctrl_manual) start_lock();
            else go(S_INJECT, P_ENTRY);
          end

        // Codes 14 and 15 are never entered, so one that appears is a fault
        default: fail();
      endcase

      // Turn injection off on request, with ACQ from the same edge
      if (ctrl_force_off && (state == S_INJECT || state == S_SDLY || state == S_TRIM
                             || state == S_LOCK || state == S_LOCKED))
        go(S_PLL, P_ENTRY);

      if (restart) start_band();

      if (!ctrl_start) begin
        go(S_RESET, P_ENTRY);
        CNT_EN <= 1'b0;
        if (meter_state == M_RUN) begin
          meter_state <= M_WAIT;
          meter_timer <= 7'd2;
        end
      end
    end
  end

  // Outputs
  // Every mode output comes straight from a flop, so INJ_EN and ACQ change on one REF edge and
  // selgen retimes INJ_EN to the SEL boundary that follows it.
  assign BAND     = band_code;
  assign TRIM     = trim_code;
  assign SDLY     = sdly_code;
  assign PDAC     = pdac_code;
  assign NSEL     = nsel;
  assign BIAS_EN  = mode.bias;
  assign FORCE    = mode.force_sel;
  assign PRESET   = mode.preset;
  assign CP_EN    = mode.cp;
  assign ACQ      = mode.acq;
  assign INJ_EN   = mode.inj;
  assign SKIP     = mode.skip;
  assign GCALUP   = mode.gcalup;
  assign GCALDN   = mode.gcaldn;
  assign LOCKED   = state == S_LOCKED;
  assign LOL      = lol;
  assign CAL_FAIL = cal_fail;

endmodule
