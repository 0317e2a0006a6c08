"""A logic bench of logic/bench.py run on a copy of logic/, for the tests of the reset tests."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_bench(tmp_path, bench, rtl, edit=None, patch=None):
    """Run `logic/bench.py BENCH` on a copy of logic/ in tmp_path, after edit(text) of the RTL file
    logic/RTL or a patch for `patch -p1` from the project's root."""
    shutil.copytree(os.path.join(ROOT, "logic"), tmp_path / "logic",
                    ignore=shutil.ignore_patterns("__pycache__"))
    path = tmp_path / "logic" / rtl
    if edit:
        path.write_text(edit(path.read_text()))
    if patch:
        with open(patch) as diff:
            patched = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch"],
                                     cwd=tmp_path, stdin=diff, capture_output=True, text=True)
        assert patched.returncode == 0, patched.stdout + patched.stderr
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(tmp_path / "logic" / "bench.py"), bench],
                          cwd=tmp_path, env=env, capture_output=True, text=True)


def unknown_outputs(out):
    """The figure `unknown_outputs = N` printed once, or None."""
    found = re.findall(r"^unknown_outputs = (\d+)$", out, re.M)
    return int(found[0]) if len(found) == 1 else None
