"""A small drawing canvas for one hs-row cell: the row frame comes from the template
table, the design rules from PDKMaster (ugdc.tech). A cell's source module describes
its devices and wires on this canvas; nothing here knows about any particular cell."""
import math
import sys
from dataclasses import dataclass, field

import gdstk

from . import cell_name, tech, template
from .errors import UgdcError

N_IMPL, P_IMPL = "nsdm", "psdm"
PAD_OFF = 0.13      # a gate contact beside its gate: centre this far from the gate line,
                    # its licon clear of the next contact column
RAIL_REACH = 0.2    # a supply column's li runs this far into the strip it ties to a rail
# the strips the canvas draws, and the gates each holds (hvt pfets marked with hvtp)
KINDS = {"nfet_01v8": ("nfet_01v8",), "pfet_01v8": ("pfet_01v8", "pfet_01v8_hvt")}


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def snap(v: float, grid: float = 0.005) -> float:
    return round(round(v / grid) * grid, 4)


@dataclass
class Strip:
    """MOSFETs sharing one diffusion (Canvas.strip/plan). Per terminal i: its net (None
    for an uncontacted series node), contact column x cx[i] (None: no contact), the
    diffusion y range cy[i] its contacts sit in and their li's y range li[i]; per gate j:
    its net gates[j], centre gx[j], length ls[j], width ws[j], diffusion y range gy[j].
    x0..x1, y0..y1 bound the whole diffusion."""
    kind: str
    x0: float
    x1: float = 0.0
    y0: float = 0.0
    y1: float = 0.0
    terms: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    cx: list = field(default_factory=list)
    gx: list = field(default_factory=list)
    ls: list = field(default_factory=list)
    ws: list = field(default_factory=list)
    gy: list = field(default_factory=list)
    gkinds: list = field(default_factory=list)
    cy: list = field(default_factory=list)
    li: list = field(default_factory=list)
    regions: list = field(default_factory=list)   # (xa, xb, (ya, yb)) diffusion pieces
    band: str = None                                # contact stacks pushed "top"/"bottom"

    def mid(self, i: int) -> float:
        """y centre of terminal i's contact column (its diffusion range)."""
        ya, yb = self.cy[i]
        return (ya + yb) / 2


class Canvas:
    def __init__(self, cell: str, sites: int, source: str = None):
        self.t = template.load()
        self.r = tech.rules()
        self.L = tech.layers()
        self.name = cell_name(cell)
        self.sites = sites
        self.w = snap(sites * self.t.site_w)
        self.h = self.t.height
        self.gds = gdstk.Cell(self.name)
        self.patches = {N_IMPL: [], P_IMPL: []}  # opposite-type implant islands in a band
        self.devices = []        # (kind, w, l) per gate: read by tests and datasheets
        self.source = source     # the cell's source file: errors name its line
        self.drawn = []          # (layer, box, source line) of every shape the cell drew
        self.patch_lines = {N_IMPL: [], P_IMPL: []}
        self._framing = False

    # -- primitive shapes ---------------------------------------------------------------
    def _origin(self):
        """The line of the cell's source that drew what is being drawn (None if the
        drawing does not come from it)."""
        f = sys._getframe(2)
        while f is not None:
            if f.f_code.co_filename == self.source:
                return f.f_lineno
            f = f.f_back
        return None

    def _layer(self, name):
        if name not in self.L:
            raise UgdcError(f"no layer '{name}' in the technology")
        return self.L[name]

    def rect(self, layer, x0, y0, x1, y1):
        ln, dt = self._layer(layer)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.gds.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt))
        if not self._framing:
            self.drawn.append((layer, (x0, y0, x1, y1), self._origin()))
        return (x0, y0, x1, y1)

    def li(self, x0, y0, x1, y1):
        return self.rect("li", x0, y0, x1, y1)

    def m1(self, x0, y0, x1, y1):
        return self.rect("m1", x0, y0, x1, y1)

    def li_hline(self, xa, xb, y):
        h = self.r.li_w / 2
        return self.li(min(xa, xb) - h, y - h, max(xa, xb) + h, y + h)

    def li_vline(self, x, ya, yb):
        h = self.r.li_w / 2
        return self.li(x - h, min(ya, yb) - h, x + h, max(ya, yb) + h)

    def li_pad_box(self, x, y, horizontal=False):
        """The box of the li pad over a contact at (x, y) (drawn or not): the licon and
        licon_li_enc along the pad's length (x if horizontal)."""
        h, e = self.r.licon_w / 2, self.r.licon_li_enc[1]
        ex, ey = (e, 0) if horizontal else (0, e)
        return tuple(snap(v) for v in (x - h - ex, y - h - ey, x + h + ex, y + h + ey))

    def _li_pad(self, x, y, horizontal):
        """li over a contact: 0.08 enclosure along the pad's length (x if horizontal)."""
        h, e = self.r.licon_w / 2, self.r.licon_li_enc[1]
        ex, ey = (e, 0) if horizontal else (0, e)
        return self.li(x - h - ex, y - h - ey, x + h + ex, y + h + ey)

    def mcon(self, x, y, horizontal=False):
        """li -> met1 contact centred on (x, y) with a minimum met1 pad."""
        r = self.r
        h = r.mcon_w / 2
        self.rect("mcon", x - h, y - h, x + h, y + h)
        ex, ey = r.mcon_m1_enc
        self._li_pad(x, y, horizontal)
        self.m1(x - h - ex, y - h - ey, x + h + ex, y + h + ey)

    def via(self, x, y):
        """met1 -> met2 via centred on (x, y) with its pads (long side vertical)."""
        r = self.r
        h = r.via_w / 2
        self.rect("via", x - h, y - h, x + h, y + h)
        ex, ey = r.via_m1_enc
        self.m1(x - h - ex, y - h - ey, x + h + ex, y + h + ey)
        ex, ey = r.via_m2_enc
        self.rect("m2", x - h - ex, y - h - ey, x + h + ex, y + h + ey)

    def polycon(self, x, y, horizontal=False):
        """poly contact centred on (x, y): poly pad, licon, npc and an li pad; returns the
        li pad's box (a pin on the contact is drawn on it)."""
        r = self.r
        h = r.licon_w / 2
        self.rect("licon", x - h, y - h, x + h, y + h)
        ex, ey = r.licon_poly_enc
        self.rect("poly", x - h - ex, y - h - ey, x + h + ex, y + h + ey)
        e = r.npc_licon_enc
        self.rect("npc", x - h - e, y - h - e, x + h + e, y + h + e)
        return self._li_pad(x, y, horizontal)

    def gate_pad(self, x, y, gate_x=None, l=None, reach="edge"):
        """A poly contact at (x, y) (polycon) joined to the gate line at gate_x (length
        l) by poly over the pad's height, leaving no slit: reaching the gate line's far
        edge ("edge"), or its centre ("centre"). Returns the li pad's box."""
        box = self.polycon(x, y)
        if gate_x is not None:
            ex, ey = self.r.licon_poly_enc
            h = self.r.licon_w / 2
            if reach == "edge":
                hl = (l or self.r.poly_w) / 2
                self.rect("poly", min(x - h - ex, gate_x - hl), y - h - ey,
                          max(x + h + ex, gate_x + hl), y + h + ey)
            elif reach == "centre":
                self.rect("poly", x, y - h - ey, gate_x, y + h + ey)
            else:
                raise UgdcError(f"gate_pad: reach '{reach}' unknown")
        return box

    def poly_vline(self, x, ya, yb, l=None):
        h = (l or self.r.poly_w) / 2
        return self.rect("poly", x - h, min(ya, yb), x + h, max(ya, yb))

    def poly_hline(self, xa, xb, y):
        h = self.r.poly_w / 2
        return self.rect("poly", min(xa, xb) - h, y - h, max(xa, xb) + h, y + h)

    def _contact_column(self, x, y0, y1, band=None):
        """licons up a diffusion column from y0 to y1 with an li stripe over them; returns
        the li's y range. band None: the stack centred, licon_diff_enc[1] either end;
        band "top"/"bottom": the stack pushed against that end (licon_diff_enc[1] there,
        licon.5c's 0.06 at the other), so the li stays clear of whatever lies beyond the
        other end."""
        r = self.r
        h = r.licon_w / 2
        if band is None:
            ey = r.licon_diff_enc[1]
            lo, hi = y0 + ey, y1 - ey
        else:
            far, near = r.licon_diff_enc_5c, r.licon_diff_enc[1]
            lo, hi = (y0 + far, y1 - near) if band == "top" else (y0 + near, y1 - far)
        n = max(1, int(math.floor((hi - lo + r.licon_sp) / (r.licon_w + r.licon_sp) + 1e-6)))
        stack = n * r.licon_w + (n - 1) * r.licon_sp
        if band is None:
            ys = (lo + hi) / 2 - stack / 2
        else:
            ys = snap(hi - stack) if band == "top" else snap(lo)
        for i in range(n):
            yc = ys + i * (r.licon_w + r.licon_sp)
            self.rect("licon", x - h, yc, x + h, yc + r.licon_w)
        e = r.licon_li_enc[1]
        self.li(x - h, ys - e, x + h, ys + stack + e)
        return snap(ys - e), snap(ys + stack + e)

    # -- devices ------------------------------------------------------------------------
    @property
    def end(self) -> float:
        """Diffusion from a strip's end to its first gate: a contact's licon, its diff
        enclosure and its spacing to the gate (licon.5a, licon.11), at least poly.7."""
        r = self.r
        return max(r.sd_w, r.contact_gate + r.licon_w + r.licon_diff_enc[0])

    @property
    def contacted(self) -> float:
        """The shortest contacted source/drain between two gates (licon.11 either side)."""
        return 2 * self.r.contact_gate + self.r.licon_w

    def first_gate_x0(self, gx, l=None) -> float:
        """x0 of a strip whose first gate (length l) is centred on gx."""
        return snap(gx - self.end - (l or self.r.poly_w) / 2)

    def plan(self, kind, x0, seq, *, y0=None, top=None, w=None, contacts="centred",
             step="gate") -> Strip:
        """Where strip() puts every gate, contact and diffusion piece; nothing drawn.

        seq alternates terminals and gates, starting and ending on a contacted terminal.
        A gate is (net, l[, w][, kind]): w defaults to the strip's w, kind to the strip's
        (a pfet_01v8_hvt gate in a pfet_01v8 strip gets its hvtp). A terminal is a net
        (contacted, the shortest length), (net, length, side) (contacted, that long, its
        contact against the gate on side "left"/"right" or in the "mid"dle), None
        (uncontacted at poly spacing) or a number (uncontacted, that long).
        Vertically each gate's diffusion stands on y0 or hangs from top. Gates of
        different widths step the diffusion between them: step "gate" puts the step
        poly.7's sd_w from the wider gate (a contact there is sized for the narrower
        side), step "contact" puts it just clear of the contact (the contact wholly in
        its own gate's width); an uncontacted node steps in its middle. Either way the
        wider gate keeps sd_w of diffusion and the narrower diff/poly spacing.
        contacts "centred" centres each contact stack in its diffusion; "band" pushes it
        toward the row's gate-contact band (nfets: up, pfets: down)."""
        r = self.r
        if (y0 is None) == (top is None):
            raise UgdcError("a strip stands on y0 or hangs from top (one of them)")
        if kind not in KINDS:
            raise UgdcError(f"strip: kind '{kind}' unknown ({', '.join(KINDS)})")
        if contacts not in ("centred", "band") or step not in ("gate", "contact"):
            raise UgdcError(f"strip: contacts '{contacts}', step '{step}' unknown")
        terms, gates = seq[0::2], seq[1::2]
        if not gates or len(terms) != len(gates) + 1:
            raise UgdcError("a strip alternates terminals and gates, a terminal at each end")
        if not (isinstance(terms[0], str) and isinstance(terms[-1], str)):
            raise UgdcError("a strip's end terminals need contacts (a net name)")
        ex, h = r.licon_diff_enc[0], r.licon_w / 2
        enc = ex + h                      # licon centre to the diffusion it needs
        st = Strip(kind, x0)
        for g in gates:
            net, rest = g[0], list(g[1:])
            gk = rest.pop() if rest and isinstance(rest[-1], str) else kind
            gw = rest[1] if len(rest) > 1 else w
            if not rest or len(rest) > 2 or not all(_number(v) for v in (rest[0], gw)):
                raise UgdcError(f"gate {g}: want (net, l[, w][, kind]), l and w numbers")
            if gk not in KINDS[kind]:
                raise UgdcError(f"gate {g}: kind '{gk}' is not drawn in a {kind} strip")
            if gw < r.min_w - 1e-9 or rest[0] < r.poly_w - 1e-9:
                raise UgdcError(f"gate {net}: W {gw} / L {rest[0]} under the minimum "
                                f"{r.min_w} / {r.poly_w}")
            st.gates.append(net)
            st.ls.append(rest[0])
            st.ws.append(gw)
            st.gkinds.append(gk)
            st.gy.append((snap(top - gw), top) if top is not None else (y0, snap(y0 + gw)))
        bounds = [x0]
        gx = None
        for i, term in enumerate(terms):
            if i == 0:
                cx, gate_left = x0 + ex + h, x0 + self.end
            else:
                gate_right = gx + st.ls[i - 1] / 2
                last = i == len(gates)
                if isinstance(term, str) or isinstance(term, tuple):
                    net, length, side = ((term, self.contacted, "mid") if isinstance(term, str)
                                         else term)
                    if side not in ("left", "right", "mid") or length < self.contacted - 1e-9:
                        raise UgdcError(f"terminal {term}: want (net, length >= "
                                        f"{self.contacted}, left|right|mid)")
                    if last:
                        if length > self.contacted + 1e-9:
                            raise UgdcError(f"end terminal {term}: an end has no length")
                        cx = gate_right + r.contact_gate + h
                    else:
                        gate_left = gate_right + length
                        cx = {"left": gate_right + r.contact_gate + h,
                              "right": gate_left - r.contact_gate - h,
                              "mid": (gate_right + gate_left) / 2}[side]
                    term = net
                else:
                    if last:
                        raise UgdcError("a strip's end terminals need contacts (a net name)")
                    cx = None
                    gate_left = gate_right + (term if term is not None else r.poly_sp)
                    term = None
                if not last:
                    wa, wb = st.ws[i - 1], st.ws[i]
                    if abs(wa - wb) < 1e-9:
                        s = cx if cx is not None else (gate_right + gate_left) / 2
                    else:
                        if cx is None:
                            s = (gate_right + gate_left) / 2
                        elif step == "gate":
                            s = gate_right + r.sd_w if wa > wb else gate_left - r.sd_w
                        else:
                            s = {"left": cx + enc, "right": cx - enc,
                                 "mid": (gate_right + gate_left) / 2}[side]
                        # the wider gate's diffusion runs sd_w past it (poly.7), the
                        # narrower one's endcap keeps diff/poly spacing from the step
                        dl, dr = (r.sd_w, r.diff_poly_sp) if wa > wb else (r.diff_poly_sp, r.sd_w)
                        if s - gate_right < dl - 1e-9 or gate_left - s < dr - 1e-9:
                            raise UgdcError(f"a width step between gates {st.gates[i - 1]} "
                                            f"and {st.gates[i]} needs {dl + dr:.3f} um of "
                                            f"diffusion, has {gate_left - gate_right:.3f}")
                    bounds.append(s)
            st.terms.append(term)
            st.cx.append(None if cx is None else snap(cx))
            if i < len(gates):
                gx = snap(gate_left + st.ls[i] / 2)
                st.gx.append(gx)
        st.x1 = snap(gx + st.ls[-1] / 2 + self.end)
        bounds.append(st.x1)
        for j, py in enumerate(st.gy):      # one piece per run of equal widths
            xa, xb = bounds[j], bounds[j + 1]
            if st.regions and st.regions[-1][2] == py:
                st.regions[-1] = (st.regions[-1][0], xb, py)
            else:
                st.regions.append((xa, xb, py))
        st.y0 = min(y[0] for y in st.gy)
        st.y1 = max(y[1] for y in st.gy)
        # each contact sits in every diffusion piece its licon and enclosure reach
        for cx in st.cx:
            if cx is None:
                st.cy.append(None)
                continue
            ys = [py for xa, xb, py in st.regions
                  if xa < cx + enc - 1e-9 and xb > cx - enc + 1e-9]
            st.cy.append((max(y[0] for y in ys), min(y[1] for y in ys)))
        st.band = None if contacts == "centred" else ("top" if kind.startswith("nfet")
                                                      else "bottom")
        return st

    def strip(self, kind, x0, seq, **kw) -> Strip:
        """MOSFETs sharing one diffusion (the arguments: plan()), drawn: diffusion, gate
        poly with its endcaps, hvtp over hvt gates, contact columns with their li; every
        gate recorded in self.devices."""
        r = self.r
        st = self.plan(kind, x0, seq, **kw)
        for xa, xb, (ya, yb) in st.regions:
            self.rect("difftap", xa, ya, xb, yb)
        for gx, gl, gw, (ya, yb), gk, net in zip(st.gx, st.ls, st.ws, st.gy, st.gkinds,
                                                   st.gates):
            self.poly_vline(gx, ya - r.gate_ext, yb + r.gate_ext, gl)
            self.devices.append((gk, snap(gw), gl, net))
            if gk == "pfet_01v8_hvt":
                e = r.hvtp_pfet_enc
                self.rect("hvtp", gx - gl / 2 - e, ya - e, gx + gl / 2 + e, yb + e)
        for cx, cy in zip(st.cx, st.cy):
            st.li.append(None if cx is None else self._contact_column(cx, *cy, band=st.band))
        return st

    def tie_down(self, x, st: Strip):
        """li from the VGND rail up into column x of strip st (standing on the row)."""
        return self.li_vline(x, 0, st.y0 + RAIL_REACH)

    def tie_up(self, x, st: Strip):
        """li from column x of strip st up into the VPWR rail."""
        return self.li_vline(x, st.y1 - RAIL_REACH, self.h)

    def tap(self, impl, x0, y0, x1, y1, full_width=False):
        """A well/substrate tap: diffusion with a contact column and its own implant
        patch (ptap = psdm in the nsdm band, ntap = nsdm in the psdm band) enclosing it
        by the implant rule, across the whole cell if full_width (no sliver of the
        band's implant left beside it). Returns the contact column's x."""
        r = self.r
        self.rect("tap", x0, y0, x1, y1)      # tap:drawing, as the kit's taps
        xc = snap((x0 + x1) / 2)
        self._contact_column(xc, y0, y1)
        e = r.impl_enc
        patch = (0, y0 - e, self.w, y1 + e) if full_width else (x0 - e, y0 - e, x1 + e, y1 + e)
        self.patches[impl].append(tuple(snap(v) for v in patch))
        self.patch_lines[impl].append(self._origin())
        return xc

    # -- pins -----------------------------------------------------------------------------
    def pin(self, layer, net, x0, y0, x1, y1):
        self.rect(layer + ".pin", x0, y0, x1, y1)
        self.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)

    def label(self, layer, net, x, y):
        """Name an internal net (a label that is not a pin)."""
        ln, dt = self._layer(layer + ".label")
        self.gds.add(gdstk.Label(net, (snap(x), snap(y)), layer=ln, texttype=dt))
        if not self._framing:
            self.drawn.append((layer + ".label " + net, (snap(x), snap(y)) * 2, self._origin()))

    def body_pins(self):
        """The kit's body pins: VPB on the row's nwell, VNB on the substrate, as strips
        under the rails across the cell."""
        t = self.t
        self.pin("nwm", "VPB", 0, t.m1_vpwr[0], self.w, t.height)
        self.pin("pwell", "VNB", 0, 0, self.w, t.m1_vgnd[1])

    def vddl_strap(self):
        """The shared met2 VDDL strap across the whole cell, with its pin."""
        y0, y1 = self.t.strap
        self.rect("m2", 0, y0, self.w, y1)
        self.pin("m2", "VDDL", 0, y0, self.w, y1)

    # -- the row frame (last: it reads what the cell placed) ------------------------------
    def frame(self) -> list:
        """The row frame as (layer, box): boundary, rails, the VPWR nwell with the kit's
        overhang past the cell edges, the implant bands (before patches)."""
        t, w = self.t, self.w
        out = [("prBoundary", (0, 0, w, t.height)), ("areaid_sc", (0, 0, w, t.height))]
        out += [("m1", (0, y0, w, y1)) for y0, y1 in (t.m1_vgnd, t.m1_vpwr)]
        out += [("li", (0, y0, w, y1)) for y0, y1 in (t.li_vgnd, t.li_vpwr)]
        o = t.nwell_overhang
        out.append(("nwm", (-o, t.nwell_bottom, w + o, t.nwell_top)))
        out += [(N_IMPL, (0, t.nsdm[0], w, t.nsdm[1])), (P_IMPL, (0, t.psdm[0], w, t.psdm[1]))]
        return out

    def outside(self) -> list:
        """Every shape or label the cell drew (implant patches included) that is not
        inside the cell boundary, other than where it lies on the row frame's own shapes
        of its layer (a column joining a rail, say): (layer, box, source line)."""
        w, h = self.w, self.t.height
        allowed = {}
        for ly, b in self.frame():
            allowed.setdefault(ly, []).append(gdstk.rectangle(b[:2], b[2:]))
        inside = [gdstk.rectangle((0, 0), (w, h))]
        items = list(self.drawn) + [(impl, p, line) for impl in (N_IMPL, P_IMPL)
                                    for p, line in zip(self.patches[impl],
                                                       self.patch_lines[impl])]
        bad = []
        for ly, b, line in items:
            if ".label" in ly:
                if not (-1e-9 <= b[0] <= w + 1e-9 and -1e-9 <= b[1] <= h + 1e-9):
                    bad.append((ly, b[:2], line))
                continue
            out = gdstk.boolean([gdstk.rectangle(b[:2], b[2:])],
                                inside + allowed.get(ly.removesuffix(".pin"), []), "not")
            if any(p.area() > 1e-9 for p in out):
                bad.append((ly, b, line))
        return bad

    def finish(self) -> gdstk.Cell:
        """Check that nothing the cell drew lies outside its boundary (UgdcError, with
        the source line that drew it, before anything is written), then draw the frame."""
        bad = self.outside()
        if bad:
            ly, b, line = bad[0]
            more = f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""
            e = UgdcError(f"{ly} {tuple(round(v, 3) for v in b)} lies outside the cell "
                          f"boundary (0, 0, {self.w}, {self.t.height}){more}")
            e.line = line
            raise e
        self._framing = True
        frame = self.frame()
        bands = {}
        for ly, (x0, y0, x1, y1) in frame:
            if ly in (N_IMPL, P_IMPL):
                bands[ly] = [gdstk.rectangle((x0, y0), (x1, y1))]
                continue
            self.rect(ly, x0, y0, x1, y1)
            if ly == "m1":
                self.pin("m1", "VGND" if y0 < self.h / 2 else "VPWR", x0, y0, x1, y1)
            if ly == "li":
                yc = (y0 + y1) / 2
                h = self.r.mcon_w / 2
                for k in range(self.sites):
                    xc = (k + 0.5) * self.t.site_w
                    self.rect("mcon", xc - h, yc - h, xc + h, yc + h)
        # implant bands, each less the other type's patches, the patches themselves
        for impl, other in ((N_IMPL, P_IMPL), (P_IMPL, N_IMPL)):
            cut = [gdstk.rectangle(p[:2], p[2:]) for p in self.patches[other]]
            mine = [gdstk.rectangle(p[:2], p[2:]) for p in self.patches[impl]]
            shapes = gdstk.boolean(gdstk.boolean(bands[impl], cut, "not"), mine, "or")
            ln, dt = self.L[impl]
            for p in shapes:
                p.layer, p.datatype = ln, dt
                self.gds.add(p)
        return self.gds
