`timescale 1ns / 1ps
// Band search, DIV-edge counts and the Kvco count at two presets.
module citrell_band #(
    parameter int PRESET_HOLD = 2560,   // ref cycles a preset is held before its count
    parameter int MISS_LIMIT  = 40,     // largest miss of the kept band, in counts
    parameter int COUNT_GAP   = 16      // ref cycles from a band change to its count
) (
    input  logic        ref_clk,
    input  logic        rst_n,          // ref domain, already synchronised
    input  logic        rstb,           // raw, for the DIV domain's own synchroniser
    input  logic        div_clk,

    input  logic        start_search,
    input  logic        start_kvco,
    input  logic        cancel,

    output logic [5:0]  band,
    output logic [1:0]  psel,
    output logic        done,           // one cycle, with fail and reason
    output logic        fail,
    output logic [7:0]  reason,
    output logic [11:0] band_count,
    output logic [12:0] kvco_lo,
    output logic [12:0] kvco_hi,
    output logic [15:0] div_count       // DIV edges since reset, ref domain
);

  localparam logic [11:0] TARGET     = 12'd1024;
  localparam logic [15:0] HOLD_LAST  = 16'(PRESET_HOLD - 1);
  localparam logic [15:0] GAP_LAST   = 16'(COUNT_GAP - 1);
  localparam logic [15:0] SHORT_LAST = 16'd1023;
  localparam logic [15:0] LONG_LAST  = 16'd4095;
  localparam logic [12:0] MISS       = 13'(MISS_LIMIT);

  localparam logic [1:0]  PSEL_LO     = 2'b00;
  localparam logic [1:0]  PSEL_CENTRE = 2'b01;
  localparam logic [1:0]  PSEL_HI     = 2'b10;

  localparam logic [7:0]  FAIL_RAIL_SLOW = 8'd1;
  localparam logic [7:0]  FAIL_RAIL_FAST = 8'd2;
  localparam logic [7:0]  FAIL_NO_RISE   = 8'd3;
  localparam logic [7:0]  FAIL_MISS      = 8'd4;
  localparam logic [7:0]  FAIL_KVCO      = 8'd5;

  // ---------------------------------------------------------------- DIV DOMAIN COUNTER
  logic [1:0]  div_rst_q;
  logic        div_rst_n;
  logic [15:0] edges;
  logic [15:0] edges_gray;

  always_ff @(posedge div_clk or negedge rstb)
    if (!rstb) div_rst_q <= 2'b00;
    else       div_rst_q <= {div_rst_q[0], 1'b1};
  assign div_rst_n = div_rst_q[1];

  // The Gray copy is registered so that only one bit moves per DIV edge into the crossing.
  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      edges      <= '0;
      edges_gray <= '0;
    end else begin
      edges      <= edges + 16'd1;
      edges_gray <= (edges + 16'd1) ^ ((edges + 16'd1) >> 1);
    end

  // ---------------------------------------------------------------- CROSSING TO REF
  logic [15:0] gray_s1, gray_s2;
  logic [15:0] gray_bin;

  always_comb
    for (int i = 0; i < 16; i++) gray_bin[i] = ^(gray_s2 >> i);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_s1   <= '0;
      gray_s2   <= '0;
      div_count <= '0;
    end else begin
      gray_s1   <= edges_gray;
      gray_s2   <= gray_s1;
      div_count <= gray_bin;
    end

  // ---------------------------------------------------------------- WINDOW COUNT
  // A window's count is the difference of two samples of the free-running count, saturated to
  // 12 bits for 1024 cycles and 13 bits for 4096: it never wraps.
  logic [15:0] window_start;
  logic [15:0] window_edges;
  logic [11:0] short_count;
  logic [12:0] long_count;

  assign window_edges = div_count - window_start;
  assign short_count  = (window_edges > 16'd4095) ? 12'd4095 : window_edges[11:0];
  assign long_count   = (window_edges > 16'd8191) ? 13'd8191 : window_edges[12:0];

  // ---------------------------------------------------------------- SEARCH STATE
  typedef enum logic [1:0] {IDLE, HOLD, GAP, COUNT} phase_t;
  typedef enum logic [2:0] {SAR, ZERO, NEXT, KVCO_LO, KVCO_HI} stage_t;

  phase_t      phase;
  stage_t      stage;
  logic [15:0] timer;
  logic [2:0]  bit_index;
  logic [5:0]  base;                  // highest band kept so far
  logic [11:0] base_count;
  logic        kept;

  // Decisions on the count just closed
  logic [5:0]  sar_base;
  logic [11:0] sar_count;
  logic [12:0] miss_base, miss_next;
  logic        next_nearer;

  always_comb begin
    if (short_count <= TARGET) begin
      sar_base  = band;
      sar_count = short_count;
    end else begin
      sar_base  = base;
      sar_count = base_count;
    end
  end

  assign miss_base   = (base_count >= TARGET) ? 13'(base_count - TARGET) : 13'(TARGET - base_count);
  assign miss_next   = (short_count >= TARGET) ? 13'(short_count - TARGET) : 13'(TARGET - short_count);
  assign next_nearer = miss_next < miss_base;

  // ---------------------------------------------------------------- SEQUENCE
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      stage        <= SAR;
      timer        <= '0;
      bit_index    <= '0;
      base         <= '0;
      base_count   <= '0;
      kept         <= 1'b0;
      window_start <= '0;
      band         <= 6'd32;
      psel         <= PSEL_CENTRE;
      done         <= 1'b0;
      fail         <= 1'b0;
      reason       <= '0;
      band_count   <= '0;
      kvco_lo      <= '0;
      kvco_hi      <= '0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (cancel) begin
        phase <= IDLE;
        psel  <= PSEL_CENTRE;
      end else if (start_search) begin
        phase      <= HOLD;
        stage      <= SAR;
        timer      <= HOLD_LAST;
        bit_index  <= 3'd5;
        base       <= '0;
        base_count <= '0;
        kept       <= 1'b0;
        band       <= 6'd32;
        psel       <= PSEL_CENTRE;
        reason     <= '0;
      end else if (start_kvco) begin
        phase  <= HOLD;
        stage  <= KVCO_LO;
        timer  <= HOLD_LAST;
        psel   <= PSEL_LO;
        reason <= '0;
      end else begin
        case (phase)
          IDLE: ;

          HOLD, GAP:
            if (timer != 0) timer <= timer - 16'd1;
            else begin
              phase        <= COUNT;
              timer        <= (stage == KVCO_LO || stage == KVCO_HI) ? LONG_LAST : SHORT_LAST;
              window_start <= div_count;
            end

          COUNT:
            if (timer != 0) timer <= timer - 16'd1;
            else begin
              phase <= GAP;
              timer <= GAP_LAST;
              case (stage)
                // Trial kept while its count is not above the target
                SAR: begin
                  base       <= sar_base;
                  base_count <= sar_count;
                  if (short_count <= TARGET) kept <= 1'b1;
                  if (bit_index != 0) begin
                    bit_index <= bit_index - 3'd1;
                    band      <= sar_base | (6'd1 << (bit_index - 3'd1));
                  end else if (!kept && short_count > TARGET) begin
                    stage <= ZERO;
                    band  <= 6'd0;
                  end else if (sar_base == 6'd63) begin
                    phase      <= IDLE;
                    band       <= sar_base;
                    band_count <= sar_count;
                    done       <= 1'b1;
                    if (sar_count < TARGET) begin
                      fail   <= 1'b1;
                      reason <= FAIL_RAIL_SLOW;
                    end
                  end else begin
                    stage <= NEXT;
                    band  <= sar_base + 6'd1;
                  end
                end

                // Band 0, kept by no trial
                ZERO: begin
                  base       <= 6'd0;
                  base_count <= short_count;
                  if (short_count > TARGET) begin
                    phase      <= IDLE;
                    band_count <= short_count;
                    done       <= 1'b1;
                    fail       <= 1'b1;
                    reason     <= FAIL_RAIL_FAST;
                  end else begin
                    stage <= NEXT;
                    band  <= 6'd1;
                  end
                end

                // Count at b + 1, the nearer kept and a tie keeps b
                NEXT: begin
                  phase <= IDLE;
                  done  <= 1'b1;
                  if (short_count <= base_count) begin
                    band       <= base;
                    band_count <= base_count;
                    fail       <= 1'b1;
                    reason     <= FAIL_NO_RISE;
                  end else if (next_nearer) begin
                    band_count <= short_count;
                    if (miss_next > MISS) begin
                      fail   <= 1'b1;
                      reason <= FAIL_MISS;
                    end
                  end else begin
                    band       <= base;
                    band_count <= base_count;
                    if (miss_base > MISS) begin
                      fail   <= 1'b1;
                      reason <= FAIL_MISS;
                    end
                  end
                end

                KVCO_LO: begin
                  kvco_lo <= long_count;
                  stage   <= KVCO_HI;
                  phase   <= HOLD;
                  timer   <= HOLD_LAST;
                  psel    <= PSEL_HI;
                end

                KVCO_HI: begin
                  kvco_hi <= long_count;
                  phase   <= IDLE;
                  psel    <= PSEL_CENTRE;
                  done    <= 1'b1;
                  if (long_count <= kvco_lo) begin
                    fail   <= 1'b1;
                    reason <= FAIL_KVCO;
                  end
                end

                default: phase <= IDLE;
              endcase
            end

          default: phase <= IDLE;
        endcase
      end
    end

endmodule
