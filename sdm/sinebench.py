"""The sine bench (a signoff command bench): SNDR of the whole modulator on transistors for a
-3.5 dBFS tone at 31.25 kHz, beside the real-number model on the record's own input from the same
reset state (review F11).

It writes the deck benches/sine.sp (its includes inlined) headed by $SIGNOFF_HEADER and
$SIGNOFF_NETLIST into $SIGNOFF_DIR/tran/, and runs the model's block decks at this corner
(sdm/blockruns.py, nominal comparator: the transistor record has no mismatch either), then the
record, one run at a time: signoff counts a command bench as one core, and the record, the
longest run of a sign-off, ends last.
The record is COUNT decisions after SKIP settling ones; the tone sits at bin COUNT/1024 * 5, so
31.25 kHz whatever the length. Prints:
    t_release_ns, mean_fs, sndr_db    the transistor record (Hann window, sdm/spectrum.py)
    model_sndr_db                     the model on the same input samples (x at the end of each
                                      p1, when Cs1 is disconnected from it) from the same reset,
                                      thermal noise ESTIMATE off, decisions SKIP .. SKIP+COUNT-1
    model_noise_sndr_db               the same with the model's thermal noise ESTIMATE on
    traj_cycles, traj_rms_pct         held v1 and v2 against the model's states (sdm/trajectory.py)
    wrong_decisions                   decisions of the opposite sign to the v2 they were taken on
                                      (just before pc rises), |v2| beyond the comparator deck's
                                      resolution_mv at this corner
    iterations_per_clock, timepoints_per_clock, cpu_s_per_clock   ngspice's own counts
Usage: python3 sdm/sinebench.py [COUNT]   (1024 in CI; 4096 is the long record, `make sine-long`)
Exits non-zero when a run fails, its record can't be read or the model can't run.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm import decks  # noqa: E402
from sdm.blockruns import comp_resolution, params_file, write_blocks  # noqa: E402
from sdm.model import ModelError, read_params, run, write_params  # noqa: E402
from sdm.record import TCLK, decided_v2, decisions, states  # noqa: E402
from sdm.spectrum import RecordError, sndr_db  # noqa: E402
from sdm.trajectory import compare, wrong_decisions  # noqa: E402

FS = 1 / TCLK
BAND = 200e3
SKIP = 32
AMP = 10 ** (-3.5 / 20)          # units of FS (1.0 V differential), as benches/sine.sp sets it
TAIL = 2                         # clocks simulated after the last decision is read


def write_deck(top: Path, count: int, template: str = "sine.sp") -> tuple[Path, float]:
    """A sine deck (benches/sine.sp, or the crosstalk deck) for a record of count decisions, in
    top/tran/, and the clocks it simulates."""
    deck = decks.write(ROOT / "benches" / template, top / "tran")
    text = deck.read_text()
    m = re.search(r"^\.param trst = \{([\d.]+)\*tclk\}", text, re.MULTILINE)
    stop = re.compile(r"^tran 10n \S+ 0$", re.MULTILINE)
    if not m or len(stop.findall(text)) != 1:
        raise RecordError(f"benches/{template}: no '.param trst = {{N*tclk}}' or not one 'tran 10n STOP 0' line")
    clocks = float(m.group(1)) + 1 + SKIP + count + TAIL
    deck.write_text(stop.sub(f"tran 10n {clocks * TCLK * 1e6:.6f}u 0", text))
    return deck, clocks


def record_length(argv: list[str]) -> int:
    """The record's length from the command line (1024 if none), a multiple of 1024; SystemExit(2)
    with the usage otherwise."""
    count = int(argv[1]) if len(argv) > 1 and argv[1].isdigit() else (1024 if len(argv) == 1 else 0)
    if count <= 0 or count % 1024:
        print(f"usage: python3 {argv[0]} [COUNT], COUNT a multiple of 1024", file=sys.stderr)
        raise SystemExit(2)
    return count


def main() -> int:
    count = record_length(sys.argv)
    tone_bin = 5 * count // 1024
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        deck, clocks = write_deck(top, count)
    except RecordError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    try:
        logs = decks.run_all(write_blocks(top) + [("tran", deck)])
        figs = {n: decks.figures(logs[n]) for n in logs if n != "tran"}
        params = params_file(top, figs)
        margin = comp_resolution(figs)
        log = logs["tran"]
    except (RecordError, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    try:
        n = SKIP + count
        bits, ts, t_rel = decisions(top / "tran" / "sine.txt", vdd, n)
        v1, v2 = states(top / "tran" / "states.txt", t_rel, n)
        fin = tone_bin / count * FS
        # x held on Cs1 at the end of the p1 that holds state j (p1d opens ~1 ns later)
        x = AMP * np.sin(2 * np.pi * fin * (t_rel + np.arange(n) * TCLK))
        # the decision read at ts reflects the input sampled about two clocks earlier
        ref = np.sin(2 * np.pi * fin * (ts[SKIP:] - 2 * TCLK))
        quiet = read_params(params)
        quiet["noise"] = 0
        quiet = write_params(top / "params_quiet.txt", quiet,
                             title="params.txt with the thermal noise ESTIMATE off")
        ym, v1m, v2m = run(quiet, x, n, state=True)
        yn = run(params, x, n)
        traj = compare((bits, v1, v2), (ym, v1m, v2m))
        print(f"t_release_ns = {t_rel * 1e9:.3f}")
        print(f"mean_fs = {bits[SKIP:].mean():.5f}")
        print(f"sndr_db = {sndr_db(bits[SKIP:], FS, BAND, tone_bin, expect_len=count, reference=ref):.3f}")
        print(f"model_sndr_db = {sndr_db(ym[SKIP:], FS, BAND, tone_bin, expect_len=count, reference=ref):.3f}")
        print(f"model_noise_sndr_db = {sndr_db(yn[SKIP:], FS, BAND, tone_bin, expect_len=count, reference=ref):.3f}")
        print(f"traj_cycles = {traj['cycles']}")
        print(f"traj_rms_pct = {traj['rms_pct']:.3f}")
        decided = decided_v2(top / "tran" / "states.txt", top / "tran" / "pc.txt", t_rel, n, vdd)
        print(f"wrong_decisions = {wrong_decisions(bits, decided, margin)}")
        decks.print_per_clock(log, clocks)
        np.savetxt(top / "records.txt", np.column_stack([bits, v1, v2, ym, v1m, v2m, x]), fmt="%.6e",
                   header="transistor y v1 v2, model y v1 v2 (noise off), input x; decision j a row")
    except (RecordError, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
