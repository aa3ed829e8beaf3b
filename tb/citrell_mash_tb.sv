`timescale 1ns / 1ps
// Self-checking Icarus bench of citrell_mash (iverilog -g2012). Prints `reset_unknowns = N` and
// `failures = N`, and ends with $fatal on any failure. Every random stimulus comes from the
// fixed seed SEED.
//
//  1. mean ratio: 2^16 words a case, mean n equals clamp(N_int, 7, 11) + F/2^20 within 1e-4, and
//     the RTL matches the bench's reference model word for word;
//  2. range: every word within 4..15 and within clamp(N_int) - 3 .. + 4;
//  3. spread off: n = 10 on every word, with N_int and F toggling; spread_en falling mid-run
//     gives 10 on the next word, and a later start repeats the first start word for word;
//     n = n_fixed at n_fixed 9 and 11 through both domains, and the start at spread on
//     (criteria of 4) from each with N_int = n_fixed - 1;
//  4. spread on: the profile's ramp F = 2^20-1-33k from n = 10. The running phase
//     S[k] = sum (n - 9 - F/2^20) must stay within +-0.5 over the first 16 words, average within
//     +-0.05 over the first 256 (no lasting step) and stay within +-2 over two triangles; the
//     first 8 words must be 10. The same criteria are applied to the reference model started
//     cleared and started with the first accumulator all ones: each must fail, or the check is
//     blind and counts as a failure;
//  5. ratio FIFO: every starting pointer offset 0..7 (DIV started 0..7 reference cycles late),
//     DIV edges at -8..+8 ns about ref in 0.5 ns steps with +-0.25 ns random jitter, and DIV
//     wandering +-4 ns, +-8 ns: after `recentre` the DIV-domain words equal the ref-domain
//     words at one constant lag over 1200 words (no drop, repeat, reorder or tear), the lag is
//     4 or 5, and no DIV read comes within 10 ns of a write to the entry it reads. Without
//     `recentre`, starting at offset 0 with DIV wandering across ref must be caught (monitor
//     and sequence compare), or the check is blind;
//  6. reset: no X or Z on n_ref or n_out from 0.5 ns after rstb falls, through release, with
//     N_int and F unknown while spread is off, and after an asynchronous reset mid-run.

module citrell_mash_tb;

  localparam real   T       = 10.0;        // reference period, ns
  localparam real   T0      = 5.0;         // first ref rising edge
  localparam int    M       = 1 << 20;
  localparam int    SEED    = 20240611;
  localparam real   MARGIN  = 10.0;        // ns: a read this close to a write of its entry
  localparam real   MARGIN_RC = 20.0;      // ns kept after recentre (read lag 3..5)
  localparam int    NBUF    = 8192;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rstb;
  logic [3:0]  n_int;
  logic [19:0] frac;
  logic        spread_en;
  logic [3:0]  n_fixed = 4'd10;
  logic        recentre;
  wire  [3:0]  n_ref, n_out;

  citrell_mash dut (
    .ref_clk(ref_clk), .rstb(rstb), .n_int(n_int), .frac(frac), .spread_en(spread_en),
    .n_fixed(n_fixed), .recentre(recentre), .div_clk(div_clk), .n_ref(n_ref), .n_out(n_out)
  );

  int failures = 0;
  int reset_unknowns = 0;
  int seed = SEED;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 40) $display("FAIL: %s", msg);
  endtask

  // ---------------------------------------------------------------- clocks
  always #(T / 2) ref_clk = ~ref_clk;      // rising edges at T0 + k T

  int  kref = -1;                          // index of the last ref rising edge
  always @(posedge ref_clk) kref = kref + 1;

  // DIV: rising edge k at T0 + k T + div_delta + wander + jitter, when div_gate is set.
  real div_delta  = 1.0;
  real div_jit    = 0.0;                   // uniform +-div_jit
  real div_wander = 0.0;                   // triangle amplitude, period 400 T
  bit  div_gate   = 1'b0;
  int  kdiv       = -1;                    // generator index of the last DIV rising edge
  int  jit_seed   = SEED + 1;

  function automatic real triangle(input int k);
    int p;
    p = k % 400;
    return (p < 200) ? (p / 100.0 - 1.0) : (3.0 - p / 100.0);
  endfunction

  initial begin : divgen
    int  k;
    real t, j;
    k = 0;
    forever begin
      j = div_jit * (($random(jit_seed) % 1001) / 1000.0);
      t = T0 + k * T + div_delta + div_wander * triangle(k) + j;
      if (t > $realtime) begin
        #(t - $realtime);
        if (div_gate) begin
          kdiv    = k;
          div_clk = 1'b1;
          #3.0 div_clk = 1'b0;
        end
      end
      k++;
    end
  end

  // Drive inputs 1 ns after a ref rising edge.
  task automatic cyc(input int n);
    repeat (n) @(posedge ref_clk);
    #1.0;
  endtask

  // ---------------------------------------------------------------- reference model
  typedef struct packed {
    logic [19:0] e1, e2, e3;
    logic        c2q, c3q, c3qq;
  } mstate_t;

  function automatic int clampi(input int v);
    return (v < 7) ? 7 : (v > 11) ? 11 : v;
  endfunction

  // One word of a MASH 1-1-1 of M = 2^20: y = c1 + c2 - c2[k-1] + c3 - 2 c3[k-1] + c3[k-2].
  task automatic mstep(inout mstate_t s, input int nint, input int f, output int n);
    logic [20:0] t1, t2, t3;
    t1 = s.e1 + f[19:0];
    t2 = s.e2 + t1[19:0];
    t3 = s.e3 + t2[19:0];
    n = clampi(nint) + t1[20] + t2[20] - s.c2q + t3[20] - 2 * s.c3q + s.c3qq;
    s.e1 = t1[19:0]; s.e2 = t2[19:0]; s.e3 = t3[19:0];
    s.c3qq = s.c3q; s.c3q = t3[20]; s.c2q = t2[20];
  endtask

  function automatic mstate_t start_state(input int kind);
    mstate_t s;
    s = '0;
    if (kind == 0) s.e3 = 20'h80000;       // the design's start: third stage at half scale
    if (kind == 2) s.e1 = 20'hFFFFF;       // first accumulator all ones
    return s;                              // kind 1: all cleared
  endfunction

  // ---------------------------------------------------------------- FIFO monitor
  real wtime [8];
  real rtime [8];
  bit  mon_en = 1'b0;
  int  mon_viol = 0;
  real mon_min = 1.0e9;
  real tlast = -1.0e9;                     // time of the last ref edge seen by mon_w
  int  elast = 0;                          // entry written at that edge
  int  cur_lag = 0;                        // last read: entry written at the nearest ref edge
                                           // minus entry read, mod 8 (0: the unsafe entry)

  always @(posedge ref_clk) begin : mon_w
    int  e;
    real d;
    e = dut.wptr;                          // entry written at this edge (value before update)
    if (mon_en) begin
      d = $realtime - rtime[e];
      if (d < mon_min) mon_min = d;
      if (d < MARGIN) mon_viol++;
    end
    wtime[e] = $realtime;
    tlast = $realtime;
    elast = e;
  end

  always @(posedge div_clk) begin : mon_r
    int  e;
    real d;
    e = dut.rptr;                          // entry read at this edge
    if ($realtime - tlast <= T / 2) cur_lag = (elast - e) & 7;
    else                            cur_lag = (int'(dut.wptr) - e) & 7;
    if (mon_en) begin
      d = $realtime - wtime[e];
      if (d < mon_min) mon_min = d;
      if (d < MARGIN) mon_viol++;
    end
    rtime[e] = $realtime;
  end

  // Word records: ref-domain word after ref edge k, DIV-domain word after DIV edge k.
  int  refw [NBUF];
  int  divw [NBUF];
  int  divk [NBUF];                        // generator index of each DIV word, by edge count
  int  ndiv = 0;
  always @(negedge ref_clk) if (kref >= 0) refw[kref % NBUF] = n_ref;
  always @(negedge div_clk) begin
    divw[ndiv % NBUF] = n_out;
    divk[ndiv % NBUF] = kdiv;
    ndiv++;
  end

  // ---------------------------------------------------------------- X/Z watch
  bit xwatch = 1'b0;
  always @(posedge ref_clk or negedge ref_clk or posedge div_clk or negedge div_clk)
    if (xwatch && ($isunknown(n_ref) || $isunknown(n_out))) reset_unknowns++;

  // ---------------------------------------------------------------- common steps
  task automatic do_reset(input int ncyc);
    rstb      = 1'b0;
    spread_en = 1'b0;
    recentre  = 1'b0;
    cyc(ncyc);
    rstb = 1'b1;
  endtask

  task automatic pulse_recentre();
    recentre = 1'b1;
    cyc(1);
    recentre = 1'b0;
  endtask

  // ---------------------------------------------------------------- 6. reset
  task automatic test_reset();
    int u0;
    u0 = reset_unknowns;
    n_int = 4'bx; frac = 20'bx; spread_en = 1'b0; recentre = 1'b0;
    div_gate = 1'b1; div_delta = 1.0; div_jit = 0.0; div_wander = 0.0;
    #0.5 rstb = 1'b0;                      // from unknown to 0: asynchronous assertion
    #0.5;
    if ($isunknown(n_ref) || $isunknown(n_out)) reset_unknowns++;
    xwatch = 1'b1;
    cyc(5);
    rstb = 1'b1;
    cyc(100);                              // spread off, N_int and F unknown
    // asynchronous reset mid-run, DIV stopped
    n_int = 4'd9; frac = 20'd1022362; spread_en = 1'b1;
    cyc(50);
    div_gate = 1'b0;
    #2.3 rstb = 1'b0;
    #0.5;
    if ($isunknown(n_ref) || $isunknown(n_out)) reset_unknowns++;
    if (n_ref !== 4'd10 || n_out !== 4'd10) fail("reset: outputs not 10 during reset");
    cyc(3);
    spread_en = 1'b0;
    rstb = 1'b1;
    div_gate = 1'b1;
    cyc(20);
    if (n_ref !== 4'd10 || n_out !== 4'd10) fail("reset: outputs not 10 after release");
    $display("reset test: %0d unknown output samples", reset_unknowns - u0);
  endtask

  // ---------------------------------------------------------------- 1, 2. mean and range
  task automatic test_mean(input int nint, input int f);
    mstate_t s;
    int      n, nmin, nmax, mism, lo, hi;
    longint  sum;
    real     mean, target;
    int      v;
    spread_en = 1'b0;
    cyc(4);
    @(negedge ref_clk);                    // inputs set half a period before word 0
    n_int = nint[3:0]; frac = f[19:0]; spread_en = 1'b1;
    s = start_state(0);
    sum = 0; nmin = 99; nmax = -99; mism = 0;
    for (int k = 0; k < 65536; k++) begin
      @(negedge ref_clk);
      mstep(s, nint, f, n);
      v = int'(n_ref);
      if ($isunknown(n_ref) || v != n) mism++;
      sum += v;
      if (v < nmin) nmin = v;
      if (v > nmax) nmax = v;
    end
    mean   = sum / 65536.0;
    target = clampi(nint) + f / real'(M);
    lo     = clampi(nint) - 3;
    hi     = clampi(nint) + 4;
    $display("mean: N_int %0d F %0d target %.7f mean %.7f error %.2e range %0d..%0d model mismatches %0d",
             nint, f, target, mean, mean - target, nmin, nmax, mism);
    if (mean - target > 1.0e-4 || target - mean > 1.0e-4) fail($sformatf("mean %f target %f", mean, target));
    if (nmin < 4 || nmax > 15) fail($sformatf("range %0d..%0d outside 4..15", nmin, nmax));
    if (nmin < lo || nmax > hi) fail($sformatf("range %0d..%0d outside %0d..%0d", nmin, nmax, lo, hi));
    if (mism != 0) fail($sformatf("RTL differs from the model on %0d words", mism));
    cyc(1);
  endtask

  // ---------------------------------------------------------------- 3. spread off
  task automatic test_off();
    int first [2000];
    int bad, k, offk;
    spread_en = 1'b0;
    cyc(4);
    bad = 0;
    for (k = 0; k < 1000; k++) begin       // spread off with N_int and F toggling
      n_int = $random(seed); frac = $random(seed);
      cyc(1);
      if (n_ref !== 4'd10) bad++;
    end
    if (bad) fail($sformatf("spread off: %0d words not 10", bad));
    // start, run, stop mid-run at a random word, restart with the same inputs
    n_int = 4'd9; frac = 20'd1022362;
    @(negedge ref_clk) spread_en = 1'b1;
    for (k = 0; k < 2000; k++) begin
      @(negedge ref_clk);
      first[k] = n_ref;
    end
    offk = 100 + ($random(seed) & 511);
    repeat (offk) @(negedge ref_clk);
    spread_en = 1'b0;
    bad = 0;
    for (k = 0; k < 1000; k++) begin
      @(negedge ref_clk);
      if (n_ref !== 4'd10) bad++;
      if (k >= 10 && n_out !== 4'd10) bad++;
    end
    if (bad) fail($sformatf("after spread off: %0d words not 10", bad));
    spread_en = 1'b1;
    bad = 0;
    for (k = 0; k < 2000; k++) begin
      @(negedge ref_clk);
      if (n_ref !== first[k]) bad++;
    end
    if (bad) fail($sformatf("restart differs from first start on %0d words (residue)", bad));
    $display("spread off: constant 10 checked; off after %0d words; restart repeats the first start: %0s",
             2000 + offk, bad ? "no" : "yes");
    spread_en = 1'b0;
    cyc(2);
  endtask

  // ---------------------------------------------------------------- 4. phase at spread on
  function automatic int fprof(input int k);   // F of word k of the profile from D = 0
    int p, d;
    p = k % 3174;
    d = (p < 1587) ? 33 * p : 33 * (3174 - p);
    if (d > 52371) d = 52371;
    return M - 1 - d;
  endfunction

  // Phase criteria on a word sequence: returns the number of criteria missed.
  int pw [6348];                           // words examined by phase_misses
  int pbase = 10;                          // n before the switch, N_int + 1

  function automatic int phase_misses(input string who, input bit show);
    real s, smax, s16, m256;
    int  miss, first10;
    s = 0.0; smax = 0.0; s16 = 0.0; m256 = 0.0; first10 = 1;
    for (int k = 0; k < 6348; k++) begin
      s += pw[k] - (pbase - 1.0) - fprof(k) / real'(M);
      if (k < 16 && (s > s16 || -s > s16)) s16 = (s > 0) ? s : -s;
      if (k < 256) m256 += s / 256.0;
      if (s > smax || -s > smax) smax = (s > 0) ? s : -s;
      if (k < 8 && pw[k] != pbase) first10 = 0;
    end
    miss = 0;
    if (!first10)        miss++;
    if (s16 > 0.5)       miss++;
    if (m256 > 0.05 || m256 < -0.05) miss++;
    if (smax >= 2.0)     miss++;
    if (show)
      $display("phase at spread on, %0s: first words %0d %0d %0d %0d, max|S| first 16 %.3f, mean S first 256 %.4f, max|S| %.3f, criteria missed %0d",
               who, pw[0], pw[1], pw[2], pw[3], s16, m256, smax, miss);
    return miss;
  endfunction

  task automatic test_phase();
    mstate_t s;
    int      n, mism;
    spread_en = 1'b0; n_int = 4'd9; frac = fprof(0);
    cyc(4);
    @(negedge ref_clk);
    spread_en = 1'b1;
    mism = 0;
    s = start_state(0);
    for (int k = 0; k < 6348; k++) begin
      frac = fprof(k);                     // applied before edge k
      @(negedge ref_clk);
      pw[k] = n_ref;
      mstep(s, 9, fprof(k), n);
      if (n != n_ref) mism++;
      frac = fprof(k + 1);
    end
    spread_en = 1'b0;
    if (mism) fail($sformatf("phase: RTL differs from the model on %0d words", mism));
    if (phase_misses("RTL", 1) != 0) fail("phase: step at spread on");
    for (int kind = 1; kind <= 2; kind++) begin
      s = start_state(kind);
      for (int k = 0; k < 6348; k++) begin
        mstep(s, 9, fprof(k), n);
        pw[k] = n;
      end
      if (phase_misses(kind == 1 ? "model started cleared" : "model, first accumulator all ones", 1) == 0)
        fail("phase: the criteria do not catch a wrong start");
    end
    cyc(2);
  endtask

  // ---------------------------------------------------------------- 3, 4. other ratios
  task automatic test_fixed(input int ratio);
    mstate_t s;
    int      n, bad, mism;
    spread_en = 1'b0; n_int = 4'(ratio - 1); frac = fprof(0);
    n_fixed = 4'(ratio);
    cyc(20);
    bad = 0;
    for (int k = 0; k < 200; k++) begin
      @(negedge ref_clk);
      if (n_ref !== n_fixed || n_out !== n_fixed) bad++;
    end
    if (bad) fail($sformatf("n_fixed %0d: %0d words differ with spread off", ratio, bad));
    @(negedge ref_clk);
    spread_en = 1'b1;
    mism = 0;
    s = start_state(0);
    for (int k = 0; k < 6348; k++) begin
      frac = fprof(k);
      @(negedge ref_clk);
      pw[k] = n_ref;
      mstep(s, ratio - 1, fprof(k), n);
      if (n != n_ref) mism++;
      frac = fprof(k + 1);
    end
    spread_en = 1'b0;
    pbase = ratio;
    if (mism) fail($sformatf("n_fixed %0d: RTL differs from the model on %0d words", ratio, mism));
    if (phase_misses($sformatf("RTL from n_fixed %0d", ratio), 1) != 0)
      fail($sformatf("n_fixed %0d: step at spread on", ratio));
    pbase = 10;
    n_fixed = 4'd10;
    cyc(20);
  endtask

  // ---------------------------------------------------------------- 5. FIFO
  int offsets_seen [8];

  // One run: reset, DIV started m cycles late, optional recentre, spread on for nwords words.
  // Returns the number of words that differ from the ref-domain words at the best lag.
  task automatic fifo_run(input int m, input real delta, input real jit, input real wander,
                          input bit do_rc, input int nwords,
                          output int lag0, output int lag, output int lagr, output int bad,
                          output int viol, output real minm);
    int k0, nd0, best, cnt, f;
    div_gate = 1'b0; div_delta = delta; div_jit = jit; div_wander = wander;
    mon_en = 1'b0;
    do_reset(2);
    cyc(m);
    div_gate = 1'b1;
    cyc(20);
    @(posedge div_clk) #0.1;
    lag0 = cur_lag;                        // read lag left by the start
    offsets_seen[lag0]++;
    cyc(2);
    if (do_rc) pulse_recentre();
    cyc(12);
    if (n_out !== 4'd10) fail("fifo: n_out not 10 with spread off");
    f = M / 2 + ($random(seed) & (M / 2 - 1));  // a rich word sequence, seeded
    n_int = 4'd9; frac = f[19:0];
    mon_viol = 0; mon_min = 1.0e9;
    @(negedge ref_clk);
    mon_en = 1'b1;
    spread_en = 1'b1;
    k0  = kref + 1;                        // first modulated word
    nd0 = ndiv;
    repeat (nwords + 16) @(negedge ref_clk);
    lagr = cur_lag;                        // read lag after recentre
    mon_en = 1'b0;
    spread_en = 1'b0;
    viol = mon_viol; minm = mon_min;
    // DIV word i (i >= nd0) must equal ref word divk[i] - lag for one lag.
    best = -1; bad = nwords;
    for (int L = 0; L <= 12; L++) begin
      cnt = 0;
      for (int i = nd0 + 16; i < nd0 + nwords; i++)
        if (divw[i % NBUF] != refw[(divk[i % NBUF] - L) % NBUF]) cnt++;
      if (cnt < bad) begin bad = cnt; best = L; end
    end
    lag = best;
    cyc(2);
  endtask

  task automatic test_fifo();
    int  lag0, lag, lagr, bad, viol, runs, runs_bad, lags [8], caught, expect_caught;
    real minm, minall, d;
    runs = 0; runs_bad = 0; minall = 1.0e9;
    for (int i = 0; i < 8; i++) offsets_seen[i] = 0;
    for (int i = 0; i < 8; i++) lags[i] = 0;
    for (int m = 0; m < 8; m++) begin
      for (int s = -16; s <= 16; s++) begin
        d = s * 0.5;
        fifo_run(m, d, 0.25, 0.0, 1'b1, 1200, lag0, lag, lagr, bad, viol, minm);
        runs++;
        lags[lagr]++;
        if (minm < minall) minall = minm;
        if (bad || minm < MARGIN_RC || lagr < 3 || lagr > 5) begin
          runs_bad++;
          fail($sformatf("fifo: start %0d delta %.1f ns: read lag %0d, word lag %0d, %0d words differ, closest read to a write %.2f ns",
                         m, d, lagr, lag, bad, minm));
        end
      end
    end
    // DIV wandering about ref (SSC tracking and MASH), every start offset
    for (int m = 0; m < 8; m++) begin
      for (int a = 1; a <= 2; a++) begin
        fifo_run(m, 0.0, 0.25, 4.0 * a, 1'b1, 1200, lag0, lag, lagr, bad, viol, minm);
        runs++;
        lags[lagr]++;
        if (minm < minall) minall = minm;
        if (bad || minm < MARGIN_RC || lagr < 3 || lagr > 5) begin
          runs_bad++;
          fail($sformatf("fifo: start %0d wander +-%.0f ns: read lag %0d, word lag %0d, %0d words differ, closest read to a write %.2f ns",
                         m, 4.0 * a, lagr, lag, bad, minm));
        end
      end
    end
    $display("fifo: %0d runs after recentre, %0d failed; start offsets seen %0d %0d %0d %0d %0d %0d %0d %0d; read lags 3: %0d, 4: %0d, 5: %0d; closest read to a write %.2f ns",
             runs, runs_bad, offsets_seen[0], offsets_seen[1], offsets_seen[2], offsets_seen[3],
             offsets_seen[4], offsets_seen[5], offsets_seen[6], offsets_seen[7], lags[3], lags[4], lags[5], minall);
    for (int i = 0; i < 8; i++)
      if (offsets_seen[i] == 0) begin
        runs_bad++;
        fail($sformatf("fifo: start offset %0d never exercised", i));
      end
    // The FIFO's own row (second review, case 1): failed runs and unexercised start offsets.
    $display("fifo_failures = %0d", runs_bad);
    // Control: no recentre, DIV wandering +-4 ns across ref; offset 0 must be caught.
    caught = 0; expect_caught = 0;
    for (int m = 0; m < 8; m++) begin
      fifo_run(m, 0.0, 0.25, 4.0, 1'b0, 1200, lag0, lag, lagr, bad, viol, minm);
      $display("fifo control without recentre: start offset %0d: %0d words differ, %0d reads within %.0f ns of a write",
               lag0, bad, viol, MARGIN);
      if (lag0 == 0) begin
        expect_caught++;
        if (bad > 0 && viol > 0) caught++;
      end else if (lag0 != 1 && lag0 != 7 && (bad != 0 || viol != 0)) begin
        fail($sformatf("fifo control: offset %0d flagged", lag0));
      end
    end
    if (expect_caught == 0) fail("fifo control: offset 0 never reached");
    if (caught != expect_caught) fail("fifo control: offset 0 with DIV across ref not caught");
  endtask

  // ---------------------------------------------------------------- main
  initial begin
    test_reset();
    div_delta = 1.0; div_jit = 0.0; div_wander = 0.0; div_gate = 1'b1;
    n_int = 4'd10; frac = '0; spread_en = 1'b0; recentre = 1'b0;
    // 1, 2: the profile's ends and middle, integer and clamped cases, seeded random F
    test_mean(9, M - 1 - 52371);            // 9.95005
    test_mean(9, 1022362);                  // 9.975
    test_mean(9, 1048565);                  // 9.99999
    test_mean(9, M - 1);                    // D = 0
    test_mean(9, 0);
    test_mean(10, 1);
    test_mean(7, M / 2);
    test_mean(11, M - 1);                   // n up to 15
    test_mean(2, 314159);                   // N_int clamped to 7: n down to 4
    test_mean(15, 943718);                  // N_int clamped to 11
    for (int i = 0; i < 3; i++) test_mean(7 + ($random(seed) & 3), $random(seed) & (M - 1));
    test_off();
    test_phase();
    test_fixed(9);
    test_fixed(11);
    test_fifo();
    $display("reset_unknowns = %0d", reset_unknowns);
    if (reset_unknowns) failures++;
    $display("failures = %0d", failures);
    if (failures) $fatal(1, "citrell_mash_tb: %0d failures", failures);
    $finish;
  end

endmodule
