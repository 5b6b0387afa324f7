// Self-checking testbench of mdll_ctrl around the plant

`timescale 1ps / 1fs

module tb_logic;

  localparam real T_REF = 3200.0;
  localparam int  BUDGET = 779;       // cold start, architecture's budget in REF cycles
  localparam int  LIMIT = 937;        // 3 us
  localparam real DJ_BUDGET = 3.8;    // ps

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
  integer passes, fails, total_failures = 0, cases_run = 0;
  integer cycle = 0, lock_cycle;
  integer state_cycles [16];
  integer dr6_violations;
  real    v_c_history [64];

  string state_names [16] = '{"RESET", "BIAS", "FORCE", "BAND", "GAIN", "ACQ", "INJECT", "SDLY",
                              "TRIM", "LOCK", "LOCKED", "LOL", "FAIL", "PLL", "S14", "S15"};

  // Log cycles per state and watch DR-6 on every edge
  // Injection off with the pump on and R1 shorted is the loop that rings near 23 MHz.
  always @(posedge clk) begin
    #2;
    cycle = cycle + 1;
    state_cycles[dut.state] = state_cycles[dut.state] + 1;
    v_c_history[cycle % 64] = plant.v_c;
    if (rst_n && !INJ_EN && CP_EN && !ACQ) dr6_violations = dr6_violations + 1;
  end

  task automatic check(input logic ok, input string what);
    if (ok) begin
      passes = passes + 1;
    end else begin
      fails = fails + 1;
      $display("FAIL %s: %s (cycle %0d, state %s)", case_name, what, cycle, state_names[dut.state]);
    end
  endtask

  task automatic begin_case(input string name, input real f_scale, input real t_scale,
                            input real step, input integer seed);
    case_name = name;
    passes = 0;
    fails = 0;
    dr6_violations = 0;
    rst_n = 1'b0;
    we = 1'b0;
    plant.configure(f_scale, t_scale, step, seed);
    plant.power_up();
    repeat (4) @(posedge clk);
    @(negedge clk);
    foreach (state_cycles[i]) state_cycles[i] = 0;
    cycle = 0;
    lock_cycle = -1;
    rst_n = 1'b1;
    $display("case %s: start", name);
  endtask

  task automatic end_case();
    check(dr6_violations == 0, "injection off with the pump on and R1 shorted");
    $display("case %s: %0d passed, %0d failed", case_name, passes, fails);
    total_failures = total_failures + fails;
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

  // Wait for LOCKED or CAL_FAIL, whichever comes first
  task automatic wait_settled(input integer limit);
    integer start;
    start = cycle;
    while (!LOCKED && !CAL_FAIL && cycle - start < limit) @(posedge clk);
    #3;
    if (LOCKED && lock_cycle < 0) lock_cycle = cycle;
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

  task automatic log_states(input integer total);
    foreach (state_cycles[i])
      if (state_cycles[i] > 0 && i != 10)
        $display("state %s %s %0d", case_name, state_names[i], state_cycles[i]);
    $display("coldstart %s %0d cycles against a budget of %0d", case_name, total, BUDGET);
  endtask

  // Checks of a loop that should be locked and trimmed
  task automatic check_locked(input string where);
    real low, high, dj;
    integer slips;
    check(LOCKED === 1'b1, {where, ": LOCKED"});
    check(CAL_FAIL === 1'b0 && LOL === 1'b0, {where, ": no CAL_FAIL or LOL"});
    low = plant.frequency(BAND, 0.20);
    high = plant.frequency(BAND, 0.45);
    check(target_ghz() > low && target_ghz() < high, {where, ": band reaches the target"});
    check(plant.v_c > 0.20 && plant.v_c < 0.45, {where, ": V_c inside the window"});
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
    $display("figures %s: band %0d pdac %0d sdly %0d trim %0d g %.3f dj_ps %.2f v_c %.3f", case_name,
             BAND, PDAC, SDLY, TRIM, plant.gain, dj, plant.v_c);
  endtask

  // Cold start from a latched ring
  task automatic cold_start(input string name, input integer nsel, input real t_scale,
                            input integer seed, input logic budgeted);
    begin_case(name, 1.0, t_scale, 0.0, seed);
    if (nsel != 7) write_register(4'd1, 8'(nsel));
    check(plant.latched, "ring latched until FORCE");
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks");
    if (LOCKED) begin
      log_states(lock_cycle);
      if (budgeted) check(lock_cycle <= LIMIT, $sformatf("cold start %0d cycles within %0d", lock_cycle, LIMIT));
      check_locked("cold start");
    end
    end_case();
  endtask

  // A target beyond the reach of the band kept by the count (DR-5)
  // Bands 12 % apart put the target 5 % above band 2's preset, past its 4 % reach, and band 2 is
  // still the nearest at the preset V_c.
  task automatic between_bands();
    integer first_band;
    begin_case("between_bands", 4.6875 / (5.0367 / 1.12 ** 2 * 1.05), 1.0, 0.12, 5);
    while (dut.state != 5 && cycle < 2000) @(posedge clk);
    #3;
    first_band = BAND;
    check(plant.frequency(first_band, 0.45) < target_ghz(), "band kept at first falls short of the target");
    wait_settled(4000);
    check(first_band != BAND, "ACQ stepped one band after its timeout");
    check_locked("after the band step");
    end_case();
  endtask

  // A target no band reaches
  task automatic out_of_range(input string name, input real f_scale, input real step);
    begin_case(name, f_scale, 1.0, step, 7);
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

  // Reference phase jump while locked, then relock
  task automatic phase_jump();
    logic [7:0] value;
    begin_case("phase_jump", 1.0, 1.0, 0.0, 11);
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
    begin_case("inj_force_off", 1.0, 1.0, 0.0, 13);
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

  // NDIV written while locked
  task automatic ndiv_write();
    begin_case("ndiv_write", 1.0, 1.0, 0.0, 17);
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

  // Manual codes, and a manual write while running
  task automatic manual_mode();
    logic [14:0] codes;
    begin_case("manual", 1.0, 1.0, 0.0, 23);
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks");
    codes = {BAND, PDAC, TRIM};
    write_register(4'd2, 8'd3);
    write_register(4'd6, 8'd5);
    write_register(4'd3, 8'd36);
    check(codes === {BAND, PDAC, TRIM} && LOCKED === 1'b1, "overrides unused in automatic mode");
    write_register(4'd0, 8'b0000_0011);
    check(dut.state == 3, "manual mode restarts from BAND");
    foreach (state_cycles[i]) state_cycles[i] = 0;
    lock_cycle = -1;
    wait_settled(1000);
    check(BAND == 5'd3 && PDAC == 4'd5 && TRIM == 6'd36, "written codes in use");
    check(state_cycles[4] == 0 && state_cycles[7] == 0 && state_cycles[8] == 0, "no GAIN, SDLY or TRIM");
    check_locked("manual codes");
    write_register(4'd2, 8'd2);
    check(dut.state == 3, "a manual BAND write restarts from BAND");
    lock_cycle = -1;
    wait_settled(1000);
    check(BAND == 5'd2 && LOCKED === 1'b1, "relocks in the written band");
    end_case();
  endtask

  // Writes to unmapped addresses and read-only fields
  logic [7:0]  earlier [16];
  logic [7:0]  later [16];
  logic [40:0] outputs;

  task automatic register_writes();
    logic [7:0] value;
    begin_case("registers", 1.0, 1.0, 0.0, 19);
    wait_settled(3000);
    check(LOCKED === 1'b1, "locks");
    for (int a = 0; a < 16; a++) begin
      read_register(a[3:0], value);
      earlier[a] = value;
    end
    outputs = {BAND, TRIM, SDLY, PDAC, NSEL, INJ_EN, SKIP, FORCE, GCALUP, GCALDN, CNT_EN, ACQ, PRESET,
               CP_EN, BIAS_EN, LOCKED, LOL, CAL_FAIL};
    for (int a = 8; a < 16; a++) write_register(a[3:0], 8'hff);
    write_register(4'd4, 8'hfd);
    write_register(4'd7, 8'hff);
    write_register(4'd2, 8'h05);
    write_register(4'd3, 8'h05);
    write_register(4'd6, 8'h05);
    wait_cycles(20);
    for (int a = 0; a < 16; a++) begin
      read_register(a[3:0], value);
      later[a] = value;
      check(later[a] === earlier[a], $sformatf("address %0d reads %02h, was %02h", a, later[a], earlier[a]));
      if (a >= 8) check(later[a] === 8'h00, $sformatf("unmapped address %0d reads 0", a));
    end
    check(outputs === {BAND, TRIM, SDLY, PDAC, NSEL, INJ_EN, SKIP, FORCE, GCALUP, GCALDN, CNT_EN, ACQ,
                       PRESET, CP_EN, BIAS_EN, LOCKED, LOL, CAL_FAIL}, "outputs unchanged");
    end_case();
  endtask

  // Cold starts at every N over three tuning gains and six seeds (+sweep, outside CI)
  task automatic sweep();
    for (int n = 0; n < 8; n++)
      for (int seed = 30; seed < 36; seed++) begin
        cold_start($sformatf("tt_n%0d_s%0d", 8 + n, seed), n, 1.0, seed, 1'b1);
        cold_start($sformatf("slow_n%0d_s%0d", 8 + n, seed), n, 0.19, seed, 1'b0);
        cold_start($sformatf("fast_n%0d_s%0d", 8 + n, seed), n, 1.85, seed, 1'b0);
      end
  endtask

  initial begin
    if ($test$plusargs("sweep")) begin
      sweep();
    end else begin
      cold_start("cold_n15", 7, 1.0, 1, 1'b1);
      cold_start("cold_n8", 0, 1.0, 2, 1'b1);
      cold_start("slow_kf", 7, 0.19, 3, 1'b0);
      cold_start("fast_kf", 7, 1.85, 4, 1'b0);
      between_bands();
      out_of_range("out_of_range", 0.6, 0.0);
      out_of_range("out_of_range_acq", 4.6875 / (5.0367 * 1.06), 0.12);
      phase_jump();
      force_off();
      ndiv_write();
      manual_mode();
      register_writes();
    end
    $display("cases_run = %0d", cases_run);
    $display("failures = %0d", total_failures);
    $finish;
  end

endmodule
