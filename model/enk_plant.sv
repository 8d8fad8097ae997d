`timescale 1ns / 1ps

module enk_plant
  import enk_model_pkg::*;
(
  input  logic        clk,
  input  enk_params_t params,
  input  real         start_v,
  input  real         start_phase,
  input  logic        flipx,
  input  logic        flipn,
  input  logic        flip,
  input  logic        cmp_en,
  output logic        ad_on_n,
  output logic        pzp_low,
  output logic        sign
);

  localparam real PI = 3.14159265358979323846;
  localparam real FINE_STEP = 10e-9;
  localparam real COARSE_STEP = 1e-6;

  typedef enum logic [1:0] {OPEN, CLOSED, BODY, CLAMP} path_t;

  // plant state, all of it at the next rising edge of clk
  int    edges;
  real   time_s;
  real   cp_voltage;
  real   inductor_current;
  real   source_current;
  real   rail_energy;
  real   control_energy;
  path_t path;
  logic  on;
  real   on_until;

  // last switch-off and the sign read from it
  real  residual_current;
  real  step_voltage;
  logic sign_state;
  logic sample_pending;
  real  sample_time;

  // last flip
  int   flips_started;
  int   flips_done;
  logic in_flip;
  real  flip_start_s;
  real  flip_v_before;
  real  flip_v_after;
  real  flip_efficiency;

  logic started;
  logic closed_last;
  logic flip_last;
  real  phase;

  initial begin
    started = 1'b0;
    ad_on_n = 1'b1;
    pzp_low = 1'b1;
    sign = 1'b0;
  end

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real polarity(real value);
    return value > 0.0 ? 1.0 : value < 0.0 ? -1.0 : 0.0;
  endfunction

  function automatic real omega();
    return 2.0 * PI * params.freq_hz;
  endfunction

  function automatic real source_at(real t);
    return omega() * params.cp_f * params.voc_v * $sin(omega() * t + phase);
  endfunction

  function automatic real source_charge(real t, real span);
    return params.cp_f * params.voc_v * ($cos(omega() * t + phase) - $cos(omega() * (t + span) + phase));
  endfunction

  function automatic real leak_conductance();
    return params.idle_leak_na * 1e-9 / 4.0;
  endfunction

  function automatic real rectifier_level(real t);
    return params.vr_v + params.ad_threshold_v + params.nvc_drop_v * magnitude(source_at(t)) / params.nvc_current_a;
  endfunction

  // last zero of the source current at or before t
  function automatic real zero_before(real t);
    return ($floor((omega() * t + phase) / PI) * PI - phase) / omega();
  endfunction

  function automatic real voltage_rate(real t, real v, real i);
    return (source_at(t) - i - leak_conductance() * v) / params.cp_f;
  endfunction

  function automatic real current_rate(real v, real i, real emf);
    return (v - params.r_loop_ohm * i - emf) / params.l_h;
  endfunction

  function automatic path_t path_now(logic closed);
    if (closed)
      return CLOSED;
    if (inductor_current == 0.0)
      return OPEN;
    // an open device still conducts through its body diode, from S to its drain (LX or PZN)
    if ((flipx && !flipn && inductor_current > 0.0) || (flipn && !flipx && inductor_current < 0.0))
      return BODY;
    return CLAMP;
  endfunction

  function automatic real emf_of(path_t kind, real i);
    case (kind)
      BODY:    return polarity(i) * params.v_body_v;
      CLAMP:   return polarity(i) * (params.vr_v + params.v_clamp_v);
      default: return 0.0;
    endcase
  endfunction

  // PZP as ls_down sees it. Once both devices are open the clamps carry the
  // residual current, whose return path moves the transducer's common mode,
  // so PZP is lifted (or pushed down) by the clamp current through
  // pzp_kick_ohm. A flip that leaves Cp just short of the trip can thus cross
  // it and fall back a few microseconds later.
  function automatic real pzp_voltage();
    real kick;
    kick = path == CLAMP ? -params.pzp_kick_ohm * inductor_current : 0.0;
    return (cp_voltage > 0.0 ? cp_voltage : 0.0) + kick;
  endfunction

  // rectifier over the step just taken: the excess charge goes into VR, and the
  // source zero that ends this conduction sets when ON falls
  task automatic rectify(real span);
    real level, start, zero;
    level = rectifier_level(time_s);
    if (magnitude(cp_voltage) > level) begin
      rail_energy += params.vr_v * params.cp_f * (magnitude(cp_voltage) - level);
      cp_voltage = polarity(cp_voltage) * level;

      // a step that starts on a zero must not take that zero as its end
      start = time_s - span;
      zero = zero_before(start) + PI / omega();
      if (zero - start < 1e-9 * PI / omega())
        zero += PI / omega();
      if (source_at((start + (zero < time_s ? zero : time_s)) / 2.0) * cp_voltage < 0.0)
        zero += PI / omega();

      on = 1'b1;
      on_until = zero + params.ad_off_delay_us * 1e-6;
    end
  endtask

  task automatic finish_flip();
    flip_v_after = cp_voltage;
    flip_efficiency = flip_v_before != 0.0 ? magnitude(flip_v_after) / magnitude(flip_v_before) : 0.0;
    flips_done++;
    in_flip = 1'b0;
  endtask

  task automatic open_step(real span);
    cp_voltage += source_charge(time_s, span) / params.cp_f - leak_conductance() * cp_voltage * span / params.cp_f;
    time_s += span;
    rectify(span);
  endtask

  task automatic runge_kutta(real span, real emf);
    real v1, i1, v2, i2, v3, i3, v4, i4;
    real v, i, t;
    v = cp_voltage;
    i = inductor_current;
    t = time_s;
    v1 = voltage_rate(t, v, i);
    i1 = current_rate(v, i, emf);
    v2 = voltage_rate(t + span / 2.0, v + span / 2.0 * v1, i + span / 2.0 * i1);
    i2 = current_rate(v + span / 2.0 * v1, i + span / 2.0 * i1, emf);
    v3 = voltage_rate(t + span / 2.0, v + span / 2.0 * v2, i + span / 2.0 * i2);
    i3 = current_rate(v + span / 2.0 * v2, i + span / 2.0 * i2, emf);
    v4 = voltage_rate(t + span, v + span * v3, i + span * i3);
    i4 = current_rate(v + span * v3, i + span * i3, emf);
    cp_voltage = v + span / 6.0 * (v1 + 2.0 * v2 + 2.0 * v3 + v4);
    inductor_current = i + span / 6.0 * (i1 + 2.0 * i2 + 2.0 * i3 + i4);
  endtask

  task automatic fine_step(real span, logic closed);
    real v_start, i_start, emf, share;
    path = path_now(closed);
    if (path == OPEN) begin
      open_step(span);
      return;
    end

    v_start = cp_voltage;
    i_start = inductor_current;
    emf = emf_of(path, i_start);
    runge_kutta(span, emf);

    // a diode path stops at the current zero: redo the step up to it and hold the current there
    if (path != CLOSED && inductor_current * i_start <= 0.0) begin
      share = i_start / (i_start - inductor_current);
      cp_voltage = v_start;
      inductor_current = i_start;
      runge_kutta(share * span, emf);
      if (path == CLAMP)
        rail_energy += params.vr_v * magnitude(i_start) / 2.0 * share * span;
      inductor_current = 0.0;
      time_s += share * span;
      rectify(share * span);
      if (in_flip)
        finish_flip();
      path = OPEN;
      open_step((1.0 - share) * span);
      return;
    end

    if (path == CLAMP)
      rail_energy += params.vr_v * (magnitude(i_start) + magnitude(inductor_current)) / 2.0 * span;
    time_s += span;
    rectify(span);
  endtask

  task automatic advance(real span, logic closed);
    int count;
    if (span <= 0.0)
      return;
    if (in_flip && !closed && inductor_current == 0.0)
      finish_flip();
    if (closed || inductor_current != 0.0) begin
      count = int'($ceil(span / FINE_STEP - 1e-9));
      for (int index = 0; index < count; index++)
        fine_step(span / count, closed);
    end else begin
      path = OPEN;
      count = int'($ceil(span / COARSE_STEP - 1e-9));
      for (int index = 0; index < count; index++)
        open_step(span / count);
    end
  endtask

  // zc_comp: LX - PZN as the residual current leaves it; with no current LX rests at PZP
  task automatic decide();
    if (inductor_current == 0.0)
      step_voltage = cp_voltage;
    else
      case (path)
        BODY:    step_voltage = polarity(inductor_current) * params.v_body_v;
        CLAMP:   step_voltage = polarity(inductor_current) * params.v_clamp_v;
        default: step_voltage = 0.0;
      endcase
    if (cmp_en) begin
      if (params.zc_sign_positive == params.zc_sign_negative)
        sign_state = params.zc_sign_positive;
      else if (params.zc_sign_positive)
        sign_state = step_voltage > params.zc_offset_v;
      else
        sign_state = step_voltage < params.zc_offset_v;
    end
    sample_pending = 1'b0;
  endtask

  // Each falling edge integrates from the last rising edge to the next one with the
  // flip_cal outputs that hold over that interval, and sets the outputs to the
  // state at the next rising edge. flip_cal therefore samples at each edge what
  // the circuit shows there, with no latency beyond the real synchronisers.
  always @(negedge clk) begin
    logic closed;
    real  stop;

    if (!started) begin
      started = 1'b1;
      edges = 0;
      time_s = 0.0;
      phase = start_phase;
      cp_voltage = start_v;
      inductor_current = 0.0;
      rail_energy = 0.0;
      control_energy = 0.0;
      path = OPEN;
      on = 1'b0;
      on_until = 0.0;
      residual_current = 0.0;
      step_voltage = 0.0;
      sign_state = 1'b0;
      sample_pending = 1'b0;
      flips_started = 0;
      flips_done = 0;
      in_flip = 1'b0;
      closed_last = 1'b0;
      flip_last = 1'b0;
    end

    closed = flipx && flipn;

    // flip start and switch-off
    if (closed && !closed_last) begin
      if (in_flip)
        finish_flip();
      flips_started++;
      in_flip = 1'b1;
      flip_start_s = time_s;
      flip_v_before = cp_voltage;
    end
    if (flip_last && !flip) begin
      residual_current = inductor_current;
      sample_pending = 1'b1;
      sample_time = time_s + params.zc_delay_ns * 1e-9;
    end
    closed_last = closed;
    flip_last = flip;

    // edges are counted so that the time lands exactly on whole clock periods
    edges++;
    stop = edges / params.clock_hz;
    if (sample_pending && sample_time < stop) begin
      advance(sample_time - time_s, closed);
      decide();
    end
    advance(stop - time_s, closed);
    time_s = stop;
    control_energy += params.control_ua * 1e-6 * params.vr_v / params.clock_hz;
    // ON often falls exactly on an edge, so rounding must not decide the edge
    if (on && time_s >= on_until - 1e-12)
      on = 1'b0;
    source_current = source_at(time_s);

    ad_on_n <= !on;
    pzp_low <= pzp_voltage() < params.pzp_trip_v;
    sign <= sign_state;
  end

endmodule
