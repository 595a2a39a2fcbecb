# Reader of ngspice wrdata files

import numpy as np
import pytest

from foretune.wrdata import MeasureError, complex_vector, find_column, find_current, read

GOOD = """ frequency       t               t
 1.0e9  1.0  0.5
 1.1e9  0.9  0.2
 1.2e9  0.8 -0.1
 1.3e9  0.7 -0.4
 1.4e9  0.6 -0.7
"""


def write(tmp_path, text, name="sweep.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_reads_complex_vector(tmp_path):
    table = read(write(tmp_path, GOOD))
    t = complex_vector(table)
    assert table.names == ["frequency", "t", "t"]
    assert np.allclose(table.scale, [1.0e9, 1.1e9, 1.2e9, 1.3e9, 1.4e9])
    assert t[2] == pytest.approx(0.8 - 0.1j)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 1.0e9 1.0 0.5\n" * 6, "no header"),
    (GOOD.replace("0.8 -0.1", "0.8 abc"), "garbled"),
    (GOOD.replace(" 1.3e9  0.7 -0.4", " 1.3e9  0.7"), "garbled"),
    (GOOD + " 1.5e9  0.5\n", "garbled"),
    ("\n".join(GOOD.splitlines()[:4]) + "\n", "rows"),
    (GOOD.replace("1.2e9", "1.05e9"), "does not increase"),
    (GOOD.replace("1.2e9", "1.1e9"), "does not increase"),
    (GOOD.replace("0.8 -0.1", "nan -0.1"), "nan"),
    (GOOD.replace("0.8 -0.1", "0.8 -inf"), "inf"),
    (" frequency t\n" + "\n".join(line for line in GOOD.splitlines()[1:]) + "\n", "columns"),
])
def test_rejects_bad_input(tmp_path, text, message):
    print(f"rejecting input that should fail with '{message}'")
    with pytest.raises(MeasureError, match=message):
        read(write(tmp_path, text))


def test_rejects_truncated_line(tmp_path):
    cut = GOOD[:-9]
    with pytest.raises(MeasureError, match="garbled"):
        read(write(tmp_path, cut))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read(str(tmp_path / "absent.txt"))


def test_needs_one_complex_vector(tmp_path):
    text = " frequency a b\n" + "".join(f" {1e9 + k} 1 2\n" for k in range(5))
    with pytest.raises(MeasureError, match="complex vector"):
        complex_vector(read(write(tmp_path, text)))


def test_finds_columns_by_name(tmp_path):
    header = " TIME V(EN) V(XOSC.RES) V(CLK) I(VVDD)\n"
    rows = "".join(f" {k}e-9 0 0.8 0 -1e-3\n" for k in range(6))
    table = read(write(tmp_path, header + rows))
    assert find_column(table, "en") == 1
    assert find_column(table, "res") == 2
    assert find_column(table, "clk") == 3
    assert find_current(table) == 4


def test_branch_current_and_ambiguity(tmp_path):
    header = " time v(en) v(en_ready) vvdd#branch\n"
    rows = "".join(f" {k}e-9 0 0 -1e-3\n" for k in range(6))
    table = read(write(tmp_path, header + rows))
    assert find_column(table, "en") == 1
    assert find_current(table) == 3
    with pytest.raises(MeasureError, match="no column"):
        find_column(table, "clk")

    header = " time v(en_a) v(en_b) i(vvdd)\n"
    table = read(write(tmp_path, header + rows))
    with pytest.raises(MeasureError, match="several columns"):
        find_column(table, "en")
