"""Tests of tools/gmid.py: known current sweeps with known gm/ID, and one real sweep."""
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

import gmid

UT = 0.025852  # kT/q at 27 C


def exponential(vgs, n=1.3, i0=1e-12):
    return i0 * np.exp(vgs / (n * UT))


def test_weak_inversion_nfet():
    """ID = I0 exp(VGS / n UT): gm/ID = 1 / (n UT) = 29.75 /V for n = 1.3."""
    vgs = np.arange(0.0, 0.4, 0.001)
    i_d = gmid.drain_current(-exponential(vgs), "n")  # an NFET pulls current out of its drain supply
    _, ratio = gmid.gm_over_id(vgs, i_d)
    assert np.allclose(ratio[5:-5], 1 / (1.3 * UT), rtol=1e-3)


def test_pfet_sign():
    """A PFET pushes current into its drain source: positive drain current, positive gm/ID."""
    vgs = np.arange(0.0, 0.4, 0.001)
    i_d = gmid.drain_current(exponential(vgs), "p")
    assert np.all(i_d > 0)
    _, ratio = gmid.gm_over_id(vgs, i_d)
    assert np.allclose(ratio[5:-5], 1 / (1.3 * UT), rtol=1e-3)


def test_square_law_gm_over_id():
    """ID = K (VGS - VT)^2: gm/ID = 2 / (VGS - VT), so 10 /V at 0.2 V of overdrive."""
    vgs = np.arange(0.6, 1.2, 0.001)
    _, ratio = gmid.gm_over_id(vgs, 1e-4 * (vgs - 0.5) ** 2)
    k = np.argmin(np.abs(vgs - 0.7))
    assert ratio[k] == pytest.approx(10.0, rel=1e-3)


def test_table_rows_current_density_and_ft():
    """A known current step per volt gives ID/W = ID / 10 um and fT = gm / (2 pi Cgg)."""
    vgs = np.array([0.5, 0.6, 0.7])
    i_vd = -np.array([1e-6, 2e-6, 3e-6])  # NFET: 1 uA per 0.1 V, gm = 10 uS
    rows = gmid.table_rows(1.0, vgs, i_vd, "n", gds=np.full(3, 1e-7), cgg=np.full(3, 1e-14), vth=np.full(3, 0.45))
    l_um, v, i_d, gm, ratio, id_w, gds, gm_gds, cgg, ft, vth = rows[1]
    assert i_d == pytest.approx(2e-6)
    assert gm == pytest.approx(1e-5)
    assert ratio == pytest.approx(5.0)
    assert id_w == pytest.approx(2e-7)
    assert gm_gds == pytest.approx(100.0)
    assert ft == pytest.approx(1e-5 / (2 * np.pi * 1e-14))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(gmid.WaveformError):
        gmid.read_sweep(tmp_path / "none.dat", 4)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("v-sweep a b\n0 1 2\n0.1 1 2\n0.2 1 zz\n0.3 1 2\n")
    with pytest.raises(gmid.WaveformError):
        gmid.read_sweep(path, 2)


def test_short_or_ragged_sweep_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("v-sweep a b\n0 1 2\n0.1 1\n0.2 1 2\n0.3 1 2\n")
    with pytest.raises(gmid.WaveformError):
        gmid.read_sweep(path, 2)
    with pytest.raises(gmid.WaveformError):
        gmid.gm_over_id(np.array([0.0, 0.1]), np.array([1.0, 2.0]))
    with pytest.raises(gmid.WaveformError):
        gmid.gm_over_id(np.array([0.0, 0.1, np.nan]), np.array([1.0, 2.0, 3.0]))


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and PDK_ROOT")
def test_real_sweep_nfet(tmp_path):
    """One real sweep: nfet_01v8 at tt peaks near the weak-inversion limit and rises in current."""
    table = gmid.run_sweep("nfet_01v8", "tt", tmp_path, os.environ["PDK_ROOT"])
    data = gmid.load(tmp_path, "nfet_01v8", "tt")
    assert table.is_file()
    part = data[data["l_um"] == 1.0]
    assert 20 < np.nanmax(part["gm_id"]) < 1 / UT
    strong = part[part["vgs"] > 0.9]
    assert np.all(np.diff(strong["id"]) > 0)
    point = gmid.lookup(data, 1.0, 10.0)
    assert 0.5 < point["vgs"] < 1.0
