"""Tests of the logic's command-bench entry (logic/bench.py) on its quick Icarus bench.

The reset test passes on the logic as it is; an output left undriven (a dropped driver instance)
is counted as unknown; the planted fault logic_no_reset (both flops without their asynchronous
reset) makes the figure non-zero; a logic file that does not parse makes the entry exit non-zero
without printing the figure. Each case builds in a temporary copy of logic/ (about 1 s each). The
Verilator bench (30 s to build) is run by signoff, with its planted fault; it is not repeated here.
"""

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NO_RESET = os.path.join(ROOT, "tests", "faults", "logic_no_reset.patch")
DRIVER = "    (* dont_touch = \"true\" *) sky130_fd_sc_hd__inv_4 xp2db (.A(g2d),  .Y(p2db));\n"


def run_reset(tmp_path, edit=None, patch=None):
    """Run `logic/bench.py reset` on a copy of logic/ in tmp_path, after edit(text) of the RTL
    or a patch for `patch -p1` from the project's root."""
    shutil.copytree(os.path.join(ROOT, "logic"), tmp_path / "logic",
                    ignore=shutil.ignore_patterns("__pycache__"))
    rtl = tmp_path / "logic" / "sdm_logic.sv"
    if edit:
        rtl.write_text(edit(rtl.read_text()))
    if patch:
        with open(patch) as diff:
            patched = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch"],
                                     cwd=tmp_path, stdin=diff, capture_output=True, text=True)
        assert patched.returncode == 0, patched.stdout + patched.stderr
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(tmp_path / "logic" / "bench.py"), "reset"],
                          cwd=tmp_path, env=env, capture_output=True, text=True)


def figure(out):
    found = re.findall(r"^unknown_outputs = (\d+)$", out, re.M)
    return int(found[0]) if len(found) == 1 else None


def test_reset_passes():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set: the test needs the kit's cell models"
    ran = subprocess.run([sys.executable, "logic/bench.py", "reset"], cwd=ROOT,
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    assert figure(ran.stdout) == 0


def test_undriven_output_counts(tmp_path):
    def drop_driver(text):
        assert DRIVER in text
        return text.replace(DRIVER, "")
    ran = run_reset(tmp_path, drop_driver)
    assert ran.returncode == 0, ran.stderr
    assert figure(ran.stdout) > 0


def test_no_reset_fault_counts(tmp_path):
    ran = run_reset(tmp_path, patch=NO_RESET)
    assert ran.returncode == 0, ran.stderr
    assert figure(ran.stdout) > 0


def test_broken_rtl_gives_no_figure(tmp_path):
    ran = run_reset(tmp_path, lambda text: text.replace("endmodule", "endmodul"))
    assert ran.returncode != 0
    assert "unknown_outputs =" not in ran.stdout


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
