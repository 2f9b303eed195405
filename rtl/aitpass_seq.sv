// aitpass_seq: wake-up sequencer of the Aitpass band-pass macro.
//
// States OFF -> WAIT -> RUN (architecture, "Logic: aitpass_seq").
//   OFF : PWR_ON = 0, CLAMP = 1, READY = 0   (header off, capacitors clamped)
//   WAIT: PWR_ON = 1, CLAMP = 1, READY = 0   (reference and VQ settle, N CLK)
//   RUN : PWR_ON = 1, CLAMP = 0, READY = 1   (clamps released)
//
// EN low or RST_N low clears every flop asynchronously (design review R7):
// power-down needs no clock edge. EN's rise is synchronised by two flops
// (the first may go metastable on a clock edge near EN's rise; the second
// gives it a full period). The counted wait covers the reference's start-up
// and the VQ buffers' charge of the state capacitors.
//
// CLK is gated by EN ahead of every flop (second review, case 2): in
// power-down the flops' clock pins and the internal clock inverters stay still
// even if the bench clock keeps running. The gate is an AND of CLK and EN; a
// shortened first pulse when EN rises while CLK is high lands on the
// synchroniser's first flop only, as any asynchronous EN edge would.
`timescale 1ns / 1ps
module aitpass_seq #(
    parameter int N = 16  // counted wait in CLK periods (8 us at 2 MHz)
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic PWR_ON,
    output logic CLAMP,
    output logic READY
);
  localparam int W = $clog2(N + 1);

  logic clr_n;  // asynchronous clear of every flop, active low
  logic gclk;   // clock gated by EN
  logic sync1, sync2;
  logic run;
  logic [W-1:0] count;

  assign clr_n = RST_N & EN;
  assign gclk  = CLK & EN;

  // two-flop synchroniser of EN (its D is a constant 1; EN acts via the clear)
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // WAIT: count N periods after the synchroniser, then RUN
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) begin
      count <= '0;
      run   <= 1'b0;
    end else if (sync2 && !run) begin
      if (count == W'(N - 1)) run <= 1'b1;
      else count <= count + 1'b1;
    end
  end

  assign PWR_ON = sync2;
  assign CLAMP  = ~run;
  assign READY  = run;
endmodule
