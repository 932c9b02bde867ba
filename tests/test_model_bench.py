"""Model bench runner tests"""
import os
import shutil
import time

import pytest

from measure import MeasureError
from scripts import model_bench
from scripts.model_bench import deck_text, set_params, side_by_side, tank_workers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# small RC deck for the runner that the model and compare benches share
RC = """RC step {name}
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.control
tran {step} {stop}
write {name}.raw
.endc
.end
"""


def rc_deck(folder, name, stop="10n", step="10p", write=True):
    os.makedirs(folder, exist_ok=True)
    text = RC.format(name=name, stop=stop, step=step)
    if not write:
        text = text.replace(f"write {name}.raw\n", "")
    with open(os.path.join(folder, f"{name}.sp"), "w") as out:
        out.write(text)
    return (name, str(folder), name, [f"{name}.raw"])


@pytest.fixture(autouse=True)
def needs_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_runs_every_deck_with_two_at_a_time(tmp_path, capsys):
    print("model bench: three RC decks, two at a time")
    runs = [rc_deck(tmp_path / name, name) for name in ("a", "b", "c")]
    side_by_side(runs, 2, bench="test")
    for _label, folder, name, outputs in runs:
        assert os.path.getsize(os.path.join(folder, outputs[0])) > 0
        assert os.path.isfile(os.path.join(folder, f"{name}.log"))
    printed = capsys.readouterr().out
    assert printed.count("test: running a, a\n") == 1 and printed.count("test: c done") == 1


def test_a_deck_that_fails_stops_the_others(tmp_path):
    print("model bench: a broken deck beside a long one")
    slow = rc_deck(tmp_path / "slow", "slow", stop="1", step="1p")
    broken = rc_deck(tmp_path / "broken", "broken")
    with open(os.path.join(broken[1], "broken.sp"), "a") as out:
        out.write("garbage line\n")
    with open(os.path.join(broken[1], "broken.sp")) as deck:
        text = deck.read().replace("R1 a b 1k", "R1 a b")
    with open(os.path.join(broken[1], "broken.sp"), "w") as out:
        out.write(text)
    started = time.monotonic()
    with pytest.raises(MeasureError):
        side_by_side([slow, broken], 2, bench="test")
    assert time.monotonic() - started < 30


def test_a_deck_that_writes_nothing_fails(tmp_path):
    print("model bench: a deck without its raw file")
    with pytest.raises(MeasureError):
        side_by_side([rc_deck(tmp_path / "quiet", "quiet", write=False)], 1, bench="test")


def test_no_worker_fails(tmp_path):
    print("model bench: zero workers")
    with pytest.raises(MeasureError):
        side_by_side([rc_deck(tmp_path / "a", "a")], 0, bench="test")


def test_tank_workers_default_and_override(monkeypatch):
    print("model bench: tank workers from the environment")
    monkeypatch.delenv("MODEL_TANK_WORKERS", raising=False)
    assert tank_workers() == model_bench.TANK_WORKERS == 1
    monkeypatch.setenv("MODEL_TANK_WORKERS", "2")
    assert tank_workers() == 2
    for garbled in ("two", "0", "7", ""):
        monkeypatch.setenv("MODEL_TANK_WORKERS", garbled)
        with pytest.raises(MeasureError):
            tank_workers()


def test_the_tank_deck_runs_one_code(monkeypatch):
    print("model bench: the tank deck at code 12")
    monkeypatch.chdir(ROOT)
    env = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
           "PDK_ROOT": "/pdk"}
    text = deck_text("model_tank", env, {"code": 12})
    assert ".param code = 12\n" in text
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in text
    assert "foreach" not in text and "alterparam" not in text
    assert f"write {model_bench.TANK_RAW}\n" in text


def test_the_calibration_halts_after_cal_done_and_never_restarts():
    print("model bench: the calibration deck's end")
    text = open(os.path.join(ROOT, "benches", "model_cal.sp")).read()
    control = text[text.index(".control"):]
    assert control.index("stop when v(cal_done)") < control.index("tran ")
    guard = control.index("if t_halt < 35.9u")
    assert guard < control.index("\n  resume\n") < control.index("\nend\n") < control.index("\nwrite ")
    assert "tran 20p 36u 0 250p" in control


def test_set_params_sets_the_compare_target():
    print("model bench: the compare deck's target")
    text = open(os.path.join(ROOT, "benches", "compare.sp")).read()
    assert ".param target = 37\n" in set_params(text, {"target": 37})
    assert "tran 2p 390n 0 4p" in text
