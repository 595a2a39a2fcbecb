# Divide-by-1.5 period count

import numpy as np
import pytest

from conftest import expected
from foretune import divider
from foretune.wrdata import MeasureError


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


@pytest.mark.parametrize("case", ["divider_good", "divider_wrong_phase", "divider_dead", "divider_by_three"])
def test_known_count(assemble, measure, case):
    code, figures, notes = measure("divider", assemble(case))
    assert code == 0, notes
    assert figures["bad_periods"] == expected(case)["bad_periods"]
    print(f"{case}: {figures['bad_periods']:.0f} bad periods")


def test_good_record_has_forty_periods_of_one_and_a_half(assemble, measure):
    code, figures, notes = measure("divider", assemble("divider_good"))
    assert code == 0, notes
    assert "40 output periods" in notes
    # Edges sit on the record's 10 ps grid, so each period carries up to 0.02 periods of that
    periods = [float(word) for word in notes.split("input cycles, from ")[1].split(" input periods")[0].split(" to ")]
    assert 1.48 <= periods[0] <= periods[1] <= 1.52


@pytest.mark.parametrize("case, reason", [("divider_short", "record too short"),
                                          ("divider_garbled", "garbled")])
def test_unusable_record_fails(assemble, measure, case, reason):
    code, figures, notes = measure("divider", assemble(case))
    assert code == 1
    assert reason in notes


def test_missing_record_fails(tmp_path, measure):
    code, figures, notes = measure("divider", tmp_path)
    assert code == 1
    assert "divider.txt: missing" in notes


def synthetic(lag, ramp=0.0):
    # Source at 2.3 GHz and an ideal XOR of a one-in-three pulse train with its copy lag periods later
    frequency = 2.3e9
    time = np.arange(148e-9, 180e-9, 2e-12)
    source = 0.2 * np.sin(2 * np.pi * frequency * time)
    def pulses(shift):
        return np.mod(time * frequency - 0.25 - shift, 3) < 1
    output = 1.8 * (pulses(0) ^ pulses(lag)).astype(float)
    return time, source, output


@pytest.mark.parametrize("lag, bad", [(1.5, 0), (0.5, 40), (2.5, 40), (1.45, 0), (1.3, 40)])
def test_phase_of_the_copy(lag, bad):
    # Periods of 1.45 and 1.55 are inside the tolerance, 1.3 and 1.7 are not
    time, source, output = synthetic(lag)
    count, periods, _ = divider.count_bad(time, source, output, 1.8)
    assert count == bad
    print(f"lag {lag}: periods from {periods.min():.3f} to {periods.max():.3f}, {count} bad")


def test_an_extra_edge_is_bad():
    time, source, output = synthetic(1.5)
    glitch = (time > 160e-9) & (time < 160.04e-9)
    output[glitch] = 1.8 - output[glitch]
    count, _, _ = divider.count_bad(time, source, output, 1.8)
    assert count >= 1


def test_flat_source_fails():
    time, _, output = synthetic(1.5)
    with pytest.raises(MeasureError, match="no input cycles"):
        divider.count_bad(time, np.full_like(time, 0.9), output, 1.8)
