"""The logic's command benches (signoff/sdm.toml: logic_tb, logic_reset, cic_tb and cic_reset).

    python3 logic/bench.py tb      Verilator bench of logic/sdm_logic.sv around model/sdm_model.sv
                                   (logic/tb/logic_tb.sv); prints failures = N
    python3 logic/bench.py reset   Icarus test with the kit's hd cell models
                                   (logic/tb/logic_reset_tb.sv); prints unknown_outputs = N
    python3 logic/bench.py cic     Verilator bench of the decimator pair logic/cic_iq.sv around two
                                   loop models (logic/tb/cic_tb.sv); prints failures = N, then the
                                   sine record's SNDR of the bitstreams and of the words with the
                                   droop divided out (sdm/cic.py)
    python3 logic/bench.py cic_reset  Icarus test of the decimator pair with the kit's cell models
                                   (logic/tb/cic_reset_tb.sv); prints unknown_outputs = N

The reset test's figure unknown_outputs counts one for each output check that reads x or z, and
also one for each that reads a known value other than the expected one (the phases, rst and rstb
at every check, dout under reset and after a release), so a flop that comes up known but wrong
makes it non-zero too.

Builds through logic/logic.mk into $SIGNOFF_DIR/logic (under signoff; each run builds from its own
sources, a fault's patched copy too) or build/logic, runs the bench from the project's root and
prints what it printed. Exits non-zero, without the figure, when a tool or file is missing, the
build fails, the simulation exits non-zero or its figure line is not there once.
"""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = "tests/cases/model_ideal.params"     # the ideal loop, from the project's root

BENCHES = {
    # name: (tools, make target, command after the build, figure, sources, command after the
    # simulation or None)
    "tb": (["make", "verilator"], "logic-tb-bin",
           lambda b: [os.path.join(b, "logic_tb"), "+params=" + PARAMS], "failures",
           ["logic/sdm_logic.sv", "model/sdm_model.sv", PARAMS], None),
    "reset": (["make", "iverilog", "vvp"], "logic-reset-bin",
              lambda b: ["vvp", "-n", os.path.join(b, "logic_reset.vvp")], "unknown_outputs",
              ["logic/sdm_logic.sv"], None),
    "cic": (["make", "verilator"], "cic-tb-bin",
            lambda b: [os.path.join(b, "cic_tb"), "+params=" + PARAMS,
                       "+bits=" + os.path.join(b, "cic_bits.txt"),
                       "+words=" + os.path.join(b, "cic_words.txt")], "failures",
            ["logic/cic.sv", "logic/cic_iq.sv", "model/sdm_model.sv", PARAMS],
            lambda b: [sys.executable, "sdm/cic.py", os.path.join(b, "cic_bits.txt"),
                       os.path.join(b, "cic_words.txt")]),
    "cic_reset": (["make", "iverilog", "vvp"], "cic-reset-bin",
                  lambda b: ["vvp", "-n", os.path.join(b, "cic_reset.vvp")], "unknown_outputs",
                  ["logic/cic.sv", "logic/cic_iq.sv"], None),
}


def die(msg: str) -> None:
    print(f"logic/bench.py: {msg}", file=sys.stderr)
    sys.exit(1)


def main() -> None:
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        die("usage: python3 logic/bench.py tb|reset|cic|cic_reset")
    tools, target, command, figure, sources, post = BENCHES[sys.argv[1]]
    for tool in tools:
        if shutil.which(tool) is None:
            die(f"{tool} is not on PATH; the bench can't run")
    if sys.argv[1] in ("reset", "cic_reset") and not os.environ.get("PDK_ROOT"):
        die("PDK_ROOT is not set (the kit's hd cell models); the bench can't run")
    for path in sources + ["logic/logic.mk"]:
        if not os.path.isfile(os.path.join(ROOT, path)):
            die(f"{path} is missing; the bench can't run")

    run_dir = os.environ.get("SIGNOFF_DIR")
    build = os.path.join(run_dir, "logic") if run_dir else os.path.join(ROOT, "build", "logic")

    t0 = time.monotonic()
    made = subprocess.run(["make", "--no-print-directory", "-f", "logic/logic.mk",
                           f"LOGIC_BUILD={build}", target],
                          cwd=ROOT, capture_output=True, text=True)
    t_build = time.monotonic() - t0
    if made.returncode != 0:
        sys.stderr.write(made.stdout[-4000:] + made.stderr[-4000:])
        die(f"the build failed (make {target}, exit {made.returncode})")

    t0 = time.monotonic()
    ran = subprocess.run(command(build), cwd=ROOT, capture_output=True, text=True)
    t_run = time.monotonic() - t0
    if ran.returncode != 0:
        sys.stderr.write(ran.stdout[-4000:] + ran.stderr[-4000:])
        die(f"the simulation exited with {ran.returncode}; no figure")
    found = re.findall(rf"^{figure} = (\d+)$", ran.stdout, re.M)
    if len(found) != 1:
        sys.stderr.write(ran.stdout[-4000:] + ran.stderr[-4000:])
        die(f"the simulation did not print `{figure} = N` once; no figure")

    sys.stdout.write(ran.stdout)
    if post:
        after = subprocess.run(post(build), cwd=ROOT, capture_output=True, text=True)
        if after.returncode != 0:
            sys.stderr.write(after.stdout + after.stderr)
            die(f"{' '.join(post(build)[1:2])} failed after the simulation")
        sys.stdout.write(after.stdout)
    print(f"logic/bench.py {sys.argv[1]}: build {t_build:.1f} s, simulation {t_run:.1f} s")


if __name__ == "__main__":
    main()
