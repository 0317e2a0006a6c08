"""sdm/coupling.py: sums of extracted coupling onto the summing nodes, and refusals."""

import os
import shutil
import subprocess
import sys

import pytest

CASE = os.path.join(os.path.dirname(__file__), "cases", "coupling_cells.spice")


def run(tmp_path, text=None):
    cells = tmp_path / "cells.spice"
    if text is None:
        shutil.copy(CASE, cells)
    else:
        cells.write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "sdm/coupling.py"], env=env, capture_output=True,
                          text=True)


def figures(out):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def test_sums_by_group(tmp_path):
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["cpl_v2_sump_ff"] == pytest.approx(0.35)       # bgp 0.1 + v2n 0.25
    assert f["cpl_v2_sumn_ff"] == pytest.approx(0.3)        # '0.3f' unit suffix
    assert f["cpl_cs1_sump_ff"] == pytest.approx(0.8)
    assert f["cpl_x_sump_ff"] == pytest.approx(0.01)
    assert f["cpl_dac_sumn_ff"] == pytest.approx(0.02)
    assert f["cpl_dac_sump_ff"] == 0.0


def test_schematic_is_refused(tmp_path):
    text = open(CASE).read().replace("* int1_caps, extracted by Magic", "* int1_caps, schematic")
    r = run(tmp_path, text)
    assert r.returncode != 0 and "not the extracted array" in r.stderr


def test_missing_cell_or_net_is_refused(tmp_path):
    assert run(tmp_path, "* nothing\n").returncode != 0
    text = open(CASE).read().replace("bgn", "b_gn")
    r = run(tmp_path, text)
    assert r.returncode != 0 and "bgn" in r.stderr
