// Model lock under supply dips, swept over the dip phase and the lock margin
`timescale 1ns / 1ps

module model_dips;

  localparam real PERIOD = 3571.4;
  localparam real RELEASE = 100e-6;
  localparam int  LIMIT_CLOCKS = 6000;
  localparam int  CLIMB_QUIET = 64;
  localparam int  LATE_EDGES = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wide = 1'b0;
  logic       long_win = 1'b1;
  logic [7:0] code;
  logic       done, clip, search, guard, below, adjusting;
  logic       silent = 1'b0;
  real        vdd, vdiv, vref;

  fanref_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  string params, trace_path;
  int    trace_file;
  bit    tracing = 0;

  // strobe values of one dipped search, for the datasheet's plot
  always @(negedge clk)
    if (tracing) begin
      #1;
      $fwrite(trace_file, "%.9e %.6f %.6f %.6f %0d %0d\n", model.now(), vdd, vdiv, vref, code, done);
    end

  real   peak, depth, frequency, duty, ramp, guard_mv;
  int    phases, margins, seed, noise;

  // One search from reset to done, or to the clock limit. climb_end is the time of the
  // climb's last step, the last step before the first CLIMB_QUIET quiet clocks.
  task automatic search_once(input real margin, input real first_dip, input int draw, input bit trace,
                             output int final_code, output real lock_ms, output bit finished, output real climb_end);
    int   clocks, quiet;
    logic [7:0] previous;
    real  last_step;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    model.restart();
    model.set_supply(peak);
    if (first_dip >= 0.0)
      model.set_dips(depth, 1.0 / frequency, duty / frequency, ramp, first_dip);
    else
      model.set_dips(0.0, 1.0, 0.0, 0.0, 0.0);
    model.margin = margin;
    model.set_noise(noise != 0, draw);
    tracing = trace;
    while (model.now() < RELEASE) @(negedge clk);
    rst_n = 1'b1;
    clocks = 0;
    quiet = 0;
    previous = code;
    last_step = -1.0;
    climb_end = -1.0;
    while (done !== 1'b1 && clocks < LIMIT_CLOCKS) begin
      @(posedge clk);
      #1;
      clocks++;
      if (code !== previous) begin
        last_step = model.now();
        previous = code;
        quiet = 0;
      end else begin
        quiet++;
      end
      if (climb_end < 0.0 && last_step >= 0.0 && quiet >= CLIMB_QUIET) climb_end = last_step;
    end
    finished = done === 1'b1;
    final_code = code;
    lock_ms = (model.now() - RELEASE) * 1e3;

    // one more strobe, so a trace shows done high
    if (trace) @(negedge clk) #2;
    tracing = 0;
  endtask

  // worst figures over the sweep
  int  worst_error, not_done, runs;
  real worst_ms;

  task automatic record(input string label, input int dipped, input int undipped, input real lock_ms, input bit finished);
    runs++;
    if (!finished) not_done++;
    if (finished)
      $display("%s code %0d (%0d) lock %.4f ms", label, dipped, dipped - undipped, lock_ms);
    else
      $display("%s code %0d (%0d) not done at %.4f ms", label, dipped, dipped - undipped, lock_ms);
    if ((dipped > undipped ? dipped - undipped : undipped - dipped) > worst_error)
      worst_error = dipped > undipped ? dipped - undipped : undipped - dipped;
    if (lock_ms > worst_ms) worst_ms = lock_ms;
  endtask

  initial begin
    int  undipped, dipped, draw;
    real lsb, offset, first_dip, lock_ms, undipped_ms, climb_end, unused;
    bit  finished;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=<parameter file>");
    if (!$value$plusargs("vdd=%f", peak)) $fatal(1, "no +vdd=<peak supply>");
    if (!$value$plusargs("wide=%d", wide)) $fatal(1, "no +wide=<range>");
    if (!$value$plusargs("phases=%d", phases)) phases = 16;
    if (!$value$plusargs("margins=%d", margins)) margins = 4;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise)) noise = 1;
    trace_file = 0;
    if ($value$plusargs("trace=%s", trace_path)) trace_file = $fopen(trace_path, "w");
    depth = 0.2;
    frequency = 217.0;
    duty = 0.125;
    ramp = 5e-6;
    model.load_params(params);
    lsb = model.vp * model.gain / 256.0;

    // guard in place of the comparator's own, for the mismatch bench's 3-sigma low
    if ($value$plusargs("guard_mv=%f", guard_mv)) begin
      if (guard_mv <= 0.0) $fatal(1, "a guard of %f mV", guard_mv);
      model.guard_trip = model.trip - guard_mv * 1e-3;
    end
    $display("guard_used_mv = %.6f", (model.trip - model.guard_trip) * 1e3);

    // one dip time instead of the sweep, to set beside a transistor run (make dips)
    if ($value$plusargs("first_dip=%f", first_dip)) begin
      search_once(0.0, -1.0, seed, 1'b0, undipped, undipped_ms, finished, climb_end);
      search_once(0.0, first_dip, seed + 1, 1'b0, dipped, lock_ms, finished, unused);
      $display("undipped code %0d lock %.4f ms", undipped, undipped_ms);
      if (finished) $display("first dip at %.3f ms: code %0d lock %.4f ms", first_dip * 1e3, dipped, lock_ms);
      else $display("first dip at %.3f ms: code %0d, not done at %.4f ms", first_dip * 1e3, dipped, lock_ms);
      $finish;
    end

    worst_error = 0;
    worst_ms = 0.0;
    not_done = 0;
    runs = 0;
    for (int m = 0; m < margins; m++) begin
      // The margin moves VDD/2 across one LSB against the code levels.
      offset = lsb * m / margins;
      draw = seed + runs;
      search_once(offset, -1.0, draw, 1'b0, undipped, undipped_ms, finished, climb_end);
      record($sformatf("margin %0d undipped", m), undipped, undipped, undipped_ms, finished);
      if (climb_end < 0.0) $fatal(1, "margin %0d: the undipped search has no climb", m);

      // first dip anywhere in one dip period after the release
      for (int p = 0; p < phases; p++) begin
        first_dip = RELEASE + (1.0 / frequency) * p / phases;
        search_once(offset, first_dip, seed + runs, trace_file != 0 && m == 0 && p == 0, dipped, lock_ms, finished, unused);
        record($sformatf("margin %0d phase %0d", m, p), dipped, undipped, lock_ms, finished);
      end

      // A falling edge a few clocks after the climb stops holds the guard-low clocks inside
      // the dip. These searches take the undipped search's draws, so they climb alike up
      // to the dip.
      for (int late = 1; late <= LATE_EDGES; late++) begin
        first_dip = climb_end + late * PERIOD * 1e-9;
        search_once(offset, first_dip, draw, 1'b0, dipped, lock_ms, finished, unused);
        record($sformatf("margin %0d edge %0d clocks after the climb", m, late), dipped, undipped, lock_ms, finished);
      end
    end

    $display("code_error_lsb = %0d", worst_error);
    $display("lock_time_ms = %.6f", worst_ms);
    $display("not_done = %0d", not_done);
    $display("runs = %0d", runs);
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  end

endmodule
