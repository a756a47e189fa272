"""Drawing shared by the isolation cells (isoand, isoor, isoclk): a diffusion strip whose
gates may differ in width (the step sits in a source/drain region, clear of both gates),
gate contacts in the row's middle band or under the short nfets, and the row numbers
those cells agree on. Only canvas primitives are used; nothing here is cell specific."""
import math
from dataclasses import dataclass, field

from ..canvas import snap

L = 0.15                 # every gate
N_TOP = 1.24             # nfets hang from here: their contacts' li stays 0.17 under a mid pad
P_BOT = 1.86             # pfets stand on this: 0.235 over a mid poly contact, nwell+0.2
Y_MID = 1.535            # gate contacts between the bands (0.21 from ndiff, 0.24 from pdiff)
Y_LOW = 0.485            # gate contacts under an nfet up to 0.48 wide (li 0.235 off the rail)
Y_TOP = 2.70             # li links over the short pfets
PAD = 0.135              # a pad beside its gate: centre this far from the gate line
CONTACT = 0.28           # contacted source/drain between two gates (0.055 + 0.17 + 0.055)
END = 0.265              # diffusion from a strip end to its gate (0.04 + 0.17 + 0.055)
STEP = 0.075             # a width step keeps diff.poly spacing from the narrower gate
# licon enclosure by diffusion (licon.5c, 0.06 one way) on the side away from the band;
# 0.12 on the band side keeps the contact's li 0.17 from a pad in the band
ENC_FAR, ENC_BAND = 0.06, 0.12


@dataclass
class Strip:
    kind: str
    x0: float
    x1: float = 0.0
    gx: list = field(default_factory=list)     # gate centres
    gy: list = field(default_factory=list)     # (y0, y1) of each gate's diffusion
    cx: dict = field(default_factory=dict)     # terminal index -> contact column x
    li: dict = field(default_factory=dict)     # terminal index -> (y0, y1) of its li


def _contacts(cv, x, y0, y1, nmos):
    """A licon column in diffusion y0..y1 and its li; returns the li's y extent."""
    r = cv.r
    lo, hi = (ENC_FAR, ENC_BAND) if nmos else (ENC_BAND, ENC_FAR)
    a, b = y0 + lo, y1 - hi
    n = max(1, int(math.floor((b - a + r.licon_sp) / (r.licon_w + r.licon_sp) + 1e-6)))
    stack = n * r.licon_w + (n - 1) * r.licon_sp
    # the stack hugs the band side: li stays clear of contacts under nfets/over pfets
    ys = snap(b - stack) if nmos else snap(a)
    h = r.licon_w / 2
    for i in range(n):
        yc = ys + i * (r.licon_w + r.licon_sp)
        cv.rect("licon", x - h, yc, x + h, yc + r.licon_w)
    e = r.licon_li_enc[1]
    cv.li(x - h, ys - e, x + h, ys + stack + e)
    return snap(ys - e), snap(ys + stack + e)


def strip(cv, kind, x0, seq) -> Strip:
    """MOSFETs on one diffusion from x0. seq alternates terminals and gates.
    A gate is (net, w[, kind]): nfets hang from N_TOP, pfets stand on P_BOT.
    A terminal is a net (contacted, minimum length), (net, length, side) with its
    contact at side 'left'/'right'/'mid' of a longer region, None (uncontacted, 0.21)
    or a number (uncontacted, that long). Where two gates differ in width the region
    between them steps: at the middle, or (contacted with a side) just beside the contact,
    so the contact sits wholly in its near gate's profile and the step stays far from the
    other gate."""
    r = cv.r
    nmos = kind.startswith("nfet")
    terms, gates = seq[0::2], seq[1::2]
    assert len(terms) == len(gates) + 1, "a strip alternates terminals and gates"
    assert isinstance(terms[0], str) and isinstance(terms[-1], str), "strip ends need contacts"

    def prof(w):
        return (snap(N_TOP - w), N_TOP) if nmos else (P_BOT, snap(P_BOT + w))

    st = Strip(kind, x0)
    regions = []                       # (xa, xb, (y0, y1)) diffusion rectangles
    x = x0
    for i, g in enumerate(gates):
        t = terms[i]
        py = prof(g[1])
        if i == 0:
            gl = x + END
            regions.append((x, gl, py))
            st.cx[0] = snap(x + r.licon_diff_enc[0] + r.licon_w / 2)
        else:
            gr = x
            prev = st.gy[-1]
            if isinstance(t, str) or isinstance(t, tuple):
                net, length, side = (t, CONTACT, "mid") if isinstance(t, str) else t
                gl = gr + length
                cx = {"left": gr + r.contact_gate + r.licon_w / 2,
                      "right": gl - r.contact_gate - r.licon_w / 2,
                      "mid": (gr + gl) / 2}[side]
                # the step clears the contact by the licon's 0.04 enclosure
                enc = r.licon_diff_enc[0] + r.licon_w / 2
                s = {"left": cx + enc, "right": cx - enc, "mid": (gr + gl) / 2}[side]
                st.cx[i] = snap(cx)
            else:
                gl = gr + (t if t is not None else r.poly_sp)
                s = (gr + gl) / 2
            if prev != py:
                # the wider gate's diffusion runs sd_w past it (poly.7), the narrower
                # gate's endcap keeps diff.poly spacing from the step
                wide_left = prev[1] - prev[0] > py[1] - py[0]
                dl, dr = (r.sd_w, STEP) if wide_left else (STEP, r.sd_w)
                assert s - gr >= dl - 1e-9 and gl - s >= dr - 1e-9, "step too near a gate"
            regions.append((gr, s, prev))
            regions.append((s, gl, py))
        gx = snap(gl + L / 2)
        st.gx.append(gx)
        st.gy.append(py)
        regions.append((gl, gl + L, py))
        cv.poly_vline(gx, py[0] - r.gate_ext, py[1] + r.gate_ext, L)
        cv.devices.append((g[2] if len(g) > 2 else kind, snap(g[1]), L, g[0]))
        x = gl + L
    end = x + END
    regions.append((x, end, st.gy[-1]))
    st.cx[len(gates)] = snap(end - r.licon_diff_enc[0] - r.licon_w / 2)
    st.x1 = snap(end)
    for xa, xb, (ya, yb) in regions:
        if xb - xa > 1e-9:
            cv.rect("difftap", xa, ya, xb, yb)
    # contacts: within every profile the licon column overlaps
    h = r.licon_w / 2
    for i, cx in st.cx.items():
        ys = [(ya, yb) for xa, xb, (ya, yb) in regions
              if xa < cx + h - 1e-9 and xb > cx - h + 1e-9]
        st.li[i] = _contacts(cv, cx, max(y[0] for y in ys), min(y[1] for y in ys), nmos)
    return st


def pad(cv, x, y, gate_x=None):
    """A poly contact with a vertical li pad at (x, y), its poly joined to the gate line
    at gate_x (a bridge at the pad's height where they do not already overlap)."""
    cv.polycon(x, y)
    if gate_x is not None:
        ex, ey = cv.r.licon_poly_enc
        h = cv.r.licon_w / 2
        cv.rect("poly", min(x - h - ex, gate_x - L / 2), y - h - ey,
                max(x + h + ex, gate_x + L / 2), y + h + ey)
    h = cv.r.licon_w / 2
    e = cv.r.licon_li_enc[1]
    return (snap(x - h), snap(y - h - e), snap(x + h), snap(y + h + e))


def low_pad(cv, gx, nfet_bottom, x=None):
    """A gate contact under a short nfet (at x, default on the gate line), the gate poly
    run down to it. The nfet must end 0.19 over the contact."""
    assert nfet_bottom >= Y_LOW + 0.085 + 0.19 - 1e-9, "nfet too wide for a contact under it"
    cv.poly_vline(gx, Y_LOW, nfet_bottom)
    return pad(cv, gx if x is None else x, Y_LOW, None if x is None else gx)


def li_path(cv, pts):
    """li wire (minimum width) through the points, axis-parallel segments."""
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if abs(ya - yb) < 1e-9:
            cv.li_hline(xa, xb, ya)
        else:
            assert abs(xa - xb) < 1e-9, "li segments must be axis-parallel"
            cv.li_vline(xa, ya, yb)


def rail_down(cv, x, li):
    """An nfet contact column's li down into the VGND rail."""
    cv.li_vline(x, 0, li[1] - cv.r.li_w / 2)


def rail_up(cv, x, li):
    """A pfet contact column's li up into the VPWR rail."""
    cv.li_vline(x, li[0] + cv.r.li_w / 2, cv.h)


def frame(cv):
    """What every cell of the library carries: the VDDL strap (these cells never use
    VDDL; abutting cells rely on the strap running through) and the body pins."""
    cv.vddl_strap()
    cv.body_pins()


def and_type(cv, a, w, fingers=1):
    """X = a & !SLEEP: SLEEP inverter into SB, NAND2(a, SB) into Y, output inverter.
    w: widths {"ns", "ps" (SLEEP inverter), "nn", "pn" (NAND), "no", "po" (output, per
    finger)}. The NAND's nfets are a (at Y) over SB (at VGND): SB = 0 cuts every path
    from Y to VGND, whatever a is. Floorplan (x0 0.24, 6 sites for one output finger):
      pfets  SB|SLEEP|VPWR|SB*|Y|a|VPWR .......|Y|X(|Y|VPWR)
      nfets  SB|SLEEP|VGND|SB*|.|a|Y    gap   VGND|Y|X(|Y|VGND)    (* gate SB)
    The output nfets need their own diffusion (the nfets' graph has four odd nodes), so
    the pfets' VPWR region before the output gate is as long as that break. Contacts:
    SLEEP and a under their short nfets, SB and the output gate in the middle band."""
    x0 = 0.24
    gap = 0.80                # pfet VPWR region = nfet end + diffusion space + nfet end
    tail_p = [("VPWR", gap, "right"), ("Y", w["po"]), "X"]
    tail_n = ["VGND", ("Y", w["no"]), "X"]
    if fingers == 2:
        tail_p += [("Y", w["po"]), "VPWR"]
        tail_n += [("Y", w["no"]), "VGND"]
    p = strip(cv, "pfet_01v8", x0, ["SB", ("SLEEP", w["ps"]), "VPWR", ("SB", w["pn"]), "Y",
                                    (a, w["pn"])] + tail_p)
    n = strip(cv, "nfet_01v8", x0, ["SB", ("SLEEP", w["ns"]), "VGND", ("SB", w["nn"]), 0.28,
                                    (a, w["nn"]), "Y"])
    g_o = p.gx[3]
    o = strip(cv, "nfet_01v8", g_o - L / 2 - END, tail_n)
    assert p.gx[:3] == n.gx and p.gx[3:] == o.gx
    assert o.x0 - n.x1 >= cv.r.diff_sp - 1e-9
    for g in p.gx:
        cv.poly_vline(g, N_TOP, P_BOT)
    g_s, g_sb, g_a = n.gx

    # SLEEP: under its nfet, pulled left off the VGND column (npc 0.27 from the edge)
    s_pin = low_pad(cv, g_s, N_TOP - w["ns"], x=g_s - 0.125)
    a_pin = low_pad(cv, g_a, N_TOP - w["nn"])
    # SB: the drains' column through the band, across it to SB's contact on its gate
    pad(cv, g_sb, Y_MID)
    xs = n.cx[0]
    cv.li_vline(xs, n.li[0][0] + 0.085, p.li[0][1] - 0.085)
    cv.li_hline(xs, g_sb, Y_MID)
    # Y: nfet drain up through the band (to the output gate's contact) and over the
    # pfets' VPWR region to a link above the NAND pfets, down to their drain
    x_po = g_o - PAD
    pad(cv, x_po, Y_MID, g_o)
    if fingers == 2:
        cv.poly_hline(o.gx[0], o.gx[1], Y_MID)
    xn, xp = n.cx[3], p.cx[2]
    li_path(cv, [(xn, n.li[3][0] + 0.085), (xn, Y_TOP), (xp, Y_TOP), (xp, p.li[2][0] + 0.085)])
    cv.li_hline(xn, x_po, Y_MID)
    # X: the output drains' column, the pin
    xx = o.cx[1]
    cv.li(xx - 0.085, o.li[1][0], xx + 0.085, p.li[4][1])
    cv.pin("li", "X", xx - 0.085, o.li[1][0], xx + 0.085, p.li[4][1])
    cv.pin("li", a, *a_pin)
    cv.pin("li", "SLEEP", *s_pin)

    rail_down(cv, n.cx[1], n.li[1])
    rail_down(cv, o.cx[0], o.li[0])
    rail_up(cv, p.cx[1], p.li[1])
    rail_up(cv, p.cx[3], p.li[3])
    if fingers == 2:
        rail_down(cv, o.cx[2], o.li[2])
        rail_up(cv, p.cx[5], p.li[5])
    frame(cv)
    cv.label("li", "SB", xs, Y_MID)
    cv.label("li", "Y", xn, Y_MID)


def or_type(cv, w, fingers=1):
    """X = A | SLEEP: NOR2(A, SLEEP) into Y, output inverter. w: widths {"nn", "pn"
    (NOR), "no", "po" (output, per finger)}. The NOR's pfets are SLEEP (at VPWR) over A
    (at Y): SLEEP = 1 cuts A's only path from VPWR. Floorplan (A's gate at 0.66, its
    band contact's npc 0.34 from the edge):
      pfets  Y|A|.|SLEEP|VPWR ....|Y|X(|Y|VPWR)
      nfets  VGND|A|Y|SLEEP|VGND..|Y|X(|Y|VGND)
    Contacts: A in the band left of its gate, SLEEP under its short nfet, the output gate
    in the band left of it (the long VGND/VPWR region is its room)."""
    x_a, gap = 0.66, 0.60
    tail_p = [("VPWR", gap, "right"), ("Y", w["po"]), "X"]
    tail_n = [("VGND", gap, "right"), ("Y", w["no"]), "X"]
    if fingers == 2:
        tail_p += [("Y", w["po"]), "VPWR"]
        tail_n += [("Y", w["no"]), "VGND"]
    x0 = x_a - END - L / 2
    p = strip(cv, "pfet_01v8", x0, ["Y", ("A", w["pn"]), 0.28, ("SLEEP", w["pn"])] + tail_p)
    n = strip(cv, "nfet_01v8", x0, ["VGND", ("A", w["nn"]), "Y", ("SLEEP", w["nn"])] + tail_n)
    assert p.gx == n.gx
    for g in n.gx:
        cv.poly_vline(g, N_TOP, P_BOT)
    g_a, g_s, g_o = n.gx[:3]

    a_pin = pad(cv, g_a - PAD, Y_MID, g_a)
    s_pin = low_pad(cv, g_s, N_TOP - w["nn"])
    x_po = g_o - PAD
    pad(cv, x_po, Y_MID, g_o)
    if fingers == 2:
        cv.poly_hline(n.gx[2], n.gx[3], Y_MID)
    # Y: nfet drain up over the pfets' series node to the link above them, down to the
    # pfet drain; across the band to the output gate
    xn, xp = n.cx[1], p.cx[0]
    li_path(cv, [(xn, n.li[1][0] + 0.085), (xn, Y_TOP), (xp, Y_TOP), (xp, p.li[0][0] + 0.085)])
    cv.li_hline(xn, x_po, Y_MID)
    # X: one li column joining the drains, the pin
    xx = n.cx[3]
    cv.li(xx - 0.085, n.li[3][0], xx + 0.085, p.li[3][1])
    cv.pin("li", "X", xx - 0.085, n.li[3][0], xx + 0.085, p.li[3][1])
    cv.pin("li", "A", *a_pin)
    cv.pin("li", "SLEEP", *s_pin)

    rail_down(cv, n.cx[0], n.li[0])
    rail_down(cv, n.cx[2], n.li[2])
    rail_up(cv, p.cx[2], p.li[2])
    if fingers == 2:
        rail_down(cv, n.cx[4], n.li[4])
        rail_up(cv, p.cx[4], p.li[4])
    frame(cv)
    cv.label("li", "Y", xn, Y_MID)


def and_b_type(cv, w, fingers=1, x0=0.135, gap=0.465):
    """X = A & SLEEP_B (active-low enable, no internal inverter): NAND2(A, SLEEP_B) into Y,
    output inverter. w: widths {"nn", "pn" (NAND), "no", "po" (output, per finger)}. The
    NAND's nfets are A (at Y) over SLEEP_B (at VGND): SLEEP_B = 0 cuts A's only path to
    VGND while SLEEP_B's pfet holds Y at VPWR. The dual of or_type; floorplan:
      pfets  VPWR|A|Y|SLEEP_B|VPWR ....|Y|X(|Y|VPWR)
      nfets  Y|A|.|SLEEP_B|VGND .......|Y|X(|Y|VGND)
    A and SLEEP_B contact under their short nfets (A's pulled left of its gate, one npc
    over both), the output gate in the band left of it; Y runs in the band from the nfet
    drain (left end) past the pfet drain column to the output gate. gap (the long
    VGND/VPWR region) >= 0.465 keeps SLEEP_B's licon 0.19 off the output nfet's wider
    diffusion (and the output pad's poly 0.21 off SLEEP_B's gate)."""
    r = cv.r
    tail_p = [("VPWR", gap, "right"), ("Y", w["po"]), "X"]
    tail_n = [("VGND", gap, "right"), ("Y", w["no"]), "X"]
    if fingers == 2:
        tail_p += [("Y", w["po"]), "VPWR"]
        tail_n += [("Y", w["no"]), "VGND"]
    p = strip(cv, "pfet_01v8", x0, ["VPWR", ("A", w["pn"]), "Y", ("SLEEP_B", w["pn"])] + tail_p)
    n = strip(cv, "nfet_01v8", x0, ["Y", ("A", w["nn"]), CONTACT, ("SLEEP_B", w["nn"])] + tail_n)
    assert p.gx == n.gx
    for g in n.gx:
        cv.poly_vline(g, N_TOP, P_BOT)
    g_a, g_s, g_o = n.gx[:3]

    # A and SLEEP_B under their nfets: SLEEP_B's on its gate line, A's poly pad 0.21 off
    # it; their npc joined (no 0.27 gap fits)
    bot = N_TOP - w["nn"]
    xa, xs = g_a - 0.11, g_s
    a_pin = low_pad(cv, g_a, bot, x=xa)
    s_pin = low_pad(cv, g_s, bot)
    e = r.licon_w / 2 + r.npc_licon_enc
    cv.rect("npc", xa, Y_LOW - e, xs, Y_LOW + e)
    x_po = g_o - PAD
    pad(cv, x_po, Y_MID, g_o)
    if fingers == 2:
        cv.poly_hline(n.gx[2], n.gx[3], Y_MID)
    # Y: nfet drain (left end) up into the band, along it to the output gate's pad; the
    # pfet drain column down onto it
    xn, xp = n.cx[0], p.cx[1]
    cv.li_vline(xn, n.li[0][0] + 0.085, Y_MID)
    cv.li_vline(xp, Y_MID, p.li[1][0] + 0.085)
    cv.li_hline(xn, x_po, Y_MID)
    # X: one li column joining the drains, the pin
    xx = n.cx[3]
    cv.li(xx - 0.085, n.li[3][0], xx + 0.085, p.li[3][1])
    cv.pin("li", "X", xx - 0.085, n.li[3][0], xx + 0.085, p.li[3][1])
    cv.pin("li", "A", *a_pin)
    cv.pin("li", "SLEEP_B", *s_pin)

    rail_up(cv, p.cx[0], p.li[0])
    rail_down(cv, n.cx[2], n.li[2])
    rail_up(cv, p.cx[2], p.li[2])
    if fingers == 2:
        rail_down(cv, n.cx[4], n.li[4])
        rail_up(cv, p.cx[4], p.li[4])
    frame(cv)
    cv.label("li", "Y", xp, Y_MID)
