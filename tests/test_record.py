"""Tests that sdm/record.py reads a transistor record's decisions at the instants that make them
the decisions of sdm/loop.py (review F3). A synthetic wrdata record (time dout time rst, as the
dc and sine decks write) is built from the loop's bits with the logic's timing (netlist/logic.spice,
benches/phases.sp): the clock rises at 0.25 T + k T, p1 falls as the clock falls, rst falls
0.25-0.48 ns after p1 falls, p2 rises t_d + t_nov = 2.4-3.6 ns after p1 falls, and dout takes y
0.3-0.5 ns after p2 rises. Decision 0 is the comparator's latch forced under reset (+1)."""
import numpy as np
import pytest

from sdm.loop import Loop
from sdm.record import TCLK, decided_v2, decisions, states
from sdm.spectrum import RecordError

VDD = 1.8
EDGE = 0.2e-9
# (p1 fall after clk fall, rst fall after p1 fall, p2 rise after p1 fall, dout after p2 rise)
FAST = (0.2e-9, 0.25e-9, 2.4e-9, 0.3e-9)
SLOW = (0.4e-9, 0.48e-9, 3.6e-9, 0.5e-9)


def wrdata(path, bits, trst, timing, clocks):
    """Write a record of clocks cycles: rst_n rises at trst, the integrators are released at the
    next p1 fall, and dout registers bits[j] on the j-th p2 rise after the release."""
    p1f_d, rst_d, p2r_d, q_d = timing
    p1_falls = 0.75 * TCLK + np.arange(clocks) * TCLK + p1f_d
    k_rel = int(np.nonzero(p1_falls > trst)[0][0])
    t_rel = p1_falls[k_rel] + rst_d
    t_q = p1_falls[k_rel:k_rel + len(bits)] + p2r_d + q_d       # dout's changes
    t, dout, rst = [0.0, t_rel], [0.0, 0.0], [VDD, VDD]
    t += [t_rel + EDGE]
    dout += [0.0]
    rst += [0.0]
    level = 0.0
    for tq, b in zip(t_q, bits):
        new = VDD if b > 0 else 0.0
        t += [tq, tq + EDGE]
        dout += [level, new]
        rst += [0.0, 0.0]
        level = new
    t.append(clocks * TCLK)
    dout.append(level)
    rst.append(0.0)
    t = np.array(t)
    np.savetxt(path, np.column_stack([t, dout, t, rst]), fmt="%.9e")
    return t_rel + EDGE / 2         # rst crosses vdd/2 mid-edge


@pytest.mark.parametrize("timing", [FAST, SLOW])
def test_record_reads_the_loops_decisions_dc(tmp_path, timing):
    y, _, _ = Loop().run(np.full(300, 0.5))
    assert y[0] == 1.0            # the loop starts from the comparator's reset state
    t_rel = wrdata(tmp_path / "dc.txt", y, 30.6 * TCLK, timing, 302)
    bits, ts, t_read = decisions(tmp_path / "dc.txt", VDD, 256)
    assert t_read == pytest.approx(t_rel, abs=0.05e-9)
    assert np.array_equal(bits, y[:256])


@pytest.mark.parametrize("timing", [FAST, SLOW])
def test_record_reads_the_loops_decisions_sine_with_skip(tmp_path, timing):
    n = np.arange(1060)
    y, _, _ = Loop().run(10 ** (-3.5 / 20) * np.sin(2 * np.pi * 5 * n / 1024))
    wrdata(tmp_path / "sine.txt", y, 30.6 * TCLK, timing, 1092)
    bits, _, _ = decisions(tmp_path / "sine.txt", VDD, 1024, skip=32)
    assert np.array_equal(bits, y[32:32 + 1024])


def test_record_without_the_reset_decision_fails(tmp_path):
    # a comparator that kept deciding under reset (here -1) leaves dout low at decision 0
    y, _, _ = Loop(y_rst=-1.0).run(np.full(300, 0.5))
    wrdata(tmp_path / "dc.txt", y, 30.6 * TCLK, FAST, 302)
    with pytest.raises(RecordError, match="decision 0"):
        decisions(tmp_path / "dc.txt", VDD, 256)


def test_truncated_record_fails(tmp_path):
    y, _, _ = Loop().run(np.full(300, 0.5))
    wrdata(tmp_path / "dc.txt", y, 30.6 * TCLK, FAST, 200)
    with pytest.raises(RecordError, match="truncated"):
        decisions(tmp_path / "dc.txt", VDD, 256)


def test_record_without_release_fails(tmp_path):
    t = np.arange(10) * TCLK
    np.savetxt(tmp_path / "dc.txt", np.column_stack([t, 0 * t, t, 0 * t + VDD]))
    with pytest.raises(RecordError, match="released"):
        decisions(tmp_path / "dc.txt", VDD, 4)


def test_states_are_read_in_the_p1_that_holds_them(tmp_path):
    """A synthetic state record: v1 and v2 step at each p2 (0.25 T after the release plus j T) and
    hold through the next p1; states() must return state j, not j - 1 or j + 1."""
    t_rel = 12.75 * TCLK + 0.3e-9
    count = 40
    v1 = 0.01 * np.arange(count) + 0.1          # unequal steps, rising
    v2 = -0.02 * np.arange(count) ** 1.5
    t, cols = [0.0], [[0.0, 0.0, 0.0, 0.0]]
    for j in range(count):
        ts = t_rel + (j - 1) * TCLK + 0.2 * TCLK     # state j appears in the p2 after p1 j - 1
        t += [ts, ts + 1e-9]
        prev = cols[-1]
        cols += [prev, [0.9 + v1[j] / 2, 0.9 - v1[j] / 2, 0.9 + v2[j] / 2, 0.9 - v2[j] / 2]]
    t.append(t_rel + count * TCLK)
    cols.append(cols[-1])
    a = np.array(cols)
    t = np.array(t)
    np.savetxt(tmp_path / "states.txt", np.column_stack([t, a[:, 0], t, a[:, 1], t, a[:, 2], t, a[:, 3]]))
    r1, r2 = states(tmp_path / "states.txt", t_rel, count)
    assert np.allclose(r1, v1, atol=1e-12) and np.allclose(r2, v2, atol=1e-12)


def test_states_of_a_short_record_fail(tmp_path):
    t = np.arange(10) * TCLK
    z = 0 * t + 0.9
    np.savetxt(tmp_path / "states.txt", np.column_stack([t, z, t, z, t, z, t, z]))
    with pytest.raises(RecordError, match="truncated"):
        states(tmp_path / "states.txt", 2 * TCLK, 20)


def test_decided_v2_is_read_before_each_rise_of_pc(tmp_path):
    # v2 steps to 10 mV + j mV in the gap before the p1 that holds state j, pc rises 1 ns later,
    # and every p1 moves v2 by -0.2 mV (as OTA2's finite gain does); no pc in the last clock
    t_rel, n = 10 * TCLK, 12
    t, v2, tp, pc = [0.0], [0.0], [0.0], [0.0]
    for j in range(1, n):
        gap = t_rel + (j - 0.5) * TCLK
        t += [gap, gap + 0.1e-9, gap + 3e-9, gap + 3.1e-9]
        v2 += [v2[-1], 10e-3 + j * 1e-3, 10e-3 + j * 1e-3, 9.8e-3 + j * 1e-3]
        if j < n - 1:
            tp += [gap + 1e-9, gap + 1.2e-9, gap + 40e-9, gap + 40.2e-9]
            pc += [0.0, VDD, VDD, 0.0]
    t += [t_rel + n * TCLK]
    v2 += [v2[-1]]
    tp += [t_rel + n * TCLK]
    pc += [0.0]
    t, v2, tp = np.array(t), np.array(v2), np.array(tp)
    zero = np.zeros_like(t)
    np.savetxt(tmp_path / "states.txt", np.column_stack([t, zero, t, zero, t, v2 / 2, t, -v2 / 2]))
    np.savetxt(tmp_path / "pc.txt", np.column_stack([tp, pc]))
    got = decided_v2(tmp_path / "states.txt", tmp_path / "pc.txt", t_rel, n - 1, VDD)
    held = states(tmp_path / "states.txt", t_rel, n - 1)[1]
    assert got[0] == held[0] == 0.0
    assert got[1:] == pytest.approx(10e-3 + np.arange(1, n - 1) * 1e-3)
    assert held[1:] == pytest.approx(got[1:] - 0.2e-3)
    with pytest.raises(RecordError, match="no rise of pc"):
        decided_v2(tmp_path / "states.txt", tmp_path / "pc.txt", t_rel, n, VDD)
