// Real-number model of the Aitpass band-pass macro, currents in A.
//
//   YIN = -K3(s) IIN - K2(s) A        adder
//   S1  = H1(d(YIN)),  A = H2(S1)     sections, d memoryless
//   IOUT = kout YIN
//   T(s) = IOUT/IIN = -kout K3(s) / (1 + K2(s) H1(s) H2(s))
//
// Section i: H(s) = (h0 w - hinf s)/(s + w), ideally -(s - w)/(s + w); its
// w and hinf follow from the measured gain and phase at f_ref and its gain
// h0 below f0. Adder: K(s) = K0/(1 + s/p), K0 and p from the measured gain
// and phase at f_ref (the excess phase of R13). d(y) = y + I_f (c2 u^2 +
// c3 u^3 + c4 u^4 + c5 u^5), u = y/I_f: the two sections' distortion,
// referred to their input.
//
// Parameters: "name = value" lines (and # comments) in +params=FILE.
// Bilinear integration on the fixed step DT; the loop has no delay in it:
// YIN is solved each step by Newton on the step's equations.
`timescale 1ns / 1ps
module aitpass_model #(
    parameter real DT = 1.0  // ns
) (
    input  logic pwr_on,  // sequencer PWR_ON: reference and core powered
    input  logic clamp,   // sequencer CLAMP: state caps held at rest
    input  logic cal,     // sequencer CAL: loop open, servos acquiring
    input  real  iin,     // signal input current, A
    output real  iout     // signal output current, A
);
  localparam real PI = 3.14159265358979;
  localparam int NPAR = 17;
  string NAMES[NPAR] = '{"if_a", "f_ref", "g1", "ph1_deg", "g1_dc", "g2", "ph2_deg", "g2_dc",
                         "k2", "k2_deg", "k3", "k3_deg", "kout", "c2", "c3", "c4", "c5"};

  // parameters as measured
  real if_a, f_ref, g1_ref, ph1_deg, h01, g2_ref, ph2_deg, h02;
  real k2_ref, k2_deg, k3_ref, k3_deg, kout, c2, c3, c4, c5;

  // the equations' constants
  real hi1, w1, hi2, w2, k2_0, p2, k3_0, p3;

  // states: section low-passes x1, x2 (H = 2g x - u), adder lags z2, z3,
  // and the previous step's inputs
  real x1, x2, z2, z3, y, u1p, u2p, ap, ip;

  task automatic read_params;
    string fn, line, name, rest;
    int fd, n, k;
    real v;
    real val[NPAR];
    bit seen[NPAR];
    foreach (seen[i]) seen[i] = 0;
    if (!$value$plusargs("params=%s", fn)) $fatal(1, "aitpass_model: no +params=FILE");
    fd = $fopen(fn, "r");
    if (fd == 0) $fatal(1, "aitpass_model: cannot open %s", fn);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      n = $sscanf(line, "%s", name);
      if (n < 1 || name.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s = %f %s", name, v, rest);
      if (n != 2) $fatal(1, "aitpass_model: %s: unparsed line: %s", fn, line);
      k = -1;
      for (int i = 0; i < NPAR; i++) if (name == NAMES[i]) k = i;
      if (k < 0) $fatal(1, "aitpass_model: %s: unknown name %s", fn, name);
      val[k]  = v;
      seen[k] = 1;
    end
    $fclose(fd);
    for (int i = 0; i < NPAR; i++)
      if (!seen[i]) $fatal(1, "aitpass_model: %s: no %s", fn, NAMES[i]);
    if_a = val[0];    f_ref = val[1];
    g1_ref = val[2];  ph1_deg = val[3];  h01 = val[4];
    g2_ref = val[5];  ph2_deg = val[6];  h02 = val[7];
    k2_ref = val[8];  k2_deg = val[9];
    k3_ref = val[10]; k3_deg = val[11];
    kout = val[12];
    c2 = val[13];  c3 = val[14];  c4 = val[15];  c5 = val[16];
    if (!(if_a > 0) || !(f_ref > 0)) $fatal(1, "aitpass_model: if_a and f_ref must be positive");
  endtask

  // section from H = gm e^(j ph) at w and h0: H (jw + ws) = h0 ws - hinf jw
  task automatic section(input real gm, input real ph_deg, input real h0, input real w,
                         output real hinf, output real ws);
    real hr, hi;
    hr = gm * $cos(ph_deg * PI / 180);
    hi = gm * $sin(ph_deg * PI / 180);
    if (!(h0 > hr) || !(hi < 0))
      $fatal(1, "aitpass_model: a section's gain %g at %g deg with h0 %g is no first-order section",
             gm, ph_deg, h0);
    ws   = w * hi / (hr - h0);
    hinf = -(hr + hi * ws / w);
  endtask

  // adder path from its gain and phase at w: K0/(1 + jw/p); a lead is no pole
  task automatic lag(input real km, input real ph_deg, input real w, output real k0, output real p);
    real t;
    if (!(ph_deg > -89) || ph_deg > 0)
      $fatal(1, "aitpass_model: an adder phase of %g deg is not one lag", ph_deg);
    t  = $tan(-ph_deg * PI / 180);
    p  = (t > 0) ? w / t : 0;
    k0 = km * $sqrt(1 + t * t);
  endtask

  function real d(input real y);
    real u;
    u = y / if_a;
    return y + if_a * u * u * (c2 + u * (c3 + u * (c4 + u * c5)));
  endfunction

  function real dd(input real y);
    real u;
    u = y / if_a;
    return 1 + u * (2 * c2 + u * (3 * c3 + u * (4 * c4 + u * 5 * c5)));
  endfunction

  // bilinear step of w/(s + w): x = b u + r, r from the last step
  function real bl_b(input real w);
    real h;
    h = w * DT * 1e-9 / 2;
    return h / (1 + h);
  endfunction
  function real bl_r(input real w, input real up, input real xp);
    real h;
    h = w * DT * 1e-9 / 2;
    return (h * up + (1 - h) * xp) / (1 + h);
  endfunction

  task rest;
    x1 = 0; x2 = 0; z2 = 0; z3 = 0; y = 0; u1p = 0; u2p = 0; ap = 0; ip = 0;
  endtask

  task step;
    real b1, r1, m1, b2, r2, m2, bk2, rk2, bk3, rk3, yd, s1, a, f, fd;
    if (!pwr_on) begin
      rest;
      iout = 0;
      return;
    end
    // sections: x = b u + r, S = h0 x - hinf (u - x) = m u + (h0 + hinf) r;
    // clamped, x stays 0 and S = -hinf u
    b1 = clamp ? 0 : bl_b(w1);
    r1 = clamp ? 0 : bl_r(w1, u1p, x1);
    b2 = clamp ? 0 : bl_b(w2);
    r2 = clamp ? 0 : bl_r(w2, u2p, x2);
    m1 = (h01 + hi1) * b1 - hi1;
    m2 = (h02 + hi2) * b2 - hi2;
    // adder lags: z = bk u + rk (no pole: z = u)
    bk2 = (p2 > 0) ? bl_b(p2) : 1;
    rk2 = (p2 > 0) ? bl_r(p2, ap, z2) : 0;
    bk3 = (p3 > 0) ? bl_b(p3) : 1;
    rk3 = (p3 > 0) ? bl_r(p3, ip, z3) : 0;
    if (cal) begin
      // loop open: K2 and K3 held at rest, no signal into the sections
      y  = 0;
      z2 = 0;
      z3 = 0;
      ap = 0;
      ip = 0;
    end else begin
      // YIN = -K3 z3 - K2 z2, solved with the sections and d in the same step
      for (int k = 0; k < 8; k++) begin
        s1 = m1 * d(y) + (h01 + hi1) * r1;
        a  = m2 * s1 + (h02 + hi2) * r2;
        f  = y + k3_0 * (bk3 * iin + rk3) + k2_0 * (bk2 * a + rk2);
        fd = 1 + k2_0 * bk2 * m2 * m1 * dd(y);
        y  = y - f / fd;
        if (f * f < 1e-36 * if_a * if_a) break;
      end
      s1 = m1 * d(y) + (h01 + hi1) * r1;
      a  = m2 * s1 + (h02 + hi2) * r2;
      z2 = bk2 * a + rk2;
      z3 = bk3 * iin + rk3;
      ap = a;
      ip = iin;
    end
    yd  = d(y);
    s1  = m1 * yd + (h01 + hi1) * r1;
    x1  = b1 * yd + r1;
    x2  = b2 * s1 + r2;
    u1p = yd;
    u2p = s1;
    iout = kout * y;
  endtask

  initial begin
    real w;
    read_params;
    w = 2 * PI * f_ref;
    section(g1_ref, ph1_deg, h01, w, hi1, w1);
    section(g2_ref, ph2_deg, h02, w, hi2, w2);
    lag(k2_ref, k2_deg, w, k2_0, p2);
    lag(k3_ref, k3_deg, w, k3_0, p3);
    rest;
    iout = 0;
    forever begin
      #(DT);
      step;
    end
  end
endmodule
