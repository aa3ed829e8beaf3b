`timescale 1ns / 1ps
// Behavioural oscillator, divider and PFD around citrell_logic for the Icarus benches.
module citrell_logic_plant (
    input  logic       ref_clk,
    input  logic [5:0] band,
    input  logic [4:0] trim,
    input  logic       preset_en,
    input  logic [1:0] psel,
    input  logic       pd,
    input  logic       cp_en,
    input  logic       div_rstb,
    output logic       div_clk,
    output logic       order,
    output logic       pfd_busy
);

  // Output frequency f = f0 + step * band + kvco * (vc - 0.9 V), MHz; the loop locks when some
  // vc in 0.3..1.5 V gives 1000 MHz.
  real f0_mhz         = 800.0;
  real step_mhz       = 8.3;
  real kvco_mhz_per_v = 100.0;
  int  trim_zero      = 3;       // order is 1 above this trim
  int  lock_delay     = 2000;    // ref cycles from release to lock
  bit  dead           = 1'b0;    // no divider output
  bit  slip_now       = 1'b0;    // drop lock while set
  bit  no_lock        = 1'b0;    // never lock
  int  gap_at         = 64;      // bands from here up are gap_mhz faster
  real gap_mhz        = 0.0;
  int  drop_band      = -1;      // this band is drop_mhz slower
  real drop_mhz       = 0.0;

  real vc;
  bit  in_lock = 1'b0;
  int  released_cycles;

  function automatic real freq_at(input real v);
    return f0_mhz + step_mhz * band + kvco_mhz_per_v * (v - 0.9) + (band >= gap_at ? gap_mhz : 0.0) -
           (band == drop_band ? drop_mhz : 0.0);
  endfunction

  function automatic bit reachable();
    real a, b;
    a = freq_at(0.3);
    b = freq_at(1.5);
    return (a <= 1000.0 && b >= 1000.0) || (a >= 1000.0 && b <= 1000.0);
  endfunction

  // Released but not locked: acquiring near 1000 MHz, or stuck at a rail
  function automatic real unlocked_freq();
    if (reachable()) return 990.0;
    return freq_at(1.5);
  endfunction

  always @*
    case (psel)
      2'b00:   vc = 0.75;
      2'b10:   vc = 1.05;
      default: vc = 0.90;
    endcase

  always @(posedge ref_clk) begin
    if (!cp_en || preset_en || slip_now) released_cycles <= 0;
    else if (released_cycles < 1000000) released_cycles <= released_cycles + 1;
  end

  always @(posedge ref_clk)
    in_lock <= (released_cycles > lock_delay) && !no_lock && reachable();

  // DIV: free-running at f / 10 open loop, on the reference's edges plus 1 ns in lock
  initial begin
    real period;
    div_clk = 1'b0;
    forever begin
      if (dead || !div_rstb || pd) begin
        div_clk = 1'b0;
        @(posedge ref_clk);
      end else if (in_lock) begin
        @(posedge ref_clk);
        #1.0 div_clk = 1'b1;
        #4.0 div_clk = 1'b0;
      end else begin
        period = 10000.0 / ((cp_en && !preset_en) ? unlocked_freq() : freq_at(vc));
        if (!(period >= 2.0 && period < 1.0e5)) period = 10.0;
        #(period / 2.0) div_clk = 1'b1;
        #(period / 2.0) div_clk = 1'b0;
      end
    end
  end

  // Order flop: 1 when UP is too strong, changing 3 ns after the reference edge
  always @(posedge ref_clk) #3.0 order = in_lock && ($signed(trim) > trim_zero);

  // Busy flop: clocked 2.5 ns after the reference edge
  always @(posedge ref_clk) #2.5 pfd_busy = !in_lock;

  initial begin
    order    = 1'b0;
    pfd_busy = 1'b1;
  end

endmodule
