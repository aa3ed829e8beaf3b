`timescale 1ns / 1ps
// Lock detector on the running difference of reference and DIV edges.
module citrell_lockdet #(
    parameter int LOCK_CYCLES = 4096,   // ref cycles with no slip before locked
    parameter int WINDOW      = 1024    // ref cycles of the DIV-edge watchdog
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [15:0] div_count,      // DIV edges since reset, ref domain
    input  logic        enable,         // loop released: qualify lock
    input  logic        watch,          // divider running: watch for DIV edges
    output logic        locked,
    output logic        div_dead        // one cycle: no DIV edge over a whole window
);

  localparam logic [12:0] LOCK_LAST   = 13'(LOCK_CYCLES - 1);
  localparam logic [10:0] WINDOW_LAST = 11'(WINDOW - 1);

  // ---------------------------------------------------------------- EDGE DIFFERENCE
  logic [15:0] ref_edges;
  logic [15:0] difference;
  logic [15:0] baseline;
  logic [15:0] drift;
  logic        slipped;
  logic [12:0] quiet;

  assign difference = ref_edges - div_count;
  assign drift      = difference - baseline;

  // In lock the sampled difference takes at most two neighbouring values, so a move of two
  // from the baseline is a lost or gained cycle.
  assign slipped = enable && (drift != 16'd0) && (drift != 16'd1) && (drift != 16'hFFFF);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ref_edges <= '0;
      baseline  <= '0;
      quiet     <= '0;
      locked    <= 1'b0;
    end else begin
      ref_edges <= ref_edges + 16'd1;
      if (!enable) begin
        baseline <= difference;
        quiet    <= '0;
        locked   <= 1'b0;
      end else if (slipped) begin
        baseline <= difference;
        quiet    <= '0;
        locked   <= 1'b0;
      end else if (quiet != LOCK_LAST) begin
        quiet <= quiet + 13'd1;
      end else begin
        locked <= 1'b1;
      end
    end

  // ---------------------------------------------------------------- DIV WATCHDOG
  logic [10:0] window_timer;
  logic [15:0] window_start;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      window_timer <= '0;
      window_start <= '0;
      div_dead     <= 1'b0;
    end else begin
      div_dead <= 1'b0;
      if (!watch) begin
        window_timer <= '0;
        window_start <= div_count;
      end else if (window_timer != WINDOW_LAST) begin
        window_timer <= window_timer + 11'd1;
      end else begin
        window_timer <= '0;
        window_start <= div_count;
        div_dead     <= (div_count == window_start);
      end
    end

endmodule
