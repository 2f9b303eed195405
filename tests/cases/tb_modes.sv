// The model through the sequencer's states with a tone at its input:
// prints the largest |iout| in OFF, WAIT, CAL and RUN.
`timescale 1ns / 1ps
module tb_modes;
  localparam real PI = 3.14159265358979;
  logic pwr_on = 0, clamp = 1, cal = 0;
  real iin = 0, iout, pk;
  aitpass_model dut (.pwr_on(pwr_on), .clamp(clamp), .cal(cal), .iin(iin), .iout(iout));
  always #0.5 iin = 1e-7 * $sin(2 * PI * 1.3e6 * $realtime * 1e-9);
  task automatic hold(input string name, input real t);
    pk = 0;
    repeat (int'(t)) begin
      #1;
      if (iout > pk) pk = iout;
      if (-iout > pk) pk = -iout;
    end
    $display("%s %g", name, pk);
  endtask
  initial begin
    hold("off", 2000);
    pwr_on = 1;
    hold("wait", 2000);
    clamp = 0;
    cal = 1;
    hold("cal", 2000);
    cal = 0;
    hold("run", 20000);
    $finish;
  end
endmodule
