// Self-checking bench of the search controller inside the real-number model
`timescale 1ns / 1ps

module controller_bench;

  localparam real PERIOD = 3571.4;
  localparam int SETTLE_CLOCKS = 16;
  localparam int SHORT_WINDOW = 32;
  localparam int LONG_WINDOW = 2048;
  localparam int HOLD_CLOCKS = 40;
  localparam int ADJUST_HOLD = 8;
  localparam int SILENCE_CLOCKS = 1 << 18;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wide = 1'b0;
  logic       long_win = 1'b0;
  logic [7:0] code;
  logic       done, clip, search, guard, below, adjusting;
  logic       silent = 1'b0;
  real        vdd, vdiv, vref;

  fanref_model model (
      .clk     (clk),
      .rst_n   (rst_n),
      .wide    (wide),
      .long_win(long_win),
      .silent  (silent),
      .code    (code),
      .done    (done),
      .clip    (clip),
      .search  (search),
      .guard   (guard),
      .below   (below),
      .adjusting(adjusting),
      .vdd     (vdd),
      .vdiv    (vdiv),
      .vref    (vref)
  );

  always #(PERIOD / 2) clk = ~clk;

  string narrow_params, wide_params;
  int    checks = 0;
  int    failures = 0;
  int    listed_misses = 0;

  // record of one search, counted in clocks since release
  bit    tracking = 0;
  int    cycle;
  int    first_step, last_step, done_cycle, steps;
  int    guard_delay;
  real   last_step_time;
  int    guard_errors, guard_clocks, code_falls, frozen_errors, search_errors, settling_errors;
  bit    toggling = 0;
  logic [7:0] previous_code;
  real   vdd_at_first_step;
  bit    expected_guard;

  // record of the latest re-adjustment, in the same clocks
  int    adjust_rise, adjust_fall, search_fall, silent_fall, first_drop;
  int    adjust_drops, adjust_steps, adjust_last_step, adjust_last_drop, adjust_guard_clocks;
  int    saved_code, dropped_code, adjust_falls, adjust_errors, unsettled;
  logic  previous_adjusting, previous_search;

  function automatic real lsb();
    return model.vp * model.gain / 256.0;
  endfunction

  // Vref less its final level at the present code with search low
  function automatic real vref_offset();
    return model.vref_at(model.now()) - model.dac_level(code, 1'b0);
  endfunction

  function automatic int later(input int first, input int second);
    return first > second ? first : second;
  endfunction

  task automatic adjust_error(input string reason);
    adjust_errors++;
    $display("  re-adjustment: %s at clock %0d", reason, cycle);
  endtask

  always @(posedge clk) begin
    if (tracking) begin
      #1;
      cycle++;

      // Locked between re-adjustments, the bulk of every silence, with the checks in one line.
      if (done_cycle >= 0 && adjusting === 1'b0 && previous_adjusting === 1'b0) begin
        if (done !== 1'b1 || search !== 1'b0 || guard !== 1'b0 || code != previous_code ||
            model.ctrl.settling !== 1'b0)
          frozen_errors++;
      end else begin
        // start-up steps, and no code change after done outside a re-adjustment
        if (code != previous_code) begin
          if (done_cycle < 0) begin
            if (code < previous_code) code_falls++;
            if (first_step < 0) begin
              first_step = cycle;
              vdd_at_first_step = vdd;
            end
            last_step = cycle;
            last_step_time = model.now();
            steps++;
          end else if (adjusting !== 1'b1) code_falls++;
        end

        // re-adjustment sequence
        if (adjusting === 1'b1 && previous_adjusting !== 1'b1) begin
          adjust_rise = cycle;
          adjust_fall = -1;
          search_fall = -1;
          silent_fall = -1;
          first_drop = -1;
          adjust_drops = 0;
          adjust_steps = 0;
          adjust_last_step = -1;
          adjust_last_drop = -1;
          adjust_guard_clocks = 0;
          saved_code = previous_code;
          dropped_code = -1;
          if (done !== 1'b1 || search !== 1'b1 || previous_search !== 1'b0 || code != previous_code)
            adjust_error("a start without search rising, or with a code change");
        end else if (adjusting === 1'b1) begin
          if (silent !== 1'b1 && silent_fall < 0) silent_fall = cycle;
          if (search === 1'b1 && silent !== 1'b1) adjust_error("search high on a clock with silent low");
          if (search !== 1'b1 && previous_search === 1'b1) begin
            search_fall = cycle;
            if (silent_fall == cycle) begin
              if (code != saved_code) adjust_error("the old code is not restored");
            end else begin
              if (code != previous_code) adjust_error("the code changes at the end");
              if (cycle - later(adjust_last_step, adjust_last_drop) != LONG_WINDOW)
                adjust_error("a window of the wrong length");
              if (adjust_last_step < adjust_last_drop && code != 0)
                adjust_error("a window with no step ends above code 0");
            end
          end else if (search !== 1'b1) begin
            if (code != previous_code) adjust_error("the code changes in the hold");
          end else if (code == previous_code + 1) begin
            if (below !== 1'b1 || adjust_drops == 0) adjust_error("a step without below or before the drop");
            adjust_steps++;
            adjust_last_step = cycle;
          end else if (code < previous_code) begin
            if (code != (previous_code > 8 ? previous_code - 8 : 0))
              adjust_error("a drop other than 8 codes or to 0");
            if (adjust_drops == 0 ? cycle - adjust_rise != SETTLE_CLOCKS
                                  : cycle - adjust_last_drop != LONG_WINDOW || adjust_last_step > adjust_last_drop)
              adjust_error("a drop on the wrong clock");
            if (adjust_drops == 0) first_drop = cycle;
            adjust_drops++;
            adjust_last_drop = cycle;
            dropped_code = code;
          end else if (code != previous_code) adjust_error("a code change other than a step or a drop");
          if (guard === 1'b1) adjust_guard_clocks++;
        end else if (previous_adjusting === 1'b1) begin
          adjust_fall = cycle;
          adjust_falls++;
          // Vref must have settled at the code kept before the driver leaves its mute
          if (vref_offset() > 0.05 * lsb() || vref_offset() < -0.05 * lsb()) begin
            unsettled++;
            $display("  re-adjustment: Vref %.4f mV off its final level when adjusting falls", 1e3 * vref_offset());
          end
        end

        // Guard high on the quiet clocks after a step, from the (delay + 1)th quiet clock
        // after the latest step on. The delay is the long one in every re-adjustment.
        expected_guard = done_cycle < 0 && !done && code == previous_code && first_step >= 0 &&
                         cycle - last_step > guard_delay;
        if (adjusting === 1'b1 && search === 1'b1 && code == previous_code && adjust_last_step >= 0 &&
            cycle - adjust_last_step > model.ctrl.GUARD_DELAY_LONG)
          expected_guard = 1'b1;
        if (guard !== expected_guard) guard_errors++;
        if (guard === 1'b1 && adjusting !== 1'b1) guard_clocks++;

        // filter bypass through the wait only
        if (model.ctrl.settling !== (cycle < SETTLE_CLOCKS)) settling_errors++;

        // After done, search is high only within a re-adjustment.
        if (done === 1'b1 && done_cycle < 0) done_cycle = cycle;
        if (done_cycle >= 0 && ((code != previous_code && adjusting !== 1'b1) || done !== 1'b1)) frozen_errors++;
        if (done !== 1'b1) begin
          if (search !== 1'b1 || adjusting !== 1'b0) search_errors++;
        end else if (adjusting === 1'b1) begin
          if (search !== 1'b1 && search !== 1'b0) search_errors++;
        end else if (adjusting !== 1'b0 || search !== 1'b0) search_errors++;
      end

      previous_code = code;
      previous_adjusting = adjusting;
      previous_search = search;
    end
  end

  // Listed misses fail for a known reason and are counted apart. direct_21 holds the
  // first reset contract, 19.5 mV/ms narrow, which left out the guard: once the guard is
  // up, each step of a slow ramp needs VDD/2 to rise one LSB plus the guard in 32 clocks.
  // track_21 kept up before the guard delay, because a step that came with the guard up
  // left the next one only an LSB to find. With the delay a step comes early in the
  // window, with the guard still low, and the next one needs the LSB plus the guard.
  function automatic bit listed(input string name);
    return name == "direct_21.done" || name == "direct_21.code" ||
           name == "track_21.done" || name == "track_21.code";
  endfunction

  task automatic check(input string name, input bit passed, input string detail);
    checks++;
    if (passed && listed(name)) begin
      failures++;
      $display("miss %s: listed as a miss but passes, so it must leave the list", name);
    end else if (passed) $display("pass %s", name);
    else if (listed(name)) begin
      listed_misses++;
      $display("listed miss %s: %s", name, detail);
    end else begin
      failures++;
      $display("miss %s: %s", name, detail);
    end
  endtask

  task automatic check_value(input string name, input int got, input int expected);
    check(name, got == expected, $sformatf("got %0d, expected %0d", got, expected));
  endtask

  // lock code: the first code whose search-high level lies above VDD/2 plus the trip point
  function automatic int lock_code(input real supply);
    int value;
    for (value = 0; value < 256; value++)
      if (model.dac_level(value, 1'b1) > model.ratio * supply + model.trip) return value;
    return 255;
  endfunction

  function automatic int clocks_at(input real seconds);
    return int'($ceil(seconds / (PERIOD * 1e-9)));
  endfunction

  // Icarus loses a string chosen by ?:, so the range is picked with if
  task automatic load_range(input bit wide_pin);
    if (wide_pin) model.load_params(wide_params);
    else model.load_params(narrow_params);
  endtask

  // Reset, load the range's parameters and set the pins. The model takes its DAC gain
  // from the parameter file and not from wide_q, so the file must match the wide pin.
  // The caller then sets the supply, whose times count from here, and releases.
  task automatic reset_for(input bit wide_pin, input bit long_pin);
    tracking = 0;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    load_range(wide_pin);
    model.set_noise(1'b0, 1);
    model.set_dips(0.0, 1.0, 0.0, 0.0, 0.0);
    wide = wide_pin;
    long_win = long_pin;
    silent = 1'b0;
    guard_delay = long_pin ? model.ctrl.GUARD_DELAY_LONG : model.ctrl.GUARD_DELAY_SHORT;
    model.restart();
  endtask

  task automatic release_reset();
    cycle = 0;
    first_step = -1;
    last_step = -1;
    done_cycle = -1;
    steps = 0;
    guard_errors = 0;
    guard_clocks = 0;
    code_falls = 0;
    frozen_errors = 0;
    search_errors = 0;
    settling_errors = 0;
    previous_code = code;
    vdd_at_first_step = 0.0;
    adjust_rise = -1;
    adjust_fall = -1;
    search_fall = -1;
    adjust_falls = 0;
    adjust_errors = 0;
    unsettled = 0;
    previous_adjusting = adjusting;
    previous_search = search;
    tracking = 1;
    rst_n = 1'b1;
  endtask

  // Run until done plus a hold, or give up after a count of clocks.
  task automatic run_to_done(input int limit);
    while (done !== 1'b1 && cycle < limit) @(negedge clk);
    repeat (HOLD_CLOCKS) @(negedge clk);
  endtask

  // checks common to every search that ends
  task automatic check_search(input string name, input int expected_code, input int window, input bit expected_clip,
                              input bit wide_pin);
    check_value({name, ".code"}, code, expected_code);
    check({name, ".done"}, done_cycle >= 0 && last_step >= 0,
          $sformatf("done at clock %0d, last step at clock %0d", done_cycle, last_step));
    check_value({name, ".window"}, done_cycle - last_step, window);
    check_value({name, ".clip"}, clip, expected_clip);
    check_value({name, ".wide_q"}, model.wide_q, wide_pin);
    check_value({name, ".guard"}, guard_errors, 0);
    check_value({name, ".settling"}, settling_errors, 0);
    check_value({name, ".frozen"}, frozen_errors + code_falls + search_errors, 0);
  endtask

  // Climb on a settled supply. Vref still lacks 17 % of an LSB at the strobe half a
  // clock after a step, so the supplies are chosen with the lock level at least 0.39 mV
  // above VDD/2 plus the trip point, where the lock code is exact.
  task automatic climb(input string name, input bit wide_pin, input bit long_pin, input real supply);
    int expected;
    reset_for(wide_pin, long_pin);
    model.set_supply(supply);
    expected = lock_code(supply);
    release_reset();
    run_to_done(4000);
    check_search(name, expected, long_pin ? LONG_WINDOW : SHORT_WINDOW, 1'b0, wide_pin);
    check_value({name, ".first_step"}, first_step, SETTLE_CLOCKS + 1);
    check_value({name, ".steps"}, steps, expected);
    check_value({name, ".guard_clocks"}, guard_clocks, (long_pin ? LONG_WINDOW : SHORT_WINDOW) - 1 - guard_delay);
  endtask

  // Search on a rising supply, short window. With the 32-clock window a step must follow
  // within 114.3 us. The guard is low for the first 16 quiet clocks, where a step needs
  // VDD/2 to rise one LSB, and up for the rest, so VDD/2 must rise one LSB plus the guard
  // in the whole window. With the nominal 0.5 mV guard that is 28.3 mV/ms of supply
  // (narrow) and 42.9 mV/ms (wide); the contract takes the guard's 1.0 mV bound, 37 and
  // 52 mV/ms, which the bound cases run with the guard set there.
  task automatic ramp(input string name, input bit wide_pin, input real start, input real knee, input real rate,
                      input bit keeps_up, input real guard = 0.0);
    int ramp_end, expected;
    reset_for(wide_pin, 1'b0);
    if (guard > 0.0) model.guard_trip = model.trip - guard;
    model.set_supply(start);
    if (knee > start) model.add_supply_point((knee - start) / 40.0, knee);
    else knee = start;
    ramp_end = clocks_at((knee - start) / 40.0 + (1.80 - knee) / rate);
    model.add_supply_point((knee - start) / 40.0 + (1.80 - knee) / rate, 1.80);
    expected = lock_code(1.80);
    release_reset();
    run_to_done(ramp_end + 3000);
    check({name, ".done"}, done_cycle >= 0 && (keeps_up ? done_cycle > ramp_end : done_cycle < ramp_end),
          $sformatf("done at clock %0d, supply at 1.80 V from clock %0d", done_cycle, ramp_end));
    // The last steps on a rising supply come with the guard up, so the code can stop
    // one short of the settled lock code.
    if (keeps_up)
      check({name, ".code"}, code == expected || code == expected - 1,
            $sformatf("got %0d, expected %0d or %0d", code, expected - 1, expected));
    else
      check({name, ".code"}, code < expected - 1, $sformatf("got %0d, lock code %0d", code, expected));
    check_value({name, ".window"}, done_cycle - last_step, SHORT_WINDOW);
    check_value({name, ".guard"}, guard_errors, 0);
    check_value({name, ".frozen"}, frozen_errors + code_falls + search_errors, 0);
  endtask

  // A 200 mV dip falls just after the first quiet clock and has risen again inside
  // quiet clock guard_delay + extra, so the strobe after the rising edge sees the guard
  // low (extra 0) or up (extra 1). The lock code's level lies well above VDD/2, so the
  // edge must not step the code either way.
  bit  watching = 0;
  real rise_end;
  int  guard_at_rise;

  always @(negedge clk)
    if (watching && model.now() > rise_end) begin
      guard_at_rise = guard;
      watching = 0;
    end

  task automatic dip_after_climb(input string name, input int extra);
    int  expected, step_clock;
    real step_time, fall_start, clock;
    clock = PERIOD * 1e-9;

    // undipped search for the time of the last step
    reset_for(1'b0, 1'b1);
    model.set_supply(1.98);
    expected = lock_code(1.98);
    release_reset();
    run_to_done(4000);
    step_clock = last_step;
    step_time = last_step_time;

    reset_for(1'b0, 1'b1);
    model.set_supply(1.98);
    fall_start = step_time + 1.1 * clock;
    rise_end = step_time + (guard_delay + extra) * clock + 0.1 * clock;
    model.set_dips(0.2, 1.0, rise_end - fall_start, 5e-6, fall_start);
    guard_at_rise = -1;
    watching = 1;
    release_reset();
    run_to_done(4000);
    watching = 0;
    check_search(name, expected, LONG_WINDOW, 1'b0, 1'b0);
    check_value({name, ".last_step"}, last_step, step_clock);
    check_value({name, ".guard_at_rise"}, guard_at_rise, extra > 0);
  endtask

  task automatic toggled_pins(input string name, input bit wide_pin, input bit long_pin);
    int expected;
    reset_for(wide_pin, long_pin);
    model.set_supply(1.80);
    expected = lock_code(1.80);
    toggling = 1;
    release_reset();
    run_to_done(4000);
    toggling = 0;
    check_search(name, expected, long_pin ? LONG_WINDOW : SHORT_WINDOW, 1'b0, wide_pin);
  endtask

  // outputs at their reset values
  task automatic check_reset_outputs(input string name);
    check(name, code === 8'd0 && search === 1'b1 && model.ctrl.settling === 1'b1 && guard === 1'b0 &&
                model.wide_q === 1'b0 && done === 1'b0 && clip === 1'b0 && adjusting === 1'b0,
          $sformatf("code %0d search %b settling %b guard %b wide_q %b done %b clip %b adjusting %b", code, search,
                    model.ctrl.settling, guard, model.wide_q, done, clip, adjusting));
  endtask

  // Pins toggle on every clock once sampled.
  always @(negedge clk)
    if (toggling && cycle >= 1 && !done) begin
      wide = ~wide;
      long_win = ~long_win;
    end

  // The re-adjustment cases keep the product's SILENCE_CLOCKS, so every case waits 2^18
  // clocks of silence, 2 to 3 s of CPU time in Icarus.

  // supply whose VDD/2 plus the trip point lies half an LSB under a code's search level
  function automatic real supply_for(input int value);
    return (model.dac_level(value, 1'b1) - 0.5 * lsb() - model.trip) / model.ratio;
  endfunction

  // supply change that moves VDD/2 by a number of LSB
  function automatic real lsb_supply(input real count);
    return count * lsb() / model.ratio;
  endfunction

  // Lock with silent high from the release, so the silence counts from the lock.
  task automatic lock_silent(input string name, input bit wide_pin, input real supply);
    reset_for(wide_pin, 1'b0);
    model.set_supply(supply);
    silent = 1'b1;
    release_reset();
    while (done !== 1'b1 && cycle < 4000) @(negedge clk);
    check_value({name, ".lock"}, code, lock_code(supply));
  endtask

  // Run until the next fall of adjusting, or give up after a silence and four windows.
  task automatic run_adjustment();
    int falls, limit;
    falls = adjust_falls;
    limit = cycle + SILENCE_CLOCKS + 4 * LONG_WINDOW;
    while (adjust_falls == falls && cycle < limit) @(negedge clk);
  endtask

  // Hold silent low from the clock after the current one on.
  task automatic silent_low_next();
    silent = 1'b0;
    @(negedge clk);
  endtask

  task automatic check_sequence(input string name);
    check_value({name, ".sequence"}, adjust_errors, 0);
    check_value({name, ".frozen"}, frozen_errors + code_falls + search_errors, 0);
    check_value({name, ".guard"}, guard_errors, 0);
    check_value({name, ".settled"}, unsettled, 0);
  endtask

  // A re-adjustment that ran to its end. The silence began after clock start.
  task automatic check_adjustment(input string name, input int start, input int expected_code, input int windows,
                                  input bit expected_clip);
    check({name, ".ends"}, adjust_rise > start && adjust_fall > adjust_rise,
          $sformatf("adjusting rose at clock %0d and fell at clock %0d, silence from clock %0d", adjust_rise,
                    adjust_fall, start));
    check_value({name, ".start"}, adjust_rise - start, SILENCE_CLOCKS);
    check_value({name, ".code"}, code, expected_code);
    check_value({name, ".clip"}, clip, expected_clip);
    check_value({name, ".drop"}, first_drop - adjust_rise, SETTLE_CLOCKS);
    check_value({name, ".windows"}, adjust_drops, windows);
    check_value({name, ".steps"}, adjust_steps, expected_code - dropped_code);
    check_value({name, ".window"}, search_fall - later(adjust_last_step, adjust_last_drop), LONG_WINDOW);
    check_value({name, ".hold"}, adjust_fall - search_fall, ADJUST_HOLD);
    check_value({name, ".guard_clocks"}, adjust_guard_clocks,
                adjust_steps > 0 ? LONG_WINDOW - 1 - model.ctrl.GUARD_DELAY_LONG : 0);
    check_sequence(name);
  endtask

  // Lock on one supply, move it once done is high, and re-adjust.
  task automatic readjust(input string name, input bit wide_pin, input real supply, input real moved, input int windows,
                          input bit expected_clip = 1'b0);
    lock_silent(name, wide_pin, supply);
    model.set_supply(moved);
    run_adjustment();
    check_adjustment(name, done_cycle, lock_code(moved), windows, expected_clip);
  endtask

  // VDD/2 moved by a number of LSB since the lock, narrow or wide, at 1.80 V
  task automatic drift(input string name, input bit wide_pin, input int count, input int windows);
    int locked;
    lock_silent(name, wide_pin, 1.80);
    locked = code;
    model.set_supply(1.80 + lsb_supply(count));
    run_adjustment();
    check_adjustment(name, done_cycle, lock_code(1.80 + lsb_supply(count)), windows, 1'b0);
    check_value({name, ".moved"}, code - locked, count);
  endtask

  // Silent falls at one state of a re-adjustment after a 3 LSB fall since the lock (narrow,
  // 1.80 V): 0 in the wait, 1 on the drop clock, 2 in the climb, 3 in the window, 4 in the hold.
  task automatic abort(input string name, input int state);
    int locked;
    lock_silent(name, 1'b0, 1.80);
    locked = code;
    model.set_supply(1.80 - lsb_supply(3));
    while (adjusting !== 1'b1 && cycle < done_cycle + SILENCE_CLOCKS + 10) @(negedge clk);
    case (state)
      0: while (cycle < adjust_rise + 4) @(negedge clk);
      1: while (cycle < adjust_rise + SETTLE_CLOCKS - 1) @(negedge clk);
      2: while (adjust_steps < 2 && cycle < adjust_rise + 100) @(negedge clk);
      3: while ((adjust_steps < 5 || cycle < adjust_last_step + 100) && cycle < adjust_rise + 200) @(negedge clk);
      default: while ((search_fall < 0 || cycle < search_fall + 2) && cycle < adjust_rise + 3000) @(negedge clk);
    endcase
    silent_low_next();
    run_adjustment();
    check_value({name, ".start"}, adjust_rise - done_cycle, SILENCE_CLOCKS);
    check_value({name, ".hold"}, adjust_fall - search_fall, ADJUST_HOLD);
    if (state < 4) begin
      check_value({name, ".code"}, code, locked);
      check_value({name, ".search_fall"}, search_fall - silent_fall, 0);
    end else begin
      check_value({name, ".code"}, code, lock_code(1.80 - lsb_supply(3)));
      check_value({name, ".in_hold"}, silent_fall - search_fall, 3);
      check_value({name, ".window"}, search_fall - adjust_last_step, LONG_WINDOW);
    end
    case (state)
      0: check_value({name, ".silent_fall"}, silent_fall - adjust_rise, 5);
      1: begin
        check_value({name, ".silent_fall"}, silent_fall - adjust_rise, SETTLE_CLOCKS);
        check_value({name, ".windows"}, adjust_drops, 0);
      end
      2: check_value({name, ".steps"}, adjust_steps, 2);
      3: check_value({name, ".silent_fall"}, silent_fall - adjust_last_step, 101);
      default: ;
    endcase
    check_sequence(name);
  endtask

  initial begin
    int expected;

    if (!$value$plusargs("narrow=%s", narrow_params)) $fatal(1, "no +narrow=<parameter file>");
    if (!$value$plusargs("wide=%s", wide_params)) $fatal(1, "no +wide=<parameter file>");

    // normal climb, both ranges and windows
    climb("climb_narrow_1v8_short", 1'b0, 1'b0, 1.80);
    climb("climb_narrow_1v8_long", 1'b0, 1'b1, 1.80);
    climb("climb_narrow_1v62_short", 1'b0, 1'b0, 1.62);
    climb("climb_narrow_1v98_short", 1'b0, 1'b0, 1.98);
    climb("climb_wide_1v8_short", 1'b1, 1'b0, 1.80);
    climb("climb_wide_1v8_long", 1'b1, 1'b1, 1.80);
    climb("climb_wide_1v62_short", 1'b1, 1'b0, 1.62);
    climb("climb_wide_1v98_long", 1'b1, 1'b1, 1.98);

    // early release: 1.40 V, 0.5 V/ms to 1.55 V, then 1.8 V/ms to 1.8 V, narrow, short window
    reset_for(1'b0, 1'b0);
    model.set_supply(1.40);
    model.add_supply_point(0.3e-3, 1.55);
    model.add_supply_point(0.3e-3 + 0.25 / 1800.0, 1.80);
    expected = lock_code(1.80);
    release_reset();
    run_to_done(4000);
    check_search("early_release", expected, SHORT_WINDOW, 1'b0, 1'b0);
    check("early_release.waits", vdd_at_first_step >= 2.0 * (model.dac_level(0, 1'b1) - model.trip),
          $sformatf("first step at clock %0d on a %.4f V supply", first_step, vdd_at_first_step));
    check("early_release.after_ramp", done_cycle > clocks_at(0.3e-3 + 0.25 / 1800.0),
          $sformatf("done at clock %0d", done_cycle));

    // never steps: VDD/2 (0.75 V) under the narrow code-0 level, so the long window runs
    for (int pin = 0; pin < 2; pin++) begin
      string name;
      name = pin ? "never_steps_long" : "never_steps_short";
      reset_for(1'b0, pin[0]);
      model.set_supply(1.50);
      release_reset();
      run_to_done(4000);
      check_value({name, ".code"}, code, 0);
      check_value({name, ".done"}, done_cycle, SETTLE_CLOCKS + LONG_WINDOW);
      check_value({name, ".steps"}, steps, 0);
      check_value({name, ".clip"}, clip, 0);
      check_value({name, ".guard"}, guard_errors + guard_clocks, 0);
      check_value({name, ".frozen"}, frozen_errors + code_falls + search_errors, 0);
    end

    // Slow ramps from a release at 1.50 V. The tracking cases rise at 40 mV/ms to
    // 1.62 V and then at 18 or 21 mV/ms to 1.80 V. The direct cases rise at one
    // rate all the way, on both sides of the tracking limit.
    ramp("track_18", 1'b0, 1.50, 1.62, 18.0, 1'b0);
    ramp("track_21", 1'b0, 1.50, 1.62, 21.0, 1'b1);
    ramp("direct_15", 1'b0, 1.50, 0.0, 15.0, 1'b0);
    check_value("direct_15.code_1", code, 1);
    ramp("direct_18", 1'b0, 1.50, 0.0, 18.0, 1'b0);
    ramp("direct_21", 1'b0, 1.50, 0.0, 21.0, 1'b1);
    ramp("direct_26", 1'b0, 1.50, 0.0, 26.0, 1'b0);
    ramp("direct_30", 1'b0, 1.50, 0.0, 30.0, 1'b1);
    ramp("direct_37", 1'b0, 1.50, 0.0, 37.0, 1'b1);
    ramp("wide_direct_40", 1'b1, 1.50, 0.0, 40.0, 1'b0);
    ramp("wide_direct_46", 1'b1, 1.50, 0.0, 46.0, 1'b1);
    ramp("wide_direct_52", 1'b1, 1.50, 0.0, 52.0, 1'b1);

    // the reset contract at the guard's 1.0 mV bound, on both sides
    ramp("bound_direct_33", 1'b0, 1.50, 0.0, 33.0, 1'b0, 1.0e-3);
    ramp("bound_direct_37", 1'b0, 1.50, 0.0, 37.0, 1'b1, 1.0e-3);
    ramp("bound_wide_direct_47", 1'b1, 1.50, 0.0, 47.0, 1'b0, 1.0e-3);
    ramp("bound_wide_direct_52", 1'b1, 1.50, 0.0, 52.0, 1'b1, 1.0e-3);

    // short dips whose rising edge ends guard_delay and guard_delay + 1 quiet clocks
    // after the last climb step, long window
    dip_after_climb("dip_rise_at_delay", 0);
    dip_after_climb("dip_rise_after_delay", 1);

    // saturation: VDD/2 above the top level of the range
    reset_for(1'b0, 1'b0);
    model.set_supply(2.20);
    release_reset();
    run_to_done(4000);
    check_search("saturate_narrow", 255, SHORT_WINDOW, 1'b1, 1'b0);
    check_value("saturate_narrow.guard_clocks", guard_clocks, SHORT_WINDOW - 1 - guard_delay);
    reset_for(1'b1, 1'b1);
    model.set_supply(2.40);
    release_reset();
    run_to_done(4000);
    check_search("saturate_wide_long", 255, LONG_WINDOW, 1'b1, 1'b1);
    check_value("saturate_wide_long.guard_clocks", guard_clocks, LONG_WINDOW - 1 - guard_delay);

    // pins toggled on every clock after release leave range and window as sampled
    toggled_pins("pins_narrow_short", 1'b0, 1'b0);
    toggled_pins("pins_wide_long", 1'b1, 1'b1);

    // reset in mid-climb, then a clean search in the other range
    reset_for(1'b0, 1'b0);
    model.set_supply(1.80);
    release_reset();
    while (code < 60) @(negedge clk);
    @(posedge clk);
    #900 rst_n = 1'b0;
    #1 check_reset_outputs("reset_mid_climb.outputs");
    reset_for(1'b1, 1'b0);
    model.set_supply(1.80);
    expected = lock_code(1.80);
    release_reset();
    run_to_done(4000);
    check_search("reset_mid_climb", expected, SHORT_WINDOW, 1'b0, 1'b1);
    check_value("reset_mid_climb.first_step", first_step, SETTLE_CLOCKS + 1);

    // reset inside the quiet window, with the guard up
    reset_for(1'b0, 1'b0);
    model.set_supply(1.80);
    release_reset();
    while (guard !== 1'b1 && cycle < 4000) @(negedge clk);
    repeat (5) @(negedge clk);
    #300 rst_n = 1'b0;
    #1 check_reset_outputs("reset_in_window.outputs");
    reset_for(1'b0, 1'b0);
    model.set_supply(1.80);
    expected = lock_code(1.80);
    release_reset();
    run_to_done(4000);
    check_search("reset_in_window", expected, SHORT_WINDOW, 1'b0, 1'b0);
    check_value("reset_in_window.first_step", first_step, SETTLE_CLOCKS + 1);

    // Silence: the start comes on the 2^18th silent clock after the lock, one clock
    // with silent low where the next start would come starts the count again, and so
    // does the end of a re-adjustment.
    lock_silent("silence_after_lock", 1'b0, 1.80);
    expected = code;
    run_adjustment();
    check_adjustment("silence_after_lock", done_cycle, expected, 1, 1'b0);
    begin
      int start;
      start = adjust_fall;
      while (cycle < start + SILENCE_CLOCKS - 1) @(negedge clk);
      silent_low_next();
      silent = 1'b1;
      run_adjustment();
      check_adjustment("silence_restarted", start + SILENCE_CLOCKS, expected, 1, 1'b0);
      start = adjust_fall;
      run_adjustment();
      check_adjustment("silence_after_adjustment", start, expected, 1, 1'b0);
    end

    // Drift since the lock. A supply that fell by 3 and 7 LSB of VDD/2 needs one window
    // and by 9 LSB two, because the saved code sits 0 to 1 LSB above vdiv and the drop
    // of 8 codes then covers 7 LSB. A supply that rose needs one window at any drift.
    drift("fall_3_narrow", 1'b0, -3, 1);
    drift("fall_7_narrow", 1'b0, -7, 1);
    drift("fall_9_narrow", 1'b0, -9, 2);
    drift("fall_3_wide", 1'b1, -3, 1);
    drift("fall_7_wide", 1'b1, -7, 1);
    drift("fall_9_wide", 1'b1, -9, 2);
    drift("rise_9_narrow", 1'b0, 9, 1);
    drift("rise_5_wide", 1'b1, 5, 1);

    // silent falling at each state
    abort("abort_wait", 0);
    abort("abort_drop", 1);
    abort("abort_climb", 2);
    abort("abort_hold", 4);
    abort("abort_window", 3);

    // after an abort the next silence re-adjusts in full
    begin
      int start;
      start = cycle;
      silent = 1'b1;
      run_adjustment();
      check_adjustment("abort_then_adjust", start, lock_code(1.80 - lsb_supply(3)), 1, 1'b0);
    end

    // saturation: the drops stop at code 0, the climb at 255 with clip (supplies from the
    // narrow range's levels)
    load_range(1'b0);
    readjust("floor_two_drops", 1'b0, supply_for(12), 1.50, 2);
    readjust("floor_and_climb", 1'b0, supply_for(5), supply_for(5), 1);
    readjust("clip_rises", 1'b0, supply_for(250), 2.20, 1, 1'b1);
    readjust("clip_clears", 1'b0, 2.20, supply_for(250), 1);

    // reset in the climb of a re-adjustment, then an ordinary search with silent high
    lock_silent("reset_adjusting", 1'b0, 1.80);
    model.set_supply(1.80 - lsb_supply(3));
    while ((adjust_steps < 2 || adjusting !== 1'b1) && cycle < done_cycle + SILENCE_CLOCKS + 100) @(negedge clk);
    check("reset_adjusting.in_climb", adjusting === 1'b1 && adjust_steps == 2,
          $sformatf("adjusting %b after %0d steps", adjusting, adjust_steps));
    @(posedge clk);
    #900 rst_n = 1'b0;
    #1 check_reset_outputs("reset_adjusting.outputs");
    reset_for(1'b1, 1'b0);
    model.set_supply(1.80);
    silent = 1'b1;
    expected = lock_code(1.80);
    release_reset();
    run_to_done(4000);
    check_search("reset_adjusting", expected, SHORT_WINDOW, 1'b0, 1'b1);
    check_value("reset_adjusting.first_step", first_step, SETTLE_CLOCKS + 1);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("listed_misses = %0d", listed_misses);
    $finish;
  end

endmodule
