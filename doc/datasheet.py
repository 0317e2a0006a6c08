"""Writes doc/datasheet.md and its plots from a whole `signoff run` of both configurations
(generated files; make datasheet RUN="...").

    python3 doc/datasheet.py --run "the CI run of commit abc1234" [--build build/signoff]
        --crosstalk-run "make crosstalk on commit abc1234" [--crosstalk RUN_FOLDER]

Reads signoff's spec/values.csv and spec/table.md of signoff/sdm.toml and signoff/int1.toml
(every row at every corner, the netlist each bench used), and the model bench's own output at each
corner (spec/model/CORNER/command.log: SNDR at each amplitude; params.txt: the parameters from its
block runs), the dc and iq benches' output at tt and the crosstalk run's (the I/Q pair's
section). Runs the model once more at tt's parameters and peak amplitude for the spectrum plot.
Writes doc/datasheet.md, doc/img/model_sndr_amplitude.png and doc/img/model_spectrum_tt.png. The
transistor sine spectrum (sdm/plot_spectrum.py) and the drawn core (layout/png.py) are the
README's pictures. Fails when a file, a row or a corner is missing.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm.model import read_params, run as run_model, tone  # noqa: E402
from sdm.plot_spectrum import plot  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CONDITIONS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.7 V, -40 C", "ss_hot": "ss, 1.7 V, 85 C",
              "ff_cold": "ff, 1.9 V, -40 C"}
# benches whose figures come from no SPICE netlist of the cells (their run records no cells)
NOT_SPICE = {"logic_tb": "RTL (Verilator, around the model)", "logic_reset": "RTL (Icarus, kit cell models)",
             "cic_tb": "RTL (Verilator, around two models)", "cic_reset": "RTL (Icarus, kit cell models)",
             "cic_flow": "routed decimator pair (OpenROAD)"}
FOOT = {
    "comp_offset": "sigma of 20 mismatch samples at tt",
    "int1_area": "the int1_caps array; the abutted top with ota1 and bias is 184.4 x 118.0 um",
    "sndr_peak": "tone at 32.3 kHz (bin 331 of 65536); with a tone near 60 kHz the loop peaks below "
                 "45 dB; thermal noise in the model is an estimate: kT/C computed, OTA noise from .noise",
    "sndr_peak_stretch": "stretch row: printed, gates nothing",
    "flow_gap": "simulated at ff_cold by the flow bench",
}
# benches that run once, with no process corner: their figure stands in the tt column, marked
ONCE = {"logic_tb", "logic_reset", "flow", "cic_tb", "cic_reset", "cic_flow"}
CELL_LINE = re.compile(r"^\* (\w+)(, extracted by Magic)?$")


def bench_cells(spec: Path, bench: str) -> tuple[list[str], list[str]]:
    """The IP's cells that a bench's runs simulated, extracted and schematic, from each run's own
    cells.spice (signoff writes one per run, a comment line per cell saying whether Magic extracted
    it). Kit cells (sky130_fd_sc_hd__*) are left out; every run of the bench must agree."""
    runs = sorted((spec / bench).glob("*/cells.spice"))
    if not runs:
        raise SystemExit(f"{spec / bench}: no run recorded its cells (cells.spice)")
    seen = set()
    for path in runs:
        ext, sch = [], []
        for ln in path.read_text().splitlines():
            m = CELL_LINE.match(ln)
            if m and not m.group(1).startswith("sky130_"):
                (ext if m.group(2) else sch).append(m.group(1))
        seen.add((tuple(ext), tuple(sch)))
    if len(seen) != 1:
        raise SystemExit(f"{spec / bench}: its runs simulated different cells: {sorted(seen)}")
    ext, sch = seen.pop()
    return list(ext), list(sch)


def source(spec: Path, bench: str) -> str:
    """A row's source: the model, RTL, routed logic or the cells simulated, extracted or not."""
    if bench in NOT_SPICE:
        return NOT_SPICE[bench]
    ext, sch = bench_cells(spec, bench)
    cells = "; ".join(part for part in (
        ("extracted: " + ", ".join(ext)) if ext else "",
        ("schematic: " + ", ".join(sch)) if sch else "") if part)
    if bench == "model":
        return f"model, parameters from block runs at the corner ({cells})"
    if bench == "iq":
        return f"model, parameters from block runs at tt with gres mismatch draws ({cells})"
    if bench == "flow":
        return f"routed logic (OpenROAD, SPEF wire loads) driving {cells}"
    return cells


def table_rows(spec: Path) -> list[dict]:
    """Rows of signoff's spec/table.md: about, limit, status."""
    out = []
    for ln in (spec / "table.md").read_text().splitlines()[2:]:
        # a cell may hold an escaped bar (\|), as in |v2|: split on the others only, and keep it
        # escaped for the datasheet's own table
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", ln.strip().strip("|"))]
        if len(cells) != 8:
            raise SystemExit(f"{spec / 'table.md'}: unparsed line: {ln}")
        out.append({"about": cells[0], "limit": cells[1], "unit": cells[3], "status": cells[7]})
    return out


def values(spec: Path) -> dict[str, list[dict]]:
    rows: dict[str, list[dict]] = {}
    with open(spec / "values.csv") as f:
        for r in csv.DictReader(f):
            rows.setdefault(r["row"], []).append(r)
    return rows


def specs(config: Path) -> list[dict]:
    """[[spec]] rows of a configuration and its include, in order."""
    cfg = tomllib.loads(config.read_text())
    out = []
    if "include" in cfg:
        out += tomllib.loads((ROOT / cfg["include"]).read_text()).get("spec", [])
    return out + cfg.get("spec", [])


def fmt(v: str) -> str:
    x = float(v)
    return f"{x:.4g}" if abs(x) < 1e4 else f"{x:.0f}"


def config_table(name: str, build: Path) -> list[str]:
    spec = build / name / "spec"
    rows = specs(ROOT / "signoff" / f"{name}.toml")
    pending = {ln.split()[0] for ln in (ROOT / "signoff" / "pending").read_text().splitlines() if ln.strip()}
    tab = table_rows(spec)
    vals = values(spec)
    if len(tab) != len(rows):
        raise SystemExit(f"{spec}/table.md has {len(tab)} rows, signoff/{name}.toml {len(rows)}")
    out = ["| row | limit | " + " | ".join(CORNERS) + " | source | status |",
           "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row, t in zip(rows, tab):
        bench = row["figure"].split(".")[0]
        got = vals.get(row["name"], [])
        if not got:
            if f"{name}:spec:{row['name']}" not in pending:
                raise SystemExit(f"{spec}/values.csv has no value of row {row['name']}, "
                                 "and signoff/pending does not list it")
            out.append(f"| {t['about']} | {t['limit'] or 'reported'} | " + " | ".join("—" for _ in CORNERS)
                       + f" | not built yet (signoff/pending) | {t['status']} |")
            continue
        cells = []
        for c in CORNERS:
            at = [g for g in got if g["where"] == c or g["where"].startswith(c + " sample")]
            if c == "tt" and not at and len(got) == 1:
                at = got        # one figure not at a corner: a statistic or the area
            if not at:
                cells.append("—")
            elif len(at) == 1:
                where = at[0]["where"]
                cells.append(fmt(at[0]["value"]) + (" (runs once)" if bench in ONCE else "")
                             + (f" ({where})" if where not in CORNERS else ""))
            else:
                vs = sorted(float(g["value"]) for g in at)
                cells.append(f"{vs[0]:.4g} … {vs[-1]:.4g} ({len(vs)} samples)")
        src = ("drawn layout" if bench.startswith("$") or row["figure"].endswith("area_um2")
               else source(spec, bench))
        unit = f" {t['unit']}" if t["unit"] else ""
        note = f" ({FOOT[row['name']]})" if row["name"] in FOOT else ""
        # signoff's table says "met on the schematic" wherever a bench holds a schematic cell;
        # the source column names those cells, so the status keeps signoff's verdict word only
        status = re.sub(r"\s+on the schematic\b", "", t["status"])
        out.append(f"| {t['about']}{note} | {t['limit'] or 'reported'}{unit} | " + " | ".join(cells)
                   + f" | {src} | {status} |")
    return out


def printed(log: Path, names: list[str]) -> dict[str, float]:
    """The named `name = number` figures of a bench run's command.log; a missing one fails."""
    if not log.exists():
        raise SystemExit(f"missing {log}")
    got = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.MULTILINE))
    missing = [n for n in names if n not in got]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return {n: float(got[n]) for n in names}


def pair_section(build: Path, run: str, crosstalk: Path, crosstalk_run: str) -> list[str]:
    """The I/Q pair: its pins, supply current, matching (model) and crosstalk (its own run)."""
    dc = printed(build / "sdm" / "spec" / "dc" / "tt" / "command.log", ["idd_ua", "idd_iq_ua"])
    iq = printed(build / "sdm" / "spec" / "iq" / "tt" / "command.log",
                 ["gain_err_db", "phase_err_deg", "irr_db"])
    xt = printed(crosstalk / "command.log",
                 ["line_i_dbfs", "line_q_dbfs", "floor_q_dbfs", "crosstalk_db", "mean_q", "sndr_i_db"])
    resolved = xt["line_q_dbfs"] > xt["floor_q_dbfs"] + 6
    # I beside Q against the single channel's sine record: the same input, reset and decks
    single = np.loadtxt(build / "sdm" / "spec" / "sine" / "tt" / "records.txt", ndmin=2)[:, 0]
    pair_i = np.loadtxt(crosstalk / "records.txt", ndmin=2)[:, 0]
    if single.size != pair_i.size:
        raise SystemExit(f"the sine record holds {single.size} decisions, the crosstalk record {pair_i.size}")
    differ = int(np.sum(single != pair_i))
    xt_text = (f"{xt['crosstalk_db']:.1f} dBc" if resolved else
               f"not resolved: the tone's bins in Q read {xt['line_q_dbfs']:.1f} dBFS against Q's own "
               f"floor of {xt['floor_q_dbfs']:.1f} dBFS in three bins, so the line lies below "
               f"{xt['floor_q_dbfs'] - xt['line_i_dbfs'] + 6:.0f} dBc")
    src = source(build / "sdm" / "spec", "dc")
    return [
        "## The I/Q pair (netlist/sdm_iq.spice)", "",
        "Two whole channels, each with its own phase generator, bias, DACs and dout register. Only "
        "the supply, clock, reset, references and vcm are shared, each over an estimated 200 um "
        "wire (the kit's met3 resistance and 0.1 fF/um).", "",
        "| pin | direction | function |", "|---|---|---|",
        "| vdd, vss | supply | 1.7 to 1.9 V, shared |",
        "| clk | in | 6.4 MHz, shared; each channel's generator is clocked through its own cells |",
        "| rst_n | in | active-low reset, shared |",
        "| vrefp, vrefn, vcm | in | references and common mode, shared |",
        "| ibias_i, ibias_q | in | 10 uA into each pin |",
        "| xip, xin / xqp, xqn | in | each channel's analog input, as xp, xn |",
        "| dout_i, dout_q | out | each channel's registered bitstream |",
        "| y_i, y_q | out | each channel's comparator decision (for benches) |", "",
        "| figure | value | source |", "|---|---|---|",
        f"| supply current of the pair at tt, I at +0.5 FS and Q at -0.5 FS, both IBIAS included | "
        f"{dc['idd_iq_ua']:.1f} uA (one channel at +0.25 FS: {dc['idd_ua']:.1f} uA) | dc bench at tt, {src} |",
        f"| I/Q gain error at 32.3 kHz, largest of five pairs of gres mismatch draws | "
        f"{iq['gain_err_db']:.4f} dB | model (iq bench at tt) |",
        f"| I/Q phase error at 32.3 kHz, largest of the five | {iq['phase_err_deg']:.3f} deg | model (iq bench at tt) |",
        f"| image rejection, least of the five | {iq['irr_db']:.1f} dB | model (iq bench at tt) |",
        f"| crosstalk: a -3.5 dBFS tone at 31.25 kHz on I, +0.1 FS DC on Q, the tone's line in Q "
        f"against I's, 1024 decisions | {xt_text} | {crosstalk_run}, the pair on transistors at tt, "
        f"{src} |",
        f"| decisions of I with Q converting beside it that differ from the single channel's sine "
        f"record on the same input | {differ} of {single.size} | the crosstalk run against the sine "
        f"bench of {run} |", "",
        "The matching figures bound the mismatch rather than resolve it: the model's noise in the "
        "tone's bin limits the estimate to about 80 dB of image rejection at 65536 samples, and a "
        "reading below that moves by a few dB with the noise seeds. Each channel takes the block "
        "runs' figures at tt with its own fixed-seed mismatch draw of gres. The transfer is the same "
        "in both channels and slightly compressive at DC (the ideal loop's long-run mean at +0.5 FS "
        "is 0.4884). The supply current, matching and dc rows come from " + run + "; the crosstalk "
        "from " + crosstalk_run + ".", ""]


def decimator_section(build: Path, run: str) -> list[str]:
    """The decimator pair: pins, word format and timing, droop, SNDR, area and power."""
    spec = build / "sdm" / "spec"
    tb = printed(spec / "cic_tb" / "tt" / "command.log",
                 ["bit_sndr_i_db", "word_sndr_i_db", "bit_sndr_q_db", "word_sndr_q_db",
                  "droop_32k_db", "droop_100k_db", "droop_200k_db"])
    fl = printed(spec / "cic_flow" / "tt" / "command.log",
                 ["area_um2", "die_area_um2", "power_tt_uw", "power_uw", "setup_slack_ns",
                  "hold_slack_ns", "gate_mismatches"])
    return [
        "## The decimator pair (logic/cic_iq.sv)", "",
        "Two sinc3 decimators by 4 (Hogenauer form, differential delay 1) turn dout_i and dout_q "
        "into 8-bit words at 1.6 MS/s for the receiver's own filter. Both share one divide-by-4 "
        "counter, so word_i and word_q are taken on the same clock and flagged by one valid pulse.", "",
        "| pin | direction | function |", "|---|---|---|",
        "| clk | in | 6.4 MHz, the modulators' clock |",
        "| rst_n | in | active low, asynchronous; released through two flops on clk's rise |",
        "| dout_i, dout_q | in | the channels' bitstreams (1 = +FS), sampled on clk's rise |",
        "| word_i[7:0], word_q[7:0] | out | two's complement, -64 to +64 LSB for -1 to +1 FS; "
        "change on clk's fall |",
        "| valid | out | high for one clk cycle; the words are read on the rise that ends it |", "",
        "| figure | value | source |", "|---|---|---|",
        "| word rate | 1.6 MS/s (one word a channel every 4 clocks) | RTL |",
        "| word of decisions x[n] (n = the integrating clk rise, from 1) | word read at rise e "
        "(e = 5, 9, 13 ...) = sum of h[j] x[e-4-j], h = 1 3 6 10 12 12 10 6 3 1 | RTL, cic_tb |",
        "| latency | 4 clocks from the newest decision's sampling rise to the rise that reads its "
        "word; group delay of the filter 4.5 decisions more | RTL |",
        "| valid timing | rises after a clk rise, falls after the next; a word changes on the clk "
        "fall before valid rises and holds for four clocks | RTL |",
        "| reset | words 0 and valid low while rst_n is low, with or without the clock; the first "
        "decision integrated is the one sampled on the third clk rise after rst_n rises | RTL, cic_reset |",
        f"| droop at 32, 100 and 200 kHz | {tb['droop_32k_db']:.2f}, {tb['droop_100k_db']:.2f}, "
        f"{tb['droop_200k_db']:.2f} dB | sinc3 response (sdm/cic.py) |",
        f"| SNDR, -2.5 dBFS at 32.3 kHz, 65536 decisions (ideal loop model): bitstream, and words "
        f"with the droop divided out | I {tb['bit_sndr_i_db']:.2f} and {tb['word_sndr_i_db']:.2f} dB, "
        f"Q {tb['bit_sndr_q_db']:.2f} and {tb['word_sndr_q_db']:.2f} dB | model and RTL (cic_tb) |",
        f"| cell area of the pair (die) | {fl['area_um2']:.0f} um2 ({fl['die_area_um2']:.0f} um2) | routed logic (cic_flow) |",
        f"| power of the pair at tt, 1.8 V, with the activity of 4096 clocks of the tone record | "
        f"{fl['power_tt_uw']:.1f} uW (the flow's own estimate with its default activity, worse "
        f"corner: {fl['power_uw']:.1f} uW) | routed logic (cic_flow, OpenSTA) |",
        f"| worst setup / hold slack, slow and fast Liberty, 5 % derate | {fl['setup_slack_ns']:.2f} / "
        f"{fl['hold_slack_ns']:.2f} ns | routed logic (cic_flow) |",
        f"| routed netlist against the RTL in Icarus, cycles whose words or valid differ | "
        f"{int(fl['gate_mismatches'])} | routed logic (cic_flow, kit cell models) |", "",
        "The words' SNDR comes from the ideal loop's bitstreams (the model with ideal parameters), "
        "so it shows what the decimator keeps, not the circuit's SNDR. All figures from " + run + ".", ""]


def model_curves(build: Path) -> dict[str, tuple[list[float], list[float]]]:
    curves = {}
    for c in CORNERS:
        log = build / "sdm" / "spec" / "model" / c / "command.log"
        if not log.exists():
            raise SystemExit(f"missing {log}")
        pts = [(-float(a.replace("p", ".")), float(v))
               for a, v in re.findall(r"^sndr_m(\d+p\d+) = (\S+)", log.read_text(), re.MULTILINE)]
        if len(pts) < 10:
            raise SystemExit(f"{log}: {len(pts)} amplitudes")
        curves[c] = ([p[0] for p in pts], [p[1] for p in pts])
    return curves


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True, help="the run that made the figures, e.g. 'the CI run of commit abc1234'")
    ap.add_argument("--build", default=str(ROOT / "build" / "signoff"))
    ap.add_argument("--crosstalk", default=str(ROOT / "build" / "signoff" / "long.sim.crosstalk" / "spec"
                                               / "crosstalk" / "tt"), help="the crosstalk run's folder")
    ap.add_argument("--crosstalk-run", required=True, help="the run that made the crosstalk figure")
    a = ap.parse_args()
    build = Path(a.build)
    img = ROOT / "doc" / "img"

    curves = model_curves(build)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for c, (x, y) in curves.items():
        ax.plot(x, y, marker="o", ms=3, lw=1, label=c)
    ax.axhline(45, color="k", ls="--", lw=0.8)
    ax.set_xlabel("input amplitude (dBFS)")
    ax.set_ylabel("SNDR in 200 kHz (dB)")
    ax.set_title("Model: SNDR against amplitude, 65536 samples, 8 phases averaged", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(img / "model_sndr_amplitude.png")
    plt.close(fig)

    ptt = build / "sdm" / "spec" / "model" / "tt" / "params.txt"
    params = read_params(ptt)
    x_tt, y_tt = curves["tt"]
    peak = x_tt[max(range(len(y_tt)), key=lambda i: y_tt[i])]
    bits = run_model(ptt, {"amp_dbfs": peak, "bin": 331}, 65536)
    plot(bits, img / "model_spectrum_tt.png", log_f=True, fmax=3.2e6, floor=-140,
         title=f"Model at tt, {peak:.1f} dBFS, bin 331 of 65536, one phase (noise an estimate)")

    md = ["# bafresonator_sdm datasheet", "",
          f"Generated by doc/datasheet.py from {a.run}: signoff's spec/values.csv of "
          "signoff/sdm.toml and signoff/int1.toml and the model bench's output at each corner. "
          "Do not edit; run `make datasheet`.", "",
          "## What it is", "",
          "A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator "
          "on SKY130 for one I or Q channel of a narrowband receiver's baseband: 200 kHz band, "
          "6.4 MHz clock (OSR 16), 1.8 V. Its loop is a double-delay resonator: two delaying "
          "integrators share a local feedback g = Cg/Cint1 = 1/78 that puts the noise-transfer "
          "zeros near their optimum, NTF(z) = 1 - 2z^-1 + (1+g)z^-2; the second integrator is "
          "damped by Cd = Cint2/13 (eps2 = 1/13), which moves the zeros inside the unit circle to "
          "radius 0.967, so the built loop's NTF has the zeros of z^2 - (2 - eps2)z + 1 - eps2 + g; "
          "the formula above is the undamped loop's.", "",
          "## Pins (top cell sdm, netlist/sdm.spice)", "",
          "| pin | direction | function |", "|---|---|---|",
          "| vdd, vss | supply | 1.7 to 1.9 V |",
          "| clk | in | 6.4 MHz clock, from an hd buffer; the logic makes the two phases |",
          "| rst_n | in | active-low reset; the integrators are released on the first Phi1 fall after it rises |",
          "| xp, xn | in | analog input, common mode vcm, +/-0.5 V a side at full scale |",
          "| vrefp, vrefn | in | references, 1.4 V and 0.4 V (full scale 1.0 V differential) |",
          "| vcm | in | common mode, 0.9 V |",
          "| ibias | in | 10 uA into the pin |",
          "| dout | out | registered bitstream (1 = +FS), changes at Phi2's start |",
          "| y | out | the comparator's decision (for benches) |", "",
          "Conditions: " + "; ".join(f"{c}: {CONDITIONS[c]}" for c in CORNERS) + ". Mismatch: 20 "
          "fixed-seed samples at tt where a row says so.", "",
          "## Block diagram", "",
          "    xp,xn -Cs1->[ int1: ota1 + int1_caps ]-- v1 -Cs2->[ int2: ota2 + int2_caps ]-- v2 ->[ comp ]-- y ->[ logic ]-- dout",
          "                 ^ -y Vref (dac, Cs1)      |           ^ -y Vref (dac, Cdac2)      |  StrongARM     |",
          "                 |                         |           +- -Cd v2 (damping, 1/13)   |  + SR latch    |",
          "                 +------ -Cg v2 (resonator, Cg:Cint1 = 1:78, crossed) -------------+                |",
          "      clk ->[ logic: non-overlapping Phi1 Phi1d Phi2 Phi2d, reset release ]-- phases to every switch",
          "      ibias ->[ bias ]-- to both OTAs", "",
          "## Every row at every corner", "",
          "The source column is read from each bench's own runs: signoff records, for every run, "
          "the netlist of each cell it simulated and whether Magic extracted it from the layout "
          "(capacitance only). The model's rows name the cells of the block runs that set its "
          "parameters. Status is signoff's verdict (its table adds \"on the schematic\" wherever "
          "a bench holds a schematic cell, which the source column names); only SIGNOFF PASS is "
          "signed off.", "",
          "### signoff/sdm.toml", ""] + config_table("sdm", build) + [
          "", "### signoff/int1.toml (the drawn leaves and their top cell int1)", ""] + config_table("int1", build) + [
          ""] + pair_section(build, a.run, Path(a.crosstalk), a.crosstalk_run) + (
          decimator_section(build, a.run)) + [
          "", "## Model parameters at tt", "",
          f"From the model bench's block runs at tt (`{ptt.relative_to(build)}`); noise figures are "
          "estimates.", "", "| parameter | value | source |", "|---|---|---|"]
    for ln in ptt.read_text().splitlines():
        m = re.match(r"^(\w+) = (\S+)\s*(?:#\s*(.*))?$", ln)
        if m:
            md.append(f"| {m.group(1)} | {float(m.group(2)):.4g} | {m.group(3) or ''} |")
    md += ["", "## Plots", "",
           "![Model SNDR against amplitude at each corner](img/model_sndr_amplitude.png)", "",
           "Model, each corner's parameters from its own block runs (" + a.run + ").", "",
           "![Model spectrum at tt](img/model_spectrum_tt.png)", "",
           f"Model at tt, {peak:.1f} dBFS (the sweep's peak), one tone phase; thermal noise an "
           f"estimate (noise = {int(params['noise'])}).", "",
           "![Transistor sine record at tt](img/sine_tt_spectrum.png)", "",
           "Transistor sine record at tt, 1024 decisions (whole modulator, bias, ota1 and int1_caps "
           "extracted), beside the model on the same input samples from the same reset state "
           "(thermal noise estimate off). One 1024-decision record's SNDR moves by several dB "
           "with the tone's phase; the model carries the SNDR rows (verification notes).", "",
           "![The drawn core](img/int1_core.png)", "",
           "The drawn first integrator: int1_caps, ota1 and bias abutting (layout/int1.py).", ""]
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(md) + "\n")
    print("wrote doc/datasheet.md, doc/img/model_sndr_amplitude.png, doc/img/model_spectrum_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
