// seq_reset: every output is 0 or 1 from 1 ns after the clear;
// prints "unknown_outputs = N" (unknown bits over the 50 ns samples)
`timescale 1ns / 1ps
module reset_tb;
  localparam realtime TCLK = 500;

  logic clk, rst_n_r, en_r, rst_n_e, en_e;
  wire [3:0] out_r, out_e;

  // r cleared by RST_N (EN high, CLK running), e by EN alone
  aitpass_seq r (
      .CLK(clk), .RST_N(rst_n_r), .EN(en_r),
      .PWR_ON(out_r[3]), .CLAMP(out_r[2]), .CAL(out_r[1]), .READY(out_r[0])
  );
  aitpass_seq e (
      .CLK(clk), .RST_N(rst_n_e), .EN(en_e),
      .PWR_ON(out_e[3]), .CLAMP(out_e[2]), .CAL(out_e[1]), .READY(out_e[0])
  );

  int unknown = 0, samples = 0;
  bit armed = 1'b0;

  function automatic int bad(input logic [3:0] v);
    int n = 0;
    foreach (v[i]) if (v[i] === 1'bx || v[i] === 1'bz) n++;
    return n;
  endfunction

  always #50
    if (armed) begin
      samples++;
      if (bad(out_r) + bad(out_e) > 0)
        $display("unknown output at %0t ns: r %b, e %b", $realtime, out_r, out_e);
      unknown += bad(out_r) + bad(out_e);
    end

  always #(TCLK / 2) if (clk !== 1'bx) clk = ~clk;

  initial begin
    // inputs unknown until 1 ns, then the clears
    #1;
    clk = 1'b0;
    en_r = 1'b1;
    rst_n_r = 1'b0;
    rst_n_e = 1'b1;
    en_e = 1'b0;
    #1 armed = 1'b1;
    #(4 * TCLK - 2);
    // released: both run to RUN (40 CLK)
    rst_n_r = 1'b1;
    en_e = 1'b1;
    #(40 * TCLK + 350);
    // EN low with CLK high, then RST_N low with EN low
    en_r = 1'b0;
    rst_n_e = 1'b0;
    #(4 * TCLK);
    rst_n_r = 1'b0;
    en_e = 1'b0;
    #(4 * TCLK);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
