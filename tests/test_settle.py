# Bias settling after enable and supply ramp

import numpy as np
import pytest

from conftest import expected
from foretune import settle
from foretune.wrdata import MeasureError


@pytest.mark.parametrize("case", ["bias_en_worse", "bias_ramp_worse"])
def test_slower_event_in_either_order(assemble, measure, case):
    code, figures, notes = measure("bias", assemble(case))
    assert code == 0, notes
    known = expected(case)
    for name in ("start_en_ns", "start_ramp_ns", "start_ns"):
        assert figures[name] == pytest.approx(known[name], abs=0.2), name


def test_cases_swap_the_slower_event():
    first, second = expected("bias_en_worse"), expected("bias_ramp_worse")
    assert first["start_en_ns"] > 1.5 * first["start_ramp_ns"]
    assert second["start_ramp_ns"] > 1.5 * second["start_en_ns"]


def test_settling_of_a_known_exponential():
    time = np.linspace(0, 1e-6, 2001)
    values = -50e-6 * (1 - np.exp(-np.maximum(time - 100e-9, 0) / 20e-9))
    final = settle.final_value(time, values)
    assert final == pytest.approx(-50e-6, rel=1e-6)
    assert settle.settling_time(time, values, 100e-9, final) == pytest.approx(20e-9 * np.log(20), abs=0.05e-9)


def test_last_exit_of_a_ring_counts():
    time = np.linspace(0, 1e-6, 20001)
    lag = np.maximum(time - 100e-9, 0)
    values = 1 - np.exp(-lag / 40e-9) * np.cos(2 * np.pi * 30e6 * lag)
    final = settle.final_value(time, values)
    settled = settle.settling_time(time, values, 100e-9, final)
    outside = np.abs(values - 1) > 0.05
    assert settled == pytest.approx(time[np.nonzero(outside)[0][-1]] - 100e-9, abs=0.1e-9)


def test_never_leaving_the_band_is_zero():
    time = np.linspace(0, 1e-6, 101)
    values = np.full_like(time, 2.0)
    assert settle.settling_time(time, values, 0.3e-6, 2.0) == 0.0


def test_event_is_the_rising_crossing():
    time = np.linspace(0, 1e-6, 1001)
    stimulus = 1.8 * np.clip((time - 200e-9) / 100e-9, 0, 1)
    assert settle.event_time(time, stimulus, 0.5) == pytest.approx(250e-9, abs=1e-12)
    assert settle.event_time(time, stimulus, 0.9) == pytest.approx(290e-9, abs=1e-12)


def test_still_moving_fails(assemble, measure):
    code, figures, notes = measure("bias", assemble("bias_en_worse", "bias_moving"))
    assert code == 1
    assert "bias_en.txt: i(vref): still moving" in notes


def test_zero_output_fails(assemble, measure):
    folder = assemble("bias_en_worse")
    path = folder / "bias_ramp.txt"
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        cells = line.split()
        cells[3] = "0.0000000e+00"
        rows.append(" " + " ".join(cells))
    path.write_text("\n".join(rows) + "\n")
    code, figures, notes = measure("bias", folder)
    assert code == 1
    assert "bias_ramp.txt: i(vstage1): final value is zero" in notes


def test_missing_file_fails(assemble, measure):
    folder = assemble("bias_en_worse")
    (folder / "bias_en.txt").unlink()
    code, figures, notes = measure("bias", folder)
    assert code == 1
    assert "bias_en.txt: missing" in notes


def test_stimulus_only_fails(tmp_path):
    time = np.linspace(0, 1e-6, 50)
    with pytest.raises(MeasureError, match="still moving"):
        settle.final_value(time, time * 1e6)
