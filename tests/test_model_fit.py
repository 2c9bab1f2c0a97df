import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

VRST = 1.3
TINT = 12e-6


def chain_figures(eta, cint, pedestal, half, sh=(1.001, 0.002), sf=(0.985, -0.4)):
    """The chain deck's figures for a cell with exactly these terms, both ranges alike."""
    figures = {"fit_vrst": VRST}
    for key, scale in (("0", 1.0), ("1", 10.0)):
        figures[f"fit_half_{key}"] = half * scale
        figures[f"fit_cint_{key}"] = cint * scale
        for n in range(3):
            signal = n * half * scale
            integrated = VRST + pedestal - eta * signal * TINT / (cint * scale)
            hold = sh[0] * integrated + sh[1]
            figures[f"fit_int_{key}{n}"] = integrated
            figures[f"fit_hold_{key}{n}"] = hold
            figures[f"fit_out_{key}{n}"] = sf[0] * hold + sf[1]
    return figures


def test_line_fit_of_a_known_line():
    slope, intercept = model_bench.line_fit([0.0, 1.0, 3.0], [-2.0, 1.0, 7.0])
    assert slope == pytest.approx(3.0)
    assert intercept == pytest.approx(-2.0)


def test_line_fit_of_a_falling_line():
    slope, intercept = model_bench.line_fit([3.0, 1.0, 0.0], [-5.0, 1.0, 4.0])
    assert slope == pytest.approx(-3.0)
    assert intercept == pytest.approx(4.0)


def test_chain_fit_returns_the_terms_it_was_built_with():
    params = model_bench.chain_params(chain_figures(0.99, 0.88e-12, 1.5e-3, 22e-9), TINT)
    for suffix, cint in (("lo", 0.88e-12), ("hi", 8.8e-12)):
        assert params[f"eta_{suffix}"] == pytest.approx(0.99, rel=1e-6)
        assert params[f"cint_{suffix}"] == pytest.approx(cint)
        assert params[f"pedestal_{suffix}"] == pytest.approx(1.5e-3, abs=1e-9)
    assert params["sh_gain"] == pytest.approx(1.001)
    assert params["sh_offset"] == pytest.approx(0.002)
    assert params["sf_gain"] == pytest.approx(0.985)
    assert params["sf_offset"] == pytest.approx(-0.4)


def test_chain_fit_sees_half_the_efficiency():
    params = model_bench.chain_params(chain_figures(0.495, 0.88e-12, 0.0, 22e-9), TINT)
    assert params["eta_lo"] == pytest.approx(0.495, rel=1e-6)


def test_chain_fit_keeps_the_sign_of_a_negative_pedestal():
    params = model_bench.chain_params(chain_figures(0.99, 0.88e-12, -0.8e-3, 22e-9), TINT)
    assert params["pedestal_lo"] == pytest.approx(-0.8e-3, abs=1e-9)


def test_skimmer_fit_keeps_each_current_with_its_range_end():
    figures = {}
    for n, current in enumerate((100e-9, 50e-9, 1e-6, 0.5e-6), start=1):
        figures[f"fit_current_{n}"] = current
        figures[f"fit_mirror_{n}"] = n * 1e-4
        figures[f"fit_switch_{n}"] = -n * 1e-4
        figures[f"fit_droop_{n}"] = n * 1e-6
    params = model_bench.skimmer_params(figures)
    assert (params["current_a_lo"], params["current_b_lo"]) == (100e-9, 50e-9)
    assert (params["current_a_hi"], params["current_b_hi"]) == (1e-6, 0.5e-6)
    assert (params["mirror_a_lo"], params["mirror_b_lo"]) == pytest.approx((1e-4, 2e-4))
    assert (params["switch_a_hi"], params["switch_b_hi"]) == pytest.approx((-3e-4, -4e-4))
    assert params["droop_b_hi"] == pytest.approx(4e-6)


def test_skimmer_fit_refuses_a_missing_figure():
    with pytest.raises(KeyError):
        model_bench.skimmer_params({"fit_current_1": 100e-9})


def test_garbled_figure_is_refused():
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("fit_vrst = 1.3\nfit_cint_0 = nan-ish\n")


def test_figures_read_every_printed_value():
    found = model_bench.figures("noise\nfit_vrst = 1.3\n  fit_half_0 = 2.2e-08  \n")
    assert found == {"fit_vrst": 1.3, "fit_half_0": 2.2e-08}


def test_bench_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model_bench.main() != 0
