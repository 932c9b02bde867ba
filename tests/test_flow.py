"""Flow report figure tests"""
import os
import shutil
import subprocess
import sys

import pytest

from measure import MeasureError
from measure import flow

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def timing(setup, hold, corner):
    return f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\ntns max 0.0000\n"


def run_folder(tmp_path, typ="typ.rpt", route="route.log", skip=()):
    """A run folder laid out as flow/run.sh leaves it, from the typed-in excerpts."""
    sta = tmp_path / "sta"
    sta.mkdir()
    for corner, name in (("slow", "slow.rpt"), ("fast", "fast.rpt"), ("typ", typ)):
        if corner not in skip:
            shutil.copy(os.path.join(CASES, name), sta / f"{corner}.rpt")
    (sta / "done").write_text("")
    log = tmp_path / flow.ROUTE_LOG
    log.parent.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, route), log)
    return str(tmp_path)


def test_known_answer_from_a_run_folder(tmp_path, capsys):
    print("flow test: figures of a typed-in run")
    found = flow.figures(run_folder(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(-0.0341)
    assert found["hold_slack_ns"] == pytest.approx(0.0651)
    assert found["route_violations"] == 0
    assert found["power_typ_mw"] == pytest.approx(3.038269)


def test_worst_setup_and_hold_in_both_orders():
    first = {"slow": timing(-0.20, 0.30, "slow"), "fast": timing(0.40, 0.05, "fast")}
    second = {"slow": timing(0.40, 0.05, "slow"), "fast": timing(-0.20, 0.30, "fast")}
    assert flow.corner_slacks(first) == (pytest.approx(-0.20), pytest.approx(0.05))
    assert flow.corner_slacks(second) == (pytest.approx(-0.20), pytest.approx(0.05))


def test_setup_and_hold_are_not_swapped():
    setup, hold = flow.corner_slacks({"slow": timing(1.5, 0.1, "slow"),
                                      "fast": timing(2.5, 0.2, "fast")})
    assert setup == pytest.approx(1.5)
    assert hold == pytest.approx(0.1)


def test_a_negative_slack_keeps_its_sign():
    assert flow.worst_slack(timing(-0.011, 0.2, "slow"), "max") == pytest.approx(-0.011)


def test_route_count_is_the_last_iteration():
    assert flow.route_violations(case("route.log")) == 0
    assert flow.route_violations(case("route_left.log")) == 3


def test_power_is_in_milliwatts():
    assert flow.total_power_mw(case("typ.rpt")) == pytest.approx(3.038269, rel=1e-6)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.figures(run_folder(tmp_path, skip=("fast",)))


def test_an_unfinished_run_fails(tmp_path):
    folder = run_folder(tmp_path)
    os.remove(os.path.join(folder, "sta", "done"))
    with pytest.raises(MeasureError):
        flow.figures(folder)


def test_a_report_of_the_wrong_corner_fails():
    with pytest.raises(MeasureError):
        flow.corner_slacks({"slow": timing(0.1, 0.1, "fast"), "fast": timing(0.1, 0.1, "fast")})


@pytest.mark.parametrize("text", [
    "corner slow\nworst slack max\nworst slack min 0.1\n",
    "corner slow\nworst slack max NaN\nworst slack min 0.1\n",
    "corner slow\nworst slack max 0.1 ns\nworst slack min 0.1\n",
    "corner slow\nworst slack min 0.1\n",
    "corner slow\nworst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n",
])
def test_a_garbled_slack_fails(text):
    with pytest.raises(MeasureError):
        flow.worst_slack(text, "max")


def test_an_unfinished_route_fails():
    with pytest.raises(MeasureError):
        flow.route_violations(case("route_cut.log"))


def test_a_garbled_route_count_fails():
    with pytest.raises(MeasureError):
        flow.route_violations("Number of violations = many.\nComplete detail routing.\n")


def test_a_route_log_without_counts_fails():
    with pytest.raises(MeasureError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_a_power_report_of_nan_fails():
    with pytest.raises(MeasureError):
        flow.total_power_mw(case("typ_nan.rpt"))


def test_a_power_report_without_total_fails():
    with pytest.raises(MeasureError):
        flow.total_power_mw("corner typ\nGroup Internal Switching Leakage Total\n")


def test_the_bench_exits_non_zero_without_reports(tmp_path):
    print("flow test: the bench on an empty run folder")
    result = subprocess.run([sys.executable, "-m", "measure.flow", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_the_bench_prints_the_four_figures(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.flow", run_folder(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in lines] == [
        "setup_slack_ns", "hold_slack_ns", "route_violations", "power_typ_mw"]
