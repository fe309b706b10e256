`timescale 1ns / 1ps

module seq_tb;

  // CLOCK AND LIMITS
  localparam real    HALF_PERIOD = 500.0;   // ns, 1 MHz, so TINT 1 integrates for 1 ms
  localparam integer CYCLE_LIMIT = 100000;  // about twice what the sequences below take

  // The model's log slope at gain 1 is 2 N_SLOPE U_T ln10 A_SF (1 + GAIN_ERR), 126 mV a decade
  // with its default parameters. A rise of less than half that means that a sample or the
  // transfer came at the wrong time, while a refit of the parameters keeps a wide margin.
  localparam real MIN_DECADE_STEP = 0.060;  // V

  // The linear test frames integrate 180 pA more at DEC 2 than at DEC 3 for 20 us (16 cycles,
  // then the 4 of the signal sample) on 16.3 fF, 0.22 V on the node or 0.18 V at the output.
  // Half of it is required, for the same reason.
  localparam real MIN_LINEAR_STEP = 0.090;  // V

  // STIMULUS
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       test_en = 1'b0;
  logic       region = 1'b1;
  logic [3:0] tint = 4'd1;
  logic [1:0] gain = 2'd0;
  logic       osel = 1'b0;
  logic       wpos = 1'b0;
  real        i_photo = 1e-9;
  real        i_test = 0.0;
  real        v_log = 3.0;
  real        v_rst = 2.8;
  string      scenario = "power-up";

  logic       rst_px, rs, test, shs, shr, xs, az, xfer, win, wlo, done, bypass;
  logic [3:0] gsel;
  logic [1:0] dec;
  real        v_ph, v_out, v_out_sigma;
  logic       clipped;

  always #(HALF_PERIOD) clk = ~clk;

  amilog_seq sequencer (
    .CLK(clk), .RST_N(rst_n), .START(start), .TEST_EN(test_en), .REGION(region), .TINT(tint),
    .GAIN(gain), .OSEL(osel), .WPOS(wpos), .RST_PX(rst_px), .RS(rs), .TEST(test), .SHS(shs),
    .SHR(shr), .XS(xs), .AZ(az), .XFER(xfer), .GSEL(gsel), .WIN(win), .WLO(wlo), .DEC(dec),
    .DONE(done), .BYP(bypass)
  );

  amilog_column column (
    .i_photo(i_photo), .i_test(i_test), .v_log(v_log), .v_rst(v_rst), .RST_PX(rst_px), .RS(rs),
    .TEST(test), .SHS(shs), .SHR(shr), .XS(xs), .AZ(az), .XFER(xfer), .GSEL(gsel), .WIN(win),
    .WLO(wlo), .v_ph(v_ph), .v_out(v_out), .v_out_sigma(v_out_sigma), .clipped(clipped)
  );

  // TESTER
  // The tester sinks 20 pA x 10^(3 - DEC) through the test switch, 20 nA at DEC 0.
  always @(dec)
    case (dec)
      2'd0:    i_test = 20e-9;
      2'd1:    i_test = 2e-9;
      2'd2:    i_test = 200e-12;
      2'd3:    i_test = 20e-12;
      default: i_test = 0.0;
    endcase

  // CHECKS
  // Cycle checks are gathered over an interval (a frame, or the rest between frames). Each one
  // that was made in the interval counts once, with its first mismatch as the detail.
  localparam integer CHECKS = 22;
  localparam integer RST_PX_MATCH = 0, RS_MATCH = 1, TEST_MATCH = 2, SHS_MATCH = 3,
                     SHR_MATCH = 4, XS_MATCH = 5, AZ_MATCH = 6, XFER_MATCH = 7, DONE_MATCH = 8,
                     GSEL_MATCH = 9, WIN_MATCH = 10, DEC_MATCH = 11, REST_SWITCHES = 12,
                     XFER_ALONE = 13, GAP_BEFORE_XFER = 14, GAP_AFTER_XFER = 15,
                     SAMPLES_APART = 16, XS_WITH_SAMPLE = 17, TEST_WITH_RS = 18, KNOWN = 19,
                     WLO_MATCH = 20, BYPASS_RESET = 21;

  integer checks = 0;
  integer failures = 0;
  logic   interval_made [0:CHECKS-1];
  logic   interval_failed [0:CHECKS-1];
  string  interval_detail [0:CHECKS-1];

  function automatic string check_name(input integer index);
    case (index)
      RST_PX_MATCH:    check_name = "frame.RST_PX";
      RS_MATCH:        check_name = "frame.RS";
      TEST_MATCH:      check_name = "frame.TEST";
      SHS_MATCH:       check_name = "frame.SHS";
      SHR_MATCH:       check_name = "frame.SHR";
      XS_MATCH:        check_name = "frame.XS";
      AZ_MATCH:        check_name = "frame.AZ";
      XFER_MATCH:      check_name = "frame.XFER";
      DONE_MATCH:      check_name = "frame.DONE";
      GSEL_MATCH:      check_name = "frame.GSEL";
      WIN_MATCH:       check_name = "frame.WIN";
      DEC_MATCH:       check_name = "frame.DEC";
      REST_SWITCHES:   check_name = "rest.switches";
      XFER_ALONE:      check_name = "rule.xfer_alone";
      GAP_BEFORE_XFER: check_name = "rule.gap_before_xfer";
      GAP_AFTER_XFER:  check_name = "rule.gap_after_xfer";
      SAMPLES_APART:   check_name = "rule.samples_apart";
      XS_WITH_SAMPLE:  check_name = "rule.xs_with_sample";
      TEST_WITH_RS:    check_name = "rule.test_with_rs";
      KNOWN:           check_name = "rule.known";
      WLO_MATCH:       check_name = "frame.WLO";
      BYPASS_RESET:    check_name = "rule.bypass_in_reset";
      default:         check_name = "unnamed";
    endcase
  endfunction

  task automatic check(input string name, input logic passed, input string detail);
    checks = checks + 1;
    if (passed !== 1'b1) begin
      failures = failures + 1;
      $display("seq_tb: FAIL %s: %s", name, detail);
    end
  endtask

  task automatic mark(input integer index, input logic passed, input string detail);
    interval_made[index] = 1'b1;
    if (passed !== 1'b1 && !interval_failed[index]) begin
      interval_failed[index] = 1'b1;
      interval_detail[index] = detail;
    end
  endtask

  task automatic close_interval(input string label);
    integer index;
    for (index = 0; index < CHECKS; index = index + 1) begin
      if (interval_made[index])
        check(check_name(index), !interval_failed[index], {label, ", ", interval_detail[index]});
      interval_made[index] = 1'b0;
      interval_failed[index] = 1'b0;
      interval_detail[index] = "";
    end
  endtask

  initial
    for (int index = 0; index < CHECKS; index = index + 1) begin
      interval_made[index] = 1'b0;
      interval_failed[index] = 1'b0;
      interval_detail[index] = "";
    end

  // REFERENCE FRAMES
  // Built from the frame table alone. Cycle 0 of a frame follows the rising edge at which it
  // starts, and the registered outputs of cycle k are compared at the falling edge within it.
  typedef enum {REST, FRAME, FINISHED} stage_t;

  stage_t     stage = REST;
  integer     cycle = 0;
  integer     reset_length = 4;
  integer     integration_length = 1024;
  integer     frame_index = 0;
  integer     interval = 0;             // counts frames and rests, so the checker sees each change
  logic       sequence_test = 1'b0;
  logic       sequence_linear = 1'b0;
  logic       sequence_window = 1'b0;
  logic       sequence_low = 1'b0;          // WPOS taken when a normal sequence leaves idle
  logic       left_idle = 1'b0;         // the frame came from idle, so AZ is on from its cycle 0
  logic [3:0] frame_gsel = 4'b1111;
  logic [1:0] frame_dec = 2'd0;
  logic       frame_wlo = 1'b0;
  string      interval_label = "power-up, rest";

  function automatic logic [3:0] gain_code(input logic [1:0] code);
    case (code)
      2'd0:    gain_code = 4'b1111;
      2'd1:    gain_code = 4'b0111;
      2'd2:    gain_code = 4'b0011;
      default: gain_code = 4'b0001;
    endcase
  endfunction

  function automatic integer frame_length();
    frame_length = reset_length + integration_length + 21;
  endfunction

  function automatic string sequence_name();
    if (!sequence_test)
      sequence_name = "normal";
    else if (sequence_linear)
      sequence_name = "linear test";
    else
      sequence_name = "log test";
  endfunction

  task automatic enter_rest(input stage_t next, input string what);
    stage = next;
    interval = interval + 1;
    interval_label = {scenario, ", ", what};
  endtask

  task automatic begin_frame(input logic from_idle);
    integer periods;
    periods = (tint == 4'd0) ? 1 : tint;
    stage = FRAME;
    cycle = 0;
    left_idle = from_idle;
    reset_length = sequence_linear ? 1024 * periods : 4;
    integration_length = sequence_linear ? 16 * periods : 1024 * periods;
    frame_gsel = gain_code(gain);
    // A log test reads DEC 0, 1 and 2, then DEC 2 and 3 with the window a decade lower.
    if (sequence_linear)
      frame_dec = 2'd3 - frame_index[1:0];
    else if (frame_index >= 3)
      frame_dec = frame_index - 1;
    else
      frame_dec = frame_index[1:0];
    if (!sequence_test)
      frame_wlo = sequence_low;
    else
      frame_wlo = !sequence_linear && frame_index >= 3;
    interval = interval + 1;
    interval_label = $sformatf("%s, %s frame %0d (TINT %0d)", scenario, sequence_name(),
                               frame_index, tint);
    if (sequence_test)
      interval_label = $sformatf("%s, DEC %0d", interval_label, frame_dec);
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      if (stage != REST)
        enter_rest(REST, "reset");
    end else
      case (stage)
        REST:
          if (start) begin
            sequence_test = test_en;
            sequence_linear = test_en & ~region;
            sequence_window = osel;
            sequence_low = wpos;
            frame_index = 0;
            begin_frame(1'b1);
          end
        FINISHED:
          if (!start)
            enter_rest(REST, "rest after the test");
        FRAME: begin
          cycle = cycle + 1;
          if (cycle == frame_length()) begin
            if (!sequence_test && start) begin
              frame_index = frame_index + 1;
              begin_frame(1'b0);
            end else if (!sequence_test) begin
              enter_rest(REST, "rest");
            end else if (frame_index == (sequence_linear ? 1 : 4)) begin
              enter_rest(FINISHED, "finished test");
            end else begin
              frame_index = frame_index + 1;
              begin_frame(1'b0);
            end
          end
        end
      endcase

  function automatic string phase_name(input integer k);
    integer sampled;
    sampled = reset_length + integration_length;
    if (k < reset_length)
      phase_name = "reset";
    else if (k < sampled)
      phase_name = "integration";
    else if (k < sampled + 4)
      phase_name = "signal sample";
    else if (k == sampled + 4)
      phase_name = "gap after the signal sample";
    else if (k < sampled + 8)
      phase_name = "second reset";
    else if (k < sampled + 12)
      phase_name = "reset sample";
    else if (k < sampled + 16)
      phase_name = "auto-zero";
    else if (k == sampled + 16)
      phase_name = "gap before transfer";
    else
      phase_name = "transfer";
  endfunction

  // The filter bypass is held while RST_N is low and ends at the first clock edge after it.
  logic bypass_expected = 1'b1;

  always @(posedge clk or negedge rst_n)
    bypass_expected <= !rst_n;

  // COMPARISON
  logic       watching = 1'b0;
  integer     checked_interval = 0;
  string      checked_label = "power-up, rest";
  logic       xfer_before = 1'b0;
  logic       switches_before = 1'b0;
  logic       after_frame = 1'b0;         // first rest cycle after a frame

  task automatic compare_bit(input integer index, input logic actual, input logic expected,
                             input string where);
    mark(index, actual === expected,
         $sformatf("%s: %b, expected %b", where, actual, expected));
  endtask

  always @(negedge clk) if (watching) begin : compare
    integer sampled;
    string  where;
    logic   switches;
    logic [17:0] outputs;

    if (interval != checked_interval) begin
      close_interval(checked_label);
      after_frame = (stage != FRAME) && xfer_before;
      checked_interval = interval;
      checked_label = interval_label;
    end

    // $isunknown of a concatenation reads 1 in Icarus 13, so the reduction is used instead.
    outputs = {rst_px, rs, test, shs, shr, xs, az, xfer, gsel, win, wlo, dec, done, bypass};
    mark(KNOWN, (^outputs) !== 1'bx,
         $sformatf("at %.1f us: outputs %b", $realtime / 1000.0, outputs));

    if (stage == FRAME) begin
      sampled = reset_length + integration_length;
      where = $sformatf("cycle %0d (%s)", cycle, phase_name(cycle));
      compare_bit(RST_PX_MATCH, rst_px, cycle < reset_length || cycle >= sampled + 5, where);
      compare_bit(RS_MATCH, rs, 1'b1, where);
      compare_bit(TEST_MATCH, test, sequence_test, where);
      compare_bit(SHS_MATCH, shs, cycle >= sampled && cycle <= sampled + 3, where);
      compare_bit(SHR_MATCH, shr, cycle >= sampled + 8 && cycle <= sampled + 11, where);
      compare_bit(XS_MATCH, xs, (cycle >= sampled && cycle <= sampled + 2)
                                || (cycle >= sampled + 8 && cycle <= sampled + 10), where);
      compare_bit(AZ_MATCH, az, (cycle >= 1 || left_idle) && cycle <= sampled + 15, where);
      compare_bit(XFER_MATCH, xfer, cycle >= sampled + 17 && cycle <= sampled + 20, where);
      compare_bit(DONE_MATCH, done, cycle == sampled + 20, where);
      mark(GSEL_MATCH, gsel === frame_gsel,
           $sformatf("%s: %b, expected %b", where, gsel, frame_gsel));
      compare_bit(WIN_MATCH, win, sequence_window, where);
      compare_bit(WLO_MATCH, wlo, frame_wlo, where);
      if (sequence_test)
        mark(DEC_MATCH, dec === frame_dec,
             $sformatf("%s: %0d, expected %0d", where, dec, frame_dec));
    end else begin
      where = $sformatf("at %.1f us", $realtime / 1000.0);
      compare_bit(RST_PX_MATCH, rst_px, 1'b1, where);
      compare_bit(RS_MATCH, rs, 1'b0, where);
      compare_bit(TEST_MATCH, test, 1'b0, where);
      compare_bit(XFER_MATCH, xfer, 1'b0, where);
      compare_bit(DONE_MATCH, done, 1'b0, where);

      // At rest the sampling plates and AZ are closed, except in the gap after a transfer.
      if (!after_frame)
        mark(REST_SWITCHES, {shs, shr, xs, az} === 4'b1111,
             $sformatf("%s: SHS SHR XS AZ %b, expected 1111", where, {shs, shr, xs, az}));
      after_frame = 1'b0;
    end

    // Rules of the table that hold in every cycle
    where = $sformatf("at %.1f us", $realtime / 1000.0);
    mark(BYPASS_RESET, bypass === bypass_expected,
         $sformatf("%s: BYP %b, expected %b", where, bypass, bypass_expected));
    switches = shs | shr | xs | az;
    mark(XFER_ALONE, !(xfer && switches), {where, ": XFER with a sampling switch or AZ"});
    mark(GAP_BEFORE_XFER, !(xfer && !xfer_before && switches_before),
         {where, ": XFER closed with no open cycle after a sampling switch or AZ"});
    mark(GAP_AFTER_XFER, !(switches && xfer_before),
         {where, ": a sampling switch or AZ closed with no open cycle after XFER"});
    mark(SAMPLES_APART, !(rs && shs && shr), {where, ": SHS and SHR together in a frame"});
    mark(XS_WITH_SAMPLE, !(xs && !shs && !shr), {where, ": XS without SHS or SHR"});
    mark(TEST_WITH_RS, !(test && !rs), {where, ": TEST without RS"});
    xfer_before = xfer;
    switches_before = switches;
  end

  // WATCHDOG
  integer cycles = 0;

  always @(posedge clk) begin
    cycles = cycles + 1;
    if (cycles > CYCLE_LIMIT) begin
      $display("seq_tb: no end after %0d cycles in \"%s\"", CYCLE_LIMIT, scenario);
      $fatal(1);
    end
  end

  // STIMULUS TASKS
  // Inputs change at the falling edge and follow the reference, never the sequencer's outputs.
  task automatic wait_cycles(input integer count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_frame_cycle(input integer k);
    @(negedge clk);
    while (!(stage == FRAME && cycle == k))
      @(negedge clk);
  endtask

  task automatic wait_last_cycle();
    @(negedge clk);
    while (!(stage == FRAME && cycle == frame_length() - 1))
      @(negedge clk);
  endtask

  task automatic wait_stage(input stage_t wanted);
    @(negedge clk);
    while (stage != wanted)
      @(negedge clk);
  endtask

  // RST_N moves a quarter period after the falling edge, away from the comparison.
  task automatic pulse_reset(input integer count);
    #(HALF_PERIOD / 2.0);
    rst_n = 1'b0;
    wait_cycles(count);
    #(HALF_PERIOD / 2.0);
    rst_n = 1'b1;
  endtask

  task automatic begin_scenario(input string name, input logic test_mode, input logic log_region,
                                input logic [3:0] periods, input logic [1:0] code,
                                input logic window);
    scenario = name;
    test_en = test_mode;
    region = log_region;
    tint = periods;
    gain = code;
    osel = window;
    start = 1'b1;
    wait_frame_cycle(0);
  endtask

  // output in the DONE cycle of the frame running now
  task automatic frame_output(output real level, output logic limited);
    wait_last_cycle();
    level = v_out;
    limited = clipped;
  endtask

  // SEQUENCES
  real    light_current [0:3];
  real    level [0:4];
  logic   limited [0:4];
  integer index;

  initial begin
    light_current[0] = 20e-12;
    light_current[1] = 200e-12;
    light_current[2] = 2e-9;
    light_current[3] = 20e-9;

    wait_cycles(3);
    watching = 1'b1;
    pulse_reset(3);
    wait_cycles(5);

    // Normal frames with START held, the window in its lower position. GAIN moves in frame 0,
    // and TEST_EN, REGION, OSEL and WPOS in frame 1, none of which may reach the frame running.
    // START falls in frame 2, the last.
    wpos = 1'b1;
    begin_scenario("normal frames, START held", 1'b0, 1'b1, 4'd1, 2'd1, 1'b1);
    wait_cycles(500);
    gain = 2'd2;
    wait_frame_cycle(300);
    test_en = 1'b1;
    region = 1'b0;
    osel = 1'b0;
    wpos = 1'b0;
    wait_frame_cycle(0);
    wait_frame_cycle(700);
    start = 1'b0;
    wait_stage(REST);
    test_en = 1'b0;
    region = 1'b1;
    wait_cycles(10);

    // START dropped and raised within frame 0, so frame 1 follows, then dropped for good
    begin_scenario("START dropped and raised in a frame", 1'b0, 1'b1, 4'd1, 2'd0, 1'b0);
    wait_frame_cycle(100);
    start = 1'b0;
    wait_frame_cycle(200);
    start = 1'b1;
    wait_frame_cycle(0);
    wait_frame_cycle(10);
    start = 1'b0;
    wait_stage(REST);
    wait_cycles(10);

    // START low only at the frame's last edge: one idle cycle, then a new frame from idle
    begin_scenario("START low for one edge", 1'b0, 1'b1, 4'd1, 2'd3, 1'b1);
    wait_last_cycle();
    start = 1'b0;
    wait_cycles(1);
    start = 1'b1;
    wait_frame_cycle(0);
    start = 1'b0;
    wait_stage(REST);
    wait_cycles(10);

    // integration lengths at the ends of TINT
    begin_scenario("normal frame, TINT 0", 1'b0, 1'b1, 4'd0, 2'd2, 1'b0);
    start = 1'b0;
    wait_stage(REST);
    wait_cycles(5);
    begin_scenario("normal frame, TINT 15", 1'b0, 1'b1, 4'd15, 2'd3, 1'b1);
    start = 1'b0;
    wait_stage(REST);
    wait_cycles(5);

    // Reset in the middle of a frame, then a whole frame
    begin_scenario("reset in a frame", 1'b0, 1'b1, 4'd1, 2'd1, 1'b1);
    wait_frame_cycle(600);
    pulse_reset(3);
    wait_frame_cycle(0);
    start = 1'b0;
    wait_stage(REST);
    wait_cycles(5);

    // Log test with START held: five frames, then FINISHED while START stays high. TEST_EN,
    // REGION, OSEL and WPOS move in frame 0 and must not reach the sequence.
    v_log = 3.0;
    i_photo = 0.0;
    begin_scenario("log test, START held", 1'b1, 1'b1, 4'd1, 2'd0, 1'b0);
    test_en = 1'b0;
    region = 1'b0;
    osel = 1'b1;
    wpos = 1'b1;
    for (index = 0; index < 5; index = index + 1)
      frame_output(level[index], limited[index]);
    wait_stage(FINISHED);
    wait_cycles(200);
    start = 1'b0;
    wait_stage(REST);
    wait_cycles(10);

    // The tester's decades fall from 20 nA at DEC 0. Frames 2 and 3 read the same decade, and
    // with the window off the lower position must not move the output.
    wpos = 1'b0;
    for (index = 1; index < 5; index = index + 1)
      if (index == 3)
        check("test_log.common_decade", level[3] - level[2] < 0.005 && level[2] - level[3] < 0.005,
              $sformatf("DEC 2 twice: output %.4f V, then %.4f V", level[2], level[3]));
      else
        check("test_log.falling", level[index - 1] - level[index] >= MIN_DECADE_STEP,
              $sformatf("frames %0d to %0d: output %.4f V to %.4f V", index - 1, index,
                        level[index - 1], level[index]));

    // Linear test, START dropped in frame 0 and raised in frame 1: it runs to its end and waits
    v_log = 2.4;
    begin_scenario("linear test, START dropped and raised", 1'b1, 1'b0, 4'd1, 2'd0, 1'b1);
    wait_frame_cycle(500);
    start = 1'b0;
    frame_output(level[0], limited[0]);
    wait_frame_cycle(100);
    start = 1'b1;
    frame_output(level[1], limited[1]);
    wait_stage(FINISHED);
    wait_cycles(50);
    start = 1'b0;
    wait_stage(REST);
    wait_cycles(10);

    check("test_linear.rising", level[1] - level[0] >= MIN_LINEAR_STEP,
          $sformatf("output %.4f V at DEC 3 (20 pA), %.4f V at DEC 2 (200 pA)", level[0],
                    level[1]));

    // Short test sequences with START dropped at once: they still run to their end
    begin_scenario("linear test, TINT 0, START dropped", 1'b1, 1'b0, 4'd0, 2'd1, 1'b0);
    start = 1'b0;
    wait_stage(REST);
    wait_cycles(5);
    v_log = 3.0;
    // GAIN moves in frame 1 of the log test, and frames 2 to 4 must take it.
    begin_scenario("log test, TINT 2, START dropped", 1'b1, 1'b1, 4'd2, 2'd2, 1'b1);
    start = 1'b0;
    wait_frame_cycle(0);
    wait_frame_cycle(1000);
    gain = 2'd1;
    wait_stage(REST);
    wait_cycles(5);

    // Output against light, normal frames at gain 1, V_LOG 3.0 V and TINT 1
    for (index = 0; index < 4; index = index + 1) begin
      i_photo = light_current[index];
      begin_scenario($sformatf("light %.0e A", light_current[index]), 1'b0, 1'b1, 4'd1, 2'd0,
                     1'b0);
      start = 1'b0;
      frame_output(level[index], limited[index]);
      wait_stage(REST);
      wait_cycles(5);
      check("light.unclipped", !limited[index],
            $sformatf("%.0e A: output %.4f V taken as clipped", light_current[index],
                      level[index]));
    end
    for (index = 1; index < 4; index = index + 1)
      check("light.rising", level[index] - level[index - 1] >= MIN_DECADE_STEP,
            $sformatf("%.0e A to %.0e A: output %.4f V to %.4f V", light_current[index - 1],
                      light_current[index], level[index - 1], level[index]));

    close_interval(checked_label);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
