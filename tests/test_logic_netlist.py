"""netlist/logic.spice against its RTL, logic/sdm_logic.sv, instance by instance (design review F15).

Both must hold the same instances, each of the same cell with every pin on the same net. The
netlist's positional pins are named from the kit's SPICE of each cell, and its power pins must be
on vdd and vss. The RTL's two always_ff flops are matched to the netlist's dfrtp instances by the
register they drive. The wire capacitors of the netlist have no RTL counterpart and are left out.
Mutated copies of either file (a moved net, a missing instance, another cell) must be reported.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm.decks import KIT_CELLS  # noqa: E402

NETLIST = ROOT / "netlist" / "logic.spice"
RTL = ROOT / "logic" / "sdm_logic.sv"
POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
FLOP = "sky130_fd_sc_hd__dfrtp_"


class Unread(Exception):
    """A line that the comparison can't read, so it can't vouch for the file."""


def kit_pins() -> dict[str, list[str]]:
    if not KIT_CELLS.exists():
        raise Unread(f"the kit's SPICE is missing: {KIT_CELLS}")
    pins = {}
    for line in KIT_CELLS.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def read_netlist(text: str, pins: dict[str, list[str]]) -> tuple[list[str], dict]:
    """The ports and instances of subcircuit logic: {name: (cell, {pin: net})}."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] == "logic":
            ports, inside = words[2:], True
        elif key == ".ends" and inside:
            inside = False
        elif not inside or key[0] == "c":
            continue
        elif key[0] == "x":
            name, nets, cell = words[0], words[1:-1], words[-1]
            if cell not in pins:
                raise Unread(f"{name}: cell {cell} is not in the kit's SPICE")
            if len(nets) != len(pins[cell]):
                raise Unread(f"{name}: {len(nets)} nets for the {len(pins[cell])} pins of {cell}")
            if name in instances:
                raise Unread(f"{name} appears twice")
            instances[name] = (cell, dict(zip(pins[cell], nets)))
        else:
            raise Unread(f"unread line in subcircuit logic: {line}")
    if ports is None:
        raise Unread("no subcircuit logic")
    return ports, instances


CELL = re.compile(r"(?:\(\*[^*]*\*\)\s*)?(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(([^;]*)\)\s*;")
PIN = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")
ALWAYS = re.compile(r"always_ff\s*@\(\s*posedge\s+(\w+)\s+or\s+negedge\s+(\w+)\s*\)\s*"
                    r"if\s*\(\s*!\s*\2\s*\)\s*(\w+)\s*<=\s*1'b0\s*;\s*"
                    r"else\s+\3\s*<=\s*(\w+|1'b1)\s*;")
MODULE = re.compile(r"module\s+sdm_logic\s*\((.*?)\)\s*;(.*)endmodule", re.S)
DECLARATION = re.compile(r"logic\s+[\w\s,]+;")


def read_rtl(text: str) -> tuple[list[str], dict]:
    """The ports, cell instances and flops of module sdm_logic: {name: (cell, {pin: net})}, each
    flop under the register that it drives ("reg q")."""
    text = re.sub(r"//[^\n]*", "", text)
    module = MODULE.search(text)
    if not module:
        raise Unread("no module sdm_logic")
    ports = re.findall(r"(\w+)\s*(?:,|$)", module.group(1).replace("\n", " "))
    body = module.group(2)

    instances = {}
    for cell, name, connections in CELL.findall(body):
        pins = dict(PIN.findall(connections))
        if len(pins) != connections.count("."):
            raise Unread(f"{name}: a connection that is not .PIN(net)")
        if name in instances:
            raise Unread(f"{name} appears twice")
        instances[name] = (cell, pins)
    for clock, reset, register, data in ALWAYS.findall(body):
        instances[f"reg {register}"] = (FLOP, {"CLK": clock, "RESET_B": reset, "Q": register,
                                               "D": "vdd" if data == "1'b1" else data})

    rest = DECLARATION.sub("", ALWAYS.sub("", CELL.sub("", body))).strip()
    if rest:
        raise Unread(f"RTL that the comparison does not read: {rest[:80]!r}")
    return ports, instances


def compare(netlist: Path, rtl: Path) -> list[str]:
    """Every difference between the netlist and the RTL, one line each."""
    pins = kit_pins()
    spice_ports, spice = read_netlist(netlist.read_text(), pins)
    rtl_ports, verilog = read_rtl(rtl.read_text())
    out = []
    power = {"vdd", "vss"}
    if set(spice_ports) - power != set(rtl_ports):
        out.append(f"ports: netlist {sorted(set(spice_ports) - power)}, RTL {sorted(rtl_ports)}")

    for name, (cell, nets) in sorted(spice.items()):
        for pin, net in POWER.items():
            if nets.pop(pin, None) != net:
                out.append(f"{name}: {pin} is not on {net}")
        if cell.startswith(FLOP):
            name, cell = f"reg {nets.get('Q')}", FLOP
        if name not in verilog:
            out.append(f"{name}: in the netlist only")
            continue
        rtl_cell, rtl_nets = verilog.pop(name)
        if rtl_cell != cell:
            out.append(f"{name}: {cell} in the netlist, {rtl_cell} in the RTL")
        elif rtl_nets != nets:
            moved = sorted(p for p in set(nets) | set(rtl_nets) if nets.get(p) != rtl_nets.get(p))
            out += [f"{name}.{p}: {nets.get(p)} in the netlist, {rtl_nets.get(p)} in the RTL"
                    for p in moved]
    out += [f"{name}: in the RTL only" for name in sorted(verilog)]
    return out


def test_netlist_is_its_rtl():
    assert compare(NETLIST, RTL) == []


def test_every_instance_is_read():
    _, spice = read_netlist(NETLIST.read_text(), kit_pins())
    _, verilog = read_rtl(RTL.read_text())
    written = re.findall(r"^x\w+", NETLIST.read_text(), re.M)
    assert len(spice) == len(written) == len(verilog) and len(spice) >= 30


# ---- mutated copies
def mutated(tmp_path: Path, source: Path, old: str, new: str) -> tuple[Path, Path]:
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {source.name}"
    copy = tmp_path / source.name
    copy.write_text(text.replace(old, new))
    if source == NETLIST:
        return copy, RTL
    return NETLIST, copy


CASES = {
    "netlist_net_moved": (NETLIST, "xgc  clk  lc ", "xgc  clk  l4 ", "xgc.B: l4 in the netlist, lc in the RTL"),
    "netlist_pins_swapped": (NETLIST, "xl6  l5   vss", "xl6  vss  l5 ",
                             "xl6: VGND is not on vss", "xl6.A: vss in the netlist, l5 in the RTL"),
    "netlist_power_swapped": (NETLIST, "xpc  gcb  vss vss vdd vdd", "xpc  gcb  vss vss vss vdd",
                              "xpc: VPB is not on vdd"),
    "netlist_instance_missing": (NETLIST, "xq1d  g1db vss vss vdd vdd h1d  sky130_fd_sc_hd__inv_1\n", "",
                                 "xq1d: in the RTL only"),
    "netlist_cell_changed": (NETLIST, "p1   sky130_fd_sc_hd__inv_4", "p1   sky130_fd_sc_hd__inv_2",
                             "xp1: sky130_fd_sc_hd__inv_2 in the netlist, sky130_fd_sc_hd__inv_4 in the RTL"),
    "netlist_flop_clock": (NETLIST, "xdo   g2   y", "xdo   g2d  y", "reg dout.CLK: g2d in the netlist, g2 in the RTL"),
    "rtl_net_moved": (RTL, "xl6 (.A(l5),  .X(d2))", "xl6 (.A(l4),  .X(d2))", "xl6.A: l5 in the netlist, l4 in the RTL"),
    "rtl_instance_missing": (RTL, '    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_1 xr2 (.A(q),  .Y(qb));\n', "",
                             "xr2: in the netlist only"),
    "rtl_cell_changed": (RTL, "sky130_fd_sc_hd__nor2_1  xg2d", "sky130_fd_sc_hd__nand2_1 xg2d",
                         "xg2d: sky130_fd_sc_hd__nor2_1 in the netlist, sky130_fd_sc_hd__nand2_1 in the RTL"),
    "rtl_flop_clock": (RTL, "posedge g2 or", "posedge g2d or", "reg dout.CLK: g2 in the netlist, g2d in the RTL"),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_mutation_is_reported(tmp_path, case):
    source, old, new, *expected = CASES[case]
    assert compare(*mutated(tmp_path, source, old, new)) == expected


def test_planted_fault_is_reported(tmp_path):
    shutil.copytree(ROOT / "netlist", tmp_path / "netlist")
    patch = ROOT / "tests" / "faults" / "pc_early.patch"
    ran = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert compare(tmp_path / "netlist" / "logic.spice", RTL) == ["xgc.B: l5 in the netlist, lc in the RTL"]


def test_unread_rtl_fails(tmp_path):
    with pytest.raises(Unread):
        compare(*mutated(tmp_path, RTL, "endmodule", "    assign pc = clk;\nendmodule"))


def test_unread_netlist_line_fails(tmp_path):
    with pytest.raises(Unread):
        compare(*mutated(tmp_path, NETLIST, ".ends logic", "r1 pc vss 1k\n.ends logic"))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "KIT_CELLS", tmp_path / "none.spice")
    with pytest.raises(Unread):
        compare(NETLIST, RTL)
