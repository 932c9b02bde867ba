"""Patched run command tests"""
import pytest

from scripts.patched_run import main, sim_command


def test_the_command_carries_each_setting_in_order():
    command = sim_command(["margin", "noise"], "slow_cold", ["temp=85", "vdd=1.425"])
    assert command[:6] == ["signoff", "sim", "signoff/vco.toml", "margin", "noise", "--corner"]
    assert command[6] == "slow_cold"
    assert command[7:11] == ["--at", "temp=85", "--at", "vdd=1.425"]
    assert "--schematic" in command
    assert command[command.index("-j") + 1] == "1"


def test_no_setting_leaves_the_corner_alone():
    assert "--at" not in sim_command(["margin"], "typical")


def test_a_garbled_setting_fails():
    for setting in ("temp", "=85", "temp="):
        with pytest.raises(SystemExit):
            sim_command(["margin"], "slow_cold", [setting])


def test_a_missing_patch_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="no patch"):
        main(["tests/cases/nothing_here.patch", "margin"])
