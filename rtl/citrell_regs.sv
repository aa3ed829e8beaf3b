`timescale 1ns / 1ps
// Register file of the parallel port, with clamped writes.
module citrell_regs (
    input  logic        ref_clk,
    input  logic        rst_n,

    // PORT
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // CONTROLS
    output logic        cal_enable,
    output logic        spread_enable,
    output logic        band_override,
    output logic        icp_override,
    output logic        trim_override,
    output logic        recalibrate,    // one cycle
    output logic [5:0]  band_set,
    output logic [3:0]  icp_set,
    output logic [4:0]  trim_set,
    output logic [3:0]  n_int_set,
    output logic [9:0]  ssc_step,
    output logic [15:0] ssc_depth,

    // STATUS AND RESULTS
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        locked,
    input  logic        spread_on,
    input  logic        trim_flag,
    input  logic        lost,           // one cycle per lost lock
    input  logic [3:0]  state,
    input  logic [5:0]  band,
    input  logic [3:0]  icp,
    input  logic [11:0] band_count,
    input  logic [12:0] kvco_lo,
    input  logic [12:0] kvco_hi,
    input  logic [4:0]  trim,
    input  logic [2:0]  retries,
    input  logic [7:0]  reason
);

  localparam logic [3:0] A_CTRL      = 4'd0;
  localparam logic [3:0] A_BAND      = 4'd1;
  localparam logic [3:0] A_ICP       = 4'd2;
  localparam logic [3:0] A_TRIM      = 4'd3;
  localparam logic [3:0] A_N_INT     = 4'd4;
  localparam logic [3:0] A_STEP      = 4'd5;
  localparam logic [3:0] A_DEPTH     = 4'd6;
  localparam logic [3:0] A_STATUS    = 4'd7;
  localparam logic [3:0] A_RESULT    = 4'd8;
  localparam logic [3:0] A_COUNT     = 4'd9;
  localparam logic [3:0] A_KVCO_LO   = 4'd10;
  localparam logic [3:0] A_KVCO_HI   = 4'd11;
  localparam logic [3:0] A_TRIM_RES  = 4'd12;
  localparam logic [3:0] A_FLAGS     = 4'd13;

  localparam logic [15:0] DEPTH_MAX = 16'd52371;

  // ---------------------------------------------------------------- CLAMPS
  logic signed [15:0] wsigned;
  logic [5:0]  band_value;
  logic [3:0]  icp_value;
  logic [4:0]  trim_value;
  logic [3:0]  n_int_value;
  logic [9:0]  step_value;
  logic [15:0] depth_value;
  logic        out_of_range;

  assign wsigned = wdata;

  assign band_value  = (wdata > 16'd63) ? 6'd63 : wdata[5:0];
  assign icp_value   = (wdata > 16'd15) ? 4'd15 : wdata[3:0];
  assign trim_value  = (wsigned < -16'sd16) ? 5'b10000 :
                       (wsigned > 16'sd15)  ? 5'b01111 : wdata[4:0];
  assign n_int_value = (wdata < 16'd9) ? 4'd9 : (wdata > 16'd11) ? 4'd11 : wdata[3:0];
  assign step_value  = (wdata < 16'd1) ? 10'd1 : (wdata > 16'd1023) ? 10'd1023 : wdata[9:0];
  assign depth_value = (wdata > DEPTH_MAX) ? DEPTH_MAX : wdata;

  always_comb
    case (addr)
      A_BAND:  out_of_range = wdata > 16'd63;
      A_ICP:   out_of_range = wdata > 16'd15;
      A_TRIM:  out_of_range = (wsigned < -16'sd16) || (wsigned > 16'sd15);
      A_N_INT: out_of_range = (wdata < 16'd9) || (wdata > 16'd11);
      A_STEP:  out_of_range = (wdata < 16'd1) || (wdata > 16'd1023);
      A_DEPTH: out_of_range = wdata > DEPTH_MAX;
      default: out_of_range = 1'b0;
    endcase

  // ---------------------------------------------------------------- WRITES
  logic clamped;
  logic lost_seen;

  // A sticky bit clears after a cycle with its register addressed and no write; an event in
  // that same cycle keeps it set.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      cal_enable    <= 1'b1;
      spread_enable <= 1'b1;
      band_override <= 1'b0;
      icp_override  <= 1'b0;
      trim_override <= 1'b0;
      recalibrate   <= 1'b0;
      band_set      <= 6'd32;
      icp_set       <= 4'd1;
      trim_set      <= 5'd0;
      n_int_set     <= 4'd10;
      ssc_step      <= 10'd33;
      ssc_depth     <= DEPTH_MAX;
      clamped       <= 1'b0;
      lost_seen     <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      if (we) begin
        case (addr)
          A_CTRL: begin
            cal_enable    <= wdata[0];
            spread_enable <= wdata[1];
            band_override <= wdata[2];
            icp_override  <= wdata[3];
            trim_override <= wdata[4];
            recalibrate   <= wdata[5];
          end
          A_BAND:  band_set  <= band_value;
          A_ICP:   icp_set   <= icp_value;
          A_TRIM:  trim_set  <= trim_value;
          A_N_INT: n_int_set <= n_int_value;
          A_STEP:  ssc_step  <= step_value;
          A_DEPTH: ssc_depth <= depth_value;
          default: ;
        endcase
      end

      if (we && out_of_range)             clamped <= 1'b1;
      else if (!we && addr == A_FLAGS)    clamped <= 1'b0;

      if (lost)                           lost_seen <= 1'b1;
      else if (!we && addr == A_STATUS)   lost_seen <= 1'b0;
    end

  // ---------------------------------------------------------------- READ
  always_comb
    case (addr)
      A_CTRL:     rdata = {11'd0, trim_override, icp_override, band_override, spread_enable, cal_enable};
      A_BAND:     rdata = {10'd0, band_set};
      A_ICP:      rdata = {12'd0, icp_set};
      A_TRIM:     rdata = {11'd0, trim_set};
      A_N_INT:    rdata = {12'd0, n_int_set};
      A_STEP:     rdata = {6'd0, ssc_step};
      A_DEPTH:    rdata = ssc_depth;
      A_STATUS:   rdata = {4'd0, state, 2'd0, lost_seen, trim_flag, spread_on, locked, cal_fail, cal_done};
      A_RESULT:   rdata = {4'd0, icp, 2'd0, band};
      A_COUNT:    rdata = {4'd0, band_count};
      A_KVCO_LO:  rdata = {3'd0, kvco_lo};
      A_KVCO_HI:  rdata = {3'd0, kvco_hi};
      A_TRIM_RES: rdata = {11'd0, trim};
      A_FLAGS:    rdata = {reason, 4'd0, retries, clamped};
      default:    rdata = 16'd0;
    endcase

endmodule
