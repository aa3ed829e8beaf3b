`timescale 1ns / 1ps
// Triangular down-spread profile for the ratio modulator.
module citrell_ssc (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        request,        // spread wanted
    input  logic        cancel,         // off at once, whatever D
    input  logic [9:0]  step,
    input  logic [15:0] depth,
    input  logic [3:0]  ratio,          // n with spread off, 9..11
    output logic [3:0]  n_int,          // integer part with spread on
    output logic [19:0] frac,
    output logic        spread_en
);

  localparam logic [19:0] FRAC_TOP  = 20'hF_FFFF;

  // ---------------------------------------------------------------- PROFILE
  logic [15:0] offset;      // D, saturating, 0..depth
  logic        deepening;   // D growing, the output frequency falling
  logic [9:0]  step_q;
  logic [15:0] depth_q;
  logic [9:0]  step_now;
  logic [15:0] depth_now;
  logic [16:0] offset_up;

  // Step and depth are taken only at D = 0, so a write never bends a triangle.
  assign step_now  = (offset == 16'd0) ? step  : step_q;
  assign depth_now = (offset == 16'd0) ? depth : depth_q;
  assign offset_up = {1'b0, offset} + {7'd0, step_now};

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      offset    <= '0;
      deepening <= 1'b1;
      step_q    <= 10'd33;
      depth_q   <= 16'd52371;
      spread_en <= 1'b0;
    end else if (cancel || !spread_en) begin
      offset    <= '0;
      deepening <= 1'b1;
      step_q    <= step;
      depth_q   <= depth;
      spread_en <= request && !cancel;
    end else if (offset == 16'd0 && !request) begin
      deepening <= 1'b1;
      step_q    <= step;
      depth_q   <= depth;
      spread_en <= 1'b0;
    end else begin
      step_q  <= step_now;
      depth_q <= depth_now;
      if (deepening) begin
        if (offset_up >= {1'b0, depth_now}) begin
          offset    <= depth_now;
          deepening <= 1'b0;
        end else begin
          offset <= offset_up[15:0];
        end
      end else if (offset <= {6'd0, step_now}) begin
        offset    <= '0;
        deepening <= 1'b1;
      end else begin
        offset <= offset - {6'd0, step_now};
      end
    end

  // ---------------------------------------------------------------- RATIO
  // N = ratio - 1 + F/2^20 runs from just below the ratio down by D/2^20
  assign n_int = ratio - 4'd1;
  assign frac  = spread_en ? FRAC_TOP - {4'd0, offset} : 20'd0;

endmodule
