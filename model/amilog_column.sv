// Real-number model of the AMILOG column, from the photodiode node to the ADC load.

`timescale 1ns / 1ps

module amilog_column #(
  // CORNER
  parameter real TEMP_C     = 27.0,
  parameter real VDD        = 3.3,

  // PHOTODIODE NODE
  parameter real C_PD       = 10e-15,   // photodiode junction, F
  parameter real C_PIXEL    = 6.3e-15,  // pixel devices on PH at 2.5 V, F
  parameter real C_SLOPE    = 0.0,      // change of C_PIXEL with the node level, F/V
  parameter real I_DARK_27  = 1e-15,    // dark current at 27 C, A, doubling every 8 C

  // LOAD STACK (one diode of the two, EKV form, well tied to its source)
  parameter real I_SPEC     = 1e-7,     // specific current, A
  parameter real V_TH       = 0.65,     // threshold magnitude, V
  parameter real N_SLOPE    = 1.3,      // subthreshold slope factor
  parameter real I_WELL     = 1e-15,    // saturation current of the drain-to-well junction, A
  parameter real M_WELL     = 2.0,      // its ideality factor
  parameter real I_LEAK     = 0.0,      // other junction leakage out of the node, A

  // RESET AND READOUT
  parameter real V_RELEASE  = 0.067,    // node step when the reset opens, V
  parameter real V_COL_REF  = 1.08,     // column level with the node at 2 V, V
  parameter real A_SF       = 0.846,    // follower and row select gain at 2 V
  parameter real A_SF_SLOPE = 0.0,      // change of that gain with the node level, 1/V
  parameter real V_FLOOR    = 0.75,     // node level below which the column sink leaves saturation, V

  // SAMPLING AND GAIN STAGE
  parameter real V_CM       = 1.0,      // V
  parameter real V_WINDOW   = 0.0,      // VW - VRW with the window on, V
  parameter real V_WINDOW_LOW = 0.0,    // the same with the window one decade lower (WLO), V
  parameter real GAIN_ERR   = -0.031,   // relative gain error of the transistor stage at gain 1
  parameter real OFFSET     = -0.020,   // output at zero difference at gain 1, V, grows with the gain
  parameter real V_OUT_LOW  = 0.3,      // output range, V
  parameter real V_OUT_HIGH_MARGIN = 0.4,

  // NOISE
  parameter real V_CHAIN    = 260e-6,   // chain noise at the output at gain 1, rms V
  parameter integer NOISE   = 0,        // 1 adds a drawn sample of the noise to v_out
  parameter integer SEED    = 1
) (
  input  real        i_photo,    // photocurrent out of PH, A
  input  real        i_test,     // node current drawn through the test switch, A
  input  real        v_log,
  input  real        v_rst,
  input  logic       RST_PX,
  input  logic       RS,
  input  logic       TEST,
  input  logic       SHS,
  input  logic       SHR,
  input  logic       XS,
  input  logic       AZ,
  input  logic       XFER,
  input  logic [3:0] GSEL,
  input  logic       WIN,
  input  logic       WLO,
  output real        v_ph,       // photodiode node, V
  output real        v_out,      // output into the ADC load, V
  output real        v_out_sigma,  // rms noise of the last transferred output, V
  output logic       clipped     // last output at a range limit or taken below the follower floor
);

  localparam real Q = 1.602176634e-19;
  localparam real K_B = 1.380649e-23;
  localparam real U_T = K_B * (TEMP_C + 273.15) / Q;
  localparam real KT = K_B * (TEMP_C + 273.15);
  localparam real I_DARK = I_DARK_27 * 2.0 ** ((TEMP_C - 27.0) / 8.0);
  localparam real V_OUT_HIGH = VDD - V_OUT_HIGH_MARGIN;

  // NODE STATE
  real    node_variance;
  real    time_last;
  real    photo_held, test_current_held, vlog_held;
  logic   test_held, reset_held;
  real    v_signal, v_reset, signal_variance, reset_variance;
  logic   signal_clipped;
  logic   shs_last, shr_last, az_last, xfer_last;
  integer seed;

  function automatic real magnitude(input real x);
    magnitude = (x < 0.0) ? -x : x;
  endfunction

  // LOAD LAW
  function automatic real softplus(input real x);
    softplus = (x > 40.0) ? x : $ln(1.0 + $exp(x));
  endfunction

  // forward and reverse channel currents of one diode at drop w (source to gate and drain)
  function automatic real channel_forward(input real w);
    real pinch;
    pinch = (w - V_TH) / N_SLOPE;
    channel_forward = I_SPEC * softplus(pinch / (2.0 * U_T)) ** 2;
  endfunction

  function automatic real channel_reverse(input real w);
    real pinch;
    pinch = (w - V_TH) / N_SLOPE;
    channel_reverse = I_SPEC * softplus((pinch - w) / (2.0 * U_T)) ** 2;
  endfunction

  // Both diodes carry the same current and obey the same law, so each drops half the stack.
  function automatic real diode_current(input real w);
    diode_current = channel_forward(w) - channel_reverse(w) + I_WELL * (1.0 - $exp(-w / (M_WELL * U_T)));
  endfunction

  function automatic real load_current(input real node, input real vlog);
    load_current = diode_current((vlog - node) / 2.0) - I_LEAK;
  endfunction

  // shot noise of the stack, as charge variance per second; two diodes in series give half of one
  function automatic real load_noise_rate(input real node, input real vlog);
    real w;
    w = (vlog - node) / 2.0;
    load_noise_rate = Q * (channel_forward(w) + channel_reverse(w)
                           + I_WELL * (1.0 + $exp(-w / (M_WELL * U_T)))) / 2.0 + Q * magnitude(I_LEAK);
  endfunction

  function automatic real load_conductance(input real node, input real vlog);
    load_conductance = (load_current(node - 1e-4, vlog) - load_current(node + 1e-4, vlog)) / 2e-4;
  endfunction

  function automatic real node_capacitance(input real node);
    node_capacitance = C_PD + C_PIXEL + C_SLOPE * (node - 2.5);
  endfunction

  // FOLLOWER AND ROW SELECT
  function automatic real column_level(input real node);
    real level;
    level = (node > V_FLOOR) ? node : V_FLOOR;
    column_level = V_COL_REF + A_SF * (level - 2.0) + 0.5 * A_SF * A_SF_SLOPE * (level - 2.0) ** 2;
  endfunction

  function automatic real follower_gain(input real node);
    follower_gain = (node > V_FLOOR) ? A_SF * (1.0 + A_SF_SLOPE * (node - 2.0)) : 0.0;
  endfunction

  // GAIN STAGE
  // GSEL closes feedback groups of 3, 1, 2 and 6 of the twelve units that C_S and C_R each equal.
  function automatic real nominal_gain(input logic [3:0] groups);
    real units;
    units = 3.0 * groups[0] + 1.0 * groups[1] + 2.0 * groups[2] + 6.0 * groups[3];
    nominal_gain = (units > 0.0) ? 12.0 / units : 0.0;
  endfunction

  // The gain error hardly moves with the gain, and the offset is charge over C_F, so it
  // grows with the gain.
  function automatic real actual_gain(input real gain);
    actual_gain = gain * (1.0 + GAIN_ERR);
  endfunction

  function automatic real output_offset(input real gain);
    output_offset = OFFSET * gain;
  endfunction

  function automatic real gaussian();
    gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // NODE INTEGRATION
  // Backward Euler on C dV/dt = I_load - I_photo - I_dark - I_test, with the node variance
  // carried beside it (dvar/dt = -2 g var / C + rate / C^2). The step is held to a few mV where
  // the node moves, and grows without bound where the loads hold it.
  task automatic advance(input real time_now);
    real remaining, step, drive, node_new, residue, slope, correction, capacitance, conductance, rate;
    integer iteration;
    logic converged;

    remaining = time_now - time_last;
    while (remaining > 0.0) begin
      capacitance = node_capacitance(v_ph);
      drive = load_current(v_ph, vlog_held) - photo_held - I_DARK
              - (test_held ? test_current_held : 0.0);
      step = (magnitude(drive) > 0.0) ? 5e-3 * capacitance / magnitude(drive) : remaining;
      if (step < 1e-12)
        step = 1e-12;
      if (step > remaining)
        step = remaining;

      // Newton on the step's charge balance, moved at most 0.1 V a time over the exponential law
      node_new = v_ph;
      converged = 1'b0;
      for (iteration = 0; iteration < 100 && !converged; iteration = iteration + 1) begin
        residue = capacitance * (node_new - v_ph) / step
                  - (load_current(node_new, vlog_held) - photo_held - I_DARK
                     - (test_held ? test_current_held : 0.0));
        slope = capacitance / step + load_conductance(node_new, vlog_held);
        correction = residue / slope;
        if (correction > 0.1)
          correction = 0.1;
        if (correction < -0.1)
          correction = -0.1;
        node_new = node_new - correction;
        converged = magnitude(correction) < 1e-9;
      end

      conductance = load_conductance(node_new, vlog_held);
      rate = load_noise_rate(node_new, vlog_held) + Q * (magnitude(photo_held) + I_DARK
             + (test_held ? magnitude(test_current_held) : 0.0));
      node_variance = (node_variance + rate * step / (capacitance * capacitance))
                      / (1.0 + 2.0 * conductance * step / capacitance);
      v_ph = node_new;
      remaining = remaining - step;
    end
    time_last = time_now;
  endtask

  task automatic hold_in_reset();
    v_ph = v_rst;
    node_variance = KT / node_capacitance(v_rst);
  endtask

  // EVENTS
  initial begin
    seed = SEED;
    time_last = 0.0;
    v_ph = v_rst;
    node_variance = 0.0;
    photo_held = 0.0;
    test_current_held = 0.0;
    vlog_held = 3.0;
    test_held = 1'b0;
    reset_held = 1'b1;
    v_signal = 0.0;
    v_reset = 0.0;
    signal_variance = 0.0;
    reset_variance = 0.0;
    signal_clipped = 1'b0;
    v_out = V_CM;
    v_out_sigma = 0.0;
    clipped = 1'b0;
    shs_last = 1'b1;
    shr_last = 1'b1;
    az_last = 1'b1;
    xfer_last = 1'b0;
  end

  // One process takes every input change, so the node is brought up to the present before any
  // sample is taken from it.
  always @(RST_PX or TEST or SHS or SHR or AZ or XFER or i_photo or i_test or v_log or v_rst) begin : events
    real now, gain, level, sigma;
    now = $realtime * 1e-9;

    // the interval up to now runs on the inputs as they were
    if (reset_held)
      time_last = now;
    else
      advance(now);

    photo_held = i_photo;
    test_current_held = i_test;
    vlog_held = v_log;
    test_held = TEST;

    // The reset holds the node with kT/C of noise; opening it leaves that sample and the
    // switch's charge step on the node.
    if (RST_PX) begin
      hold_in_reset();
    end else if (reset_held) begin
      hold_in_reset();
      v_ph = v_rst + V_RELEASE;
    end
    reset_held = RST_PX;

    // SAMPLES
    // The reset level is sampled with the reset on, so it carries a kT/C of its own.
    if (shs_last && !SHS) begin
      v_signal = column_level(v_ph);
      signal_variance = follower_gain(v_ph) ** 2 * node_variance;
      signal_clipped = (v_ph <= V_FLOOR);
    end
    if (shr_last && !SHR) begin
      v_reset = column_level(v_ph);
      reset_variance = follower_gain(v_ph) ** 2 * node_variance;
    end

    // TRANSFER
    if (AZ && !az_last)
      v_out = V_CM;
    if (XFER && !xfer_last) begin
      gain = actual_gain(nominal_gain(GSEL));
      level = V_CM + gain * (v_reset - v_signal + (WIN ? (WLO ? V_WINDOW_LOW : V_WINDOW) : 0.0))
              + output_offset(nominal_gain(GSEL));
      sigma = gain * $sqrt(signal_variance + reset_variance + V_CHAIN * V_CHAIN);
      if (NOISE != 0)
        level = level + sigma * gaussian();
      clipped = signal_clipped || (level <= V_OUT_LOW) || (level >= V_OUT_HIGH);
      if (level < V_OUT_LOW)
        level = V_OUT_LOW;
      if (level > V_OUT_HIGH)
        level = V_OUT_HIGH;
      v_out = level;
      v_out_sigma = sigma;
    end

    shs_last = SHS;
    shr_last = SHR;
    az_last = AZ;
    xfer_last = XFER;
  end

endmodule
