// LESTA gain-step control testbench

`timescale 1ns / 1ps

module lesta_ctrl_tb;

  localparam int SETTLE = 8;
  localparam int RANDOM_CHANGES = 1000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] gain = 2'd2;
  logic [3:0] tap;
  logic [1:0] cc;

  int failures = 0;
  int checks = 0;
  int settled_checks = 0;
  int seed = 20260101;

  lesta_ctrl dut (.clk, .rst_n, .gain, .tap, .cc);

  always #25 clk = ~clk;

  // Stop a bench that hangs
  initial begin
    repeat (20000) @(posedge clk);
    $fatal(1, "watchdog: the bench ran past 20000 clocks");
  end

  // Model the switched network
  // Legs that a closed tap needs come from the lowest-gain tap that is closed.
  function automatic logic [1:0] legs_needed(input logic [3:0] closed);
    if (closed[0])      return 2'b11;
    else if (closed[1]) return 2'b01;
    else                return 2'b00;
  endfunction

  function automatic logic [1:0] legs_of(input logic [1:0] code);
    return legs_needed(4'b0001 << code);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t: %s (gain %0d, tap %b, cc %b)", $time, what, gain, tap, cc);
  endtask

  // Check the network at every clock
  logic [3:0] last_tap;
  logic [1:0] last_cc;
  logic [1:0] last_gain;
  int stable = 0;
  bit armed = 1'b0;

  always @(negedge clk) begin
    if (armed) begin
      checks++;
      if ($isunknown(tap) || $isunknown(cc))
        fail("unknown output");
      else begin
        if (tap == 4'b0000)
          fail("loop open");
        if ((cc & legs_needed(tap)) != legs_needed(tap))
          fail("under-compensated");
        if (tap != 4'b0000 && last_tap != 4'b0000 && (tap & last_tap) == 4'b0000)
          fail("tap switched over without overlap");
        if (tap != last_tap && cc != last_cc)
          fail("taps and legs switched in one clock");
      end

      stable = (gain == last_gain) ? stable + 1 : 0;
      if (stable >= SETTLE && {tap, cc} != {last_tap, last_cc})
        fail("output moved with a steady code");
      if (stable == SETTLE) begin
        settled_checks++;
        if (tap != (4'b0001 << gain) || cc != legs_of(gain))
          fail("settled state differs from the code");
      end
    end
    last_tap = tap;
    last_cc = cc;
    last_gain = gain;
  end

  // Drive the code on the clock
  task automatic hold(input int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  task automatic set_gain(input logic [1:0] code);
    @(posedge clk);
    gain <= code;
  endtask

  task automatic settle_at(input logic [1:0] code);
    set_gain(code);
    hold(SETTLE + 4);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset like a power-up
    #10 rst_n = 1'b0;
    #90 armed = 1'b1;
    hold(4);
    @(negedge clk) rst_n = 1'b1;
    hold(SETTLE + 4);
    if (tap != 4'b0100 || cc != 2'b00)
      fail("reset state is not 20 dB");

    // Run every ordered pair of codes
    $display("ordered pairs");
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (from != to) begin
          settle_at(from[1:0]);
          settle_at(to[1:0]);
        end

    // Change the code again at each step of a sequence
    $display("codes arriving mid-sequence");
    for (int pair = 0; pair < 4; pair++) begin
      logic [1:0] from, to;
      {from, to} = pair == 0 ? {2'd2, 2'd0} :
                   pair == 1 ? {2'd0, 2'd3} :
                   pair == 2 ? {2'd3, 2'd1} : {2'd1, 2'd2};
      for (int late = 0; late < 4; late++)
        for (int next = 0; next < 4; next++) begin
          settle_at(from);
          set_gain(to);
          hold(late);
          settle_at(next[1:0]);
        end
    end

    // Run random codes with a fixed seed
    $display("random codes");
    for (int n = 0; n < RANDOM_CHANGES; n++) begin
      set_gain($unsigned($random(seed)) % 4);
      hold($unsigned($random(seed)) % 12);
    end
    hold(SETTLE + 4);

    $display("lesta_ctrl_tb: %0d checks, %0d settled, %0d failures", checks, settled_checks, failures);
    $finish;
  end

endmodule
