`timescale 1ns / 1ps

module seq_reset;

  localparam real    HALF_PERIOD = 50.0;  // ns, 10 MHz
  localparam integer CYCLE_LIMIT = 5000;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       test_en = 1'bx;
  logic       region = 1'bx;
  logic [3:0] tint = 4'bx;
  logic [1:0] gain = 2'bx;
  logic       osel = 1'bx;
  logic       wpos = 1'bx;

  logic       rst_px, rs, test, shs, shr, xs, az, xfer, win, wlo, done, bypass;
  logic [3:0] gsel;
  logic [1:0] dec;
  logic [17:0] outputs;

  amilog_seq sequencer (
    .CLK(clk), .RST_N(rst_n), .START(start), .TEST_EN(test_en), .REGION(region), .TINT(tint),
    .GAIN(gain), .OSEL(osel), .WPOS(wpos), .RST_PX(rst_px), .RS(rs), .TEST(test), .SHS(shs),
    .SHR(shr), .XS(xs), .AZ(az), .XFER(xfer), .GSEL(gsel), .WIN(win), .WLO(wlo), .DEC(dec),
    .DONE(done), .BYP(bypass)
  );

  assign outputs = {rst_px, rs, test, shs, shr, xs, az, xfer, gsel, win, wlo, dec, done, bypass};

  // COUNT
  integer unknown_outputs = 0;
  integer instants = 0;

  task automatic count_unknown(input string instant);
    integer bit_index, unknown;
    unknown = 0;
    for (bit_index = 0; bit_index < 18; bit_index = bit_index + 1)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown = unknown + 1;
    instants = instants + 1;
    unknown_outputs = unknown_outputs + unknown;
    if (unknown != 0)
      $display("seq_reset: %0d unknown at %s (%.0f ns), %s %b", unknown, instant, $realtime,
               "RST_PX RS TEST SHS SHR XS AZ XFER GSEL WIN WLO DEC DONE BYP", outputs);
  endtask

  // CLOCK
  logic   running = 1'b0;
  integer cycles = 0;

  always begin
    wait (running);
    clk = 1'b0;
    while (running) begin
      #(HALF_PERIOD) clk = 1'b1;
      cycles = cycles + 1;
      if (cycles > CYCLE_LIMIT) begin
        $display("seq_reset: no end after %0d cycles", CYCLE_LIMIT);
        $fatal(1);
      end
      #(HALF_PERIOD) clk = 1'b0;
    end
  end

  // Outputs are read just before each rising edge, where they have settled from the last one.
  task automatic count_cycles(input integer count, input string instant);
    integer index;
    for (index = 0; index < count; index = index + 1) begin
      @(posedge clk);
      #(HALF_PERIOD * 1.8);
      count_unknown($sformatf("%s, cycle %0d", instant, index));
    end
  endtask

  task automatic scramble_inputs();
    start = 1'bx;
    test_en = 1'bx;
    region = 1'bx;
    tint = 4'bx;
    gain = 2'bx;
    osel = 1'bx;
    wpos = 1'bx;
  endtask

  initial begin
    // RESET WITH NO CLOCK
    #10 rst_n = 1'b0;
    #10 count_unknown("reset, clock unknown");

    // RESET WITH THE CLOCK RUNNING
    #80 running = 1'b1;
    count_cycles(4, "reset, inputs unknown");

    // RELEASE
    // START is low from a cycle before the release, because it is the one input read in idle.
    // An unknown START would be taken as low by the simulator's if and prove nothing. The
    // mode, TINT, GAIN, OSEL and WPOS stay unknown through the release, since they are only
    // taken when a frame starts.
    @(posedge clk);
    #(HALF_PERIOD / 2.0) start = 1'b0;
    @(posedge clk);
    #(HALF_PERIOD) rst_n = 1'b1;
    count_cycles(6, "released, mode inputs unknown");

    // A NORMAL FRAME AND A LINEAR TEST
    test_en = 1'b0;
    region = 1'b1;
    tint = 4'd0;
    gain = 2'd2;
    osel = 1'b1;
    wpos = 1'b1;
    start = 1'b1;
    count_cycles(2, "normal frame");
    start = 1'b0;
    count_cycles(1060, "normal frame");
    test_en = 1'b1;
    region = 1'b0;
    start = 1'b1;
    count_cycles(2, "linear test");
    start = 1'b0;
    count_cycles(2140, "linear test");

    // RESET IN A FRAME
    // Reset is applied in the integration of a frame, and every input becomes unknown with it.
    test_en = 1'b0;
    start = 1'b1;
    count_cycles(300, "frame before the second reset");
    @(negedge clk);
    rst_n = 1'b0;
    scramble_inputs();
    #1 count_unknown("second reset applied");
    count_cycles(4, "second reset, inputs unknown");
    start = 1'b0;
    @(posedge clk);
    #(HALF_PERIOD) rst_n = 1'b1;
    count_cycles(6, "released again, mode inputs unknown");

    $display("instants = %0d", instants);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
