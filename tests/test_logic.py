"""Tests of the logic's command-bench entry (logic/bench.py) on its quick Icarus bench.

The reset test passes on the logic as it is; an output left undriven (a dropped driver instance)
is counted as unknown; the planted fault logic_no_reset (both flops without their asynchronous
reset) makes the figure non-zero; a logic file that does not parse makes the entry exit non-zero
without printing the figure. Each case builds in a temporary copy of logic/ (about 1 s each). The
Verilator bench (30 s to build) is run by signoff, with its planted fault; it is not repeated here.
"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))
from logic_copy import run_bench, unknown_outputs  # noqa: E402
NO_RESET = os.path.join(ROOT, "tests", "faults", "logic_no_reset.patch")
DRIVER = "    (* dont_touch = \"true\" *) sky130_fd_sc_hd__inv_4 xp2db (.A(g2d),  .Y(p2db));\n"


def run_reset(tmp_path, edit=None, patch=None):
    return run_bench(tmp_path, "reset", "sdm_logic.sv", edit, patch)


def test_reset_passes():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set: the test needs the kit's cell models"
    ran = subprocess.run([sys.executable, "logic/bench.py", "reset"], cwd=ROOT,
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    assert unknown_outputs(ran.stdout) == 0


def test_undriven_output_counts(tmp_path):
    def drop_driver(text):
        assert DRIVER in text
        return text.replace(DRIVER, "")
    ran = run_reset(tmp_path, drop_driver)
    assert ran.returncode == 0, ran.stderr
    assert unknown_outputs(ran.stdout) > 0


def test_no_reset_fault_counts(tmp_path):
    ran = run_reset(tmp_path, patch=NO_RESET)
    assert ran.returncode == 0, ran.stderr
    assert unknown_outputs(ran.stdout) > 0


def test_broken_rtl_gives_no_figure(tmp_path):
    ran = run_reset(tmp_path, lambda text: text.replace("endmodule", "endmodul"))
    assert ran.returncode != 0
    assert "unknown_outputs =" not in ran.stdout


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
