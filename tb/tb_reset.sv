// Reset test of mdll_ctrl

`timescale 1ps / 1fs

module tb_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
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

  integer unknown = 0;

  mdll_ctrl dut (.*);

  always #1600 clk = !clk;

  // Count unknown output bits, and rdata at every address
  task automatic count_unknown(input string when);
    logic [51:0] outputs;
    integer found;
    outputs = {BAND, TRIM, SDLY, PDAC, NSEL, INJ_EN, SKIP, FORCE, GCALUP, GCALDN, CNT_EN, ACQ,
               PRESET, CP_EN, BIAS_EN, LOCKED, LOL, CAL_FAIL, rdata};
    found = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) found = found + 1;
    for (int a = 0; a < 16; a++) begin
      addr = a[3:0];
      #1;
      foreach (rdata[i]) if ($isunknown(rdata[i])) found = found + 1;
    end
    addr = 4'd0;
    $display("%s: %0d unknown output bits", when, found);
    unknown = unknown + found;
  endtask

  initial begin
    #1000;
    rst_n = 1'b0;
    #1000;
    count_unknown("in reset before a clock");
    repeat (3) @(posedge clk);
    #100;
    count_unknown("in reset after 3 clocks");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #100;
    count_unknown("5 clocks after reset");
    repeat (40) @(posedge clk);
    #100;
    count_unknown("45 clocks after reset");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
