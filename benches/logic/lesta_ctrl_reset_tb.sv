// LESTA gain-step control reset test

`timescale 1ns / 1ps

module lesta_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       running = 1'b0;
  logic [1:0] gain = 2'd2;
  logic [3:0] tap;
  logic [1:0] cc;
  logic [1:0] gain_codes[4] = '{2'd3, 2'd1, 2'd0, 2'd2};

  int unknowns = 0;
  int checks = 0;
  bit armed = 1'b0;

  lesta_ctrl dut (.clk, .rst_n, .gain, .tap, .cc);

  always #25 if (running) clk = ~clk;

  // Stop a bench that hangs
  initial begin
    #100000;
    $fatal(1, "watchdog: the bench ran past 100 us");
  end

  task automatic check(input string where);
    checks++;
    if ($isunknown(tap) || $isunknown(cc)) begin
      unknowns++;
      if (unknowns <= 20)
        $display("UNKNOWN at %0t %s: tap %b cc %b", $realtime, where, tap, cc);
    end
  endtask

  // Check on every change, at every clock edge and every 100 ps
  always @(tap, cc) if (armed) check("on a change");
  always @(posedge clk) if (armed) check("at a clock edge");
  always @(negedge clk) if (armed) check("mid-cycle");
  always #0.1 if (armed) check("between clocks");

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Assert reset with no clock
    #20 rst_n = 1'b0;
    #0.001 armed = 1'b1;
    check("as reset asserts");
    #1000;

    // Start the clock under reset
    $display("clock starts under reset");
    running = 1'b1;
    repeat (10) @(posedge clk);

    // Release on the clock, away from its edge
    $display("reset released");
    @(negedge clk) rst_n = 1'b1;
    repeat (10) @(posedge clk);

    // Step the codes after release
    $display("codes after release");
    foreach (gain_codes[i]) begin
      @(posedge clk) gain <= gain_codes[i];
      repeat (8) @(posedge clk);
    end

    // Assert reset again mid-cycle with the clock running
    $display("reset asserted again");
    @(posedge clk) gain <= 2'd0;
    #60 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (10) @(posedge clk);

    $display("lesta_ctrl_reset_tb: %0d checks, %0d unknowns", checks, unknowns);
    $finish;
  end

endmodule
