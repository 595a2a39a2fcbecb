# Leeson estimate from .noise

import numpy as np
import pytest

from conftest import expected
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


@pytest.mark.parametrize("text, message", [
    (" in amplitude\n", "no data rows"),
    (" in amplitude\n 0 0.35\n 0 0.36\n", "one row"),
    (" in amplitude\n 0 -0.35\n", "not positive"),
    (" in amplitude\n 0 O.35\n", "garbled"),
])
def test_bad_amplitude_fails(assemble, measure, text, message):
    folder = assemble("noise_nominal")
    (folder / "noise_amplitude.txt").write_text(text)
    code, figures, notes = measure("noise", folder)
    assert code == 1
    assert "noise_amplitude.txt" in notes and message in notes


def test_amplitude_scales_the_figure(assemble, measure):
    # Twice the amplitude is 6 dB lower
    folder = assemble("noise_nominal")
    (folder / "noise_amplitude.txt").write_text(" in amplitude\n 0 0.7\n")
    code, figures, notes = measure("noise", folder)
    assert code == 0, notes
    assert figures["pn_100k_dbc"] == pytest.approx(expected("noise_nominal")["pn_100k_dbc"] - 20 * np.log10(2),
                                                   abs=0.01)
