"""Netlist auditor: real netlists pass, planted faults are named, bad input exits 2; the
resistor report's geometry on hand-made layouts and its output on the real cells."""
import re
import shutil
from pathlib import Path

import gdstk
import pytest

from ugdc import audit, cell_name, extract, resistors, tech
from ugdc.errors import UgdcError

GRID = tech.rules().grid          # the manufacturing grid (PDKMaster's, 0.005 um)
CASES = Path(__file__).parent / "cases" / "audit"
_extracted = {}


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """cell -> (lvs, pex): one Magic extraction per cell for the whole session, copied
    (same names) so a concurrent re-extraction into build/ cannot pull them away."""
    def get(cell):
        if cell not in _extracted:
            d = tmp_path_factory.mktemp(cell)
            _extracted[cell] = tuple(Path(shutil.copy(f, d)) for f in extract.extract(cell))
        return _extracted[cell]
    return get


def _case(tmp_path, name):
    """A netlist case (kept as tests/cases/audit/<stem>.<kind>.case, since *.lvs.spice and
    *.pex.spice are build output the repository ignores) under the name the auditor
    reads its kind from: <stem>.<kind>.spice."""
    src = CASES / (name.removesuffix(".spice") + ".case")
    return _copy(tmp_path, src, name=name)


def _copy(tmp_path, src, text=None, name=None):
    dest = tmp_path / (name or src.name)
    dest.write_text(src.read_text() if text is None else text)
    return dest


# ---------------------------------------------------------------- real netlists

def test_real_netlists_pass(cell, netlists, capsys):
    lvs, pex = netlists(cell)
    files = [lvs, pex, extract.cdl(cell)]
    assert audit.main([str(f) for f in files]) == 0, capsys.readouterr().out
    labels, _ = audit.layout_labels(cell)
    assert labels, "the layout must carry labels for the label checks to mean anything"
    for f in files:
        assert audit.audit_file(f, labels) == []


def test_injected_zero_device_is_named(cell, netlists, tmp_path, capsys):
    """A w=0 device injected into a copy of the cell's extracted LVS and PEX netlist (a
    device-less cell's too: injection works in any netlist) is named, and nothing else:
    the rest of the copy is as clean as the netlist it came from."""
    for src in netlists(cell):
        lines = src.read_text().splitlines()
        at = next(i for i, s in enumerate(lines) if s.lower().startswith(".ends"))
        lines.insert(at, "X99 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0u l=0.15")
        bad = _copy(tmp_path, src, "\n".join(lines) + "\n")
        assert audit.main([str(bad)]) == 1
        assert capsys.readouterr().out.splitlines() == [
            f"{bad}:{at + 1}: MOSFET X99 (sky130_fd_pr__nfet_01v8): w=0u is zero"]


def _rename_net(text, old, new):
    return re.sub(rf"(?<=\s){re.escape(old)}(?=[\s.])", new, text)


def test_hash_on_a_layout_labelled_net(netlists, tmp_path, capsys):
    # OUT is an internal net, named only by its layout label
    lvs, _ = netlists("ls_lh_1")
    bad = _copy(tmp_path, lvs, _rename_net(lvs.read_text(), "OUT", "OUT#1"))
    assert audit.main([str(bad)]) == 1
    out = capsys.readouterr().out
    assert re.search(r"labelled net 'OUT#1' \(of X\d+\) carries '#'", out), out
    assert "labelled net 'OUT' is unnamed in the netlist" in out


def test_labelled_net_under_magic_autoname_is_unnamed(netlists, tmp_path, capsys):
    lvs, _ = netlists("ls_lh_1")
    bad = _copy(tmp_path, lvs, _rename_net(lvs.read_text(), "OUTB", "a_246_394#"))
    assert audit.main([str(bad)]) == 1
    subckt_line = next(i for i, s in enumerate(lvs.read_text().splitlines(), 1)
                       if s.startswith(".subckt"))
    assert capsys.readouterr().out.splitlines() == [
        f"{bad}:{subckt_line}: labelled net 'OUTB' is unnamed in the netlist "
        "(no net carries the layout label)"]


def test_pex_with_a_subcircuit_is_rejected(netlists, tmp_path):
    _, pex = netlists("ls_lh_1")
    text = pex.read_text().replace(".ends", "Xsub OUT AN inner\n.ends", 1)
    bad = _copy(tmp_path, pex, text + ".subckt inner a b\nR0 a b 1\n.ends\n")
    msgs = [p.message for p in audit.audit_file(bad)]
    assert "parasitic netlist is hierarchical: Xsub instantiates subckt 'inner'" in msgs
    assert any(m.startswith("parasitic netlist is hierarchical: 2 subckts") for m in msgs)


def test_flattened_netlist_as_lvs_is_rejected(netlists, tmp_path):
    _, pex = netlists("ls_lh_1")
    bad = _copy(tmp_path, pex, name=f"{cell_name('ls_lh_1')}.lvs.spice")
    msgs = [p.message for p in audit.audit_file(bad)]
    assert any(m.startswith("LVS netlist is flattened: R0 is a parasitic element") for m in msgs)
    assert any("split parasitic name" in m for m in msgs)


# ---------------------------------------------------------------- small cases

@pytest.mark.parametrize("case,line,message", [
    ("zero_w_0u.cdl", 3, "MOSFET X1 (sky130_fd_pr__nfet_01v8): w=0u is zero"),
    ("zero_w_0.cdl", 3, "MOSFET M1 (nmos): w=0 is zero"),
    ("zero_W_0.0.cdl", 3, "MOSFET XM1 (sky130_fd_pr__pfet_01v8_hvt): W=0.0 is zero"),
    ("zero_l_0p.cdl", 3, "MOSFET X1 (sky130_fd_pr__nfet_01v8): l=0p is zero"),
    ("zero_w_0.0e-6.cdl", 5, "MOSFET X1 (sky130_fd_pr__special_nfet_01v8): w=0.0e-6 is zero"),
    ("missing_l.cdl", 3, "MOSFET X1 (sky130_fd_pr__nfet_01v8): no l parameter"),
])
def test_zero_or_missing_size(case, line, message, capsys):
    path = CASES / case
    assert [(p.line, p.message) for p in audit.audit_file(path)] == [(line, message)]
    assert audit.main([str(path)]) == 1
    assert capsys.readouterr().out == f"{path}:{line}: {message}\n"


@pytest.mark.parametrize("key", ["w", "l"])
def test_size_one_grid_step_either_side_of_zero(tmp_path, key):
    """The size limit is zero: one grid step above it passes, one below is named (as
    zero is, in tests/cases/audit)."""
    case = (CASES / "zero_w_0u.cdl").read_text()
    assert "w=0u l=0.15" in case
    for v, why in ((f"{GRID}u", None), (f"-{GRID}u", "is negative")):
        size = {"w": "0.42u", "l": "0.15", key: v}
        p = tmp_path / f"{key}{v}.cdl"
        p.write_text(case.replace("w=0u l=0.15", f"w={size['w']} l={size['l']}"))
        got = [q.message for q in audit.audit_file(p)]
        assert got == ([] if why is None else
                       [f"MOSFET X1 (sky130_fd_pr__nfet_01v8): {key}={v} {why}"]), (v, got)


def test_hash_on_port_and_port_split_net(tmp_path):
    msgs = [(p.line, p.message) for p in audit.audit_file(_case(tmp_path, "hash_net.lvs.spice"))]
    assert msgs == [(2, "port 'B#1' of bad carries '#'"),
                    (3, "labelled net 'OUT#0' (of X0) carries '#'"),
                    (4, "labelled net 'OUT#0' (of X1) carries '#'")]


def test_hash_is_an_error_only_on_labelled_nets(tmp_path):
    assert audit.audit_file(_case(tmp_path, "ok_autoname.lvs.spice")) == []
    # the same auto-name is an error once the layout labels that net
    msgs = [p.message for p in audit.audit_file(_case(tmp_path, "ok_autoname.lvs.spice"),
                                                labels=["a_12_34"])]
    assert "labelled net 'a_12_34#' (of X0) carries '#'" in msgs


def test_small_hier_and_flat_cases(tmp_path):
    hier = [p.message for p in audit.audit_file(_case(tmp_path, "hier.pex.spice"))]
    assert hier == ["parasitic netlist is hierarchical: Xinv instantiates subckt 'inv'",
                    "parasitic netlist is hierarchical: 2 subckts (top, inv)"]
    flat = [p.message for p in audit.audit_file(_case(tmp_path, "flat.lvs.spice"))]
    assert flat == ["LVS netlist is flattened: net 'Y.t0' of X0 is a split parasitic name (3 in all)",
                    "LVS netlist is flattened: R0 is a parasitic element (2 R/C/L in all)",
                    "LVS netlist is flattened: 'inv1/Y' is a flattened instance path"]
    # as a schematic the same file only gets the size and port checks, which it passes
    assert audit.audit_file(_copy(tmp_path, CASES / "flat.lvs.case", name="flat.cdl")) == []


@pytest.mark.parametrize("text,value", [
    ("0u", 0.0), ("0", 0.0), ("0.0", 0.0), ("0p", 0.0), ("0.0e-6", 0.0), ("0.42", 0.42),
    ("150n", 150e-9), ("1.5MEG", 1.5e6), ("2mil", 50.8e-6), ("10pF", 10e-12), ("3m", 3e-3),
    ("1e3", 1e3), ("{W}", None), ("w", None), ("1.2.3", None)])
def test_spice_number(text, value):
    v = audit.spice_number(text)
    assert (v is None and value is None) or v == pytest.approx(value)


# ---------------------------------------------------------------- bad input

def _one_line_error(capsys, *want):
    io = capsys.readouterr()
    assert io.out == ""
    lines = io.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ugdc audit: error: "), io.err
    assert "Traceback" not in io.err
    for w in want:
        assert w in lines[0]


def test_label_checks_without_their_layout_exit_2(netlists, tmp_path, monkeypatch, capsys):
    """An extracted netlist's label checks read the cell's GDS: with none built, or an
    unreadable one, the audit exits 2 naming it, never passes without them."""
    lvs, _ = netlists("ls_lh_1")
    monkeypatch.setattr(audit.paths, "BUILD", tmp_path / "build")
    assert audit.main([str(lvs)]) == 2
    _one_line_error(capsys, "ls_lh_1: no layout at", "build and extract the cell first")
    gds = tmp_path / "build" / "ls_lh_1" / f"{cell_name('ls_lh_1')}.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"not a GDS")
    assert audit.main([str(lvs)]) == 2
    _one_line_error(capsys, "unreadable GDS")


def test_missing_file_exits_2(tmp_path, capsys):
    assert audit.main([str(tmp_path / "nope.cdl")]) == 2
    _one_line_error(capsys, "nope.cdl: no such file")


def test_unparsable_line_exits_2(capsys):
    assert audit.main([str(CASES / "unparsable.cdl")]) == 2
    _one_line_error(capsys, "unparsable.cdl:3: unparsable line: '1X0' is not a SPICE element")


def test_empty_netlist_exits_2(capsys):
    assert audit.main([str(CASES / "empty.cdl")]) == 2
    _one_line_error(capsys, "empty netlist")


def test_no_files_and_bad_options_exit_2(capsys):
    assert audit.main([]) == 2
    _one_line_error(capsys, "no netlist files given")
    assert audit.main(["--bogus", str(CASES / "zero_w_0.cdl")]) == 2
    _one_line_error(capsys, "unrecognized arguments: --bogus")
    assert audit.main(["--cell", "no_such_cell", str(CASES / "zero_w_0.cdl")]) == 2
    _one_line_error(capsys, "unknown cell 'no_such_cell'")


@pytest.mark.parametrize("text,want", [
    ("+ w=1\n.subckt a\n.ends\n", "continuation with nothing to continue"),
    (".subckt a x\nX1 x y sub w=\n.ends\n", "bad parameter 'w='"),
    (".subckt a x\nX1 x sky130_fd_pr__nfet_01v8 w=1 l=1\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    ("\x00\xff\xfe", "not a text netlist")])
def test_other_bad_input(tmp_path, text, want):
    p = tmp_path / "bad.cdl"
    p.write_bytes(text.encode("latin-1"))
    with pytest.raises(UgdcError, match=re.escape(want)):
        audit.audit_file(p)


# ---------------------------------------------------------------- resistor report

def _mini_files(tmp_path, shapes, rnodes, resists, devices=(), labels=""):
    """A hand-made GDS, res.ext, .nodes and pex netlist; coordinates in Magic units of
    5 nm (the scale line says so through the tech file's extract lambda). Returns
    (pex, res_ext, gds)."""
    L = tech.layers()
    cell = gdstk.Cell("mini")
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    gds = tmp_path / "mini.gds"
    lib.write_gds(gds)
    lam = resistors.MagicTech().lam
    ext = ["scale 1000 1 %d" % round(0.5 * lam)]       # 0.5 centimicron units
    ext += [f'rnode "{n}" 0 0 {x} {y} 0' for n, (x, y) in rnodes.items()]
    ext += [f'resist "{a}" "{b}" {r}' for a, b, r in resists]
    ext += list(devices)
    res_ext = tmp_path / "mini.res.ext"
    res_ext.write_text("\n".join(ext) + "\n")
    (tmp_path / "mini.nodes").write_text(labels)
    pex = tmp_path / "mini.pex.spice"
    pex.write_text(".subckt mini\n" + "".join(f"R{i} {a} {b} {r}\n"
                                              for i, (a, b, r) in enumerate(resists)) + ".ends\n")
    return pex, res_ext, gds


def _mini_layout(tmp_path, *args, **kw):
    return resistors.resistor_rows(*_mini_files(tmp_path, *args, **kw))


# li1 0.17 wide, ends 1.70 apart: 10 squares
STRAIGHT_LI = ([("li", (0, 0, 0.17, 2.0))], {"N.n0": (17, 20), "N.n1": (17, 360)},
               [("N.n0", "N.n1", 128.0)])


def test_report_squares_of_a_straight_li_run(tmp_path):
    rows = _mini_layout(tmp_path, *STRAIGHT_LI)
    (r,) = rows
    assert (r.layer, round(r.squares, 9)) == ("li1", 10.0)
    assert r.expected == pytest.approx(10 * resistors.MagicTech().sheet("li"))


def test_report_diffusion_flows_across_the_gate_edge(tmp_path):
    # n diffusion 0.28 x 0.80 right of a gate: a terminal on the gate edge and a node
    # 0.14 in and 0.17 up give 0.14 / 0.80 squares, not 0.17 / 0.28
    rows = _mini_layout(
        tmp_path,
        [("difftap", (0.85, 1.97, 1.31, 2.77)), ("poly", (0.88, 1.90, 1.03, 2.84)),
         ("nsdm", (0.7, 1.8, 1.5, 3.0))],
        {"S.t0": (206, 474), "S.n1": (234, 440)}, [("S.n1", "S.t0", 21.0)],
        devices=['device msubckt sky130_fd_pr__nfet_01v8 176 394 177 395 "B" "G" 30 0 '
                 '"D" 160 0,0 "S.t0" 160 0,0'])
    (r,) = rows
    assert r.layer == "ndiff"
    assert r.squares == pytest.approx(0.14 / 0.80)


def test_report_will_not_guess_between_stacked_layers(tmp_path):
    rows = _mini_layout(tmp_path, [("li", (0, 0, 2.0, 0.17)), ("m1", (0, 0, 2.0, 0.17))],
                        {"N.n0": (10, 17), "N.n1": (300, 17)}, [("N.n0", "N.n1", 1.0)])
    (r,) = rows
    assert (r.layer, r.squares, r.expected) == ("?", None, None)
    assert r.note == "ambiguous: li1/met1"


def test_sheet_resistances_agree_with_magic_resistclasses(netlists):
    # the .ext lists Magic's own sheet values (mohm/sq), written from the same tech file
    netlists("ls_lh_1")
    ext = extract.paths.BUILD / "ls_lh_1" / "ext" / f"{cell_name('ls_lh_1')}.ext"
    line = next(s for s in ext.read_text().splitlines() if s.startswith("resistclasses"))
    classes = {float(v) for v in line.split()[1:]}
    t = resistors.MagicTech()
    for magic_type in ("li", "ndiff", "pdiff", "nsd", "psd", "poly", "m1", "m2", "nwell"):
        assert t.sheet(magic_type) * 1000 in classes, magic_type


def test_resistor_report(cell, netlists, tmp_path):
    netlists(cell)
    first = resistors.write_resistor_report(cell, tmp_path / "a").read_text()
    again = resistors.write_resistor_report(cell, tmp_path / "b").read_text()
    assert first == again
    _, pex = netlists(cell)
    n_r = sum(1 for s in pex.read_text().splitlines() if s[:1] in ("R", "r"))
    rows = [s for s in first.splitlines() if s.startswith("| R")]
    assert len(rows) == n_r
    if n_r == 0:
        assert "No extracted resistors." in first
    t = resistors.MagicTech()
    for row in rows:
        name, _, layer, ohms, sq, exp, ratio, _ = [c.strip() for c in row.strip("|").split("|")]
        if exp != "-":
            sheet = t.sheet(resistors._MAGIC_TYPE[layer])
            assert float(exp) == pytest.approx(float(sq) * sheet, rel=2e-3)
            assert float(ratio) == pytest.approx(float(ohms) / float(exp), rel=2e-2, abs=0.01)


def test_report_has_li_and_diffusion_rows(netlists, tmp_path):
    netlists("ls_lh_1")
    text = resistors.write_resistor_report("ls_lh_1", tmp_path).read_text()
    layers = {r.split("|")[3].strip() for r in text.splitlines() if r.startswith("| R")}
    assert "li1" in layers
    assert layers & {"ndiff", "pdiff", "nsd", "psd"}


GARBLED = [   # (file, its text garbled, or None: the file removed; the error)
    ("mini.res.ext", lambda t: t.split("\n", 1)[1], "no scale line"),
    ("mini.res.ext", lambda t: t.replace("17 360 0", "17"), "unparsable res.ext line"),
    ("mini.res.ext", lambda t: t.replace("128.0", "ohms"), "unparsable res.ext line"),
    ("mini.res.ext", lambda t: t.replace("resist ", "resistor "), "unparsable res.ext line"),
    ("mini.nodes", lambda t: t + "N 17 20\n", "unparsable .nodes line"),
    ("mini.res.ext", None, "mini.res.ext: missing"),
    ("mini.nodes", None, "mini.nodes: missing")]


@pytest.mark.parametrize("name, garble, why", GARBLED)
def test_report_on_a_garbled_extraction_is_an_error(tmp_path, name, garble, why):
    """The straight li1 run of test_report_squares_of_a_straight_li_run with its res.ext or
    .nodes garbled, cut or missing: an error naming the file, never a row without its
    layer."""
    files = _mini_files(tmp_path, *STRAIGHT_LI)
    p = tmp_path / name
    if garble is None:
        p.unlink()
    else:
        text = p.read_text()
        assert garble(text) != text
        p.write_text(garble(text))
    with pytest.raises(UgdcError, match=why) as e:
        resistors.resistor_rows(*files)
    assert "\n" not in str(e.value)
