// Two-vector wrapper of amilog_seq for the ngspice d_cosim bridge.

`timescale 1ns / 1ps

module amilog_seq_cosim (
  input  logic [12:0] stimulus,  // CLK at the top, as listed first on the d_cosim instance
  output logic [17:0] response   // RST_PX at the top
);

  logic [3:0] gsel;
  logic [1:0] dec;
  logic       rst_px, shs, shr, xs, az, byp;

  amilog_seq sequencer (
    .CLK     (stimulus[12]),
    .RST_N   (stimulus[11]),
    .START   (stimulus[10]),
    .TEST_EN (stimulus[9]),
    .REGION  (stimulus[8]),
    .OSEL    (stimulus[7]),
    .WPOS    (stimulus[6]),
    .GAIN    ({stimulus[4], stimulus[5]}),
    .TINT    ({stimulus[0], stimulus[1], stimulus[2], stimulus[3]}),
    .RST_PX  (rst_px),
    .RS      (response[16]),
    .TEST    (response[15]),
    .SHS     (shs),
    .SHR     (shr),
    .XS      (xs),
    .AZ      (az),
    .XFER    (response[10]),
    .GSEL    (gsel),
    .WIN     (response[5]),
    .WLO     (response[4]),
    .DEC     (dec),
    .DONE    (response[1]),
    .BYP     (byp)
  );

  // The outputs that are high at rest or in reset leave inverted, so the simulator's operating
  // point, taken while every co-simulated output is still 0, already sees that state.
  assign response[17]    = ~rst_px;
  assign response[14:11] = ~{shs, shr, xs, az};
  assign response[0]     = ~byp;

  // Bit order follows the subcircuit ports: G0 G1 G2 G3, then DEC0 DEC1.
  assign response[9:6] = {gsel[0], gsel[1], gsel[2], gsel[3]};
  assign response[3:2] = {dec[0], dec[1]};

endmodule
