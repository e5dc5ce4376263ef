// ==============================================================================
// cestwopathhold_model_tb.sv   Self-checking testbench of the real-number model
// ==============================================================================

`timescale 1ps/1fs

// ------------------------------------------------------------------------------
// One case: clock, source, model and the bins of its record
// ------------------------------------------------------------------------------

module model_case #(
  parameter real   PERIOD         = 50e-9,     // s
  parameter bit    SPEED          = 1'b1,
  parameter string FIRST          = "a",
  parameter real   FAST_GAIN_A    = 1.0,
  parameter real   FAST_OFFSET_A  = 0.0,
  parameter real   FAST_SHIFT_A   = 0.0,
  parameter real   FAST_CUBIC_A   = 0.0,
  parameter real   FAST_RESIDUE_A = 0.0,
  parameter real   FAST_DROOP_A   = 0.0,
  parameter real   FAST_GAIN_B    = 1.0,
  parameter real   FAST_OFFSET_B  = 0.0,
  parameter real   FAST_SHIFT_B   = 0.0,
  parameter real   FAST_CUBIC_B   = 0.0,
  parameter real   FAST_RESIDUE_B = 0.0,
  parameter real   FAST_DROOP_B   = 0.0,
  parameter real   SLOW_GAIN_A    = 1.0,
  parameter real   SLOW_OFFSET_A  = 0.0,
  parameter real   SLOW_SHIFT_A   = 0.0,
  parameter real   SLOW_CUBIC_A   = 0.0,
  parameter real   SLOW_RESIDUE_A = 0.0,
  parameter real   SLOW_DROOP_A   = 0.0,
  parameter real   SLOW_GAIN_B    = 1.0,
  parameter real   SLOW_OFFSET_B  = 0.0,
  parameter real   SLOW_SHIFT_B   = 0.0,
  parameter real   SLOW_CUBIC_B   = 0.0,
  parameter real   SLOW_RESIDUE_B = 0.0,
  parameter real   SLOW_DROOP_B   = 0.0
);

  localparam int  SAMPLES   = 128;
  localparam int  LEAD      = 64;                              // held samples left out
  localparam int  SIGNAL    = 15;                              // bin
  localparam real PI        = 3.14159265358979323846;
  localparam real FIN       = SIGNAL * 2.0 / (SAMPLES * PERIOD);
  localparam real AMPLITUDE = 0.8 * 10.0 ** (-1.0 / 20.0);

  logic clk  = 1'b0;
  real  vin  = 0.0;
  real  vout;
  logic strobe;

  cestwopathhold_model #(
    .FAST_GAIN_A    (FAST_GAIN_A),    .FAST_GAIN_B    (FAST_GAIN_B),
    .FAST_OFFSET_A  (FAST_OFFSET_A),  .FAST_OFFSET_B  (FAST_OFFSET_B),
    .FAST_SHIFT_A   (FAST_SHIFT_A),   .FAST_SHIFT_B   (FAST_SHIFT_B),
    .FAST_CUBIC_A   (FAST_CUBIC_A),   .FAST_CUBIC_B   (FAST_CUBIC_B),
    .FAST_RESIDUE_A (FAST_RESIDUE_A), .FAST_RESIDUE_B (FAST_RESIDUE_B),
    .FAST_DROOP_A   (FAST_DROOP_A),   .FAST_DROOP_B   (FAST_DROOP_B),
    .SLOW_GAIN_A    (SLOW_GAIN_A),    .SLOW_GAIN_B    (SLOW_GAIN_B),
    .SLOW_OFFSET_A  (SLOW_OFFSET_A),  .SLOW_OFFSET_B  (SLOW_OFFSET_B),
    .SLOW_SHIFT_A   (SLOW_SHIFT_A),   .SLOW_SHIFT_B   (SLOW_SHIFT_B),
    .SLOW_CUBIC_A   (SLOW_CUBIC_A),   .SLOW_CUBIC_B   (SLOW_CUBIC_B),
    .SLOW_RESIDUE_A (SLOW_RESIDUE_A), .SLOW_RESIDUE_B (SLOW_RESIDUE_B),
    .SLOW_DROOP_A   (SLOW_DROOP_A),   .SLOW_DROOP_B   (SLOW_DROOP_B)
  ) dut (
    .clk    (clk),
    .speed  (SPEED),
    .vin    (vin),
    .vout   (vout),
    .strobe (strobe)
  );

  // clock and source
  always #(0.5e12 * PERIOD) clk = ~clk;

  always @(strobe)
    vin = AMPLITUDE * $sin(2.0 * PI * FIN * 1e-12 * $realtime);

  // ----------------------------------------------------------------------------
  // Record
  // ----------------------------------------------------------------------------

  // A rising edge ends a hold of path A, a falling edge one of path B.
  real held [SAMPLES];
  int  edges = 0;
  int  count = 0;
  bit  done  = 1'b0;

  always @(clk) begin : capture
    logic rising;

    rising = clk;
    #1;
    edges++;
    if (!done && (count > 0 || (edges > LEAD && rising == (FIRST == "a")))) begin
      if ($isunknown(strobe) || vout != vout || vout - vout != 0.0)
        $fatal(1, "%m: held sample %0d is unknown or not finite", count);
      held[count] = vout;
      count++;
      done = count == SAMPLES;
    end
  end

  // ----------------------------------------------------------------------------
  // Single-bin DFT
  // ----------------------------------------------------------------------------

  // Sums over every step-th held sample from start, on the indices of the
  // whole record, so that the held samples of one path keep their phase.
  function automatic real cosine_sum(input int bin, input int start, input int step);
    real sum = 0.0;

    for (int n = start; n < SAMPLES; n += step)
      sum += held[n] * $cos(2.0 * PI * bin * n / SAMPLES);
    return sum;
  endfunction

  function automatic real sine_sum(input int bin, input int start, input int step);
    real sum = 0.0;

    for (int n = start; n < SAMPLES; n += step)
      sum += held[n] * $sin(2.0 * PI * bin * n / SAMPLES);
    return sum;
  endfunction

  // peak amplitude of a bin between DC and fs/2
  function automatic real amplitude(input int bin);
    return 2.0 * $hypot(cosine_sum(bin, 0, 1), sine_sum(bin, 0, 1)) / SAMPLES;
  endfunction

  function automatic real dc();
    return cosine_sum(0, 0, 1) / SAMPLES;
  endfunction

  // Signed fs/2 term, positive when the first held sample lies above the second.
  function automatic real half_rate();
    return cosine_sum(SAMPLES / 2, 0, 1) / SAMPLES;
  endfunction

  // tone in the held samples of one path
  function automatic real path_phase(input bit path_b);
    int start = path_b == (FIRST == "a");

    return $atan2(-sine_sum(SIGNAL, start, 2), cosine_sum(SIGNAL, start, 2));
  endfunction

  function automatic real path_amplitude(input bit path_b);
    int start = path_b == (FIRST == "a");

    return 4.0 * $hypot(cosine_sum(SIGNAL, start, 2), sine_sum(SIGNAL, start, 2)) / SAMPLES;
  endfunction

  // sampling instant of path B less that of path A
  function automatic real skew_ps();
    real step;

    step  = path_phase(1'b1) - path_phase(1'b0);
    step -= 2.0 * PI * $floor(step / (2.0 * PI) + 0.5);
    return 1e12 * step / (2.0 * PI * FIN);
  endfunction

  function automatic real image_dbc();
    return 20.0 * $log10(amplitude(SAMPLES / 2 - SIGNAL) / amplitude(SIGNAL));
  endfunction

  function automatic real hd3_db();
    return 20.0 * $log10(amplitude(3 * SIGNAL) / amplitude(SIGNAL));
  endfunction

  function automatic real gain_db();
    return 20.0 * $log10(amplitude(SIGNAL) / AMPLITUDE);
  endfunction

endmodule

// ------------------------------------------------------------------------------
// Cases and their closed forms
// ------------------------------------------------------------------------------

module cestwopathhold_model_tb;

  localparam real PI        = 3.14159265358979323846;
  localparam real FAST      = 50e-9;                          // s, clock period
  localparam real SLOW      = 400e-9;
  localparam real FIN       = 15.0 / 128.0 * 2.0 / FAST;      // Hz, fast mode
  localparam real AMPLITUDE = 0.8 * 10.0 ** (-1.0 / 20.0);    // V
  localparam real SKEW      = 10e-12;                         // s
  localparam real CUBIC     = 0.01;                           // 1/V^2
  localparam real RESIDUE   = 0.05;
  localparam real DROOP     = 2e5;                            // 1/s
  localparam real WATCHDOG  = 1e12 * SLOW * (64 + 128 + 8);   // ps, twice the slow record

  // Every parameter differs from its default, and the unused slow set is
  // unequal, so a path or mode mix-up shows as an image.
  model_case #(
    .FAST_GAIN_A    (0.9),    .FAST_GAIN_B    (0.9),
    .FAST_OFFSET_A  (2e-3),   .FAST_OFFSET_B  (2e-3),
    .FAST_SHIFT_A   (20e-12), .FAST_SHIFT_B   (20e-12),
    .FAST_CUBIC_A   (CUBIC),  .FAST_CUBIC_B   (CUBIC),
    .FAST_RESIDUE_A (0.02),   .FAST_RESIDUE_B (0.02),
    .FAST_DROOP_A   (1e5),    .FAST_DROOP_B   (1e5),
    .SLOW_GAIN_A    (1.1),    .SLOW_SHIFT_B   (1e-9)
  ) equal ();

  model_case #(.FAST_SHIFT_B   (SKEW))                                              skew_late ();
  model_case #(.FAST_SHIFT_A   (4e-12),   .FAST_SHIFT_B   (4e-12 - SKEW), .FIRST("b")) skew_early ();
  model_case #(.FAST_CUBIC_A   (CUBIC),   .FAST_CUBIC_B   (CUBIC))                   cubic ();
  model_case #(.FAST_GAIN_A    (1.01),    .FAST_GAIN_B    (0.99))                    gain_high ();
  model_case #(.FAST_GAIN_A    (0.99),    .FAST_GAIN_B    (1.01))                    gain_low ();
  model_case #(.FAST_RESIDUE_A (RESIDUE), .FAST_RESIDUE_B (RESIDUE))                 residue ();
  model_case #(.FAST_OFFSET_A  (3e-3),    .FAST_OFFSET_B  (-1e-3))                   offset_first_a ();
  model_case #(.FAST_OFFSET_A  (3e-3),    .FAST_OFFSET_B  (-1e-3),        .FIRST("b")) offset_first_b ();

  // The fast set would droop 25 % here.
  model_case #(
    .PERIOD         (SLOW),   .SPEED          (1'b0),
    .SLOW_DROOP_A   (DROOP),  .SLOW_DROOP_B   (DROOP),
    .FAST_DROOP_A   (1e7),    .FAST_DROOP_B   (1e7)
  ) droop_slow ();

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int cases  = 0;
  int passed = 0;

  task automatic report(input string name, input real measured, input string unit,
                        input string rule, input bit pass);
    cases++;
    if (pass) passed++;
    $display("%-30s %14.6f %-4s %-30s %s", name, measured, unit, rule, pass ? "pass" : "FAIL");
  endtask

  task automatic check(input string name, input real measured, input real expected,
                       input real tolerance, input string unit);
    bit pass;

    pass = measured - expected <= tolerance && expected - measured <= tolerance;
    report(name, measured, unit, $sformatf("expected %.6f +/- %g", expected, tolerance), pass);
  endtask

  task automatic check_below(input string name, input real measured, input real limit,
                             input string unit);
    report(name, measured, unit, $sformatf("expected below %g", limit), measured <= limit);
  endtask

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  real theta, third, expected;

  initial begin
    wait (equal.done && skew_late.done && skew_early.done && cubic.done && gain_high.done &&
          gain_low.done && residue.done && offset_first_a.done && offset_first_b.done &&
          droop_slow.done);

    check_below("equal paths, image", equal.image_dbc(), -200.0, "dBc");

    expected = db($tan(PI * FIN * SKEW));
    check("skew +10 ps, first A, image",  skew_late.image_dbc(),  expected, 0.1, "dBc");
    check("skew -10 ps, first B, image",  skew_early.image_dbc(), expected, 0.1, "dBc");
    check("skew +10 ps, first A, B - A",  skew_late.skew_ps(),   1e12 * SKEW, 0.01, "ps");
    check("skew -10 ps, first B, B - A",  skew_early.skew_ps(), -1e12 * SKEW, 0.01, "ps");

    third = CUBIC * AMPLITUDE ** 3 / 4.0;
    check("cubic, HD3", cubic.hd3_db(), db(third / (AMPLITUDE + 3.0 * third)), 0.01, "dB");

    expected = db(0.02 / 2.0);
    check("gain 1.01 and 0.99, image", gain_high.image_dbc(), expected, 0.1, "dBc");
    check("gain 0.99 and 1.01, image", gain_low.image_dbc(),  expected, 0.1, "dBc");
    check("gain 1.01 and 0.99, A / B",
          gain_high.path_amplitude(1'b0) / gain_high.path_amplitude(1'b1), 1.01 / 0.99, 1e-9, "");
    check("gain 0.99 and 1.01, A / B",
          gain_low.path_amplitude(1'b0) / gain_low.path_amplitude(1'b1),   0.99 / 1.01, 1e-9, "");

    theta = 2.0 * PI * 15.0 / 128.0;
    expected = db((1.0 - RESIDUE) / $sqrt(1.0 - 2.0 * RESIDUE * $cos(theta) + RESIDUE * RESIDUE));
    check("residue, gain", residue.gain_db(), expected, 0.001, "dB");

    check("droop, slow mode, gain", droop_slow.gain_db(), db(1.0 - DROOP * SLOW / 2.0), 0.001, "dB");

    check("offset, first A, DC",        1e3 * offset_first_a.dc(),         1.0, 1e-6, "mV");
    check("offset, first A, fs/2 term", 1e3 * offset_first_a.half_rate(),  2.0, 1e-6, "mV");
    check("offset, first B, fs/2 term", 1e3 * offset_first_b.half_rate(), -2.0, 1e-6, "mV");

    $display("model testbench: %0d of %0d cases passed", passed, cases);
    if (passed != cases)
      $fatal(1, "model testbench: %0d of %0d cases failed", cases - passed, cases);
    $finish(0);
  end

  initial begin
    #(WATCHDOG);
    $display("records after %g us: equal %0d, skew_late %0d, skew_early %0d, cubic %0d, gain_high %0d, gain_low %0d, residue %0d, offset_first_a %0d, offset_first_b %0d, droop_slow %0d",
             1e-6 * WATCHDOG, equal.count, skew_late.count, skew_early.count, cubic.count,
             gain_high.count, gain_low.count, residue.count, offset_first_a.count,
             offset_first_b.count, droop_slow.count);
    $fatal(1, "watchdog: a record holds fewer than 128 held samples");
  end

endmodule
