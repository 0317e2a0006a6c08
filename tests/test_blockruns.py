"""The model's parameters from block-run figures (sdm/blockruns.py): every sdm_model parameter is
set from a run's figure, a figure that a run did not print fails, and the unit counts are the
netlists'. The figures here are test inputs of the usual size, not a run's."""

import pytest

from sdm.blockruns import comp_resolution, parameters, unit_counts
from sdm.model import NAMES, read_params, write_params
from sdm.spectrum import RecordError

FIGS = {
    "gres": {"b1": 0.1527, "gr": 0.012736, "c1": 0.9989, "b2": 0.3074, "eps1": 6.1e-5, "eps2": 0.0774},
    "ota1_dc": {"gain_mid_db": 75.0, "gain_min_db": 69.6},
    "ota2_dc": {"gain_mid_db": 70.0, "gain_min_db": 63.9},
    "ota1_settle": {"sr_vus": 40.0, "tau_ns": 5.0, "tw_ns": 72.125},
    "ota2_settle": {"sr_vus": 31.0, "tau_ns": 7.2, "tw_ns": 72.125},
    "comp": {"offset_mv": 0.3},
    "ota1_noise": {"sn_v2hz": 5.6e-16, "clip_v": 1.56},
    "ota2_noise": {"sn_v2hz": 9e-16, "clip_v": 1.5},
    "capunit": {"cu_ff": 25.2},
}


def test_unit_counts_are_the_netlists():
    assert unit_counts() == {"cs1": 12, "cg": 1, "cint1": 78, "cs2": 13, "cdac2": 4, "cd": 1, "cint2": 13}


def test_every_parameter_comes_from_a_figure(tmp_path):
    p = parameters(FIGS, 27.0)
    assert set(p) == set(NAMES)
    assert p["sr1"][0] == pytest.approx(40e6) and p["tau2"][0] == pytest.approx(7.2e-9)
    assert p["cint1"][0] == pytest.approx(78 * 25.2e-15) and p["vos"][0] == pytest.approx(3e-4)
    assert p["temp_k"][0] == pytest.approx(300.15)
    got = read_params(write_params(tmp_path / "p.txt", p))
    assert got["b2"] == pytest.approx(0.3074)


@pytest.mark.parametrize("bench,name", [("gres", "b2"), ("ota2_settle", "tau_ns"), ("capunit", "cu_ff")])
def test_a_missing_figure_fails(bench, name):
    figs = {k: dict(v) for k, v in FIGS.items()}
    del figs[bench][name]
    with pytest.raises(RecordError, match=name):
        parameters(figs, 27.0)


def test_a_missing_run_fails():
    figs = {k: v for k, v in FIGS.items() if k != "comp"}
    with pytest.raises(RecordError, match="comp"):
        parameters(figs, 27.0)


def test_the_comparator_draw_is_named_in_the_source():
    nominal = parameters(FIGS, 27.0)["vos"][1]
    drawn = parameters(FIGS, 27.0, comp_seed=1)["vos"]
    assert "nominal" in nominal and "seed" not in nominal
    assert "seed 1" in drawn[1] and drawn[0] == pytest.approx(3e-4)


def test_the_decision_margin_is_the_comparator_decks_resolution():
    figs = {k: dict(v) for k, v in FIGS.items()}
    figs["comp"]["resolution_mv"] = 0.08
    assert comp_resolution(figs) == pytest.approx(8e-5)
    with pytest.raises(RecordError, match="resolution_mv"):
        comp_resolution(FIGS)
