"""Tests of tools/noise_terms.py on spectra with a known answer."""
import math

import numpy as np
import pytest

import noise_terms as nt

MEM = "m.xcell.xskim.xmp_mem1.msky130_fd_pr__pfet_01v8_lvt"
OTA = "m.xcell.xota.xm1.msky130_fd_pr__pfet_01v8"
BENCH = "r.rcom"


def write_raw(path, freq, vectors):
    vectors = {n: v for n, v in vectors.items() if n != "frequency"}
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(freq)}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    lines.append("Values:")
    for i, f in enumerate(freq):
        lines.append(f" {i}\t{f:.15e}")
        lines += [f"\t{vectors[n][i]:.15e}" for n in vectors]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def spectra(density_of):
    """Per-device amplitude densities (V/rtHz of a 1 V/A output) and their total."""
    freq = np.geomspace(1, 1e8, 161)
    devices = {name: fn(freq) for name, fn in density_of.items()}
    total = np.sqrt(sum(d ** 2 for d in devices.values()))
    vectors = {"frequency": freq, "inoise_spectrum": total, "onoise_spectrum": total}
    for name, d in devices.items():
        vectors["onoise_" + name] = d
        vectors["onoise_" + name + "_id"] = d
        vectors["onoise_" + name + "_1overf"] = 0 * d
    return freq, vectors


PARAMS = {"tint": 12e-6, "fmin": 1.0, "cint": 1e-12, "chold": 0.1e-12, "temp_c": 27.0,
          "gain_sf": 0.99, "gm_mem": 1e-6, "vn_coarse": 50e-6, "vn_fine": 20e-6, "fine_left": 0.1,
          "vn_follower": 60e-6}


def write_params(path, params=PARAMS):
    path.write_text("".join(f"{k} {v}\n" for k, v in params.items()))
    return path


def test_white_current_gives_s_t_over_2():
    """A white current of 1e-26 A^2/Hz over 12 us on 1 pF: sqrt(S T / 2) / C = 244.9 uV."""
    freq, vectors = spectra({MEM: lambda f: np.full_like(f, 1e-13)})
    out = nt.terms(vectors, PARAMS)
    assert out["input_path"] == pytest.approx(math.sqrt(1e-26 * 12e-6 / 2) / 1e-12, rel=5e-3)
    assert out["memory_channel"] == pytest.approx(out["input_path"], rel=1e-9)


def test_groups_add_in_power_and_twice_the_capacitance_halves():
    freq, vectors = spectra({MEM: lambda f: np.full_like(f, 1e-13), OTA: lambda f: np.full_like(f, 2e-13)})
    out = nt.terms(vectors, PARAMS)
    assert out["ota"] == pytest.approx(2 * out["memory_channel"], rel=1e-6)
    assert out["input_path"] ** 2 == pytest.approx(out["ota"] ** 2 + out["memory_channel"] ** 2, rel=1e-6)
    doubled = nt.terms(vectors, dict(PARAMS, cint=2e-12))
    assert doubled["input_path"] == pytest.approx(out["input_path"] / 2, rel=1e-9)


def test_noise_below_fmin_is_left_out():
    """A density that lives only below 100 Hz counts from 1 Hz and not from 1 kHz."""
    freq, vectors = spectra({OTA: lambda f: np.where(f < 100, 1e-11, 1e-20)})
    low = nt.terms(vectors, PARAMS)["input_path"]
    high = nt.terms(vectors, dict(PARAMS, fmin=1e3))["input_path"]
    assert high < 1e-3 * low


def test_ktc_and_memorized_terms():
    freq, vectors = spectra({BENCH: lambda f: np.full_like(f, 1e-15)})
    out = nt.terms(vectors, PARAMS)
    kt = 1.380649e-23 * 300.15
    assert out["reset_ktc"] == pytest.approx(math.sqrt(kt / 1e-12), rel=1e-9)
    assert out["hold_ktc"] == pytest.approx(0.99 * math.sqrt(kt / 0.1e-12), rel=1e-9)
    assert out["memorized"] == pytest.approx(math.hypot(0.1 * 0.6e-3, 0.24e-3), rel=1e-9)
    parts = [out[k] for k in ("input_path", "memorized", "reset_ktc", "hold_ktc", "follower")]
    assert out["out_noise"] == pytest.approx(math.sqrt(sum(x * x for x in parts)), rel=1e-12)
    assert "bench" in out


def test_memory_samples_each_in_its_own_state():
    """1 uS, 12 us on 1 pF: 12 V/V from MEMG to OUT. The coarse 50 uV gives 0.6 mV, of which the
    fine phase leaves a tenth, and the fine 20 uV gives 0.24 mV: sqrt(0.06^2 + 0.24^2) mV."""
    freq, vectors = spectra({BENCH: lambda f: np.full_like(f, 1e-15)})
    out = nt.terms(vectors, PARAMS)
    assert out["coarse_sample"] == pytest.approx(0.6e-3, rel=1e-9)
    assert out["coarse_left"] == pytest.approx(0.06e-3, rel=1e-9)
    assert out["fine_sample"] == pytest.approx(0.24e-3, rel=1e-9)
    assert out["memorized"] == pytest.approx(0.24739e-3, rel=1e-4)
    # the two samples swapped: the coarse one is now the larger share of what is left
    swapped = nt.terms(vectors, dict(PARAMS, vn_coarse=20e-6, vn_fine=50e-6))
    assert swapped["memorized"] == pytest.approx(0.60048e-3, rel=1e-4)
    # no fine correction at all leaves the coarse sample whole
    whole = nt.terms(vectors, dict(PARAMS, fine_left=1.0))
    assert whole["memorized"] == pytest.approx(math.hypot(0.6e-3, 0.24e-3), rel=1e-9)


def test_main_reads_files_and_prints(tmp_path, capsys):
    freq, vectors = spectra({MEM: lambda f: np.full_like(f, 1e-13)})
    write_raw(tmp_path / "s.raw", freq, vectors)
    write_params(tmp_path / "p.txt")
    assert nt.main(["--dir", str(tmp_path), "--spectra", "s.raw", "--params", "p.txt"]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("out_noise_mv = ")
    assert "memory_channel_mv = " in printed
    for name in ("coarse_sample", "coarse_left", "fine_sample", "memorized"):
        assert f"{name}_mv = " in printed


def test_missing_and_garbled_inputs_fail(tmp_path):
    freq, vectors = spectra({MEM: lambda f: np.full_like(f, 1e-13)})
    raw = write_raw(tmp_path / "s.raw", freq, vectors)
    params = write_params(tmp_path / "p.txt")
    assert nt.main(["--dir", str(tmp_path), "--spectra", "none.raw", "--params", "p.txt"]) == 1
    text = raw.read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[: len(text) // 2]) + "\n")
    assert nt.main(["--dir", str(tmp_path), "--spectra", "cut.raw", "--params", "p.txt"]) == 1
    (tmp_path / "bad.raw").write_text(raw.read_text().replace("e-13", "e-1x", 1))
    assert nt.main(["--dir", str(tmp_path), "--spectra", "bad.raw", "--params", "p.txt"]) == 1
    params.write_text(params.read_text().replace("cint 1e-12\n", ""))
    assert nt.main(["--dir", str(tmp_path), "--spectra", "s.raw", "--params", "p.txt"]) == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace("fine_left 0.1\n", ""),
    lambda text: text.replace("vn_fine 2e-05\n", ""),
    lambda text: text.replace("fine_left 0.1", "fine_left 0.1x"),
    lambda text: text.replace("fine_left 0.1", "fine_left 1.5"),
    lambda text: text.replace("fine_left 0.1", "fine_left -0.1"),
    lambda text: text.replace("fine_left 0.1", "fine_left nan"),
    lambda text: text.replace("vn_fine 2e-05", "vn_fine 0"),
])
def test_missing_or_garbled_fine_inputs_fail(tmp_path, change):
    freq, vectors = spectra({MEM: lambda f: np.full_like(f, 1e-13)})
    write_raw(tmp_path / "s.raw", freq, vectors)
    params = write_params(tmp_path / "p.txt")
    text = params.read_text()
    assert change(text) != text
    params.write_text(change(text))
    assert nt.main(["--dir", str(tmp_path), "--spectra", "s.raw", "--params", "p.txt"]) == 1


def test_devices_that_do_not_add_up_fail():
    freq, vectors = spectra({MEM: lambda f: np.full_like(f, 1e-13)})
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(nt.NoiseInputError):
        nt.terms(vectors, PARAMS)


def test_spectrum_starting_above_fmin_fails():
    freq, vectors = spectra({MEM: lambda f: np.full_like(f, 1e-13)})
    with pytest.raises(nt.NoiseInputError):
        nt.terms(vectors, dict(PARAMS, fmin=0.1))
