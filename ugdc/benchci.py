"""`make bench-ci`: the CI run as a benchmark. A fresh clone of this checkout's HEAD (with
the reference folder, ../shared, beside it as CI has it) runs `.ci/run` on two cores
(taskset on the first two usable ones) with an empty HOME; tests/conftest.py writes the
time of each stage to reports/ci-times.md here. The figures (the whole run, and the two
blocks' stages) are read into the list of unmet figures against char/targets.yaml
(`flow`); no test judges them. The run's own verdict is printed; a failed run writes its
times too, marked by its exit status."""
import os
import shutil
import subprocess
import sys
import tempfile

from . import paths
from .errors import UgdcError

DEST = paths.REPORTS / "ci-times.md"


def run(dest=DEST) -> int:
    shared = paths.REPO.parent / "shared"
    if not shared.is_dir():
        raise UgdcError(f"{shared} missing: CI has the reference folder beside the checkout")
    cores = sorted(os.sched_getaffinity(0))
    if len(cores) < 2:
        raise UgdcError("bench-ci needs two usable cores")
    top = paths.BUILD / "bench-ci"
    shutil.rmtree(top, ignore_errors=True)
    top.mkdir(parents=True)
    (top / "shared").symlink_to(shared)
    clone = top / paths.REPO.name
    subprocess.run(["git", "clone", "-q", str(paths.REPO), str(clone)], check=True)
    home = tempfile.mkdtemp(prefix="home-", dir=top)
    # the venv's own variables would leak this checkout's interpreter into the clone
    env = {k: v for k, v in os.environ.items()
           if k not in ("VIRTUAL_ENV", "PYTHONPATH", "PYTHONHOME")}
    env.update(HOME=home, UGDC_CI_TIMES=str(dest))
    env["PATH"] = os.pathsep.join(p for p in env.get("PATH", "").split(os.pathsep)
                                  if not p.startswith(str(paths.REPO / ".venv")))
    p = subprocess.run(["taskset", "-c", f"{cores[0]},{cores[1]}", "bash", ".ci/run"],
                       cwd=clone, env=env, stdin=subprocess.DEVNULL)
    print(f"bench-ci: .ci/run exit {p.returncode}; times in {dest}")
    return p.returncode


def main() -> int:
    try:
        return run()
    except UgdcError as e:
        print(f"error: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
