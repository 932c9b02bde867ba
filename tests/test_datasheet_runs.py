"""Datasheet run script tests"""
import pytest

from scripts import datasheet_runs as runs

LINES = [
    "pll_tank typical temp=-40: f_ghz=5.6, final_drift_ppm=3.1",
    "pll_tank typical temp=27: f_ghz=5.5, final_drift_ppm=2",
    "pll_tank typical temp=85: f_ghz=5.4, final_drift_ppm=-1",
    "row something, met on the schematic: 1 (at least 0) at typical",
    "Not a sign-off. Schematic of bias; runs in build/x",
]


def test_figures_land_under_their_settings():
    found = runs.figures(LINES, "pll_tank")
    assert runs.pick(found, "f_ghz", temp=-40.0) == 5.6
    assert runs.pick(found, "f_ghz", temp=85.0) == 5.4
    assert runs.pick(found, "final_drift_ppm", temp=27.0) == 2.0


def test_figures_of_another_bench_are_left_out():
    assert runs.figures(LINES, "settle") == {}


def test_a_missing_run_or_figure_fails():
    found = runs.figures(LINES, "pll_tank")
    with pytest.raises(ValueError):
        runs.pick(found, "f_ghz", temp=0.0)
    with pytest.raises(ValueError):
        runs.pick(found, "settle_ns", temp=27.0)
    with pytest.raises(ValueError):
        runs.pick(found, "f_ghz")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        runs.figures(["pll_tank typical temp=27: f_ghz=fast"], "pll_tank")
    with pytest.raises(ValueError):
        runs.figures(["pll_tank typical temp=27: f_ghz 5.5"], "pll_tank")


def test_a_run_with_no_settings_is_found_by_its_figure():
    found = runs.figures(["settle typical: settle_ns=95.5, least_wait_cycles=4"], "settle")
    assert runs.pick(found, "settle_ns") == 95.5


def test_pushing_has_the_sign_of_the_slope():
    assert runs.pushing_mhz_per_v(5.500, 5.503, 1.425, 1.575) == pytest.approx(20.0)
    assert runs.pushing_mhz_per_v(5.503, 5.500, 1.425, 1.575) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        runs.pushing_mhz_per_v(5.5, 5.503, 1.575, 1.425)


def test_drift_has_the_sign_of_the_slope():
    assert runs.drift_ppm_per_k(5.5, 5.5, 5.5 * (1 - 125e-6)) == pytest.approx(-1.0)
    assert runs.drift_ppm_per_k(5.5 * (1 - 125e-6), 5.5, 5.5) == pytest.approx(1.0)
    assert runs.drift_ppm_per_k(5.5, 2.75, 5.5 * (1 - 250e-6)) == pytest.approx(-4.0)
    with pytest.raises(ValueError):
        runs.drift_ppm_per_k(5.5, 0.0, 5.4)


def test_commands_keep_their_own_folders():
    folders = {runs.command(name)[-1] for name in runs.RUNS}
    assert len(folders) == len(runs.RUNS)
    assert all(runs.command(name)[2] == runs.CONFIG for name in runs.RUNS)
    assert not runs.CONFIG.startswith("signoff/")


def test_lanes_hold_every_run_once_and_three_ngspice_at_most():
    named = [name for lane in runs.LANES for name in lane]
    assert sorted(named) == sorted(runs.RUNS)
    assert sum(max(runs.RUNS[name][2] for name in lane) for lane in runs.LANES) <= 3


def test_logs_of_an_earlier_run_must_be_there(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "OUT", str(tmp_path))
    with pytest.raises(ValueError):
        runs.read_logs()
    for name in runs.RUNS:
        (tmp_path / f"{name}.log").write_text(f"# signoff sim\n# exit 0, 3.5 min\n{name} typical: a=1\n")
    results = runs.read_logs()
    assert results["settle"] == (0, ["settle typical: a=1"], 3.5)
    (tmp_path / "settle.log").write_text("# signoff sim\nsettle typical: a=1\n")
    with pytest.raises(ValueError):
        runs.read_logs()


def test_folder_names_give_the_run_settings():
    assert dict(runs.folder_settings("typical_temp_-40.0")) == {"corner": "typical", "temp": -40.0}
    assert dict(runs.folder_settings("typical_vdd_1.425")) == {"corner": "typical", "vdd": 1.425}
    assert dict(runs.folder_settings("typical")) == {"corner": "typical"}
    with pytest.raises(ValueError):
        runs.folder_settings("slow_cold_temp_85.0")
    with pytest.raises(ValueError):
        runs.folder_settings("typical_temp")


def test_precise_figures_come_from_the_post_log_and_must_agree(tmp_path):
    found = runs.figures(["pll_tank typical temp=27.0: f_ghz=5.5308, final_drift_ppm=41.97"],
                         "pll_tank")
    folder = tmp_path / "typical_temp_27.0"
    folder.mkdir()
    (folder / "post.log").write_text("running: fine\nf_ghz = 5.53077\nfinal_drift_ppm = 41.9699\n")
    values = runs.precise(found, [str(folder)])
    assert runs.pick(values, "f_ghz", temp=27.0) == 5.53077
    (folder / "post.log").write_text("f_ghz = 5.43077\nfinal_drift_ppm = 41.9699\n")
    with pytest.raises(ValueError):
        runs.precise(found, [str(folder)])
    (folder / "post.log").write_text("f_ghz = 5.53077\n")
    with pytest.raises(ValueError):
        runs.precise(found, [str(folder)])
    with pytest.raises(ValueError):
        runs.precise(found, [])
    (folder / "post.log").unlink()
    with pytest.raises(ValueError):
        runs.precise(found, [str(folder)])
