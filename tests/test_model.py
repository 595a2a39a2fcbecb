# Model fit and agreement

import numpy as np
import pytest

from foretune import carrier, model
from foretune.wrdata import MeasureError

FREQUENCY = 2.12e9
OMEGA = 2 * np.pi * FREQUENCY


def made_bank(pairs=True):
    # A bank of known terms, bit k adding 2^k units of 6.5 fF
    capacitance = {"fixed": 1.3e-12}
    conductance = {"fixed": 40e-6}
    for bit in range(6):
        capacitance[str(bit)] = 6.5e-15 * 2 ** bit
        conductance[str(bit)] = 2.2e-6 * 2 ** bit
    for bit in range(5):
        capacitance[f"5{bit}"] = -0.3e-15 * 2 ** bit if pairs else 0.0
        conductance[f"5{bit}"] = -0.2e-6 * 2 ** bit if pairs else 0.0
    admittances = {}
    for code in range(64):
        row = model.bank_row(code)
        c = sum(weight * capacitance[term] for weight, term in zip(row, model.BANK_TERMS))
        g = sum(weight * conductance[term] for weight, term in zip(row, model.BANK_TERMS))
        admittances[code] = complex(g, OMEGA * c)
    return capacitance, conductance, admittances


def test_bank_terms_recovered():
    capacitance, conductance, admittances = made_bank()
    fitted_c, fitted_g, residual = model.fit_bank(admittances, FREQUENCY)
    for term in model.BANK_TERMS:
        assert fitted_c[term] == pytest.approx(capacitance[term], rel=1e-6, abs=1e-21)
        assert fitted_g[term] == pytest.approx(conductance[term], rel=1e-6, abs=1e-12)
    assert residual < 1e-20


def test_bank_bit_weights_not_swapped():
    _, _, admittances = made_bank(pairs=False)
    fitted_c, _, _ = model.fit_bank(admittances, FREQUENCY)
    assert fitted_c["1"] / fitted_c["0"] == pytest.approx(2.0, rel=1e-6)
    assert fitted_c["5"] / fitted_c["4"] == pytest.approx(2.0, rel=1e-6)
    assert fitted_c["50"] == pytest.approx(0.0, abs=1e-21)


def test_bank_frequency_scales_capacitance():
    # Fitting at twice the frequency halves C, so a wrong omega shows
    _, _, admittances = made_bank()
    right, _, _ = model.fit_bank(admittances, FREQUENCY)
    wrong, _, _ = model.fit_bank(admittances, 2 * FREQUENCY)
    assert wrong["fixed"] == pytest.approx(right["fixed"] / 2, rel=1e-9)


def test_bank_missing_code_fails():
    _, _, admittances = made_bank()
    del admittances[17]
    with pytest.raises(MeasureError, match="17"):
        model.fit_bank(admittances, FREQUENCY)


def test_amp_gain_phase_and_load():
    freq = np.linspace(2.10e9, 2.14e9, 5)
    stage1 = np.full(5, 2e-3 * np.exp(1j * np.radians(170.0)))
    stage2 = np.full(5, 3.0 * np.exp(1j * np.radians(-185.0)))
    own = 50e-6 + 1j * 2 * np.pi * freq * 200e-15
    amp = model.fit_amp(freq, stage1, stage2, own, FREQUENCY)
    assert amp["ym"] == pytest.approx(6e-3, rel=1e-9)
    assert amp["phi"] == pytest.approx(-15.0, abs=1e-9)
    assert amp["go"] == pytest.approx(50e-6, rel=1e-9)
    assert amp["co"] == pytest.approx(200e-15, rel=1e-9)


def test_amp_outside_sweep_fails():
    freq = np.linspace(2.10e9, 2.14e9, 5)
    ones = np.ones(5, dtype=complex)
    with pytest.raises(MeasureError, match="outside"):
        model.fit_amp(freq, ones, ones, ones, 2.2e9)


def test_agreement_takes_largest_magnitude_either_sign():
    transistors = {0: 2.13e9, 1: 2.12e9, 2: 2.11e9}
    model_freq = {0: 2.13e9 * (1 + 3e-6), 1: 2.12e9 * (1 - 7e-6), 2: 2.11e9 * (1 + 5e-6)}
    worst, code, errors = model.agreement(model_freq, transistors)
    assert worst == pytest.approx(7.0, rel=1e-6)
    assert code == 1
    assert errors[0] == pytest.approx(3.0, rel=1e-6)

    # The other order of signs
    model_freq = {0: 2.13e9 * (1 - 3e-6), 1: 2.12e9 * (1 + 7e-6), 2: 2.11e9 * (1 - 9e-6)}
    worst, code, _ = model.agreement(model_freq, transistors)
    assert worst == pytest.approx(9.0, rel=1e-6)
    assert code == 2


def test_agreement_different_codes_fails():
    with pytest.raises(MeasureError):
        model.agreement({0: 1.0, 1: 1.0}, {0: 1.0})


def test_transistor_table(tmp_path):
    path = tmp_path / "loop_freq.csv"
    rows = "".join(f"{code},{2.13e9 - code * 1e5:.12g},5,1,900\n" for code in range(64))
    path.write_text("code,frequency_hz,gain,phase_slope_rad_per_hz,qloaded\n" + rows)
    frequencies = model.read_transistor_frequencies(str(path))
    assert frequencies[63] == pytest.approx(2.13e9 - 63e5)


def test_transistor_table_short_or_garbled(tmp_path):
    path = tmp_path / "loop_freq.csv"
    path.write_text("code,frequency_hz\n0,2.13e9\n1,2.12e9\n")
    with pytest.raises(MeasureError, match="0 to 63"):
        model.read_transistor_frequencies(str(path))
    path.write_text("code,frequency_hz\n0,abc\n")
    with pytest.raises(MeasureError):
        model.read_transistor_frequencies(str(path))
    with pytest.raises(MeasureError, match="missing"):
        model.read_transistor_frequencies(str(tmp_path / "none.csv"))


def test_crossings_of_known_loops(tmp_path):
    # A loaded tank with its zero phase at a known frequency for each code
    freq = np.linspace(2.095e9, 2.15e9, 111)
    for code in range(3):
        centre = 2.12e9 + code * 1e6
        t = 4.0 / (1 + 2j * 900 * (freq - centre) / centre)
        lines = ["frequency t t"] + [f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for f, v in zip(freq, t)]
        (tmp_path / carrier.point_name("model_loop", code)).write_text("\n".join(lines) + "\n")
    found = carrier.crossings(str(tmp_path), "model_loop", 3)
    for code in range(3):
        assert found[code] == pytest.approx(2.12e9 + code * 1e6, rel=1e-8)


def test_bench_needs_corner_files(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model.bench(str(tmp_path), str(tmp_path))


def test_bench_needs_compiled_model(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasureError, match="make model"):
        model.bench(str(tmp_path), str(tmp_path))
