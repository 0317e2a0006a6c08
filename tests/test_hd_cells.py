"""The logic's cells extracted by Magic from the kit's layouts (sdm/hd_cells.py): every cell of
netlist/logic.spice with the kit's pin order and the kit's devices, and a delay cell's SPICE delay
at tt within 10 % of the kit's Liberty."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from sdm import decks, hd_cells

NGSPICE = hd_cells.PDK / "libs.tech/ngspice"
LIBERTY = hd_cells.PDK / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DELAY_CELL = "sky130_fd_sc_hd__dlygate4sd3_1"
POINT = (2, 2)          # Liberty index (from 0): 0.053 ns input transition, 3.4 fF load


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    return hd_cells.write(tmp_path_factory.mktemp("hd_cells") / "hd_cells.spice")


def subckts(text: str) -> dict[str, list[str]]:
    out, name = {}, None
    for ln in text.splitlines():
        if ln.lower().startswith(".subckt"):
            name = ln.split()[1]
            out[name] = [ln]
        elif name:
            out[name].append(ln)
            if ln.lower().startswith(".ends"):
                name = None
    return out


def test_every_cell_of_the_logic_with_the_kits_pins(generated):
    cells = subckts(generated.read_text())
    assert set(cells) == hd_cells.cells_used() and len(cells) == 8
    for name, lines in cells.items():
        assert lines[0].split()[2:] == hd_cells.kit_pins(name)


def test_extracted_devices_are_the_kits(generated):
    for name, lines in subckts(generated.read_text()).items():
        assert hd_cells.devices(lines) == hd_cells.kit_devices(name), name
        assert any(ln.startswith("C") for ln in lines), f"{name}: no wiring capacitance"
        assert not any(ln.startswith("R") for ln in lines), f"{name}: resistance extracted"


def test_nothing_written_under_the_kit(generated):
    assert not any(hd_cells.MAG.glob("*.ext"))


# ---- Liberty against SPICE

def liberty_table(cell: str, kind: str) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1 (input transition, ns), index_2 (load, pF) and values (ns) of a cell's table."""
    text = LIBERTY.read_text()
    start = text.index(f'cell ("{cell}")')
    m = re.compile(rf'{kind} \("\w+"\) \{{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\((.*?)\);',
                   re.S).search(text, start)
    assert m, f"no {kind} table for {cell}"
    rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]+)"', m.group(3))]
    return [float(v) for v in m.group(1).split(",")], [float(v) for v in m.group(2).split(",")], rows


def tt_models() -> list[str]:
    """Section tt of the kit's sky130.lib.spice, its includes with absolute paths (a .lib call
    reads the whole file)."""
    lib = (NGSPICE / "sky130.lib.spice").read_text()
    sec = re.search(r"^\.lib tt\n(.*?)^\.endl tt", lib, re.S | re.M)
    assert sec, "no section tt in sky130.lib.spice"
    return [re.sub(r'\.include\s+"?([^"\s]+)"?', lambda m: f'.include "{NGSPICE / m.group(1)}"', ln)
            for ln in sec.group(1).splitlines()]


def test_delay_cell_within_ten_percent_of_liberty(generated, tmp_path):
    slews, loads, rise = liberty_table(DELAY_CELL, "cell_rise")
    _, _, fall = liberty_table(DELAY_CELL, "cell_fall")
    i, j = POINT
    ramp = slews[i] / 0.6e9                     # the Liberty's transition is 20 % to 80 %
    pins = hd_cells.kit_pins(DELAY_CELL)
    nodes = {"A": "a", "X": "x", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    deck = ["dlygate4sd3_1 against the kit's Liberty at tt", *tt_models(),
            f'.include "{generated}"', ".temp 25",
            "vdd vdd 0 1.8",
            f"va a 0 pwl(0 0 2n 0 {2e-9 + ramp:.4e} 1.8 8n 1.8 {8e-9 + ramp:.4e} 0)",
            f"x1 {' '.join(nodes[p] for p in pins)} {DELAY_CELL}",
            f"cl x 0 {loads[j] * 1e-12:.4e}",
            ".control", "tran 1p 14n",
            "meas tran t_rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1",
            "meas tran t_fall trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1",
            'echo "t_rise_ns = $&t_rise"', 'echo "t_fall_ns = $&t_fall"', ".endc", ".end"]
    (tmp_path / "delay.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(decks.SPICEINIT)
    r = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    got = dict(re.findall(r"^(t_\w+)_ns = (\S+)", r.stdout, re.M))
    assert r.returncode == 0 and len(got) == 2, r.stdout[-2000:] + r.stderr[-2000:]
    t_rise, t_fall = float(got["t_rise"]) * 1e9, float(got["t_fall"]) * 1e9
    print(f"{DELAY_CELL} at {slews[i]:.4f} ns, {loads[j] * 1e3:.2f} fF: rise {t_rise:.3f} ns (Liberty "
          f"{rise[i][j]:.3f}), fall {t_fall:.3f} ns (Liberty {fall[i][j]:.3f})")
    assert t_rise == pytest.approx(rise[i][j], rel=0.10)
    assert t_fall == pytest.approx(fall[i][j], rel=0.10)
