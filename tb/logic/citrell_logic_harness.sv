`timescale 1ns / 1ps
// Cocotb harness of citrell_logic: reference clock, DIV edges at planned times, packed ports.
module citrell_logic_harness;

  localparam int EVENTS = 16;        // DIV transitions a reference cycle, at most
  localparam int TIME_BITS = 14;     // ps after the strobe

  logic         ref_clk = 1'b0;
  logic         rstb;                // unknown until the bench drives it, so that its fall resets
  logic         div_clk = 1'b0;
  logic [3:0]   addr = 4'd0;
  logic [15:0]  wdata = 16'd0;
  logic         we = 1'b0;

  // STIMULUS FROM THE PLANT
  // [0] order, [1] pfd_busy, [2] strobe (toggles once a cycle), [7:3] transitions,
  // [23:8] their levels, then their times in ps after the strobe, TIME_BITS each
  logic [24 + EVENTS * TIME_BITS - 1:0] stimulus = '0;

  wire  [15:0]  rdata;
  wire  [5:0]   band;
  wire  [3:0]   icp;
  wire  [4:0]   trim;
  wire          preset_en, pd, cp_en, pfd_en, div_rstb;
  wire  [1:0]   psel;
  wire  [3:0]   n;
  wire          cal_done, cal_fail, locked, spread_on, trim_flag;

  // OBSERVED OUTPUTS
  wire  [46:0]  observed = {rdata, trim_flag, spread_on, locked, cal_fail, cal_done, n, div_rstb,
                            pfd_en, cp_en, pd, psel, preset_en, trim, icp, band};

  always #5 ref_clk = ~ref_clk;

  citrell_logic dut (
    .ref_clk(ref_clk), .rstb(rstb), .div_clk(div_clk),
    .order(stimulus[0]), .pfd_busy(stimulus[1]),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .icp(icp), .trim(trim), .preset_en(preset_en), .psel(psel), .pd(pd),
    .cp_en(cp_en), .pfd_en(pfd_en), .div_rstb(div_rstb), .n(n),
    .cal_done(cal_done), .cal_fail(cal_fail), .locked(locked), .spread_on(spread_on),
    .trim_flag(trim_flag)
  );

  // DIV TRANSITIONS
  // Every planned time lies within the cycle, so one plan ends before the next strobe.
  always @(stimulus[2]) begin : plan
    logic [24 + EVENTS * TIME_BITS - 1:0] held;
    int elapsed, at;
    held = stimulus;
    elapsed = 0;
    for (int i = 0; i < held[7:3]; i++) begin
      at = held[24 + i * TIME_BITS +: TIME_BITS];
      #((at - elapsed) / 1000.0);
      elapsed = at;
      div_clk = held[8 + i];
    end
  end

endmodule
