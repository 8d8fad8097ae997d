`timescale 1ns / 1ps

module flip_cal #(
  parameter int CODE_RESET = 24,
  parameter int CODE_MIN = 16,
  parameter int CODE_MAX = 47,
  parameter int LOCKOUT = 100,
  parameter int TIMEOUT = 12000
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       flip_en,
  input  logic       ad_on_n,
  input  logic       pzp_low,
  input  logic       sign,
  input  logic       code_load,
  input  logic [5:0] code_in,
  output logic       flipx,
  output logic       flipn,
  output logic       flip,
  output logic       cmp_en,
  output logic [5:0] code
);

  // two-flop synchronisers
  logic [1:0] ad_on_sync, pzp_low_sync, sign_sync, load_sync, enable_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ad_on_sync   <= '0;
      pzp_low_sync <= '0;
      sign_sync    <= '0;
      load_sync    <= '0;
      enable_sync  <= '0;
    end else begin
      ad_on_sync   <= {ad_on_sync[0], ~ad_on_n};
      pzp_low_sync <= {pzp_low_sync[0], pzp_low};
      sign_sync    <= {sign_sync[0], sign};
      load_sync    <= {load_sync[0], code_load};
      enable_sync  <= {enable_sync[0], flip_en};
    end
  end

  wire ad_on   = ad_on_sync[1];
  wire low     = pzp_low_sync[1];
  wire sampled = sign_sync[1];
  wire load    = load_sync[1];
  wire enabled = enable_sync[1];

  // conduction end: a falling ad_on that was high for at least 2 clocks
  logic       ad_on_last;
  logic [1:0] high_clocks;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ad_on_last  <= 1'b0;
      high_clocks <= '0;
    end else begin
      ad_on_last <= ad_on;
      if (!ad_on)
        high_clocks <= '0;
      else if (high_clocks != 2'd2)
        high_clocks <= high_clocks + 2'd1;
    end
  end

  wire conduction_end = ad_on_last && !ad_on && high_clocks == 2'd2;

  // flip sequencer
  logic       busy;
  logic [6:0] step;
  logic [5:0] width;
  logic       pzp_high;
  logic       restart_fire;

  wire start   = enabled && !busy && (conduction_end || restart_fire);
  wire pulsing = busy && step <= {1'b0, width} + 7'd3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy     <= 1'b0;
      step     <= '0;
      width    <= '0;
      pzp_high <= 1'b0;
      flipx    <= 1'b0;
      flipn    <= 1'b0;
      flip     <= 1'b0;
      cmp_en   <= 1'b0;
    end else if (start) begin
      busy     <= 1'b1;
      step     <= '0;
      width    <= code;
      pzp_high <= !low;
      flipx    <= 1'b1;
      flipn    <= 1'b1;
      flip     <= 1'b1;
    end else if (busy) begin
      step <= step + 7'd1;

      if (step + 7'd1 == {1'b0, width} - 7'd2)
        cmp_en <= 1'b1;

      // the device downstream of the flip current opens first, so a residual
      // current finishes through its body diode and Cp
      if (step + 7'd1 == {1'b0, width}) begin
        flip <= 1'b0;
        if (pzp_high)
          flipn <= 1'b0;
        else
          flipx <= 1'b0;
      end

      if (step + 7'd1 == {1'b0, width} + 7'd2)
        cmp_en <= 1'b0;

      if (step + 7'd1 == {1'b0, width} + 7'd3) begin
        flipx <= 1'b0;
        flipn <= 1'b0;
      end

      if (step + 7'd1 == 7'(LOCKOUT))
        busy <= 1'b0;
    end
  end

  // width code: stepped once a flip, loaded only between flips
  wire step_code = busy && step + 7'd1 == {1'b0, width} + 7'd3;
  wire load_ok   = load && !pulsing && !start && code_in >= 6'(CODE_MIN) && code_in <= 6'(CODE_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= 6'(CODE_RESET);
    else if (step_code) begin
      // LX above PZN after a PZP-high flip means current still flowing: widen
      if (sampled == pzp_high) begin
        if (code < 6'(CODE_MAX))
          code <= code + 6'd1;
      end else if (code > 6'(CODE_MIN))
        code <= code - 6'd1;
    end else if (load_ok)
      code <= code_in;
  end

  // interval timing of pzp_low
  logic [1:0]  warm;
  logic        low_last;
  logic        edge_seen;
  logic        opened_by_flip;
  logic        flip_edge;
  logic        restart_flip;
  logic        chained;
  logic [13:0] since_edge;
  logic [13:0] since_flip;
  logic [14:0] since_conduction;
  logic [13:0] length_high, length_low;
  logic        valid_high, valid_low;

  // edges count once the synchroniser holds real data after reset
  wire edge_now  = low != low_last && warm == 2'd3;

  // After an early switch-off the clamp current moves PZP for a few
  // microseconds once both devices are open, so PZP can cross the trip and
  // fall back after the sequence ends. Every edge up to the end of the
  // lockout therefore belongs to the flip.
  wire edge_flip = busy;

  // While a chain runs, each level lies between two flips and lasts about half
  // a period, so one under a quarter of the other is refused. From reset, or
  // once lengths are fresh, the swing need not be centred on the trip and
  // the two levels may differ that much.
  wire [13:0] other_length = low_last ? length_high : length_low;
  wire        other_valid  = low_last ? valid_high : valid_low;
  wire        plausible    = !chained || !other_valid || since_edge >= other_length >> 2;

  // a restart flip that never moved pzp_low across its trip leaves stale lengths
  wire lockout_end = busy && step + 7'd1 == 7'(LOCKOUT);
  wire stalled     = lockout_end && restart_flip && !flip_edge && !edge_now;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warm           <= '0;
      low_last       <= 1'b0;
      edge_seen      <= 1'b0;
      opened_by_flip <= 1'b0;
      flip_edge      <= 1'b0;
      restart_flip   <= 1'b0;
      since_edge     <= '0;
      length_high    <= '0;
      length_low     <= '0;
      valid_high     <= 1'b0;
      valid_low      <= 1'b0;
    end else begin
      low_last <= low;
      if (start) begin
        flip_edge    <= 1'b0;
        restart_flip <= restart_fire && !conduction_end;
      end
      if (warm != 2'd3)
        warm <= warm + 2'd1;
      if (edge_now) begin
        // an interval cut short by a restart flip would halve the estimate,
        // so only intervals opened and closed by the same kind of edge count;
        // PZP can ring back across the trip inside one flip or just after
        // it, and only the flip's first edge may close a level
        if (edge_seen && opened_by_flip == edge_flip && !(edge_flip && flip_edge) && plausible) begin
          // From reset the swing need not be centred on the trip, so the
          // transducer's own levels differ. Two flips lie half a period apart
          // whatever the level, and one such level stands for both, or the
          // chain would mix it with an uneven level from before.
          if (edge_flip) begin
            length_low  <= since_edge;
            length_high <= since_edge;
            valid_low   <= 1'b1;
            valid_high  <= 1'b1;
          end else if (low_last) begin
            length_low <= since_edge;
            valid_low  <= 1'b1;
          end else begin
            length_high <= since_edge;
            valid_high  <= 1'b1;
          end
        end
        edge_seen      <= 1'b1;
        opened_by_flip <= edge_flip;
        flip_edge      <= edge_flip;
        since_edge     <= '0;
      end else if (stalled) begin
        // measure afresh, with the timeout counted from here
        since_edge <= '0;
        edge_seen  <= 1'b0;
        valid_high <= 1'b0;
        valid_low  <= 1'b0;
      end else if (restart_fire && start && since_edge >= 14'(TIMEOUT)) begin
        // a timeout flip opens no level, so its own edge starts a fresh one
        since_edge <= '0;
        edge_seen  <= 1'b0;
      end else if (since_edge != '1)
        since_edge <= since_edge + 14'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      since_flip       <= '1;
      since_conduction <= '1;
    end else begin
      if (start)
        since_flip <= '0;
      else if (since_flip != '1)
        since_flip <= since_flip + 14'd1;

      if (conduction_end)
        since_conduction <= '0;
      else if (since_conduction != '1)
        since_conduction <= since_conduction + 15'd1;
    end
  end

  // restart: first flip at the predicted peak, later ones half a period on
  wire [14:0] period = valid_high && valid_low ? {1'b0, length_high} + {1'b0, length_low}
                     : valid_high ? {length_high, 1'b0}
                     : valid_low  ? {length_low, 1'b0}
                     : 15'(2 * TIMEOUT);
  wire [13:0] half_period = period[14:1];
  wire [13:0] same_level  = low ? (valid_low ? length_low : length_high)
                                : (valid_high ? length_high : length_low);
  wire [13:0] middle      = same_level >> 1;
  // both levels measured: from reset with Cp discharged the transducer swings
  // between 0 and 2 Voc, so the two levels of pzp_low differ in length and one
  // cannot stand for the other
  wire        predicted   = valid_high && valid_low;

  wire armed = since_conduction >= period && !ad_on;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      chained <= 1'b0;
    else if (conduction_end || !armed || stalled)
      chained <= 1'b0;
    else if (start)
      chained <= predicted;
  end

  always_comb begin
    restart_fire = 1'b0;
    if (armed) begin
      if (since_edge >= 14'(TIMEOUT))
        restart_fire = 1'b1;
      // at or past, because a new level length can shorten the half period
      // below a count that has already gone by
      else if (chained)
        restart_fire = predicted && since_flip >= half_period;
      else
        restart_fire = predicted && since_edge == middle;
    end
  end

endmodule
