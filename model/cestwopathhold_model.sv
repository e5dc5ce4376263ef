// ==============================================================================
// cestwopathhold_model.sv   Real-number model of the two-path sample-and-hold
// ==============================================================================

`timescale 1ps/1fs

module cestwopathhold_model #(
  parameter real FAST_GAIN_A    = 1.0,     // V/V
  parameter real FAST_OFFSET_A  = 0.0,     // V
  parameter real FAST_SHIFT_A   = 0.0,     // s
  parameter real FAST_CUBIC_A   = 0.0,     // 1/V^2
  parameter real FAST_RESIDUE_A = 0.0,
  parameter real FAST_DROOP_A   = 0.0,     // 1/s
  parameter real FAST_GAIN_B    = 1.0,
  parameter real FAST_OFFSET_B  = 0.0,
  parameter real FAST_SHIFT_B   = 0.0,
  parameter real FAST_CUBIC_B   = 0.0,
  parameter real FAST_RESIDUE_B = 0.0,
  parameter real FAST_DROOP_B   = 0.0,
  parameter real SLOW_GAIN_A    = 1.0,
  parameter real SLOW_OFFSET_A  = 0.0,
  parameter real SLOW_SHIFT_A   = 0.0,
  parameter real SLOW_CUBIC_A   = 0.0,
  parameter real SLOW_RESIDUE_A = 0.0,
  parameter real SLOW_DROOP_A   = 0.0,
  parameter real SLOW_GAIN_B    = 1.0,
  parameter real SLOW_OFFSET_B  = 0.0,
  parameter real SLOW_SHIFT_B   = 0.0,
  parameter real SLOW_CUBIC_B   = 0.0,
  parameter real SLOW_RESIDUE_B = 0.0,
  parameter real SLOW_DROOP_B   = 0.0
) (
  input  logic clk,
  input  logic speed,
  input  real  vin,
  output real  vout   = 0.0,
  // Toggles at every sampling instant. A source that recomputes vin on it
  // gives exact picosecond shifts without a fine time step.
  output logic strobe = 1'b0
);

  localparam int  A    = 0, B    = 1;
  localparam int  SLOW = 0, FAST = 1;
  localparam real STEP = 0.001;                          // ps, one time step

  // ----------------------------------------------------------------------------
  // Parameter table, [mode][path]
  // ----------------------------------------------------------------------------

  real gain    [2][2];
  real offset  [2][2];
  real shift   [2][2];
  real cubic   [2][2];
  real residue [2][2];
  real droop   [2][2];

  initial begin
    gain    = '{'{SLOW_GAIN_A,    SLOW_GAIN_B},    '{FAST_GAIN_A,    FAST_GAIN_B}};
    offset  = '{'{SLOW_OFFSET_A,  SLOW_OFFSET_B},  '{FAST_OFFSET_A,  FAST_OFFSET_B}};
    shift   = '{'{SLOW_SHIFT_A,   SLOW_SHIFT_B},   '{FAST_SHIFT_A,   FAST_SHIFT_B}};
    cubic   = '{'{SLOW_CUBIC_A,   SLOW_CUBIC_B},   '{FAST_CUBIC_A,   FAST_CUBIC_B}};
    residue = '{'{SLOW_RESIDUE_A, SLOW_RESIDUE_B}, '{FAST_RESIDUE_A, FAST_RESIDUE_B}};
    droop   = '{'{SLOW_DROOP_A,   SLOW_DROOP_B},   '{FAST_DROOP_A,   FAST_DROOP_B}};
  end

  // ----------------------------------------------------------------------------
  // Path state
  // ----------------------------------------------------------------------------

  localparam int IDLE = 0, WAITING = 1, HOLDING = 2;

  int      state    [2] = '{IDLE, IDLE};
  int      mode     [2];                     // parameter set of the sample
  realtime expected [2];                     // ps, its clock edge
  realtime instant  [2];                     // ps, t_k
  real     target   [2];                     // V

  function automatic string name(input int path);
    return path == A ? "A" : "B";
  endfunction

  function automatic int speed_mode();
    if (speed !== 1'b0 && speed !== 1'b1)
      $fatal(1, "%m: speed is unknown at a clock edge");
    return speed ? FAST : SLOW;
  endfunction

  // ----------------------------------------------------------------------------
  // Sampling
  // ----------------------------------------------------------------------------

  task automatic schedule(input int path, input realtime clock_edge);
    mode[path]     = speed_mode();
    expected[path] = clock_edge;
    instant[path]  = clock_edge + 1e12 * shift[mode[path]][path];
    state[path]    = WAITING;
    if (instant[path] < $realtime)
      $fatal(1, "%m: path %s shift of %g s reaches back past the clock edge before its own",
             name(path), shift[mode[path]][path]);
    if (path == A) -> sampler[A].wake;
    else           -> sampler[B].wake;
  endtask

  // vin is read one time step after the strobe, so that a source that
  // recomputes it on the strobe has settled, also one that assigns with <=.
  task automatic take(input int path);
    int  m;
    real x;

    m      = mode[path];
    strobe = ~strobe;
    #(STEP);
    x            = vin;
    target[path] = offset[m][path] + gain[m][path] * (x + cubic[m][path] * x * x * x);
    state[path]  = HOLDING;
  endtask

  for (genvar path = A; path <= B; path++) begin : sampler
    event wake;

    always begin
      @(wake);
      #(instant[path] - $realtime);
      take(path);
    end
  end

  // ----------------------------------------------------------------------------
  // Hold
  // ----------------------------------------------------------------------------

  task automatic end_hold(input int path);
    int  m;
    real hold;

    m = mode[path];
    if (state[path] == WAITING)
      $fatal(1, "%m: path %s shift of %g s falls after the end of its hold",
             name(path), shift[m][path]);
    if (state[path] == HOLDING) begin
      hold        = 1e-12 * ($realtime - instant[path]);
      vout        = target[path] * (1.0 - droop[m][path] * hold)
                  + residue[m][path] * (vout - target[path]);
      state[path] = IDLE;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Clock edges
  // ----------------------------------------------------------------------------

  // A path with a negative shift samples ahead of its edge, which is predicted
  // one spacing after the edge before, as measured in the period before. Such
  // a path skips its first sample, and an edge off its prediction is an error.
  task automatic sampling_edge(input int path);
    if (state[path] == IDLE && shift[speed_mode()][path] >= 0.0)
      schedule(path, $realtime);
    else if (state[path] != IDLE && ($realtime - expected[path] > 0.5 * STEP ||
                                     expected[path] - $realtime > 0.5 * STEP))
      $error("%m: path %s sampled ahead of an edge that came %g ps off its prediction",
             name(path), $realtime - expected[path]);
  endtask

  task automatic edge_ahead(input int path, input realtime spacing);
    if (shift[speed_mode()][path] < 0.0 && spacing > 0.0)
      schedule(path, $realtime + spacing);
  endtask

  logic    level = 1'bx;
  realtime rise  = -1.0, fall = -1.0;      // ps, none seen yet
  realtime high  =  0.0, low  =  0.0;      // ps, none measured yet

  always @(clk) begin
    // rising edge, hold of A ends, B samples
    if (level === 1'b0 && clk === 1'b1) begin
      if (fall >= 0.0) low = $realtime - fall;
      rise = $realtime;
      end_hold(A);
      sampling_edge(B);
      edge_ahead(A, high);
    end

    // falling edge, hold of B ends, A samples
    if (level === 1'b1 && clk === 1'b0) begin
      if (rise >= 0.0) high = $realtime - rise;
      fall = $realtime;
      end_hold(B);
      sampling_edge(A);
      edge_ahead(B, low);
    end
    level = clk;
  end

endmodule
