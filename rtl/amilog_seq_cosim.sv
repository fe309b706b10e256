// Two-vector wrapper of amilog_seq for the ngspice d_cosim bridge.

`timescale 1ns / 1ps

module amilog_seq_cosim (
  input  logic [11:0] stimulus,  // CLK at the top, as listed first on the d_cosim instance
  output logic [15:0] response   // RST_PX at the top
);

  logic [3:0] gsel;
  logic [1:0] dec;
  logic       rst_px, shs, shr, xs, az;

  amilog_seq sequencer (
    .CLK     (stimulus[11]),
    .RST_N   (stimulus[10]),
    .START   (stimulus[9]),
    .TEST_EN (stimulus[8]),
    .REGION  (stimulus[7]),
    .OSEL    (stimulus[6]),
    .GAIN    ({stimulus[4], stimulus[5]}),
    .TINT    ({stimulus[0], stimulus[1], stimulus[2], stimulus[3]}),
    .RST_PX  (rst_px),
    .RS      (response[14]),
    .TEST    (response[13]),
    .SHS     (shs),
    .SHR     (shr),
    .XS      (xs),
    .AZ      (az),
    .XFER    (response[8]),
    .GSEL    (gsel),
    .WIN     (response[3]),
    .DEC     (dec),
    .DONE    (response[0])
  );

  // The switches that are closed at rest leave inverted, so the simulator's operating point,
  // taken while every co-simulated output is still 0, already sees the rest state.
  assign response[15]    = ~rst_px;
  assign response[12:9]  = ~{shs, shr, xs, az};

  // Bit order follows the subcircuit ports: G0 G1 G2 G3, then DEC0 DEC1.
  assign response[7:4] = {gsel[0], gsel[1], gsel[2], gsel[3]};
  assign response[2:1] = {dec[0], dec[1]};

endmodule
