`timescale 1ns / 1ps

module model_top;
  import enk_model_pkg::*;

  localparam real PI = 3.14159265358979323846;
  localparam real PRECHARGE_SHARE = 0.65;

  enk_params_t params;
  real         start_v;
  real         start_phase;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       code_load = 1'b0;
  logic [5:0] code_in = '0;
  logic       ad_on_n, pzp_low, sign;
  logic       flipx, flipn, flip, cmp_en;
  logic [5:0] code;

  enk_plant plant (
    .clk(clk),
    .params(params),
    .start_v(start_v),
    .start_phase(start_phase),
    .flipx(flipx),
    .flipn(flipn),
    .flip(flip),
    .cmp_en(cmp_en),
    .ad_on_n(ad_on_n),
    .pzp_low(pzp_low),
    .sign(sign)
  );

  flip_cal calibration (
    .clk(clk),
    .rst_n(rst_n),
    .flip_en(1'b1),
    .ad_on_n(ad_on_n),
    .pzp_low(pzp_low),
    .sign(sign),
    .code_load(code_load),
    .code_in(code_in),
    .flipx(flipx),
    .flipn(flipn),
    .flip(flip),
    .cmp_en(cmp_en),
    .code(code)
  );

  // run settings
  string mode;
  int    flips_wanted;
  int    cycles;
  int    code_wanted;
  real   time_limit;
  real   window_start;
  real   window_stop;

  // results
  int         reported = 0;
  logic       closed_seen = 1'b0;
  logic [5:0] code_before;
  logic       window_open = 1'b0;
  real        window_time;
  real        window_rail;
  real        window_control;
  real        efficiency_sum = 0.0;
  int         flips_measured = 0;

  function automatic string read_text(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "missing parameter %s", name);
    return text;
  endfunction

  function automatic int whole(string name, string text);
    real value;
    value = number(name, text);
    if (value < 1.0 || value != $floor(value))
      $fatal(1, "%s must be a whole number of at least 1, not %g", name, value);
    return int'(value);
  endfunction

  initial begin
    params = read_params();
    mode = read_text("mode");

    if (mode == "calibrate") begin
      flips_wanted = whole("flips", read_text("flips"));
      cycles = $test$plusargs("cycle_limit=") ? whole("cycle_limit", read_text("cycle_limit")) : 4 * flips_wanted;
      time_limit = cycles / params.freq_hz;
      start_v = 0.0;
      start_phase = 0.0;
    end else if (mode == "fixed") begin
      code_wanted = whole("code", read_text("code"));
      cycles = whole("cycles", read_text("cycles"));
      if (code_wanted < 16 || code_wanted > 47)
        $fatal(1, "code %0d lies outside 16 to 47", code_wanted);
      code_load = 1'b1;
      code_in = 6'(code_wanted);
      window_start = (cycles - 1) / params.freq_hz;
      window_stop = cycles / params.freq_hz;
      // just after a PZP-high flip: the source current turns negative and Cp holds the flipped charge
      start_v = -PRECHARGE_SHARE * params.vr_v;
      start_phase = PI;
    end else
      $fatal(1, "mode must be calibrate or fixed, not '%s'", mode);

    fork
      forever #(0.5e9 / params.clock_hz) clk = ~clk;
    join_none
    @(negedge clk);
    rst_n = 1'b1;
  end

  task automatic finish_calibrate();
    $display("flips = %0d", reported);
    $display("code_end = %0d", code);
    $finish(0);
  endtask

  task automatic finish_fixed();
    real span, rail, net;
    span = plant.time_s - window_time;
    rail = (plant.rail_energy - window_rail) / span;
    net = rail - (plant.control_energy - window_control) / span;
    $display("flips = %0d", reported);
    $display("flips_measured = %0d", flips_measured);
    $display("efficiency = %.9g", flips_measured > 0 ? efficiency_sum / flips_measured : 0.0 / 0.0);
    $display("rail_power_w = %.9g", rail);
    $display("net_power_w = %.9g", net);
    $display("net_power_ratio = %.9g", net / (params.cp_f * params.freq_hz * params.voc_v ** 2));
    $display("window_us = %.6f", span * 1e6);
    $finish(0);
  endtask

  // Reads at each rising edge what held over the interval before it: flip_cal's
  // outputs before they update and the plant state integrated up to this edge.
  always @(posedge clk) if (rst_n) begin
    if (flipx && flipn && !closed_seen) begin
      closed_seen = 1'b1;
      code_before = code;
    end

    // a flip is reported once the current has ended and the code has stepped
    if (plant.flips_done > reported && !flipx && !flipn) begin
      reported++;
      closed_seen = 1'b0;
      $display("flip %0d %.3f %0d %0d %.6f %.6f %.6f %.6f %0d", reported, plant.flip_start_s * 1e6, code_before, code,
               plant.flip_v_before, plant.flip_v_after, plant.flip_efficiency, plant.residual_current * 1e3, sign);
      if (mode == "fixed" && window_open && plant.flip_start_s >= window_time) begin
        efficiency_sum += plant.flip_efficiency;
        flips_measured++;
      end
    end

    if (mode == "calibrate" && (reported >= flips_wanted || plant.time_s >= time_limit))
      finish_calibrate();

    if (mode == "fixed") begin
      if (!window_open && plant.time_s >= window_start) begin
        window_open = 1'b1;
        window_time = plant.time_s;
        window_rail = plant.rail_energy;
        window_control = plant.control_energy;
      end
      if (plant.time_s >= window_stop)
        finish_fixed();
    end
  end

endmodule
