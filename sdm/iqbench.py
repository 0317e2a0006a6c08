"""The I/Q matching bench (a signoff command bench; architecture, section 9): gain and phase error
between the two channels of the I/Q pair at one tone, and the pair's image rejection, from the
real-number model. At the corner that signoff gives it runs the model's block decks once, nominal
(sdm/blockruns.py, every deck but gres; the comparator nominal too), and gres once for each of
the fixed-seed mismatch draws 1 .. 10, each in its own folder $SIGNOFF_DIR/drawS/, one ngspice at
a time. Each draw's parameter file, $SIGNOFF_DIR/drawS/params.txt, holds the nominal figures
with that draw's gres figures and noise seed S. The draws are paired (1, 2) ... (9, 10), channel
I with the first and Q with the second, and both channels convert the same sine (AMP_DBFS, tone
bin 331 of 65536, phase 0) with their own thermal noise ESTIMATE. Each channel's complex tone
amplitude is the single DFT bin of its coherent record (sdm/iq.py). Prints:
    iq_gain_err_db_pK      20 log10(|A_Q| / |A_I|) of pair K, signed
    iq_phase_err_deg_pK    angle(A_Q / A_I) of pair K, signed
    iq_irr_db_pK           image rejection ratio of pair K
    gain_err_db            the largest |gain error| over the pairs
    phase_err_deg          the largest |phase error|
    irr_db                 the least image rejection ratio
    g_drawS                the resonator g of each draw, as gres prints it
Each channel's tone and SNDR are comment lines.

At 65536 samples the quantisation and thermal noise that fall into the tone's bin limit the
estimate to about 80 dB (two channels with the same parameters read 75 to 85 dB). A pair that
reads near that is bounded by the estimate rather than resolved, and a reading below it still
moves by a few dB with the noise seeds.

Exits non-zero when a block run fails, a figure is missing, a channel's record can't be judged or
the model can't run (build it: make model).
"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm import decks  # noqa: E402
from sdm.blockruns import DECKS, NICE, parameters, write_blocks  # noqa: E402
from sdm.iq import Match, match, tone_amplitude, worst  # noqa: E402
from sdm.model import BAND, FS, N, TONE, ModelError, run, tone, write_params  # noqa: E402
from sdm.spectrum import RecordError, sndr_db  # noqa: E402

DRAWS = range(1, 11)
PAIRS = [(i, i + 1) for i in DRAWS[::2]]        # (I, Q): (1, 2) ... (9, 10)
# the sine bench's amplitude, 1 dB below the model's SNDR peak, so that no draw's loop nears overload
AMP_DBFS = -3.5
GRES = ("b1", "gr", "c1", "b2", "eps1", "eps2")


def run_decks(top: Path) -> tuple[dict, dict]:
    """Run the nominal block decks and each draw's gres, one at a time; return the nominal figures
    and each draw's gres figures."""
    nominal = write_blocks(top, [d for d in DECKS if d != "gres"])
    draws = [(f"gres_draw{s}", deck) for s in DRAWS
             for _, deck in write_blocks(top / f"draw{s}", ["gres"], seeds={"gres": s})]
    logs = decks.run_all(nominal + draws, jobs=1, nice=NICE)
    figs = {name: decks.figures(text) for name, text in logs.items()}
    return ({name: figs[name] for name, _ in nominal},
            {s: figs[f"gres_draw{s}"] for s in DRAWS})


def draw_params(top: Path, nominal: dict, gres: dict, seed: int, temp_c: float) -> Path:
    """Write top/drawS/params.txt: the nominal figures with draw S's gres and noise seed S."""
    params = parameters(dict(nominal, gres=gres), temp_c)
    for name in GRES:
        params[name] = (params[name][0], f"gres, mismatch draw seed {seed}")
    params["seed"] = (seed, "noise seed of this channel (its draw's)")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    (top / f"draw{seed}").mkdir(parents=True, exist_ok=True)
    return write_params(top / f"draw{seed}" / "params.txt", params,
                        title=f"sdm_model parameters at {corner}, gres mismatch draw seed {seed} "
                              "(sdm/iqbench.py)")


def channel(params: Path, seed: int) -> tuple[complex, float]:
    """Complex tone amplitude and SNDR of one channel's record (noise seed as given)."""
    sine = dict(amp_dbfs=AMP_DBFS, bin=TONE, phase=0.0)
    y = run(params, sine, N, seed=seed)
    sndr = sndr_db(y, FS, BAND, TONE, expect_len=N, reference=tone(AMP_DBFS, TONE, N))
    return tone_amplitude(y, TONE, N), sndr


def measure(params: dict, pairs=PAIRS) -> tuple[list[Match], dict]:
    """Each pair's match from the draws' parameter files {seed: path}; also each channel's
    (amplitude, SNDR). A pair that matches exactly (its IRR infinite) raises: the two channels'
    noise did not act."""
    chans = {s: channel(params[s], s) for pair in pairs for s in pair}
    out = []
    for k, (i, q) in enumerate(pairs, 1):
        m = match(chans[i][0], chans[q][0])
        if not math.isfinite(m.irr_db):
            raise RecordError(f"pair {k}: draws {i} and {q} give exactly the same tone, so the "
                              "channels' noise did not act")
        out.append(m)
    return out, chans


def main() -> int:
    try:
        top = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        print(f"error: SIGNOFF_DIR and SIGNOFF_TEMP must be set by signoff: {e}", file=sys.stderr)
        return 1

    try:
        nominal, gres = run_decks(top)
        g = {}
        for s in DRAWS:
            if "g" not in gres[s]:
                raise RecordError(f"gres of draw {s} printed no g")
            g[s] = gres[s]["g"]
        params = {s: draw_params(top, nominal, gres[s], s, temp_c) for s in DRAWS}
        matches, chans = measure(params)
        wst = worst(matches)
    except (RecordError, ModelError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1

    print(f"# tone {AMP_DBFS} dBFS at bin {TONE} of {N}, phase 0 in both channels; "
          "thermal noise ESTIMATE on, own seed per channel")
    for s in DRAWS:
        a, sndr = chans[s]
        print(f"# draw {s}: |A| = {abs(a):.6f} FS, angle {math.degrees(math.atan2(a.imag, a.real)):.4f} deg, "
              f"SNDR {sndr:.2f} dB")
    for k, ((i, q), m) in enumerate(zip(PAIRS, matches), 1):
        print(f"# pair {k}: I draw {i}, Q draw {q}")
        print(f"iq_gain_err_db_p{k} = {m.gain_db:.6f}")
        print(f"iq_phase_err_deg_p{k} = {m.phase_deg:.6f}")
        print(f"iq_irr_db_p{k} = {m.irr_db:.2f}")
    print("# worst over the pairs; near 80 dB the IRR is the estimate's floor, not the mismatch")
    print(f"gain_err_db = {wst.gain_db:.6f}")
    print(f"phase_err_deg = {wst.phase_deg:.6f}")
    print(f"irr_db = {wst.irr_db:.2f}")
    for s in DRAWS:
        print(f"g_draw{s} = {g[s]:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
