`timescale 1ns / 1ps
// Reset bench of citrell_logic: no unknown output during or after any reset.
module citrell_logic_reset_tb;

  localparam int SPAN = 3000;            // ref cycles watched after each release

  logic        ref_clk = 1'b0;
  logic        rstb;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        we;
  wire         div_clk, order, pfd_busy;
  wire  [15:0] rdata;
  wire  [5:0]  band;
  wire  [3:0]  icp;
  wire  [4:0]  trim;
  wire         preset_en, pd, cp_en, pfd_en, div_rstb;
  wire  [1:0]  psel;
  wire  [3:0]  n;
  wire         cal_done, cal_fail, locked, spread_on, trim_flag;

  citrell_logic dut (
    .ref_clk(ref_clk), .rstb(rstb), .div_clk(div_clk), .order(order), .pfd_busy(pfd_busy),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .icp(icp), .trim(trim), .preset_en(preset_en), .psel(psel), .pd(pd),
    .cp_en(cp_en), .pfd_en(pfd_en), .div_rstb(div_rstb), .n(n),
    .cal_done(cal_done), .cal_fail(cal_fail), .locked(locked), .spread_on(spread_on),
    .trim_flag(trim_flag)
  );

  citrell_logic_plant plant (
    .ref_clk(ref_clk), .band(band), .trim(trim), .preset_en(preset_en), .psel(psel), .pd(pd),
    .cp_en(cp_en), .div_rstb(div_rstb), .div_clk(div_clk), .order(order), .pfd_busy(pfd_busy)
  );

  always #5.0 ref_clk = ~ref_clk;

  int reset_unknowns = 0;
  int failures = 0;
  int samples = 0;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 20) $display("FAIL: %s", msg);
  endtask

  // ---------------------------------------------------------------- OUTPUT WATCH
  function automatic bit any_unknown();
    return $isunknown(rdata) || $isunknown(band) || $isunknown(icp) || $isunknown(trim) ||
           $isunknown(preset_en) || $isunknown(psel) || $isunknown(pd) || $isunknown(cp_en) ||
           $isunknown(pfd_en) || $isunknown(div_rstb) || $isunknown(n) || $isunknown(cal_done) ||
           $isunknown(cal_fail) || $isunknown(locked) || $isunknown(spread_on) ||
           $isunknown(trim_flag);
  endfunction

  task automatic check_now(input string where);
    samples++;
    if (any_unknown()) begin
      reset_unknowns++;
      if (reset_unknowns <= 20)
        $display("unknown output %s at %0t: rdata %h band %b icp %b trim %b psel %b n %b controls %b%b%b%b%b status %b%b%b%b%b",
                 where, $time, rdata, band, icp, trim, psel, n, preset_en, pd, cp_en, pfd_en, div_rstb,
                 cal_done, cal_fail, locked, spread_on, trim_flag);
    end
  endtask

  // Every output on both ref edges, reading every register in turn
  task automatic watch(input int cycles, input string where);
    for (int i = 0; i < cycles; i++) begin
      @(posedge ref_clk);
      #1.0 addr = i[3:0];
      check_now(where);
      @(negedge ref_clk);
      check_now(where);
    end
  endtask

  // Reset asserted off any clock edge, checked while held and after release
  task automatic reset_pulse(input real offset_ns, input string where);
    @(posedge ref_clk);
    #(offset_ns) rstb = 1'b0;
    #0.5 check_now({where, ", asserted"});
    if (!(pd === 1'b0 && preset_en === 1'b1 && cp_en === 1'b0 && pfd_en === 1'b0 &&
          div_rstb === 1'b0 && n === 4'd10 && band === 6'd32 && icp === 4'd1 && trim === 5'd0 &&
          psel === 2'b01 && cal_done === 1'b0 && cal_fail === 1'b0 && locked === 1'b0 &&
          spread_on === 1'b0 && trim_flag === 1'b0))
      fail($sformatf("%s: outputs not at their reset values while rstb is low", where));
    watch(4, {where, ", held"});
    #3.3 rstb = 1'b1;
    watch(SPAN, {where, ", released"});
  endtask

  task automatic wait_state(input int code, input int limit, input string what);
    int i;
    for (i = 0; i < limit; i++) begin
      @(posedge ref_clk);
      if (dut.u_seq.state == code) break;
    end
    if (i == limit) fail($sformatf("state %0d (%s) not reached in %0d cycles", code, what, limit));
  endtask

  initial begin
    addr  = 4'd0;
    wdata = 16'd0;
    we    = 1'b0;
    rstb  = 1'b0;
    #0.5 check_now("power-up, asserted");
    watch(3, "power-up, held");
    rstb = 1'b1;
    watch(SPAN, "power-up, released");

    // In the band search
    wait_state(3, 20000, "band search");
    watch(3000, "band search");
    reset_pulse(2.7, "mid band search");

    // In the Kvco count
    wait_state(4, 40000, "Kvco count");
    watch(5000, "Kvco count");
    reset_pulse(6.1, "mid Kvco count");

    // In the trim, then with spread on
    wait_state(7, 60000, "trim");
    watch(500, "trim");
    reset_pulse(1.9, "mid trim");
    wait_state(10, 80000, "run with spread on");
    watch(2000, "spread on");
    if (spread_on !== 1'b1) fail("spread not on in the run state");
    reset_pulse(4.4, "spread on");

    $display("reset checks: %0d output samples", samples);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
