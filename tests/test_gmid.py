"""Tests of tools/gmid.py: known current sweeps with known gm/ID, and one real sweep."""
import csv
import os
import re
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


def ekv(vgs, l_um, n=1.3, vt=0.5):
    """A long-channel device from weak to strong inversion: ID = K ln(1 + exp(x))^2, x = (VGS - VT) / (2 n UT)."""
    x = (vgs - vt) / (2 * n * UT)
    soft = np.log1p(np.exp(x))
    i_d = 1e-6 / l_um * soft ** 2
    gm_id = 1 / (1 + np.exp(-x)) / (soft * n * UT)
    return i_d, gm_id


def synthetic_table(tmp_path, lengths=(1.0, 2.0)):
    """A table of EKV devices, written and read back as a built one."""
    vgs = np.arange(0.0, 1.8, 0.005)
    rows = []
    for l_um in lengths:
        i_d, _ = ekv(vgs, l_um)
        n = len(vgs)
        rows += gmid.table_rows(l_um, vgs, -i_d, "n", np.full(n, 1e-7), np.full(n, 1e-14), np.full(n, 0.5))
    path = tmp_path / "nfet_01v8_tt.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(gmid.COLUMNS)
        writer.writerows(rows)
    return gmid.load(tmp_path, "nfet_01v8", "tt")


def test_lookup_on_a_length_of_the_table(tmp_path):
    """The bias point found at gm/ID = 10 /V has that gm/ID on the device's own curve, at either length."""
    table = synthetic_table(tmp_path)
    for l_um in (1.0, 2.0):
        point = gmid.lookup(table, l_um, 10.0)
        assert point["l_um"] == l_um
        assert ekv(point["vgs"], l_um)[1] == pytest.approx(10.0, rel=0.01)
        assert point["id_w"] == pytest.approx(ekv(point["vgs"], l_um)[0] / gmid.W_UM, rel=0.02)


@pytest.mark.parametrize("l_um", [0.5, 1.5, 1.01, 3.0, 24.0])
def test_lookup_outside_the_grid_raises(tmp_path, l_um):
    """A length that the table does not hold is an error, never its nearest length."""
    table = synthetic_table(tmp_path)
    with pytest.raises(gmid.OutsideTable):
        gmid.lookup(table, l_um, 10.0)


@pytest.mark.parametrize("gm_id", [1.0, 60.0])
def test_lookup_outside_the_gm_id_range_raises(tmp_path, gm_id):
    table = synthetic_table(tmp_path)
    with pytest.raises(gmid.OutsideTable):
        gmid.lookup(table, 1.0, gm_id)


def test_lookup_command_fails_outside_the_grid(tmp_path, capsys):
    synthetic_table(tmp_path)
    assert gmid.main(["lookup", "nfet_01v8", "--l", "1.5", "--gmid", "10", "--tables", str(tmp_path)]) == 1
    assert "not a length of the table" in capsys.readouterr().err
    assert gmid.main(["lookup", "nfet_01v8", "--l", "2", "--gmid", "10", "--tables", str(tmp_path)]) == 0


def test_segments_stay_inside_the_kit_bins():
    """The kit's longest bin ends at 20.2 um: 24 um is two devices of 12 um."""
    assert gmid.segments(24.0) == (2, 12.0)
    assert gmid.segments(20.0) == (1, 20.0)
    assert gmid.segments(0.15) == (1, 0.15)
    for device, (_, lengths) in gmid.DEVICES.items():
        assert max(lengths) >= 24.0, device
        for l_um in lengths:
            count, part = gmid.segments(l_um)
            assert part <= 20.2 and count * part == pytest.approx(l_um)


def test_deck_stacks_the_long_lengths():
    text, saves = gmid.deck("pfet_01v8_lvt", "ss_cold", [1.0, 24.0], "/kit")
    lengths = [float(w[2:]) for w in text.split() if w.startswith("L=")]
    assert lengths == [1.0] + [12.0] * 6  # the stack and its two twins for gds
    assert "L=24" not in text
    assert len(saves[0]) == 4 and len(saves[1]) == 3 + 2 + 1
    assert "Vd1p d1p 0 -0.91" in text and "Vd1m d1m 0 -0.89" in text


# devices of the cells, read from cells/*.spice as they stand when the test runs
CELLS = Path(__file__).resolve().parent.parent / "cells"
FET = re.compile(r"sky130_fd_pr__([np]fet_\w+)", re.IGNORECASE)


def cell_devices(folder=CELLS):
    """{(device, L in um): ['file:line', ...]} for every transistor instance of the cells."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        statements = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            line = re.split(r"\s[$;]", line)[0].strip()
            if line.startswith("+") and statements:
                statements[-1][1] += " " + line[1:]
            elif line and not line.startswith("*"):
                statements.append([number, line])
        for number, text in statements:
            words = re.sub(r"\s*=\s*", "=", text).split()
            if not words[0].lower().startswith("x"):
                continue
            model = next((FET.fullmatch(w) for w in words if FET.fullmatch(w)), None)
            if model is None:
                continue
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            where = f"{path.name}:{number}"
            try:
                l_um = float(params["l"])
            except (KeyError, ValueError):
                raise AssertionError(f"{where}: no plain number for L") from None
            found.setdefault((model.group(1).lower(), l_um), []).append(where)
    return found


def test_cell_reader_on_a_known_netlist(tmp_path):
    (tmp_path / "a.spice").write_text(
        "* XM0 d g s b sky130_fd_pr__nfet_01v8 W=1 L=7\n"
        ".subckt a D G S B\n"
        "XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1\n"
        "XM2 D G S B sky130_fd_pr__pfet_01v8_lvt\n+ W=1 L = 12 ad=0.29\n"
        "XC1 D S sky130_fd_pr__cap_mim_m3_1 W=5 L=5\n"
        ".ends a\n")
    assert cell_devices(tmp_path) == {("nfet_01v8", 2.0): ["a.spice:3"], ("pfet_01v8_lvt", 12.0): ["a.spice:4"]}


def test_tables_cover_every_device_and_length_of_the_cells():
    """Every (device, L) that cells/*.spice uses is a length of its device's table."""
    found = cell_devices()
    assert found, "no transistor found in cells/*.spice"
    missing = []
    for (device, l_um), places in sorted(found.items()):
        if device not in gmid.DEVICES:
            missing.append(f"{device} (no table) at {', '.join(places)}")
        elif not np.any(np.isclose(gmid.DEVICES[device][1], l_um, rtol=1e-6, atol=0.0)):
            missing.append(f"{device} L = {l_um:g} um at {', '.join(places)}")
    assert not missing, "lengths of the cells that the tables lack:\n" + "\n".join(missing)


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and PDK_ROOT")
def test_real_sweep_stacked_length(tmp_path):
    """pfet_01v8_lvt at 24 um (two of 12 um) carries about half the current of 12 um, with a positive gds."""
    gmid.run_sweep("pfet_01v8_lvt", "tt", tmp_path, os.environ["PDK_ROOT"])
    data = gmid.load(tmp_path, "pfet_01v8_lvt", "tt")
    long, short = data[data["l_um"] == 24.0], data[data["l_um"] == 12.0]
    assert len(long) == len(short) > 100
    strong = long["vgs"] > 1.0
    assert np.all(long["gds"][strong] > 0)
    ratio = long["id"][strong] / short["id"][strong]
    assert np.all((0.4 < ratio) & (ratio < 0.6))
    assert 20 < np.nanmax(long["gm_id"]) < 1 / UT
    assert 0.4 < gmid.lookup(data, 24.0, 10.0)["vgs"] < 1.0
