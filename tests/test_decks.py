"""The deck writer's changes to a written deck (sdm/decks.py): the corner's mismatch draw in a copy
of signoff's header, and a transient's stop time; a deck or header without the line to change
fails instead of running unchanged."""

import pytest

from sdm import decks
from sdm.spectrum import RecordError

HEADER = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=1 
.temp 27
"""


def test_mismatch_header_switches_the_draw_on(tmp_path, monkeypatch):
    (tmp_path / "h.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    text = decks.mismatch_header(tmp_path / "run", 7).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=7\n" in text and "seed=1" not in text
    assert ".param MC_PR_SWITCH=0" in text and ".include /kit/models.spice" in text


@pytest.mark.parametrize("drop", [".param MC_MM_SWITCH=0\n", ".option seed=1 \n"])
def test_mismatch_header_without_its_lines_fails(tmp_path, monkeypatch, drop):
    (tmp_path / "h.spice").write_text(HEADER.replace(drop, ""))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    with pytest.raises(RecordError):
        decks.mismatch_header(tmp_path / "run", 7)


def test_set_stop_moves_the_transient_and_its_measures(tmp_path):
    deck = tmp_path / "dc.sp"
    deck.write_text("t\n.control\ntran 10n 42.03125u 0\nmeas tran iavg avg i(v) from=2.1875u to=42.03125u\n.endc\n")
    decks.set_stop(deck, 141.5, 156.25e-9)
    text = deck.read_text()
    assert "tran 10n 22.109375u 0\n" in text
    assert "from=2.1875u to=22.109375u\n" in text


def test_set_stop_without_one_tran_line_fails(tmp_path):
    deck = tmp_path / "dc.sp"
    deck.write_text("t\n.control\ntran 10n 1u 0\ntran 10n 2u 0\n.endc\n")
    with pytest.raises(RecordError):
        decks.set_stop(deck, 10, 156.25e-9)


LOG = """Total iterations = 30335
Transient iterations = 30207
Transient timepoints = 5380
Accepted timepoints = 4391
Total analysis time (seconds) = 132.562
"""


def test_accounting_reads_ngspices_counts():
    assert decks.accounting(LOG) == {"iterations": 30207, "timepoints": 5380, "cpu_s": 132.562}


@pytest.mark.parametrize("cut", ["Transient timepoints", "Total analysis time"])
def test_accounting_without_a_count_fails(cut):
    text = "\n".join(ln for ln in LOG.splitlines() if not ln.startswith(cut))
    with pytest.raises(RecordError):
        decks.accounting(text)


def test_run_all_runs_one_at_a_time_in_order_and_names_every_failure(tmp_path, monkeypatch):
    running, seen, most = set(), [], [0]

    class Run:
        def __init__(self, deck):
            running.add(deck.name)
            seen.append(deck.name)
            most[0] = max(most[0], len(running))

    def finish(p, deck):
        running.discard(deck.name)
        if deck.name.startswith("bad"):
            raise RecordError(f"{deck.name} failed")
        return f"log of {deck.name}"

    monkeypatch.setattr(decks, "start", lambda deck, nice=0: Run(deck))
    monkeypatch.setattr(decks, "finish", finish)
    tasks = [(n, tmp_path / n) for n in ("a", "bad1", "b", "bad2")]
    with pytest.raises(RecordError, match="bad1 failed; bad2 failed"):
        decks.run_all(tasks)
    assert seen == ["a", "bad1", "b", "bad2"] and most[0] == 1
    most[0] = 0
    assert decks.run_all(tasks[::2], jobs=2) == {"a": "log of a", "b": "log of b"}
    assert most[0] == 2


def test_run_all_refuses_two_runs_of_one_name(tmp_path):
    with pytest.raises(RecordError, match="same name"):
        decks.run_all([("gres", tmp_path / "a.sp"), ("gres", tmp_path / "b.sp")])


def test_print_per_clock_divides_by_the_clocks(capsys):
    decks.print_per_clock(LOG, 10, "_iq")
    assert capsys.readouterr().out.splitlines() == [
        "iterations_per_clock_iq = 3020.700", "timepoints_per_clock_iq = 538.000",
        "cpu_s_per_clock_iq = 13.256"]
