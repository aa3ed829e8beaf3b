`timescale 1ns / 1ps
// Calibration and run sequencer.
module citrell_seq #(
    parameter int BIAS_SETTLE   = 2000,  // ref cycles after the bias's pd pulse
    parameter int PD_PULSE      = 16,    // ref cycles of pd high
    parameter int PRESET_HOLD   = 2560,  // ref cycles of centre preset before the loop starts
    // The pump_start row allows 200 ns from cp_en, and the pump bench measured 92-185 ns over
    // tt, ss_hot and ff_cold. 320 ns leaves 1.6 times the row's limit before the PFD starts.
    parameter int PUMP_SETTLE   = 32,    // ref cycles from cp_en to pfd_en
    parameter int LOCK_WINDOWS  = 32,    // windows of 1024 cycles allowed for lock
    parameter int RETRIES       = 3,     // recalibrations before cal_fail
    parameter int QUIET_CYCLES  = 256    // cycles of pfd_busy low before spread on
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // CONTROLS
    input  logic        cal_enable,
    input  logic        spread_enable,
    input  logic        band_override,
    input  logic        icp_override,
    input  logic        trim_override,
    input  logic        recalibrate,
    input  logic        pfd_busy,
    input  logic [3:0]  n_int_set,

    // ENGINES
    output logic        band_search,     // one-cycle starts
    output logic        band_kvco,
    output logic        band_cancel,
    input  logic        band_done,
    input  logic        band_fail,
    input  logic [7:0]  band_reason,
    input  logic [12:0] kvco_lo,
    input  logic [12:0] kvco_hi,
    output logic        trim_start,
    output logic        trim_cancel,
    output logic        trim_clear,
    input  logic        trim_done,
    input  logic        locked,
    input  logic        div_dead,
    output logic        lock_enable,
    output logic        div_watch,
    output logic        spread_request,
    output logic        spread_cancel,
    input  logic        spread_on,

    // ANALOG AND RATIO
    output logic [3:0]  icp_code,
    output logic        preset_en,
    output logic        pd,
    output logic        cp_en,
    output logic        pfd_en,
    output logic        div_rstb,
    output logic        recentre,
    output logic [3:0]  ratio,           // n_int as the last calibration started

    // STATUS
    output logic        cal_done,
    output logic        cal_fail,
    output logic        lost,            // one cycle per lost lock
    output logic [3:0]  state_code,
    output logic [2:0]  retries,
    output logic [7:0]  reason
);

`include "citrell_pump_range.svh"

  localparam logic [15:0] SETTLE_LAST  = 16'(BIAS_SETTLE - 1);
  localparam logic [15:0] PD_LAST      = 16'(PD_PULSE - 1);
  localparam logic [15:0] HOLD_LAST    = 16'(PRESET_HOLD - 1);
  localparam logic [15:0] PUMP_LAST    = 16'(PUMP_SETTLE - 1);
  localparam logic [15:0] LOCK_LAST    = 16'(LOCK_WINDOWS * 1024 - 1);
  localparam logic [2:0]  RETRY_LIMIT  = 3'(RETRIES);
  localparam logic [8:0]  QUIET_LAST   = 9'(QUIET_CYCLES - 1);

  localparam logic [7:0]  FAIL_LOCK    = 8'd6;
  localparam logic [7:0]  FAIL_NO_DIV  = 8'd7;

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    POWER_DOWN  = 4'd1,
    BIAS_WAIT   = 4'd2,
    BAND_SEARCH = 4'd3,
    KVCO_COUNT  = 4'd4,
    PUMP_RANGE  = 4'd5,
    LOCK_WAIT   = 4'd6,
    TRIM        = 4'd7,
    RECENTRE    = 4'd8,
    SPREAD_WAIT = 4'd9,
    RUN         = 4'd10,
    SPREAD_STOP = 4'd11,
    FAILED      = 4'd12,
    CENTRE_HOLD = 4'd13,
    PUMP_ON     = 4'd14
  } state_t;

  state_t      state;
  state_t      first_step;
  logic [15:0] timer;
  logic [8:0]  quiet;
  logic [1:0]  busy_s;
  logic        enable_q;
  logic        in_lock;
  logic        pump_on;
  logic        pfd_on;
  logic [12:0] kvco_difference;

  // ---------------------------------------------------------------- PFD BUSY SYNCHRONISER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) busy_s <= 2'b00;
    else        busy_s <= {busy_s[0], pfd_busy};

  assign kvco_difference = kvco_hi - kvco_lo;

  assign in_lock  = (state == TRIM) || (state == RECENTRE) || (state == SPREAD_WAIT) ||
                    (state == RUN) || (state == SPREAD_STOP);
  assign pfd_on   = (state == LOCK_WAIT) || in_lock;
  assign pump_on  = (state == PUMP_ON) || pfd_on;

  // A calibration starts at the first step that no override skips
  always_comb
    if (!band_override)     first_step = BAND_SEARCH;
    else if (!icp_override) first_step = KVCO_COUNT;
    else                    first_step = CENTRE_HOLD;

  // ---------------------------------------------------------------- STATE MACHINE
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      quiet        <= '0;
      enable_q     <= 1'b0;
      band_search  <= 1'b0;
      band_kvco    <= 1'b0;
      band_cancel   <= 1'b0;
      trim_start   <= 1'b0;
      trim_cancel   <= 1'b0;
      trim_clear   <= 1'b0;
      spread_cancel <= 1'b0;
      recentre     <= 1'b0;
      icp_code     <= 4'd1;
      ratio        <= 4'd10;
      cal_fail     <= 1'b0;
      lost         <= 1'b0;
      retries      <= '0;
      reason       <= '0;
    end else begin
      enable_q     <= cal_enable;
      band_search  <= 1'b0;
      band_kvco    <= 1'b0;
      band_cancel   <= 1'b0;
      trim_start   <= 1'b0;
      trim_cancel   <= 1'b0;
      trim_clear   <= 1'b0;
      spread_cancel <= 1'b0;
      recentre     <= 1'b0;
      lost         <= 1'b0;

      if (!cal_enable) begin
        state        <= IDLE;
        band_cancel   <= 1'b1;
        trim_cancel   <= 1'b1;
        spread_cancel <= 1'b1;
      end else if (recalibrate || !enable_q) begin
        // Start from the pd pulse with a clean record
        state        <= POWER_DOWN;
        timer        <= PD_LAST;
        ratio        <= n_int_set;
        cal_fail     <= 1'b0;
        retries      <= '0;
        reason       <= '0;
        band_cancel   <= 1'b1;
        trim_clear   <= 1'b1;
        spread_cancel <= 1'b1;
      end else if (in_lock && !locked) begin
        // Lost lock: spread off at once and recalibrate with the bias and ring running
        state        <= first_step;
        ratio        <= n_int_set;
        band_search  <= (first_step == BAND_SEARCH);
        band_kvco    <= (first_step == KVCO_COUNT);
        timer        <= HOLD_LAST;
        lost         <= 1'b1;
        retries      <= '0;
        trim_clear   <= 1'b1;
        spread_cancel <= 1'b1;
      end else if (div_watch && div_dead) begin
        // No DIV edge over a window: re-arm the bias
        band_cancel   <= 1'b1;
        trim_clear   <= 1'b1;
        spread_cancel <= 1'b1;
        if (retries == RETRY_LIMIT) begin
          state    <= FAILED;
          cal_fail <= 1'b1;
          reason   <= FAIL_NO_DIV;
        end else begin
          state   <= POWER_DOWN;
          timer   <= PD_LAST;
          ratio   <= n_int_set;
          retries <= retries + 3'd1;
        end
      end else begin
        case (state)
          IDLE: ;

          POWER_DOWN:
            if (timer != 0) timer <= timer - 16'd1;
            else begin
              state <= BIAS_WAIT;
              timer <= SETTLE_LAST;
            end

          BIAS_WAIT:
            if (timer != 0) timer <= timer - 16'd1;
            else begin
              state       <= first_step;
              band_search <= (first_step == BAND_SEARCH);
              band_kvco   <= (first_step == KVCO_COUNT);
              timer       <= HOLD_LAST;
            end

          BAND_SEARCH:
            if (band_done) begin
              if (band_fail) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
                reason   <= band_reason;
              end else if (!icp_override) begin
                state     <= KVCO_COUNT;
                band_kvco <= 1'b1;
              end else begin
                // The search held the centre preset throughout, so the pump starts at once
                state <= PUMP_ON;
                timer <= PUMP_LAST;
              end
            end

          KVCO_COUNT:
            if (band_done) begin
              if (band_fail) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
                reason   <= band_reason;
              end else begin
                state <= PUMP_RANGE;
              end
            end

          // The Kvco count leaves vc at the high preset, so the centre is held again
          PUMP_RANGE: begin
            icp_code <= pump_range_code(kvco_difference);
            state    <= CENTRE_HOLD;
            timer    <= HOLD_LAST;
          end

          CENTRE_HOLD:
            if (timer != 0) timer <= timer - 16'd1;
            else begin
              state <= PUMP_ON;
              timer <= PUMP_LAST;
            end

          PUMP_ON:
            if (timer != 0) timer <= timer - 16'd1;
            else begin
              state <= LOCK_WAIT;
              timer <= LOCK_LAST;
            end

          LOCK_WAIT:
            if (locked) begin
              if (trim_override) begin
                state <= RECENTRE;
              end else begin
                state      <= TRIM;
                trim_start <= 1'b1;
              end
            end else if (timer != 0) begin
              timer <= timer - 16'd1;
            end else if (retries == RETRY_LIMIT) begin
              state    <= FAILED;
              cal_fail <= 1'b1;
              reason   <= FAIL_LOCK;
            end else begin
              // DIV edges are coming, so the retry keeps the bias running
              state       <= first_step;
              ratio       <= n_int_set;
              band_search <= (first_step == BAND_SEARCH);
              band_kvco   <= (first_step == KVCO_COUNT);
              timer       <= HOLD_LAST;
              retries     <= retries + 3'd1;
            end

          TRIM:
            if (trim_done) state <= RECENTRE;

          // The FIFO is re-centred only while spread is off
          RECENTRE: begin
            recentre <= 1'b1;
            quiet    <= '0;
            state    <= SPREAD_WAIT;
          end

          SPREAD_WAIT:
            if (busy_s[1]) quiet <= '0;
            else if (quiet != QUIET_LAST) quiet <= quiet + 9'd1;
            else if (spread_enable) state <= RUN;

          RUN:
            if (!spread_enable) state <= SPREAD_STOP;

          // Spread ends at D = 0, then the FIFO is re-centred for the next start
          SPREAD_STOP:
            if (!spread_on) state <= RECENTRE;

          FAILED: ;

          default: state <= IDLE;
        endcase
      end
    end

  // ---------------------------------------------------------------- OUTPUTS
  logic divider_on;

  // The divider runs from the band search on, since every count needs its edges.
  assign divider_on     = (state != IDLE) && (state != POWER_DOWN) && (state != BIAS_WAIT);
  assign div_watch      = divider_on && (state != FAILED);
  assign lock_enable    = pfd_on;
  assign spread_request = (state == RUN);
  assign state_code     = state;

  // Decoded from the state and registered, so that no analog control glitches
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      pd        <= 1'b0;
      preset_en <= 1'b1;
      cp_en     <= 1'b0;
      pfd_en    <= 1'b0;
      div_rstb  <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      pd        <= (state == POWER_DOWN);
      preset_en <= !pump_on;
      cp_en     <= pump_on;
      pfd_en    <= pfd_on;
      div_rstb  <= divider_on;
      cal_done  <= (state == RECENTRE) || (state == SPREAD_WAIT) || (state == RUN) ||
                   (state == SPREAD_STOP);
    end

endmodule
