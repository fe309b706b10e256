// Frames of the sequencer around the column model, one for each line of a frame plan.

`timescale 1ns / 1ps

module model_tb;

  // PLAN
  // Each line of +plan= is "tint clock_ns v_log current gain"; each frame prints one line of
  // results to +out=. The model's parameters come from +define+FITTED with model_params.svh.
  string plan_path, out_path;
  integer plan, out, fields;
  integer tint_value, gain_value;
  real clock_ns, vlog_value, current_value;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [3:0] tint = 4'd1;
  logic [1:0] gain = 2'd0;
  real        i_photo = 0.0;
  real        v_log = 3.0;
  real        half_period = 500.0;

  logic       rst_px, rs, test, shs, shr, xs, az, xfer, win, wlo, done, bypass;
  logic [3:0] gsel;
  logic [1:0] dec;
  real        v_ph, v_out, v_out_sigma, v_ph_sampled;
  logic       clipped;

  always #(half_period) clk = ~clk;

  amilog_seq sequencer (
    .CLK(clk), .RST_N(rst_n), .START(start), .TEST_EN(1'b0), .REGION(1'b1), .TINT(tint),
    .GAIN(gain), .OSEL(1'b0), .WPOS(1'b0), .RST_PX(rst_px), .RS(rs), .TEST(test), .SHS(shs),
    .SHR(shr), .XS(xs), .AZ(az), .XFER(xfer), .GSEL(gsel), .WIN(win), .WLO(wlo), .DEC(dec),
    .DONE(done), .BYP(bypass)
  );

`ifdef FITTED
  amilog_column #(
`include "model_params.svh"
  ) column (
`else
  amilog_column column (
`endif
    .i_photo(i_photo), .i_test(0.0), .v_log(v_log), .v_rst(2.8), .RST_PX(rst_px), .RS(rs),
    .TEST(test), .SHS(shs), .SHR(shr), .XS(xs), .AZ(az), .XFER(xfer), .GSEL(gsel), .WIN(win),
    .WLO(wlo), .v_ph(v_ph), .v_out(v_out), .v_out_sigma(v_out_sigma), .clipped(clipped)
  );

  // node level as the signal sample starts, the moment the dark pixel is judged at
  always @(posedge shs)
    if (rs)
      v_ph_sampled = v_ph;

  initial begin
    if (!$value$plusargs("plan=%s", plan_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("model_tb: needs +plan= and +out=");
      $fatal(1);
    end
    plan = $fopen(plan_path, "r");
    out = $fopen(out_path, "w");
    if (plan == 0 || out == 0) begin
      $display("model_tb: cannot open %s or %s", plan_path, out_path);
      $fatal(1);
    end
    $fdisplay(out, "tint clock_ns v_log current gain v_ph_sample v_out v_out_sigma clipped");

    repeat (4) @(posedge clk);
    rst_n = 1'b1;

    // FRAMES
    // START is held until the frame leaves idle, then dropped, so the sequencer stops after it.
    while (!$feof(plan)) begin
      fields = $fscanf(plan, "%d %f %f %e %d\n", tint_value, clock_ns, vlog_value, current_value,
                       gain_value);
      if (fields != 5) begin
        $display("model_tb: unreadable plan line (%0d fields)", fields);
        $fatal(1);
      end
      @(negedge clk);
      half_period = clock_ns / 2.0;
      tint = tint_value[3:0];
      gain = gain_value - 1;
      v_log = vlog_value;
      i_photo = current_value;
      start = 1'b1;
      @(posedge rs);
      @(negedge clk);
      start = 1'b0;
      @(posedge done);
      @(negedge done);
      $fdisplay(out, "%0d %.6f %.4f %.6e %0d %.9f %.9f %.9e %0d", tint_value, clock_ns, vlog_value,
                current_value, gain_value, v_ph_sampled, v_out, v_out_sigma, clipped);
      repeat (4) @(posedge clk);
    end
    $fclose(out);
    $finish;
  end

endmodule
