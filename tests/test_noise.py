# Leeson estimate from .noise

import numpy as np
import pytest

from pathlib import Path

from conftest import CASES as CASE_ROOT, expected

CASES = Path(CASE_ROOT)
from foretune import noise
from foretune.wrdata import MeasureError


def test_leeson_formula():
    # 1e-16 V^2/Hz on 0.5 V at 2 GHz with Q 1000, (f0/(2 Q 100 kHz))^2 = 100
    assert noise.leeson(1e-16, 0.5, 2e9, 1000) == pytest.approx(10 * np.log10(4e-16 * 101))
    assert noise.leeson(1e-16, 1.0, 2e9, 1000) == pytest.approx(10 * np.log10(1e-16 * 101))


def test_nominal_case(assemble, measure):
    code, figures, notes = measure("noise", assemble("noise_nominal"))
    assert code == 0, notes
    known = expected("noise_nominal")
    assert figures["pn_100k_dbc"] == pytest.approx(known["pn_100k_dbc"], abs=0.01)
    assert figures["f0_hz"] == pytest.approx(known["f0_hz"], rel=0.05e-6)
    assert figures["qloaded"] == pytest.approx(known["qloaded"], rel=1e-3)
    assert figures["sn_v2hz"] == pytest.approx(known["sn_v2hz"], rel=1e-3)
    assert "Leeson estimate" in notes


def test_coarse_noise_sweep_fails(assemble, measure):
    code, figures, notes = measure("noise", assemble("noise_coarse"))
    assert code == 1
    assert "noise.txt" in notes and "half-bandwidth" in notes


def test_density_is_interpolated_on_a_log_scale():
    freq = np.array([1.0e9, 1.1e9])
    density = np.sqrt(np.array([1e-16, 4e-16]))
    assert noise.density_at(freq, density, 1.05e9, 1.0) == pytest.approx(2e-16)


def test_zero_density_fails():
    freq = np.linspace(1e9, 1.1e9, 11)
    with pytest.raises(MeasureError, match="zero"):
        noise.density_at(freq, np.zeros(11), 1.05e9, 10)


def test_f0_outside_sweep_fails():
    freq = np.linspace(1e9, 1.1e9, 11)
    with pytest.raises(MeasureError, match="outside"):
        noise.density_at(freq, np.ones(11), 1.2e9, 10)


def test_amplitude_comes_from_the_transient(assemble, measure):
    code, figures, notes = measure("noise", assemble("noise_nominal"))
    assert code == 0, notes
    assert figures["amplitude_v"] == pytest.approx(expected("noise_nominal")["amplitude_v"], rel=2e-3)
    assert "closed-loop transient" in notes


@pytest.mark.parametrize("case, message", [
    ("startup_no_oscillation", "no oscillation"),
    ("startup_not_settled", "not settled"),
])
def test_unsettled_transient_fails(assemble, measure, case, message):
    folder = assemble("noise_nominal")
    (folder / "noise_tran.txt").write_text((CASES / case / "startup_c63.txt").read_text())
    code, figures, notes = measure("noise", folder)
    assert code == 1
    assert "noise_tran.txt" in notes and message in notes


def test_missing_or_garbled_transient_fails(assemble, measure):
    folder = assemble("noise_nominal")
    lines = (folder / "noise_tran.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (folder / "noise_tran.txt").write_text("\n".join(lines) + "\n")
    code, figures, notes = measure("noise", folder)
    assert code == 1 and "noise_tran.txt" in notes
    (folder / "noise_tran.txt").unlink()
    code, figures, notes = measure("noise", folder)
    assert code == 1 and "noise_tran.txt" in notes


def test_amplitude_scales_the_figure(assemble, measure):
    # Twice the carrier is 6 dB lower
    folder = assemble("noise_nominal")
    path = folder / "noise_tran.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("v(res)")
    rows = [line.split() for line in lines[1:]]
    level = 0.8
    for row in rows:
        row[column] = f"{2 * (float(row[column]) - level) + level:.9e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    code, figures, notes = measure("noise", folder)
    assert code == 0, notes
    assert figures["pn_100k_dbc"] == pytest.approx(expected("noise_nominal")["pn_100k_dbc"] - 20 * np.log10(2),
                                                   abs=0.02)
