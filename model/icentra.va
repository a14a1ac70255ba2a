// Behavioural model of the Icentra centroid channel, with parameters fitted from its blocks.
`include "disciplines.vams"
`include "constants.vams"

`define PIXELS 16

module icentra(ph, vb_first, vb_last, vc, out, oe, trim, en, ibias, vdd, vss);
  inout [1:`PIXELS] ph;
  inout vb_first, vb_last, vc, out, oe, ibias, vdd, vss;
  inout [0:4] trim;
  inout [1:`PIXELS] en;
  electrical [1:`PIXELS] ph;
  electrical vb_first, vb_last, vc, out, oe, ibias, vdd, vss;
  electrical [0:4] trim;
  electrical [1:`PIXELS] en;

  // TIA state, the copied photocurrent in nA
  electrical [1:`PIXELS] copy;
  // summer diode state, the mirrored current in nA
  electrical diode;
  // follower output ahead of the pass switch
  electrical drv;

  // PHOTODIODE INPUT AND TIA
  parameter real v_ph = 1.2;          // photodiode node at 10 nA
  parameter real r_ph = 1k;           // input resistance of the model's pin, not fitted
  parameter real m0 = 4.0;            // copy ratio at 10 nA
  parameter real m1 = 0.0;            // its slope in ln(iph / 10 nA)
  parameter real m2 = 0.0;
  parameter real fp0 = 200k;          // TIA pole at 10 nA
  parameter real fp1 = 1.0;           // ln fp against ln(iph / 10 nA)
  parameter real fp2 = 0.0;
  parameter real i_dark = 1p;         // keeps a dark pixel's pole finite

  // PIXEL ENABLE
  parameter real en_width = 0.04;     // fully on above 0.7 vdd and off below 0.3 vdd, from 1.62 V up

  // LADDER
  parameter real r_ladder = 99k;

  // PAIR SPLIT
  // atanh of (ib - ia) / (ia + ib) is a polynomial in x = vc - tap, whose coefficients are
  // polynomials in lt = ln(itail / 40 nA) plus a term in the tap's distance from mid-ladder.
  parameter real s00 = 0, s01 = 0, s02 = 0, s03 = 0, s04 = 0;
  parameter real s10 = -9, s11 = 0, s12 = 0, s13 = 0, s14 = 0;
  parameter real s20 = 0, s21 = 0, s22 = 0, s23 = 0, s24 = 0;
  parameter real s30 = 0, s31 = 0, s32 = 0, s33 = 0, s34 = 0;
  parameter real s40 = 0, s41 = 0, s42 = 0, s43 = 0, s44 = 0;
  parameter real s50 = 0, s51 = 0, s52 = 0, s53 = 0, s54 = 0;
  parameter real t0 = 0, t1 = 0, t2 = 0, t3 = 0, t4 = 0, t5 = 0;
  parameter real q0 = 1, q1 = 0, q2 = 0;   // (ia + ib) / itail against lt
  parameter real lt_min = -2.4, lt_max = 2.3;
  parameter real x_max = 0.12;        // half-width of the fitted vc sweep
  parameter real tap_mid = 0.3625;

  // SUMMER AND DAC
  // The summer sinks ratio * i3 from vc, i3 being the diode's share of the diode-side current.
  parameter real r0 = 1, r1 = 0, r2 = 0, r3 = 0, r4 = 0;   // ratio against vc - tap_mid and ls
  parameter real vc_span = 0.16;      // half-width of the fitted vc range about tap_mid
  parameter real ls_min = -3.7, ls_max = 4.8;   // fitted range of ls
  parameter real i_offset = 0;        // current the summer sinks from vc with no input
  parameter real a0 = 0.0122, a1 = 0; // DAC unit over i3, against ls = ln(i3 / 40 nA)
  parameter real fd0 = 300k;          // diode pole at 100 nA
  parameter real fd1 = 1.0;           // ln fd against ln(i3 / 100 nA)
  parameter real c_vc = 0.3p;         // capacitance at vc of the core, the DAC and the buffer
  parameter real g_floor = 1p;        // holds vc towards tap_mid with every pixel dark, not fitted

  // OUTPUT BUFFER
  // The follower's figures are those of the buffer block with the line's c_line on out and oe
  // high. The capacitance on drv and the drive current are worked out from them below.
  parameter real buf_offset = 0;      // out less vc at tap_mid
  parameter real buf_gain = 1;        // d out / d vc at tap_mid
  parameter real buf_curve = 0;       // second-order term of out less vc, per V
  parameter real buf_r_out = 18k;     // at out, pass switch included
  parameter real buf_pole = 0.87M;    // out over vc with c_line
  parameter real buf_slew = 1.05M;    // V/s into c_line once the drive current is used up
  parameter real c_line = 10p;        // line load of the fits, not fitted
  parameter real r_pass = 2k;         // pass switch on, part of buf_r_out
  parameter real r_pass_off = 1T;

  // BIAS PIN
  parameter real v_bias = 0.6;        // the model's ibias pin, a voltage source through r_ph

  real c_follower, c_drv, i_drive, r_drive, x_follower, v_target, passing;
  real iph, icopy, mratio, enable, fp, lp, itail, lt, x, xc, tap, dtap, u, balance, share;
  real c0, c1, c2, c3, c4, c5;
  real idiode, ib_sum, i3, ls, xs, fd, ratio, unit, code, level;
  genvar k, b;

  analog begin
    ib_sum = 0;
    idiode = 0;

    for (k = 1; k <= `PIXELS; k = k + 1) begin
      // TIA: the photodiode pin is held at v_ph, its current passes a pole that follows it
      V(ph[k], vss) <+ v_ph + r_ph * I(ph[k], vss);
      iph = max(-I(ph[k], vss), 0.0);
      lp = ln((iph + i_dark) / 10n);
      fp = fp0 * exp(fp1 * lp + fp2 * lp * lp);
      // The pole scales the conductance rather than the charge. OpenVAF turns a ddt divided by a
      // varying frequency into an implicit equation, and the trapezoidal rule rang on it.
      I(copy[k]) <+ ddt(V(copy[k])) / (`M_TWO_PI * fp0) + (fp / fp0) * (V(copy[k]) - 1e9 * iph);

      // COPY, steered to vss while the pixel is shut
      icopy = max(1e-9 * V(copy[k]), 0.0);
      lp = ln((icopy + i_dark) / 10n);
      mratio = m0 * (1 + m1 * lp + m2 * lp * lp);
      enable = 0.5 * (1 + tanh((V(en[k], vss) - V(vdd, vss) / 2) / en_width));
      itail = enable * mratio * icopy;

      // PAIR
      tap = V(vb_first) + (k - 1) * (V(vb_last) - V(vb_first)) / (`PIXELS - 1);
      dtap = tap - tap_mid;
      // Outside the fitted sweep the polynomial is continued by its slope at the tap, so
      // that the split stays monotonic and no false operating point appears far from the ladder.
      x = V(vc) - tap;
      xc = min(max(x, -x_max), x_max);
      lt = min(max(ln((itail + i_dark) / 40n), lt_min), lt_max);
      c0 = s00 + lt * (s01 + lt * (s02 + lt * (s03 + lt * s04))) + t0 * dtap;
      c1 = s10 + lt * (s11 + lt * (s12 + lt * (s13 + lt * s14))) + t1 * dtap;
      c2 = s20 + lt * (s21 + lt * (s22 + lt * (s23 + lt * s24))) + t2 * dtap;
      c3 = s30 + lt * (s31 + lt * (s32 + lt * (s33 + lt * s34))) + t3 * dtap;
      c4 = s40 + lt * (s41 + lt * (s42 + lt * (s43 + lt * s44))) + t4 * dtap;
      c5 = s50 + lt * (s51 + lt * (s52 + lt * (s53 + lt * s54))) + t5 * dtap;
      u = c0 + xc * (c1 + xc * (c2 + xc * (c3 + xc * (c4 + xc * c5)))) + c1 * (x - xc);
      // The small linear term keeps a slope where tanh rounds to one, so Newton can find
      // its way from an operating point guess far from every tap.
      balance = tanh(u) + 1e-6 * u;
      share = q0 + lt * (q1 + lt * q2);
      ib_sum = ib_sum + itail * share * (1 + balance) / 2;
      idiode = idiode + itail * share * (1 - balance) / 2;
    end

    // LADDER
    I(vb_first, vb_last) <+ V(vb_first, vb_last) / r_ladder;

    // TRIM CODE
    code = 0;
    for (b = 0; b <= 4; b = b + 1) begin
      level = 0.5 * (1 + tanh((V(trim[b], vss) - V(vdd, vss) / 2) / 0.05));
      code = code + level * pow(2, b);
    end

    // SUMMER DIODE POLE
    fd = fd0 * exp(fd1 * ln((1e-9 * abs(V(diode)) + i_dark) / 100n));
    I(diode) <+ ddt(V(diode)) / (`M_TWO_PI * fd) + V(diode) - 1e9 * idiode;

    // SUMMER AND DAC AT VC
    // Sixteen DAC units share the diode side with the summer's diode. The fits cover vc over
    // the ladder and a little beyond, and i3 over the light range, and no further.
    i3 = max(1e-9 * V(diode), 0.0) / (1 + 16 * a0);
    ls = min(max(ln((i3 + i_dark) / 40n), ls_min), ls_max);
    unit = a0 + a1 * ls;
    i3 = max(1e-9 * V(diode), 0.0) / (1 + 16 * unit);
    xs = min(max(V(vc) - tap_mid, -vc_span), vc_span);
    ratio = r0 + r1 * xs + r2 * ls + r3 * xs * ls + r4 * ls * ls;
    I(vc, vss) <+ c_vc * ddt(V(vc, vss)) - ib_sum + (ratio + code * unit) * i3 + i_offset
                  + g_floor * (V(vc, vss) - tap_mid);

    // OUTPUT BUFFER
    // drv is always driven, so the follower stays settled while oe gives the line away.
    c_follower = 1 / (`M_TWO_PI * buf_r_out * buf_pole);
    // The fitted pole may lie a few percent above that of buf_r_out and c_line alone, and drv
    // then keeps a token 10 fF.
    c_drv = max(c_follower - c_line, 10f);
    i_drive = buf_slew * c_follower;
    r_drive = max(buf_r_out - r_pass, 1);
    x_follower = V(vc, vss) - tap_mid;
    v_target = V(vc, vss) + buf_offset + (buf_gain - 1) * x_follower + buf_curve * x_follower * x_follower;
    // The 1 nS keeps drv on the matrix where tanh rounds its slope to zero, which made the first
    // operating point singular.
    I(drv, vss) <+ c_drv * ddt(V(drv, vss)) - i_drive * tanh((v_target - V(drv, vss)) / (i_drive * r_drive))
                   + 1n * (V(drv, vss) - v_target);
    passing = 0.5 * (1 + tanh((V(oe, vss) - V(vdd, vss) / 2) / en_width));
    I(drv, out) <+ V(drv, out) * (passing / r_pass + 1 / r_pass_off);

    // BIAS
    V(ibias, vss) <+ v_bias + r_ph * I(ibias, vss);
  end
endmodule
