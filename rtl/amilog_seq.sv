// Frame sequencer of the AMILOG column, including the production test sequences.

`timescale 1ns / 1ps

// FRAME LENGTH
// A frame starts on the rising CLK edge at which START is seen high in idle (cycle 0)
// and ends with DONE in its last cycle. T is TINT, with 0 taken as 1. R is the reset
// length and N the integration length, in cycles.
//
//   frame            R         N         length
//   normal           4         1024 T    1024 T + 25
//   test, log        4         1024 T    1024 T + 25
//   test, linear     1024 T    16 T      1040 T + 21
//
// Phases within a frame, by first cycle:
//
//   RST_PX, RS                0          R cycles, RS to the end of the frame
//   integration               R          N cycles
//   SHS, XS                   R + N      3 cycles, then SHS alone for 1
//   gap                       R + N + 4
//   second reset              R + N + 5  to the next frame's integration
//   SHR, XS                   R + N + 8  3 cycles, then SHR alone for 1
//   AZ                        1          to R + N + 15 (from 0 when the frame leaves idle)
//   gap                       R + N + 16
//   XFER                      R + N + 17 4 cycles, DONE at R + N + 20
//
// A log test is five frames back to back: DEC 0, 1 and 2 with the window in its upper
// position, then DEC 2 and 3 with it one decade lower (WLO), so each position spans two
// decades and the 200 pA decade is read in both. A linear test is two frames (DEC 3, 2).
// Normal frames follow each other while START stays high, with the window position WPOS.
//
// BYP is asserted while RST_N holds the sequencer in reset and drops at the first clock
// after it, so the bias filters charge through their bypass at power-up.

module amilog_seq (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       START,
  input  logic       TEST_EN,
  input  logic       REGION,   // 0 linear frames, 1 log decades
  input  logic [3:0] TINT,
  input  logic [1:0] GAIN,     // gain - 1
  input  logic       OSEL,
  input  logic       WPOS,     // window position of normal frames, 1 one decade lower
  output logic       RST_PX,
  output logic       RS,
  output logic       TEST,
  output logic       SHS,
  output logic       SHR,
  output logic       XS,
  output logic       AZ,
  output logic       XFER,
  output logic [3:0] GSEL,
  output logic       WIN,
  output logic       WLO,
  output logic [1:0] DEC,
  output logic       DONE,
  output logic       BYP
);

  typedef enum logic [3:0] {
    IDLE,
    RESET,
    INTEGRATE,
    SAMPLE_SIGNAL,
    RESET_AGAIN,
    SAMPLE_RESET,
    AUTOZERO,
    TRANSFER,
    FINISHED
  } phase_t;

  phase_t      phase, phase_next;
  logic [15:0] count, count_next;    // cycles left in the phase, minus one
  logic [3:0]  periods, periods_next;
  logic [2:0]  frame, frame_next;
  logic        test_mode, test_mode_next;
  logic        linear, linear_next;
  logic        begin_frame;

  // SEQUENCE MODE
  // The mode is taken from the inputs in the cycle that leaves idle, and held to the end.
  always_comb begin
    if (phase == IDLE) begin
      test_mode_next = TEST_EN;
      linear_next    = TEST_EN & ~REGION;
    end else begin
      test_mode_next = test_mode;
      linear_next    = linear;
    end
  end

  assign periods_next = (TINT == 4'd0) ? 4'd1 : TINT;

  // PHASE SEQUENCE
  always_comb begin
    phase_next  = phase;
    count_next  = count - 16'd1;
    frame_next  = frame;
    begin_frame = 1'b0;

    case (phase)
      IDLE: begin
        count_next = '0;
        if (START) begin
          begin_frame = 1'b1;
          frame_next  = 3'd0;
        end
      end

      RESET:
        if (count == '0) begin
          phase_next = INTEGRATE;
          count_next = linear ? {8'd0, periods, 4'd0} - 16'd1
                              : {2'd0, periods, 10'd0} - 16'd1;
        end

      INTEGRATE:
        if (count == '0) begin
          phase_next = SAMPLE_SIGNAL;
          count_next = 16'd4;
        end

      SAMPLE_SIGNAL:
        if (count == '0) begin
          phase_next = RESET_AGAIN;
          count_next = 16'd2;
        end

      RESET_AGAIN:
        if (count == '0) begin
          phase_next = SAMPLE_RESET;
          count_next = 16'd3;
        end

      SAMPLE_RESET:
        if (count == '0) begin
          phase_next = AUTOZERO;
          count_next = 16'd4;
        end

      AUTOZERO:
        if (count == '0) begin
          phase_next = TRANSFER;
          count_next = 16'd3;
        end

      TRANSFER:
        if (count == '0) begin
          if (!test_mode) begin
            if (START)
              begin_frame = 1'b1;
            else
              phase_next = IDLE;
          end else if (frame == (linear ? 3'd1 : 3'd4)) begin
            phase_next = FINISHED;
          end else begin
            begin_frame = 1'b1;
            frame_next  = frame + 3'd1;
          end
        end

      FINISHED: begin
        count_next = '0;
        if (!START)
          phase_next = IDLE;
      end

      default: begin
        phase_next = IDLE;
        count_next = '0;
      end
    endcase

    // The linear hold keeps the pixel in reset while the test line settles at the new current.
    // The line idles below its test level and is pulled up by the reset pixel's test switch, whose
    // time constant is 0.35 ms at 20 pA, hence 1024 cycles a TINT unit.
    if (begin_frame) begin
      phase_next = RESET;
      count_next = linear_next ? {2'd0, periods_next, 10'd0} - 16'd1 : 16'd3;
    end
  end

  // OUTPUT DECODE
  // Outputs are decoded from the next state and registered, so no switch sees a decoder glitch.
  logic rst_px_next, rs_next, test_next, shs_next, shr_next, xs_next, az_next, xfer_next, done_next;

  always_comb begin
    rst_px_next = 1'b0;
    shs_next    = 1'b0;
    shr_next    = 1'b0;
    xs_next     = 1'b0;
    az_next     = 1'b0;
    xfer_next   = 1'b0;
    done_next   = 1'b0;

    case (phase_next)
      // At rest every sampling plate and the auto-zero switch are closed, so no capacitor floats.
      // They close one cycle after XFER has opened, because the two sides must never overlap, and
      // stay closed when FINISHED gives way to idle.
      IDLE, FINISHED: begin
        rst_px_next = 1'b1;
        if (phase != TRANSFER) begin
          shs_next = 1'b1;
          shr_next = 1'b1;
          xs_next  = 1'b1;
          az_next  = 1'b1;
        end
      end
      // The amplifier stays in auto-zero through the frame, so its input is never left floating
      // for a whole integration; after a transfer it waits one cycle before closing again.
      RESET: begin
        rst_px_next = 1'b1;
        az_next     = (phase != TRANSFER);
      end
      INTEGRATE:
        az_next = 1'b1;
      SAMPLE_SIGNAL: begin
        shs_next = (count_next != '0);
        xs_next  = (count_next >= 16'd2);
        az_next  = 1'b1;
      end
      // The reset level is sampled with the reset still on, because at high light a released
      // pixel falls to its log level within a microsecond and the difference would vanish. The
      // pixel then stays in reset until the next integration starts.
      RESET_AGAIN: begin
        rst_px_next = 1'b1;
        az_next     = 1'b1;
      end
      SAMPLE_RESET: begin
        rst_px_next = 1'b1;
        shr_next    = 1'b1;
        xs_next     = (count_next != '0);
        az_next     = 1'b1;
      end
      AUTOZERO: begin
        rst_px_next = 1'b1;
        az_next     = (count_next != '0);
      end
      TRANSFER: begin
        rst_px_next = 1'b1;
        xfer_next   = 1'b1;
        done_next   = (count_next == '0);
      end
      default:
        rst_px_next = 1'b1;
    endcase

    // RS stays on through the frame, so the column line is always driven by the pixel and
    // its edges fall in reset, where PH is held (a line left at ground stalled the simulator).
    rs_next   = (phase_next != IDLE) && (phase_next != FINISHED);
    test_next = test_mode_next && rs_next;
  end

  // STATE REGISTERS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase     <= IDLE;
      count     <= '0;
      periods   <= 4'd1;
      frame     <= 3'd0;
      test_mode <= 1'b0;
      linear    <= 1'b0;
    end else begin
      phase     <= phase_next;
      count     <= count_next;
      frame     <= frame_next;
      test_mode <= test_mode_next;
      linear    <= linear_next;
      if (begin_frame)
        periods <= periods_next;
    end
  end

  // OUTPUT REGISTERS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      RST_PX <= 1'b1;
      RS     <= 1'b0;
      TEST   <= 1'b0;
      SHS    <= 1'b1;
      SHR    <= 1'b1;
      XS     <= 1'b1;
      AZ     <= 1'b1;
      XFER   <= 1'b0;
      DONE   <= 1'b0;
      GSEL   <= 4'b1111;
      WIN    <= 1'b0;
      WLO    <= 1'b0;
      DEC    <= 2'd0;
    end else begin
      RST_PX <= rst_px_next;
      RS     <= rs_next;
      TEST   <= test_next;
      SHS    <= shs_next;
      SHR    <= shr_next;
      XS     <= xs_next;
      AZ     <= az_next;
      XFER   <= xfer_next;
      DONE   <= done_next;

      // Window and gain are held for a whole sequence or frame. The window moves one decade
      // lower at the fourth frame of a log test, on the edge at which the third frame's
      // transfer ends.
      if (phase == IDLE && START)
        WIN <= OSEL;
      if (begin_frame) begin
        case (GAIN)
          2'd0: GSEL <= 4'b1111;
          2'd1: GSEL <= 4'b0111;
          2'd2: GSEL <= 4'b0011;
          default: GSEL <= 4'b0001;
        endcase
        if (!test_mode_next) begin
          DEC <= 2'd0;
          if (phase == IDLE)
            WLO <= WPOS;
        end else if (linear_next) begin
          DEC <= ~frame_next[1:0];
          WLO <= 1'b0;
        end else begin
          case (frame_next)
            3'd0:       DEC <= 2'd0;
            3'd1:       DEC <= 2'd1;
            3'd2, 3'd3: DEC <= 2'd2;
            default:    DEC <= 2'd3;
          endcase
          WLO <= (frame_next >= 3'd3);
        end
      end
    end
  end

  // FILTER BYPASS
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      BYP <= 1'b1;
    else
      BYP <= 1'b0;

endmodule
