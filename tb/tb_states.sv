// Unused state codes of mdll_ctrl

`timescale 1ps / 1fs

module tb_states;

  import mdll_ctrl_states::*;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       DIV = 1'b0, EARLY = 1'b0, SLIP = 1'b0, CARRY = 1'b0;
  logic [3:0] Q = 4'd0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;

  logic [4:0] BAND, SDLY;
  logic [5:0] TRIM;
  logic [3:0] PDAC;
  logic [2:0] NSEL;
  logic       INJ_EN, SKIP, FORCE, GCALUP, GCALDN, CNT_EN, ACQ, PRESET, CP_EN, BIAS_EN;
  logic       LOCKED, LOL, CAL_FAIL;
  logic [7:0] rdata;

  integer passes = 0, fails = 0;
  state_t     unused_code;

  mdll_ctrl dut (.*);

  always #1600 clk = !clk;

  task automatic check(input logic ok, input string what);
    if (ok) begin
      passes = passes + 1;
    end else begin
      fails = fails + 1;
      $display("FAIL unused_states: %s (state %0d)", what, dut.state);
    end
  endtask

  // Put the sequencer in an unused code for one edge
  // The force is released before the edge, so the variable keeps the code until the logic
  // assigns it.
  task automatic visit(input logic [3:0] code);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (60) @(posedge clk);
    @(negedge clk);
    check(dut.state == 4'd3, $sformatf("band search running before code %0d", code));
    unused_code = state_t'(code);
    force dut.state = unused_code;
    #1;
    release dut.state;
    check(dut.state == code, $sformatf("state holds code %0d after the release", code));
    @(posedge clk);
    #1;
    check(dut.state == 4'd12, $sformatf("code %0d goes to FAIL at the next edge", code));
    check(CAL_FAIL === 1'b1, $sformatf("CAL_FAIL set from code %0d", code));
    repeat (3) @(posedge clk);
    #1;
    check(dut.state == 4'd12 && INJ_EN === 1'b0 && CP_EN === 1'b0 && PRESET === 1'b1 && ACQ === 1'b1,
          $sformatf("parked in FAIL after code %0d", code));
  endtask

  initial begin
    $display("case unused_states: start");
    visit(4'd14);
    visit(4'd15);
    $display("case unused_states: %0d passed, %0d failed", passes, fails);
    $display("cases_run = 1");
    $display("listed_misses = 0");
    $display("failures = %0d", fails);
    $finish;
  end

endmodule
