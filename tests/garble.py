"""Helpers of the garbled-input tests (a check that cannot run must fail): a PATH without
one tool."""
import os
from pathlib import Path


def path_without(tool: str, where: Path) -> str:
    """A PATH holding every program of this one but `tool`: links in where/bin (the
    tools share /usr/local/bin, so a folder cannot simply be left out)."""
    b = where / "bin"
    b.mkdir(parents=True, exist_ok=True)
    for d in os.environ.get("PATH", "").split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for f in os.listdir(d):
            if f != tool and not os.path.lexists(b / f):
                (b / f).symlink_to(Path(d) / f)
    return str(b)
