// ==============================================================================
// record.sv   Held-sample record of the model for the runner
// ==============================================================================

`timescale 1ps/1fs

module record;

  // ----------------------------------------------------------------------------
  // Model parameters, set with iverilog -P
  // ----------------------------------------------------------------------------

  parameter real FAST_GAIN_A    = 1.0;
  parameter real FAST_OFFSET_A  = 0.0;
  parameter real FAST_SHIFT_A   = 0.0;
  parameter real FAST_CUBIC_A   = 0.0;
  parameter real FAST_RESIDUE_A = 0.0;
  parameter real FAST_DROOP_A   = 0.0;
  parameter real FAST_GAIN_B    = 1.0;
  parameter real FAST_OFFSET_B  = 0.0;
  parameter real FAST_SHIFT_B   = 0.0;
  parameter real FAST_CUBIC_B   = 0.0;
  parameter real FAST_RESIDUE_B = 0.0;
  parameter real FAST_DROOP_B   = 0.0;
  parameter real SLOW_GAIN_A    = 1.0;
  parameter real SLOW_OFFSET_A  = 0.0;
  parameter real SLOW_SHIFT_A   = 0.0;
  parameter real SLOW_CUBIC_A   = 0.0;
  parameter real SLOW_RESIDUE_A = 0.0;
  parameter real SLOW_DROOP_A   = 0.0;
  parameter real SLOW_GAIN_B    = 1.0;
  parameter real SLOW_OFFSET_B  = 0.0;
  parameter real SLOW_SHIFT_B   = 0.0;
  parameter real SLOW_CUBIC_B   = 0.0;
  parameter real SLOW_RESIDUE_B = 0.0;
  parameter real SLOW_DROOP_B   = 0.0;

  // ----------------------------------------------------------------------------
  // Stimulus, each also read as a plusarg (+FIN=4.6875e6)
  // ----------------------------------------------------------------------------

  parameter real   FIN       = 4.6875e6;                      // Hz
  parameter real   AMPLITUDE = 0.8 * 10.0 ** (-1.0 / 20.0);   // V, differential
  parameter real   PHASE     = 0.0;                           // rad
  parameter real   PERIOD    = 50e-9;                         // s, clock
  parameter real   DUTY      = 0.5;                           // clock high time
  parameter int    SPEED     = 1;
  parameter int    SAMPLES   = 128;
  parameter int    LEAD      = 64;                            // held samples left out
  parameter string FIRST     = "a";
  parameter string OUTPUT    = "record.txt";

  real   fin         = FIN;
  real   amplitude   = AMPLITUDE;
  real   phase       = PHASE;
  real   period      = PERIOD;
  real   duty        = DUTY;
  int    speed_pin   = SPEED;
  int    samples     = SAMPLES;
  int    lead        = LEAD;
  string first       = FIRST;
  string output_file = OUTPUT;

  // ----------------------------------------------------------------------------
  // Model
  // ----------------------------------------------------------------------------

  logic clk   = 1'b0;
  logic speed = 1'b0;
  real  vin   = 0.0;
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
    .speed  (speed),
    .vin    (vin),
    .vout   (vout),
    .strobe (strobe)
  );

  // ----------------------------------------------------------------------------
  // Source
  // ----------------------------------------------------------------------------

  localparam real PI = 3.14159265358979323846;

  always @(strobe)
    vin = amplitude * $sin(2.0 * PI * fin * 1e-12 * $realtime + phase);

  // ----------------------------------------------------------------------------
  // Held samples
  // ----------------------------------------------------------------------------

  // A rising edge ends a hold of path A, a falling edge one of path B. The
  // output is read 1 ps after the edge, once the model has updated it.
  int file;
  int edges = 0;
  int count = 0;

  always @(clk) begin : capture
    logic rising;

    rising = clk;
    #1;
    edges++;
    if (count > 0 || (edges > lead && rising == (first == "a"))) begin
      if ($isunknown(strobe) || vout != vout || vout - vout != 0.0)
        $fatal(1, "held sample %0d is unknown or not finite", count);
      $fdisplay(file, "%.17e", vout);
      count++;
      if (count == samples) begin
        $fdisplay(file, "end %0d", count);
        $fclose(file);
        $finish(0);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    void'($value$plusargs("FIN=%f",       fin));
    void'($value$plusargs("AMPLITUDE=%f", amplitude));
    void'($value$plusargs("PHASE=%f",     phase));
    void'($value$plusargs("PERIOD=%f",    period));
    void'($value$plusargs("DUTY=%f",      duty));
    void'($value$plusargs("SPEED=%d",     speed_pin));
    void'($value$plusargs("SAMPLES=%d",   samples));
    void'($value$plusargs("LEAD=%d",      lead));
    void'($value$plusargs("FIRST=%s",     first));
    void'($value$plusargs("OUTPUT=%s",    output_file));

    if (first != "a" && first != "b")
      $fatal(1, "FIRST is %s, not a or b", first);
    if (samples < 1 || lead < 2 || period <= 0.0 || duty <= 0.0 || duty >= 1.0)
      $fatal(1, "no record of %0d samples after %0d at a period of %g s and a duty of %g",
             samples, lead, period, duty);
    file = $fopen(output_file, "w");
    if (file == 0)
      $fatal(1, "can't open %s", output_file);
    speed = speed_pin != 0;

    fork
      forever begin
        #(1e12 * period * (1.0 - duty)) clk = 1'b1;
        #(1e12 * period * duty)         clk = 1'b0;
      end
      begin
        #(1e12 * period * (lead + samples + 8));
        $fatal(1, "the record holds %0d of %0d held samples after %0d clock periods",
               count, samples, lead + samples + 8);
      end
    join
  end

endmodule
