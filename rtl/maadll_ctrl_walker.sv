`timescale 1ns/1ps

// Code walker. The combined code {coarse, fine} moves one step a cycle toward the phase target, the shorter
// way round, so every step changes exactly one mux select bit. The selects and load_pick are registered
// from the next code, so they reach the core together and glitch-free. In half rate the code has 7 bits and
// coarse bit 3 stays 0, because coarse codes 8 to 15 alias onto 0 to 7 there.
module maadll_ctrl_walker (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       half_rate,
  input  logic [7:0] target,
  output logic [2:0] sel_a,
  output logic [2:0] sel_b,
  output logic       copy_sel,
  output logic [3:0] coarse_sel,
  output logic       load_pick
);

  logic [7:0] code, code_next, code_step, goal, distance, span;
  logic [2:0] tap_next;
  logic       step_up, step_down;
  logic       up_carry, down_carry;
  logic       pick_next;

  function automatic logic [2:0] gray(input logic [2:0] value);
    gray = value ^ (value >> 1);
  endfunction

  // Direction and next code
  // A distance of exactly half the ring goes up.
  assign goal      = half_rate ? {1'b0, target[6:0]} : target;
  assign distance  = goal - code;
  assign span      = half_rate ? {1'b0, distance[6:0]} : distance;
  assign step_up   = span != 8'd0 && span <= (half_rate ? 8'd64 : 8'd128);
  assign step_down = span != 8'd0 && !step_up;
  assign code_step = step_up ? code + 8'd1 : step_down ? code - 8'd1 : code;
  assign code_next = half_rate ? {1'b0, code_step[6:0]} : code_step;

  // Load state choice
  // These carries must load in state 6, because in state 4 the old and new coarse phases disagree.
  assign up_carry   = step_up && code[3:0] == 4'd15;
  assign down_carry = step_down && code[3:0] == 4'd0;
  assign pick_next  = (up_carry && code[7:4] == 4'd3) ||
                      (down_carry && (code_next[7:4] == 4'd2 || code_next[7:4] == 4'd3 ||
                                      code_next[7:4] == (half_rate ? 4'd6 : 4'd10)));

  assign tap_next = code_next[3:1] + {2'd0, code_next[0]};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code      <= 8'd0;
      sel_a     <= 3'd0;
      sel_b     <= 3'd0;
      load_pick <= 1'b0;
    end else begin
      code      <= code_next;
      sel_a     <= gray(code_next[3:1]);
      sel_b     <= gray(tap_next);
      load_pick <= pick_next;
    end
  end

  assign copy_sel   = code[3];
  assign coarse_sel = code[7:4];

endmodule
