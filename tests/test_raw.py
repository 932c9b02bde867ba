"""Raw file reader tests"""
import struct

import numpy as np
import pytest

from measure import MeasureError
from measure.raw import read_raw, vector

HEADER = (
    "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
    "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n"
)


def write_binary(path, values):
    data = struct.pack("<6d", *values)
    path.write_bytes((HEADER + "Binary:\n").encode() + data)


def test_binary_plot_reads_back(tmp_path):
    path = tmp_path / "a.raw"
    write_binary(path, [0.0, 1.0, 1e-9, 2.0, 2e-9, 3.0])
    plot = read_raw(path)[0]
    assert np.allclose(vector(plot, "time"), [0.0, 1e-9, 2e-9])
    assert np.allclose(vector(plot, "V(OUT)"), [1.0, 2.0, 3.0])


def test_ascii_plot_reads_back(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(HEADER + "Values:\n 0\t0.0\n\t4.0\n 1\t1e-9\n\t5.0\n 2\t2e-9\n\t6.0\n")
    plot = read_raw(path)[0]
    assert np.allclose(vector(plot, "v(out)"), [4.0, 5.0, 6.0])


def test_short_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes((HEADER + "Binary:\n").encode() + b"\0" * 20)
    with pytest.raises(MeasureError):
        read_raw(path)


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "none.raw")
    path = tmp_path / "a.raw"
    write_binary(path, [0.0] * 6)
    with pytest.raises(MeasureError):
        vector(read_raw(path)[0], "v(missing)")


def test_vector_spellings():
    plot = {"name": "t", "tp": 1, "v(lo_p)": 2, "vavdd#branch": 3, "i(y0)": 4}
    assert vector(plot, "v(tp)") == 1
    assert vector(plot, "lo_p") == 2
    assert vector(plot, "i(vavdd)") == 3
    assert vector(plot, "y0") == 4


def test_ascii_plot_with_trailing_blank_line(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(HEADER + "Values:\n 0\t0.0\n\t4.0\n 1\t1e-9\n\t5.0\n 2\t2e-9\n\t6.0\n\n")
    plots = read_raw(path)
    assert len(plots) == 1
    assert np.allclose(vector(plots[0], "v(out)"), [4.0, 5.0, 6.0])


def repeated(path, first, second):
    header = HEADER.replace("No. Variables: 2", "No. Variables: 3").replace(
        "\t1\tv(out)\tvoltage\n", "\t1\tv(out)\tvoltage\n\t2\tv(out)\tvoltage\n")
    data = struct.pack("<9d", 0.0, first, second, 1e-9, first, second, 2e-9, first, second)
    path.write_bytes((header + "Binary:\n").encode() + data)


def test_repeated_name_keeps_the_later_copy_after_a_zero_one(tmp_path):
    path = tmp_path / "a.raw"
    repeated(path, 0.0, 7.0)
    assert np.allclose(vector(read_raw(path)[0], "v(out)"), [7.0, 7.0, 7.0])


def test_repeated_name_with_data_in_both_fails(tmp_path):
    path = tmp_path / "a.raw"
    repeated(path, 3.0, 7.0)
    with pytest.raises(MeasureError):
        read_raw(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("\n\n")
    with pytest.raises(MeasureError):
        read_raw(path)


def test_variable_names_keep_their_spaces():
    from measure.raw import variable_name
    assert variable_name("\t3\tonoise_n.xa.x0.nr1_body 1/f noise\tvoltage-density") == \
        "onoise_n.xa.x0.nr1_body 1/f noise"
    assert variable_name("\t2\tV(OUT)\tvoltage") == "v(out)"
    assert variable_name(" 2 v(out) voltage") == "v(out)"
    with pytest.raises(MeasureError):
        variable_name("\tv(out)\tvoltage")
    with pytest.raises(MeasureError):
        variable_name("\t2\tvoltage")
