"""The model's parameters from block runs at the corner that signoff gives (architecture, section 6).

Runs the block decks below through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (so the drawn int1 leaves
are extracted here as in every row's bench), each a single-thread ngspice run in its own folder
under DIR/blocks/, one after another (JOBS) at a lower scheduling priority, and maps their figures onto sdm_model's parameters:

    b1 gr c1 b2 eps1 eps2   gres          the loop coefficients and leaks, as realised
    a1_db a1_min_db         ota1_dc       OTA1 gain at mid swing and least over +/-0.5 V
    a2_db a2_min_db         ota2_dc       OTA2 gain at mid swing and least over +/-0.8 V
    sr1 tau1 tw             ota1_settle   OTA1 slew rate and time constant of its Phi2 step, window
    sr2 tau2                ota2_settle   the same for OTA2
    vos                     comp          comparator offset: of the fixed-seed mismatch draw
                                          COMP_SEED at this corner for the model bench (review
                                          F7), of the nominal run for the benches that compare the
                                          model with nominal transistor records (dc, sine)
    sn1 clip1, sn2 clip2    ota1_noise, ota2_noise   input noise density at 1 MHz (.noise, an
                                          ESTIMATE) and the least output limit
    cs1 cg cint1 cs2 cdac2 cd cint2       capunit's unit capacitor at the corner times each
                                          capacitor's unit count in netlist/int1_caps.spice and
                                          netlist/int2_caps.spice
    temp_k                  the corner's temperature (SIGNOFF_TEMP)
    noise, seed             1 (thermal noise estimate on), 1 (fixed seed)

No parameter is typed in: a figure that a run did not print, or a run that failed, raises. The
parameter file is written with each value's source (sdm/model.py's write_params).
Usage inside a command bench: python3 sdm/blockruns.py  (writes $SIGNOFF_DIR/params.txt)
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm import decks  # noqa: E402
from sdm.model import write_params  # noqa: E402
from sdm.spectrum import RecordError  # noqa: E402

DECKS = ("gres", "ota1_settle", "ota2_settle", "ota1_dc", "ota2_dc", "comp", "ota1_noise",
         "ota2_noise", "capunit")
JOBS = 1             # a command bench counts as one core: its runs go one after another
NICE = 5             # below the sine record, the longest single run of a sign-off
COMP_SEED = 1        # the comparator's mismatch draw in the model bench: comp_offset's sample 1
# capacitor instance -> (netlist, parameter): the p side's instance carries the unit count m
UNITS = {"xcs1_p": ("int1_caps", "cs1"), "xcg_p": ("int1_caps", "cg"), "xcint_p": ("int1_caps", "cint1"),
         "xcs2_p": ("int2_caps", "cs2"), "xcdac_p": ("int2_caps", "cdac2"), "xcd_p": ("int2_caps", "cd")}
UNITS2 = {"xcint_p": ("int2_caps", "cint2")}


def write_blocks(top: Path, names=DECKS, seeds: dict | None = None) -> list[tuple[str, Path]]:
    """Write the named block decks under top/blocks/NAME/ (a deck named in seeds with that seed's
    mismatch draw); returns (name, deck) for each, for decks.run_all."""
    seeds = seeds or {}
    out = []
    for n in names:
        run = top / "blocks" / n
        header = decks.mismatch_header(run, seeds[n]) if n in seeds else None
        out.append((n, decks.write(ROOT / "benches" / f"{n}.sp", run, header=header)))
    return out


def run_blocks(top: Path, names=DECKS, jobs: int = JOBS, seeds: dict | None = None) -> dict[str, dict[str, float]]:
    """Run the named block decks under top/blocks/NAME/; return each run's printed figures."""
    logs = decks.run_all(write_blocks(top, names, seeds), jobs, nice=NICE)
    return {n: decks.figures(text) for n, text in logs.items()}


def unit_counts() -> dict[str, int]:
    """Unit count of each capacitor (m of its p-side instance) in the integrators' netlists."""
    counts = {}
    for table in (UNITS, UNITS2):
        for inst, (cell, name) in table.items():
            text = (ROOT / "netlist" / f"{cell}.spice").read_text()
            m = re.search(rf"^{inst}\s.*\bsky130_fd_pr__cap_mim_m3_1\b.*\bm=(\d+)", text, re.MULTILINE)
            if not m:
                raise RecordError(f"netlist/{cell}.spice: no {inst} capacitor with m=")
            counts[name] = int(m.group(1))
    return counts


def parameters(figs: dict[str, dict[str, float]], temp_c: float,
               comp_seed: int | None = None) -> dict[str, tuple[float, str]]:
    """sdm_model's parameters, each (value, source), from the block runs' figures; comp_seed names
    the comparator run's mismatch draw (None: nominal)."""
    def f(bench: str, name: str) -> float:
        if name not in figs.get(bench, {}):
            raise RecordError(f"block run {bench} printed no {name}")
        return figs[bench][name]

    p = {k: (f("gres", k), "gres") for k in ("b1", "gr", "c1", "b2", "eps1", "eps2")}
    for i in (1, 2):
        p[f"a{i}_db"] = (f(f"ota{i}_dc", "gain_mid_db"), f"ota{i}_dc gain_mid_db")
        p[f"a{i}_min_db"] = (f(f"ota{i}_dc", "gain_min_db"), f"ota{i}_dc gain_min_db")
        p[f"sr{i}"] = (f(f"ota{i}_settle", "sr_vus") * 1e6, f"ota{i}_settle sr_vus, V/s")
        p[f"tau{i}"] = (f(f"ota{i}_settle", "tau_ns") * 1e-9, f"ota{i}_settle tau_ns, s")
        p[f"sn{i}"] = (f(f"ota{i}_noise", "sn_v2hz"), f"ota{i}_noise sn_v2hz at 1 MHz, ESTIMATE (.noise)")
        p[f"clip{i}"] = (f(f"ota{i}_noise", "clip_v"), f"ota{i}_noise clip_v")
    p["tw"] = (f("ota1_settle", "tw_ns") * 1e-9, "ota1_settle tw_ns, s")
    draw = f"mismatch draw, seed {comp_seed}" if comp_seed is not None else "nominal, no mismatch"
    p["vos"] = (f("comp", "offset_mv") * 1e-3, f"comp offset_mv, V ({draw})")
    p["temp_k"] = (temp_c + 273.15, "SIGNOFF_TEMP + 273.15")
    cu = f("capunit", "cu_ff") * 1e-15
    for name, n in unit_counts().items():
        p[name] = (n * cu, f"{n} x capunit cu_ff")
    p["noise"] = (1, "thermal noise ESTIMATE on")
    p["seed"] = (1, "fixed seed")
    return p


def comp_resolution(figs: dict[str, dict[str, float]]) -> float:
    """The comparator deck's resolution in volts: the least held v2 on OTA2's output that it decides
    right from either previous decision (benches/comp.sp), the margin of the decision_sign count."""
    if "resolution_mv" not in figs.get("comp", {}):
        raise RecordError("the comparator deck printed no resolution_mv")
    return figs["comp"]["resolution_mv"] * 1e-3


def params_file(top: Path, figs: dict[str, dict[str, float]], comp_seed: int | None = None) -> Path:
    """Write top/params.txt from the block runs' figures; returns its path."""
    params = parameters(figs, float(os.environ["SIGNOFF_TEMP"]), comp_seed)
    return write_params(top / "params.txt", params,
                        title=f"sdm_model parameters at {os.environ.get('SIGNOFF_CORNER', '?')}, "
                              "from block runs (sdm/blockruns.py)")


def block_parameters(top: Path, comp_seed: int | None = None, jobs: int = JOBS) -> Path:
    """Run the block decks in top and write top/params.txt; returns its path. With comp_seed, the
    comparator deck runs with that mismatch draw at this corner."""
    figs = run_blocks(top, jobs=jobs, seeds={"comp": comp_seed} if comp_seed is not None else None)
    return params_file(top, figs, comp_seed)


if __name__ == "__main__":
    try:
        print(block_parameters(Path(os.environ["SIGNOFF_DIR"])))
    except RecordError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
