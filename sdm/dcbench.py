"""The dc bench (a signoff command bench): bitstream mean of the whole modulator on transistors for
DC inputs of -0.5, +0.25 and +0.5 FS, 256 decisions from the first decision after reset.

It writes one deck a input from the template benches/dc.sp (its includes inlined, its xdc set),
headed by $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and runs the three as parallel single-thread
ngspice runs in $SIGNOFF_DIR/x*/ (finding R9). Prints:
    mean_m050, mean_p025, mean_p050   bitstream means (units of FS)
    err_pos_pct, err_neg_pct          |mean - x| in % FS at x = +0.5 and -0.5 FS
    idd_ua                            average vdd current while converting, IBIAS included (the bench's
                                      IBIAS source draws from vdd), at x = +0.25 FS
Exits non-zero when a run fails or its record can't be read. Model agreement (agree_pct) is added
with the model.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm.record import decisions  # noqa: E402
from sdm.spectrum import RecordError, mean_error_pct  # noqa: E402

INPUTS = {"m050": -0.5, "p025": 0.25, "p050": 0.5}
COUNT = 256
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def inline(path: Path) -> list[str]:
    """The deck's lines with its relative .include files inlined (recursively)."""
    out = []
    for line in path.read_text().splitlines():
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(1).strip("'\"")):
            out += [f"* ---- {m.group(1)}"] + inline(path.parent / m.group(1).strip("'\""))
        else:
            out.append(line)
    return out


def kit_cells(names: set[str]) -> list[str]:
    """The subcircuits of the named sky130_fd_sc_hd cells, from the kit's SPICE (signoff supplies
    only the kit cells that the listed blocks use; the bench's clock buffer is added here)."""
    out, keep = [], False
    for line in KIT_CELLS.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            keep = line.split()[1] in names
        if keep:
            out.append(line)
        if keep and line.lower().startswith(".ends"):
            keep = False
    found = {ln.split()[1] for ln in out if ln.lower().startswith(".subckt")}
    if found != names:
        raise RecordError(f"kit cells not found in {KIT_CELLS}: {sorted(names - found)}")
    return out


def write_deck(run: Path, x: float) -> Path:
    lines = inline(ROOT / "benches" / "dc.sp")
    title, body = lines[0], lines[1:]
    body = [f".param xdc = {x}" if re.match(r"^\.param xdc\s*=", ln) else ln for ln in body]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    have = set(re.findall(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)", netlist.read_text(), re.MULTILINE | re.IGNORECASE))
    used = {w for ln in body if not ln.lstrip().startswith("*")
            for w in re.findall(r"\bsky130_fd_sc_hd__\w+", ln)}
    head = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    head += kit_cells(used - have) if used - have else []
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    deck = run / "dc.sp"
    deck.write_text("\n".join(head + body) + "\n")
    return deck


def idd_of(log: str) -> float:
    m = re.search(r"^idd_vdd_ua = (\S+)", log, re.MULTILINE)
    if not m:
        raise RecordError("the run printed no idd_vdd_ua")
    return float(m.group(1))


def main() -> int:
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    procs = {}
    for name, x in INPUTS.items():
        run = top / f"x{name}"
        deck = write_deck(run, x)
        log = open(run / "run.log", "w")
        procs[name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=run, stdout=log,
                                        stderr=subprocess.STDOUT), run, log)
    failed = []
    for name, (p, run, log) in procs.items():
        rc = p.wait()
        log.close()
        text = (run / "run.log").read_text(errors="replace")
        if rc != 0 or "Transient op" in text or re.search(r"^Error", text, re.MULTILINE):
            failed.append(f"x{name}: ngspice exit {rc}; see {run / 'run.log'}")
    if failed:
        print("error: " + "; ".join(failed), file=sys.stderr)
        return 1
    try:
        bits = {}
        for name in INPUTS:
            bits[name], _, t_rel = decisions(top / f"x{name}" / "dc.txt", vdd, COUNT)
            print(f"mean_{name} = {bits[name].mean():.5f}")
        idd = idd_of((top / "xp025" / "run.log").read_text(errors="replace"))
        print(f"t_release_ns = {t_rel * 1e9:.3f}")
        print(f"err_pos_pct = {mean_error_pct(bits['p050'], 0.5, COUNT):.3f}")
        print(f"err_neg_pct = {mean_error_pct(bits['m050'], -0.5, COUNT):.3f}")
        print(f"idd_ua = {idd:.3f}")
    except RecordError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
