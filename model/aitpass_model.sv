// Real-number model of the Aitpass band-pass macro, currents in A.
//
//   YIN  = -K3(s) IIN - K2(s) A        adder
//   S1   = H1(d(YIN)),  A = H2(S1)     sections, d memoryless
//   IOUT = kout YIN
//   T(s) = IOUT/IIN = -kout K3(s) / (1 + K2(s) H1(s) H2(s))
//
// Section i: H(s) = (h0 w - hinf s)/(s + w) * we/(s + we), ideally
// -(s - w)/(s + w); h0, hinf, w and the excess pole we are fitted by the
// model bench to the section's gain and phase and their slopes at f_ref.
// Adder: K(s) = K0/(1 + s/p), K0 and p from the measured gain and phase at
// f_ref (the excess phase of R13). d(y) = y + I_f (c2 u^2 + c3 u^3 + c4 u^4
// + c5 u^5), u = y/I_f: the two sections' distortion, referred to their
// input.
//
// Parameters: "name = value" lines (and # comments) in +params=FILE; a
// frequency of 0 is no pole. Bilinear integration on the fixed step DT; the
// loop has no delay in it: YIN is solved each step by Newton.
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
  localparam int NPAR = 19;
  string NAMES[NPAR] = '{"if_a", "f_ref", "s1_h0", "s1_hinf", "s1_fw", "s1_fe", "s2_h0", "s2_hinf", "s2_fw",
                         "s2_fe", "k2", "k2_deg", "k3", "k3_deg", "kout", "c2", "c3", "c4", "c5"};
  real val[NPAR];

  // the equations' constants (w in rad/s)
  real if_a, h01, hi1, w1, we1, h02, hi2, w2, we2, k2_0, p2, k3_0, p3, kout, c2, c3, c4, c5;

  // states: section low-passes x (H = h0 x - hinf (u - x)) and excess
  // poles e, adder lags z, and the previous step's inputs
  real x1, e1, x2, e2, z2, z3, y, u1p, v1p, u2p, v2p, ap, ip;

  task automatic read_params;
    string fn, line, name, rest;
    int fd, n, k;
    real v;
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
    if (!(val[0] > 0) || !(val[1] > 0)) $fatal(1, "aitpass_model: if_a and f_ref must be positive");
    for (int i = 4; i <= 9; i++)
      if (i != 6 && i != 7 && val[i] < 0) $fatal(1, "aitpass_model: %s is negative", NAMES[i]);
    if (!(val[4] > 0) || !(val[8] > 0)) $fatal(1, "aitpass_model: a section has no pole");
  endtask

  // adder path from its gain and phase at w: K0/(1 + jw/p); a lead is no lag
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

  // bilinear step of w/(s + w): x = b u + r, r from the last step; w = 0 is
  // no pole (x = u)
  function real bl_b(input real w);
    real h;
    if (w == 0) return 1;
    h = w * DT * 1e-9 / 2;
    return h / (1 + h);
  endfunction
  function real bl_r(input real w, input real up, input real xp);
    real h;
    if (w == 0) return 0;
    h = w * DT * 1e-9 / 2;
    return (h * up + (1 - h) * xp) / (1 + h);
  endfunction

  task rest;
    x1 = 0; e1 = 0; x2 = 0; e2 = 0; z2 = 0; z3 = 0; y = 0;
    u1p = 0; v1p = 0; u2p = 0; v2p = 0; ap = 0; ip = 0;
  endtask

  // one section as an affine map of its input this step: out = m u + c;
  // clamped, x stays 0 and v = -hinf u
  task sect(input real h0, input real hi, input real w, input real we, input real up, input real xp,
            input real vp, input real ep, output real m, output real c, output real bx, output real rx,
            output real mv, output real cv);
    real be, re;
    bx = clamp ? 0 : bl_b(w);
    rx = clamp ? 0 : bl_r(w, up, xp);
    mv = (h0 + hi) * bx - hi;
    cv = (h0 + hi) * rx;
    be = bl_b(we);
    re = bl_r(we, vp, ep);
    m  = be * mv;
    c  = be * cv + re;
  endtask

  task step;
    real m1, c1, bx1, rx1, mv1, cv1, m2, c2s, bx2, rx2, mv2, cv2;
    real bk2, rk2, bk3, rk3, yd, v1, s1, v2, a, f, fd;
    if (!pwr_on) begin
      rest;
      iout = 0;
      return;
    end
    sect(h01, hi1, w1, we1, u1p, x1, v1p, e1, m1, c1, bx1, rx1, mv1, cv1);
    sect(h02, hi2, w2, we2, u2p, x2, v2p, e2, m2, c2s, bx2, rx2, mv2, cv2);
    bk2 = bl_b(p2);
    rk2 = bl_r(p2, ap, z2);
    bk3 = bl_b(p3);
    rk3 = bl_r(p3, ip, z3);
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
        a  = m2 * (m1 * d(y) + c1) + c2s;
        f  = y + k3_0 * (bk3 * iin + rk3) + k2_0 * (bk2 * a + rk2);
        fd = 1 + k2_0 * bk2 * m2 * m1 * dd(y);
        y  = y - f / fd;
        if (f * f < 1e-36 * if_a * if_a) break;
      end
      a  = m2 * (m1 * d(y) + c1) + c2s;
      z2 = bk2 * a + rk2;
      z3 = bk3 * iin + rk3;
      ap = a;
      ip = iin;
    end
    yd  = d(y);
    x1  = bx1 * yd + rx1;
    v1  = mv1 * yd + cv1;
    s1  = m1 * yd + c1;
    e1  = s1;
    x2  = bx2 * s1 + rx2;
    v2  = mv2 * s1 + cv2;
    e2  = m2 * s1 + c2s;
    u1p = yd;
    v1p = v1;
    u2p = s1;
    v2p = v2;
    iout = kout * y;
  endtask

  initial begin
    real w;
    read_params;
    if_a = val[0];
    w    = 2 * PI * val[1];
    h01  = val[2];
    hi1  = val[3];
    w1   = 2 * PI * val[4];
    we1  = 2 * PI * val[5];
    h02  = val[6];
    hi2  = val[7];
    w2   = 2 * PI * val[8];
    we2  = 2 * PI * val[9];
    lag(val[10], val[11], w, k2_0, p2);
    lag(val[12], val[13], w, k3_0, p3);
    kout = val[14];
    c2   = val[15];
    c3   = val[16];
    c4   = val[17];
    c5   = val[18];
    rest;
    iout = 0;
    forever begin
      #(DT);
      step;
    end
  end
endmodule
