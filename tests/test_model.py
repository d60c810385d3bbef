import math
import shutil

import numpy as np
import pytest

from meas.wave import MeasureError
from model.extract import (BOLTZMANN, charge_time, large_signal, noise_factor, resonance, run_model,
                           two_point)

L_H, C_F, G_S = 2e-9, 0.45e-12, 1.8e-3


def tank_sweep(pair=0.0):
    frequencies = np.linspace(3e9, 9e9, 601)
    omega = 2 * np.pi * frequencies
    susceptance = omega * C_F - 1 / (omega * L_H)
    return frequencies, np.full_like(frequencies, G_S - pair), susceptance


def test_resonance_of_a_known_tank():
    frequencies, biased_re, biased_im = tank_sweep(pair=5e-3)
    f0, capacitance, loss, pair = resonance(frequencies, biased_re, biased_im, np.full_like(frequencies, G_S))
    assert f0 == pytest.approx(1 / (2 * np.pi * math.sqrt(L_H * C_F)), rel=1e-4)
    assert capacitance == pytest.approx(C_F, rel=1e-3)
    assert loss == pytest.approx(G_S)
    assert pair == pytest.approx(5e-3)


def test_resonance_with_the_sign_swapped_fails():
    frequencies, biased_re, biased_im = tank_sweep()
    with pytest.raises(MeasureError):
        resonance(frequencies, biased_re, -biased_im, biased_re)


def test_resonance_outside_the_sweep_fails():
    frequencies, biased_re, biased_im = tank_sweep()
    keep = frequencies > 6e9
    with pytest.raises(MeasureError):
        resonance(frequencies[keep], biased_re[keep], biased_im[keep], biased_re[keep])


def test_noise_factor_of_a_thermal_tank_is_one():
    frequencies = np.linspace(3e9, 9e9, 11)
    temp_c = 27.0
    thermal = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * G_S)
    assert noise_factor(frequencies, np.full(11, thermal), 5.2e9, G_S, temp_c) == pytest.approx(1.0)
    assert noise_factor(frequencies, np.full(11, 2 * thermal), 5.2e9, G_S, temp_c) == pytest.approx(4.0)


def test_noise_factor_rejects_a_bad_spectrum():
    with pytest.raises(MeasureError):
        noise_factor(np.linspace(3e9, 9e9, 11), np.zeros(11), 5.2e9, G_S, 27.0)


def test_large_signal_frequency_and_amplitude():
    time = np.arange(0, 25e-9, 2e-12)
    tank = 1.1 * np.sin(2 * np.pi * 5.2e9 * time)
    f, amplitude = large_signal(time, tank, 13e-9)
    assert f == pytest.approx(5.2e9, rel=1e-3)
    assert amplitude == pytest.approx(1.1, rel=2e-3)


def test_large_signal_still_growing_fails():
    time = np.arange(0, 25e-9, 2e-12)
    tank = np.exp(time / 5e-9) * np.sin(2 * np.pi * 5.2e9 * time)
    with pytest.raises(MeasureError):
        large_signal(time, tank, 13e-9)


def test_charge_time():
    time = np.arange(0, 400e-9, 0.1e-9)
    release = 100e-9
    tail = np.where(time < release, 0.0, 3e-3 * (1 - np.exp(-(time - release) / 20e-9)))
    assert charge_time(time, tail, release) == pytest.approx(20e-9 * math.log(10), rel=1e-2)


def test_charge_time_without_current_or_charge_fails():
    time = np.arange(0, 400e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        charge_time(time, np.zeros_like(time), 100e-9)
    with pytest.raises(MeasureError):
        charge_time(time, np.full_like(time, 3e-3), 100e-9)


def test_two_point_uses_the_fit_codes_only():
    values = {code: 10.0 - 2.0 * code for code in range(8)}
    values[3] = 100.0
    assert two_point(values) == (10.0, -2.0)


PARAMETERS = {
    "TempC": 27.0, "VddNominal": 1.2, "IrefNominal": 100e-6,
    "InductanceH": L_H, "CapCode0F": 500e-15, "CapStepF": 15e-15, "CapSwingF": 5e-15, "CapSwingStepF": 1e-15,
    "LossCode0S": G_S, "LossStepS": 0.0, "NoiseCode0": 4.0, "NoiseStep": 0.0, "PairS": 8e-3,
    "TailPerIref": 30.0, "SwingLimitV": 10.0, "IddPerIref": 66.0, "IddOffA": 10e-9, "PushingHzPerV": 0.0,
    "ChargeS": 50e-9, "TailHzPerA": 0.0, "TailNoiseA": 0.0,
}


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_follows_its_equations(tmp_path):
    codes, wake = run_model(tmp_path, PARAMETERS)
    for code in (0, 3, 7):
        capacitance = 500e-15 - code * 15e-15 + 5e-15 + code * 1e-15
        f = 1 / (2 * math.pi * math.sqrt(L_H * capacitance))
        assert codes[code][0] == pytest.approx(f, rel=1e-7)
        assert codes[code][5] == pytest.approx(f, rel=2e-3)

        # amplitude (2/pi) I R_p, and Leeson with P_s = V^2 / 2R_p
        amplitude = 2 / math.pi * 3e-3 / G_S
        assert codes[code][1] == pytest.approx(amplitude, rel=1e-7)
        q = 2 * math.pi * f * capacitance / G_S
        power = amplitude ** 2 * G_S / 2
        leeson = 2 * 4.0 * BOLTZMANN * 300.15 / power * (1 + (f / (2 * q * 1e6)) ** 2)
        assert codes[code][3] == pytest.approx(10 * math.log10(leeson), abs=1e-5)
        assert codes[code][4] == pytest.approx(codes[code][3], abs=1e-5)
        assert codes[code][2] == pytest.approx(66.0 * 100e-6)

        # charge, then growth from sqrt(kT/C) at (G_pair - G_tank) / 2C
        floor = math.sqrt(BOLTZMANN * 300.15 / capacitance)
        growth = 2 * capacitance / (8e-3 - G_S) * math.log(0.9 * amplitude / floor)
        assert wake[code] == pytest.approx(50e-9 + growth, abs=2e-12)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_adds_the_tail_term(tmp_path):
    parameters = dict(PARAMETERS, TailHzPerA=150e9, TailNoiseA=100e-12)
    codes, _ = run_model(tmp_path, parameters)
    tail = (150e9 * 100e-12 / (math.sqrt(2) * 1e6)) ** 2
    total = 10 * math.log10(10 ** (codes[4][3] / 10) + tail)
    assert codes[4][4] == pytest.approx(total, abs=1e-5)
    assert codes[4][4] > codes[4][3]


# tail FM bench split into two decks

@pytest.fixture
def signoff_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_tail_decks_split_the_two_transients(signoff_env):
    from model.extract import tail_decks
    low, high = tail_decks()
    assert "wrdata fm_low.txt" in low and "noise v(sense_out)" in low
    assert "fm_high" not in low and "ref_step = 2u" not in low
    assert "wrdata fm_high.txt" in high and "alterparam ref_step = 2u" in high
    assert "fm_low" not in high and "noise v(" not in high
    # both bias the replica from the macro's operating point first
    for deck in (low, high):
        assert deck.index("alterparam replica_tail") < deck.index("tran 1p")
        assert deck.rstrip().endswith(".endc")


def test_tail_decks_refuse_a_bench_without_its_reference_step(signoff_env, tmp_path, monkeypatch):
    import model.extract as extract
    root = extract.ROOT
    (tmp_path / "bench").mkdir()
    (tmp_path / "spice").mkdir()
    shutil.copy(root / "spice" / "vco_macro.spice", tmp_path / "spice")
    text = (root / "bench" / "tail_fm.sp").read_text().replace("* 2% more reference", "* more reference")
    (tmp_path / "bench" / "tail_fm.sp").write_text(text)
    monkeypatch.setattr(extract, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="reference step"):
        extract.tail_decks()
