"""Driver of the real-number model of the loop (model/sdm_model.sv, run through model/model_tb.sv;
`make model` builds build/model/model_tb with Verilator).

    write_params(path, params)      writes a parameter file: params maps each name to
                                    (value, source) or to a value alone
    read_params(path)               reads one, strictly (ModelError on a missing file, an unknown,
                                    repeated or missing name, or a value that is not a number)
    run(params_path, x, n, seed)    decisions (+1/-1) of one record of n from reset; x is a DC
                                    input (float, units of FS), a sine dict(amp_dbfs=, bin=,
                                    phase=0.0) or a sequence of n inputs (a transistor record's
                                    own samples); records=M gives M records (an array M x n), the
                                    sine's phase stepping by 2 pi / M
    sweep(params_path)              SNDR at -8 ... -1 dBFS in 0.5 dB steps, tone bin 331 of 65536,
                                    each amplitude averaged over 8 tone phases as budget/budget.py
                                    averages (signal and in-band noise powers averaged, then the
                                    ratio; sdm/spectrum.py's inband_powers), and the peak
    dc_means(params_path, inputs)   bitstream means over 256 decisions from the reset state,
                                    decision 0 (the forced +1) included, as sdm/record.py counts
                                    the transistor record (sdm/dcbench.py)

Decision i of a record is sdm/loop.py's y[i]: y[0] = +1 is the comparator's reset state. With
noise = 1 in the parameters the model adds its thermal noise ESTIMATE (kT/C and OTA white noise
computed from the capacitors and sn1, sn2; ngspice's devices are silent in a transient).

Command line (prints `name = value` lines, exits non-zero on any failure):
    python3 sdm/model.py sweep PARAMS            sndr_m8p00 ... sndr_m1p00, sndr_peak_db, peak_dbfs
    python3 sdm/model.py dc PARAMS X [X ...]     mean_<x> for each DC input
"""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm.spectrum import RecordError, inband_powers  # noqa: E402

BIN = Path(os.environ.get("SDM_MODEL_BIN", ROOT / "build" / "model" / "model_tb"))
FS = 6.4e6
BAND = 200e3
N = 65536
TONE = 331                                   # 32.3 kHz: 3rd and 5th harmonics in band
AMPS = np.arange(-8.0, -0.5, 0.5)            # -8 ... -1 dBFS, 15 amplitudes (as budget/budget.py)
PHASES = 8
DC_COUNT = 256
JOBS = 1                                     # model runs at once (a command bench is one core)

# every name is required (model/sdm_model.sv has the same list)
NAMES = ("b1", "gr", "c1", "b2", "eps1", "eps2",
         "a1_db", "a1_min_db", "a2_db", "a2_min_db",
         "sr1", "tau1", "sr2", "tau2", "tw",
         "vos",
         "temp_k", "cs1", "cg", "cint1", "cs2", "cdac2", "cd", "cint2",
         "sn1", "sn2",
         "clip1", "clip2", "noise", "seed")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ModelError(RuntimeError):
    """The model could not be run or its parameters or output are not valid."""


def _check(p: dict, where: str) -> None:
    missing = [k for k in NAMES if k not in p]
    if missing:
        raise ModelError(f"{where}: parameter(s) missing: {', '.join(missing)}")
    rules = [("noise", p["noise"] in (0.0, 1.0), "must be 0 or 1"),
             ("seed", p["seed"] >= 0 and p["seed"] == int(p["seed"]), "must be a whole number >= 0"),
             ("a1_min_db", p["a1_min_db"] <= p["a1_db"], "the least gain exceeds a1_db"),
             ("a2_min_db", p["a2_min_db"] <= p["a2_db"], "the least gain exceeds a2_db")]
    rules += [(k, p[k] > 0, "must be > 0") for k in ("b1", "c1", "b2", "sr1", "tau1", "sr2", "tau2",
                                                   "tw", "temp_k", "cs1", "cg", "cint1", "cs2",
                                                   "cdac2", "cd", "cint2", "clip1", "clip2")]
    rules += [(k, p[k] >= 0, "must be >= 0") for k in ("sn1", "sn2")]
    for name, ok, why in rules:
        if not ok:
            raise ModelError(f"{where}: parameter {name} = {p[name]!r}: {why}")


def read_params(path) -> dict:
    """Parameters of a file as {name: float}; raises ModelError on anything sdm_model refuses."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ModelError(f"can't read the parameter file {path}: {e}") from e
    p = {}
    for k, line in enumerate(text.splitlines(), 1):
        s = line.split("#", 1)[0].strip()
        if not s:
            continue
        name, eq, val = (t.strip() for t in s.partition("="))
        if not eq or not name or not val:
            raise ModelError(f"{path}:{k}: not `name = value`: {s!r}")
        if name not in NAMES:
            raise ModelError(f"{path}:{k}: unknown parameter {name!r}")
        if name in p:
            raise ModelError(f"{path}:{k}: {name} given twice")
        if not NUMBER.fullmatch(val):
            raise ModelError(f"{path}:{k}: value of {name} is not a number: {val!r}")
        p[name] = float(val)
    _check(p, str(path))
    return p


def write_params(path, params: dict, title: str = "sdm_model parameters") -> Path:
    """Write a parameter file; params maps each name to (value, source) or to a value."""
    unknown = sorted(set(params) - set(NAMES))
    if unknown:
        raise ModelError(f"unknown parameter(s): {', '.join(unknown)}")
    vals, srcs = {}, {}
    for k, v in params.items():
        vals[k], srcs[k] = (v if isinstance(v, tuple) else (v, ""))
        vals[k] = float(vals[k])
        if not np.isfinite(vals[k]):
            raise ModelError(f"parameter {k} = {vals[k]!r} is not a finite number")
    _check(vals, str(path))
    lines = [f"# {ln}" for ln in title.splitlines()]
    for k in NAMES:
        v = vals[k]
        text = f"{int(v)}" if k in ("noise", "seed") else repr(v)
        lines.append(f"{k} = {text}" + (f"  # {srcs[k]}" if srcs[k] else ""))
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def tone(amp_dbfs: float, k: int, n: int, phase: float = 0.0) -> np.ndarray:
    """The model bench's sine (model_tb.sv computes the same samples)."""
    return 10 ** (amp_dbfs / 20) * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def run(params_path, x, n: int, seed: int | None = None, records: int = 1, state: bool = False):
    """Decisions (+1/-1) of the model from reset: an array of n, or records x n for records > 1.
    With state=True, also v1 and v2 before each decision's cycle (tuple y, v1, v2)."""
    if not BIN.is_file():
        raise ModelError(f"{BIN} is missing: build it with `make model`")
    if not Path(params_path).is_file():
        raise ModelError(f"parameter file {params_path} is missing")
    seq = None
    if isinstance(x, dict):
        unknown = set(x) - {"amp_dbfs", "bin", "phase"}
        if unknown or "amp_dbfs" not in x or "bin" not in x:
            raise ModelError(f"a sine is dict(amp_dbfs=, bin=, phase=); got {x}")
        xs = [f"+amp_dbfs={float(x['amp_dbfs']):.17g}", f"+bin={int(x['bin'])}",
              f"+phase={float(x.get('phase', 0.0)):.17g}"]
    elif np.ndim(x) == 1:
        seq = np.asarray(x, dtype=float)
        if seq.size < n or not np.all(np.isfinite(seq)):
            raise ModelError(f"an input sequence needs {n} finite values; got {seq.size}")
        xs = []
    else:
        xs = [f"+dc={float(x):.17g}"]
    with tempfile.TemporaryDirectory(prefix="sdm_model_") as tmp:
        if seq is not None:
            np.savetxt(Path(tmp) / "x.txt", seq[:n], fmt="%.17e")
            xs = [f"+xfile={Path(tmp) / 'x.txt'}"]
        out = Path(tmp) / "y.txt"
        cmd = [str(BIN), f"+params={Path(params_path).resolve()}", f"+out={out}", f"+n={int(n)}",
               f"+records={int(records)}"] + xs
        if seed is not None:
            cmd.append(f"+seed={int(seed)}")
        if state:
            cmd.append(f"+trace={Path(tmp) / 'state.txt'}")
        p = subprocess.run(cmd, capture_output=True, text=True, cwd=tmp)
        if p.returncode != 0:
            msg = (p.stdout + p.stderr).strip().splitlines()
            raise ModelError(f"model run failed (exit {p.returncode}): " + " | ".join(msg[:4]))
        raw = np.frombuffer(out.read_bytes(), dtype=np.uint8) if out.is_file() else np.zeros(0, np.uint8)
        st = np.loadtxt(Path(tmp) / "state.txt", ndmin=2) if state else None
    total = int(n) * int(records)
    if raw.size != 2 * total or np.any(raw[1::2] != ord("\n")) or np.any((raw[::2] != ord("0")) & (raw[::2] != ord("1"))):
        raise ModelError(f"model output is not {total} decisions of 1/0 a line")
    y = np.where(raw[::2] == ord("1"), 1.0, -1.0)
    if state:
        if st.shape != (total, 3) or not np.array_equal(np.where(st[:, 0] > 0, 1.0, -1.0), y):
            raise ModelError("model state trace does not match its decisions")
        shape = (n,) if records == 1 else (records, n)
        return y.reshape(shape), st[:, 1].reshape(shape), st[:, 2].reshape(shape)
    return y if records == 1 else y.reshape(records, n)


def _map(fn, items, jobs: int):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return list(ex.map(fn, items))


def sweep(params_path, amps=AMPS, phases: int = PHASES, n: int = N, k: int = TONE,
          seed: int | None = None, jobs: int = JOBS) -> dict:
    """Phase-averaged SNDR at each amplitude and its peak. Amplitude i's run uses seed + i (the
    file's seed if none is given) for its noise. An amplitude whose records can't be judged (the
    loop overloaded: the tone is not the largest in-band line) has SNDR None; the peak is over
    the others, and ModelError is raised if there are none."""
    base = int(read_params(params_path)["seed"]) if seed is None else int(seed)
    amps = [float(a) for a in amps]

    def one(ia):
        i, a = ia
        ys = run(params_path, dict(amp_dbfs=a, bin=k, phase=0.0), n, seed=base + i, records=phases)
        sig = noise = 0.0
        try:
            for j in range(phases):
                s, nz = inband_powers(ys[j], FS, BAND, k, reference=tone(a, k, n, 2 * np.pi * j / phases))
                sig, noise = sig + s / phases, noise + nz / phases
        except RecordError as e:
            return None, str(e)
        return float(10 * np.log10(sig / noise)), ""

    res = _map(one, list(enumerate(amps)), jobs)
    sndr = [r[0] for r in res]
    ok = [i for i, s in enumerate(sndr) if s is not None]
    if not ok:
        raise ModelError("no amplitude of the sweep gave a record that can be judged: "
                         + "; ".join(r[1] for r in res))
    best = max(ok, key=lambda i: sndr[i])
    return {"amps_dbfs": amps, "sndr_db": sndr, "why": [r[1] for r in res],
            "peak_db": sndr[best], "peak_dbfs": amps[best],
            "noise": "estimate" if read_params(params_path)["noise"] else "off"}


def dc_means(params_path, inputs, count: int = DC_COUNT, seed: int | None = None,
             jobs: int = JOBS) -> np.ndarray:
    """Bitstream means (units of FS) over decisions 0 .. count-1 from the reset state, decision 0
    being the forced +1: the decisions that sdm/record.py returns for the transistor record."""
    return np.array(_map(lambda x: float(run(params_path, float(x), count, seed=seed).mean()),
                         list(inputs), jobs))


def _tag(v: float) -> str:
    return ("m" if v < 0 else "p") + f"{abs(v):.2f}".replace(".", "p")


def print_sweep(r: dict) -> None:
    """Print a sweep's figures: sndr_<amplitude> at each judged amplitude, sndr_peak_db, peak_dbfs."""
    for a, s, why in zip(r["amps_dbfs"], r["sndr_db"], r["why"]):
        print(f"sndr_{_tag(a)} = {s:.3f}" if s is not None else f"# {a:.1f} dBFS: not judged ({why})")
    print(f"# thermal noise: {r['noise']} (kT/C computed, OTA noise from .noise: an estimate)")
    print(f"sndr_peak_db = {r['peak_db']:.3f}")
    print(f"peak_dbfs = {r['peak_dbfs']:.1f}")


def main(argv) -> int:
    if len(argv) < 3 or argv[1] not in ("sweep", "dc") or (argv[1] == "dc" and len(argv) < 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[1] == "sweep":
            print_sweep(sweep(argv[2]))
        else:
            xs = [float(v) for v in argv[3:]]
            for x, m in zip(xs, dc_means(argv[2], xs)):
                print(f"mean_{_tag(x)} = {m:.5f}")
    except (ModelError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
