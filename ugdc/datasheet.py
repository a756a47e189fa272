"""One-page datasheets (cells/<cell>/ugdc__<cell>.md with .layout.png and .vddl.png) and
the library index (cells/INDEX.md). Every number comes from a file the flow wrote: the
committed Liberty (tt, ss), reports/figures.json, the cell's CDL and LEF; none is typed."""
import re
import subprocess

from . import cell_name, paths, targets, template
from .cells import all_cells
from .char import conditions
from .char import figures as figs
from .errors import UgdcError
from .libread import parse
from .netlist import logical_lines
from .spec import spec

LOADS_SHOWN = (0, 2, 4)        # load indices of the tables
KIND_WORDS = {"level_shifter_lh": "low-to-high level shifter",
              "level_shifter_hl": "high-to-low level shifter",
              "isolation": "isolation cell", "tap": "well tap carrying the VDDL strap",
              "fill": "filler carrying the VDDL strap"}


def sheet_path(cell, ext="md"):
    return paths.CELLS / cell / f"{cell_name(cell)}.{ext}"


def liberty(corner: str):
    return paths.REPO / "lib" / f"ugdc__{conditions.corner(corner).lib}.lib"


def _cell_group(corner, cell):
    lib = parse(liberty(corner).read_text())
    for g in lib.groups("cell"):
        if g.args and g.args[0] == cell_name(cell):
            return lib, g
    raise UgdcError(f"{cell}: not in {liberty(corner).name}; run make char")


def _template_index(lib, name):
    for g in lib.children:
        if g.kind == "group" and g.args and g.args[0] == name:
            idx = {c.name: [float(v) for v in c.args[0].split(",")]
                   for c in g.children if c.kind == "complex"}
            return idx["index_1"], idx["index_2"]
    raise UgdcError(f"Liberty template {name} missing")


def _number(text, what="leakage value"):
    """A Liberty number; one that does not read is a one-line error, never a guess."""
    try:
        return float(text)
    except (TypeError, ValueError):
        raise UgdcError(f"Liberty: {what} {text!r} does not read as a number") from None


def _table(group):
    vals = [c for c in group.children if c.name == "values"]
    if len(vals) != 1:
        raise UgdcError(f"Liberty line {group.line}: {group.name} has {len(vals)} values "
                        "statements, want one")
    return [[_number(v, f"{group.name} (line {group.line}) entry") for v in row.split(",")]
            for row in vals[0].args]


def _devices(cell):
    rows = []
    for _, line in logical_lines(paths.CELLS / cell / f"{cell_name(cell)}.cdl"):
        f = line.split()
        if f[0][0].upper() == "X":
            p = {k.lower(): v for k, v in (t.split("=") for t in f if "=" in t)}
            nets = [t for t in f[1:] if "=" not in t]
            rows.append((f[0], nets[-1], " ".join(nets[:-1]), p.get("w"), p.get("l")))
    return rows


def _pin_layers(cell):
    lef = sheet_path(cell, "lef").read_text()
    return {m.group(1): m.group(2) for m in
            re.finditer(r"PIN (\w+)\n.*?LAYER (\w+)", lef, re.S)}


def _fmt(x, unit_scale=1.0, nd=3):
    return "-" if x is None else f"{x * unit_scale:.{nd}g}"


def vddl_text(v) -> str:
    """A minimum VDDL; at the sweep's floor it is only a bound: the sweep went no lower."""
    floor = conditions.table()["vddl_sweep"]["floor"]
    return f"<= {_fmt(v)} (sweep floor)" if v is not None and v <= floor else _fmt(v)


def render(cell: str, fig=None) -> str:
    s = spec(cell)
    fig = fig or figs.load()
    t = template.load()
    name = cell_name(cell)
    out = [f"# {name}", ""]
    what = KIND_WORDS.get(s.kind, s.kind)
    func = ", ".join(f"{o} = {e}" for o, e in s.function.items())
    out += [f"{what}{': ' + func if func else ''}. {s.sites} sites, "
            f"{s.sites * t.site_w:.2f} x {t.height} um = {s.area:.2f} um^2.", ""]
    out += [f"![layout]({name}.layout.png)", ""]
    if s.enable_pin:
        out += [f"Isolated while {s.enable_pin} = 1: outputs held at {s.clamp}.", ""]
    layers = _pin_layers(cell)
    out += ["| pin | direction | swings to / supply | layer |", "|---|---|---|---|"]
    for p, d in s.pins.items():
        out.append(f"| {p} | {d.lower()} | {s.domain.get(p, '-')} | {layers.get(p, '-')} |")
    for p in s.supplies:
        where = (f"met2 strap, y = {t.strap_center} um, full width" if p == "VDDL"
                 else layers.get(p, "-"))
        out.append(f"| {p} | supply | - | {where} |")
    out.append("")
    if not s.pins:
        out += ["No logic: the tests check that no supply sources or sinks DC current in "
                "its extracted netlist.", ""]
        out += _device_table(cell)
        return "\n".join(out) + "\n"
    # VDDL range, from the Liberty
    lib_tt, c_tt = _cell_group("tt", cell)
    # the VDDL side's range: the input's for a low-to-high shifter, the output's for hl
    side = "output" if s.kind == "level_shifter_hl" else "input"
    rng = [c for c in c_tt.children if c.name == f"{side}_voltage_range"]
    if rng:
        lo, hi = rng[0].args
        out += [f"Stated VDDL range ({side}): {lo} V to {hi} V (ss: minimum VDDL measured "
                "below).", ""]
    # tables per corner
    for corner in conditions.quoted():
        c = conditions.corner(corner)
        lib, g = _cell_group(corner, cell)
        slews, loads = _template_index(lib, "ugdc_delay_template")
        si = 1
        out += [f"## {corner}: {c.temp} C, VPWR {c.vpwr} V, VDDL {c.vddl} V, "
                f"input transition {slews[si]} ns", ""]
        out += ["| arc | quantity | " + " | ".join(f"{loads[j] * 1000:g} fF" for j in LOADS_SHOWN)
                + " |", "|---|---|" + "---|" * len(LOADS_SHOWN)]
        for pin in g.groups("pin"):
            for tm in pin.groups("timing"):
                arc = f"{tm.attr('related_pin')} -> {pin.args[0]}"
                for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    (tab,) = tm.groups(q)
                    row = _table(tab)[si]
                    out.append(f"| {arc} | {q} (ns) | "
                               + " | ".join(f"{row[j]:.3f}" for j in LOADS_SHOWN) + " |")
                for ip in pin.groups("internal_power"):
                    if ip.attr("related_pin") != tm.attr("related_pin"):
                        continue
                    for q in ("rise_power", "fall_power"):
                        (tab,) = ip.groups(q)
                        row = _table(tab)[si]
                        out.append(f"| {arc} | internal energy {q.split('_')[0]}, "
                                   f"{ip.attr('related_pg_pin')} (fJ) | "
                                   + " | ".join(f"{row[j] * 1000:.2f}" for j in LOADS_SHOWN)
                                   + " |")
        out.append("")
        caps = ", ".join(f"{p.args[0]} {float(p.attr('capacitance')) * 1000:.2f} fF"
                         for p in g.groups("pin") if p.attr("direction") == "input")
        out += [f"Input capacitance: {caps}. Leakage (mean over input states): "
                f"{float(g.attr('cell_leakage_power')):.3g} nW.", ""]
        f = fig[corner]["cells"][cell]
        for o, (lo, hi) in sorted(f.get("swing_V", {}).items()):
            out += [f"Output swing of {o} (stated: 0 to VDDL; operating points): "
                    f"{lo:.3f} V to {hi:.3f} V at VDDL {c.vddl} V.", ""]
        if "min_vddl_V" in f:
            out += [f"Minimum VDDL at {corner}, ideal-source input (outputs at their rails within "
                    f"{conditions.table()['vddl_sweep']['settle_ns']} ns): "
                    f"{vddl_text(f['min_vddl_V'])} V; stated {s.vddl_min} V." if s.vddl_min else
                    f"Minimum VDDL at {corner}, ideal-source input: {vddl_text(f['min_vddl_V'])} V.", ""]
    from .char.vddlreport import reported_section
    sect = reported_section(cell)
    if sect:
        out += ["## Minimum VDDL at every condition beside the hs floor and the device "
                "bound, input driven by an hs inverter (reports/minvddl.md)", ""] + sect + [""]
    from .char import powerup
    sect = reported_section(cell, powerup.REPORT)
    if sect:
        out += ["## Power-up, VDDL ramped from 0 (reports/powerup.md)", ""] + sect + [""]
    if fig["tt"]["cells"][cell]["vs_vddl"]:
        out += [f"![delay and energy vs VDDL]({name}.vddl.png)", ""]
    out += _kit_table(cell, fig)
    out += targets.markdown(cell, fig)
    out += _device_table(cell)
    return "\n".join(out) + "\n"


def _kit_table(cell, fig):
    f0 = fig["tt"]["cells"][cell]
    if not f0.get("kit") and not f0.get("area_ref"):
        return []
    q = fig["tt"]["quote"]
    out = [f"## Beside the kit (both simulated by this flow, same session, input transition "
           f"{q['slew_ns']} ns, load {q['load_pF'] * 1000:g} fF)", "",
           "| corner | cell | area um^2 | input cap fF | rise / fall ns | energy per cycle fJ "
           "| min VDDL V |", "|---|---|---|---|---|---|---|"]
    for corner in conditions.quoted():
        rows = [(cell_name(cell), fig[corner]["cells"][cell])]
        if f0.get("kit"):
            rows.append(("sky130_fd_sc_hd__" + f0["kit"][4:], fig[corner]["kit"][f0["kit"]]))
        for nm, f in rows:
            arc = next(iter(f["arcs"].values()))
            pin = next(iter(f["input_cap_pF"]))
            out.append(f"| {corner} | {nm} | {f['area_um2']:.2f} | "
                       f"{f['input_cap_pF'][pin] * 1000:.2f} ({pin}) | "
                       f"{_fmt(arc['cell_rise_ns'])} / {_fmt(arc['cell_fall_ns'])} | "
                       f"{_fmt(arc['energy_per_cycle_pJ'], 1000, 4)} | {vddl_text(f.get('min_vddl_V'))} |")
    if f0.get("area_ref"):
        out.append(f"\nIn our own row, {f0['area_ref']} is {f0['area_ref_um2']:.2f} um^2.")
    out += ["", "The kit's netlists are schematic (no parasitics); ours are Magic PEX. A kit "
            "cell may be outside its own rated supply range here (see its Liberty); '-' "
            "is a figure it did not reach.", ""]
    return out


def _device_table(cell):
    out = ["## Devices (from the CDL)", "", "| device | model | nets | W um | L um |",
           "|---|---|---|---|---|"]
    out += [f"| {d} | {m} | {n} | {w} | {l} |" for d, m, n, w, l in _devices(cell)]
    return out + [""]


def vddl_plot(cell, fig, dest):
    """Delay (rise, fall) and energy per cycle vs VDDL at tt and ss."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig_, (ax1, ax2) = plt.subplots(1, 2, figsize=(7, 2.6), dpi=80)
    for corner, style in zip(conditions.quoted(), ("-", "--")):
        vs = fig[corner]["cells"][cell]["vs_vddl"]
        v = sorted(vs, key=float)
        arc = next(iter(vs[v[0]]))
        for q, col in (("cell_rise", "C0"), ("cell_fall", "C3")):
            ax1.plot([float(x) for x in v], [vs[x][arc][q] for x in v], style, color=col,
                     marker="o", ms=3, label=f"{q.split('_')[1]} {corner}")
        ax2.plot([float(x) for x in v], [(vs[x][arc]["energy"] or float("nan")) * 1000
                                         for x in v], style, marker="o", ms=3, label=corner)
    ax1.set(xlabel="VDDL (V)", ylabel="delay (ns)", title=arc)
    ax2.set(xlabel="VDDL (V)", ylabel="energy per cycle (fJ)")
    ax1.legend(fontsize=6)
    ax2.legend(fontsize=6)
    fig_.tight_layout()
    fig_.savefig(dest, metadata={"Software": None})
    plt.close(fig_)


def layout_png(cell, dest):
    from .cells import build_gds
    t = template.load()
    gds = build_gds(cell)
    width = 480
    p = subprocess.run([paths.tool("klayout"), "-zz", "-r", str(paths.FLOW / "layout_png.py"),
                        "-rd", f"gds={gds}", "-rd", f"out={dest}", "-rd",
                        f"lyp={paths.kit_file('libs.tech/klayout/tech/sky130A.lyp', 'pdk')}",
                        "-rd", f"width={width}"],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not dest.is_file():
        raise UgdcError(f"{cell}: layout picture failed: {(p.stderr or p.stdout)[-200:]}")


def index(fig=None) -> str:
    fig = fig or figs.load()
    out = ["# ugdc cell index", "",
           "One line per cell; figures at tt (quoted slew and load), minimum VDDL at ss. "
           "Written by `make datasheets`.", "",
           "| cell | what | area um^2 | rise / fall ns (tt) | input cap fF | min VDDL V (ss) |",
           "|---|---|---|---|---|---|"]
    for cell in all_cells():
        s = spec(cell)
        f = fig["tt"]["cells"].get(cell)
        link = f"[{cell}]({cell}/{cell_name(cell)}.md)"
        if f is None:
            out.append(f"| {link} | {KIND_WORDS.get(s.kind, s.kind)} | {s.area:.2f} | - | - | - |")
            continue
        arc = next(iter(f["arcs"].values()))
        cap = max(f["input_cap_pF"].values())
        low = fig["ss"]["cells"][cell].get("min_vddl_V")
        out.append(f"| {link} | {KIND_WORDS.get(s.kind, s.kind)} | {s.area:.2f} | "
                   f"{_fmt(arc['cell_rise_ns'])} / {_fmt(arc['cell_fall_ns'])} | "
                   f"{cap * 1000:.2f} | {vddl_text(low) if s.kind.startswith('level') else '-'} |")
    return "\n".join(out) + "\n"


def write_all(pictures=True):
    fig = figs.load()
    written = []
    for cell in all_cells():
        md = sheet_path(cell)
        md.write_text(render(cell, fig))
        written.append(md)
        if pictures:
            layout_png(cell, sheet_path(cell, "layout.png"))
            if spec(cell).pins and fig["tt"]["cells"][cell]["vs_vddl"]:
                vddl_plot(cell, fig, sheet_path(cell, "vddl.png"))
    idx = paths.CELLS / "INDEX.md"
    idx.write_text(index(fig))
    return written + [idx]
