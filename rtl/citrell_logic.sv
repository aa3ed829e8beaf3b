`timescale 1ns / 1ps
// Citrell's calibration and control logic, clocked from the reference.
module citrell_logic #(
    parameter int PRESET_HOLD = 2560,   // ref cycles a preset is held before a count
    parameter int BIAS_SETTLE = 2000,   // ref cycles after the bias's pd pulse
    parameter int MISS_LIMIT  = 40,     // band search: largest miss in counts (half the widest step + 2)
    parameter int TRIM_SETTLE = 128     // ref cycles from a trim trial to its first vote
) (
    input  logic        ref_clk,
    input  logic        rstb,
    input  logic        div_clk,
    input  logic        order,       // PFD order flop, asynchronous to ref_clk
    input  logic        pfd_busy,    // PFD cell's flop: UP or DN still high at ref + 2.5 ns

    // REGISTER PORT
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // ANALOG CONTROLS
    output logic [5:0]  band,
    output logic [3:0]  icp,
    output logic [4:0]  trim,
    output logic        preset_en,
    output logic [1:0]  psel,
    output logic        pd,
    output logic        cp_en,
    output logic        pfd_en,
    output logic        div_rstb,
    output logic [3:0]  n,           // DIV domain, to the divider

    // STATUS
    output logic        cal_done,
    output logic        cal_fail,
    output logic        locked,
    output logic        spread_on,
    output logic        trim_flag
);

  // ---------------------------------------------------------------- RESET SYNCHRONISER
  logic [1:0] rst_q;
  logic       rst_n;

  always_ff @(posedge ref_clk or negedge rstb)
    if (!rstb) rst_q <= 2'b00;
    else       rst_q <= {rst_q[0], 1'b1};
  assign rst_n = rst_q[1];

  // ---------------------------------------------------------------- REGISTERS
  logic        cal_enable, spread_enable;
  logic        band_override, icp_override, trim_override;
  logic        recalibrate;
  logic [5:0]  band_set;
  logic [3:0]  icp_set;
  logic [4:0]  trim_set;
  logic [3:0]  n_int_set;
  logic [9:0]  ssc_step;
  logic [15:0] ssc_depth;
  logic        lost;
  logic [3:0]  state_code;
  logic [2:0]  retries;
  logic [7:0]  reason;

  // Engine results
  logic [5:0]  band_cal;
  logic [11:0] band_count;
  logic [12:0] kvco_lo, kvco_hi;
  logic [3:0]  icp_cal;
  logic [4:0]  trim_cal;

  citrell_regs u_regs (
    .ref_clk(ref_clk), .rst_n(rst_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .cal_enable(cal_enable), .spread_enable(spread_enable),
    .band_override(band_override), .icp_override(icp_override), .trim_override(trim_override),
    .recalibrate(recalibrate),
    .band_set(band_set), .icp_set(icp_set), .trim_set(trim_set), .n_int_set(n_int_set),
    .ssc_step(ssc_step), .ssc_depth(ssc_depth),
    .cal_done(cal_done), .cal_fail(cal_fail), .locked(locked), .spread_on(spread_on),
    .trim_flag(trim_flag), .lost(lost), .state(state_code),
    .band(band), .icp(icp), .band_count(band_count), .kvco_lo(kvco_lo), .kvco_hi(kvco_hi),
    .trim(trim), .retries(retries), .reason(reason)
  );

  // ---------------------------------------------------------------- BAND AND KVCO
  logic        band_search, band_kvco, band_cancel;
  logic        band_done, band_fail;
  logic [7:0]  band_reason;
  logic [15:0] div_count;

  citrell_band #(
    .PRESET_HOLD(PRESET_HOLD), .MISS_LIMIT(MISS_LIMIT)
  ) u_band (
    .ref_clk(ref_clk), .rst_n(rst_n), .rstb(rstb), .div_clk(div_clk),
    .start_search(band_search), .start_kvco(band_kvco), .cancel(band_cancel),
    .band(band_cal), .psel(psel), .done(band_done), .fail(band_fail),
    .reason(band_reason), .band_count(band_count), .kvco_lo(kvco_lo), .kvco_hi(kvco_hi),
    .div_count(div_count)
  );

  // ---------------------------------------------------------------- LOCK DETECTOR
  logic lock_enable, div_watch, div_dead;

  citrell_lockdet u_lockdet (
    .ref_clk(ref_clk), .rst_n(rst_n), .div_count(div_count),
    .enable(lock_enable), .watch(div_watch),
    .locked(locked), .div_dead(div_dead)
  );

  // ---------------------------------------------------------------- TRIM
  logic trim_start, trim_cancel, trim_clear, trim_done;

  citrell_trim #(
    .SETTLE(TRIM_SETTLE)
  ) u_trim (
    .ref_clk(ref_clk), .rst_n(rst_n), .order(order),
    .start(trim_start), .cancel(trim_cancel), .clear(trim_clear),
    .trim(trim_cal), .done(trim_done), .flag(trim_flag)
  );

  // ---------------------------------------------------------------- SEQUENCER
  logic spread_request, spread_cancel, recentre;
  logic [3:0] ratio;

  citrell_seq #(
    .BIAS_SETTLE(BIAS_SETTLE), .PRESET_HOLD(PRESET_HOLD)
  ) u_seq (
    .ref_clk(ref_clk), .rst_n(rst_n),
    .cal_enable(cal_enable), .spread_enable(spread_enable),
    .band_override(band_override), .icp_override(icp_override), .trim_override(trim_override),
    .recalibrate(recalibrate), .pfd_busy(pfd_busy), .n_int_set(n_int_set),
    .band_search(band_search), .band_kvco(band_kvco), .band_cancel(band_cancel),
    .band_done(band_done), .band_fail(band_fail), .band_reason(band_reason),
    .kvco_lo(kvco_lo), .kvco_hi(kvco_hi),
    .trim_start(trim_start), .trim_cancel(trim_cancel), .trim_clear(trim_clear),
    .trim_done(trim_done),
    .locked(locked), .div_dead(div_dead), .lock_enable(lock_enable), .div_watch(div_watch),
    .spread_request(spread_request), .spread_cancel(spread_cancel), .spread_on(spread_on),
    .icp_code(icp_cal), .preset_en(preset_en), .pd(pd), .cp_en(cp_en), .pfd_en(pfd_en),
    .div_rstb(div_rstb), .recentre(recentre), .ratio(ratio),
    .cal_done(cal_done), .cal_fail(cal_fail), .lost(lost), .state_code(state_code),
    .retries(retries), .reason(reason)
  );

  // ---------------------------------------------------------------- SPREAD AND RATIO
  logic [3:0]  n_int;
  logic [19:0] frac;
  logic        spread_en;
  // The FIFO's write data is for benches only.
  /* verilator lint_off UNUSEDSIGNAL */ logic [3:0] n_ref; /* verilator lint_on UNUSEDSIGNAL */

  citrell_ssc u_ssc (
    .ref_clk(ref_clk), .rst_n(rst_n),
    .request(spread_request), .cancel(spread_cancel),
    .step(ssc_step), .depth(ssc_depth), .ratio(ratio),
    .n_int(n_int), .frac(frac), .spread_en(spread_en)
  );

  assign spread_on = spread_en;

  // The divider's reset also clears the ratio FIFO. A lost lock leaves the divider running,
  // and eight ref cycles after spread falls every entry holds the ratio, long before the first
  // count.
  logic mash_rstb;
  assign mash_rstb = rstb & div_rstb;

  citrell_mash u_mash (
    .ref_clk(ref_clk), .rstb(mash_rstb), .n_int(n_int), .frac(frac), .spread_en(spread_en),
    .n_fixed(ratio), .recentre(recentre), .div_clk(div_clk), .n_ref(n_ref), .n_out(n)
  );

  // ---------------------------------------------------------------- ANALOG CODES
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      band <= 6'd32;
      icp  <= 4'd1;
      trim <= 5'd0;
    end else begin
      band <= band_override ? band_set : band_cal;
      icp  <= icp_override  ? icp_set  : icp_cal;
      trim <= trim_override ? trim_set : trim_cal;
    end

endmodule
