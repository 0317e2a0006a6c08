"""Writes build/hd_cells/hd_cells.spice: the sky130_fd_sc_hd cells that the logic uses, extracted by
Magic from the kit's own cell layouts (capacitance only), with the kit's subcircuit names and pin
order.

The kit's SPICE of these cells has no junction areas and no wiring, while its Liberty is
characterised on the extracted cells: dlygate4sd3_1 was 0.42 ns in the bare SPICE against 0.54 to
0.59 ns in the Liberty at tt (review finding F13). Magic reads copies of the .mag files in the
output folder, since it writes its .ext files beside the layout it reads.

    python3 sdm/hd_cells.py            writes build/hd_cells/hd_cells.spice (generated, not committed)
    python3 sdm/hd_cells.py --out DIR  writes DIR/hd_cells.spice
"""

import collections
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sdm import decks  # noqa: E402

OUT = ROOT / "build" / "hd_cells" / "hd_cells.spice"
LOGIC = ROOT / "netlist" / "logic.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAG = PDK / "libs.ref/sky130_fd_sc_hd/mag"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
KIT_DEVICE = re.compile(r"^X\S+ (?:\S+ ){4}(sky130_fd_pr__\w+) w=(\S+)u l=(\S+)u\s*$")
EXT_DEVICE = re.compile(r"^X\S+ (?:\S+ ){4}(sky130_fd_pr__\w+) (.*)$")

# Magic's script for one cell: capacitance only (no resistance), flat, the kit's device names
EXTRACT = """load {cell}
extract do capacitance
extract no resistance
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice scale off
ext2spice -o {cell}.spice
"""


class ExtractError(Exception):
    pass


def cells_used() -> set[str]:
    """The hd cells that netlist/logic.spice instantiates."""
    return decks.hd_used(LOGIC.read_text().splitlines())


def kit_pins(cell: str) -> list[str]:
    """The cell's pins in the kit's SPICE order."""
    head = next(ln for ln in decks.kit_cells({cell}) if ln.lower().startswith(".subckt"))
    return head.split()[2:]


def kit_devices(cell: str) -> collections.Counter:
    """The kit's SPICE devices of a cell as (model, W, L) in um."""
    out = collections.Counter()
    for ln in decks.kit_cells({cell}):
        if ln.startswith("X"):
            m = KIT_DEVICE.match(ln)
            if not m:
                raise ExtractError(f"a device line of an unknown form in the kit's SPICE: {ln}")
            out[(m.group(1), round(float(m.group(2)) * 1e-6, 4), round(float(m.group(3)) * 1e-6, 4))] += 1
    return out


def devices(lines: list[str]) -> collections.Counter:
    """The devices of an extracted subcircuit as (model, W, L) in um."""
    out = collections.Counter()
    for ln in lines:
        if ln.startswith("X"):
            m = EXT_DEVICE.match(ln)
            if not m:
                raise ExtractError(f"an extracted device line of an unknown form: {ln}")
            p = dict(kv.split("=") for kv in m.group(2).split())
            out[(m.group(1), round(float(p["w"]), 4), round(float(p["l"]), 4))] += 1
    return out


def extract(cell: str, work: Path) -> list[str]:
    """Magic's netlist of one kit cell, with the kit's pin order on its .subckt line."""
    magic = shutil.which("magic")
    if not magic:
        raise ExtractError("magic is not on PATH")
    if not MAGICRC.is_file():
        raise ExtractError(f"no {MAGICRC}")
    shutil.copyfile(MAG / f"{cell}.mag", work / f"{cell}.mag")
    (work / f"{cell}.tcl").write_text(EXTRACT.format(cell=cell) + "quit -noprompt\n")
    (work / f"{cell}.spice").unlink(missing_ok=True)
    r = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{cell}.tcl"],
                       cwd=work, capture_output=True, text=True, timeout=120)
    (work / f"{cell}.log").write_text(r.stdout + r.stderr)
    spice = work / f"{cell}.spice"
    if r.returncode or not spice.is_file():
        raise ExtractError(f"magic failed on {cell} (see {work / cell}.log)")
    lines = [ln for ln in spice.read_text().splitlines() if ln.strip() and not ln.startswith("*")]

    # the kit's pin order, and nothing lost
    heads = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    if len(heads) != 1 or lines[heads[0]].split()[1] != cell or not lines[-1].lower().startswith(".ends"):
        raise ExtractError(f"magic's netlist of {cell} is not one subcircuit of that name")
    pins = kit_pins(cell)
    if set(lines[heads[0]].split()[2:]) != set(pins):
        raise ExtractError(f"{cell}: extracted pins {lines[heads[0]].split()[2:]} are not the kit's {pins}")
    if devices(lines) != kit_devices(cell):
        raise ExtractError(f"{cell}: the extracted devices differ from the kit's SPICE")
    lines[heads[0]] = f".subckt {cell} {' '.join(pins)}"
    return lines[heads[0]:]


def text(work: Path) -> str:
    head = ["* hd_cells: the sky130_fd_sc_hd cells that netlist/logic.spice uses, extracted by Magic",
            "* from the kit's layouts (capacitance only, lumped to the nets; W, L in um, areas in um^2).",
            "* Generated by sdm/hd_cells.py; not committed.", ""]
    body = []
    for cell in sorted(cells_used()):
        body += extract(cell, work) + [""]
    return "\n".join(head + body)


def write(out: Path = OUT) -> Path:
    """Extract into out's folder and replace out in one step, so a run never reads half a file."""
    out.parent.mkdir(parents=True, exist_ok=True)
    t = text(out.parent)
    part = out.with_suffix(".part")
    part.write_text(t)
    os.replace(part, out)
    return out


def main(argv) -> int:
    out = Path(argv[argv.index("--out") + 1]) / "hd_cells.spice" if "--out" in argv else OUT
    try:
        write(out.resolve())
    except ExtractError as e:
        print(f"hd_cells: {e}")
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
