// Share of model searches done in_time 10 ms under dips, over seeded dip phases and lock margins
`timescale 1ns / 1ps

module model_share;

  localparam real PERIOD = 3571.4;
  localparam real RELEASE = 100e-6;
  localparam int  LIMIT_CLOCKS = 6000;
  localparam int  CLIMB_QUIET = 64;
  localparam real LIMIT_MS = 10.0;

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

  string params;
  real   peak, guard_mv;
  int    searches, seed, late;

  // One search; late > 0 puts the first falling edge that many clocks after the climb's
  // last step of the same search without dips, which must come first with the same draw.
  task automatic search_once(input real margin, input real first_dip, input int draw,
                             output int final_code, output real lock_ms, output bit finished, output real climb_end);
    int   clocks, quiet;
    logic [7:0] previous;
    real  last_step;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    model.restart();
    model.set_supply(peak);
    if (first_dip >= 0.0) model.set_dips(0.2, 1.0 / 217.0, 0.125 / 217.0, 5e-6, first_dip);
    else model.set_dips(0.0, 1.0, 0.0, 0.0, 0.0);
    model.margin = margin;
    model.set_noise(1'b1, draw);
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
  endtask

  initial begin
    int  in_time, final_code, clean_code, draw, phase_seed;
    real lsb, margin, first_dip, lock_ms, clean_ms, climb_end, unused, share;
    bit  finished;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=<parameter file>");
    if (!$value$plusargs("vdd=%f", peak)) $fatal(1, "no +vdd=<peak supply>");
    if (!$value$plusargs("wide=%d", wide)) $fatal(1, "no +wide=<range>");
    if (!$value$plusargs("searches=%d", searches)) searches = 200;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("late=%d", late)) late = 0;
    model.load_params(params);
    if ($value$plusargs("guard_mv=%f", guard_mv)) model.guard_trip = model.trip - guard_mv * 1e-3;
    lsb = model.vp * model.gain / 256.0;

    in_time = 0;
    phase_seed = seed;
    for (int run = 0; run < searches; run++) begin
      draw = seed * 100003 + run;
      margin = lsb * ($dist_uniform(phase_seed, 0, 999999) / 1.0e6);
      if (late > 0) begin
        search_once(margin, -1.0, draw, clean_code, clean_ms, finished, climb_end);
        first_dip = climb_end + late * PERIOD * 1e-9;
      end else begin
        first_dip = RELEASE + ($dist_uniform(phase_seed, 0, 999999) / 1.0e6) / 217.0;
      end
      search_once(margin, first_dip, draw, final_code, lock_ms, finished, unused);
      if (finished && lock_ms <= LIMIT_MS) in_time++;
      $display("search %0d margin %.4f mV dip %.4f ms code %0d lock %.4f ms%s", run, margin * 1e3, first_dip * 1e3,
               final_code, lock_ms, finished ? "" : " not done");
    end

    $display("guard_used_mv = %.6f", (model.trip - model.guard_trip) * 1e3);
    $display("searches = %0d", searches);
    share = in_time;
    share = share / searches;
    $display("share_within_10ms = %.6f", share);
    $finish;
  end

endmodule
