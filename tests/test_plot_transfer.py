"""Tests of tools/plot_transfer.py on transfer files with a known answer."""
import numpy as np
import pytest

import plot_transfer as pt


def write_transfer(path, rows):
    with open(path, "w") as stream:
        stream.write("# range signal_a out_v int_start_v int_end_v\n")
        for row in rows:
            stream.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


def both_ranges(bow_mv=0.0):
    """OUT falls 10 mV/nA (low) and 1 mV/(0.1 uA) x 100 (high), with a known bow at the middle point."""
    rows = []
    for rng, steps in ((0, np.arange(1, 6) * 5e-9), (1, np.arange(1, 6) * 0.05e-6)):
        for k, s in enumerate(steps):
            out = 0.78 - 0.5 * s / steps[-1] + (bow_mv * 1e-3 if k == 2 else 0.0)
            rows.append([rng, s, out, 1.2, 1.2 - 0.5 * s / steps[-1]])
    return rows


def test_residual_of_a_line_is_zero():
    x = np.array([1.0, 2.0, 3.0, 4.0])
    _, residual = pt.fit_residual_mv(x, 0.8 - 0.01 * x)
    assert np.allclose(residual, 0.0, atol=1e-9)


def test_residual_of_a_known_bow():
    """One point 1 mV above a line of five: the fit moves by 0.2 mV there, so it reads +0.8 mV."""
    x = np.arange(5.0)
    out = 0.8 - 0.01 * x
    out[2] += 1e-3
    _, residual = pt.fit_residual_mv(x, out)
    assert residual[2] == pytest.approx(0.8, abs=1e-9)
    assert np.sum(residual) == pytest.approx(0.0, abs=1e-9)


def test_plot_is_written(tmp_path, capsys):
    pytest.importorskip("matplotlib")
    data = write_transfer(tmp_path / "transfer.txt", both_ranges(bow_mv=0.5)[::-1])  # the bench's order is not the signal's
    png = tmp_path / "t.png"
    assert pt.main([str(data), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_missing_range_fails(tmp_path, capsys):
    rows = [row for row in both_ranges() if row[0] == 0]
    data = write_transfer(tmp_path / "transfer.txt", rows)
    assert pt.main([str(data), str(tmp_path / "t.png")]) == 1
    assert "high range" in capsys.readouterr().err
    assert not (tmp_path / "t.png").exists()


@pytest.mark.parametrize("text", ["", "# range signal_a out_v int_start_v int_end_v\n",
                                  "0 5e-9 0.7 1.2\n0 1e-8 0.6 1.2\n", "0 5e-9 0.7 1.2 zz\n"])
def test_a_garbled_or_empty_file_fails(tmp_path, text):
    data = tmp_path / "transfer.txt"
    data.write_text(text)
    assert pt.main([str(data), str(tmp_path / "t.png")]) == 1


def test_a_missing_file_fails(tmp_path):
    assert pt.main([str(tmp_path / "none.txt"), str(tmp_path / "t.png")]) == 1
