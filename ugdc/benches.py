"""Test layouts for the DRC decks: a cell between two kit taps, and the abutment array
(every cell beside every cell, flipped and not, rows and their MX twins, kit taps where
the flow puts them, kit hs cells beside every cell). Each layout is written to a folder
of its own, build/drc/<name>/<name>.gds (top cell <name>), so that no two deck runs
share a working folder; never committed."""
from functools import lru_cache

import gdstk

from . import paths, template
from .fsio import GDS_TIMESTAMP, atomic

KIT_TAP = "sky130_fd_sc_hs__tapvpwrvgnd_1"
KIT_MIX = ("sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hs__dfxtp_1")


@lru_cache(maxsize=None)
def kit_lib():
    return gdstk.read_gds(str(paths.kit_file(template.load().source["gds"])))


def _kit_cell(name):
    for c in kit_lib().cells:
        if c.name == name:
            return c
    raise KeyError(name)


def _own(cell):
    from .extract import gds      # drawn again only when its sources changed
    lib = gdstk.read_gds(str(gds(cell)))
    return lib.top_level()[0]


def layout_path(name: str):
    """Where the test layout <name> is written: a folder of its own under build/drc/."""
    return paths.BUILD / "drc" / name / f"{name}.gds"


def _write(top, name, folder=None):
    """top and every cell under it to layout_path(name), or to folder/<name>/<name>.gds."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    out = layout_path(name) if folder is None else folder / name / f"{name}.gds"
    with atomic(out, keep_if_same=True) as tmp:    # unchanged: the DRC results stand
        lib.write_gds(tmp, timestamp=GDS_TIMESTAMP)
    return out


TAPCELL_DISTANCE = 14.0   # um: the sky130hs platform's `tapcell -distance 14`


def tap_run() -> float:
    """The longest run of cells between two taps of a row, as the flow's tapcell lays
    them: the distance rounded down to whole sites, and a row's taps two distances apart
    (a checkerboard: the next row's taps sit half-way between; the routed blocks' DEF
    shows it). The rows at a block's top and bottom edge get twice as many; the array's
    rows are laid as rows inside a block. Magic's drc(full) holds the array to the
    latch-up rules this spacing is for (LU.2/LU.3: diffusion within 15 um of a tap)."""
    t = template.load()
    sites = int(TAPCELL_DISTANCE / t.site_w + 1e-9)
    return round(2 * sites * t.site_w - _width(_kit_cell(KIT_TAP)), 3)


def _rows(seq, runs_per_row):
    """seq, (cell, flip) in order, laid in rows with a kit tap wherever the run since the
    last tap would pass tap_run() (latch-up rules LU.2/LU.3, as the flow's tapcell step
    puts them); the cell before a tap is placed again after it, so every two cells next
    to each other in seq abut in the layout. A row ends at a tap after runs_per_row runs,
    the next row starting where it ended (a break costs no more than a tap)."""
    tap = (_kit_cell(KIT_TAP), False)
    limit = tap_run()
    runs, run, w = [], [], 0.0
    for p in seq:
        if run and w + _width(p[0]) > limit:
            runs.append(run)
            run, w = [run[-1]], _width(run[-1][0])
            if w + _width(p[0]) > limit:
                raise ValueError(f"{run[0][0].name} and {p[0].name} are wider together "
                                 f"than a row's run between taps ({limit} um)")
        run.append(p)
        w += _width(p[0])
    runs.append(run)
    rows = []
    for k in range(0, len(runs), runs_per_row):
        row = [tap]
        for r in runs[k:k + runs_per_row]:
            row += r + [tap]
        rows.append(row)
    return rows


def _row(top, cells, y, mirror_x, x=0.0):
    """Place (cell, flip_y) in a row from x; a row with mirror_x is MX about y+h."""
    t = template.load()
    for c, flip in cells:
        w = _width(c)
        ox = x + (w if flip else 0)
        rot, xr = 0, False
        if flip and mirror_x:      # MY and MX together is R180
            rot, origin = 3.141592653589793, (ox, y + t.height)
        elif flip:
            xr, rot, origin = True, 3.141592653589793, (ox, y)  # MY = x_reflection + R180
        elif mirror_x:
            xr, origin = True, (x, y + t.height)
        else:
            origin = (x, y)
        top.add(gdstk.Reference(c, origin, rotation=rot, x_reflection=xr))
        x += w
    return x


BOUNDARY = ((235, 4), (236, 0))  # ours (prBoundary) and the kit's hs cells


def _width(c):
    for p in c.polygons:
        if (p.layer, p.datatype) in BOUNDARY:
            (x0, _), (x1, _) = p.bounding_box()
            return round(x1 - x0, 3)
    raise ValueError(f"{c.name} has no boundary shape")


def between_taps(cell):
    tap = _kit_cell(KIT_TAP)
    top = gdstk.Cell(f"drc_taps_{cell}")
    _row(top, [(tap, False), (_own(cell), False), (tap, False)], 0, False)
    return _write(top, top.name)


APART = 5.0        # um between the layouts of each_between_taps
PER_ROW = 6


def each_between_taps(cells, name, folder=None) -> tuple:
    """Each of cells (gdstk cells) between two kit taps, PER_ROW to a row, APART um from
    each other every way (no two interact): (the GDS, written as _write does, top cell
    name; {cell name: its box between the taps, (x0, y0, x1, y1)})."""
    tap = _kit_cell(KIT_TAP)
    h, tw = template.load().height, _width(tap)
    pitch = max(_width(c) for c in cells) + 2 * tw + APART
    top, boxes = gdstk.Cell(name), {}
    for k, c in enumerate(cells):
        x, y = (k % PER_ROW) * pitch, (k // PER_ROW) * (h + APART)
        _row(top, [(tap, False), (c, False), (tap, False)], y, False, x)
        boxes[c.name] = (x + tw, y, x + tw + _width(c), y + h)
    return _write(top, name, folder), boxes


def edge_pairs(n: int) -> list:
    """Every unordered pair of the 2n edges of n cells, a cell's edge with itself
    included, as an order of placements [(cell index, flip)] in which each two cells next
    to each other touch with one pair, each pair once.

    Edge 2i is cell i's left edge, 2i+1 its right one; a cell placed flipped (MY) shows
    its right edge on the left. With u the edge a row shows on its right, placing cell b
    with its edge y on the left covers {u, y} and the row then shows y's other edge: a
    step u -> y^1 of a directed graph on the edges. Every pair is one step: of the four
    pairs of cells a < b, {La, Lb} and {Ra, Rb} are stepped from a's edges, {Lb, Ra} and
    {Rb, La} from b's; a cell's own three ({L, L}, {R, R}, {L, R}) from its own edges. So
    a cell's two edges are stepped from 2(n - 1) + 3 = 2n + 1 times together, which is
    each edge's number of pairs (2n - 2 with the other cells, one with its cell's other
    edge, its pair with itself twice): an edge is entered as often as its cell's other
    edge is stepped to, which is 2n + 1 less the other edge's steps from it, i.e. as
    often as the edge itself is left. With every
    edge entered as often as left, and every cell stepping to every other, the graph has
    an Euler circuit: one row of n(2n + 1) steps, one placement each (and the first), the
    fewest that can hold that many distinct pairs."""
    steps = {e: [] for e in range(2 * n)}

    def step(u, y):                      # cover {u, y}: place y's cell with y on the left
        steps[u].append((y ^ 1, (y // 2, y % 2 == 1)))
    for a in range(n):
        la, ra = 2 * a, 2 * a + 1
        step(la, la)
        step(ra, ra)
        step(la, ra)
        for b in range(a + 1, n):
            lb, rb = 2 * b, 2 * b + 1
            step(la, lb)
            step(ra, rb)
            step(lb, ra)
            step(rb, la)
    for e in steps:
        steps[e].reverse()               # taken from the end: in the order stated above
    # Hierholzer's circuit from cell 0 unflipped (showing its right edge, 1)
    stack, circuit = [(1, (0, False))], []
    while stack:
        e = stack[-1][0]
        if steps[e]:
            stack.append(steps[e].pop())
        else:
            circuit.append(stack.pop()[1])
    return circuit[::-1]


RUNS_PER_ROW = 8    # runs between taps in one row of the abutment array


def abutment_arrays(cells, name="drc_array", parts=1) -> list:
    """The abutment array of cells, its rows dealt out in order to `parts` layouts (each
    deck run on one is shorter, and they run side by side): build/drc/<name>_<k>/, top
    cell <name>_<k>, or build/drc/<name>/, top cell <name>, when parts is 1.

    What the rows hold: every pair of cell edges once (edge_pairs: each cell beside every
    cell, itself included, on both sides, flipped and not; mirroring a whole pair gives
    the same two edges touching, so that is every distinct abutment), then each cell
    between kit cells (inv_1, the cell, dfxtp_1, the cell MY: its left edge beside both
    of inv_1's, its right beside both of dfxtp_1's). Kit taps stand where the flow puts
    them (_rows: the pair a tap parts is placed again after it). Each row is placed R0
    and again as its MX twin on top, sharing the VPWR rail, and the row pairs are
    stacked sharing VGND, as rows are in a block."""
    inv, dff = (_kit_cell(n) for n in KIT_MIX)
    own = [_own(c) for c in cells]
    seq = [(own[i], flip) for i, flip in edge_pairs(len(own))]
    kit = [(inv, False)]
    for c in own:
        kit += [(c, False), (dff, False), (c, True), (inv, False)]
    rows = _rows(seq, RUNS_PER_ROW) + _rows(kit, RUNS_PER_ROW)
    h = template.load().height
    per_part = -(-len(rows) // parts)
    out = []
    for k in range(parts):
        top = gdstk.Cell(name if parts == 1 else f"{name}_{k}")
        for j, row in enumerate(rows[k * per_part:(k + 1) * per_part]):
            _row(top, row, 2 * j * h, False)
            _row(top, row, (2 * j + 1) * h, True)
        out.append(_write(top, top.name))
    return out
