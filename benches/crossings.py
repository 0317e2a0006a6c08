import argparse
import csv
import datetime
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("benches/crossings.toml")
SIGNOFF = Path("signoff/sdm.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
CORES = 2

BLOCKS = {  # the blocks that each bench exercises
    "ota1_ac": "bias, ota1", "ota1_dc": "bias, ota1", "ota2_ac": "ota2", "ota2_dc": "ota2",
    "gres": "int1_caps, int2_caps", "comp": "comp, dac", "ron": "switches", "phases": "logic",
}


def load(config: Path) -> dict:
    cfg = tomllib.loads((ROOT / config).read_text())
    base = tomllib.loads((ROOT / cfg["include"]).read_text())
    typical = [c for c in base["corner"] if c["name"] == "tt"]
    if not typical:
        raise SystemExit(f"crossings: {cfg['include']} has no corner tt")
    project = {r["name"]: r for r in tomllib.loads((ROOT / SIGNOFF).read_text()).get("spec", [])}
    for row in cfg.get("spec", []):
        if row["name"] in project and any(row.get(k) != project[row["name"]].get(k)
                                          for k in ("figure", "min", "max", "unit")):
            raise SystemExit(f"crossings: row {row['name']} differs from the one in {SIGNOFF}")
    return {"corners": typical + cfg["corner"], "benches": [b["name"] for b in cfg["bench"]],
            "rows": base.get("spec", []) + cfg.get("spec", []), "cells": cfg["library"]["cells"]}


def run_sim(cfg: dict, run: Path, log: Path) -> tuple[int, float, float]:
    """signoff sim of every bench at tt and each crossing, its output copied to log."""
    cmd = ["signoff", "sim", str(CONFIG), *cfg["benches"],
           "--corner", ",".join(c["name"] for c in cfg["corners"]),
           "--samples", "0", "-j", str(CORES), "--out", str(run)]
    print(" ".join(cmd), flush=True)
    start = time.monotonic()
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n")
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in proc.stdout:
            sys.stdout.write(line)
            f.write(line)
        proc.wait()
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return proc.returncode, wall, usage.ru_utime + usage.ru_stime


def read_values(run: Path) -> dict[tuple[str, str], list[float]]:
    path = ROOT / run / "spec" / "values.csv"
    out: dict[tuple[str, str], list[float]] = {}
    if not path.exists():
        print(f"crossings: {path} is missing, so every run counts as failed")
        return out
    with open(path) as f:
        for r in csv.DictReader(f):
            out.setdefault((r["row"], r["where"]), []).append(float(r["value"]))
    return out


def judge(row: dict, got: list[float]) -> tuple[float | None, str]:
    """The worst value of a run against the row's limits."""
    if not got:
        return None, "FAILED-TO-RUN"
    lo, hi = row.get("min"), row.get("max")
    if lo is None and hi is None:
        return got[0], "reported"
    worst = min(got) if hi is None else max(got) if lo is None else \
        max(got, key=lambda v: max(lo - v, v - hi))
    ok = (lo is None or worst >= lo) and (hi is None or worst <= hi)
    return worst, "PASS" if ok else "MISS"


def fmt(v: float) -> str:
    return f"{v:.0f}" if 1e4 <= abs(v) < 1e7 else f"{v:.4g}"


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{unit}"
    if lo is not None:
        return f">= {lo:g}{unit}"
    if hi is not None:
        return f"<= {hi:g}{unit}"
    return f"reported{' (' + row['unit'] + ')' if row.get('unit') else ''}"


def last_words(run: Path, bench: str, corner: str) -> str:
    """The last line of a run's ngspice log, which names why a bench stopped."""
    log = ROOT / run / "spec" / bench / corner / "run.log"
    if not log.exists():
        return "no run log"
    lines = [ln.strip() for ln in log.read_text(errors="replace").splitlines()
             if ln.strip() and not ln.startswith("Note:")]
    return lines[-1][:160] if lines else "empty run log"


def netlists(run: Path, bench: str, corners: list[str], cells: list[str]) -> str:
    """The project's cells in a bench's runs, extracted or schematic, from its cells.spice."""
    for c in corners:
        path = ROOT / run / "spec" / bench / c / "cells.spice"
        if not path.exists():
            continue
        lines = path.read_text().splitlines()
        drawn, schematic = [], []
        for k, line in enumerate(lines):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
                extracted = k > 0 and lines[k - 1].endswith("extracted by Magic")
                (drawn if extracted else schematic).append(words[1])
        parts = ([", ".join(drawn) + " extracted"] if drawn else []) + \
            ([", ".join(schematic) + " schematic"] if schematic else [])
        return "; ".join(parts) if parts else "no cell (the bench's own devices)"
    return "no run"


def git(*args: str) -> str:
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def write(cfg: dict, values: dict, run: Path, record: dict) -> list[str]:
    names = [c["name"] for c in cfg["corners"]]
    rows = [r for r in cfg["rows"] if "samples" not in r and r["figure"].split(".")[0] in cfg["benches"]]
    for b in cfg["benches"]:
        if b not in BLOCKS:
            raise SystemExit(f"crossings: no block named for bench {b}")

    lines = ["# Crossings", "",
             "Generated by `make crossings` (benches/crossings.py), which runs every bench of "
             "benches/crossings.toml once at tt and at each crossing with `signoff sim`, outside CI. "
             "Do not edit.", "",
             f"The run: {record['date']}, commit {record['commit']}{record['dirty']}; `signoff sim` took "
             f"{record['wall']} of wall time and {record['cpu']} of CPU, two runs at a time, and exited "
             f"with status {record['exit']}. Its folder is {run}.", "",
             "## Corners", "",
             "| Corner | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for c in cfg["corners"]:
        rc = f"res {c['res']}, cap {c['cap']}" if "res" in c else "typical"
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} V | {c['temp']} C | {rc} |")
    lines += ["", "Every corner has vcm 0.9 V, vrefp 1.4 V, vrefn 0.4 V and ibias 10 uA. The tt column is "
              "for reference.", "", "## Results", "",
              "| Block | Bench | Figure | Limit | " + " | ".join(names) + " |",
              "|---|---|---|---|" + "---|" * len(names)]

    misses = []
    for bench in cfg["benches"]:
        for row in [r for r in rows if r["figure"].split(".")[0] == bench]:
            cells = []
            for c in names:
                worst, status = judge(row, values.get((row["name"], c), []))
                if worst is None:
                    cells.append(status)
                    misses.append(f"{bench} at {c}, {row['name']}: FAILED-TO-RUN "
                                  f"({last_words(run, bench, c)})")
                elif status == "reported":
                    cells.append(fmt(worst))
                else:
                    cells.append(f"{fmt(worst)} {status}")
                    if status == "MISS":
                        misses.append(f"{bench} at {c}, {row['name']}: {fmt(worst)} against {limit_text(row)}")
            lines.append(f"| {BLOCKS[bench]} | {bench} | {row['about']} | {limit_text(row)} | "
                         + " | ".join(cells) + " |")

    lines += ["", "## Netlists", "", "| Bench | Simulated |", "|---|---|"]
    lines += [f"| {b} | {netlists(run, b, names, cfg['cells'])} |" for b in cfg["benches"]]
    lines += ["", "## Misses and failed runs", ""]
    lines += [f"- {m}" for m in misses] if misses else ["None."]
    (ROOT / DOC).write_text("\n".join(lines) + "\n")
    return misses


def main() -> int:
    ap = argparse.ArgumentParser(description="each block's shortest bench at the crossings")
    ap.add_argument("--table-only", action="store_true", help="write the table from the last run")
    args = ap.parse_args()

    cfg = load(CONFIG)
    run, log = OUT / "run", OUT / "sim.log"
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    stamp = ROOT / OUT / "record.toml"

    if args.table_only:
        if not stamp.exists():
            raise SystemExit(f"crossings: {stamp} is missing; run make crossings first")
        record = tomllib.loads(stamp.read_text())
    else:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        commit = git("rev-parse", "--short", "HEAD")
        changed = [ln for ln in git("status", "--porcelain").splitlines() if ln.strip()]
        code, wall, cpu = run_sim(cfg, run, ROOT / log)
        record = {"date": date, "commit": commit,
                  "dirty": f" with uncommitted changes ({len(changed)} paths in git status)" if changed else "",
                  "wall": f"{wall / 60:.1f} min", "cpu": f"{cpu / 60:.1f} min", "exit": code}
        stamp.write_text("".join(f'{k} = "{v}"\n' if isinstance(v, str) else f"{k} = {v}\n"
                                 for k, v in record.items()))

    misses = write(cfg, read_values(run), run, record)
    print(f"crossings: wrote {DOC}; {len(misses)} misses or failed runs")
    for m in misses:
        print(f"  {m}")
    return 1 if misses or record["exit"] != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
