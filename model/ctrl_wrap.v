// Co-simulation wrapper of mdll_ctrl

// The shim that vlnggen builds reads an output bit as 1 << i in a 32-bit int, so no output
// port may be wider than 32 bits, and the outputs are split in two.
module ctrl_wrap(in, out, readout);
  input  wire [22:0] in;
  output wire [29:0] out;
  output wire [13:0] readout;

  mdll_ctrl control (
    .clk      (in[22]),
    .rst_n    (in[21]),
    .CARRY    (in[20]),
    .DIV      (in[19]),
    .EARLY    (in[18]),
    .SLIP     (in[17]),
    .Q        (in[16:13]),
    .we       (in[12]),
    .addr     (in[11:8]),
    .wdata    (in[7:0]),
    .LOCKED   (out[29]),
    .LOL      (out[28]),
    .CAL_FAIL (out[27]),
    .BIAS_EN  (out[26]),
    .FORCE    (out[25]),
    .PRESET   (out[24]),
    .ACQ      (out[23]),
    .CP_EN    (out[22]),
    .INJ_EN   (out[21]),
    .SKIP     (out[20]),
    .GCALUP   (out[19]),
    .GCALDN   (out[18]),
    .CNT_EN   (out[17]),
    .NSEL     (out[16:14]),
    .BAND     (out[13:9]),
    .PDAC     (out[8:5]),
    .SDLY     (out[4:0]),
    .TRIM     (readout[13:8]),
    .rdata    (readout[7:0])
  );
endmodule
