// LESTA gain-step control

// d_cosim needs a timescale, or the outputs never change in ngspice.
`timescale 1ns / 1ps

module lesta_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] gain,
  output logic [3:0] tap,
  output logic [1:0] cc
);

  // Map a code to its tap and Miller legs
  function automatic logic [3:0] tap_of(input logic [1:0] code);
    tap_of = 4'b0001 << code;
  endfunction

  function automatic logic [1:0] legs_of(input logic [1:0] code);
    case (code)
      2'd0:    legs_of = 2'b11;
      2'd1:    legs_of = 2'b01;
      default: legs_of = 2'b00;
    endcase
  endfunction

  // Synchronise the reset release
  // Reset acts at once but ends through two flops, so rst_n may rise at any time.
  logic [1:0] rst_sync;
  logic       rst_int_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_int_n = rst_sync[1];

  // Step through a change, one switch action a clock
  // Toward lower gain the legs come first and toward higher gain last, and the new tap
  // always closes a clock before the old one opens.
  logic [1:0] code;
  logic [1:0] target;
  logic [1:0] step;
  logic       lower;

  assign lower = target < code;

  always_ff @(posedge clk or negedge rst_int_n) begin
    if (!rst_int_n) begin
      code   <= 2'd2;
      target <= 2'd2;
      step   <= 2'd0;
      tap    <= 4'b0100;
      cc     <= 2'b00;
    end else begin
      case (step)
        2'd0: begin
          if (gain != code) begin
            target <= gain;
            step   <= 2'd1;
            if (gain < code) cc  <= legs_of(gain);
            else             tap <= tap | tap_of(gain);
          end
        end
        2'd1: begin
          step <= 2'd2;
          if (lower) tap <= tap | tap_of(target);
          else       tap <= tap_of(target);
        end
        default: begin
          step <= 2'd0;
          code <= target;
          if (lower) tap <= tap_of(target);
          else       cc  <= legs_of(target);
        end
      endcase
    end
  end

endmodule
