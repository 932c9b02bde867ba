"""Noise figure tests"""
import pytest

from measure import MeasureError
from measure.noise import figures
from measure.printed import read_printed


def test_suppression_of_a_halved_density():
    result = figures({"ie1_noise_pa": 50.0, "held_ie1_noise_pa": 100.0, "held_cm_noise_pa": 99.0})
    assert result["suppression_db"] == pytest.approx(6.0206, abs=1e-3)
    assert result["cm_share_pct"] == pytest.approx(98.01)


def test_a_louder_ccnf_core_gives_a_negative_suppression():
    result = figures({"ie1_noise_pa": 200.0, "held_ie1_noise_pa": 100.0, "held_cm_noise_pa": 50.0})
    assert result["suppression_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_a_common_mode_above_the_total_fails():
    with pytest.raises(MeasureError):
        figures({"ie1_noise_pa": 50.0, "held_ie1_noise_pa": 100.0, "held_cm_noise_pa": 120.0})


def test_printed_figures_are_read_and_checked(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise: start\nie1_noise_pa = 65.2\nother line = here\nie1_noise_pa = 66.0\n")
    assert read_printed(log, ["ie1_noise_pa"]) == {"ie1_noise_pa": 66.0}
    with pytest.raises(MeasureError):
        read_printed(log, ["held_ie1_noise_pa"])
    log.write_text("ie1_noise_pa = nan_or_text\n")
    with pytest.raises(MeasureError):
        read_printed(log, ["ie1_noise_pa"])
    with pytest.raises(MeasureError):
        read_printed(tmp_path / "missing.log", ["ie1_noise_pa"])
