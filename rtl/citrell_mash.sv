`timescale 1ns / 1ps
// citrell_mash: 20-bit MASH 1-1-1 ratio modulator and its ratio FIFO into the DIV domain.
//
// Ref domain (ref_clk, 100 MHz): three cascaded first-order accumulators of M = 2^20,
//   e1[k] = e1[k-1] + F      mod M, carry c1[k]
//   e2[k] = e2[k-1] + e1[k]  mod M, carry c2[k]
//   e3[k] = e3[k-1] + e2[k]  mod M, carry c3[k]
//   y[k]  = c1[k] + (c2[k] - c2[k-1]) + (c3[k] - 2 c3[k-1] + c3[k-2])     (-3 .. +4)
//   n[k]  = N_int + y[k]
// Writing c_i = x_i/M - (e_i[k] - e_i[k-1])/M gives y = F/M - (1-z^-1)^3 e3/M: the mean of n is
// N_int + F/2^20 and the quantisation error is shaped by (1-z^-1)^3.
//
// Ratio range (the architecture, Frequency plan and loop): with spread on, N_int is clamped to
// 7..11 so that n = N_int + y stays within the divider's 4..15. The spread profile uses
// N = N_int + F/2^20 with N_int = n_fixed - 1 and F = 2^20-1-D: at n_fixed = 10,
// N = 9.99999..9.95005 and n within 6..13; at n_fixed 9..11, n within 5..14.
//
// Mode changes (the design review, R11):
//  * spread_en low: F = 0, accumulators and carry history held in their start state,
//    n = n_fixed on every word (integer mode carries no modulator noise). When spread_en falls
//    the next word is n_fixed and no fractional residue is kept: a later start is identical to
//    the first one.
//  * spread_en high: the modulator starts from the start state below, and n continues from
//    n_fixed with no phase step when N_int = n_fixed - 1 and F is near 2^20.
// Start state. Summing y - F/M from the first modulated word k = 1 (carry history cleared):
//   S[k] = sum_{j<=k} (n[j] - N_target[j]) = e1[0]/M - (e3[k] - 2 e3[k-1] + e3[k-2])/M,  k >= 2,
// so the lasting phase offset of the divider after the switch is e1[0]/M of a VCO period and
// the rest is the shaped term, |S| < 2, of zero mean. Hence:
//  * the first accumulator starts at 0: any preload P moves the divider phase by P/2^20 VCO
//    periods for good; the preload that makes the first carry come out at once (all ones,
//    P = 2^20-1) gives n = 10, 12, 9, 10, ... (N_int = 9) and a lasting step of +1 VCO period;
//  * from all three cleared, F = 2^20-1 gives n = 9, 12, 9, 10, ... (S = -1, +1, 0): no lasting
//    step, but one word of 9 and a +-1 VCO-period doublet as the first words;
//  * the third accumulator starts at half scale, e3[0] = 2^19: its first carry then comes out
//    with the first word (e3[1] = 2^19 + F >= 2^20 for any F >= 2^19), which stands in for the
//    first carry that stage 1 does not give, so the words run N_int + 1, ... from the switch,
//    with mean offset e1[0]/M = 0. Stages 2 and 3 do not move the mean: past k = 2 the only
//    initial value left in S is e1[0].
// tb/citrell_mash_tb.sv checks this start on the profile's ramp (F = 2^20-1-33k) against the
// same criteria applied to both alternatives, which must fail them.
//
// Ratio FIFO (ref -> DIV): eight entries written on every ref edge at a free-running write
// pointer, read on every DIV rising edge at a free-running read pointer; there are no full or
// empty flags, since DIV and ref run at the same mean rate in lock. DIV edges lie up to
// +-4 ns from ref (SSC tracking and the MASH's +-2 VCO periods); the only unsafe entry is the
// one ref is writing at the nearest ref edge (read lag L = 0). The pointer offset after band
// search and acquisition is whatever history left, so the sequencer pulses `recentre` (ref
// domain, after lock, before spread on; ignored while spread is on). The request crosses by a
// toggle and a two-flop synchroniser; the DIV side then loads its read pointer from the write
// pointer, carried across in Gray code through a two-flop synchroniser (old or new value, one
// count apart), minus RC_BACK. The read lag, counted from the entry written at the ref edge
// nearest the DIV edge, becomes 4 or 5: that entry is three or four writes away on either
// side, so a read stays at least 3 T - |t_div - t_ref| from any write of the entry it reads
// (about 22 ns with DIV 8 ns off ref), and DIV may wander by two reference periods before a read
// comes within one period of a write. While spread is off every entry holds n_fixed, so any offset
// reads n_fixed and re-centring drops or repeats only words of n_fixed.
//
// Reset: rstb low clears both domains at once (asynchronous assertion); each domain releases
// through its own two-flop synchroniser. The DIV side is held in reset until DIV edges arrive,
// with n_out = 10. The FIFO resets to words of 10 and holds n_fixed eight ref cycles after release.

module citrell_mash (
    input  logic        ref_clk,    // 100 MHz reference
    input  logic        rstb,       // active-low, asynchronous assertion
    input  logic [3:0]  n_int,      // integer part of the ratio, spread on (clamped 7..11)
    input  logic [19:0] frac,       // F: fractional part F/2^20, spread on
    input  logic        spread_en,  // 0: n = n_fixed, modulator held in its start state
    input  logic [3:0]  n_fixed,    // ratio with spread off
    input  logic        recentre,   // ref-domain pulse: re-centre the FIFO's read pointer
    input  logic        div_clk,    // divider output, DIV domain
    output logic [3:0]  n_ref,      // ratio word in the ref domain (the FIFO's write data)
    output logic [3:0]  n_out       // ratio word in the DIV domain, updated on DIV's rise
);

  localparam int          W       = 20;
  localparam logic [W-1:0] E3_START = 20'h8_0000;  // half scale, see the header
  localparam logic [3:0]  N_RESET = 4'd10;
  localparam logic [3:0]  NINT_LO = 4'd7;
  localparam logic [3:0]  NINT_HI = 4'd11;
  localparam int          DEPTH   = 8;
  localparam logic [2:0]  RC_BACK = 3'd2;           // read lag after re-centring: 4 or 5

  // ---------------------------------------------------------------- reset synchronisers
  logic [1:0] rrst_q, drst_q;
  logic       rrst_n, drst_n;

  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) rrst_q <= 2'b00;
    else       rrst_q <= {rrst_q[0], 1'b1};
  assign rrst_n = rrst_q[1];

  always_ff @(posedge div_clk or negedge rstb)
    if (!rstb) drst_q <= 2'b00;
    else       drst_q <= {drst_q[0], 1'b1};
  assign drst_n = drst_q[1];

  // ---------------------------------------------------------------- MASH 1-1-1
  logic [W-1:0] e1, e2, e3;
  logic         c2_q, c3_q, c3_qq;
  logic [W:0]   s1, s2, s3;
  logic         c1, c2, c3;
  logic [3:0]   nint_c;
  logic [3:0]   n_sum;
  logic [3:0]   n_next;

  assign s1 = {1'b0, e1} + {1'b0, frac};
  assign c1 = s1[W];
  assign s2 = {1'b0, e2} + {1'b0, s1[W-1:0]};
  assign c2 = s2[W];
  assign s3 = {1'b0, e3} + {1'b0, s2[W-1:0]};
  assign c3 = s3[W];

  assign nint_c = (n_int < NINT_LO) ? NINT_LO :
                  (n_int > NINT_HI) ? NINT_HI : n_int;

  // n = N_int + c1 + c2 - c2[k-1] + c3 - 2 c3[k-1] + c3[k-2], in 7-3 .. 11+4 = 4..15, so the
  // sum modulo 16 is exact.
  assign n_sum = nint_c + {3'd0, c1} + {3'd0, c2} + {3'd0, c3} + {3'd0, c3_qq}
               - {3'd0, c2_q} - {2'd0, c3_q, 1'b0};
  assign n_next = spread_en ? n_sum : n_fixed;

  always_ff @(posedge ref_clk or negedge rrst_n)
    if (!rrst_n) begin
      e1    <= '0;
      e2    <= '0;
      e3    <= E3_START;
      c2_q  <= 1'b0;
      c3_q  <= 1'b0;
      c3_qq <= 1'b0;
      n_ref <= N_RESET;
    end else if (!spread_en) begin
      e1    <= '0;
      e2    <= '0;
      e3    <= E3_START;
      c2_q  <= 1'b0;
      c3_q  <= 1'b0;
      c3_qq <= 1'b0;
      n_ref <= n_fixed;
    end else begin
      e1    <= s1[W-1:0];
      e2    <= s2[W-1:0];
      e3    <= s3[W-1:0];
      c2_q  <= c2;
      c3_q  <= c3;
      c3_qq <= c3_q;
      n_ref <= n_next;
    end

  // ---------------------------------------------------------------- FIFO, write side (ref)
  logic [3:0] mem [DEPTH];
  logic [2:0] wptr;       // entry written at the next ref edge
  logic [2:0] wptr_g;     // Gray code of wptr, registered (no glitches into the crossing)
  logic       rc_tgl;     // re-centre request, toggled once per accepted pulse

  function automatic logic [2:0] bin2gray(input logic [2:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [2:0] gray2bin(input logic [2:0] g);
    return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
  endfunction

  always_ff @(posedge ref_clk or negedge rrst_n)
    if (!rrst_n) begin
      for (int i = 0; i < DEPTH; i++) mem[i] <= N_RESET;
      wptr   <= '0;
      wptr_g <= '0;
      rc_tgl <= 1'b0;
    end else begin
      mem[wptr] <= n_next;
      wptr      <= wptr + 3'd1;
      wptr_g    <= bin2gray(wptr + 3'd1);
      if (recentre && !spread_en) rc_tgl <= ~rc_tgl;
    end

  // ---------------------------------------------------------------- FIFO, read side (DIV)
  logic [2:0] wg_s1, wg_s2;    // Gray write pointer, two-flop synchroniser
  logic [2:0] rc_s;            // request toggle: two synchroniser flops and the edge flop
  logic [2:0] rptr;            // entry read at the next DIV edge

  always_ff @(posedge div_clk or negedge drst_n)
    if (!drst_n) begin
      wg_s1 <= '0;
      wg_s2 <= '0;
      rc_s  <= '0;
      rptr  <= '0;
      n_out <= N_RESET;
    end else begin
      wg_s1 <= wptr_g;
      wg_s2 <= wg_s1;
      rc_s  <= {rc_s[1:0], rc_tgl};
      n_out <= mem[rptr];
      if (rc_s[2] != rc_s[1]) rptr <= gray2bin(wg_s2) - RC_BACK;
      else                    rptr <= rptr + 3'd1;
    end

endmodule
