# Loop frequency, gain, steps and other crossings

import csv
import os

import numpy as np
import pytest

from conftest import case_path, expected
from foretune import loop
from foretune.wrdata import MeasureError, complex_vector, read

# Tolerances well inside a factor of 2 and a sign
FREQ_PPM = 0.05
GAIN_REL = 1e-4
Q_REL = 1e-3


def resonance(f, fp, gain, q, excess=0.0):
    # Single parallel resonance with a fixed excess phase
    return gain * np.exp(1j * excess) / (1 + 2j * q * (f / fp - 1))


def check_figures(figures, known):
    for name in ("f_code0_hz", "f_code63_hz"):
        assert figures[name] == pytest.approx(known[name], rel=FREQ_PPM * 1e-6), name
    assert figures["gain_min"] == pytest.approx(known["gain_min"], rel=GAIN_REL)
    assert figures["span_ppm"] == pytest.approx(known["span_ppm"], abs=0.1)
    assert figures["step_min_rel"] == pytest.approx(known["step_min_rel"], abs=1e-3)
    assert figures["step_max_rel"] == pytest.approx(known["step_max_rel"], abs=1e-3)
    assert figures["reversals"] == known["reversals"]
    assert figures["spurious_gain"] == pytest.approx(known["spurious_gain"], rel=1e-3)
    assert figures["qloaded_min"] == pytest.approx(known["qloaded_min"], rel=Q_REL)


def test_crossing_of_a_single_resonance():
    fp = 2.13e9
    f = np.linspace(fp * (1 - 300e-6), fp * (1 + 260e-6), 15)
    main, count = loop.main_crossing(f, resonance(f, fp, 4.0, 900))
    assert count == 1
    assert main.frequency == pytest.approx(fp, rel=0.01e-6)
    assert main.gain == pytest.approx(4.0, rel=1e-5)
    assert main.qloaded == pytest.approx(900, rel=1e-4)
    assert main.slope < 0


def test_excess_phase_moves_the_crossing():
    # Excess phase phi pulls the crossing by tan(phi)/(2Q), upwards for a lead
    fp, q, excess = 2.13e9, 900, np.radians(10)
    f = np.linspace(fp * (1 - 300e-6), fp * (1 + 400e-6), 25)
    main, _ = loop.main_crossing(f, resonance(f, fp, 4.0, q, excess))
    assert (main.frequency / fp - 1) * 1e6 == pytest.approx(np.tan(excess) / (2 * q) * 1e6, abs=0.05)
    assert main.gain == pytest.approx(4.0 * np.cos(excess), rel=1e-5)


def test_wrap_is_not_a_crossing():
    # The same resonance inverted passes through 180 degrees and never through zero
    fp = 2.13e9
    f = np.linspace(fp * (1 - 300e-6), fp * (1 + 300e-6), 15)
    t = -resonance(f, fp, 4.0, 900)
    assert np.any(np.diff(np.signbit(t.imag)))
    assert loop.zero_phase_crossings(f, t) == []
    with pytest.raises(MeasureError, match="no zero-phase crossing"):
        loop.main_crossing(f, t)


def test_wrap_beside_a_crossing():
    # A phase that falls from +200 to -40 degrees crosses 180 once and zero once
    f = np.linspace(1e9, 2e9, 41)
    phase = np.radians(200 - 240 * (f - 1e9) / 1e9)
    crossings = loop.zero_phase_crossings(f, 2.0 * np.exp(1j * phase))
    assert len(crossings) == 1
    # The refinement interpolates 1/T, which is exact for a resonance and close for a phase ramp
    assert crossings[0].frequency == pytest.approx(1e9 + 1e9 * 200 / 240, rel=1e-6)
    assert crossings[0].gain == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("step", [0.3e6, 0.8e6])
def test_coarse_sweep_resolves_a_resonance(step):
    # Steps near the tank's half-bandwidth still place the crossing within 0.01 ppm
    fp = 2.13e9
    f = 2.118e9 + 0.37 * step + np.arange(int(24e6 / step)) * step
    crossing, count = loop.main_crossing(f, resonance(f, fp, 4.0, 900))
    assert count == 1
    assert crossing.frequency == pytest.approx(fp, rel=1e-8)
    assert crossing.gain == pytest.approx(4.0, rel=1e-6)
    assert crossing.qloaded == pytest.approx(900, rel=1e-4)


def test_coarse_crossing_is_refused():
    fp = 2.13e9
    f = np.linspace(fp * (1 - 3000e-6), fp * (1 + 2900e-6), 5)
    with pytest.raises(MeasureError, match="45 degrees"):
        loop.main_crossing(f, resonance(f, fp, 4.0, 900))


def test_tuning_figures_count_a_reversal():
    f = np.array([2000.0, 1990.0, 1980.0, 1985.0, 1960.0, 1950.0])
    figures = loop.tuning_figures(f, [5, 4, 3, 4, 5, 6], [900] * 6)
    assert figures["reversals"] == 1
    assert figures["span_ppm"] == pytest.approx(50 / 1950 * 1e6)
    assert figures["step_min_rel"] == pytest.approx(-5 / 10)
    assert figures["step_max_rel"] == pytest.approx(25 / 10)
    assert figures["gain_min"] == 3


def test_tuning_figures_equal_step_is_a_reversal():
    figures = loop.tuning_figures([400.0, 300.0, 300.0, 100.0], [1] * 4, [1] * 4)
    assert figures["reversals"] == 1
    assert figures["step_min_rel"] == 0


def test_nominal_case(assemble, measure):
    folder = assemble("loop_nominal")
    code, figures, notes = measure("loop", folder)
    assert code == 0, notes
    assert list(figures) == ["gain_min", "span_ppm", "step_min_rel", "step_max_rel", "reversals",
                             "spurious_gain", "f_code0_hz", "f_code63_hz", "qloaded_min"]
    known = expected("loop_nominal")
    check_figures(figures, known)
    assert "code 63" in notes

    # Every code in the table
    with open(os.path.join(folder, "loop_freq.csv"), encoding="ascii") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 64
    for row in rows:
        code = int(row["code"])
        assert float(row["frequency_hz"]) == pytest.approx(known[f"f_{code:02d}"], rel=FREQ_PPM * 1e-6)
        assert float(row["gain"]) == pytest.approx(known[f"gain_{code:02d}"], rel=GAIN_REL)
        assert float(row["qloaded"]) == pytest.approx(known[f"qloaded_{code:02d}"], rel=Q_REL)


def test_wide_sweep_wrap_is_not_spurious():
    # Nominal code 0 passes -180 degrees near 10.5 GHz, which must not count
    known = expected("loop_nominal")
    table = read(os.path.join(case_path("loop_nominal"), "loop_wide_00.txt"))
    t = complex_vector(table)
    near = np.abs(table.scale / known["wrap_hz"] - 1) < 0.3
    assert np.any(np.diff(np.signbit(t.imag[near])))
    crossings = loop.zero_phase_crossings(table.scale, t)
    assert not [c for c in crossings if abs(c.frequency / known["wrap_hz"] - 1) < 0.3]


@pytest.mark.parametrize("case, worst_code", [("loop_gain_code0", 0), ("loop_spurious_code63", 63)])
def test_worst_code_in_either_order(assemble, measure, case, worst_code):
    code, figures, notes = measure("loop", assemble("loop_nominal", case))
    assert code == 0, notes
    check_figures(figures, expected(case))
    assert f"code {worst_code}," in notes


def test_nominal_worst_codes_differ_from_variants():
    nominal, low_gain, spurious = (expected(name) for name in
                                   ("loop_nominal", "loop_gain_code0", "loop_spurious_code63"))
    assert low_gain["gain_min"] < 0.5 * nominal["gain_min"]
    assert spurious["spurious_gain"] > 1.2 * nominal["spurious_gain"]


def test_reversed_codes(assemble, measure):
    code, figures, notes = measure("loop", assemble("loop_nominal", "loop_reversal"))
    assert code == 0, notes
    known = expected("loop_reversal")
    assert known["reversals"] == 1
    check_figures(figures, known)
    assert figures["step_min_rel"] < 0


def test_two_crossings_take_the_larger(assemble, measure):
    code, figures, notes = measure("loop", assemble("loop_nominal", "loop_two_crossings"))
    assert code == 0, notes
    check_figures(figures, expected("loop_two_crossings"))
    assert "1 fine sweeps hold more than one zero-phase crossing (codes 5)" in notes


def test_truncated_fine_sweep_fails(assemble, measure):
    code, figures, notes = measure("loop", assemble("loop_nominal", "loop_truncated"))
    assert code == 1
    assert "loop_fine_40.txt" in notes and "no zero-phase crossing" in notes
    assert len(notes.strip().splitlines()) == 1


def test_wrap_in_fine_sweep_fails(assemble, measure):
    code, figures, notes = measure("loop", assemble("loop_nominal", "loop_wrap"))
    assert code == 1
    assert "loop_fine_12.txt" in notes and "no zero-phase crossing" in notes


def test_missing_code_fails(assemble, measure):
    folder = assemble("loop_nominal")
    os.remove(folder / "loop_wide_17.txt")
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "loop_wide_17.txt" in notes


def test_garbled_sweep_fails(assemble, measure):
    folder = assemble("loop_nominal")
    path = folder / "loop_fine_33.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7][:20] + "x" + lines[7][21:]
    path.write_text("\n".join(lines) + "\n")
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "loop_fine_33.txt: garbled" in notes


def test_short_wide_sweep_fails(assemble, measure):
    # A wide sweep cut at a line boundary parses, but its grid no longer matches
    folder = assemble("loop_nominal")
    path = folder / "loop_wide_50.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-10]) + "\n")
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "loop_wide_50.txt" in notes and "unlike loop_wide_00.txt" in notes


def test_coarse_wide_sweep_near_series_resonance_fails(assemble, measure):
    # Without the points across the series resonance its crossing is a guess
    folder = assemble("loop_nominal")
    for code in range(64):
        path = folder / f"loop_wide_{code:02d}.txt"
        lines = path.read_text().splitlines()
        kept = [lines[0]] + [line for line in lines[1:] if not 2.09e9 < float(line.split()[0]) < 2.11e9]
        path.write_text("\n".join(kept) + "\n")
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "not resolved" in notes


def test_sample_on_the_crossing():
    # A sample exactly at fp has Im(T) = 0 and must still be found once
    fp = 2.13e9
    f = fp * (1 + np.arange(-7, 8) * 40e-6)
    t = resonance(f, fp, 4.0, 900)
    t[7] = 4.0
    main, count = loop.main_crossing(f, t)
    assert count == 1
    assert main.frequency == pytest.approx(fp, rel=0.01e-6)


def test_no_other_crossing_gives_none():
    # A lone resonance on a wide grid has only its main crossing
    fp = 2.13e9
    wide = np.geomspace(1e3, 2e10, 3000)
    fine = np.linspace(fp * (1 - 300e-6), fp * (1 + 260e-6), 15)
    main, _ = loop.main_crossing(fine, resonance(fine, fp, 4.0, 900))
    assert loop.spurious_crossing(wide, resonance(wide, fp, 4.0, 900), fine, resonance(fine, fp, 4.0, 900),
                                  main) is None


def test_wide_sweep_must_reach_past_the_fine_one():
    fp = 2.13e9
    wide = np.geomspace(1e3, 2.1e9, 300)
    fine = np.linspace(fp * (1 - 300e-6), fp * (1 + 260e-6), 15)
    main, _ = loop.main_crossing(fine, resonance(fine, fp, 4.0, 900))
    with pytest.raises(MeasureError, match="does not reach past"):
        loop.spurious_crossing(wide, resonance(wide, fp, 4.0, 900), fine, resonance(fine, fp, 4.0, 900), main)


def test_fine_only_run_leaves_out_spurious(assemble, measure):
    folder = assemble("loop_nominal")
    for path in folder.glob("loop_wide_*.txt"):
        path.unlink()
    (folder / "loop_fine_only.txt").write_text("mismatch sample\n")
    code, figures, notes = measure("loop", folder)
    assert code == 0, notes
    assert "spurious_gain" not in figures
    known = expected("loop_nominal")
    assert figures["f_code0_hz"] == pytest.approx(known["f_code0_hz"], rel=FREQ_PPM * 1e-6)
    assert figures["step_max_rel"] == pytest.approx(known["step_max_rel"], abs=1e-3)
    assert "fine sweeps only" in notes


def test_fine_only_marker_with_wide_sweeps_fails(assemble, measure):
    folder = assemble("loop_nominal")
    (folder / "loop_fine_only.txt").write_text("mismatch sample\n")
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "wide sweeps exist" in notes


def test_wide_sweeps_missing_without_marker_fails(assemble, measure):
    folder = assemble("loop_nominal")
    for path in folder.glob("loop_wide_*.txt"):
        path.unlink()
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "missing 64 of 128" in notes


def test_unplaced_sample_sweep_fails(assemble, measure):
    folder = assemble("loop_nominal")
    (folder / "loop_error_17.txt").write_text("error: code 17 has no crossing from 2.117 to 2.139 GHz\n")
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "loop_error_17.txt" in notes and "no crossing" in notes


def test_composed_codes(assemble, measure):
    # Code 0, the single bits and the pairs give the other 39 codes, checks agree
    code, figures, notes = measure("loop", assemble("loop_composed"))
    assert code == 0, notes
    check_figures(figures, expected("loop_composed"))
    assert "composed the other 39" in notes
    assert "code 63: composition" in notes


def test_composition_needs_its_pairs(assemble, measure):
    # Without the pair files, the interaction with bit 5 leaves the checks apart
    folder = assemble("loop_composed")
    for name in ("loop_fine_40.txt", "loop_wide_40.txt"):
        os.remove(folder / name)
    (folder / "loop_composed.txt").write_text(
        "basis 0 1 2 4 8 16 32 pairs 3 5 6 9 10 12 17 18 20 24 33 34 36 48 checks 31 56 63\n")
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "code 56 simulated in full" in notes and "do not add" in notes


def test_interaction_of_three_bits_fails(assemble, measure):
    code, figures, notes = measure("loop", assemble("loop_composed", "loop_composed_apart"))
    assert code == 1
    assert "code 63 simulated in full" in notes and "do not add" in notes


def test_composed_run_needs_h(assemble, measure):
    folder = assemble("loop_composed")
    path = folder / "loop_fine_08.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "loop_fine_08.txt" in notes and "complex vector h" in notes


def test_composed_run_refuses_a_stray_code(assemble, measure):
    folder = assemble("loop_composed")
    (folder / "loop_fine_07.txt").write_text((folder / "loop_fine_06.txt").read_text())
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert "loop_fine_07.txt is present" in notes


@pytest.mark.parametrize("plan, message", [
    ("basis 0 1 2 4 8 16 checks 63\n", "expected 0 1 2 4 8 16 32"),
    ("basis 0 1 2 4 8 16 32 pairs 7 checks 63\n", "pairs must be codes of two bits"),
    ("basis 0 1 2 4 8 16 32 checks 3 63\n", "loop_fine_05.txt is present too"),
    ("basis 0 1 2 4 8 16 32 pairs 3\n", "expected 'basis"),
    ("basis 0 1 2 4 8 16 32 checks\n", "checks must be codes"),
])
def test_composed_plan_is_read_strictly(assemble, measure, plan, message):
    folder = assemble("loop_composed")
    (folder / "loop_composed.txt").write_text(plan)
    code, figures, notes = measure("loop", folder)
    assert code == 1
    assert message in notes
