"""No measured figure typed into prose (the specification): measured numbers copied into
docstrings drift from the reports they came from. The cell sources' docstrings, comments and
TARGET_NOTES strings (cells/<cell>/ugdc__<cell>.py, ugdc/cellkit/*.py) and README.md are
scanned for numbers with a unit of delay, transition, capacitance, energy, power, current or
voltage, percentages, "<number> x" ratios and "measured <number>"; a number is allowed only
if it is a stated condition: it equals (in the tables' units) a number of char/corners.yaml,
char/minvddl.yaml, char/powerup.yaml, char/targets.yaml or template/sky130hs.yaml, or, in
volts, the file's own VDDL_MIN constant. Figures belong in the datasheets and
reports/summary.md, which a run writes. Runs in well under a second."""
import ast
import io
import re
import tokenize

import pytest
import yaml

from ugdc import paths

ROOT = paths.REPO
TABLES = ("char/corners.yaml", "char/targets.yaml", "char/minvddl.yaml", "char/powerup.yaml",
          "template/sky130hs.yaml")

_N = r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
NUM = r"(?<![\w.])" + _N
# the factors that bring a value in this unit to the tables' units (ns, pF or fF, V,
# a fraction or percentage points)
UNITS = {"fF": (1.0, 1e-3), "pF": (1.0,), "ns": (1.0,), "ps": (1e-3,), "fJ": (1.0,),
         "pJ": (1.0,), "nW": (1.0,), "pW": (1.0,), "uW": (1.0,), "mW": (1.0,),
         "nA": (1.0,), "pA": (1.0,), "uA": (1.0,), "mA": (1.0,), "mV": (1e-3,),
         "V": (1.0,), "%": (1e-2, 1.0)}
_JOIN = r"(?:\s*(?:\.\.|/|-|,|to)\s*" + _N + r")*"
FIGURE = re.compile(r"(" + NUM + _JOIN + r")\s?(" + "|".join(map(re.escape, UNITS)) +
                    r")(?!\w)")
RATIO = re.compile(r"(" + NUM + r")\s?x(?!\w)(?!\s*[-+]?\d)")     # "0.57x", "0.57 x the"
MEASURED = re.compile(r"\bmeasured\b[^.;:\n]{0,24}?(" + NUM + r")", re.I)


def table_numbers(texts):
    """Every number held in the YAML texts (keys and values, recursively)."""
    out = set()

    def walk(v):
        if isinstance(v, bool):
            return
        if isinstance(v, (int, float)):
            out.add(float(v))
        elif isinstance(v, dict):
            for k, x in v.items():
                walk(k)
                walk(x)
        elif isinstance(v, (list, tuple)):
            for x in v:
                walk(x)
    for t in texts:
        walk(yaml.safe_load(t))
    return out


def _allowed(value, scales, allowed):
    cands = [value * f for f in scales]
    return any(abs(c - a) <= 1e-9 * max(1.0, abs(a)) for c in cands for a in allowed)


def scan_line(line, allowed, volts=()):
    """The typed figures of one line of prose: [(text, why)]."""
    hits = []
    for m in FIGURE.finditer(line):
        unit = m.group(2)
        allow = set(allowed) | (set(volts) if unit == "V" else set())
        for n in re.findall(r"(?<![\d.e])" + _N, m.group(1)):
            if not _allowed(float(n), UNITS[unit], allow):
                hits.append((m.group(0), f"{n} {unit}"))
                break
    for m in RATIO.finditer(line):
        if not _allowed(float(m.group(1)), (1.0,), allowed):
            hits.append((m.group(0), "ratio"))
    for m in MEASURED.finditer(line):
        hits.append((m.group(0), "measured value"))
    return hits


def prose_lines(source):
    """(line number, text) of a Python source's docstrings, bare strings, comments and
    the strings of any *TARGET_NOTES assignment."""
    lines = source.splitlines()
    spans = []
    tree = ast.parse(source)
    for node in ast.walk(tree):
        if isinstance(node, ast.Expr) and isinstance(node.value, ast.Constant) \
                and isinstance(node.value.value, str):
            spans.append((node.lineno, node.end_lineno))
        if isinstance(node, ast.Assign) and any(
                isinstance(t, ast.Name) and t.id.endswith("TARGET_NOTES") for t in node.targets):
            for c in ast.walk(node.value):
                if isinstance(c, ast.Constant) and isinstance(c.value, str):
                    spans.append((c.lineno, c.end_lineno))
    out = {}
    for a, b in spans:
        for k in range(a, b + 1):
            out[k] = lines[k - 1]
    for tok in tokenize.generate_tokens(io.StringIO(source).readline):
        if tok.type == tokenize.COMMENT:
            k = tok.start[0]
            out[k] = (out[k] + " " if k in out else "") + tok.string
    return sorted(out.items())


def markdown_lines(text):
    """(line number, text) of a Markdown file's prose, fenced and indented code left out.
    A fence never closed is an error: it would leave the rest of the file unscanned."""
    out, fenced = [], 0
    for k, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("```"):
            fenced = 0 if fenced else k
            continue
        if fenced or line.startswith("    ") or line.startswith("\t"):
            continue
        out.append((k, line))
    if fenced:
        raise ValueError(f"line {fenced}: a code fence never closed hides the rest of the "
                         "file from the scan")
    return out


def vddl_min(source):
    """The module's VDDL_MIN constant, if it states one."""
    for node in ast.parse(source).body:
        if isinstance(node, ast.Assign) and any(
                isinstance(t, ast.Name) and t.id == "VDDL_MIN" for t in node.targets) \
                and isinstance(node.value, ast.Constant):
            return (float(node.value.value),)
    return ()


def scan_text(text, name, allowed, kind="python"):
    """Every typed figure of a file's text: ["name:line: figure (why)"]."""
    if kind == "python":
        lines, volts = prose_lines(text), vddl_min(text)
    else:
        lines, volts = markdown_lines(text), ()
    return [f"{name}:{k}: {fig!r} ({why})"
            for k, line in lines for fig, why in scan_line(line, allowed, volts)]


@pytest.fixture(scope="module")
def allowed():
    return table_numbers((ROOT / t).read_text() for t in TABLES)


def sources():
    return sorted(ROOT.glob("cells/*/ugdc__*.py")) + sorted(ROOT.glob("ugdc/cellkit/*.py"))


def test_sources_found():
    # 16 cells at the time of writing, and the cellkit modules
    assert len(list(ROOT.glob("cells/*/ugdc__*.py"))) >= 16
    assert len(list(ROOT.glob("ugdc/cellkit/*.py"))) >= 3


def test_cell_sources_have_no_typed_figures(allowed):
    bad = []
    for p in sources():
        bad += scan_text(p.read_text(), str(p.relative_to(ROOT)), allowed)
    assert not bad, "measured figures typed into prose (cite the datasheet or " \
                    "reports/summary.md instead):\n" + "\n".join(bad)


def test_readme_has_no_typed_figures(allowed):
    bad = scan_text((ROOT / "README.md").read_text(), "README.md", allowed, kind="markdown")
    assert not bad, "measured figures typed into README.md:\n" + "\n".join(bad)


# ---- negative and positive controls: the scanner itself --------------------------------

PLANTED = '''"""demo: a shifter.

Post-layout (tt, 0.04 ns, 8 fF): A->X rise 0.172 ns, fall 0.376 ns.
"""
VDDL_MIN = 0.78   # stated lowest VDDL (V)
'''


def test_control_planted_delay_is_caught(allowed, tmp_path):
    f = tmp_path / "ugdc__demo.py"
    f.write_text(PLANTED)
    bad = scan_text(f.read_text(), "ugdc__demo.py", allowed)
    assert bad == ["ugdc__demo.py:3: '0.172 ns' (0.172 ns)",
                   "ugdc__demo.py:3: '0.376 ns' (0.376 ns)"], bad


@pytest.mark.parametrize("line", [
    "energy 75.6 fJ at tt", "0.57 x the kit's", "0.59x in the README",
    "leakage 0.24/0.52 nW", "0.40 nA at tt", "X under 0.25 mV", "A pin 4.3 fF",
    "within +-34 ps", "adds 2.77 ns/pF", "duty 49.6..49.9 %", "switches down to VDDL 0.76 V",
    "VDDL_MIN = 0.78  # measured 0.76 post-layout", "rise 2.7 ns at 0.8 V",
])
def test_control_figures_are_caught(allowed, line):
    assert scan_line(line, allowed), line


@pytest.mark.parametrize("line", [
    "the quoted point: 0.04 ns input slew, 8 fF load", "MP2 2 x 1.00 um, MN1 3 x 1.00",
    "VPWR 1.8 V, VDDL 1.2 V at tt; ss VDDL 1.08 V, VDDL 0.8..1.2 V", "20-80 %",
    "target 0.5 x", "clock pin target 2.0 fF", "NLDM loads 0.5..100 fF, slews 0.01..1.5 ns",
    "a 10 ns slot", "sky130_fd_sc_hs__buf_2", "W/L 0.42/0.15", "about twice the kit's",
])
def test_control_conditions_pass(allowed, line):
    assert not scan_line(line, allowed), scan_line(line, allowed)


def test_control_vddl_min_names_the_constant(allowed):
    src = 'VDDL_MIN = 0.78\n"""stated VDDL_MIN 0.78 V"""\n'
    assert not scan_text(src, "x", allowed)
    assert scan_text(src.replace("0.78 V", "0.76 V"), "x", allowed)


def test_control_a_stated_condition_passes(allowed):
    """Just inside: the quoted slew of char/corners.yaml, as stated."""
    slew = yaml.safe_load((ROOT / "char/corners.yaml").read_text())["slews"][1]
    assert not scan_line(f"the quoted slew, {slew} ns", allowed)


def test_control_one_digit_off_a_stated_condition_is_caught(allowed):
    """Just past: the same number one more significant digit off (a figure that merely
    lies near a stated condition)."""
    slew = yaml.safe_load((ROOT / "char/corners.yaml").read_text())["slews"][1]
    assert scan_line(f"the quoted slew, {slew * 1.001:g} ns", allowed)


def test_control_garbled_input_is_an_error(allowed):
    """What the scan reads, garbled: a Markdown fence never closed (the rest of the file
    would go unscanned), a cell source that does not parse, a table that is no YAML; each
    an error, never a clean scan. Control: the same fence closed scans the figure after
    it."""
    text = "# x\n\n```\ncode 0.172 ns\n\nrise 0.376 ns at tt\n"
    with pytest.raises(ValueError, match="line 3: a code fence never closed"):
        scan_text(text, "README.md", allowed, kind="markdown")
    closed = text.replace("\n\nrise", "\n```\nrise")
    assert scan_text(closed, "README.md", allowed, kind="markdown") == \
        ["README.md:6: '0.376 ns' (0.376 ns)"]
    with pytest.raises(SyntaxError):
        scan_text(PLANTED.replace('"""demo', '"""demo(', 1).replace('\n"""\n', "\n", 1),
                  "ugdc__demo.py", allowed)
    with pytest.raises(yaml.YAMLError):
        table_numbers(["slews: [0.01, 0.04\nloads: 1\n"])
