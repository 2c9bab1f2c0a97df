"""Tests of tools/skim_error.py on waveforms with a known answer."""
import numpy as np
import pytest

import skim_error as se


def write_wave(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


@pytest.fixture
def waves(tmp_path):
    """A background of 50 nA on detector 1, stepping on at 10 us; a skimmer that steps
    from 0 to 50.5 nA at 20 us and holds it through the window 30 to 40 us: +1.000 %."""
    t = np.linspace(0, 50e-6, 501)
    bg = np.where(t >= 10e-6, 50e-9, 0.0)
    other = np.full_like(t, 7e-9)
    background = write_wave(tmp_path / "bg.dat", ["time", "i(vdet0)", "i(vdet1)"], [t, other, bg])
    # The skimmer's supply sources the current, so ngspice reads it negative.
    skim = write_wave(tmp_path / "skim.dat", ["time", "i(vddsk)"], [t, -np.where(t >= 20e-6, 50.5e-9, 0.0)])
    cases = tmp_path / "cases.txt"
    cases.write_text("# name det from to\nlo_min 1 30e-6 40e-6 figure\n")
    return background, skim, cases


def test_known_step_gives_known_error(waves):
    background, skim, cases = waves
    (r,) = se.measure(se.read_wave(background), se.read_wave(skim), se.read_cases(cases))
    assert r["ibg"] == pytest.approx(50e-9, rel=1e-9)
    assert r["iskim"] == pytest.approx(50.5e-9, rel=1e-9)
    assert r["error"] == pytest.approx(1.0, abs=1e-6)


def test_sign_of_supply_current(waves):
    """A skimmer that sources less than the background reads as a negative error, never as -201 %."""
    background, _, cases = waves
    t = np.linspace(0, 50e-6, 501)
    skim = write_wave(background.parent / "low.dat", ["time", "i(vddsk)"], [t, np.full_like(t, -49.5e-9)])
    (r,) = se.measure(se.read_wave(background), se.read_wave(skim), se.read_cases(cases))
    assert r["error"] == pytest.approx(-1.0, abs=1e-6)


def test_window_mean_of_a_step_inside_the_window():
    """Half the window at 1 and half at 3 averages to 2, not 4 or 1."""
    t = np.array([0.0, 1.0, 1.0 + 1e-12, 2.0])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert se.window_mean(t, v, 0.0, 2.0) == pytest.approx(2.0, rel=1e-6)


def test_main_prints_figures(waves, capsys):
    background, skim, cases = waves
    assert se.main(["--background", str(background), "--skim", str(skim), "--cases", str(cases)]) == 0
    out = capsys.readouterr().out
    assert "skim_error_pct = 1.0000" in out
    assert "skim_worst_pct = 1.0000" in out


def test_missing_waveform_fails(waves, capsys):
    background, _, cases = waves
    code = se.main(["--background", str(background), "--skim", str(background.parent / "none.dat"),
                    "--cases", str(cases)])
    assert code == 1
    assert "skim_error_pct" not in capsys.readouterr().out


def test_garbled_waveform_fails(waves):
    background, skim, cases = waves
    text = skim.read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    skim.write_text("\n".join(text) + "\n")
    with pytest.raises(se.WaveformError):
        se.read_wave(skim)


def test_truncated_waveform_fails(waves):
    """A run cut short does not reach the window: an error, not a figure."""
    background, skim, cases = waves
    skim.write_text("\n".join(skim.read_text().splitlines()[:200]) + "\n")
    with pytest.raises(se.WaveformError):
        se.measure(se.read_wave(background), se.read_wave(skim), se.read_cases(cases))


def test_missing_column_fails(waves, tmp_path):
    background, skim, _ = waves
    cases = tmp_path / "c3.txt"
    cases.write_text("hi_max 3 30e-6 40e-6 figure\n")
    with pytest.raises(se.WaveformError):
        se.measure(se.read_wave(background), se.read_wave(skim), se.read_cases(cases))
