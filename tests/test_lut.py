# Lookup calibration and strobe checks

import numpy as np
import pytest

from foretune import lut
from foretune.wrdata import MeasureError

STEP = 100e3
TOP = 2.130e9


def carriers(temperature):
    # Code 0 highest, 100 kHz steps, -20 ppm/C from 27 C
    return (TOP - STEP * np.arange(64)) * (1 - 20e-6 * (temperature - 27.0))


def test_reading_scale():
    assert lut.reading(0.0) == 0
    assert lut.reading(85.0) == 127
    assert lut.reading(42.5) == 64
    assert lut.reading(-3.0) == 0
    assert lut.reading(2.6) == 3


def test_calibration_channel_and_codes():
    calibration = lut.calibrate(carriers(0.0), carriers(85.0))
    top = carriers(85.0)[0]
    bottom = carriers(0.0)[63]
    assert calibration.channel == pytest.approx(0.5 * (top + bottom))

    # A hot entry takes a lower code than a cold one, since the carrier falls with temperature
    assert calibration.codes[31] < calibration.codes[0]
    for entry, code in enumerate(calibration.codes):
        centre = lut.entry_centre(entry)
        assert abs(carriers(centre)[code] - calibration.channel) <= 0.5 * STEP * 1.0001


def test_calibration_tolerance():
    calibration = lut.calibrate(carriers(0.0), carriers(85.0))
    step_ppm = 0.5 * STEP / calibration.channel * 1e6
    assert calibration.step_ppm == pytest.approx(step_ppm, rel=0.01)
    assert calibration.drift_ppm == pytest.approx(0.5 * 85 / 32 * 20, rel=0.01)
    assert calibration.tolerance_ppm == pytest.approx(calibration.step_ppm + calibration.drift_ppm)


def test_calibration_without_channel_fails():
    # A bank of a tenth the span cannot cover 85 C of drift
    narrow = TOP - 10e3 * np.arange(64)
    with pytest.raises(MeasureError, match="no channel"):
        lut.calibrate(narrow * (1 + 20e-6 * 27), narrow * (1 - 20e-6 * 58))


def test_calibration_needs_every_code():
    with pytest.raises(MeasureError):
        lut.calibrate(carriers(0.0)[:40], carriers(85.0))


def strobes_and_carriers(calibration, offset_code=0):
    strobes = []
    found = []
    for temperature in np.linspace(0.0, 85.0, 171):
        value = lut.reading(temperature)
        code = calibration.codes[value >> 2] + offset_code
        strobes.append((temperature, value, code, True))
        found.append(carriers(temperature)[code])
    return strobes, found


def test_good_table_passes():
    calibration = lut.calibrate(carriers(0.0), carriers(85.0))
    strobes, found = strobes_and_carriers(calibration)
    assert lut.check_strobes(strobes, found, calibration) == []


def test_off_by_one_code_is_caught():
    # One code is a full step, twice the half step the tolerance allows
    calibration = lut.calibrate(carriers(0.0), carriers(85.0))
    strobes, found = strobes_and_carriers(calibration, offset_code=1)
    assert len(lut.check_strobes(strobes, found, calibration)) > 20


def test_unwritten_table_must_give_reset_code():
    calibration = lut.calibrate(carriers(0.0), carriers(85.0))
    strobes = [(20.0, 30, 32, False), (20.0, 30, 17, False)]
    failures = lut.check_strobes(strobes, [0.0, 0.0], calibration)
    assert len(failures) == 1
    assert "code 17" in failures[0]


def test_strobe_count_mismatch_fails():
    calibration = lut.calibrate(carriers(0.0), carriers(85.0))
    with pytest.raises(MeasureError):
        lut.check_strobes([(0.0, 0, 32, True)], [], calibration)


def test_records_mark_failures():
    from foretune import records

    calibration = lut.calibrate(carriers(0.0), carriers(85.0))
    temperatures = [10.0, 40.0, 70.0]
    grid = np.array([carriers(temperature) for temperature in temperatures])
    rows = records.summarise(grid, temperatures, calibration)
    assert all(row["held"] for row in rows)
    assert rows[0]["span_ppm"] == pytest.approx((grid[0][0] / grid[0][63] - 1) * 1e6)

    # A reversed step and a carrier far off channel both fail
    grid[1][20], grid[1][21] = grid[1][21], grid[1][20]
    grid[2] = grid[2] * (1 + 500e-6)
    rows = records.summarise(grid, temperatures, calibration)
    assert [row["held"] for row in rows] == [True, False, False]
    assert rows[1]["reversals"] == 1


def rows(lines):
    return [line.split() for line in lines if not line.startswith("*")]


def bits(fields):
    return int("".join(field[0] for field in fields), 2)


def test_table_writes_every_entry_once():
    codes = [40 - entry for entry in range(32)]
    written = rows(lut.write_vectors(codes))
    entries = {bits(row[2:7]): bits(row[7:13]) for row in written if row[1] == "1s"}
    assert entries == {entry: 40 - entry for entry in range(32)}
    assert written[-1][1] == "0s"


def test_strobes_before_and_after_the_table():
    strobes = lut.plan_strobes()
    last_write = lut.FIRST_WRITE + lut.ENTRIES - 1
    early = [cycle for cycle, _ in strobes if cycle <= last_write]
    assert early[0] < lut.FIRST_WRITE and early[-1] == last_write
    ramp = [temperature for cycle, temperature in strobes if cycle > last_write]
    assert ramp[0] == 0.0 and ramp[-1] == 85.0 and np.all(np.diff(ramp) > 0)


def test_sweep_times_rise_and_carry_the_reading():
    strobes = lut.plan_strobes()
    lines = rows(lut.sweep_vectors(strobes))
    times = [float(row[0]) for row in lines]
    assert np.all(np.diff(times) > 0)
    high = [(float(row[0]), bits(row[2:9])) for row in lines if row[1] == "1s"]
    assert len(high) == len(strobes)
    for (time, value), (cycle, temperature) in zip(high, strobes):
        assert time == pytest.approx(cycle * lut.PERIOD)
        assert value == lut.reading(temperature)


class Trace:
    def __init__(self, time, code, value):
        self.scale = time
        self.data = np.column_stack([time, code, value])


def made_trace(strobes, codes, stop_cycle=None):
    # Code changes a tenth of a cycle after each strobed edge, the reading from the cycle's start
    time = np.arange(0.0, ((stop_cycle or strobes[-1][0] + 2)) * lut.PERIOD, 1e-9)
    code = np.full(len(time), 32.0)
    value = np.zeros(len(time))
    for (cycle, temperature), new in zip(strobes, codes):
        code[time >= (cycle + 0.6) * lut.PERIOD] = new
        value[time >= cycle * lut.PERIOD] = lut.reading(temperature)
    return Trace(time, code, value)


def test_trace_sampled_after_each_strobe():
    strobes = [(3, 85.0), (35, 85.0), (44, 0.0), (46, 40.0)]
    found = lut.sample_trace(made_trace(strobes, [32, 32, 46, 30]), strobes)
    assert [code for _, _, code, _ in found] == [32, 32, 46, 30]
    assert [written for _, _, _, written in found] == [False, False, True, True]
    assert found[3][1] == lut.reading(40.0)


def test_unknown_code_fails_its_strobe():
    strobes = [(3, 85.0), (44, 0.0)]
    trace = made_trace(strobes, [32, 46])
    trace.data[trace.scale > 44 * lut.PERIOD, 1] = 46.5
    found = lut.sample_trace(trace, strobes)
    assert found[1][2] is None
    calibration = lut.calibrate(carriers(0.0), carriers(85.0))
    failures = lut.check_strobes(found, [None, None], calibration)
    assert failures == ["strobe at 0.00 C gave an unknown code"]


def test_short_trace_fails():
    strobes = [(3, 85.0), (44, 0.0)]
    with pytest.raises(MeasureError, match="ends"):
        lut.sample_trace(made_trace(strobes, [32, 46], stop_cycle=20), strobes)


def test_bench_needs_compiled_lookup(tmp_path):
    with pytest.raises(MeasureError, match="make lookup"):
        lut.bench(str(tmp_path), str(tmp_path))


def test_deck_names_the_lookup_without_a_path():
    # ngspice lowers the case of sim_args, so the deck must not carry a path with capitals
    text = open("benches/lut.sp").read()
    assert 'sim_args=["foretune_lookup_cosim"]' in text
