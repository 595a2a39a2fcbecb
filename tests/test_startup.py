# Start-up envelope, swing, frequency and current

import numpy as np
import pytest

from conftest import expected
from foretune import startup
from foretune.wrdata import MeasureError


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def check_figures(figures, known):
    assert figures["time_ns"] == pytest.approx(known["time_ns"], abs=0.05)
    assert figures["swing_pct"] == pytest.approx(known["swing_pct"], abs=0.01)
    assert figures["span_ppm"] == pytest.approx(known["span_ppm"], abs=0.05)
    assert figures["idd_ma"] == pytest.approx(known["idd_ma"], rel=1e-4)
    assert figures["kick_mv"] == pytest.approx(known["kick_mv"], rel=0.01)
    for name in ("amplitude0_v", "amplitude63_v"):
        assert figures[name] == pytest.approx(known[name], rel=2e-3), name
    for name in ("cascode_vds_mv", "stage1_vds_mv", "mirror_room_mv"):
        assert figures[name] == pytest.approx(known[name], abs=1.0), name


@pytest.mark.parametrize("case", ["startup_code0_worse", "startup_code63_worse"])
def test_worse_code_in_either_order(assemble, measure, case):
    code, figures, notes = measure("startup", assemble(case))
    assert code == 0, notes
    check_figures(figures, expected(case))
    assert "Leeson" not in notes


def test_cases_differ_where_it_matters():
    first, second = expected("startup_code0_worse"), expected("startup_code63_worse")
    assert first["rise0_ns"] > first["rise63_ns"] + 3
    assert second["rise63_ns"] > second["rise0_ns"] + 3
    assert first["amplitude0_v"] > first["amplitude63_v"]


def test_rise_is_measured_from_the_en_edge(assemble, measure):
    # Moving the record's time origin leaves every figure where it was
    folder = assemble("startup_code0_worse")
    for name in ("startup_c00.txt", "startup_c63.txt"):
        path = folder / name
        lines = path.read_text().splitlines()
        shifted = [lines[0]]
        for line in lines[1:]:
            cells = line.split()
            shifted.append(" " + " ".join([f"{float(cells[0]) + 5e-9:.10e}"] + cells[1:]))
        path.write_text("\n".join(shifted) + "\n")
    code, figures, notes = measure("startup", folder)
    assert code == 0, notes
    check_figures(figures, expected("startup_code0_worse"))


def test_columns_found_by_name_in_any_order(assemble, measure):
    folder = assemble("startup_code63_worse")
    path = folder / "startup_c00.txt"
    lines = path.read_text().splitlines()
    order = [0, 6, 4, 3, 5, 2, 1]
    names = ["TIME", "V(XTOP.S1)", "I(VVDD)", "V(XTOP.CLK)", "V(XTOP.XAMP.DX)", "V(XTOP.RES)", "V(EN)"]
    rows = [" " + " ".join(names)]
    for line in lines[1:]:
        cells = line.split()
        rows.append(" " + " ".join(cells[index] for index in order))
    path.write_text("\n".join(rows) + "\n")
    code, figures, notes = measure("startup", folder)
    assert code == 0, notes
    check_figures(figures, expected("startup_code63_worse"))


def test_not_settled_fails(assemble, measure):
    code, figures, notes = measure("startup", assemble("startup_code0_worse", "startup_not_settled"))
    assert code == 1
    assert "startup_c63.txt" in notes and "not settled" in notes


def test_no_oscillation_fails(assemble, measure):
    code, figures, notes = measure("startup", assemble("startup_code0_worse", "startup_no_oscillation"))
    assert code == 1
    assert "startup_c63.txt" in notes and "no oscillation" in notes


def test_missing_stack_column_fails(assemble, measure):
    folder = assemble("startup_code0_worse")
    path = folder / "startup_c63.txt"
    lines = path.read_text().splitlines()
    rows = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(rows) + "\n")
    code, figures, notes = measure("startup", folder)
    assert code == 1
    assert "startup_c63.txt" in notes and "no column for s1" in notes


def test_truncated_transient_fails(assemble, measure):
    folder = assemble("startup_code0_worse")
    path = folder / "startup_c00.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])
    code, figures, notes = measure("startup", folder)
    assert code == 1
    assert "startup_c00.txt: garbled" in notes


def test_supply_must_be_given(assemble, measure, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    code, figures, notes = measure("startup", assemble("startup_code0_worse"))
    assert code == 1
    assert "SIGNOFF_VDD" in notes


def test_enable_high_from_the_start_fails():
    time = np.linspace(0, 10e-9, 200)
    with pytest.raises(MeasureError, match="en starts"):
        startup.edge_time(time, np.full_like(time, 1.8), 0.9)


def test_edge_is_the_first_rising_one():
    time = np.linspace(0, 10e-9, 1001)
    en = np.where((time > 2e-9) & (time < 6e-9) | (time > 8e-9), 1.8, 0.0)
    assert startup.edge_time(time, en, 0.9) == pytest.approx(2.005e-9, abs=1e-15)


def test_combine_picks_the_worse_code_both_ways():
    low = {"rise": 300e-9, "swing": 1.60, "frequency": 2.1378e9, "current": 1.5e-3, "kick": 1.0e-3,
           "settled": 0.30, "cascode_vds": 0.12, "stage1_vds": 0.20, "mirror_room": 0.40}
    high = {"rise": 200e-9, "swing": 1.70, "frequency": 2.1290e9, "current": 1.3e-3, "kick": 2.0e-3,
            "settled": 0.25, "cascode_vds": 0.16, "stage1_vds": 0.15, "mirror_room": 0.45}
    for first, second in ((low, high), (high, low)):
        figures = startup.combine(first, second, 1.8)
        assert figures["time_ns"] == pytest.approx(300)
        assert figures["swing_pct"] == pytest.approx(1.60 / 1.8 * 100)
        assert figures["idd_ma"] == pytest.approx(1.5)
        assert figures["kick_mv"] == pytest.approx(1.0)
        assert figures["cascode_vds_mv"] == pytest.approx(120)
        assert figures["stage1_vds_mv"] == pytest.approx(150)
        assert figures["mirror_room_mv"] == pytest.approx(400)
    figures = startup.combine(low, high, 1.8)
    assert figures["span_ppm"] == pytest.approx((2.1378 / 2.1290 - 1) * 1e6)
    assert figures["amplitude0_v"] == 0.30 and figures["amplitude63_v"] == 0.25


def test_last_cycle_cut_by_the_record_end_is_not_judged():
    # A settled 2.13 GHz carrier whose record stops a third of a cycle into the last period
    period = 1 / 2.13e9
    time = np.arange(0, 300 * period + period / 3, period / 100)
    res = 0.8 + 0.4 * np.sin(2 * np.pi * time / period)
    cycle_time, amplitude, valid, _ = startup.envelope(time, res, period)
    assert not valid[-1]
    assert not valid[0]
    settled = startup.settled_amplitude(cycle_time, amplitude, time[0], time[-1], valid)
    assert settled == pytest.approx(0.4, rel=1e-3)


def test_growing_envelope_still_fails_with_valid_cycles_only():
    period = 1 / 2.13e9
    time = np.arange(0, 300 * period, period / 100)
    res = 0.8 + 0.4 * (time / time[-1]) * np.sin(2 * np.pi * time / period)
    cycle_time, amplitude, valid, _ = startup.envelope(time, res, period)
    with pytest.raises(MeasureError, match="not settled"):
        startup.settled_amplitude(cycle_time, amplitude, time[0], time[-1], valid)


def test_kick_is_measured_after_ready():
    # Bias ring of 0.2 mV before ready at 80 ns, a 2 mV kick ring after it, growing to 0.4 V
    period = 1 / 2.13e9
    time = np.arange(0, 700e-9, period / 50)
    amplitude = np.where(time < 80e-9, 0.2e-3, np.minimum(2e-3 * np.exp((time - 80e-9) / 40e-9), 0.4))
    res = 0.8 + amplitude * np.sin(2 * np.pi * time / period)
    en = np.where(time < 10e-9, 0.0, 1.8)
    ready = np.where(time < 80e-9, 0.0, 1.8)
    clk = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * time / period))
    supply = np.full_like(time, -1e-3)
    with_ready = startup.measure_code(time, en, res, clk, supply, 1.8, ready)
    without = startup.measure_code(time, en, res, clk, supply, 1.8)
    assert with_ready["kick"] == pytest.approx(2.1e-3, rel=0.15)
    assert without["kick"] == pytest.approx(0.2e-3, rel=0.15)
