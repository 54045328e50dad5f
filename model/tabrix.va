// Tabrix behavioural model: the dual-feedback common-gate LNA and its buffer as a differential two-port

`include "constants.vams"
`include "disciplines.vams"

module tabrix_model(rfp, rfn, outp, outn, lg, vss);
  inout rfp, rfn, outp, outn, vss;
  input lg;
  electrical rfp, rfn, outp, outn, lg, vss;
  electrical sp, sn, mp, mn, dp, dn, xp, xn, hp, hn;

  // package and pads
  parameter real lb = 1n from (0:inf);
  parameter real qb = 8 from (0:inf);
  parameter real gpad = 0 from (-inf:inf);
  parameter real cpad = 200f from [0:inf);

  // transformer, dots at the source (primary) and at the drain (secondary)
  parameter real lp = 19n from (0:inf);
  parameter real ls = 14n from (0:inf);
  parameter real k = 0.65 from [0:1);
  parameter real q = 8 from (0:inf);
  parameter real fq = 2G from (0:inf);
  parameter real cwind = 5f from [0:inf);
  parameter real cmutual = 20f from [0:inf);

  // input pair: g_m (body effect folded in), the cross-coupled boost A, g_ds, loss at the source
  parameter real gm = 28m from [0:inf);
  parameter real aneg = 0.8 from [0:1);
  parameter real gds = 1.2m from [0:inf);
  parameter real gs = 0 from (-inf:inf);

  // core capacitances and transcapacitances: own half, then from the other half
  parameter real css = 0 from (-inf:inf);
  parameter real cssx = 0 from (-inf:inf);
  parameter real csd = 0 from (-inf:inf);
  parameter real csdx = 0 from (-inf:inf);
  parameter real cds = 0 from (-inf:inf);
  parameter real cdsx = 0 from (-inf:inf);
  parameter real cdd = 0 from (-inf:inf);
  parameter real cddx = 0 from (-inf:inf);

  // load
  parameter real rl = 270 from (0:inf);
  parameter real cx = 0 from (-inf:inf);

  // Low-gain shunt, per half: C_SH from x into R_SH, which ends at the switch (a virtual ground in
  // differential mode). lg at vdd closes the switch; below vsw it is open.
  parameter real rsh = 100 from (0:inf);
  parameter real csh = 4p from (0:inf);
  parameter real vsw = 0.9 from (0:inf);

  // buffer: input admittance, short-circuit transfer and output admittance (Norton)
  parameter real gbi = 0 from (-inf:inf);
  parameter real cbi = 0 from (-inf:inf);
  parameter real gbt = 0 from (-inf:inf);
  parameter real cbt = 0 from (-inf:inf);
  parameter real gbo = 1m from (0:inf);
  parameter real cbo = 0 from (-inf:inf);

  // noise current densities per half (A^2/Hz): channel, extra at the source, load, buffer output
  parameter real nch = 0 from [0:inf);
  parameter real nsx = 0 from [0:inf);
  parameter real nld = 0 from [0:inf);
  parameter real nbuf = 0 from [0:inf);

  // second- and third-order terms of each half's channel current in its gate-source voltage
  parameter real a2p = 0 from (-inf:inf);
  parameter real a2n = 0 from (-inf:inf);
  parameter real a3p = 0 from (-inf:inf);
  parameter real a3n = 0 from (-inf:inf);

  // second- and third-order terms of each follower's output current in its input voltage
  parameter real b2p = 0 from (-inf:inf);
  parameter real b2n = 0 from (-inf:inf);
  parameter real b3p = 0 from (-inf:inf);
  parameter real b3n = 0 from (-inf:inf);

  // half-to-half imbalance: side p gets (1 + d/2), side n (1 - d/2)
  parameter real dgm = 0 from (-2:2);
  parameter real drl = 0 from (-2:2);
  parameter real dgb = 0 from (-2:2);

  branch (rfp, sp) bwp;
  branch (rfn, sn) bwn;
  branch (sp, mp) rpp;
  branch (sn, mn) rpn;
  branch (mp, vss) lpp;
  branch (mn, vss) lpn;
  branch (dp, xp) lsp;
  branch (dn, xn) lsn;

  real w0, rb, rp, rs, mutual;
  real gmp, gmn, rlp, rln, gbtp, gbtn, cbtp, cbtn;
  real up, un, vxp, vxn, closed;

  analog begin
    w0 = 2 * `M_PI * fq;
    rb = w0 * lb / qb;
    rp = w0 * lp / q;
    rs = w0 * ls / q;

    // n k = M / L_P with n = sqrt(L_S / L_P)
    mutual = k * sqrt(lp * ls);

    gmp = gm * (1 + dgm / 2);
    gmn = gm * (1 - dgm / 2);
    rlp = rl * (1 + drl / 2);
    rln = rl * (1 - drl / 2);
    gbtp = gbt * (1 + dgb / 2);
    gbtn = gbt * (1 - dgb / 2);
    cbtp = cbt * (1 + dgb / 2);
    cbtn = cbt * (1 - dgb / 2);

    // bondwires
    V(bwp) <+ rb * I(bwp) + lb * ddt(I(bwp));
    V(bwn) <+ rb * I(bwn) + lb * ddt(I(bwn));
    V(bwp) <+ white_noise(4 * `P_K * $temperature * rb, "bondwire");
    V(bwn) <+ white_noise(4 * `P_K * $temperature * rb, "bondwire");

    // pads
    I(sp, vss) <+ gpad * V(sp, vss) + cpad * ddt(V(sp, vss));
    I(sn, vss) <+ gpad * V(sn, vss) + cpad * ddt(V(sn, vss));

    // Coupled windings. The drain current through the secondary puts s M i_d on the source,
    // against the s L_P of the primary, so the source sees g_m(1+A)(1-n k) + 1/(s L_P), eq. (4),
    // and the leakage L_S (1 - k^2) series-peaks the load at x, eq. (6).
    V(rpp) <+ rp * I(rpp);
    V(rpn) <+ rp * I(rpn);
    V(lpp) <+ lp * ddt(I(lpp)) + mutual * ddt(I(lsp));
    V(lpn) <+ lp * ddt(I(lpn)) + mutual * ddt(I(lsn));
    V(lsp) <+ rs * I(lsp) + ls * ddt(I(lsp)) + mutual * ddt(I(lpp));
    V(lsn) <+ rs * I(lsn) + ls * ddt(I(lsn)) + mutual * ddt(I(lpn));
    V(rpp) <+ white_noise(4 * `P_K * $temperature * rp, "primary");
    V(rpn) <+ white_noise(4 * `P_K * $temperature * rp, "primary");
    V(lsp) <+ white_noise(4 * `P_K * $temperature * rs, "secondary");
    V(lsn) <+ white_noise(4 * `P_K * $temperature * rs, "secondary");

    // winding capacitance, half at each end, and between the windings
    I(sp, vss) <+ cwind * lp / 1n / 2 * ddt(V(sp, vss));
    I(sn, vss) <+ cwind * lp / 1n / 2 * ddt(V(sn, vss));
    I(dp, vss) <+ cwind * ls / 1n / 2 * ddt(V(dp, vss));
    I(dn, vss) <+ cwind * ls / 1n / 2 * ddt(V(dn, vss));
    I(xp, vss) <+ (cwind * ls / 1n + cmutual) / 2 * ddt(V(xp, vss));
    I(xn, vss) <+ (cwind * ls / 1n + cmutual) / 2 * ddt(V(xn, vss));
    I(sp, dp) <+ cmutual / 2 * ddt(V(sp, dp));
    I(sn, dn) <+ cmutual / 2 * ddt(V(sn, dn));

    // Input pair. Each gate follows the other side's source through C_G, so the gate-source
    // voltage is A v_s(other) - v_s; in differential mode the source sees g_m (1 + A).
    up = aneg * V(sn, vss) - V(sp, vss);
    un = aneg * V(sp, vss) - V(sn, vss);
    I(dp, sp) <+ gmp * up + a2p * up * up + a3p * up * up * up + gds * V(dp, sp);
    I(dn, sn) <+ gmn * un + a2n * un * un + a3n * un * un * un + gds * V(dn, sn);
    I(dp, sp) <+ white_noise(nch, "channel");
    I(dn, sn) <+ white_noise(nch, "channel");
    I(sp, vss) <+ gs * V(sp, vss) + white_noise(nsx, "source");
    I(sn, vss) <+ gs * V(sn, vss) + white_noise(nsx, "source");

    I(sp, vss) <+ ddt(css * V(sp, vss) + cssx * V(sn, vss) + csd * V(dp, vss) + csdx * V(dn, vss));
    I(sn, vss) <+ ddt(css * V(sn, vss) + cssx * V(sp, vss) + csd * V(dn, vss) + csdx * V(dp, vss));
    I(dp, vss) <+ ddt(cds * V(sp, vss) + cdsx * V(sn, vss) + cdd * V(dp, vss) + cddx * V(dn, vss));
    I(dn, vss) <+ ddt(cds * V(sn, vss) + cdsx * V(sp, vss) + cdd * V(dn, vss) + cddx * V(dp, vss));

    // loads
    I(xp, vss) <+ V(xp, vss) / rlp + cx * ddt(V(xp, vss)) + white_noise(nld, "load");
    I(xn, vss) <+ V(xn, vss) / rln + cx * ddt(V(xn, vss)) + white_noise(nld, "load");

    // Low-gain shunt. Open, it adds nothing to the high-gain calibration, which already holds the
    // open switch's load; the gigaohm to vss stands for the poly resistors that hold the channel.
    closed = 1 / (1 + exp(-(V(lg, vss) - vsw) / 20m));
    I(xp, hp) <+ csh * ddt(V(xp, hp));
    I(xn, hn) <+ csh * ddt(V(xn, hn));
    I(hp, hn) <+ closed * V(hp, hn) / (2 * rsh);
    I(hp, hn) <+ white_noise(closed * 4 * `P_K * $temperature / (2 * rsh), "shunt");
    I(hp, vss) <+ 1n * V(hp, vss);
    I(hn, vss) <+ 1n * V(hn, vss);

    // buffer
    I(xp, vss) <+ gbi * V(xp, vss) + cbi * ddt(V(xp, vss));
    I(xn, vss) <+ gbi * V(xn, vss) + cbi * ddt(V(xn, vss));
    vxp = V(xp, vss);
    vxn = V(xn, vss);
    I(outp, vss) <+ -b2p * vxp * vxp - b3p * vxp * vxp * vxp;
    I(outn, vss) <+ -b2n * vxn * vxn - b3n * vxn * vxn * vxn;
    I(outp, vss) <+ -gbtp * V(xp, vss) - cbtp * ddt(V(xp, vss)) + gbo * V(outp, vss) + cbo * ddt(V(outp, vss));
    I(outn, vss) <+ -gbtn * V(xn, vss) - cbtn * ddt(V(xn, vss)) + gbo * V(outn, vss) + cbo * ddt(V(outn, vss));
    I(outp, vss) <+ white_noise(nbuf, "buffer");
    I(outn, vss) <+ white_noise(nbuf, "buffer");
  end
endmodule
