`timescale 1ns / 1ps

module flip_cal_activity_tb;

  logic       clk = 0, rst_n = 0, flip_en = 1, ad_on_n = 1, pzp_low = 0, sign = 0, code_load = 0;
  logic [5:0] code_in = 0;
  wire        flipx, flipn, flip, cmp_en;
  wire  [5:0] code;
  string      dump;
  int         flips = 0;

  flip_cal dut (.*);

  always #500 clk = ~clk;

  always @(posedge flip) flips++;

  // inputs move on falling edges, away from the sampling edge
  task automatic clocks(int count);
    repeat (count) @(negedge clk);
  endtask

  // one half cycle: conduction near the peak, its end, and the flip that
  // takes PZP through zero about halfway into the pulse
  task automatic half_cycle(logic decision);
    clocks(2500);
    ad_on_n = 0;
    clocks(2000);
    ad_on_n = 1;
    sign = decision;
    clocks(16);
    pzp_low = ~pzp_low;
    clocks(484);
  endtask

  initial begin
    if (!$value$plusargs("dump=%s", dump))
      dump = "activity.vcd";
    clocks(5);
    rst_n = 1;
    clocks(5);

    // one vibration cycle at 100 Hz, dumped whole
    $dumpfile(dump);
    $dumpvars(0, dut);
    half_cycle(1);
    half_cycle(1);
    $dumpoff;
    $display("flips = %0d, code = %0d", flips, code);
    $finish(0);
  end

endmodule
