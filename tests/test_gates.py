"""tests/README.md's tables of gates: every test a row names exists, and every row has a
control just inside its limit, one just past it, and one that removes or garbles the
gate's input (a check that cannot run must fail). The reader is checked on planted
tables too (a missing test, a row without one of its controls)."""
import re
from pathlib import Path

import pytest

TESTS = Path(__file__).parent
README = TESTS / "README.md"
COLUMNS = ["gate", "limit", "test", "passes just inside", "fails just past",
           "fails on garbled input"]
CONTROLS = COLUMNS[2:]


def rows(text):
    """[(section, {column: cell})] of every table with the gate columns."""
    out, section, header = [], "", None
    for line in text.splitlines():
        if line.startswith("## "):
            section, header = line[3:].strip(), None
        elif line.startswith("|"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if cells == COLUMNS:
                header = cells
            elif header and not set("".join(cells)) <= set("-: "):
                out.append((section, dict(zip(header, cells))))
        else:
            header = None if not line.strip() else header
    return out


def refs(cell):
    """The `file::test` names of one cell."""
    return [r.strip(" `") for r in re.split(r"<br>|,", cell) if r.strip(" `")]


def problems(text, tests=TESTS):
    out = [f"a gate table headed by other columns: {line.strip()}"
           for line in text.splitlines()
           if line.startswith("| gate |") and
           [c.strip() for c in line.strip().strip("|").split("|")] != COLUMNS]
    defined = {}
    for section, row in rows(text):
        where = f"{section}: {row.get('gate', '?')}"
        for col in CONTROLS:
            names = refs(row.get(col, ""))
            if not names:
                out.append(f"{where}: no {col}")
            for name in names:
                f, _, fn = name.partition("::")
                p = tests / f
                if p not in defined:
                    defined[p] = set(re.findall(r"^def (test_\w+)", p.read_text(), re.M)) \
                        if p.is_file() else set()
                if fn not in defined[p]:
                    out.append(f"{where}: {name} does not exist")
    return out


def test_every_gate_has_both_controls():
    text = README.read_text()
    assert len(rows(text)) >= 20, "tests/README.md lists too few gates"
    assert problems(text) == []


HEAD = "## s\n\n| " + " | ".join(COLUMNS) + " |\n" + "|---" * len(COLUMNS) + "|\n"
GOOD = "| g | 1 | test_gates.py::test_every_gate_has_both_controls | " \
       "test_gates.py::test_planted_tables | test_gates.py::test_planted_tables | " \
       "test_gates.py::test_a_table_of_the_old_columns_is_no_table |\n"


@pytest.mark.parametrize("row, why", [
    (GOOD, None),
    (GOOD.replace("| test_gates.py::test_a_table_of_the_old_columns_is_no_table |\n",
                  "|  |\n"), "no fails on garbled input"),
    (GOOD.replace("| test_gates.py::test_planted_tables | test_gates.py::test_a",
                  "|  | test_gates.py::test_a"), "no fails just past"),
    (GOOD.replace("| test_gates.py::test_planted_tables |", "|  |", 1), "no passes just inside"),
    (GOOD.replace("test_every_gate_has_both_controls", "test_nowhere"), "does not exist"),
    (GOOD.replace("test_gates.py::test_every", "test_nofile.py::test_every"), "does not exist")])
def test_planted_tables(row, why):
    got = problems(HEAD + row)
    assert (got == []) if why is None else (len(got) == 1 and why in got[0]), got


def test_a_table_of_the_old_columns_is_no_table():
    """A table still headed by the five old columns is named, never passed over."""
    old = HEAD.replace(" | fails on garbled input", "").replace("|---|\n", "\n", 1)
    got = problems(old + GOOD)
    assert len(got) == 1 and "headed by other columns" in got[0], got
    assert problems(HEAD + GOOD) == []
