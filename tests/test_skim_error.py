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


def two_case_wave(path, skim_a_na, skim_b_na):
    """Detector 1 carries 50 nA and detector 2 40 nA from 10 us on. The skimmer sources skim_a_na
    from 60 to 70 us and skim_b_na from 80 to 90 us. Backgrounds are read at 30-40 us."""
    t = np.linspace(0, 100e-6, 2001)
    det1 = np.where(t >= 10e-6, 50e-9, 0.0)
    det2 = np.where(t >= 10e-6, 40e-9, 0.0)
    skim = np.where((t >= 60e-6) & (t < 70e-6), skim_a_na * 1e-9, 0.0)
    skim += np.where((t >= 80e-6) & (t < 90e-6), skim_b_na * 1e-9, 0.0)
    return write_wave(path, ["time", "i(vddsk)", "i(vdet1)", "i(vdet2)"], [t, -skim, det1, det2])


CASE_A = "a 1 30e-6 40e-6 62e-6 68e-6"  # detector 1, first skim window
CASE_B = "b 2 30e-6 40e-6 82e-6 88e-6"  # detector 2, second skim window


def run_cases(tmp_path, capsys, lines, skim_a_na, skim_b_na):
    two_case_wave(tmp_path / "w.dat", skim_a_na, skim_b_na)
    (tmp_path / "c.txt").write_text("\n".join(lines) + "\n")
    code = se.main(["--dir", str(tmp_path), "--wave", "w.dat", "--cases", "c.txt"])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_unequal_errors_of_both_signs(tmp_path, capsys, order):
    """+0.3 % (50.15 nA on 50 nA) and -0.7 % (39.72 nA on 40 nA): the worst is -0.7 % in either order."""
    lines = [CASE_A + " figure", CASE_B + " figure"][::1 if order == 0 else -1]
    code, figures = run_cases(tmp_path, capsys, lines, 50.15, 39.72)
    assert code == 0
    assert sorted(figures["skim_error_pct"]) == pytest.approx([-0.7, 0.3], abs=1e-4)
    assert figures["skim_worst_pct"] == pytest.approx([-0.7], abs=1e-4)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_unequal_errors_positive_larger(tmp_path, capsys, order):
    """-0.3 % (49.85 nA on 50 nA) and +0.7 % (40.28 nA on 40 nA): the worst is +0.7 % in either order."""
    lines = [CASE_A + " figure", CASE_B + " figure"][::1 if order == 0 else -1]
    code, figures = run_cases(tmp_path, capsys, lines, 49.85, 40.28)
    assert code == 0
    assert figures["skim_worst_pct"] == pytest.approx([0.7], abs=1e-4)


@pytest.mark.parametrize("errors, worst", [
    ([0.3, -0.7], -0.7), ([-0.7, 0.3], -0.7),
    ([-0.3, 0.7], 0.7), ([0.7, -0.3], 0.7),
    ([0.5, -0.5], 0.5), ([-0.5, 0.5], 0.5),
])
def test_worst_case_pick(errors, worst):
    """Largest magnitude wins; of equal magnitudes of opposite sign, the positive one, in either order."""
    results = [{"name": f"c{k}", "error": e} for k, e in enumerate(errors)]
    assert se.worst_case(results)["error"] == worst


def test_steady_gives_the_known_difference(tmp_path, capsys):
    """a: +1.0 % (50.5 nA on 50 nA), b: -0.5 % (39.8 nA on 40 nA): a minus b is 1.5 points."""
    code, figures = run_cases(tmp_path, capsys, [CASE_A + " figure steady=b", CASE_B + " figure"], 50.5, 39.8)
    assert code == 0
    assert figures["first_minus_steady_pct"] == pytest.approx([1.5], abs=1e-4)
    assert figures["skim_a_minus_steady_pct"] == pytest.approx([1.5], abs=1e-4)
    assert sorted(figures["skim_error_pct"]) == pytest.approx([-0.5, 1.0], abs=1e-4)
    assert figures["skim_worst_pct"] == pytest.approx([1.0], abs=1e-4)


def test_steady_of_the_swapped_pair(tmp_path, capsys):
    """The same waveform with b compared with a: b minus a is -1.5 points."""
    code, figures = run_cases(tmp_path, capsys, [CASE_A + " figure", CASE_B + " figure steady=a"], 50.5, 39.8)
    assert code == 0
    assert figures["first_minus_steady_pct"] == pytest.approx([-1.5], abs=1e-4)
    assert "skim_a_minus_steady_pct" not in figures


def test_steady_without_figure_is_compared_but_not_printed_as_a_figure(tmp_path, capsys):
    code, figures = run_cases(tmp_path, capsys, [CASE_A + " steady=b", CASE_B + " figure"], 50.5, 39.8)
    assert code == 0
    assert figures["first_minus_steady_pct"] == pytest.approx([1.5], abs=1e-4)
    assert figures["skim_error_pct"] == pytest.approx([-0.5], abs=1e-4)


@pytest.mark.parametrize("token", ["steady=c", "steady=a", "steady="])
def test_steady_naming_no_other_case_fails(tmp_path, capsys, token):
    code, figures = run_cases(tmp_path, capsys, [CASE_A + " figure " + token, CASE_B + " figure"], 50.5, 39.8)
    assert code == 1
    assert not figures


@pytest.mark.parametrize("line", [CASE_A + " steady=b figure", CASE_A + " figure figure", CASE_A + " shown"])
def test_misplaced_tokens_fail(tmp_path, line):
    cases = tmp_path / "c.txt"
    cases.write_text(line + "\n" + CASE_B + "\n")
    with pytest.raises(se.WaveformError):
        se.read_cases(cases)


def test_a_case_listed_twice_fails(tmp_path):
    cases = tmp_path / "c.txt"
    cases.write_text(CASE_A + " figure\n" + CASE_A + "\n")
    with pytest.raises(se.WaveformError):
        se.read_cases(cases)
