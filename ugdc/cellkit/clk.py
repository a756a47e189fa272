"""Drawing shared by the ls_hl_* and lsclk_lh_* cells: small wiring helpers and the
high-to-low shifter's floorplan, parametrized by finger counts. Only canvas primitives
are used; the circuits and sizes are stated in each cell's own module and CDL."""
from .. import template
from ..canvas import PAD_OFF
from ..errors import UgdcError

T = template.load()
Y_N, Y_P = T.nfet_bottom, T.pfet_bottom
M1_LOW = 0.57       # met1 bar across the nfets (pads 0.18 clear of the VGND rail)
Y_VDDL_MCON = 1.00  # li -> met1 over an nfet VDDL column: its pad 0.14 over that bar
EDGE_MIN = 0.19     # diffusion at least this far from the cell's right edge


def m1_bar(cv, xs, y):
    """mcons at each x, joined by met1 as tall as their pads (no notch)."""
    hy = cv.r.mcon_w / 2 + cv.r.mcon_m1_enc[1]
    for x in xs:
        cv.mcon(x, y)
    cv.m1(min(xs), y - hy, max(xs), y + hy)


def via_to_strap(cv, x, y):
    """An li column at (x, y) to the met2 VDDL strap: mcon, met1 as wide as the via pad."""
    r = cv.r
    yc = cv.t.strap_center
    cv.mcon(x, y)
    cv.via(x, yc)
    hx = r.via_w / 2 + r.via_m1_enc[0]
    cv.m1(x - hx, min(y, yc), x + hx, max(y, yc))


def draw_hl(cv, x0, nf, nu, w_n, w_p2, w_p1, w_u, w_n1=None):
    """High-to-low shifter X = A (VPWR in, VDDL out), left to right:
      S1 nfets X|AB|VGND|AB|X..|A|AB : nf-1 MN2 fingers (gate AB), then MN1 (gate A)
      P2 pfets X|AB|VDDL|AB|X..      : nf MP2 fingers over S1 (source VDDL, VPWR nwell)
      P1 pfet  AB|A|VPWR             : MP1, right of P2
      MU nfets X|A|VDDL|A|X..        : nu pull-up fingers under P1 (drain VDDL, gate A)
    The first nf-1 AB gates run straight through; the last P2 gate sits over MN1's A gate
    and turns onto a poly line (Y_AB) joining the AB gates; A runs on one poly line just
    above the nfets (MN1, MU, MP1). nf is even, so S1 and P2 end on X or AB; nu even
    ends MU on X, nu odd on VDDL (its own strap via). w_n1: MN1's width if not w_n
    (the S1 diffusion steps at MN1's source; None draws MN1 at w_n, the strip one width)."""
    r = cv.r
    L = r.poly_w
    if not (isinstance(nf, int) and nf >= 2 and nf % 2 == 0):
        raise UgdcError(f"draw_hl: nf {nf!r}: want an even whole number >= 2 "
                        "(S1 and P2 end on X or AB)")
    if not (isinstance(nu, int) and nu >= 1):
        raise UgdcError(f"draw_hl: nu {nu!r}: want a whole number >= 1")
    # li over the pfets joining the output columns: li spacing under the VPWR li rail
    y_x_top = T.li_vpwr[0] - r.li_sp - r.li_w / 2
    y_a, y_ab_pad, y_ab_li, y_apad = 1.05, 1.50, 1.60, 1.17
    s1_seq = ["X"]
    for k in range(nf - 1):
        s1_seq += [("AB", L), "VGND" if k % 2 == 0 else "X"]
    if w_n1 is None:
        s1_seq += [("A", L), "AB"]
    else:
        # MN1's source: long enough for the width step (poly.7 beside the wider gate)
        s1_seq[-1] = (s1_seq[-1], max(cv.contacted, r.sd_w + r.diff_poly_sp), "mid")
        s1_seq += [("A", L, w_n1), "AB"]
    p2_seq = ["X"]
    for k in range(nf):
        p2_seq += [("AB", L), "VDDL" if k % 2 == 0 else "X"]
    mu_seq = ["X"]
    for k in range(nu):
        mu_seq += [("A", L), "VDDL" if k % 2 == 0 else "X"]
    s1 = cv.strip("nfet_01v8", x0, s1_seq, y0=Y_N, w=w_n)
    p2 = cv.strip("pfet_01v8", x0, p2_seq, y0=Y_P, w=w_p2)
    p1 = cv.strip("pfet_01v8", p2.x1 + r.diff_sp, ["AB", ("A", L), "VPWR"], y0=Y_P, w=w_p1)
    # MU under P1, or just clear of S1 when MN1's longer source (w_n1) pushes S1 past it
    mu = cv.strip("nfet_01v8", max(p1.x0, s1.x1 + r.diff_sp), mu_seq, y0=Y_N, w=w_u)
    if mu.x1 > cv.w - EDGE_MIN + 1e-6:
        raise UgdcError(f"draw_hl: needs {mu.x1 + EDGE_MIN:.3f} um, the cell has {cv.w}")
    y_n, y_p1, y_p2 = (s.mid(0) for s in (s1, p1, p2))

    def cols(st, net):
        return [x for x, t in zip(st.cx, st.terms) if t == net]

    # X: the pin column (first S1/P2 contact); P2's output columns joined over the pfets
    # on li; S1's and MU's output columns on a met1 bar across the nfets
    pin_x = cv.li_vline(s1.cx[0], y_n, y_x_top)
    cv.pin("li", "X", *pin_x)
    xs = cols(p2, "X")
    for x in xs[1:]:
        cv.li_vline(x, y_p2, y_x_top)
    cv.li_hline(xs[0], xs[-1], y_x_top)
    m1_bar(cv, cols(s1, "X") + cols(mu, "X"), M1_LOW)

    # AB: straight gates, the last P2 gate down to the AB line, a contact on it under
    # P2's first VDDL column, li to MN1's and MP1's drains
    for g in s1.gx[:-1]:
        cv.poly_vline(g, s1.y1, p2.y0)
    cv.poly_vline(p2.gx[-1], y_ab_pad, p2.y0)
    cv.poly_hline(p2.gx[0], p2.gx[-1], y_ab_pad)
    x_abpad = p2.cx[1]
    cv.polycon(x_abpad, y_ab_pad)
    # a pad between two gates 0.43 apart leaves 0.005 slits: fill gate to gate
    e = r.licon_w / 2 + r.licon_poly_enc[1]
    cv.rect("poly", p2.gx[0], y_ab_pad - e, p2.gx[1], y_ab_pad + e)
    cv.li_vline(x_abpad, y_ab_pad, y_ab_li)
    cv.li_vline(s1.cx[-1], y_n, y_ab_li)
    cv.li_hline(x_abpad, p1.cx[0], y_ab_li)
    cv.li_vline(p1.cx[0], y_ab_li, y_p1)
    cv.label("li", "AB", s1.cx[-1], y_ab_li)

    # A: one poly line over MN1 and the MU gates, up to MP1; the pin above MU's first
    # (output) column, whose li ends in the nfet. Gates of narrow nfets (their endcap
    # short of the line) run up to it.
    cv.poly_hline(s1.gx[-1], mu.gx[-1], y_a)
    for st, gs in ((s1, s1.gx[-1:]), (mu, mu.gx)):
        for g, w in zip(gs, st.ws[-len(gs):]):
            if st.y0 + w + r.gate_ext < y_a - L / 2 - 1e-6:
                cv.poly_vline(g, st.y0 + w, y_a)
    cv.poly_vline(p1.gx[0], y_a, p1.y0)
    x_apad = mu.cx[0]
    cv.pin("li", "A", *cv.gate_pad(x_apad, y_apad, mu.gx[0], reach="centre"))

    # VDDL: every source column to the strap; P2's from inside the pfet, MU's from just
    # above its nfets (over the X bar)
    # (a narrow P2 puts its mcon higher: its li pad li spacing above the AB li line)
    pad_h = r.licon_w / 2 + r.licon_li_enc[1]
    y_vddl_p2 = max(y_p2 - 0.16, y_ab_li + r.li_w / 2 + r.li_sp + pad_h)
    for x in cols(p2, "VDDL"):
        via_to_strap(cv, x, y_vddl_p2)
    for x in cols(mu, "VDDL"):
        cv.li_vline(x, y_n, Y_VDDL_MCON)
        via_to_strap(cv, x, Y_VDDL_MCON)
    cv.vddl_strap()

    # rails
    for x in cols(s1, "VGND"):
        cv.tie_down(x, s1)
    cv.tie_up(p1.cx[1], p1)
    cv.body_pins()


def draw_lsclk(cv, p):
    """Low-to-high clock shifter X = A (the circuit: lsclk_lh_2's docstring). p: widths
    and lengths w_mn1, w_mn2, w_nb1, w_nb2, l_nb2, w_pb2, w_nb3, w_pb3 (per finger) and
    nf3 (output fingers, 1 or an even number). Left to right:
      H  hvt pfets OUTB|A|.|OUT|VPWR (MP2S, MP2)  over NA nfet OUTB|A|VGND (MN1)
      H2 hvt pfet  P1|VDDL|OUT (MP1S)             over NC nfet A|VDDL|OUT (MN2)
      S  pfets P1|OUTB|VPWR|OUTB|S1 (MP1, PB1)     NB1 VGND|OUTB|S1 under PB1
      T  pfets S2|S1|VPWR|S2|X(|S2|VPWR...) (PB2, PB3) over N3 S2|S1|VGND|S2|X(|S2|VGND...)
    A, VDDL, PB1/NB1's OUTB and the S1 and S2 gates run straight from nfet to pfet; one
    hvtp covers H and H2."""
    r = cv.r
    L = r.poly_w
    P, N, HV = "pfet_01v8", "nfet_01v8", "pfet_01v8_hvt"
    want = {"w_mn1", "w_mn2", "w_nb1", "w_nb2", "l_nb2", "w_pb2", "w_nb3", "w_pb3", "nf3"}
    if set(p) != want:
        raise UgdcError(f"draw_lsclk: sizes unknown {sorted(set(p) - want)}, missing "
                        f"{sorted(want - set(p))}")
    nf3 = p["nf3"]
    if not (isinstance(nf3, int) and (nf3 == 1 or (nf3 >= 2 and nf3 % 2 == 0))):
        raise UgdcError(f"draw_lsclk: nf3 {nf3!r}: the floorplan draws 1 or an even number "
                        "of output fingers (the output strips end on a supply)")
    W = 0.42                       # every latch pfet and PB1
    X0 = 0.20
    Y_APAD, Y_A_LI = 1.20, 1.00    # A pin pad; A on li across to MN2's source
    Y_VPAD = 1.45                  # VDDL gate pad, its mcon and via up to the strap
    Y_TOP = 2.80                   # MP2's OUT gate pad over the pfets, and its met1
    Y_BRIDGE = 2.50                # poly joining MP1's and PB1's OUTB gates
    M1_OUTB, M1_P1 = 1.00, 2.13    # met1: OUTB across the nfets, P1 through the pfets
    Y_OUTBPAD, Y_S2LI, Y_S1 = 1.20, 1.10, 1.54
    S_PADS = 0.74                  # NB2 to NB3 gate centres: the S1 and S2 gate pads
                                   # side by side between them (poly 0.21 apart)
    POLY_IN = 0.1                  # the nfet-to-pfet gate lines start this far up an nfet

    def pad(x, g, y):
        return cv.gate_pad(x, y, g, reach="centre")

    # latch, left: MP2S/MP2 over MN1 (A straight through), MP1S over MN2 (VDDL)
    hh = cv.strip(P, X0, ["OUTB", ("A", L, W, HV), None, ("OUT", L, W, HV), "VPWR"], y0=Y_P)
    na = cv.strip(N, X0, ["OUTB", ("A", L, p["w_mn1"]), "VGND"], y0=Y_N)
    x2 = hh.x1 + r.diff_sp
    h2 = cv.strip(P, x2, ["P1", ("VDDL", L, W, HV), "OUT"], y0=Y_P)
    nc = cv.strip(N, x2, ["A", ("VDDL", L, p["w_mn2"]), "OUT"], y0=Y_N)
    e = r.hvtp_pfet_enc
    cv.rect("hvtp", hh.gx[0] - L / 2 - e, Y_P - e, h2.gx[0] + L / 2 + e, Y_P + W + e)
    for g in (na.gx[0], nc.gx[0]):
        cv.poly_vline(g, Y_N + POLY_IN, Y_P)
    s = cv.strip(P, h2.x1 + r.diff_sp, ["P1", ("OUTB", L, W), "VPWR", ("OUTB", L, W), "S1"],
                 y0=Y_P)
    nb = cv.strip(N, cv.first_gate_x0(s.gx[1]), ["VGND", ("OUTB", L, p["w_nb1"]), "S1"],
                  y0=Y_N)
    cv.poly_vline(s.gx[1], Y_N + POLY_IN, Y_P)

    # buffer stages 2 and 3: NB2's long gate under PB2, NB3 under PB3; the gap after
    # NB2 leaves room for the S1 and S2 gate pads side by side (poly 0.21 apart)
    l2, nf3 = p["l_nb2"], p["nf3"]
    n3seq = ["S2", ("S1", l2, p["w_nb2"]), ("VGND", S_PADS - l2 / 2 - L / 2, "left")]
    tseq_tail = []
    for k in range(nf3):
        n3seq += [("S2", L, p["w_nb3"]), "X" if k % 2 == 0 else "VGND"]
        tseq_tail += [("S2", L, p["w_pb3"]), "X" if k % 2 == 0 else "VPWR"]
    n3p = cv.plan(N, nb.x1 + r.diff_sp, n3seq, y0=Y_N)
    # PB2/PB3 over NB2/NB3: the first gates and the second ones line up
    t_x0 = cv.first_gate_x0(n3p.gx[0])
    tseq = ["S2", ("S1", L, p["w_pb2"]), ("VPWR", n3p.gx[1] - n3p.gx[0] - L, "left")] + tseq_tail
    if t_x0 < s.x1 + r.diff_sp - 1e-6:
        raise UgdcError(f"draw_lsclk: PB2 ({t_x0}) closer than diff spacing to PB1 ({s.x1})")
    n3 = cv.strip(N, n3p.x0, n3seq, y0=Y_N)
    t = cv.strip(P, t_x0, tseq, y0=Y_P)
    if t.x1 > cv.w - EDGE_MIN + 1e-6:
        raise UgdcError(f"draw_lsclk: needs {t.x1 + EDGE_MIN:.3f} um, the cell has {cv.w}")
    for g in n3.gx:
        cv.poly_vline(g, Y_N + POLY_IN, Y_P)

    # A: the pin pad right of MN1's gate; li over to MN2's source
    xa = na.gx[0] + PAD_OFF
    cv.pin("li", "A", *pad(xa, na.gx[0], Y_APAD))
    cv.li_hline(xa, nc.cx[0], Y_A_LI)
    cv.li_vline(nc.cx[0], nc.mid(0), Y_A_LI)

    # VDDL: pad left of the MN2/MP1S gate, mcon and via up to the strap
    xv = nc.gx[0] - PAD_OFF
    pad(xv, nc.gx[0], Y_VPAD)
    cv.mcon(xv, Y_VPAD)
    cv.via(xv, cv.t.strap_center)
    cv.vddl_strap()

    # OUTB: the MN1/MP2S column, met1 under the VDDL pad across to the NB1/PB1 gate;
    # MP1's gate joins PB1's over the pfets
    cv.li_vline(na.cx[0], na.mid(0), hh.mid(0))
    xo = s.gx[1] - 0.20              # 0.14 of met1 clear of the S1 bar's pad
    pad(xo, s.gx[1], Y_OUTBPAD)
    cv.mcon(na.cx[0], M1_OUTB)
    cv.mcon(xo, Y_OUTBPAD)
    hx, hy = (r.mcon_w / 2 + e_ for e_ in r.mcon_m1_enc)
    cv.m1(na.cx[0], M1_OUTB - hy, xo + hx, M1_OUTB + hy)
    cv.m1(xo - hx, M1_OUTB - hy, xo + hx, Y_OUTBPAD)
    for g in (s.gx[0], s.gx[1]):
        cv.poly_vline(g, Y_P + W, Y_BRIDGE + L / 2)
    cv.poly_hline(s.gx[0], s.gx[1], Y_BRIDGE)
    cv.label("li", "OUTB", na.cx[0], M1_OUTB)

    # OUT: the MN2/MP1S column, met1 over the pfets to MP2's gate
    x_out = nc.cx[1]
    cv.li_vline(x_out, nc.mid(1), Y_TOP)
    xg = hh.gx[1] - 0.15             # MP2's OUT pad left of its gate, over the series node
    cv.poly_vline(hh.gx[1], Y_P + W, Y_TOP)
    pad(xg, hh.gx[1], Y_TOP)
    m1_bar(cv, [xg, x_out], Y_TOP)
    cv.label("li", "OUT", x_out, nc.mid(1))

    # P1: MP1's drain to MP1S's source, met1 through the pfets
    m1_bar(cv, [h2.cx[0], s.cx[0]], M1_P1)
    cv.label("li", "P1", h2.cx[0], M1_P1)

    # S1: NB1/PB1 column, met1 over to the NB2/PB2 gate (pad right of it)
    cv.li_vline(nb.cx[1], nb.mid(1), s.mid(2))
    x_s1 = n3.gx[0] + PAD_OFF
    pad(x_s1, n3.gx[0], Y_S1)
    m1_bar(cv, [nb.cx[1], x_s1], Y_S1)
    cv.label("li", "S1", nb.cx[1], Y_S1)

    # S2: NB2's drain, li up to PB2's drain and across to the NB3/PB3 gate pad
    x_s2 = n3.gx[1] - PAD_OFF
    y_s2pad = n3.y0 + max(n3.ws[1:]) + r.polylicon_diff_sp + r.licon_w / 2
    pad(x_s2, n3.gx[1], y_s2pad)
    if nf3 > 1:
        cv.poly_hline(n3.gx[1], n3.gx[-1], y_s2pad)
    en = r.npc_licon_enc + r.licon_w / 2    # one npc over the S1 and S2 pads: no npc.2 gap
    cv.rect("npc", x_s1 - en, min(Y_S1, y_s2pad) - en, x_s2 + en, max(Y_S1, y_s2pad) + en)
    cv.li_vline(n3.cx[0], n3.mid(0), Y_S2LI)
    cv.li_hline(n3.cx[0], x_s2, Y_S2LI)
    cv.li_vline(x_s2, Y_S2LI, y_s2pad)
    cv.li_vline(t.cx[0], Y_S2LI, t.mid(0))
    cv.label("li", "S2", n3.cx[0], Y_S2LI)

    # X: the output columns, the first the pin; more than one joined by li across the
    # middle, over the S2 gates' poly line
    xs = [i for i, net in enumerate(t.terms) if net == "X"]
    for i in xs:
        col = cv.li_vline(t.cx[i], n3.mid(i), t.mid(i))
        if i == xs[0]:
            cv.pin("li", "X", *col)
    if len(xs) > 1:
        cv.li_hline(t.cx[xs[0]], t.cx[xs[-1]], y_s2pad)

    # rails
    for st in (na, nb, n3):
        for x, net in zip(st.cx, st.terms):
            if net == "VGND":
                cv.tie_down(x, st)
    for st in (hh, s, t):
        for i, (x, net) in enumerate(zip(st.cx, st.terms)):
            if net == "VPWR":
                cv.li_vline(x, st.mid(i), cv.h)
    cv.body_pins()


# Why lsclk_lh_2/4 miss issue 5's targets (char/targets.yaml); printed on their datasheets
# beside the measured values.
from .notes import LH_MIN_VDDL_NOTE  # noqa: E402

LSCLK_TARGET_NOTES = {
    "min_vddl_gap": LH_MIN_VDDL_NOTE,
    "clock_pin_cap": (
        "A drives MN1's and MP2S's gates and is also the source of MN2, the complement "
        "device (gate at VDDL) that pulls OUT low when A falls: OUT's charge returns "
        "through the A pin, and that charge is most of the pin's capacitance. The "
        "alternative, a VDDL inverter for the complement, puts a pfet on VDDL's gate drive, "
        "which does not switch at ss -40 C near 0.8 V, and a VDDL nwell island for it does "
        "not fit the hs row beside the VPWR nwell (see ls_hl_1). Missed rather than give "
        "up the 0.8 V minimum."),
    "energy_vs_kit": (
        "at the quoted load the load's own C V^2 is about a third of the cycle's energy; "
        "the rest is the latch (OUT swings to VPWR at low VDDL) and the three-stage "
        "output buffer that balances the edges."),
    "edge_balance": (
        "the edges were balanced for a clock, whose input was high only a few "
        "nanoseconds before it falls; the Liberty now states each edge from a settled "
        "start, and after A has been high that long OUT has crept on up to VPWR through "
        "MP1S (gate at VDDL, barely on), so the latch has more to pull down and the fall is "
        "the slower edge. With a recent previous edge the two are still balanced "
        "(reports/memory.md). Balancing both needs a latch without the slow node."),
    "duty": (
        "the duty error is the rising edge at the low end of VDDL at ss (see the table "
        "above and the plot): there MN1 is in weak inversion and the rise delay grows "
        "several-fold while the falling edge (MN2, then VPWR-only stages) does not. "
        "Within 2 points wherever the table shows it; a user needing a 50 % clock at ss "
        "should keep VDDL where it does."),
}


# Why lsclk_hl_2/4 miss issue 19's targets (char/targets.yaml); printed on their
# datasheets beside the measured values. The schematic study: studies/hl_clock.
LSCLK_HL_TARGET_NOTES = {
    "clock_pin_cap": (
        "A drives three gates, the VPWR input inverter (MN1, MP1) and MU, the nfet "
        "pull-up from VDDL that is X's rising edge at every VDDL, and the A poly line "
        "that joins them across the cell. MP1 is as wide as the edge balance needs (it "
        "sets the falling edge through AB) and MU is the minimum finger (lsclk_hl_4: two). "
        "Taking MU off A leaves the rise to VDDL pfets with only VDDL of gate drive under "
        "reverse body bias, which do not switch at ss -40 C at the low end of VDDL "
        "(studies/hl_clock, the inv2 variants)."),
    "energy_vs_kit": (
        "most of the cycle's energy beyond the load's C V^2 is AB, the one VPWR-swing "
        "node, and most of AB is MP2's gates: MP2, the VDDL pfets that finish X's rise "
        "above where MU stops (VPWR - Vt), sit in the row's VPWR nwell under reverse body "
        "bias and must be wide for the 20-80 % rise to complete within the table's slot "
        "at ss with 100 fF. Narrower MP2 (drawn first) met the energy in the schematic "
        "study but left that Liberty point unmeasurable. Next step: a half latch (MP2 "
        "gated from X through a small VDDL inverter) so that AB carries only MN2."),
    "min_vddl_gap": (
        "everywhere but ss -40 C the cell switches down to the table's lowest VDDL, far "
        "below the hs floor; at ss -40 C the scan stops where X's last 10 % is too slow, "
        "not where the cell stops switching: just under 1 V MU (an nfet from VDDL gated "
        "by A) stops at VPWR - Vt, a little under VDDL, and MP2 (VDDL pfets under reverse "
        "body bias in the VPWR nwell) is near threshold, so X does not reach 90 % of VDDL "
        "within 5 ns; further down MU alone reaches VDDL again. The 50 % points (delay, "
        "duty) are MU's and fast throughout (the duty table). ls_hl_1/2 cross the same "
        "gap with four times the pull-up width. The half latch of the energy note would "
        "close it."),
}
