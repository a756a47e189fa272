"""Deliberate test bugs (tests/patches/*.patch) and the one applier every test uses.

A patch is a unified diff against files of the checkout, after lines that say it is a
deliberate test bug, which test plants it and what it breaks. It is applied to a copy,
never to the checkout: apply_patch() to a text the test holds (a cell's schematic),
package_copy() to a copy of ugdc/ under the test's temporary folder, run by run_copy() in
a process of its own with that copy first on its path and a build folder of its own
(UGDC_BUILD), so a planted run writes nothing under build/. Strict: each hunk's context
and removed lines must match the file exactly where its header says (no fuzz), and its
line counts must be the header's; a patch that no longer fits is an error."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ugdc import paths

HERE = Path(__file__).parent
# the first words of every patch
HEAD = "Deliberate test bug, planted by "
_HUNK = re.compile(r"@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")


def path(name: str) -> Path:
    p = HERE / name
    assert p.is_file(), f"no patch {name} in tests/patches/"
    return p


def all_patches() -> list:
    return sorted(HERE.glob("*.patch"))


def comment(patch: str) -> str:
    """The lines before the diff: what the patch says of itself."""
    return patch[:patch.index("\n--- ") + 1] if "\n--- " in patch else patch


def sections(patch: str) -> dict:
    """{file (relative to the checkout): [(old start, old lines, new lines)]} of a patch,
    every line after its comment read: a line of no file header, hunk header or hunk
    body, or a hunk whose lines disagree with its header's counts, is an error."""
    lines = patch[len(comment(patch)):].splitlines(keepends=True)
    out, k = {}, 0
    assert lines, "no diff in the patch"
    while k < len(lines):
        a, b = lines[k], lines[k + 1] if k + 1 < len(lines) else ""
        ma, mb = re.match(r"--- a/(\S+)", a), re.match(r"\+\+\+ b/(\S+)", b)
        assert ma and mb and ma.group(1) == mb.group(1), f"no file header at {a!r}"
        hunks = out.setdefault(ma.group(1), [])
        k += 2
        while k < len(lines) and lines[k].startswith("@@"):
            m = _HUNK.match(lines[k])
            assert m, f"unparsed hunk header {lines[k]!r}"
            n_old = int(m.group(2) or 1)
            n_new = int(m.group(4) or 1)
            old, new = [], []
            k += 1
            while len(old) < n_old or len(new) < n_new:
                assert k < len(lines), "the patch ends inside a hunk"
                tag, body = lines[k][:1], lines[k][1:]
                assert tag in " -+", f"unparsed hunk line {lines[k]!r}"
                if tag in " -":
                    old.append(body)
                if tag in " +":
                    new.append(body)
                k += 1
            assert (len(old), len(new)) == (n_old, n_new), f"hunk {m.group(0)}: line counts"
            hunks.append((int(m.group(1)), old, new))
        assert hunks, f"no hunk for {ma.group(1)}"
    return out


def _apply(hunks, text: str, where: str) -> str:
    lines = text.splitlines(keepends=True)
    for start, old, new in reversed(hunks):
        at = start - 1 if old else start
        assert lines[at:at + len(old)] == old, f"{where}: hunk at line {start} does not fit"
        lines[at:at + len(old)] = new
    out = "".join(lines)
    assert out != text, f"{where}: the patch changes nothing"
    return out


def apply_patch(patch: str, text: str) -> str:
    """A one-file patch applied to text (that file's content), strictly."""
    (name, hunks), = sections(patch).items()
    return _apply(hunks, text, name)


def package_copy(tmp_path, name: str = None) -> Path:
    """A checkout under tmp_path for a patched run: ugdc/ copied and the patch `name`
    (None: none, the control) applied to the copy; every other top folder linked (the
    cells, tables and flow files the package reads, unchanged), except build/. A patch
    may change files under ugdc/ only. Returns the copy's root."""
    root = Path(tmp_path) / "checkout"
    root.mkdir(parents=True)
    for p in paths.REPO.iterdir():
        if p.name == "ugdc":
            shutil.copytree(p, root / p.name, ignore=shutil.ignore_patterns("__pycache__"))
        elif p.name not in ("build",) and not p.name.startswith("."):
            (root / p.name).symlink_to(p)
    if name:
        for rel, hunks in sections(path(name).read_text()).items():
            assert rel.startswith("ugdc/"), f"{name}: {rel} is outside the package copy"
            f = root / rel
            f.write_text(_apply(hunks, f.read_text(), f"{name}: {rel}"))
    return root


def build_copy(tmp_path, *linked: str) -> Path:
    """A build folder of a patched run under tmp_path, holding links to the named folders
    of build/ (read there: a routed block's results), so everything the run writes lands
    in tmp_path."""
    build = Path(tmp_path) / "build"
    build.mkdir(parents=True, exist_ok=True)
    for rel in linked:
        src = paths.BUILD / rel
        assert src.is_dir(), f"{src} missing: run the flow first"
        (build / rel).parent.mkdir(parents=True, exist_ok=True)
        (build / rel).symlink_to(src)
    return build


MARK = "UGDC-PATCHED-RESULT "


def run_copy(root: Path, build: Path, code: str):
    """Run code (Python that sets `result`, JSON-serializable) in a process of its own
    that imports ugdc from the copy at root and builds into build; returns `result`. The
    process failing, or ugdc imported from elsewhere, is an error."""
    prog = ("import json, ugdc\n"
            f"assert ugdc.__file__.startswith({str(root) + '/'!r}), ugdc.__file__\n"
            + code + f"\nprint({MARK!r} + json.dumps(result))\n")
    env = dict(os.environ, PYTHONPATH=str(root), UGDC_BUILD=str(build))
    p = subprocess.run([sys.executable, "-c", prog], cwd=root, env=env, text=True,
                       capture_output=True, stdin=subprocess.DEVNULL)
    got = [l[len(MARK):] for l in p.stdout.splitlines() if l.startswith(MARK)]
    assert p.returncode == 0 and len(got) == 1, \
        f"the patched run failed (exit {p.returncode}):\n{(p.stdout + p.stderr)[-2000:]}"
    return json.loads(got[0])
