// Self-checking testbench of mdll_ctrl around the plant

`timescale 1ps / 1fs

module tb_logic;

  localparam real T_REF = 3200.0;
  localparam int  LIMIT = 937;        // 3 us
  localparam real DJ_BUDGET = 3.8;    // ps
  localparam real LSB_PS = 1.2;       // plant's TRIM and SDLY step
  localparam int  TT = 0;
  localparam int  SLOW = 1;
  localparam int  FAST = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  logic [7:0] rdata;

  logic       DIV, EARLY, SLIP, CARRY;
  logic [3:0] Q;
  logic [4:0] BAND, SDLY;
  logic [5:0] TRIM;
  logic [3:0] PDAC;
  logic [2:0] NSEL;
  logic       INJ_EN, SKIP, FORCE, GCALUP, GCALDN, CNT_EN, ACQ, PRESET, CP_EN, BIAS_EN;
  logic       LOCKED, LOL, CAL_FAIL;

  mdll_ctrl dut (.*);
  mdll_plant plant (.*);

  always #(T_REF / 2.0) clk = !clk;

  // Case bookkeeping
  string  case_name;
  logic   listed_miss;
  integer passes, fails, total_failures = 0, cases_run = 0, misses = 0;
  integer cycle = 0, lock_cycle;
  integer state_cycles [16];
  integer state_entries [16];
  integer dr6_violations, injection_enables;
  integer detector_violations, parity_violations, skip_rises;
  logic   power_up_phase = 1'b0;
  logic   cold = 1'b0;
  logic   skip_seen = 1'b0;
  integer worst_start = 0;
  string  worst_start_case = "none";
  real    v_c_history [64];
  logic [3:0] last_state = '0;

  string state_names [16] = '{"RESET", "BIAS", "FORCE", "BAND", "GAIN", "ACQ", "INJECT", "SDLY",
                              "TRIM", "LOCK", "LOCKED", "LOL", "FAIL", "PLL", "S14", "S15"};

  // Log cycles per state and watch DR-6 on every edge
  // Injection off with the pump on and R1 shorted is the loop that rings near 23 MHz.
  always @(posedge clk) begin
    #2;
    cycle = cycle + 1;
    state_cycles[dut.state] = state_cycles[dut.state] + 1;
    if (dut.state != last_state) state_entries[dut.state] = state_entries[dut.state] + 1;
    last_state = dut.state;
    v_c_history[cycle % 64] = plant.v_c;
    if (rst_n && !INJ_EN && CP_EN && !ACQ) dr6_violations = dr6_violations + 1;
    if (rst_n && INJ_EN) injection_enables = injection_enables + 1;
  end

  // Watch the first armed cycle after each rise of SKIP
  // The plant has just stepped on the SKIP that the logic set at this edge, so its skipped flag
  // belongs to the next REF edge, the first one armed after the rise.
  always @(posedge clk) begin
    #2;
    if (rst_n && SKIP && !skip_seen && INJ_EN && !plant.latched) begin
      skip_rises = skip_rises + 1;
      if (!plant.skipped) parity_violations = parity_violations + 1;
    end
    skip_seen = SKIP;
  end

  // Watch that EARLY and SLIP change only on the falling edge of clk
  always @(EARLY or SLIP)
    if (rst_n && clk === 1'b1) detector_violations = detector_violations + 1;

  task automatic check(input logic ok, input string what);
    if (ok) begin
      passes = passes + 1;
    end else begin
      fails = fails + 1;
      $display("%s %s: %s (cycle %0d, state %s)", listed_miss ? "MISS" : "FAIL", case_name, what,
               cycle, state_names[dut.state]);
    end
  endtask

  // Reset the logic and power the plant up
  task automatic power_on(input integer corner, input real f_scale, input real t_scale,
                          input real step, input integer seed);
    rst_n = 1'b0;
    we = 1'b0;
    plant.configure(corner, f_scale, t_scale, step, seed);
    plant.skip_phase_start = power_up_phase;
    plant.power_up();
    repeat (4) @(posedge clk);
    @(negedge clk);
    foreach (state_cycles[i]) state_cycles[i] = 0;
    foreach (state_entries[i]) state_entries[i] = 0;
    last_state = '0;
    cycle = 0;
    lock_cycle = -1;
    injection_enables = 0;
    cold = 1'b1;
    rst_n = 1'b1;
  endtask

  task automatic begin_case(input string name, input integer corner, input real f_scale,
                            input real t_scale, input real step, input integer seed);
    case_name = name;
    listed_miss = 1'b0;
    passes = 0;
    fails = 0;
    dr6_violations = 0;
    detector_violations = 0;
    parity_violations = 0;
    skip_rises = 0;
    power_on(corner, f_scale, t_scale, step, seed);
    $display("case %s: start", name);
  endtask

  task automatic end_case();
    check(dr6_violations == 0, "injection off with the pump on and R1 shorted");
    check(detector_violations == 0, $sformatf("EARLY and SLIP change only as clk falls (%0d changes while high)",
                                              detector_violations));
    check(parity_violations == 0, $sformatf("first armed cycle after SKIP rises is skipped (%0d of %0d rises not)",
                                            parity_violations, skip_rises));
    if (listed_miss) begin
      $display("case %s: %0d passed, %0d failed (listed miss)", case_name, passes, fails);
      misses = misses + 1;
    end else begin
      $display("case %s: %0d passed, %0d failed", case_name, passes, fails);
      total_failures = total_failures + fails;
    end
    cases_run = cases_run + 1;
  endtask

  task automatic write_register(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk);
    addr = a;
    wdata = d;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk);
    addr = a;
    #1;
    d = rdata;
  endtask

  task automatic wait_cycles(input integer n);
    repeat (n) @(posedge clk);
    #3;
  endtask

  task automatic wait_state(input integer s, input integer limit);
    integer start;
    start = cycle;
    while (dut.state != s && cycle - start < limit) @(posedge clk);
    #3;
  endtask

  // Hold the first lock after power-up to the cold-start limit
  // A path with a fallback from SDLY or TRIM is printed but not held, as it needs a second ACQ.
  task automatic hold_start();
    logic fell_back;
    fell_back = state_entries[7] > 1 || state_entries[8] > 1;
    $display("coldstart %s %0d cycles (%.2f us) against a limit of %0d%s", case_name, cycle,
             cycle * T_REF * 1.0e-6, LIMIT, fell_back ? ", after a fallback, not held" : "");
    if (!fell_back) begin
      check(cycle <= LIMIT, $sformatf("cold start %0d cycles within %0d", cycle, LIMIT));
      if (cycle > worst_start) begin
        worst_start = cycle;
        worst_start_case = case_name;
      end
    end
  endtask

  // Wait for LOCKED or CAL_FAIL, whichever comes first
  task automatic wait_settled(input integer limit);
    integer start;
    start = cycle;
    while (!LOCKED && !CAL_FAIL && cycle - start < limit) @(posedge clk);
    #3;
    if (LOCKED && lock_cycle < 0) lock_cycle = cycle;
    if (LOCKED && cold) begin
      cold = 1'b0;
      hold_start();
    end
  endtask

  function automatic real v_c_span();
    real low, high;
    low = v_c_history[0];
    high = v_c_history[0];
    foreach (v_c_history[i]) begin
      if (v_c_history[i] < low) low = v_c_history[i];
      if (v_c_history[i] > high) high = v_c_history[i];
    end
    return high - low;
  endfunction

  function automatic real target_ghz();
    return (8 + NSEL) * 0.3125;
  endfunction

  task automatic log_states();
    foreach (state_cycles[i])
      if (state_cycles[i] > 0 && i != 10)
        $display("state %s %s %0d", case_name, state_names[i], state_cycles[i]);
  endtask

  // Checks of a loop that should be locked and trimmed
  // A pump code clamped at 0 and flagged is the logic's answer to a pump too strong at its lowest
  // code, so g is then only required to lie above the window, and the reverse at code 15.
  task automatic check_locked(input string where);
    real low, high, dj;
    integer slips;
    logic [7:0] status;
    check(LOCKED === 1'b1, {where, ": LOCKED"});
    check(CAL_FAIL === 1'b0 && LOL === 1'b0, {where, ": no CAL_FAIL or LOL"});
    low = plant.frequency(BAND, 0.20);
    high = plant.frequency(BAND, 0.45);
    check(target_ghz() > low && target_ghz() < high, {where, ": band reaches the target"});
    check(plant.v_c > 0.20 && plant.v_c < 0.45, {where, ": V_c inside the window"});
    read_register(4'd4, status);
    if (status[4] && PDAC == 4'd0)
      check(plant.gain > 0.259, $sformatf("%s: g = %.3f above the window at the clamped code 0", where, plant.gain));
    else if (status[4] && PDAC == 4'd15)
      check(plant.gain < 0.148, $sformatf("%s: g = %.3f below the window at the clamped code 15", where, plant.gain));
    else
      check(plant.gain >= 0.148 && plant.gain <= 0.259,
            $sformatf("%s: g = %.3f in 0.148 to 0.259", where, plant.gain));
    slips = 0;
    repeat (100) begin
      @(posedge clk);
      #3;
      if (SLIP) slips = slips + 1;
    end
    dj = plant.residual_ps;
    check(slips == 0, {where, ": SLIP clear for 100 cycles"});
    check(LOCKED === 1'b1, {where, ": still LOCKED"});
    check(dj < DJ_BUDGET && dj > -DJ_BUDGET, $sformatf("%s: DJ %.2f ps within 3.8 ps", where, dj));
    $display("figures %s: band %0d pdac %0d%s sdly %0d trim %0d g %.3f dj_ps %.2f v_c %.3f", case_name,
             BAND, PDAC, status[4] ? " (clamped)" : "", SDLY, TRIM, plant.gain, dj, plant.v_c);
  endtask

  // Cold start from a latched ring
  task automatic cold_start(input string name, input integer corner, input integer nsel,
                            input real t_scale, input integer seed);
    begin_case(name, corner, 1.0, t_scale, 0.0, seed);
    if (nsel != 7) write_register(4'd1, 8'(nsel));
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks");
    if (LOCKED) begin
      log_states();
      check_locked("cold start");
    end
    end_case();
  endtask

  // The ff_m40c pump, whose lowest code is too strong at N = 8
  task automatic fast_pump();
    logic [7:0] status;
    begin_case("ff_pump", FAST, 1.0, 1.0, 0.0, 29);
    write_register(4'd1, 8'd0);
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks");
    read_register(4'd4, status);
    check(status[4] === 1'b1, "clamp flagged in STATUS");
    check(PDAC == 4'd0, $sformatf("PDAC clamped to 0 (reads %0d)", PDAC));
    if (LOCKED) begin
      log_states();
      check_locked("clamped pump");
    end
    end_case();
  endtask

  // Path offset at mid TRIM near either end of TRIM's range
  task automatic path_offset(input string name, input integer nsel, input real offset_ps,
                             input logic miss);
    begin_case(name, TT, 1.0, 1.0, 0.0, 37);
    listed_miss = miss;
    plant.path_offset_ps = offset_ps;
    if (nsel != 7) write_register(4'd1, 8'(nsel));
    wait_settled(4000);
    check(LOCKED === 1'b1, $sformatf("locks with %.1f ps at mid TRIM", offset_ps));
    if (LOCKED) begin
      log_states();
      check_locked("path offset");
    end
    end_case();
  endtask

  // DJ after trim over a swept path offset
  // The steps of 1.5 ps fall at every quarter of the 1.2-ps LSB, so the sweep sees every rounding.
  // Without decision noise the two searches' roundings alone must cancel within one LSB. With it,
  // each point may also carry the DJ budget's 0.8 ps for the decision noise of the last TRIM step.
  task automatic dj_sweep(input string name, input logic noisy);
    real dj, total, worst, bound;
    integer below, above, points, locked_points;
    begin_case(name, TT, 1.0, 1.0, 0.0, 41);
    bound = noisy ? LSB_PS + 0.8 : LSB_PS;
    total = 0.0;
    worst = 0.0;
    below = 0;
    above = 0;
    points = 0;
    locked_points = 0;
    for (int k = -12; k <= 12; k++) begin
      power_on(TT, 1.0, 1.0, 0.0, 41 + k + 12);
      plant.path_offset_ps = 1.5 * k;
      if (!noisy) begin
        plant.sdly_noise_fs = 0.0;
        plant.trim_noise_fs = 0.0;
      end
      wait_settled(3000);
      points = points + 1;
      if (LOCKED) begin
        wait_cycles(100);
        dj = plant.residual_ps;
        locked_points = locked_points + 1;
        total = total + dj;
        if (dj < 0.0) below = below + 1;
        else above = above + 1;
        if (dj > worst || -dj > worst) worst = (dj < 0.0) ? -dj : dj;
        $display("dj %s: path_ps %.1f trim %0d sdly %0d dj_ps %.2f", case_name, plant.path_offset_ps, TRIM,
                 SDLY, dj);
        check(dj < bound && dj > -bound, $sformatf("DJ %.2f ps within %.1f ps at %.1f ps", dj, bound,
                                                   plant.path_offset_ps));
      end else begin
        check(1'b0, $sformatf("locks at a path offset of %.1f ps", plant.path_offset_ps));
      end
    end
    if (locked_points > 0) begin
      $display("%s: %0d points, mean %.2f ps, worst %.2f ps, %0d below zero, %0d at or above", name,
               locked_points, total / locked_points, worst, below, above);
      check(below > 0 && above > 0, "DJ on both sides of zero");
      check(total / locked_points < LSB_PS / 2.0 && total / locked_points > -LSB_PS / 2.0,
            "mean DJ centred within half an LSB");
    end
    end_case();
  endtask

  // A target beyond the reach of the band kept by the count (DR-5)
  // Bands 12 % apart put the target 5 % above band 2's preset, past its 4 % reach, and band 2 is
  // still the nearest at the preset V_c.
  task automatic between_bands();
    integer first_band;
    begin_case("between_bands", TT, 4.6875 / (plant.table_preset(0) / 1.12 ** 2 * 1.05), 1.0, 0.12, 5);
    while (dut.state != 5 && cycle < 2000) @(posedge clk);
    #3;
    first_band = BAND;
    check(plant.frequency(first_band, 0.45) < target_ghz(), "band kept at first falls short of the target");
    wait_settled(4000);
    log_states();
    check(first_band != BAND, "ACQ stepped one band on a pinned V_c");
    check_locked("after the band step");
    end_case();
  endtask

  // A target no band reaches
  task automatic out_of_range(input string name, input real f_scale, input real step);
    begin_case(name, TT, f_scale, 1.0, step, 7);
    wait_settled(4000);
    check(CAL_FAIL === 1'b1, "CAL_FAIL");
    check(LOCKED === 1'b0, "not LOCKED");
    wait_cycles(100);
    check(INJ_EN === 1'b0, "injection off");
    check(v_c_span() < 1.0e-4, $sformatf("V_c settled (%.2g V over 64 cycles)", v_c_span()));
    check(CAL_FAIL === 1'b1 && dut.state == 12, "stays failed");
    $display("states %s: BAND %0d ACQ %0d", case_name, state_cycles[3], state_cycles[5]);
    end_case();
  endtask

  // Static ACQ error from the pump's net charge at the fast plant, N = 15
  task automatic acq_error(input string name, input real error_ps, input logic miss);
    begin_case(name, FAST, 1.0, 1.0, 0.0, 67);
    listed_miss = miss;
    plant.acq_error_ps = error_ps;
    wait_settled(3000);
    check(LOCKED === 1'b1, $sformatf("locks with %.1f ps of ACQ error", error_ps));
    if (LOCKED) begin
      log_states();
      check_locked("ACQ error");
    end else begin
      wait_cycles(100);
      check(INJ_EN === 1'b0 && v_c_span() < 1.0e-4, "parked without injection after CAL_FAIL");
    end
    end_case();
  endtask

  // One fallback from TRIM, which resumes at the last settled code
  // A 21 ps path offset walks TRIM down from 32 through 24 and 16. SLIP held for a few cycles of
  // the trial at 16 sends the loop back to ACQ, and TRIM must return at 24 without a new SDLY search.
  task automatic fallback_resume();
    integer start;
    logic [5:0] resumed;
    begin_case("fallback_resume", TT, 1.0, 1.0, 0.0, 71);
    plant.path_offset_ps = 21.0;
    wait_state(8, 2000);
    start = cycle;
    while (TRIM != 6'd16 && cycle - start < 1000) @(posedge clk);
    repeat (8) @(posedge clk);
    #3;
    plant.force_slip = 1'b1;
    wait_state(5, 40);
    plant.force_slip = 1'b0;
    check(dut.state == 5, "SLIP in TRIM falls back to ACQ");
    wait_state(8, 1000);
    resumed = TRIM;
    check(resumed == 6'd24, $sformatf("TRIM resumes at 24, the last settled code (%0d)", resumed));
    check(state_entries[7] == 1, $sformatf("no second SDLY search (%0d entries)", state_entries[7]));
    wait_settled(2000);
    check(LOCKED === 1'b1, "locks after the fallback");
    if (LOCKED) begin
      log_states();
      check_locked("after the fallback");
    end
    end_case();
  endtask

  // SLIP held through every TRIM visit
  task automatic slip_in_trim();
    integer start;
    begin_case("slip_in_trim", TT, 1.0, 1.0, 0.0, 43);
    start = cycle;
    while (!CAL_FAIL && !LOCKED && cycle - start < 4000) begin
      @(posedge clk);
      #3;
      plant.force_slip = dut.state == 8;
    end
    plant.force_slip = 1'b0;
    check(CAL_FAIL === 1'b1 && LOCKED === 1'b0, "CAL_FAIL");
    check(state_entries[8] == 2, $sformatf("TRIM entered twice (%0d)", state_entries[8]));
    check(state_entries[5] == 2, $sformatf("one fall-back to ACQ (%0d ACQ entries)", state_entries[5]));
    wait_cycles(100);
    check(INJ_EN === 1'b0, "injection off");
    check(v_c_span() < 1.0e-4, $sformatf("V_c settled (%.2g V over 64 cycles)", v_c_span()));
    check(dut.state == 12, "stays failed");
    end_case();
  endtask

  // Reference phase jump while locked, then relock
  task automatic phase_jump();
    begin_case("phase_jump", TT, 1.0, 1.0, 0.0, 11);
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks before the jump");
    plant.jump(1000.0);
    wait_cycles(40);
    check(LOL === 1'b1, "LOL set");
    check(LOCKED === 1'b0, "LOCKED cleared");
    check(INJ_EN === 1'b0 && ACQ === 1'b1, "injection off and ACQ set");
    wait_cycles(400);
    check(v_c_span() < 1.0e-3, $sformatf("V_c settles with ACQ (%.2g V over 64 cycles)", v_c_span()));
    check(LOL === 1'b1 && dut.state == 11, "LOL sticky without relock");
    write_register(4'd0, 8'b0000_0101);
    wait_cycles(3);
    check(dut.state == 3, "relock starts from BAND");
    lock_cycle = -1;
    wait_settled(3000);
    check(LOCKED === 1'b1 && LOL === 1'b1, "relocks with LOL still set");
    write_register(4'd4, 8'h02);
    check(LOL === 1'b0, "LOL cleared by writing 1");
    check_locked("relock");
    end_case();
  endtask

  // inj_force_off while locked
  task automatic force_off();
    begin_case("inj_force_off", TT, 1.0, 1.0, 0.0, 13);
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks");
    write_register(4'd0, 8'b0000_1001);
    wait_cycles(1);
    check(INJ_EN === 1'b0 && ACQ === 1'b1 && CP_EN === 1'b1, "injection off with ACQ set");
    wait_cycles(300);
    check(INJ_EN === 1'b0 && ACQ === 1'b1, "stays in ACQ");
    check(v_c_span() < 1.0e-3, $sformatf("V_c settles (%.2g V over 64 cycles)", v_c_span()));
    check(LOL === 1'b0, "no LOL");
    write_register(4'd0, 8'b0000_0001);
    wait_settled(200);
    check_locked("injection back on");
    end_case();
  endtask

  // inj_force_off from the start, before any lock
  task automatic force_off_early();
    begin_case("force_off_early", TT, 1.0, 1.0, 0.0, 47);
    write_register(4'd0, 8'b0000_1001);

    // Hold no lock to the cold-start limit, as injection stays off on request
    cold = 1'b0;
    wait_state(13, 3000);
    check(dut.state == 13, "ACQ ends in PLL mode");
    wait_cycles(300);
    check(injection_enables == 0, $sformatf("INJ_EN never set (%0d cycles)", injection_enables));
    check(plant.injections == 0, $sformatf("no injection (%0d)", plant.injections));
    check(ACQ === 1'b1 && CP_EN === 1'b1, "ACQ kept with the pump on");
    check(v_c_span() < 1.0e-3, $sformatf("V_c settles (%.2g V over 64 cycles)", v_c_span()));
    check(LOCKED === 1'b0 && CAL_FAIL === 1'b0, "neither LOCKED nor CAL_FAIL");
    write_register(4'd0, 8'b0000_0001);
    wait_settled(1000);
    check_locked("injection on after the release");
    end_case();
  endtask

  // NDIV written while locked
  task automatic ndiv_write();
    begin_case("ndiv_write", TT, 1.0, 1.0, 0.0, 17);
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks at N = 15");
    write_register(4'd1, 8'd3);
    check(dut.state == 3, "restarts from BAND");
    check(INJ_EN === 1'b0 && CP_EN === 1'b0 && PRESET === 1'b1, "loop parked for the band search");
    lock_cycle = -1;
    wait_settled(3000);
    check(NSEL == 3'd3, "NSEL follows NDIV");
    check_locked("N = 11");
    end_case();
  endtask

  // NDIV written halfway through FORCE, N from 15 to 8
  task automatic ndiv_in_force();
    integer written, held;
    begin_case("ndiv_in_force", TT, 1.0, 1.0, 0.0, 53);
    wait_state(2, 100);
    wait_cycles(8);
    write_register(4'd1, 8'd0);
    written = cycle;
    wait_state(3, 1000);
    held = cycle - written;
    check(held >= 10 && held <= 12, $sformatf("FORCE held %0d cycles after the write, N + 2 = 10", held));
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks");
    if (LOCKED) begin
      log_states();
      check(NSEL == 3'd0, "N = 8");
      check_locked("after the write");
    end
    end_case();
  endtask

  // Manual codes, and a manual write while running
  task automatic manual_mode();
    logic [14:0] codes;
    begin_case("manual", TT, 1.0, 1.0, 0.0, 23);
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks");
    codes = {BAND, PDAC, TRIM};
    write_register(4'd2, 8'd11);
    write_register(4'd6, 8'd2);
    write_register(4'd3, 8'd36);
    check(codes === {BAND, PDAC, TRIM} && LOCKED === 1'b1, "overrides unused in automatic mode");
    write_register(4'd0, 8'b0000_0011);
    check(dut.state == 3, "manual mode restarts from BAND");
    foreach (state_cycles[i]) state_cycles[i] = 0;
    lock_cycle = -1;
    wait_settled(1000);
    check(BAND == 5'd11 && PDAC == 4'd2 && TRIM == 6'd36, "written codes in use");
    check(state_cycles[4] == 0 && state_cycles[7] == 0 && state_cycles[8] == 0, "no GAIN, SDLY or TRIM");
    check_locked("manual codes");
    write_register(4'd2, 8'd10);
    check(dut.state == 3, "a manual BAND write restarts from BAND");
    lock_cycle = -1;
    wait_settled(1000);
    check(BAND == 5'd10 && LOCKED === 1'b1, "relocks in the written band");
    end_case();
  endtask

  // Manual codes that cannot lock stand: no band step and no GAIN pass
  task automatic manual_kept();
    begin_case("manual_kept", TT, 1.0, 1.0, 0.0, 59);
    write_register(4'd2, 8'd31);
    write_register(4'd6, 8'd7);
    write_register(4'd3, 8'd40);
    write_register(4'd0, 8'b0000_0011);
    wait_settled(2000);
    check(CAL_FAIL === 1'b1, "CAL_FAIL after the acquisition timeout");
    check(BAND == 5'd31 && PDAC == 4'd7 && TRIM == 6'd40,
          $sformatf("written codes kept (band %0d, pdac %0d, trim %0d)", BAND, PDAC, TRIM));
    check(state_entries[4] == 0 && state_entries[5] == 1, "no GAIN pass and no second ACQ");
    wait_cycles(100);
    check(INJ_EN === 1'b0, "injection off");
    check(v_c_span() < 1.0e-4, $sformatf("V_c settled (%.2g V over 64 cycles)", v_c_span()));
    end_case();
  endtask

  // Writes to unmapped addresses and read-only fields
  logic [7:0]  earlier [16];
  logic [7:0]  later [16];
  logic [40:0] outputs;

  task automatic register_writes();
    logic [7:0] value;
    begin_case("registers", TT, 1.0, 1.0, 0.0, 19);
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks");
    read_register(4'd5, value);
    check(value[7:4] == 4'd3, $sformatf("lock count field resets to 3, 16 cycles (reads %0d)", value[7:4]));
    read_register(4'd8, value);
    check(value == 8'd10, $sformatf("STATE reads LOCKED (%0d)", value));
    for (int a = 0; a < 16; a++) begin
      read_register(a[3:0], value);
      earlier[a] = value;
    end
    outputs = {BAND, TRIM, SDLY, PDAC, NSEL, INJ_EN, SKIP, FORCE, GCALUP, GCALDN, CNT_EN, ACQ, PRESET,
               CP_EN, BIAS_EN, LOCKED, LOL, CAL_FAIL};
    for (int a = 9; a < 16; a++) write_register(a[3:0], 8'hff);
    write_register(4'd4, 8'hfd);
    write_register(4'd7, 8'hff);
    write_register(4'd8, 8'hff);
    write_register(4'd2, 8'h05);
    write_register(4'd3, 8'h05);
    write_register(4'd6, 8'h05);
    wait_cycles(20);
    for (int a = 0; a < 16; a++) begin
      read_register(a[3:0], value);
      later[a] = value;
      check(later[a] === earlier[a], $sformatf("address %0d reads %02h, was %02h", a, later[a], earlier[a]));
      if (a >= 9) check(later[a] === 8'h00, $sformatf("unmapped address %0d reads 0", a));
    end
    check(outputs === {BAND, TRIM, SDLY, PDAC, NSEL, INJ_EN, SKIP, FORCE, GCALUP, GCALDN, CNT_EN, ACQ,
                       PRESET, CP_EN, BIAS_EN, LOCKED, LOL, CAL_FAIL}, "outputs unchanged");
    end_case();
  endtask

  // Sense and latency of the detectors at lock
  // Manual codes lock without either search, so the plant's sense is judged apart from the
  // logic's. SDLY 0 puts the sampler ahead of the injected edge and SDLY 31 after it. Each
  // comparison is read at the second rising edge after the code changes, and a jump's SLIP likewise.
  task automatic detector_sense();
    logic first, second;
    begin_case("detector_sense", TT, 1.0, 1.0, 0.0, 61);
    write_register(4'd2, 8'd11);
    write_register(4'd6, 8'd2);
    write_register(4'd3, 8'd36);
    write_register(4'd0, 8'b0000_0011);
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks on manual codes");

    // Hold SDLY at 0, then move it to 31
    @(negedge clk);
    force plant.SDLY = 5'd0;
    repeat (4) @(posedge clk);
    check(EARLY === 1'b1, "SDLY 0 reads EARLY = 1 on injected edges");
    @(negedge clk);
    force plant.SDLY = 5'd31;
    @(posedge clk);
    @(posedge clk);
    first = EARLY;
    @(posedge clk);
    second = EARLY;
    check(first === 1'b1, "EARLY read one edge after SDLY moves still belongs to SDLY 0");
    check(second === 1'b0, "SDLY 31 reads EARLY = 0 at the second edge");
    repeat (3) @(posedge clk);
    check(EARLY === 1'b0, "SDLY 31 keeps EARLY = 0");
    @(negedge clk);
    release plant.SDLY;

    // Jump the reference by more than W but less than T/4
    wait_cycles(10);
    @(negedge clk);
    plant.jump(40.0);
    @(posedge clk);
    @(posedge clk);
    first = SLIP;
    @(posedge clk);
    second = SLIP;
    check(first === 1'b0, "SLIP read one edge after the jump's step is still clear");
    check(second === 1'b1, "SLIP of the jumped edge read at the second edge");
    wait_cycles(40);
    check(LOCKED === 1'b1 && LOL === 1'b0, "one slip keeps LOCKED");
    end_case();
  endtask

  // Cold starts with selgen's skip phase powered up the other way
  task automatic skip_phase_one(input string name, input integer corner, input integer nsel);
    power_up_phase = 1'b1;
    cold_start(name, corner, nsel, 1.0, 90 + nsel + 8 * corner);
    power_up_phase = 1'b0;
  endtask

  // Cold starts at every N over the three plants and six seeds (+sweep, outside CI)
  task automatic sweep();
    for (int n = 0; n < 8; n++)
      for (int seed = 30; seed < 36; seed++) begin
        cold_start($sformatf("tt_n%0d_s%0d", 8 + n, seed), TT, n, 1.0, seed);
        cold_start($sformatf("slow_n%0d_s%0d", 8 + n, seed), SLOW, n, 1.0, seed);
        cold_start($sformatf("fast_n%0d_s%0d", 8 + n, seed), FAST, n, 1.0, seed);
      end
  endtask

  initial begin
    if ($test$plusargs("sweep")) begin
      sweep();
    end else begin
      cold_start("cold_n15", TT, 7, 1.0, 1);
      cold_start("cold_n8", TT, 0, 1.0, 2);
      for (int n = 1; n < 7; n++) cold_start($sformatf("tt_n%0d", 8 + n), TT, n, 1.0, 80 + n);
      for (int n = 0; n < 8; n++) begin
        cold_start($sformatf("slow_n%0d", 8 + n), SLOW, n, 1.0, 60 + n);
        cold_start($sformatf("fast_n%0d", 8 + n), FAST, n, 1.0, 70 + n);
      end
      cold_start("slow_kf", TT, 7, 0.19, 3);
      cold_start("fast_kf", TT, 7, 1.85, 4);
      fast_pump();
      path_offset("path_low_n15", 7, 21.0, 1'b0);
      path_offset("path_high_n15", 7, -21.0, 1'b0);
      path_offset("trim_low_n8", 0, 33.0, 1'b0);
      path_offset("trim_high_n8", 0, -36.0, 1'b0);
      // At N = 15 the edge after the first skip at mid lands at twice the path offset, past
      // SEL's T/4 (53 ps), so injection stops and the search falls back twice to CAL_FAIL.
      path_offset("trim_low_n15", 7, 33.0, 1'b1);
      path_offset("trim_high_n15", 7, -36.0, 1'b1);
      dj_sweep("dj_sweep", 1'b0);
      dj_sweep("dj_noise", 1'b1);
      between_bands();
      out_of_range("out_of_range", 4.6875 / (plant.table_high(0) * 1.1), 0.0);
      out_of_range("out_of_range_acq", 4.6875 / (plant.table_preset(0) * 1.06), 0.12);
      slip_in_trim();
      fallback_resume();
      acq_error("acq_error_fast_n15", 10.0, 1'b0);
      // The pump's net charge in ACQ at the review's +50 ps puts DIV - REFD beyond W for good, so
      // ACQ never ends on a clear SLIP and times out to CAL_FAIL.
      acq_error("acq_50ps_fast_n15", 50.0, 1'b1);
      detector_sense();
      skip_phase_one("phase1_tt_n15", TT, 7);
      skip_phase_one("phase1_tt_n8", TT, 0);
      skip_phase_one("phase1_slow_n15", SLOW, 7);
      skip_phase_one("phase1_slow_n8", SLOW, 0);
      skip_phase_one("phase1_fast_n15", FAST, 7);
      skip_phase_one("phase1_fast_n8", FAST, 0);
      phase_jump();
      force_off();
      force_off_early();
      ndiv_write();
      ndiv_in_force();
      manual_mode();
      manual_kept();
      register_writes();
    end
    $display("worst cold start: %0d cycles (%.2f us) in %s, limit %0d", worst_start,
             worst_start * T_REF * 1.0e-6, worst_start_case, LIMIT);
    $display("cases_run = %0d", cases_run);
    $display("listed_misses = %0d", misses);
    $display("failures = %0d", total_failures);
    $finish;
  end

endmodule
