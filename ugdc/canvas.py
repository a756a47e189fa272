"""A small drawing canvas for one hs-row cell: the row frame comes from the template
table, the design rules from PDKMaster (ugdc.tech). A cell's source module describes
its devices and wires on this canvas; nothing here knows about any particular cell."""
import math
from dataclasses import dataclass, field

import gdstk

from . import cell_name, tech, template

N_IMPL, P_IMPL = "nsdm", "psdm"


def snap(v: float, grid: float = 0.005) -> float:
    return round(round(v / grid) * grid, 4)


@dataclass
class Strip:
    """A diffusion strip of MOSFETs in series/parallel: the x of each contact column
    (None where a terminal has no contact) and of each gate, and its extent."""
    kind: str
    x0: float
    x1: float
    y0: float
    y1: float
    terms: list
    gates: list
    cx: list = field(default_factory=list)
    gx: list = field(default_factory=list)


class Canvas:
    def __init__(self, cell: str, sites: int):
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

    # -- primitive shapes ---------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        ln, dt = self.L[layer]
        self.gds.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt))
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

    def _li_pad(self, x, y, horizontal):
        """li over a contact: 0.08 enclosure along the pad's length (x if horizontal)."""
        h, e = self.r.licon_w / 2, self.r.licon_li_enc[1]
        ex, ey = (e, 0) if horizontal else (0, e)
        self.li(x - h - ex, y - h - ey, x + h + ex, y + h + ey)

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
        """poly contact centred on (x, y): poly pad, licon, npc and an li pad."""
        r = self.r
        h = r.licon_w / 2
        self.rect("licon", x - h, y - h, x + h, y + h)
        ex, ey = r.licon_poly_enc
        self.rect("poly", x - h - ex, y - h - ey, x + h + ex, y + h + ey)
        e = r.npc_licon_enc
        self.rect("npc", x - h - e, y - h - e, x + h + e, y + h + e)
        self._li_pad(x, y, horizontal)

    def poly_vline(self, x, ya, yb, l=None):
        h = (l or self.r.poly_w) / 2
        return self.rect("poly", x - h, min(ya, yb), x + h, max(ya, yb))

    def poly_hline(self, xa, xb, y):
        h = self.r.poly_w / 2
        return self.rect("poly", min(xa, xb) - h, y - h, max(xa, xb) + h, y + h)

    def _contact_column(self, x, y0, y1):
        """licons up a diffusion column from y0 to y1 with an li stripe over them."""
        r = self.r
        ey = r.licon_diff_enc[1]
        span = y1 - y0 - 2 * ey
        n = max(1, int(math.floor((span + r.licon_sp) / (r.licon_w + r.licon_sp) + 1e-6)))
        stack = n * r.licon_w + (n - 1) * r.licon_sp
        ys = (y0 + y1) / 2 - stack / 2
        h = r.licon_w / 2
        for i in range(n):
            yc = ys + i * (r.licon_w + r.licon_sp)
            self.rect("licon", x - h, yc, x + h, yc + r.licon_w)
        e = r.licon_li_enc[1]
        self.li(x - h, ys - e, x + h, ys + stack + e)

    # -- devices ------------------------------------------------------------------------
    def strip(self, kind, x0, y0, w, seq) -> Strip:
        """MOSFETs sharing one diffusion, left edge at x0, bottom at y0, width w.
        seq alternates terminals and gates: [net|None|gap, (gate_net, l[, kind]), ...];
        a terminal of None is an uncontacted series node at minimum poly spacing, a number
        one of that length (room for an implant edge between its gates); a gate's own
        kind (e.g. pfet_01v8_hvt in a pfet_01v8 strip) gets its hvtp."""
        r = self.r
        terms, gates = seq[0::2], seq[1::2]
        assert len(terms) == len(gates) + 1, "a strip starts and ends on a terminal"
        assert isinstance(terms[0], str) and isinstance(terms[-1], str), "strip ends need contacts"
        ex = r.licon_diff_enc[0]
        end = max(r.sd_w, r.contact_gate + r.licon_w + ex)
        y1 = snap(y0 + w)
        st = Strip(kind, x0, 0, y0, y1, terms, [g[0] for g in gates])
        x = x0
        for i, term in enumerate(terms):
            if i == 0:
                cx = x + ex + r.licon_w / 2
                gate_left = x + end
            else:
                gate_right = gx + gates[i - 1][1] / 2
                if not isinstance(term, str):
                    cx = None
                    gate_left = gate_right + (term if term is not None else r.poly_sp)
                else:
                    cx = gate_right + r.contact_gate + r.licon_w / 2
                    gate_left = cx + r.licon_w / 2 + r.contact_gate
            cx = None if cx is None else snap(cx)
            st.cx.append(cx)
            if cx is not None:
                self._contact_column(cx, y0, y1)
            if i < len(gates):
                net, gl = gates[i][:2]
                gkind = gates[i][2] if len(gates[i]) > 2 else kind
                gx = snap(gate_left + gl / 2)
                st.gx.append(gx)
                self.poly_vline(gx, y0 - r.gate_ext, y1 + r.gate_ext, gl)
                self.devices.append((gkind, snap(w), gl, net))
                if gkind == "pfet_01v8_hvt":
                    e = r.hvtp_pfet_enc
                    self.rect("hvtp", gx - gl / 2 - e, y0 - e, gx + gl / 2 + e, y1 + e)
        st.x1 = snap(gx + gates[-1][1] / 2 + end)
        self.rect("difftap", x0, y0, st.x1, y1)
        return st

    def tap(self, impl, x0, y0, x1, y1):
        """A well/substrate tap: diffusion with contacts and its own implant patch
        (ptap = psdm in the nsdm band, ntap = nsdm in the psdm band)."""
        r = self.r
        self.rect("difftap", x0, y0, x1, y1)
        self._contact_column(snap((x0 + x1) / 2), y0, y1)
        e = r.impl_enc
        self.patches[impl].append((x0 - e, y0 - e, x1 + e, y1 + e))

    # -- pins -----------------------------------------------------------------------------
    def pin(self, layer, net, x0, y0, x1, y1):
        self.rect(layer + ".pin", x0, y0, x1, y1)
        ln, dt = self.L[layer + ".label"]
        self.gds.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                 layer=ln, texttype=dt))

    def label(self, layer, net, x, y):
        """Name an internal net (a label that is not a pin)."""
        ln, dt = self.L[layer + ".label"]
        self.gds.add(gdstk.Label(net, (snap(x), snap(y)), layer=ln, texttype=dt))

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
    def finish(self) -> gdstk.Cell:
        t, w = self.t, self.w
        self.rect("prBoundary", 0, 0, w, t.height)
        self.rect("areaid_sc", 0, 0, w, t.height)
        for (y0, y1), net in ((t.m1_vgnd, "VGND"), (t.m1_vpwr, "VPWR")):
            self.m1(0, y0, w, y1)
            self.pin("m1", net, 0, y0, w, y1)
        for y0, y1 in (t.li_vgnd, t.li_vpwr):
            self.li(0, y0, w, y1)
            yc = (y0 + y1) / 2
            for k in range(self.sites):
                h = self.r.mcon_w / 2
                xc = (k + 0.5) * t.site_w
                self.rect("mcon", xc - h, yc - h, xc + h, yc + h)
        # the VPWR nwell along the row, with the kit's overhang past the cell edges
        o = t.nwell_overhang
        self.rect("nwm", -o, t.nwell_bottom, w + o, t.nwell_top)
        # implant bands, each less the other type's patches, the patches themselves
        for impl, other, (y0, y1) in ((N_IMPL, P_IMPL, t.nsdm), (P_IMPL, N_IMPL, t.psdm)):
            band = [gdstk.rectangle((0, y0), (w, y1))]
            cut = [gdstk.rectangle(p[:2], p[2:]) for p in self.patches[other]]
            mine = [gdstk.rectangle(p[:2], p[2:]) for p in self.patches[impl]]
            shapes = gdstk.boolean(gdstk.boolean(band, cut, "not"), mine, "or")
            ln, dt = self.L[impl]
            for p in shapes:
                p.layer, p.datatype = ln, dt
                self.gds.add(p)
        return self.gds
