"""No switch in the product plants a fault: every planted bug in our code is a patch file in
tests/patches/, applied by its test to a copy (tests/patches/__init__.py).

What the scan of ugdc/ covers (switch_problems): the parameters that once existed only to
plant faults (SWITCHES) stay gone; no parameter of a product function is named for a plant
or a fault, and no variable, function or class for a plant; no product docstring
describes one of a function's parameters as a plant (a clause naming the parameter, as
`name:`, `name (` or `name =`, that speaks of planting); no script template (a string
constant of several lines that is no docstring, as the Tcl the switches fed) and no
comment in ugdc/ speaks of planting. It does not judge a function whose whole purpose is
a damaged copy of its input data (ugdc.damage): that is no switch in a
check, which reads the copy as it would any input. And every patch: its first lines say
it is a deliberate test bug and which test plants it, that test names the patch, and it
still fits the file it changes."""
import ast
import importlib
import inspect
import io
import re
import tokenize
from pathlib import Path

import pytest

import patches
from ugdc import paths

TESTS = Path(__file__).parent
# (module, function, parameter) that existed only to plant a fault
SWITCHES = [("ugdc.char.deck", "settled_edges", "before"),
            ("ugdc.block.vddl", "vddl_reach", "shift"),
            ("ugdc.upfblock.layout", "dump", "move"),
            ("ugdc.upfblock.layout", "dump", "unvia"),
            ("ugdc.upfblock.layout", "dump", "buffer")]
PLANT = re.compile(r"(?<![a-z])plant", re.I)      # plant(ed, s), ugdc_planted; not implant
FUNCS = (ast.FunctionDef, ast.AsyncFunctionDef)


@pytest.mark.parametrize("module, function, parameter", SWITCHES)
def test_no_listed_switch_exists(module, function, parameter):
    f = getattr(importlib.import_module(module), function)
    assert parameter not in inspect.signature(f).parameters


def _params(fn) -> list:
    a = fn.args
    return [x.arg for x in a.posonlyargs + a.args + a.kwonlyargs + [a.vararg, a.kwarg] if x]


def _describes(clause: str, param: str) -> bool:
    return re.search(rf"(?<![\w.]){re.escape(param)}`?\s*(:|\(|=)", clause) is not None


def switch_problems(source: str, where: str) -> list:
    """What of one product module looks like a switch that plants a fault (the module
    docstring's scope): one line per finding."""
    tree = ast.parse(source)
    out, docs = [], set()
    for node in ast.walk(tree):
        if isinstance(node, FUNCS + (ast.Module, ast.ClassDef)):
            doc = ast.get_docstring(node, clean=False)
            if doc is not None:
                docs.add(id(node.body[0].value))
        if not isinstance(node, FUNCS):
            continue
        for p in _params(node):
            if re.search(r"(?<![a-z])(plant|fault)", p, re.I):     # not default
                out.append(f"{where}: {node.name}() has a parameter {p}")
        clauses = re.split(r"(?<=[.;])\s+", ast.get_docstring(node) or "")
        for p in _params(node):
            for c in clauses:
                if _describes(c, p) and PLANT.search(c):
                    out.append(f"{where}: {node.name}() describes {p} as a plant: {c!r}")
    for node in ast.walk(tree):
        name = node.id if isinstance(node, ast.Name) and isinstance(node.ctx, ast.Store) else \
            getattr(node, "name", None) if isinstance(node, FUNCS + (ast.ClassDef,)) else None
        if name and PLANT.search(name):
            out.append(f"{where}:{node.lineno}: the name {name} speaks of planting")
        if (isinstance(node, ast.Constant) and isinstance(node.value, str)
                and id(node) not in docs and "\n" in node.value and PLANT.search(node.value)):
            out.append(f"{where}:{node.lineno}: a script speaks of planting")
    for tok in tokenize.generate_tokens(io.StringIO(source).readline):
        if tok.type == tokenize.COMMENT and PLANT.search(tok.string):
            out.append(f"{where}:{tok.start[0]}: a comment speaks of planting: {tok.string}")
    return out


def test_no_product_switch_plants_a_fault():
    sources = sorted((paths.REPO / "ugdc").rglob("*.py"))
    assert len(sources) > 30
    found = [p for f in sources
             for p in switch_problems(f.read_text(), str(f.relative_to(paths.REPO)))]
    assert found == [], "\n".join(found)


# the scan on planted sources: the removed switches' forms are found, the rest is not
SWITCH_FORMS = [
    ('def vddl_reach(shift: dict = None):\n    """Reach. shift ({instance: dbu}) moves '
     'instances first, in memory (a planted fault)."""\n', "describes shift"),
    ('def settled_edges(caps, before=None):\n    """Edges. `before` (s): the opposite edge '
     'that long before (the planted fault of a fixed slot)."""\n', "describes before"),
    ('def sta(sdc=None):\n    """STA. sdc: other constraints (a planted fault)."""\n',
     "describes sdc"),
    ("def run(plant=None):\n    pass\n", "parameter plant"),
    ("def run(fault_at=0):\n    pass\n", "parameter fault_at"),
    ("def run(max_fault=0):\n    pass\n", "parameter max_fault"),
    ('TCL = """\nset b [odb::dbInst_create $block $m ugdc_planted_$k]\n"""\n', "a script"),
    ("# Planted faults, in memory before the dump\nX = 1\n", "a comment"),
    ("PLANTED_MOVES = {}\n", "the name PLANTED_MOVES"),
    ("def plant_buffer(net):\n    pass\n", "the name plant_buffer"),
]


@pytest.mark.parametrize("source, what", SWITCH_FORMS)
def test_the_scan_finds_each_switch_form(source, what):
    got = switch_problems(source, "planted.py")
    assert len(got) == 1 and what in got[0], got


@pytest.mark.parametrize("source", [
    'def f(sdc=None):\n    """STA. sdc: the constraints to check (default 6_final.sdc)."""\n',
    'def f(a, b):\n    """A copy with nets a and b exchanged (a planted fault for LVS)."""\n',
    '"""Module. Planted faults of the specification are listed."""\nX = "planted fault"\n',
    "# the implant bands\nX = 1\n",
    'def f(default=None):\n    """default: what is used when nothing is given."""\n'])
def test_the_scan_passes_what_is_no_switch(source):
    """Just inside: a parameter described without planting, a function whose purpose is
    a damaged copy of its data, a docstring or one-line string of the specification's vocabulary,
    an implant."""
    assert switch_problems(source, "ok.py") == []


# ---- the patches ------------------------------------------------------------------------

NAMES = [p.name for p in patches.all_patches()]
HEAD = re.compile(re.escape(patches.HEAD) + r"tests/(test_\w+\.py)::(test_\w+)\b")


def test_patches_exist():
    assert len(NAMES) >= 8, NAMES


@pytest.mark.parametrize("name", NAMES)
def test_every_patch_says_it_is_a_deliberate_test_bug(name):
    """Its first line: 'Deliberate test bug, planted by tests/<file>::<test>', a test that
    exists in a file that names the patch; the comment before the diff is all it says."""
    text = patches.path(name).read_text()
    m = HEAD.match(text)
    assert m, text.splitlines()[0]
    test = (TESTS / m.group(1)).read_text()
    assert re.search(rf"^def {m.group(2)}\(", test, re.M), m.group(0)
    assert name in test, f"tests/{m.group(1)} does not name {name}"
    assert "never into" in patches.comment(text) and patches.sections(text)


@pytest.mark.parametrize("name", NAMES)
def test_every_patch_is_applied_by_a_test(name):
    users = [f.name for f in TESTS.rglob("*.py")
             if f.name != "test_patches.py" and "patches" not in f.parts and name in f.read_text()]
    assert users, f"no test applies {name}"


@pytest.mark.parametrize("name", NAMES)
def test_every_patch_fits_the_checkout(name):
    """Applied, strictly, to the file it changes as the checkout holds it now."""
    for rel, hunks in patches.sections(patches.path(name).read_text()).items():
        src = paths.REPO / rel
        assert patches._apply(hunks, src.read_text(), f"{name}: {rel}") != src.read_text()


# ---- the applier: strict ---------------------------------------------------------------

TEXT = "".join(f"line {k}\n" for k in range(1, 11))
GOOD = ("Deliberate test bug, planted by tests/test_patches.py::test_the_applier_at_its_limits\n"
        "\n--- a/ugdc/x.py\n+++ b/ugdc/x.py\n@@ -4,3 +4,3 @@\n line 4\n-line 5\n+LINE 5\n"
        " line 6\n")


@pytest.mark.parametrize("change, why", [
    ((" line 4\n", " line 3\n"), "does not fit"),             # a context line changed
    (("@@ -4,3 +4,3 @@", "@@ -5,3 +5,3 @@"), "does not fit"),  # one line off
    (("@@ -4,3 +4,3 @@", "@@ -4,4 +4,3 @@"), "ends inside a hunk"),
    ((" line 6\n", " line 6\n! stray\n"), "no file header"),
    (("+LINE 5\n", "+line 5\n"), "changes nothing"),
    (("--- a/ugdc/x.py\n+++ b/ugdc/x.py\n", "--- a/ugdc/x.py\n+++ b/ugdc/y.py\n"),
     "no file header")])
def test_the_applier_at_its_limits(change, why):
    """Just inside: the hunk where its header says applies; one context line changed,
    the header one line off, counts that disagree, a stray line, a change of nothing,
    two names for one file: each an error."""
    assert patches.apply_patch(GOOD, TEXT) == TEXT.replace("line 5\n", "LINE 5\n")
    bad = GOOD.replace(*change)
    assert bad != GOOD
    with pytest.raises(AssertionError, match=why):
        patches.apply_patch(bad, TEXT)


def test_a_copy_builds_apart_from_the_checkout(tmp_path):
    """A patched run imports the copy and writes under tmp_path: its REPO is the copy,
    its BUILD the copy's own folder; a patch may change nothing outside the copy of ugdc/."""
    root = patches.package_copy(tmp_path / "a", None)
    build = patches.build_copy(tmp_path / "a")
    got = patches.run_copy(root, build, "from ugdc import paths as p\n"
                           "result = [str(p.REPO), str(p.BUILD), str(p.CELLS.resolve())]")
    assert got == [str(root), str(build), str(paths.CELLS.resolve())]
    with pytest.raises(AssertionError, match="outside the package copy"):
        patches.package_copy(tmp_path / "b", "powerup_lock_ls_lh_1.patch")
