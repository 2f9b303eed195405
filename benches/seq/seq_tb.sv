// seq: self-checking bench of aitpass_seq driving aitpass_model
// Every check prints what it expected and what it saw; the last line is the
// figure, "failures = N". Run by scripts/seq_bench.sh.
`timescale 1ns / 1ps
module seq_tb;
  localparam int N = 16;            // WAIT, CLK periods (architecture, "Logic")
  localparam int M = 16;            // CAL, CLK periods
  localparam int SYNC = 2;          // EN's synchroniser, CLK edges
  localparam realtime TCLK = 500;   // 2 MHz
  localparam real F_TONE = 1.3e6;   // f0's design value
  localparam real A_TONE = 2.5e-6;  // 0.5 I_f
  localparam realtime T_WAKE = 35000;  // wake row's limit, ns
  localparam realtime T_HALF = 1e9 / F_TONE / 2;  // half a tone period, ns

  // RST_N and EN start unknown and fall at 1 ns: the clear is an edge
  logic clk = 1'b0, rst_n, en;
  logic pwr_on, clamp, cal, ready;
  real iin = 0.0, iout;

  aitpass_seq dut (
      .CLK(clk), .RST_N(rst_n), .EN(en),
      .PWR_ON(pwr_on), .CLAMP(clamp), .CAL(cal), .READY(ready)
  );
  aitpass_model model (
      .pwr_on(pwr_on), .clamp(clamp), .cal(cal), .iin(iin), .iout(iout)
  );

  int failures = 0;
  int checks = 0;

  task automatic check(input string what, input string expected, input string saw, input bit ok);
    checks++;
    if (!ok) failures++;
    if (ok) $display("check %s: expected %s, saw %s: ok", what, expected, saw);
    else $display("check %s: expected %s, saw %s: FAIL", what, expected, saw);
  endtask

  // clock: runs while clk_on; the edge times are set before the edge
  bit clk_on = 1'b1;
  realtime t_rise = -1, t_fall = -1;
  realtime rises[$];
  always begin
    #(TCLK / 2);
    if (clk_on) begin
      if (!clk) begin
        t_rise = $realtime;
        rises.push_back($realtime);
      end else t_fall = $realtime;
      clk = ~clk;
    end
  end

  function automatic int edges(input realtime ta, input realtime tb);
    int n = 0;
    foreach (rises[i]) if (rises[i] > ta && rises[i] <= tb) n++;
    return n;
  endfunction

  // tone at f0
  always #1 iin = A_TONE * $sin(2.0 * 3.14159265358979 * F_TONE * $realtime * 1e-9);

  // envelope: peak of |iout| over each half tone period
  real env[$];
  realtime env_t[$];
  real pk = 0.0;
  realtime pk_t0 = 0;
  always #1 begin
    if ((iout < 0 ? -iout : iout) > pk) pk = iout < 0 ? -iout : iout;
    if ($realtime - pk_t0 >= T_HALF) begin
      env.push_back(pk);
      env_t.push_back($realtime);
      pk = 0.0;
      pk_t0 = $realtime;
    end
  end

  // monitors: the output code is one of the four states, known, and
  // the gated clock moves only with CLK
  int illegal = 0, unknown = 0, glitches = 0, changes = 0;
  realtime t_pwr = -1, t_cal = -1, t_ready = -1;
  always @(posedge pwr_on) t_pwr = $realtime;
  always @(posedge cal) t_cal = $realtime;
  always @(posedge ready) t_ready = $realtime;
  always @(pwr_on or clamp or cal or ready) begin
    changes++;
    #0.1;
    if ((^{pwr_on, clamp, cal, ready}) === 1'bx) begin
      if ($realtime > 1.5) unknown++;
    end
    else
      case ({pwr_on, clamp, cal, ready})
        4'b0100, 4'b1100, 4'b1010, 4'b1001: ;
        default: illegal++;
      endcase
  end
  always @(posedge dut.gclk) if ($realtime != t_rise) glitches++;
  always @(negedge dut.gclk) if ($realtime != t_fall) glitches++;

  function automatic string state();
    case ({pwr_on, clamp, cal, ready})
      4'b0100: return "OFF";
      4'b1100: return "WAIT";
      4'b1010: return "CAL";
      4'b1001: return "RUN";
      default: return $sformatf("code %b", {pwr_on, clamp, cal, ready});
    endcase
  endfunction

  task automatic expect_state(input string what, input string want);
    string s = state();
    check(what, want, s, s == want);
  endtask

  // largest |iout| over the next span
  task automatic max_iout(input realtime span, output real mx);
    realtime t_end = $realtime + span;
    mx = 0.0;
    while ($realtime < t_end) begin
      #1;
      if ((iout < 0 ? -iout : iout) > mx) mx = iout < 0 ? -iout : iout;
    end
  endtask

  // wait for a rising output with a time-out
  task automatic wait_rise(input string name, input realtime t_from, input realtime limit, output realtime t);
    realtime t_end = $realtime + limit;
    t = -1;
    while ($realtime < t_end) begin
      #1;
      if (name == "PWR_ON" && t_pwr > t_from) t = t_pwr;
      if (name == "CAL" && t_cal > t_from) t = t_cal;
      if (name == "READY" && t_ready > t_from) t = t_ready;
      if (t >= 0) break;
    end
  endtask

  // from EN's rise: SYNC edges, WAIT of N, CAL of M, then RUN
  function automatic string count(input realtime ta, input realtime tb, input string none);
    if (tb < 0) return none;
    return $sformatf("%0d", edges(ta, tb));
  endfunction

  task automatic wake_up(input string what, input realtime t_en);
    realtime tp, tc, tr;
    wait_rise("PWR_ON", t_en, 4 * TCLK + 10, tp);
    check({what, ": CLK edges from EN to PWR_ON"}, $sformatf("%0d", SYNC), count(t_en, tp, "no PWR_ON"),
          tp >= 0 && edges(t_en, tp) == SYNC);
    if (tp < 0) return;
    #(TCLK / 2);
    expect_state({what, ": state after PWR_ON"}, "WAIT");
    wait_rise("CAL", tp, (N + 2) * TCLK, tc);
    check({what, ": WAIT length, CLK"}, $sformatf("%0d", N), count(tp, tc, "no CAL"),
          tc >= 0 && edges(tp, tc) == N);
    if (tc < 0) return;
    #(TCLK / 2);
    expect_state({what, ": state after CAL rises"}, "CAL");
    wait_rise("READY", tc, (M + 2) * TCLK, tr);
    check({what, ": CAL length, CLK"}, $sformatf("%0d", M), count(tc, tr, "no READY"),
          tr >= 0 && edges(tc, tr) == M);
    if (tr < 0) return;
    #(TCLK / 2);
    expect_state({what, ": state after READY"}, "RUN");
  endtask

  // a clear with no clock edge: every output to OFF within 1 ns
  task automatic expect_off_now(input string what);
    #1;
    expect_state({what, ": state 1 ns later"}, "OFF");
  endtask

  real mx, settled, lo, hi;
  realtime t_en, t_last_out, t0;
  int n0;

  initial begin
    $timeformat(-6, 3, " us", 10);

    // power-up: RST_N pulsed at t = 0, EN rises at 1.1 us, CLK low
    #1 rst_n = 1'b0;
    en = 1'b0;
    #199 rst_n = 1'b1;
    #100 expect_state("power-up: before EN", "OFF");
    max_iout(700, mx);
    check("power-up: |iout| with PWR_ON low, A", "0", $sformatf("%g", mx), mx == 0.0);
    en = 1'b1;
    t_en = $realtime;
    wake_up("power-up", t_en);
    check("power-up: EN to READY", $sformatf("at most %t", T_WAKE), $sformatf("%t", t_ready - t_en),
          t_ready > t_en && t_ready - t_en <= T_WAKE);
    // settled amplitude: the envelope 100 us after EN
    #(t_en + 100000 - $realtime);
    settled = env[env.size() - 1];
    check("power-up: settled amplitude over 10% of the tone, A", $sformatf("over %g", 0.1 * A_TONE),
          $sformatf("%g", settled), settled > 0.1 * A_TONE);
    lo = settled * 10.0 ** (-1.0 / 20);
    hi = settled * 10.0 ** (1.0 / 20);
    t_last_out = t_en;
    foreach (env[i]) if (env_t[i] > t_en && (env[i] < lo || env[i] > hi)) t_last_out = env_t[i];
    check("power-up: EN to output within 1 dB of settled", $sformatf("at most %t", T_WAKE),
          $sformatf("%t", t_last_out - t_en), t_last_out - t_en <= T_WAKE);

    // CLK stopped in RUN: 20 us, low, with the outputs and the filter still
    @(posedge clk) #10 clk_on = 1'b0;
    n0 = changes;
    t0 = $realtime;
    #20000;
    expect_state("CLK stopped in RUN: after 20 us", "RUN");
    check("CLK stopped in RUN: output changes", "0", $sformatf("%0d", changes - n0), changes == n0);
    mx = 0;
    foreach (env[i]) if (env_t[i] > t0 + T_HALF && (env[i] < lo || env[i] > hi)) mx = mx + 1;
    check("CLK stopped in RUN: envelope periods outside 1 dB of settled", "0", $sformatf("%0d", int'(mx)), mx == 0);
    clk_on = 1'b1;

    // EN falling as CLK stops, CLK high (R7)
    @(posedge clk) #100;
    clk_on = 1'b0;
    en = 1'b0;
    expect_off_now("EN falling as CLK stops");
    #9999;
    expect_state("EN falling as CLK stops: 10 us later, no CLK", "OFF");
    max_iout(2000, mx);
    check("EN falling as CLK stops: |iout| with PWR_ON low, A", "0", $sformatf("%g", mx), mx == 0.0);
    clk_on = 1'b1;

    // EN pulsed during WAIT: low from CLK high to CLK high, across an edge
    #2000 en = 1'b1;
    t_en = $realtime;
    wait_rise("PWR_ON", t_en, 4 * TCLK, t0);
    #(5 * TCLK);
    @(posedge clk) #100;
    expect_state("EN pulse in WAIT: before the pulse", "WAIT");
    en = 1'b0;
    expect_off_now("EN pulse in WAIT");
    max_iout(TCLK - 2, mx);
    check("EN pulse in WAIT: |iout| with PWR_ON low, A", "0", $sformatf("%g", mx), mx == 0.0);
    en = 1'b1;
    t_en = $realtime;
    wake_up("EN pulse in WAIT: restart", t_en);

    // EN pulsed during CAL, likewise
    #5000;
    en = 1'b0;
    #2000 en = 1'b1;
    t_en = $realtime;
    wait_rise("CAL", t_en, (N + 4) * TCLK, t0);
    #(5 * TCLK);
    @(posedge clk) #100;
    expect_state("EN pulse in CAL: before the pulse", "CAL");
    en = 1'b0;
    expect_off_now("EN pulse in CAL");
    #(TCLK - 1) en = 1'b1;
    t_en = $realtime;
    wake_up("EN pulse in CAL: restart", t_en);

    // RST_N low for 1 us in RUN, between edges
    #5000;
    @(negedge clk) #100;
    expect_state("RST_N mid-run: before", "RUN");
    rst_n = 1'b0;
    expect_off_now("RST_N mid-run");
    #999;
    expect_state("RST_N mid-run: while low, CLK running", "OFF");
    rst_n = 1'b1;
    t_en = $realtime;
    wake_up("RST_N mid-run: restart", t_en);

    #2000;
    check("whole run: output codes outside OFF, WAIT, CAL, RUN", "0", $sformatf("%0d", illegal), illegal == 0);
    check("whole run: unknown output codes", "0", $sformatf("%0d", unknown), unknown == 0);
    check("whole run: gated-clock edges apart from CLK's", "0", $sformatf("%0d", glitches), glitches == 0);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs fails
  initial begin
    #1ms;
    $display("check time-out: expected the end by 1 ms, saw the bench still running: FAIL");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
