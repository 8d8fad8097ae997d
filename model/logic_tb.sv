`timescale 1ns / 1ps

module logic_tb;
  import enk_model_pkg::*;

  localparam int CODE_RESET = 24;
  localparam int CODE_MIN = 16;
  localparam int CODE_MAX = 47;
  localparam int LOCKOUT = 100;
  localparam int TIMEOUT = 12000;

  // A restart instant is reckoned from pzp_low and ON as sampled here, which
  // flip_cal sees through its synchronisers, so its flip may come up to 4
  // clocks after the instant but never before it.
  localparam int START_CLOCKS = 3;
  localparam int RESTART_CLOCKS = 4;
  localparam int GAP_CLOCKS = 3;
  localparam int LOAD_CLOCKS = 4;
  localparam real VOC_LOW = 0.3;
  localparam real VOC_HIGH = 2.0;
  localparam int SHORT_LEVEL = 1350;
  localparam int RINGBACK_DELAY = 5;
  localparam int RINGBACK_LEVEL = 1000;
  localparam int STALLED_FLIPS = 4;
  localparam int DEPTH = 8;
  localparam int BETWEEN_CODES[5] = '{15, 47, 48, 16, 31};
  localparam int DURING_CODES[4] = '{15, 16, 47, 48};

  localparam string CHECKS[21] = '{"start", "order_pzp_high", "order_pzn_high", "step_widen_pzp_high",
                                   "step_widen_pzn_high", "step_narrow_pzp_high", "step_narrow_pzn_high",
                                   "saturate_47", "saturate_16", "code", "load_between", "load_during",
                                   "restart_middle", "restart_timeout", "restart_chain", "restart_shortened",
                                   "restart_ringback", "restart_ringback_late", "restart_no_progress",
                                   "restart_disarm", "enable"};

  enk_params_t params;
  real         voc_nominal;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       flip_en = 1'b1;
  logic       code_load = 1'b0;
  logic [5:0] code_in = 6'(CODE_RESET);
  logic       sign_forced = 1'b0;
  logic       sign_value = 1'b0;
  logic       low_forced = 1'b0;
  logic       low_value = 1'b0;
  logic       ad_on_n, plant_low, plant_sign;
  logic       flipx, flipn, flip, cmp_en;
  logic [5:0] code;

  wire sign    = sign_forced ? sign_value : plant_sign;
  wire pzp_low = low_forced ? low_value : plant_low;

  enk_plant plant (
    .clk(clk),
    .params(params),
    .start_v(0.0),
    .start_phase(0.0),
    .flipx(flipx),
    .flipn(flipn),
    .flip(flip),
    .cmp_en(cmp_en),
    .ad_on_n(ad_on_n),
    .pzp_low(plant_low),
    .sign(plant_sign)
  );

  flip_cal #(
    .CODE_RESET(CODE_RESET),
    .CODE_MIN(CODE_MIN),
    .CODE_MAX(CODE_MAX),
    .LOCKOUT(LOCKOUT),
    .TIMEOUT(TIMEOUT)
  ) calibration (
    .clk(clk),
    .rst_n(rst_n),
    .flip_en(flip_en),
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

  int failures = 0;
  int events[string];

  function automatic void fail(string check, string what);
    failures++;
    $display("FAIL %s at %.1f us: %s", check, $realtime / 1000.0, what);
  endfunction

  function automatic void count(string check);
    events[check] = events.exists(check) ? events[check] + 1 : 1;
  endfunction

  function automatic int seen(string check);
    return events.exists(check) ? events[check] : 0;
  endfunction

  function automatic real time_us(int clocks_ago);
    return $realtime / 1000.0 - clocks_ago * 1e6 / params.clock_hz;
  endfunction

  // samples at each rising edge, before flip_cal updates
  int         cycle = DEPTH;
  logic       low_at[DEPTH] = '{default: 1'b1};
  logic       sign_at[DEPTH] = '{default: 1'b0};
  logic       enable_at[DEPTH] = '{default: 1'b1};
  logic       load_at[DEPTH] = '{default: 1'b0};
  logic       devices_at[DEPTH] = '{default: 1'b0};
  logic [5:0] code_at[DEPTH] = '{default: 6'(CODE_RESET)};
  logic [5:0] code_in_at[DEPTH] = '{default: 6'(CODE_RESET)};

  function automatic int back(int clocks);
    return (cycle - clocks) % DEPTH;
  endfunction

  // conduction
  logic on_last = 1'b0;
  int   on_clocks = 0;
  logic conducted = 1'b0;
  int   conduction_end = 0;
  int   start_due = -1;
  logic restarted = 1'b0;
  logic returned = 1'b0;

  // pzp_low levels as flip_cal should measure them. An edge counts as a
  // flip's when it is through the synchroniser before the flip's lockout
  // ends. A level that a timeout restart cut, that one flip both opened and
  // closed as PZP rang back past the trip, or that is under a quarter of the
  // other level while a chain runs, is no measurement. A level from one flip
  // to the next stands for both levels. A restart flip that makes no edge in
  // its lockout clears both levels. The timeout counts from the last edge,
  // the last timeout restart or the end of such a lockout.
  logic toggled = 1'b0;
  logic toggle_by_flip = 1'b0;
  int   toggle_flip = 0;
  int   last_toggle = DEPTH;
  logic timeout_inside = 1'b0;
  int   quiet_since = DEPTH;
  int   length_high = 0, length_low = 0;
  logic valid_high = 1'b0, valid_low = 1'b0;
  int   shortened_cycle = -1;
  logic ringback = 1'b0;
  logic ringback_late = 1'b0;
  logic moved = 1'b0;
  logic stalled = 1'b0;

  // restart
  logic  armed = 1'b0;
  logic  chained = 1'b0;
  int    restart_due = -1;
  string restart_kind;
  logic  restart_missed = 1'b0;

  // flips
  int         flips = 0;
  int         flip_cycle = -TIMEOUT;
  logic       in_flip = 1'b0;
  logic       flip_pzp_high = 1'b0;
  logic       flip_restart = 1'b0;
  logic       sequence_failed = 1'b0;
  int         width = 0;
  int         step_cycle = -1;
  logic       reset_checked = 1'b0;

  function automatic int period_now();
    if (valid_high && valid_low)
      return length_high + length_low;
    if (valid_high)
      return 2 * length_high;
    if (valid_low)
      return 2 * length_low;
    return 2 * TIMEOUT;
  endfunction

  function automatic string direction(logic pzp_high);
    return pzp_high ? "pzp_high" : "pzn_high";
  endfunction

  function automatic string restart_check(string kind);
    if (stalled)
      return "restart_no_progress";
    if (ringback_late)
      return "restart_ringback_late";
    if (ringback)
      return "restart_ringback";
    return kind;
  endfunction

  always @(posedge clk) if (rst_n) begin
    logic on_now, active, due, timeout_due, chain_due, middle_due, predicted, widen, loaded, by_flip, plausible;
    int   since_flip, same_level, offset, previous, expected, old_half, length, other;
    string kind;

    cycle++;
    low_at[back(0)] = pzp_low;
    sign_at[back(0)] = sign;
    enable_at[back(0)] = flip_en;
    load_at[back(0)] = code_load;
    devices_at[back(0)] = flipx || flipn;
    code_at[back(0)] = code;
    code_in_at[back(0)] = code_in;
    on_now = plant.on;
    active = flipx || flipn || flip;

    if (!reset_checked) begin
      reset_checked = 1'b1;
      count("code");
      if (code != 6'(CODE_RESET))
        fail("code", $sformatf("code %0d after reset, not %0d", code, CODE_RESET));
    end

    // conduction end, qualified by at least 2 clocks of ON
    if (on_now && !on_last && restarted)
      returned = 1'b1;
    if (!on_now && on_last && on_clocks >= 2) begin
      if (returned)
        count("restart_disarm");
      returned = 1'b0;
      restarted = 1'b0;
      conducted = 1'b1;
      conduction_end = cycle;
      chained = 1'b0;
      if (!enable_at[back(0)])
        count("enable");
      else if (cycle >= flip_cycle + LOCKOUT - 2)
        start_due = cycle + START_CLOCKS;
    end
    on_clocks = on_now ? on_clocks + 1 : 0;
    on_last = on_now;

    if (start_due >= 0 && cycle > start_due) begin
      fail("start", $sformatf("no flip within %0d clocks of the conduction end at %.1f us", START_CLOCKS,
                              time_us(cycle - conduction_end)));
      start_due = -1;
    end

    // pzp_low edge, two clocks back
    if (low_at[back(2)] != low_at[back(3)]) begin
      old_half = valid_high && valid_low ? period_now() / 2 : -1;
      by_flip = devices_at[back(0)] || cycle - flip_cycle < LOCKOUT;
      if (by_flip)
        moved = 1'b1;
      if (toggle_by_flip && by_flip && toggle_flip == flips) begin
        if (devices_at[back(0)])
          ringback = 1'b1;
        else
          ringback_late = 1'b1;
      end else if (toggled && by_flip == toggle_by_flip && !timeout_inside) begin
        length = cycle - 2 - last_toggle;
        other = low_at[back(3)] ? length_high : length_low;
        plausible = !chained || !(low_at[back(3)] ? valid_high : valid_low) || length >= other / 4;
        if (plausible && by_flip) begin
          length_low = length;
          length_high = length;
          valid_low = 1'b1;
          valid_high = 1'b1;
        end else if (plausible && low_at[back(3)]) begin
          length_low = length;
          valid_low = 1'b1;
        end else if (plausible) begin
          length_high = length;
          valid_high = 1'b1;
        end
      end
      toggled = 1'b1;
      toggle_by_flip = by_flip;
      toggle_flip = flips;
      last_toggle = cycle - 2;
      timeout_inside = 1'b0;
      quiet_since = cycle - 2;
      since_flip = cycle - flip_cycle;
      if (chained && valid_high && valid_low && since_flip >= period_now() / 2
          && !(old_half >= 0 && since_flip >= old_half))
        shortened_cycle = cycle;
    end

    // a restart flip with no edge in its lockout
    if (flip_restart && !moved && cycle == flip_cycle + LOCKOUT - 1) begin
      valid_high = 1'b0;
      valid_low = 1'b0;
      toggled = 1'b0;
      quiet_since = cycle + 1;
      chained = 1'b0;
      stalled = 1'b1;
    end

    // restart due, in the terms of the levels above
    armed = !on_now && (!conducted || cycle - conduction_end >= period_now());
    if (!armed)
      chained = 1'b0;
    since_flip = cycle - flip_cycle;
    predicted = valid_high && valid_low;
    same_level = low_at[back(0)] ? length_low : length_high;
    timeout_due = cycle - quiet_since >= TIMEOUT;
    chain_due = predicted && chained && since_flip >= period_now() / 2;
    middle_due = predicted && !chained && cycle == quiet_since + same_level / 2;
    due = armed && enable_at[back(0)] && since_flip >= LOCKOUT && (timeout_due || chain_due || middle_due);
    kind = timeout_due ? "restart_timeout" : !chain_due ? "restart_middle"
         : shortened_cycle == cycle ? "restart_shortened" : "restart_chain";

    if (restart_due >= 0 && cycle > restart_due + RESTART_CLOCKS) begin
      fail(restart_kind, $sformatf("no restart flip within %0d clocks of its due time %.1f us", RESTART_CLOCKS,
                                   time_us(cycle - restart_due)));
      restart_due = -1;
      restart_missed = 1'b1;
    end
    if (!due)
      restart_missed = 1'b0;
    else if (restart_due < 0 && !restart_missed) begin
      restart_due = cycle;
      restart_kind = restart_check(kind);
    end

    // flip start
    if (active && !in_flip) begin
      flips++;
      in_flip = 1'b1;
      sequence_failed = 1'b0;
      flip_pzp_high = !low_at[back(3)];
      width = int'(code);
      if (!(flipx && flipn && flip)) begin
        fail({"order_", direction(flip_pzp_high)}, $sformatf("flipx %b flipn %b flip %b at the start of a flip",
                                                             flipx, flipn, flip));
        sequence_failed = 1'b1;
      end

      // conduction flip, or a restart that must have come due
      flip_restart = start_due < 0;
      if (!enable_at[back(3)])
        fail("enable", "a flip started with FLIP_EN low");
      else if (!flip_restart) begin
        count("start");
        start_due = -1;
      end else if (!armed)
        fail("restart_disarm", $sformatf("restart flip with conduction on or %0d clocks after its end",
                                         cycle - conduction_end));
      else if (restart_due >= 0)
        count(restart_kind);
      else if (!restart_missed)
        fail(restart_check(chained ? "restart_chain" : "restart_middle"),
             $sformatf("restart flip with none due, %0d clocks after the last flip and %0d after the last edge",
                       since_flip, cycle - quiet_since));
      restart_due = -1;
      restart_missed = 1'b0;
      ringback = 1'b0;
      ringback_late = 1'b0;
      stalled = 1'b0;
      moved = 1'b0;

      // a flip fired with no prediction starts no chain
      if (flip_restart) begin
        restarted = 1'b1;
        if (cycle - quiet_since >= TIMEOUT) begin
          quiet_since = cycle;
          timeout_inside = 1'b1;
        end
        chained = armed && predicted;
      end
      flip_cycle = cycle;
    end

    // device order, then the code step once both devices are open
    else if (in_flip) begin
      logic downstream, upstream;
      offset = cycle - flip_cycle;
      downstream = flip_pzp_high ? flipn : flipx;
      upstream = flip_pzp_high ? flipx : flipn;
      if (!sequence_failed && (downstream != (offset < width) || upstream != (offset < width + GAP_CLOCKS)
                               || flip != (offset < width))) begin
        fail({"order_", direction(flip_pzp_high)},
             $sformatf("%0d clocks into a flip at code %0d: downstream %b, upstream %b, flip %b", offset, width,
                       downstream, upstream, flip));
        sequence_failed = 1'b1;
      end

      if (!active) begin
        in_flip = 1'b0;
        if (!sequence_failed)
          count({"order_", direction(flip_pzp_high)});

        step_cycle = cycle;
        previous = int'(code_at[back(1)]);
        widen = sign_at[back(3)] == flip_pzp_high;
        expected = widen ? (previous < CODE_MAX ? previous + 1 : CODE_MAX)
                         : (previous > CODE_MIN ? previous - 1 : CODE_MIN);
        kind = {widen ? "step_widen_" : "step_narrow_", direction(flip_pzp_high)};
        if (widen && previous == CODE_MAX)
          kind = "saturate_47";
        if (!widen && previous == CODE_MIN)
          kind = "saturate_16";
        if (code == 6'(expected))
          count(kind);
        else
          fail(kind, $sformatf("code %0d after a flip from %0d with SIGN %b, expected %0d", code, previous,
                               sign_at[back(3)], expected));
      end else if (offset > CODE_MAX + GAP_CLOCKS) begin
        fail({"order_", direction(flip_pzp_high)}, $sformatf("devices still on %0d clocks into a flip", offset));
        in_flip = 1'b0;
      end
    end

    // every other code change must be a load between flips
    loaded = load_at[back(3)] && code == code_in_at[back(3)];
    if (code != code_at[back(1)]) begin
      count("code");
      if (code < 6'(CODE_MIN) || code > 6'(CODE_MAX))
        fail(loaded ? "load_between" : "code", $sformatf("code %0d outside %0d to %0d", code, CODE_MIN, CODE_MAX));
      else if (cycle != step_cycle && !loaded)
        fail("code", $sformatf("code moved from %0d to %0d with no flip step or load", code_at[back(1)], code));
      else if (cycle != step_cycle && (devices_at[back(1)] || devices_at[back(0)]))
        fail("load_during", $sformatf("code %0d loaded during a flip", code));
    end
  end

  // stimulus changes on the falling edge
  task automatic clocks(int total);
    repeat (total) @(negedge clk);
  endtask

  task automatic await_flip(int limit, output logic came);
    int previous = flips;
    came = 1'b0;
    for (int index = 0; index < limit && !came; index++) begin
      @(negedge clk);
      came = flips != previous;
    end
  endtask

  task automatic await_on(logic level, int limit, output logic came);
    came = plant.on == level;
    for (int index = 0; index < limit && !came; index++) begin
      @(negedge clk);
      came = plant.on == level;
    end
  endtask

  // the next flip that follows a conduction end
  task automatic await_conduction_flip(int tries, output logic came);
    came = 1'b0;
    for (int index = 0; index < tries && !came; index++) begin
      await_flip(3 * TIMEOUT, came);
      came = came && !flip_restart;
    end
  endtask

  task automatic pulse_load(int value);
    code_in = 6'(value);
    code_load = 1'b1;
    clocks(LOAD_CLOCKS);
    code_load = 1'b0;
  endtask

  // a refused load that lands is caught where the code changes
  task automatic load_between(int value);
    int flips_before = flips;
    pulse_load(value);
    clocks(LOAD_CLOCKS);
    if (flips != flips_before || in_flip)
      fail("load_between", $sformatf("a flip came during the load of %0d", value));
    else begin
      count("load_between");
      if (value >= CODE_MIN && value <= CODE_MAX && code != 6'(value))
        fail("load_between", $sformatf("code %0d after a load of %0d between flips", code, value));
    end
  endtask

  // the load passes the synchroniser well inside the flip
  task automatic load_during(int value);
    logic came;
    int   flips_before;
    await_flip(3 * TIMEOUT, came);
    flips_before = flips;
    clocks(2);
    pulse_load(value);
    clocks(2);
    if (!came || !in_flip || flips != flips_before)
      fail("load_during", $sformatf("the load of %0d did not fall inside a flip", value));
    else
      count("load_during");
    while (in_flip)
      clocks(1);
  endtask

  // sign forced to the flip's own direction, or against it, at each flip start
  task automatic force_to_limit(logic widen, int limit, string check);
    logic came;
    sign_forced = 1'b1;
    for (int index = 0; index < 2 * (CODE_MAX - CODE_MIN) && seen(check) < 3; index++) begin
      await_flip(3 * TIMEOUT, came);
      if (!came)
        break;
      sign_value = widen ? flip_pzp_high : !flip_pzp_high;
    end
    while (in_flip)
      clocks(1);
    if (seen(check) < 3 || code != 6'(limit))
      fail(check, $sformatf("code %0d after the sign was forced toward %0d", code, limit));
    sign_forced = 1'b0;
  endtask

  // Voc lowered as a flip from PZP high starts leaves Cp near -2 V, short of
  // VR, so conduction stops and the restarts take over
  task automatic drop_voc(output logic came);
    came = 1'b0;
    for (int index = 0; index < 8 && !came; index++) begin
      await_conduction_flip(4, came);
      came = came && flip_pzp_high;
    end
    params.voc_v = VOC_LOW;
    if (!came)
      fail("restart_timeout", "no conduction flip from PZP high to lower Voc at");
  endtask

  initial begin
    logic came;

    params = read_params();
    voc_nominal = params.voc_v;
    fork
      forever #(0.5e9 / params.clock_hz) clk = ~clk;
    join_none
    @(negedge clk);
    rst_n = 1'b1;

    // from a discharged Cp: a restart at the middle of a level, then conduction
    await_flip(3 * TIMEOUT, came);
    await_on(1'b1, 3 * TIMEOUT, came);
    repeat (3)
      await_conduction_flip(4, came);

    // Voc raised so that conduction goes on at the extreme codes, whose
    // flips leave little on Cp
    params.voc_v = VOC_HIGH;
    force_to_limit(1'b1, CODE_MAX, "saturate_47");
    force_to_limit(1'b0, CODE_MIN, "saturate_16");

    // loads between flips, then inside flips
    await_flip(3 * TIMEOUT, came);
    clocks(2 * LOCKOUT);
    foreach (BETWEEN_CODES[index])
      load_between(BETWEEN_CODES[index]);
    foreach (DURING_CODES[index])
      load_during(DURING_CODES[index]);
    await_conduction_flip(4, came);
    params.voc_v = voc_nominal;

    // FLIP_EN low over a conduction end; conduction then stops until a restart
    await_conduction_flip(8, came);
    await_on(1'b1, 3 * TIMEOUT, came);
    flip_en = 1'b0;
    await_on(1'b0, 3 * TIMEOUT, came);
    clocks(2 * LOCKOUT);
    flip_en = 1'b1;
    await_on(1'b1, 6 * TIMEOUT, came);
    await_conduction_flip(8, came);

    // Cp rings back past the trip just after a chained flip's window, and
    // the transducer's own edge follows a short level later
    drop_voc(came);
    await_flip(3 * TIMEOUT, came);
    await_flip(3 * TIMEOUT, came);
    while (flipx || flipn)
      clocks(1);
    clocks(RINGBACK_DELAY);
    low_value = !pzp_low;
    low_forced = 1'b1;
    clocks(RINGBACK_LEVEL);
    low_forced = 1'b0;
    await_flip(3 * TIMEOUT, came);
    await_flip(3 * TIMEOUT, came);
    params.voc_v = voc_nominal;
    await_conduction_flip(8, came);
    await_conduction_flip(4, came);

    // Voc lowered: conduction stops and the restarts chain until Voc is back
    drop_voc(came);
    repeat (4)
      await_flip(3 * TIMEOUT, came);
    params.voc_v = voc_nominal;
    await_conduction_flip(8, came);
    await_conduction_flip(4, came);

    // the timeout restart at code 47 rings Cp back past the trip
    drop_voc(came);
    while (in_flip)
      clocks(1);
    clocks(2 * LOCKOUT);
    load_between(CODE_MAX);
    await_flip(3 * TIMEOUT, came);
    await_flip(3 * TIMEOUT, came);
    while (in_flip)
      clocks(1);
    clocks(2 * LOCKOUT);
    load_between(31);
    await_flip(3 * TIMEOUT, came);
    params.voc_v = voc_nominal;
    await_conduction_flip(8, came);
    await_conduction_flip(4, came);

    // a chain whose flips never move pzp_low across its trip
    drop_voc(came);
    await_flip(3 * TIMEOUT, came);
    clocks(2 * LOCKOUT);
    low_value = pzp_low;
    low_forced = 1'b1;
    repeat (STALLED_FLIPS)
      await_flip(3 * TIMEOUT, came);
    while (in_flip)
      clocks(1);
    clocks(2 * LOCKOUT);
    low_forced = 1'b0;
    params.voc_v = voc_nominal;
    await_conduction_flip(8, came);
    await_conduction_flip(4, came);

    // a shorter level measured after the half period has gone by
    drop_voc(came);
    await_flip(3 * TIMEOUT, came);
    await_flip(3 * TIMEOUT, came);
    clocks(2 * LOCKOUT);
    low_value = pzp_low;
    low_forced = 1'b1;
    clocks(LOCKOUT);
    low_value = !low_value;
    repeat (2) begin
      clocks(SHORT_LEVEL);
      low_value = !low_value;
    end
    await_flip(3 * TIMEOUT, came);
    await_flip(3 * TIMEOUT, came);
    clocks(2 * LOCKOUT);

    foreach (CHECKS[index]) begin
      $display("events_%s = %0d", CHECKS[index], seen(CHECKS[index]));
      if (seen(CHECKS[index]) == 0)
        fail(CHECKS[index], "no event seen");
    end
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
