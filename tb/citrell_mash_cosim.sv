`timescale 1ns / 1ps
// citrell_mash_cosim: top for ngspice's d_cosim (Icarus, ivlng). d_cosim maps the inputs, then
// the outputs, in declaration order, a vector most significant bit first. The ratio used with
// spread on is fixed here, N = N_INT + FRAC/2^20 (default 9.975, the middle of the profile),
// until the profile generator joins the co-simulated logic.
module citrell_mash_cosim #(
    parameter logic [3:0]  N_INT = 4'd9,
    parameter logic [19:0] FRAC  = 20'd1022362
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rstb,
    input  logic       spread_en,
    input  logic       recentre,
    output logic [3:0] n_out
);
  logic [3:0] n_ref;

  citrell_mash u_mash (
    .ref_clk(ref_clk), .rstb(rstb), .n_int(N_INT), .frac(FRAC), .spread_en(spread_en),
    .n_fixed(4'd10), .recentre(recentre), .div_clk(div_clk), .n_ref(n_ref), .n_out(n_out)
  );
endmodule
