// States OFF -> WAIT -> CAL -> RUN (architecture, "Logic: aitpass_seq").
//   OFF : PWR_ON 0, CLAMP 1, CAL 0, READY 0
//   WAIT: PWR_ON 1, CLAMP 1, CAL 0, READY 0   (N CLK: reference and VQ settle)
//   CAL : PWR_ON 1, CLAMP 0, CAL 1, READY 0   (M CLK: loop open, servos fast)
//   RUN : PWR_ON 1, CLAMP 0, CAL 0, READY 1
// EN low or RST_N low clears every flop asynchronously (R7). EN's rise is
// synchronised by two flops. CLK is gated by EN ahead of every flop, so the
// flops stay still in power-down even if the bench clock runs; the gate is
// the kit's latch-based sg13g2_lgcp_1, whose latch holds EN while CLK is
// high, so EN moving with CLK high cuts no pulse short (CLK & EN did).
`timescale 1ns / 1ps
module aitpass_seq #(
    parameter int N = 16,  // counted wait in CLK periods (8 us at 2 MHz)
    parameter int M = 16   // CAL in CLK periods (8 us: over four CAL time constants at ss_hot, 1.8 us)
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic PWR_ON,
    output logic CLAMP,
    output logic CAL,
    output logic READY
);
  localparam int W = $clog2((N > M ? N : M) + 1);

  logic clr_n;
  logic gclk;
  logic sync1, sync2;
  logic cal, run;
  logic [W-1:0] count;

  assign clr_n = RST_N & EN;

  sg13g2_lgcp_1 u_cg (
      .CLK (CLK),
      .GATE(EN),
      .GCLK(gclk)
  );

  // two-flop synchroniser of EN (D is a constant 1; EN acts via the clear)
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // WAIT counts N periods, CAL counts M, then RUN
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) begin
      count <= '0;
      cal   <= 1'b0;
      run   <= 1'b0;
    end else if (sync2 && !run) begin
      if (!cal && count == W'(N - 1)) begin
        cal   <= 1'b1;
        count <= '0;
      end else if (cal && count == W'(M - 1)) begin
        cal <= 1'b0;
        run <= 1'b1;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  assign PWR_ON = sync2;
  assign CLAMP  = ~(cal | run);
  assign CAL    = cal;
  assign READY  = run;
endmodule
