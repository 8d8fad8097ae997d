`timescale 1ns / 1ps

module flip_cal_tb;

  logic       clk = 0, rst_n = 0, flip_en = 1, ad_on_n = 1, pzp_low = 0, sign = 0, code_load = 0;
  logic [5:0] code_in = 0;
  logic       flipx, flipn, flip, cmp_en;
  logic [5:0] code;
  int         failures = 0;

  flip_cal dut (.*);

  always #500 clk = ~clk;

  task automatic check(string what, logic condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  task automatic clocks(int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // one conduction interval of `high` clocks, then its end
  task automatic conduction(int high);
    ad_on_n = 0;
    clocks(high);
    ad_on_n = 1;
  endtask

  // clocks from now until flip rises, at most `limit`
  task automatic wait_flip(int limit, output int waited);
    waited = 0;
    while (!flip && waited < limit) begin
      clocks(1);
      waited++;
    end
  endtask

  int waited, width, rise_x, fall_x, fall_n, cmp_rise, cmp_fall, t;
  int flips_seen;

  // flip count, for the restart checks
  always @(posedge flip) flips_seen++;

  // reset pulse, and the flip count started again for the restart checks
  task automatic restart_from_reset();
    rst_n = 0; clocks(2); rst_n = 1;
    flips_seen = 0;
  endtask

  initial begin
    clocks(3);
    check("outputs low in reset", !flipx && !flipn && !flip && !cmp_en);
    check("code 24 in reset", code == 24);
    rst_n = 1;
    clocks(3);

    // a PZP-high conduction end: FLIPN (downstream) opens first
    sign = 1;
    conduction(5);
    wait_flip(6, waited);
    check("flip within 5 clocks of conduction end", flip && waited <= 5);
    check("both devices on together", flipx && flipn);
    fall_n = -1; fall_x = -1; cmp_rise = -1; cmp_fall = -1;
    for (t = 1; t <= 40; t++) begin
      clocks(1);
      if (cmp_en && cmp_rise < 0) cmp_rise = t;
      if (!cmp_en && cmp_rise >= 0 && cmp_fall < 0) cmp_fall = t;
      if (!flipn && fall_n < 0) fall_n = t;
      if (!flipx && fall_x < 0) fall_x = t;
    end
    check("FLIPN falls after 24 clocks", fall_n == 24);
    check("FLIPX follows 3 clocks later", fall_x == 27);
    check("CMP_EN rises 2 clocks early", cmp_rise == 22);
    check("CMP_EN falls 2 clocks late", cmp_fall == 26);
    check("code steps up on an early sign", code == 25);

    // lockout: a second conduction end inside 100 us is ignored
    conduction(3);
    wait_flip(5, waited);
    check("no flip inside the lockout", !flip);
    clocks(80);

    // a glitch of 1 clock is no conduction end
    conduction(1);
    wait_flip(6, waited);
    check("1-clock pulse ignored", !flip);

    // a PZN-high conduction end: FLIPX opens first; sign low agrees, so up
    pzp_low = 1;
    sign = 0;
    clocks(3);
    conduction(4);
    wait_flip(6, waited);
    fall_x = -1; fall_n = -1;
    for (t = 1; t <= 40; t++) begin
      clocks(1);
      if (!flipn && fall_n < 0) fall_n = t;
      if (!flipx && fall_x < 0) fall_x = t;
    end
    check("FLIPX falls first after 25 clocks", fall_x == 25);
    check("FLIPN follows", fall_n == 28);
    check("code 26", code == 26);
    clocks(70);

    // a late sign walks down
    sign = 1;
    conduction(4);
    clocks(120);
    check("code steps down on a late sign", code == 25);

    // code load: only 16 to 47, only between flips
    code_in = 50; code_load = 1; clocks(4); code_load = 0; clocks(2);
    check("load of 50 refused", code == 25);
    code_in = 46; code_load = 1; clocks(4); code_load = 0; clocks(2);
    check("load of 46 taken", code == 46);

    // saturation at 47 and 16
    pzp_low = 0; sign = 1; clocks(3);
    repeat (3) begin
      conduction(4);
      clocks(120);
    end
    check("code saturates at 47", code == 47);
    code_in = 17; code_load = 1; clocks(4); code_load = 0; clocks(2);
    sign = 0;
    repeat (3) begin
      conduction(4);
      clocks(120);
    end
    check("code saturates at 16", code == 16);

    // disabled: no flip
    flip_en = 0; clocks(3);
    conduction(4);
    wait_flip(8, waited);
    check("no flip while FLIP_EN is low", !flip);
    flip_en = 1;

    // restart: intervals of 5000 clocks and no conduction. The first flip
    // comes at an interval's middle, the later ones half a period apart.
    restart_from_reset();
    repeat (3) begin
      clocks(5000);
      pzp_low = ~pzp_low;
    end
    // now 3 edges seen, 2 full intervals measured; this interval's middle fires
    wait_flip(2600, waited);
    check("restart flip at the interval's middle", flip && waited >= 2495 && waited <= 2505);
    // the flip inverts Cp: pzp_low follows, then edges come only with flips
    clocks(10);
    pzp_low = ~pzp_low;
    clocks(200);
    wait_flip(5200, waited);
    check("next restart flip half a period after the last", flip && waited >= 4780 && waited <= 4800);
    clocks(10);
    pzp_low = ~pzp_low;

    // conduction resumes: no restart flip for a period after it ends
    clocks(4000);
    conduction(200);
    wait_flip(6, waited);
    check("conduction end flips", flip);
    clocks(10);
    pzp_low = ~pzp_low;
    flips_seen = 0;
    clocks(8000);
    check("restart disarmed for a period after a conduction end", flips_seen == 0);

    // the interval cut by a reset is no measurement: one edge after reset
    // gives nothing to predict from
    pzp_low = 1;
    restart_from_reset();
    clocks(2000);
    pzp_low = 0;
    clocks(4000);
    check("no restart flip from the interval cut by reset", flips_seen == 0);

    // one measured level is no prediction: from reset with Cp discharged the
    // transducer swings between 0 and 2 Voc, so the two levels of pzp_low
    // differ in length and half of one would place the flip off the peak
    pzp_low = 0;
    restart_from_reset();
    clocks(3000);
    pzp_low = 1;
    clocks(4000);
    pzp_low = 0;
    clocks(5000);
    check("no restart flip from one measured level", flips_seen == 0);
    pzp_low = 1;
    wait_flip(2200, waited);
    check("restart flip at the middle once both levels are measured", flip && waited >= 1995 && waited <= 2005);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
