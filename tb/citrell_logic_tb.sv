`timescale 1ns / 1ps
// Directed Icarus bench of citrell_logic around a behavioural plant.
module citrell_logic_tb;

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

  citrell_logic #(
    .PRESET_HOLD(64), .BIAS_SETTLE(64), .MISS_LIMIT(40), .TRIM_SETTLE(16)
  ) dut (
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

  int failures = 0;
  int reset_unknowns = 0;

  task automatic check(input bit ok, input string msg);
    if (!ok) begin
      failures++;
      $display("FAIL: %s", msg);
    end
  endtask

  // ---------------------------------------------------------------- PORT
  task automatic write(input int a, input int d);
    @(negedge ref_clk);
    addr = a[3:0]; wdata = d[15:0]; we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0; addr = 4'd0;
  endtask

  // A read is a cycle with the register addressed and no write
  task automatic read(input int a, output int d);
    @(negedge ref_clk);
    addr = a[3:0];
    #1.0 d = rdata;
    @(negedge ref_clk);
    addr = 4'd0;
  endtask

  task automatic wait_spread(input string what, input int limit);
    int i;
    for (i = 0; i < limit && spread_on !== 1'b1; i++) @(posedge ref_clk);
    check(spread_on === 1'b1, $sformatf("%s not seen in %0d cycles", what, limit));
  endtask

  task automatic wait_end(input int limit);
    int i;
    for (i = 0; i < limit && cal_done !== 1'b1 && cal_fail !== 1'b1; i++) @(posedge ref_clk);
  endtask

  task automatic restart();
    write(0, 16'h0023);                  // cal_enable, spread_enable, recalibrate
    repeat (4) @(posedge ref_clk);
  endtask

  task automatic plant_nominal();
    plant.f0_mhz = 800.0; plant.step_mhz = 8.3; plant.kvco_mhz_per_v = 100.0;
    plant.trim_zero = 3; plant.lock_delay = 500; plant.dead = 0; plant.slip_now = 0;
    plant.no_lock = 0; plant.gap_at = 64; plant.gap_mhz = 0.0; plant.drop_band = -1;
    plant.drop_mhz = 0.0;
  endtask

  // A calibration expected to fail with REASON
  task automatic expect_fail(input string name, input int reason, input int limit);
    int d;
    restart();
    wait_end(limit);
    read(13, d);
    $display("%s: cal_fail %0d, reason %0d, retries %0d, band %0d", name, cal_fail, d[15:8],
             d[3:1], band);
    check(cal_fail === 1'b1 && cal_done === 1'b0, {name, ": no cal_fail"});
    check(d[15:8] == reason, $sformatf("%s: reason %0d, expected %0d", name, d[15:8], reason));
  endtask

  always @(negedge ref_clk)
    if (rstb === 1'b1 &&
        ($isunknown(rdata) || $isunknown(band) || $isunknown(icp) || $isunknown(trim) ||
         $isunknown(preset_en) || $isunknown(psel) || $isunknown(pd) || $isunknown(cp_en) ||
         $isunknown(pfd_en) || $isunknown(div_rstb) || $isunknown(n) || $isunknown(cal_done) ||
         $isunknown(cal_fail) || $isunknown(locked) || $isunknown(spread_on) ||
         $isunknown(trim_flag)))
      reset_unknowns++;

  // ---------------------------------------------------------------- PROFILE WATCH
  int  d_max = 0;
  int  zero_gap = 0;
  int  last_zero = -1;
  int  cycle = 0;
  int  n_min = 15, n_max = 0;
  always @(posedge ref_clk) begin
    cycle++;
    if (spread_on === 1'b1) begin
      if (dut.u_ssc.offset > d_max) d_max = dut.u_ssc.offset;
      if (dut.u_ssc.offset == 0) begin
        if (last_zero >= 0) zero_gap = cycle - last_zero;
        last_zero = cycle;
      end
    end else last_zero = -1;
  end
  always @(posedge div_clk) if (spread_on === 1'b1) begin
    if (n < n_min) n_min = n;
    if (n > n_max) n_max = n;
  end

  // ---------------------------------------------------------------- CASES
  int d, dl, dh, lost_seen, pd_pulses, divider_resets;
  always @(posedge pd) pd_pulses++;
  always @(negedge div_rstb) divider_resets++;

  initial begin
    addr = 4'd0; wdata = 16'd0; we = 1'b0;
    pd_pulses = 0;
    plant_nominal();
    rstb = 1'b0;
    repeat (3) @(posedge ref_clk);
    #2.0 rstb = 1'b1;

    // Nominal calibration
    wait_end(200000);
    check(cal_done === 1'b1 && cal_fail === 1'b0, "nominal: no cal_done");
    read(8, d);
    $display("nominal: band %0d icp %0d", d[5:0], d[11:8]);
    check(d[5:0] == 24, $sformatf("nominal: band %0d, expected 24", d[5:0]));
    check(d[11:8] == 1, $sformatf("nominal: icp %0d, expected 1", d[11:8]));
    read(9, d);
    check(d >= 1022 && d <= 1024, $sformatf("nominal: band count %0d, expected 1023 +- 1", d));
    read(10, dl);
    read(11, dh);
    $display("nominal: band count %0d, Kvco counts %0d %0d (difference %0d)", d, dl, dh, dh - dl);
    check(dh - dl >= 122 && dh - dl <= 123, "nominal: Kvco difference not 122 or 123");
    read(12, d);
    check(d == 3, $sformatf("nominal: trim %0d, expected 3", d));
    check(trim_flag === 1'b0, "nominal: trim_flag set");
    wait_spread("spread on", 5000);
    read(7, d);
    check(d[11:8] == 10 && d[3] && d[2] && d[0], $sformatf("nominal: status %h", d));

    // Profile: two triangles, peak 52371, 3174 cycles a triangle
    repeat (7000) @(posedge ref_clk);
    $display("profile: D peak %0d, triangle %0d cycles, n %0d..%0d", d_max, zero_gap, n_min, n_max);
    check(d_max == 52371, "profile: D peak not 52371");
    check(zero_gap == 3174, "profile: triangle not 3174 cycles");
    check(n_min >= 6 && n_max <= 13 && n_min < 10, "profile: n outside 6..13 or constant");

    // Step write mid-triangle waits for D = 0
    wait (dut.u_ssc.offset > 1000);
    write(5, 66);
    @(posedge ref_clk);
    check(dut.u_ssc.step_q == 33, "profile: step write took effect mid-triangle");
    wait (dut.u_ssc.offset == 0);
    repeat (3) @(posedge ref_clk);
    check(dut.u_ssc.step_q == 66, "profile: step write not taken at D = 0");
    write(5, 33);

    // Spread off waits for D = 0, then n = 10
    wait (dut.u_ssc.offset > 1000);
    write(0, 16'h0001);
    repeat (10) @(posedge ref_clk);
    check(spread_on === 1'b1, "spread off: turned off before D = 0");
    wait (spread_on === 1'b0);
    check(dut.u_ssc.offset == 0, "spread off: D not 0");
    repeat (20) @(posedge ref_clk);
    check(n === 4'd10, "spread off: n not 10");
    write(0, 16'h0003);
    wait_spread("spread on again", 5000);

    // Slip in spread: lost, spread off at once, recalibration with bias and divider running
    // A 1% frequency error loses a cycle in 100, so the difference moves by 2 within 300 cycles.
    pd_pulses = 0;
    divider_resets = 0;
    plant.slip_now = 1;
    for (int i = 0; i < 300 && locked === 1'b1; i++) @(posedge ref_clk);
    check(locked === 1'b0, "slip: locked still on");
    repeat (4) @(posedge ref_clk);
    check(spread_on === 1'b0, "slip: spread still on");
    plant.slip_now = 0;
    read(7, d);
    check(d[5] == 1'b1, "slip: lost not flagged");
    read(7, d);
    check(d[5] == 1'b0, "slip: lost not cleared by the read");
    wait_end(200000);
    check(cal_done === 1'b1, "slip: no recalibration");
    check(pd_pulses == 0 && divider_resets == 0,
          $sformatf("slip: %0d pd pulses and %0d divider resets in the recalibration", pd_pulses,
                    divider_resets));

    // Register clamps and flags
    read(13, d);
    check(d[0] == 1'b0, "regs: clamp flag set before any bad write");
    write(1, 100); read(1, d);  check(d == 63, $sformatf("regs: band_set %0d", d));
    read(13, d);                check(d[0] == 1'b1, "regs: clamp not flagged");
    read(13, d);                check(d[0] == 1'b0, "regs: clamp flag not cleared by the read");
    write(3, 16'hFF9C); read(3, d); check(d == 16, $sformatf("regs: trim_set %h", d));
    write(3, 100); read(3, d);  check(d == 15, $sformatf("regs: trim_set %h", d));
    write(3, 16'hFFF6); read(3, d); check(d == 5'h16, $sformatf("regs: trim_set -10 read %h", d));
    write(4, 2); read(4, d);    check(d == 9, $sformatf("regs: n_int %0d", d));
    write(4, 20); read(4, d);   check(d == 11, $sformatf("regs: n_int %0d", d));
    write(4, 10); read(4, d);   check(d == 10, $sformatf("regs: n_int %0d", d));
    write(5, 0); read(5, d);    check(d == 1, $sformatf("regs: ssc_step %0d", d));
    write(5, 5000); read(5, d); check(d == 1023, $sformatf("regs: ssc_step %0d", d));
    write(6, 60000); read(6, d); check(d == 52371, $sformatf("regs: ssc_depth %0d", d));
    read(13, d);
    write(2, 7); read(2, d);    check(d == 7, "regs: icp_set");
    read(13, d);                check(d[0] == 1'b0, "regs: in-range write flagged");
    write(5, 33); write(4, 10); write(1, 32); write(2, 1); write(3, 0);

    // Trim where order never changes
    plant.trim_zero = 20;
    restart();
    wait_end(200000);
    read(12, d);
    check(trim_flag === 1'b1 && d == 15, $sformatf("trim flag: flag %0d trim %0d", trim_flag, d));
    plant_nominal();

    // Failures
    plant.f0_mhz = 400.0;
    expect_fail("ring too slow", 1, 200000);
    plant_nominal(); plant.f0_mhz = 1100.0;
    expect_fail("ring too fast", 2, 200000);
    plant_nominal(); plant.f0_mhz = 760.8; plant.gap_at = 25; plant.gap_mhz = 91.7;
    expect_fail("band misses", 4, 200000);
    plant_nominal(); plant.kvco_mhz_per_v = -100.0;
    expect_fail("negative Kvco", 5, 200000);
    plant_nominal(); plant.no_lock = 1;
    expect_fail("no lock", 6, 800000);
    read(13, d);
    check(d[3:1] == 3, "no lock: retries not 3");
    plant_nominal(); plant.dead = 1;
    pd_pulses = 0;
    expect_fail("no DIV edges", 7, 200000);
    check(pd_pulses == 4, $sformatf("no DIV edges: %0d pd pulses, expected 4", pd_pulses));

    // Count does not rise: band 25 slows after its trial, before the count at b + 1
    plant_nominal();
    fork
      begin
        wait (dut.u_band.stage == 2);
        plant.drop_band = 25; plant.drop_mhz = 30.0;
      end
      expect_fail("count does not rise", 3, 200000);
    join
    plant_nominal();
    restart();
    wait_end(200000);
    check(cal_done === 1'b1, "final: no cal_done");

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
