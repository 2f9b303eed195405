// Drives the model in RUN: an impulse (+freq=0: one step of +amp) or a tone
// of +amp at +freq Hz, from t = 0 to +tstop ns; writes "t iout" every +ts
// ns from +tsave ns into +out=FILE; ends early once |iout| passes +stop A.
`timescale 1ns / 1ps
module tb_model;
  localparam real PI = 3.14159265358979;
  localparam real DT = 1.0;
  logic pwr_on = 1, clamp = 0, cal = 0;
  real iin = 0, iout;
  real amp, freq, tstop, tsave, ts, stop;
  string fn;
  int fd;

  aitpass_model #(.DT(DT)) dut (.pwr_on(pwr_on), .clamp(clamp), .cal(cal), .iin(iin), .iout(iout));

  initial begin
    real t, tn;
    if (!$value$plusargs("out=%s", fn)) $fatal(1, "tb_model: no +out=FILE");
    if (!$value$plusargs("amp=%f", amp)) $fatal(1, "tb_model: no +amp");
    if (!$value$plusargs("freq=%f", freq)) $fatal(1, "tb_model: no +freq");
    if (!$value$plusargs("tstop=%f", tstop)) $fatal(1, "tb_model: no +tstop");
    if (!$value$plusargs("tsave=%f", tsave)) tsave = 0;
    if (!$value$plusargs("ts=%f", ts)) ts = DT;
    if (!$value$plusargs("stop=%f", stop)) stop = 0;
    fd = $fopen(fn, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot write %s", fn);
    tn = tsave;
    #(DT / 2);
    while ($realtime < tstop) begin
      t = $realtime;
      if (freq > 0) iin = amp * $sin(2 * PI * freq * t * 1e-9);
      else iin = (t < DT) ? amp : 0;
      if (t >= tn) begin
        $fwrite(fd, "%.6e %.9e\n", t * 1e-9, iout);
        tn = tn + ts;
      end
      if (stop > 0 && (iout > stop || -iout > stop)) break;
      #(DT);
    end
    $fclose(fd);
    $finish;
  end
endmodule
