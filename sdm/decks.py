"""Writes the project's block decks for a command bench: each deck headed by $SIGNOFF_HEADER (the
corner's models, temperature, seed and parameters) and $SIGNOFF_NETLIST (the blocks, extracted
where the configuration says so), its relative .include files inlined (the wrappers int1, int2
and sdm only connect leaves), and the sky130_fd_sc_hd cells it uses that the netlist lacks (the
benches' clock buffers) from the kit's SPICE. Used by the dc bench (sdm/dcbench.py) and the
model's block runs (sdm/blockruns.py).
"""

import os
import re
import subprocess
from pathlib import Path

from sdm.spectrum import RecordError

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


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


def hd_defined(text: str) -> set[str]:
    """The sky130_fd_sc_hd cells that a netlist's text defines as subcircuits."""
    return set(re.findall(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)", text, re.MULTILINE | re.IGNORECASE))


def hd_used(lines: list[str]) -> set[str]:
    """The sky130_fd_sc_hd cells that a deck's or netlist's lines name, comment lines left out."""
    return {w for ln in lines if not ln.lstrip().startswith("*")
            for w in re.findall(r"\bsky130_fd_sc_hd__\w+", ln)}


def kit_cells(names: set[str]) -> list[str]:
    """The subcircuits of the named sky130_fd_sc_hd cells, from the kit's SPICE."""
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


def mismatch_header(run: Path, seed: int) -> Path:
    """A copy of $SIGNOFF_HEADER in folder run with the kit's mismatch switched on and the given
    seed: the corner's fixed-seed mismatch draw, as signoff makes its sample runs."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switch = re.compile(r"^\.param MC_MM_SWITCH=[01]\s*$", re.MULTILINE | re.IGNORECASE)
    seeded = re.compile(r"^\.option seed=\d+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(switch.findall(text)) != 1 or len(seeded.findall(text)) != 1:
        raise RecordError("$SIGNOFF_HEADER has not exactly one '.param MC_MM_SWITCH=' and one "
                          "'.option seed=' line: the mismatch draw can't be set")
    text = seeded.sub(f".option seed={int(seed)}", switch.sub(".param MC_MM_SWITCH=1", text))
    run.mkdir(parents=True, exist_ok=True)
    path = run / "header_mismatch.spice"
    path.write_text(text)
    return path


def write(src: Path, run: Path, params: dict | None = None, header: Path | None = None) -> Path:
    """Write deck src into folder run (with the start-up file); .param lines named in params get
    the given value; header replaces $SIGNOFF_HEADER. Returns the deck's path."""
    lines = inline(src)
    title, body = lines[0], lines[1:]
    for name, value in (params or {}).items():
        pat = re.compile(rf"^\.param {name}\s*=")
        if not any(pat.match(ln) for ln in body):
            raise RecordError(f"{src}: no '.param {name} =' line to set")
        body = [f".param {name} = {value}" if pat.match(ln) else ln for ln in body]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    have = hd_defined(netlist.read_text())
    used = hd_used(body)
    head = [title, f".include {header or os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    head += kit_cells(used - have) if used - have else []
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    deck = run / src.name
    deck.write_text("\n".join(head + body) + "\n")
    return deck


def start(deck: Path, nice: int = 0) -> subprocess.Popen:
    """Start ngspice (one thread, batch) on a written deck; its output goes to run.log beside it.
    nice lowers its scheduling priority (the results are the same)."""
    log = open(deck.parent / "run.log", "w")
    p = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT,
                         preexec_fn=(lambda: os.nice(nice)) if nice else None)
    p.log = log
    return p


def finish(p: subprocess.Popen, deck: Path) -> str:
    """Wait for a run; return its log, or raise when ngspice failed, fell back to a transient
    operating point or printed an error."""
    rc = p.wait()
    p.log.close()
    text = (deck.parent / "run.log").read_text(errors="replace")
    if rc != 0 or "Transient op" in text or re.search(r"^Error", text, re.MULTILINE):
        raise RecordError(f"{deck.parent.name}: ngspice exit {rc} or an error; see {deck.parent / 'run.log'}")
    return text


def run_all(tasks: list[tuple[str, Path]], jobs: int = 1, nice: int = 0) -> dict[str, str]:
    """Run written decks, each (name, deck), at most jobs at once in the order given (a command
    bench counts as one core, so it runs one at a time); return each run's log. Every run is
    waited for; any that failed raises, naming them all."""
    names = [name for name, _ in tasks]
    if len(set(names)) != len(names):
        raise RecordError(f"runs with the same name would share one log: {names}")
    todo, running, logs, failed = list(tasks), [], {}, []
    while todo or running:
        while todo and len(running) < jobs:
            name, deck = todo.pop(0)
            running.append((name, deck, start(deck, nice=nice)))
        name, deck, p = running.pop(0)
        try:
            logs[name] = finish(p, deck)
        except RecordError as e:
            failed.append(str(e))
    if failed:
        raise RecordError("; ".join(failed))
    return logs


def figures(text: str) -> dict[str, float]:
    """The `name = number` lines of a run's log."""
    return {k: float(v) for k, v in FIGURE.findall(text)}


def set_stop(deck: Path, clocks: float, tclk: float) -> None:
    """Set a written deck's transient to end after clocks clock periods: its one 'tran 10n STOP 0'
    line and the 'to=' of its measures that ran to that stop."""
    text = deck.read_text()
    stop = re.compile(r"^tran 10n (\S+) 0$", re.MULTILINE)
    found = stop.findall(text)
    if len(found) != 1:
        raise RecordError(f"{deck.name}: not one 'tran 10n STOP 0' line to set")
    new = f"{clocks * tclk * 1e6:.6f}u"
    text = stop.sub(f"tran 10n {new} 0", text)
    text = re.sub(rf"\bto={re.escape(found[0])}(?=\s|$)", f"to={new}", text)
    deck.write_text(text)


ACCT = {"iterations": r"^Transient iterations = (\d+)", "timepoints": r"^Transient timepoints = (\d+)",
        "cpu_s": r"^Total analysis time \(seconds\) = ([\d.eE+-]+)"}


def accounting(text: str) -> dict[str, float]:
    """ngspice's own counts of a transient run (`.option acct` and `rusage all`): iterations,
    time points and the analysis's CPU seconds. A log without them raises."""
    out = {}
    for name, pat in ACCT.items():
        m = re.findall(pat, text, re.MULTILINE)
        if len(m) != 1:
            raise RecordError(f"the run's log has {len(m)} '{pat}' lines, one expected")
        out[name] = float(m[0])
    return out


def print_per_clock(text: str, clocks: float, suffix: str = "") -> None:
    """Print a transient's counts a clock from its log: iterations_per_clock, timepoints_per_clock
    and cpu_s_per_clock, each name followed by suffix."""
    acct = accounting(text)
    for k in ("iterations", "timepoints", "cpu_s"):
        print(f"{k}_per_clock{suffix} = {acct[k] / clocks:.3f}")
