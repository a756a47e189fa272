"""`make bench-char`: the same arcs (every cell, every slew x load point, corner tt)
characterized in one ngspice session, and with one ngspice process per (slew, load)
point, each loading the models again. Prints both times and their ratio."""
import time

from . import conditions, deck, engine


def main(corner="tt"):
    cells = engine.char_cells()
    from ..extract import pex_netlist
    pex = {x: pex_netlist(x) for x in cells}
    t = conditions.table()
    points = [(i, j) for i in range(len(t["slews"])) for j in range(len(t["loads"]))]
    t0 = time.monotonic()
    engine._run_ngspice(deck.render(corner, cells, pex, extras=False), f"bench_{corner}_session")
    one = time.monotonic() - t0
    t0 = time.monotonic()
    for i, j in points:
        engine._run_ngspice(deck.render(corner, cells, pex, points=[(i, j)], extras=False),
                            f"bench_{corner}_{i}_{j}")
    many = time.monotonic() - t0
    print(f"{len(points)} slew x load points of {len(cells)} cell(s) at {corner}: "
          f"one session {one:.1f} s, one process per point {many:.1f} s, "
          f"ratio {many / one:.1f}")


if __name__ == "__main__":
    main()
