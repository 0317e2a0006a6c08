"""The crosstalk bench (a command bench outside CI, `make crosstalk`): the I/Q pair on transistors
at tt, a -3.5 dBFS tone at 31.25 kHz on I and a DC input of +0.1 FS on Q (benches/crosstalk.sp),
COUNT decisions of each channel after SKIP settling ones, as the sine bench records them. It
writes the deck into $SIGNOFF_DIR/tran/ and runs it (one ngspice thread), then reads the tone's
line in each channel's bitstream (sdm/spectrum.py's line_power, Hann window). Prints:
    sndr_i_db                    I's SNDR, as the sine bench reads it
    mean_q                       Q's bitstream mean (units of FS)
    line_i_dbfs, line_q_dbfs     the tone's line in I and in Q, dB below a full-scale sine
    floor_q_dbfs                 what three in-band bins of Q hold from noise alone (the line is
                                 resolved only above it)
    crosstalk_db                 line_q - line_i: the tone's line in Q against I's (dBc)
    iterations_per_clock, timepoints_per_clock, cpu_s_per_clock   ngspice's own counts (the pair)
Usage: python3 sdm/crosstalk.py [COUNT]   (1024, a multiple of 1024)
Exits non-zero when the run fails or a record can't be read.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm import decks  # noqa: E402
from sdm.record import TCLK, decisions  # noqa: E402
from sdm.sinebench import BAND, SKIP, record_length, write_deck  # noqa: E402
from sdm.spectrum import RecordError, line_power, sndr_db  # noqa: E402

FS = 1 / TCLK


def main() -> int:
    count = record_length(sys.argv)
    tone_bin = 5 * count // 1024
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        deck, clocks = write_deck(top, count, "crosstalk.sp")
        log = decks.run_all([("tran", deck)])["tran"]
        n = SKIP + count
        bits_i, ts, _ = decisions(top / "tran" / "xt_i.txt", vdd, n)
        bits_q, _, _ = decisions(top / "tran" / "xt_q.txt", vdd, n)
        i, q = bits_i[SKIP:], bits_q[SKIP:]
        ref = np.sin(2 * np.pi * tone_bin / count * FS * (ts[SKIP:] - 2 * TCLK))
        line_i, _ = line_power(i, FS, BAND, tone_bin, expect_len=count)
        line_q, floor_q = line_power(q, FS, BAND, tone_bin, expect_len=count)
        print(f"sndr_i_db = {sndr_db(i, FS, BAND, tone_bin, expect_len=count, reference=ref):.3f}")
        print(f"mean_q = {q.mean():.5f}")
        print(f"line_i_dbfs = {10 * np.log10(line_i / 0.5):.2f}")
        print(f"line_q_dbfs = {10 * np.log10(line_q / 0.5):.2f}")
        print(f"floor_q_dbfs = {10 * np.log10(floor_q / 0.5):.2f}")
        print(f"crosstalk_db = {10 * np.log10(line_q / line_i):.2f}")
        decks.print_per_clock(log, clocks)
        np.savetxt(top / "records.txt", np.column_stack([bits_i, bits_q]), fmt="%.0f",
                   header="I and Q decisions, decision j a row (SKIP settling decisions first)")
    except RecordError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
