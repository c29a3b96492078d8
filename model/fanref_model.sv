// Real-number model of Fanref around its own controller (rtl/fanref_ctrl.sv). A code or
// search change starts Vref's first-order settling toward the DAC level, and every falling
// clock edge strobes the comparator on Vref - vdiv with the dip edges' responses, the guard
// and the decision noise. The block figures come from a parameter file that the model
// benches write from block runs at the same corner.
`timescale 1ns / 1ps

module fanref_model #(
    // the product's silence before a re-adjustment; the model benches use 32
    parameter int SILENCE_CLOCKS = 1 << 18
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wide,
    input  logic       long_win,
    input  logic       silent,
    output logic [7:0] code,
    output logic       done,
    output logic       clip,
    output logic       search,
    output logic       guard,
    output logic       below,
    output logic       adjusting,
    output real        vdd,
    output real        vdiv,
    output real        vref
);

  localparam int MAX_POINTS = 16;
  localparam int MAX_TABLE = 1024;
  localparam int MAX_PROCESSES = 12;
  localparam real PI = 3.14159265358979;

  // block parameters
  real vp;                          // buffer output, V
  real gain;                        // k = Rf/R of the range in use
  real level_high[0:255];           // measured DAC levels, search high and low, V
  real level_low[0:255];
  bit  has_high[0:255];
  bit  has_low[0:255];
  real tau_dac;                     // Vref settling after a code step: dead time, then tau, s
  real delay_dac;
  real ratio;                       // vdiv / vdd
  real tau_div;                     // divider lag, s
  real trip;                        // Vref - vdiv at the flip, guard low and high, V
  real guard_trip;
  real noise_sigma[0:MAX_PROCESSES-1];  // decision noise: rms (V) and pole (Hz) of one process a decade
  real noise_pole[0:MAX_PROCESSES-1];
  bit  has_sigma[0:MAX_PROCESSES-1];
  bit  has_pole[0:MAX_PROCESSES-1];
  int  noise_processes;
  real vdd_ready;                   // below this the ready signal holds not below (design value)
  real edge_step;                   // edge tables: sample spacing (s) and edge size (V)
  real edge_size;
  real vref_rise[0:MAX_TABLE-1];    // edge copy less twin after each dip edge, V
  real vref_fall[0:MAX_TABLE-1];
  real vdiv_rise[0:MAX_TABLE-1];    // the same for vdiv, less ratio times the supply
  real vdiv_fall[0:MAX_TABLE-1];
  int  edge_points;

  // stimulus, set by the bench
  real supply_time[0:MAX_POINTS-1];
  real supply_volts[0:MAX_POINTS-1];
  int  supply_points;
  real dip_depth, dip_period, dip_width, dip_edge, dip_first;
  real margin;                      // added to vdiv, to sweep the lock margin
  bit  noise_on;
  int  seed;
  real noise_state[0:MAX_PROCESSES-1];
  real noise_time;                  // time of the last draw, negative before the first
  real origin;                      // time of the last restart, s

  // settling state
  real settle_from, settle_to, settle_start;

  logic       wide_q;
  logic       below_q;
  real        decision_margin;      // Vref - vdiv less the threshold at the last strobe, noise included

  fanref_ctrl #(
      .SILENCE_CLOCKS(SILENCE_CLOCKS)
  ) ctrl (
      .clk      (clk),
      .rst_n    (rst_n),
      .wide     (wide),
      .long_win (long_win),
      .below    (below_q),
      .silent   (silent),
      .code     (code),
      .search   (search),
      .settling (),
      .guard    (guard),
      .wide_q   (wide_q),
      .done     (done),
      .clip     (clip),
      .adjusting(adjusting)
  );

  assign below = below_q;

  function automatic real now();
    return $realtime * 1e-9 - origin;
  endfunction

  // supply at the pins
  function automatic real supply_at(real t);
    real volts;
    int  i;
    volts = supply_volts[supply_points-1];
    for (i = 1; i < supply_points; i++)
      if (t < supply_time[i]) begin
        volts = supply_volts[i-1] + (supply_volts[i] - supply_volts[i-1]) *
                (t - supply_time[i-1]) / (supply_time[i] - supply_time[i-1]);
        break;
      end
    if (t < supply_time[0]) volts = supply_volts[0];
    return volts - dip_depth * dip_shape(t);
  endfunction

  // 0 outside a dip, 1 at its bottom, linear along its edges
  function automatic real dip_shape(real t);
    real into;
    if (dip_depth == 0.0 || t < dip_first) return 0.0;
    into = t - dip_first - dip_period * $floor((t - dip_first) / dip_period);
    if (into < dip_edge) return into / dip_edge;
    if (into < dip_width - dip_edge) return 1.0;
    if (into < dip_width) return (dip_width - into) / dip_edge;
    return 0.0;
  endfunction

  // edge tables: 0 Vref after a fall, 1 Vref after a rise, 2 and 3 vdiv
  function automatic real table_value(int which, int index);
    case (which)
      0: return vref_fall[index];
      1: return vref_rise[index];
      2: return vdiv_fall[index];
      default: return vdiv_rise[index];
    endcase
  endfunction

  function automatic real table_at(int which, real after);
    real position;
    int  index;
    if (after < 0.0) return 0.0;
    position = after / edge_step;
    index = int'($floor(position));
    if (index >= edge_points - 1) return table_value(which, edge_points - 1);
    return table_value(which, index) + (table_value(which, index + 1) - table_value(which, index)) * (position - index);
  endfunction

  // Vref and vdiv disturbance after the latest dip edge, scaled from the measured edge
  function automatic real edge_response(real t, bit divider);
    real fall, rise, scale;
    if (dip_depth == 0.0 || t < dip_first || edge_points == 0) return 0.0;
    fall = dip_first + dip_period * $floor((t - dip_first) / dip_period);
    rise = fall + dip_width - dip_edge;
    scale = dip_depth / edge_size;
    if (t < rise) return scale * table_at(divider ? 2 : 0, t - fall);
    return scale * table_at(divider ? 3 : 1, t - rise);
  endfunction

  // DAC level of a code, from the nearest measured level and the nominal LSB
  function automatic real dac_level(int value, bit searching);
    real lsb;
    int  distance, nearest;
    lsb = vp * gain / 256.0;
    nearest = -1;
    for (distance = 0; distance < 256 && nearest < 0; distance++) begin
      if (value - distance >= 0 && (searching ? has_high[value-distance] : has_low[value-distance]))
        nearest = value - distance;
      else if (value + distance <= 255 && (searching ? has_high[value+distance] : has_low[value+distance]))
        nearest = value + distance;
    end
    if (nearest < 0) return vp * (1.0 + gain * (value + (searching ? 0.5 : 0.0)) / 256.0);
    return (searching ? level_high[nearest] : level_low[nearest]) + (value - nearest) * lsb;
  endfunction

  function automatic real settled_vref(real t);
    real after;
    after = t - settle_start - delay_dac;
    if (after <= 0.0) return settle_from;
    return settle_to + (settle_from - settle_to) * $exp(-after / tau_dac);
  endfunction

  function automatic real vref_at(real t);
    return settled_vref(t) + edge_response(t, 1'b0);
  endfunction

  // The divider reads the supply a lag earlier; its edge tables hold the rest.
  function automatic real vdiv_at(real t);
    return search ? ratio * supply_at(t - tau_div) + edge_response(t, 1'b1) + margin : 0.0;
  endfunction

  // settling toward the level of a new code or search state
  always @(code or search) begin
    settle_from  = settled_vref(now());
    settle_to    = dac_level(code, search);
    settle_start = now();
  end

  // Decision noise: a sum of first-order processes, each advanced from the last draw by
  //   x = a x + sigma sqrt(1 - a^2) n,  a = exp(-2 pi pole dt),  n ~ N(0, 1)
  // and drawn from its stationary spread at the first strobe after a restart.
  function automatic real normal_draw();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real noise_draw(real t);
    real decay, sum;
    sum = 0.0;
    for (int k = 0; k < noise_processes; k++) begin
      if (noise_time < 0.0) begin
        noise_state[k] = noise_sigma[k] * normal_draw();
      end else begin
        decay = $exp(-2.0 * PI * noise_pole[k] * (t - noise_time));
        noise_state[k] = decay * noise_state[k] + noise_sigma[k] * $sqrt(1.0 - decay * decay) * normal_draw();
      end
      sum += noise_state[k];
    end
    noise_time = t;
    return sum;
  endfunction

  // comparator, strobed on the falling clock edge
  always @(negedge clk) begin
    real t, difference, threshold;
    t = now();
    vdd = supply_at(t);
    vdiv = vdiv_at(t);
    vref = vref_at(t);
    difference = vref - vdiv;
    if (noise_on) difference += noise_draw(t);
    threshold = guard ? guard_trip : trip;
    decision_margin = difference - threshold;
    below_q <= search && vdd >= vdd_ready && difference < threshold;
  end

  // Restart: a new time origin and the levels at reset. Call with rst_n low.
  task automatic restart();
    origin = $realtime * 1e-9;
    settle_to = dac_level(0, 1'b1);
    settle_from = settle_to;
    settle_start = 0.0;
    noise_time = -1.0;
    below_q = 1'b0;
  endtask

  task automatic set_supply(input real volts);
    supply_points = 1;
    supply_time[0] = 0.0;
    supply_volts[0] = volts;
  endtask

  task automatic add_supply_point(input real t, input real volts);
    supply_time[supply_points] = t;
    supply_volts[supply_points] = volts;
    supply_points++;
  endtask

  task automatic set_dips(input real depth, input real period, input real width, input real ramp, input real first);
    dip_depth = depth;
    dip_period = period;
    dip_width = width;
    dip_edge = ramp;
    dip_first = first;
  endtask

  task automatic set_noise(input bit on, input int draw_seed);
    noise_on = on;
    seed = draw_seed;
    noise_time = -1.0;
  endtask

  // Parameter file: one "name index value" line each, index 0 for a single value; # starts a comment line.
  task automatic load_params(input string path);
    int           file, count, index, missing;
    logic [255:0] name;
    string        line;
    real          value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: no parameter file %s", path);
    for (index = 0; index < 256; index++) begin
      has_high[index] = 0;
      has_low[index] = 0;
    end
    for (index = 0; index < MAX_PROCESSES; index++) begin
      has_sigma[index] = 0;
      has_pole[index] = 0;
    end
    vp = -1; gain = -1; tau_dac = -1; delay_dac = -1; ratio = -1; tau_div = -1; trip = -1e9; guard_trip = -1e9;
    noise_processes = 0; edge_step = -1; edge_size = -1; edge_points = 0;
    while ($fgets(line, file)) begin
      if (line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %d %f", name, index, value);
      if (count != 3 || $isunknown(index) || index < 0 || index >= MAX_TABLE)
        $fatal(1, "model: unreadable line in %s: %0s", path, line);
      case (name)
        "vp": vp = value;
        "gain": gain = value;
        "level_high": begin level_high[index] = value; has_high[index] = 1; end
        "level_low": begin level_low[index] = value; has_low[index] = 1; end
        "tau_dac": tau_dac = value;
        "delay_dac": delay_dac = value;
        "ratio": ratio = value;
        "tau_div": tau_div = value;
        "trip": trip = value;
        "guard_trip": guard_trip = value;
        "noise_sigma", "noise_pole": begin
          if (index >= MAX_PROCESSES) $fatal(1, "model: noise process %0d beyond the model's %0d in %s", index, MAX_PROCESSES, path);
          if (name == "noise_sigma") begin noise_sigma[index] = value; has_sigma[index] = 1; end
          else begin noise_pole[index] = value; has_pole[index] = 1; end
          if (index + 1 > noise_processes) noise_processes = index + 1;
        end
        "vdd_ready": vdd_ready = value;
        "edge_step": edge_step = value;
        "edge_size": edge_size = value;
        "vref_rise": vref_rise[index] = value;
        "vref_fall": vref_fall[index] = value;
        "vdiv_rise": vdiv_rise[index] = value;
        "vdiv_fall": begin vdiv_fall[index] = value; if (index + 1 > edge_points) edge_points = index + 1; end
        default: $fatal(1, "model: unknown parameter %s in %s", name, path);
      endcase
    end
    $fclose(file);
    missing = (vp <= 0) + (gain <= 0) + (tau_dac <= 0) + (delay_dac < 0) + (ratio <= 0) + (tau_div < 0) + (trip < -1.0)
            + (guard_trip < -1.0) + (noise_processes == 0);
    for (index = 0; index < noise_processes; index++)
      missing += !has_sigma[index] || !has_pole[index] || noise_sigma[index] < 0.0 || noise_pole[index] <= 0.0;
    if (missing) $fatal(1, "model: %0d parameters missing from %s", missing, path);
    if (edge_points > 0 && (edge_step <= 0 || edge_size <= 0)) $fatal(1, "model: edge tables without their step or size");
  endtask

  // New block figures in mid-run, for a temperature move: Vref settles from where it is to the
  // new level of the code held.
  task automatic swap_params(input string path);
    real from;
    from = settled_vref(now());
    load_params(path);
    settle_from = from;
    settle_to = dac_level(code, search);
    settle_start = now();
  endtask

  initial begin
    supply_points = 1;
    supply_time[0] = 0.0;
    supply_volts[0] = 1.8;
    dip_depth = 0.0;
    margin = 0.0;
    noise_on = 0;
    seed = 1;
    noise_time = -1.0;
    noise_processes = 0;
    origin = 0.0;
    edge_points = 0;
    vdd_ready = 1.45;
  end

endmodule
