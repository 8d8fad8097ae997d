`timescale 1ns / 1ps

module flip_cal_reset_tb;

  localparam int RESET_CLOCKS = 4;
  localparam int RUN_CLOCKS = 400;

  logic       clk = 0, rst_n, flip_en, ad_on_n, pzp_low, sign, code_load;
  logic [5:0] code_in;
  logic       flipx, flipn, flip, cmp_en;
  logic [5:0] code;

  flip_cal dut (.*);

  always #500 clk = ~clk;

  wire [9:0] outputs = {flipx, flipn, flip, cmp_en, code};
  string     names[10] = '{"code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]", "cmp_en", "flip", "flipn", "flipx"};
  int        in_reset[10], after_release[10];
  logic      released = 0;
  int        total = 0;

  task automatic check();
    for (int i = 0; i < 10; i++)
      if ($isunknown(outputs[i])) begin
        if (released)
          after_release[i]++;
        else
          in_reset[i]++;
      end
  endtask

  initial begin
    {flip_en, ad_on_n, pzp_low, sign, code_load, code_in} = 'x;
    for (int i = 0; i < 10; i++) begin
      in_reset[i] = 0;
      after_release[i] = 0;
    end

    // asserted between clock edges, so only the asynchronous path acts
    #100 rst_n = 0;
    #1 check();
    repeat (RESET_CLOCKS) begin
      @(posedge clk);
      #1 check();
    end

    @(negedge clk);
    {flip_en, ad_on_n, pzp_low, sign, code_load, code_in} = {1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 6'd0};
    rst_n = 1;
    released = 1;
    repeat (RUN_CLOCKS) begin
      @(posedge clk);
      #1 check();
    end

    for (int i = 9; i >= 0; i--)
      if (in_reset[i] + after_release[i] > 0) begin
        $display("unknown %s: %0d in reset, %0d after release", names[i], in_reset[i], after_release[i]);
        total += in_reset[i] + after_release[i];
      end
    $display("reset_unknown = %0d", total);
    $finish(0);
  end

endmodule
