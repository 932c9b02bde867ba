"""VCO model and calibration reader tests"""
import math
import os
import shutil
import struct
import subprocess

import numpy as np
import pytest

from measure import MeasureError, wave
from measure.model_cal import (DEFAULTS, PARAMETERS, fill_deck, frequency, leeson_dbc,
                               param_lines, prepare_run, read_calibration)
from measure.raw import read_raw, vector

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# model runs

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    path = tmp_path_factory.mktemp("model") / "vco.osdi"
    print("model: compiling model/vco.va")
    result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "vco.va"), "-o", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


def model_line(name, params):
    values = " ".join(f"{key}={params[key]!r}" for key in PARAMETERS)
    return f".model {name} vco_model {values}"


def instance(index, code, vtune, en="dvdd", model="vco"):
    """An instance with its own band and tuning sources."""
    lines = [f"Vb0_{index} b0_{index} 0 {1.2 * (code & 1)}",
             f"Vb1_{index} b1_{index} 0 {1.2 * (code >> 1 & 1)}",
             f"Vb2_{index} b2_{index} 0 {1.2 * (code >> 2 & 1)}",
             f"Vb3_{index} b3_{index} 0 {1.2 * (code >> 3 & 1)}",
             f"Vvt_{index} vt_{index} 0 {vtune}",
             f"N{index} b0_{index} b1_{index} b2_{index} b3_{index} vt_{index} {en} dvdd 0 "
             f"div_{index} fmon_{index} pnmon_{index} {model}",
             f"C{index} div_{index} 0 20f"]
    return "\n".join(lines)


def run(folder, osdi, body, analysis, temp=27):
    """Run a deck on the model and return its first plot."""
    deck = folder / "deck.sp"
    deck.write_text(f"model test\n.temp {temp}\nVdvdd dvdd 0 1.2\n{body}\n"
                    f".control\npre_osdi {osdi}\nset num_threads=1\n{analysis}\n"
                    f"write out.raw\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True)
    errors = [line for line in result.stdout.splitlines() if line.lower().startswith("error")]
    assert result.returncode == 0 and not errors, result.stdout[-2000:] + result.stderr[-2000:]
    return read_raw(folder / "out.raw")[0]


def transient(tmp_path, osdi, params, code=4, vtune=0.75, en="dvdd", extra="", stop="60n",
              name="run"):
    folder = tmp_path / name
    folder.mkdir()
    body = model_line("vco", params) + "\n" + instance(1, code, vtune, en) + "\n" + extra
    return run(folder, osdi, body, f"tran 5p {stop} 0 20p")


def rising(plot, after=15e-9):
    edges = wave.crossings(plot["time"], np.real(vector(plot, "div_1")), 0.6)
    return edges[edges > after]


def period(plot):
    edges = rising(plot)
    assert edges.size >= 10, "too few divided edges"
    return (edges[-1] - edges[0]) / (edges.size - 1)


def test_divided_period_is_ndiv_over_f(tmp_path, osdi):
    print("model: divided period at codes 4 and 12 against ndiv / f")
    for code in (4, 12):
        plot = transient(tmp_path, osdi, DEFAULTS, code=code, name=f"code{code}")
        expected = DEFAULTS["ndiv"] / frequency(DEFAULTS, code, 0.75)
        assert period(plot) == pytest.approx(expected, rel=5e-4)
    print("model: a divide ratio of 8 halves the period")
    params = dict(DEFAULTS, ndiv=8)
    plot = transient(tmp_path, osdi, params, name="ndiv8")
    assert period(plot) == pytest.approx(8 / frequency(DEFAULTS, 4, 0.75), rel=5e-4)


def test_div_out_swings_rail_to_rail_with_fast_edges(tmp_path, osdi):
    print("model: div_out levels and edge time")
    plot = transient(tmp_path, osdi, DEFAULTS)
    t = plot["time"]
    v = np.real(vector(plot, "div_1"))
    late = t > 20e-9
    assert v[late].max() == pytest.approx(1.2, abs=0.01)
    assert v[late].min() == pytest.approx(0.0, abs=0.01)
    edge = wave.crossings(t, v, 1.08)[-1] - wave.crossings(t, v, 0.12)[-1]
    assert 30e-12 < edge < 80e-12


def test_a_larger_bank_capacitance_lowers_the_frequency(tmp_path, osdi):
    print("model: cb4 up by 10 % lowers fmon and lengthens the period, and down raises them")
    base = transient(tmp_path, osdi, DEFAULTS, name="base")
    up = transient(tmp_path, osdi, dict(DEFAULTS, cb4=DEFAULTS["cb4"] * 1.1), name="up")
    down = transient(tmp_path, osdi, dict(DEFAULTS, cb4=DEFAULTS["cb4"] * 0.9), name="down")
    fmon = [float(np.real(vector(plot, "fmon_1"))[-1]) for plot in (down, base, up)]
    assert fmon[0] > fmon[1] > fmon[2]
    assert period(down) < period(base) < period(up)
    expected = frequency(dict(DEFAULTS, cb4=DEFAULTS["cb4"] * 1.1), 4, 0.75)
    assert fmon[2] * 1e9 == pytest.approx(expected, rel=1e-6)


def test_tpd_delays_the_edges(tmp_path, osdi):
    print("model: tpd from 250 ps to 750 ps moves every edge 500 ps later")
    early = rising(transient(tmp_path, osdi, DEFAULTS, name="early"), after=20e-9)
    late = rising(transient(tmp_path, osdi, dict(DEFAULTS, tpd=750e-12), name="late"),
                  after=20e-9)
    shifts = np.array([late[np.argmin(abs(late - edge - 0.5e-9))] - edge for edge in early[:-1]])
    assert np.allclose(shifts, 0.5e-9, atol=3e-12)


def test_en_low_stops_div_out_and_en_high_restarts_it(tmp_path, osdi):
    print("model: en low from 40 to 80 ns")
    extra = "Ven en 0 pwl(0 1.2 40n 1.2 40.05n 0 80n 0 80.05n 1.2)"
    plot = transient(tmp_path, osdi, DEFAULTS, en="en", extra=extra, stop="110n")
    t = plot["time"]
    v = np.real(vector(plot, "div_1"))
    cycle = DEFAULTS["ndiv"] / frequency(DEFAULTS, 4, 0.75)
    edges = rising(plot, after=0.0)
    assert edges[0] < 5 * cycle, "no start from time zero"
    assert np.any(edges < 40e-9) and not np.any((edges > 41e-9) & (edges < 80e-9))
    assert v[(t > 43e-9) & (t < 80e-9)].max() < 0.05
    restart = edges[edges > 80e-9]
    assert restart.size and restart[0] < 80e-9 + 4 * cycle, "no restart within four cycles"


def test_pnmon_is_the_leeson_estimate(tmp_path, osdi):
    print("model: pnmon against Leeson at 27 and 85 C, and twice the noise factor")
    for temp in (27, 85):
        for nf in (10.0, 20.0):
            params = dict(DEFAULTS, nf=nf)
            folder = tmp_path / f"pn_{temp}_{int(nf)}"
            folder.mkdir()
            plot = run(folder, osdi, model_line("vco", params) + "\n" + instance(1, 4, 0.75),
                       "op", temp=temp)
            pn = float(np.real(vector(plot, "pnmon_1"))[0])
            f = frequency(params, 4, 0.75)
            assert pn == pytest.approx(leeson_dbc(params, f, temp + 273.15), abs=1e-3)
    assert leeson_dbc(dict(DEFAULTS, nf=20.0), 5.5e9, 300) - leeson_dbc(DEFAULTS, 5.5e9, 300) \
        == pytest.approx(10 * math.log10(2), abs=1e-9)


# Python copy of the equations

POINTS = [(0, 0.2), (15, 1.3), (8, 0.75), (4, 0.75), (3, 0.43), (11, 0.1), (6, 1.5),
          (13, 1.25), (1, 0.3)]


def test_python_frequency_equals_fmon(tmp_path, osdi):
    print("model: f(code, vtune) in Python against fmon at nine points")
    params = dict(DEFAULTS, cv4=80e-15, cb3=250e-15, kv0=1.3, kv15=0.7, kv6=1.1)
    body = [model_line("vco", params)]
    body += [instance(index, code, vtune) for index, (code, vtune) in enumerate(POINTS)]
    plot = run(tmp_path, osdi, "\n".join(body), "op")
    for index, (code, vtune) in enumerate(POINTS):
        fmon = float(np.real(vector(plot, f"fmon_{index}"))[0]) * 1e9
        assert fmon == pytest.approx(frequency(params, code, vtune), rel=1e-4), (code, vtune)


def test_varactor_table_is_linear_between_points_and_flat_outside():
    print("model: varactor interpolation and clamping")
    params = dict(DEFAULTS, l=1e-9, cfix=0.0, cb2=0.0)

    def capacitance(vtune):
        return 1.0 / ((2 * math.pi * frequency(params, 2, vtune)) ** 2 * params["l"])

    assert capacitance(0.25) == pytest.approx(95e-15, rel=1e-9)
    assert capacitance(0.65) == pytest.approx(0.5 * (76e-15 + 67e-15), rel=1e-9)
    assert capacitance(0.0) == pytest.approx(96e-15, rel=1e-9)
    assert capacitance(1.6) == pytest.approx(37e-15, rel=1e-9)
    assert frequency(DEFAULTS, 15, 0.75) < frequency(DEFAULTS, 0, 0.75)


def test_band_gain_scales_the_varactor_swing_about_mid_tuning():
    print("model: a band's tuning gain scales its capacitance swing and keeps its mid point")
    params = dict(DEFAULTS, l=1e-9, cfix=0.0, cb2=0.0, cb3=0.0, kv3=1.5)

    def capacitance(code, vtune):
        return 1.0 / ((2 * math.pi * frequency(params, code, vtune)) ** 2 * params["l"])

    middle = 0.5 * (67e-15 + 58e-15)
    assert capacitance(3, 0.75) == pytest.approx(middle, rel=1e-9)
    assert capacitance(2, 0.75) == pytest.approx(middle, rel=1e-9)
    assert capacitance(3, 0.2) - middle == pytest.approx(1.5 * (96e-15 - middle), rel=1e-9)
    assert capacitance(3, 1.3) - middle == pytest.approx(1.5 * (37e-15 - middle), rel=1e-9)
    assert capacitance(2, 1.3) - middle == pytest.approx(37e-15 - middle, rel=1e-9)


def test_bad_parameter_sets_and_codes_fail():
    print("model: a missing or unknown parameter, a bad value, a code outside 0 to 15")
    with pytest.raises(MeasureError):
        frequency({key: value for key, value in DEFAULTS.items() if key != "cv7"}, 4, 0.75)
    with pytest.raises(MeasureError):
        frequency(dict(DEFAULTS, cx=1.0), 4, 0.75)
    with pytest.raises(MeasureError):
        param_lines(dict(DEFAULTS, l=float("nan")))
    with pytest.raises(MeasureError):
        frequency(DEFAULTS, 16, 0.75)


# run folder

def test_deck_placeholders_are_replaced(tmp_path):
    print("model: the deck's placeholder lines and the root")
    text = "title\n.include header.inc\n.include netlist.inc\npre_osdi $ROOT/x.osdi\n"
    filled = fill_deck(text, "/a/h.inc", "/a/n.inc", "/proj").splitlines()
    assert filled[1:4] == [".include /a/h.inc", ".include /a/n.inc", "pre_osdi /proj/x.osdi"]
    with pytest.raises(MeasureError):
        fill_deck("title\n* no placeholder\n.include netlist.inc\n", "h", "n", "/proj")


def test_run_folder_holds_the_deck_parameters_and_wrapper(tmp_path):
    print("model: a run folder from the project's deck")
    deck = prepare_run(str(tmp_path), "/h.inc", "/n.inc", DEFAULTS, ROOT)
    text = open(deck).read()
    assert "$ROOT" not in text and ".include /h.inc" in text.splitlines()[1]
    params = (tmp_path / "model_params.inc").read_text()
    assert ".param cb15 = 6.495e-13" in params and ".param ndiv = 16" in params
    for name in PARAMETERS:
        assert f"{name}={{{name}}}" in text, f"the deck does not pass {name}"
    wrapper = (tmp_path / "band_cal.sp").read_text()
    assert "$ROOT" not in wrapper and os.path.join(ROOT, "build/logic/band_cal.vvp") in wrapper


# calibration reader

NAMES = (["b0", "b1", "b2", "b3", "cal_busy", "cal_done", "cal_error", "fmon", "div_out"]
         + [f"c{bit}" for bit in range(12)])


def write_raw(path, columns):
    """A binary ngspice raw file of a transient."""
    names = ["time"] + list(columns)
    points = len(columns["b0"]) if columns else 0
    header = (f"Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n")
    header += "".join(f"\t{i}\t{'time' if n == 'time' else f'v({n})'}\tvoltage\n"
                      for i, n in enumerate(names))
    t = np.linspace(0.0, 40e-6, points)
    data = np.column_stack([t] + [np.asarray(columns[n], dtype=float) for n in columns])
    path.write_bytes((header + "Binary:\n").encode() + data.astype("<f8").tobytes())


def calibration_columns(code=5, count=2179, done=True, error=False, fmon=5.448):
    points = 200
    late = np.arange(points) >= 150
    columns = {}
    for bit in range(4):
        columns[f"b{bit}"] = np.where(late, 1.2 * (code >> bit & 1), 1.2 * (8 >> bit & 1))
    columns["cal_busy"] = np.where(late & done, 0.0, 1.2)
    columns["cal_done"] = np.where(late & done, 1.2, 0.0)
    columns["cal_error"] = np.where(late & error, 1.2, 0.0)
    columns["fmon"] = np.where(late, fmon, 5.19)
    columns["div_out"] = np.tile([0.0, 1.2], points // 2)
    for bit in range(12):
        columns[f"c{bit}"] = np.where(late, 1.2 * (count >> bit & 1), 0.0)
    return columns


def test_reader_returns_the_final_state(tmp_path):
    print("model: calibration reader on a known record")
    path = tmp_path / "cal.raw"
    write_raw(path, calibration_columns())
    result = read_calibration(path)
    assert (result.code, result.count, result.done, result.error) == (5, 2179, True, False)
    assert result.freq == pytest.approx(5.448e9)
    assert result.error_pct == pytest.approx(0.052 / 5.5 * 100)
    assert result.done_time == pytest.approx(150 / 199 * 40e-6, rel=0.01)
    write_raw(path, calibration_columns(code=10, count=1234, done=False, error=True, fmon=5.6))
    result = read_calibration(path)
    assert (result.code, result.count, result.done, result.error) == (10, 1234, False, True)
    assert result.error_pct == pytest.approx(0.1 / 5.5 * 100)


def test_reader_fails_on_missing_or_garbled_files(tmp_path):
    print("model: calibration reader on a missing, garbled, short and incomplete file")
    with pytest.raises(MeasureError):
        read_calibration(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 3\nVariables:\n\t0\ttime\n\x00\x13 rubbish")
    with pytest.raises(MeasureError):
        read_calibration(garbled)
    short = tmp_path / "short.raw"
    write_raw(short, calibration_columns())
    short.write_bytes(short.read_bytes()[:-800])
    with pytest.raises(MeasureError):
        read_calibration(short)
    lacking = tmp_path / "lacking.raw"
    columns = calibration_columns()
    del columns["fmon"]
    write_raw(lacking, columns)
    with pytest.raises(MeasureError):
        read_calibration(lacking)
    dead = tmp_path / "dead.raw"
    columns = calibration_columns()
    columns["cal_busy"] = np.zeros(200)
    columns["cal_done"] = np.zeros(200)
    write_raw(dead, columns)
    with pytest.raises(MeasureError):
        read_calibration(dead)
