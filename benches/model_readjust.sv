// Model re-adjustment after supply and temperature moves, with dips and noise, fixed seeds
`timescale 1ns / 1ps

module model_readjust;

  localparam real PERIOD = 3571.4;
  localparam real RELEASE = 100e-6;
  localparam int  LOCK_CLOCKS = 3000;
  localparam int  HOLD_CLOCKS = 28;
  localparam int  START_CLOCKS = 200;
  localparam int  READJUST_CLOCKS = 40000;
  localparam real MOVE_TIME = 100e-6;
  localparam int  CASES = 4;
  localparam int  STATES = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wide = 1'b0;
  logic       long_win = 1'b0;
  logic       silent = 1'b0;
  logic [7:0] code;
  logic       done, clip, search, guard, below, adjusting;
  real        vdd, vdiv, vref;

  fanref_model #(.SILENCE_CLOCKS(32)) model (.*);

  always #(PERIOD / 2) clk = ~clk;

  string params, cold_params, hot_params, trace_path;
  int    trace_file;
  bit    tracing = 0;

  // strobe values of the temperature case, for the datasheet's plot
  always @(negedge clk)
    if (tracing) begin
      #1;
      $fwrite(trace_file, "%.9e %.6f %0d %0d %0d %.6f\n", model.now(), vdd, code, search, adjusting, vref);
    end

  real peak, depth, frequency, duty, ramp;
  int  seed, draws;

  // Lock with the short window on a clean supply, then hold until Vref has settled.
  task automatic lock(input real supply, input int draw);
    int clocks;
    rst_n = 1'b0;
    silent = 1'b0;
    repeat (3) @(negedge clk);
    model.restart();
    model.set_supply(supply);
    model.set_dips(0.0, 1.0, 0.0, 0.0, 0.0);
    model.margin = 0.0;
    model.set_noise(1'b1, draw);
    while (model.now() < RELEASE) @(negedge clk);
    rst_n = 1'b1;
    clocks = 0;
    while (done !== 1'b1 && clocks < LOCK_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    if (done !== 1'b1) $fatal(1, "model: no lock within %0d clocks (seed %0d)", LOCK_CLOCKS, draw);
    repeat (HOLD_CLOCKS) @(posedge clk);
  endtask

  task automatic wait_adjusting(input logic level, input string what);
    int clocks;
    clocks = 0;
    while (adjusting !== level && clocks < READJUST_CLOCKS) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    if (adjusting !== level) $fatal(1, "model: %s within %0d clocks", what, READJUST_CLOCKS);
  endtask

  // The supply's peak moves from `from` to `to` over MOVE_TIME, or the block figures change to those
  // of the hot file at once. Dips start with the move, the driver mutes once it is over, and the
  // part re-adjusts. error is the settled Vref at the fall of adjusting less the new peak VDD/2.
  task automatic readjust(input real from, input real to, input bit hot, input real phase,
                          output real error, output real took, output int lock_code, output int final_code);
    real moved, start;
    lock_code = code;
    moved = model.now();
    if (hot) begin
      model.swap_params(hot_params);
    end else begin
      model.add_supply_point(moved, from);
      model.add_supply_point(moved + MOVE_TIME, to);
    end
    model.set_dips(depth, 1.0 / frequency, duty / frequency, ramp, moved + phase / frequency);
    while (model.now() < moved + MOVE_TIME) @(negedge clk);
    silent = 1'b1;
    wait_adjusting(1'b1, "no re-adjustment started");
    start = model.now();
    wait_adjusting(1'b0, "adjusting still high");
    took = model.now() - start;
    error = model.settled_vref(model.now()) - to / 2.0;
    final_code = code;
    silent = 1'b0;
  endtask

  // The driver leaves its mute `clocks` clocks after adjusting rises; the distance of the settled
  // Vref at the fall of adjusting from its value before, in LSB.
  task automatic abort_at(input int clocks, input int draw, output real distance, output int lowest);
    real held, lsb;
    lsb = model.vp * model.gain / 256.0;
    lock(peak, draw);
    held = model.settled_vref(model.now());
    silent = 1'b1;
    wait_adjusting(1'b1, "no re-adjustment started");
    lowest = code;
    repeat (clocks) begin
      @(posedge clk);
      #1;
      if (code < lowest) lowest = code;
    end
    #(PERIOD / 4) silent = 1'b0;
    wait_adjusting(1'b0, "adjusting still high");
    distance = (model.settled_vref(model.now()) - held) / lsb;
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // cases and states of the sweep
  string case_names[0:CASES-1];
  real   moves[0:CASES-1];
  real   worst[0:CASES-1];
  real   slowest[0:CASES-1];
  string state_names[0:STATES-1];
  int    state_clocks[0:STATES-1];

  initial begin
    real   error, took, overall, distance, worst_abort, moved_to;
    int    lock_code, final_code, lowest, draw;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=<parameter file>");
    if (!$value$plusargs("cold=%s", cold_params)) $fatal(1, "no +cold=<parameter file at -20 C>");
    if (!$value$plusargs("hot=%s", hot_params)) $fatal(1, "no +hot=<parameter file at 85 C>");
    if (!$value$plusargs("vdd=%f", peak)) $fatal(1, "no +vdd=<supply peak at the lock>");
    if (!$value$plusargs("wide=%d", wide)) $fatal(1, "no +wide=<range>");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("draws=%d", draws)) draws = 4;
    trace_file = 0;
    if ($value$plusargs("trace=%s", trace_path)) trace_file = $fopen(trace_path, "w");
    depth = 0.2;
    frequency = 217.0;
    duty = 0.125;
    ramp = 5e-6;

    case_names[0] = "up40";
    moves[0] = 0.04;
    case_names[1] = "down40";
    moves[1] = -0.04;
    case_names[2] = "down120";
    moves[2] = -0.12;
    case_names[3] = "temperature";
    moves[3] = 0.0;
    overall = 0.0;
    for (int index = 0; index < CASES; index++) begin
      worst[index] = 0.0;
      slowest[index] = 0.0;
      for (int k = 0; k < draws; k++) begin
        draw = seed + index * draws + k;
        if (case_names[index] == "temperature") model.load_params(cold_params);
        else model.load_params(params);
        lock(peak, draw);
        tracing = trace_file != 0 && case_names[index] == "temperature" && k == 0;
        moved_to = peak + moves[index];
        readjust(peak, moved_to, case_names[index] == "temperature", real'(k) / draws, error, took, lock_code, final_code);
        tracing = 0;
        $display("%s seed %0d: code %0d to %0d, error %.4f mV, %.4f ms", case_names[index], draw, lock_code,
                 final_code, error * 1e3, took * 1e3);
        if (magnitude(error) > magnitude(worst[index])) worst[index] = error;
        if (took > slowest[index]) slowest[index] = took;
      end
      if (magnitude(worst[index]) > magnitude(overall)) overall = worst[index];
    end

    // silent falls in the wait, just after the drop, in the climb and in the window
    model.load_params(params);
    state_names[0] = "wait";
    state_clocks[0] = 8;
    state_names[1] = "drop";
    state_clocks[1] = 16;
    state_names[2] = "climb";
    state_clocks[2] = 20;
    state_names[3] = "window";
    state_clocks[3] = 300;
    worst_abort = 0.0;
    for (int state = 0; state < STATES; state++) begin
      abort_at(state_clocks[state], seed + CASES * draws + state, distance, lowest);
      $display("abort in the %s: lowest code %0d, Vref %.5f LSB from before", state_names[state], lowest, distance);
      $display("abort_%s_lsb = %.6f", state_names[state], distance);
      if (magnitude(distance) > magnitude(worst_abort)) worst_abort = distance;
    end

    $display("readjust_error_mv = %.6f", overall * 1e3);
    for (int index = 0; index < CASES; index++) begin
      $display("%s_error_mv = %.6f", case_names[index], worst[index] * 1e3);
      $display("%s_ms = %.6f", case_names[index], slowest[index] * 1e3);
    end
    $display("abort_worst_lsb = %.6f", worst_abort);
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  end

endmodule
