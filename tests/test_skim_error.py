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


def wave_of(path, skim_na):
    """Detector 1 carries 50 nA from 10 us on; the skimmer idles until 60 us, then steps to
    skim_na. Background window 30-40 us, skim window 80-90 us."""
    t = np.linspace(0, 100e-6, 1001)
    bg = np.where(t >= 10e-6, 50e-9, 0.0)
    other = np.full_like(t, 7e-9)
    # The skimmer's supply sources the current, so ngspice reads it negative.
    skim = -np.where(t >= 60e-6, skim_na * 1e-9, 0.0)
    return write_wave(path, ["time", "i(vddsk)", "i(vdet0)", "i(vdet1)"], [t, skim, other, bg])


@pytest.fixture
def case_file(tmp_path):
    cases = tmp_path / "cases.txt"
    cases.write_text("# name det bg_from bg_to skim_from skim_to\nlo_min 1 30e-6 40e-6 80e-6 90e-6 figure\n")
    return cases


def test_known_step_gives_known_error(tmp_path, case_file):
    """50.5 nA skimmed from a 50 nA background: +1.000 %."""
    wave = wave_of(tmp_path / "w.dat", 50.5)
    (r,) = se.measure(se.read_wave(wave), se.read_cases(case_file))
    assert r["ibg"] == pytest.approx(50e-9, rel=1e-9)
    assert r["iskim"] == pytest.approx(50.5e-9, rel=1e-9)
    assert r["error"] == pytest.approx(1.0, abs=1e-6)


def test_sign_of_supply_current(tmp_path, case_file):
    """A skimmer that sources less than the background reads as a negative error, never as -201 %."""
    wave = wave_of(tmp_path / "w.dat", 49.5)
    (r,) = se.measure(se.read_wave(wave), se.read_cases(case_file))
    assert r["error"] == pytest.approx(-1.0, abs=1e-6)


def test_window_mean_of_a_step_inside_the_window():
    """Half the window at 1 and half at 3 averages to 2, not 4 or 1."""
    t = np.array([0.0, 1.0, 1.0 + 1e-12, 2.0])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert se.window_mean(t, v, 0.0, 2.0) == pytest.approx(2.0, rel=1e-6)


def test_main_prints_figures(tmp_path, case_file, capsys):
    wave_of(tmp_path / "w.dat", 50.5)
    assert se.main(["--dir", str(tmp_path), "--wave", "w.dat", "--cases", case_file.name]) == 0
    out = capsys.readouterr().out
    assert "skim_error_pct = 1.0000" in out
    assert "skim_worst_pct = 1.0000" in out


def test_missing_waveform_fails(tmp_path, case_file, capsys):
    assert se.main(["--dir", str(tmp_path), "--wave", "none.dat", "--cases", case_file.name]) == 1
    assert "skim_error_pct" not in capsys.readouterr().out


def test_garbled_waveform_fails(tmp_path):
    wave = wave_of(tmp_path / "w.dat", 50.5)
    text = wave.read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    wave.write_text("\n".join(text) + "\n")
    with pytest.raises(se.WaveformError):
        se.read_wave(wave)


def test_truncated_waveform_fails(tmp_path, case_file):
    """A run cut short does not reach the skim window: an error, not a figure."""
    wave = wave_of(tmp_path / "w.dat", 50.5)
    wave.write_text("\n".join(wave.read_text().splitlines()[:700]) + "\n")
    with pytest.raises(se.WaveformError):
        se.measure(se.read_wave(wave), se.read_cases(case_file))


def test_missing_column_fails(tmp_path):
    wave = wave_of(tmp_path / "w.dat", 50.5)
    cases = tmp_path / "c3.txt"
    cases.write_text("hi_max 3 30e-6 40e-6 80e-6 90e-6 figure\n")
    with pytest.raises(se.WaveformError):
        se.measure(se.read_wave(wave), se.read_cases(cases))


def test_garbled_case_line_fails(tmp_path):
    cases = tmp_path / "c.txt"
    cases.write_text("lo_min 1 30e-6 40e-6 80e-6\n")
    with pytest.raises(se.WaveformError):
        se.read_cases(cases)


def test_worst_is_taken_over_marked_cases_only(tmp_path, capsys):
    """A start-up case printed apart (unmarked) does not set skim_worst_pct."""
    wave_of(tmp_path / "w.dat", 50.5)
    cases = tmp_path / "c.txt"
    cases.write_text("lo_min 1 30e-6 40e-6 80e-6 90e-6 figure\n"
                     "lo_first 0 30e-6 40e-6 80e-6 90e-6\n")
    assert se.main(["--dir", str(tmp_path), "--wave", "w.dat", "--cases", cases.name]) == 0
    out = capsys.readouterr().out
    # detector 0 carries 7 nA: (50.5 - 7) / 7 = +621.4286 %
    assert "skim_lo_first_error_pct = 621.4286" in out
    assert "skim_worst_pct = 1.0000" in out
    assert out.count("skim_error_pct = ") == 1
