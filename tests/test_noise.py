"""Noise figure tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure.noise import device_share, emitter_density, figures, resistors_between
from measure.printed import read_printed

CELLS = """* cells
.subckt core avdd gnd en tp tn ct cp cn idp idn
XQ1p cp tp e1p gnd npn13G2 Nx=8
XRf1p e1p tapp gnd rppd w=40u l=3.58u b=0
XRf2p tapp fp gnd rppd w=120u l=14.5u b=0
XRf1n tapn e1n gnd rppd w=40u l=3.58u b=0
XCbp tapp fp cap_cmim w=36.5u l=36.5u
.ends core
"""


def densities(ccnf, held, held_n, cm):
    return {"ccnf": ccnf, "held": held, "held_n": held_n, "cm": cm}


def test_suppression_of_a_halved_density():
    result = figures(densities(50.0, 100.0, 100.0, 99.0))
    assert result["suppression_db"] == pytest.approx(6.0206, abs=1e-3)
    assert result["cm_share_pct"] == pytest.approx(98.01)


def test_a_louder_ccnf_core_gives_a_negative_suppression():
    result = figures(densities(200.0, 100.0, 100.0, 50.0))
    assert result["suppression_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_common_mode_share_uses_both_halves_in_either_order():
    # Mismatched halves: the common mode may exceed one half but never their mean square.
    first = figures(densities(50.0, 100.0, 120.0, 105.0))
    second = figures(densities(50.0, 120.0, 100.0, 105.0))
    assert first["cm_share_pct"] == pytest.approx(100.0 * 105.0 ** 2 / 12200.0)
    assert second["cm_share_pct"] == pytest.approx(first["cm_share_pct"])


def test_a_common_mode_above_both_halves_fails():
    with pytest.raises(MeasureError):
        figures(densities(50.0, 100.0, 100.0, 120.0))


def test_sense_resistors_are_found_in_either_terminal_order():
    assert resistors_between(CELLS, "e1p", "tapp") == ["xrf1p"]
    assert resistors_between(CELLS, "e1n", "tapn") == ["xrf1n"]
    assert resistors_between(CELLS, "tapp", "fp") == ["xrf2p"]


def test_a_missing_sense_resistor_or_cell_fails():
    with pytest.raises(MeasureError):
        resistors_between(CELLS, "e1p", "fp")
    with pytest.raises(MeasureError):
        resistors_between(CELLS.replace("core", "other"), "e1p", "tapp")


def noise_plot(total, own, other=0.0):
    return {
        "frequency": np.array([1e4]),
        "onoise_spectrum": np.array([total]),
        "onoise_n.xa.xrf1p.nr1": np.array([own]),
        "onoise_n.xa.xrf1p.nr1_body": np.array([own]),
        "onoise_n.xb.xrf1p.nr1": np.array([other]),
    }


def test_own_noise_is_taken_out_in_quadrature():
    # 5 nV total with 3 nV of the resistor's own leaves 4 nV, 160 pA through 25 ohm.
    plot = noise_plot(5e-9, 3e-9)
    assert device_share(plot, "xa", ["xrf1p"]) == pytest.approx(9e-18)
    assert emitter_density(plot, "xa", ["xrf1p"], 25.0) == pytest.approx(160.0)


def test_own_noise_of_another_instance_is_not_taken():
    plot = noise_plot(5e-9, 3e-9, other=4e-9)
    assert emitter_density(plot, "xa", ["xrf1p"], 25.0) == pytest.approx(160.0)


def test_missing_share_or_spectrum_fails():
    with pytest.raises(MeasureError):
        emitter_density(noise_plot(5e-9, 3e-9), "xa", ["xrf1n"], 25.0)
    plot = noise_plot(5e-9, 3e-9)
    del plot["onoise_spectrum"]
    with pytest.raises(MeasureError):
        emitter_density(plot, "xa", ["xrf1p"], 25.0)


def test_own_noise_above_the_total_fails():
    with pytest.raises(MeasureError):
        emitter_density(noise_plot(3e-9, 5e-9), "xa", ["xrf1p"], 25.0)


def test_printed_figures_are_read_and_checked(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise: start\nrf1_ohm = 25.0\nother line = here\nrf1_ohm = 26.0\n")
    assert read_printed(log, ["rf1_ohm"]) == {"rf1_ohm": 26.0}
    with pytest.raises(MeasureError):
        read_printed(log, ["held_ie1_error_pct"])
    log.write_text("rf1_ohm = nan_or_text\n")
    with pytest.raises(MeasureError):
        read_printed(log, ["rf1_ohm"])
    with pytest.raises(MeasureError):
        read_printed(tmp_path / "missing.log", ["rf1_ohm"])
