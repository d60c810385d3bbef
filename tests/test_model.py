import math
import os
import shutil

import numpy as np
import pytest

from meas.wave import MeasureError, constants, spice_number
from model.extract import (BOLTZMANN, charge_time, job_count, large_signal, noise_factor, per_code, resonance,
                           run_decks, run_model, tail_factor, two_point, wrapper)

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
    "AmplitudeCode0V": 1.0, "AmplitudeStepV": 0.02, "IddPerIref": 66.0, "IddOffA": 10e-9,
    "PushingHzPerV": 0.0, "PushingStepHzPerV": 0.0, "ChargeS": 50e-9,
    "TailFactorCode0": 0.0, "TailFactorStep": 0.0,
    "TailHzPerA0": 0.0, "TailHzPerA4": 0.0, "TailHzPerA7": 0.0, "TailNoiseA": 0.0, "SupplyNoiseV": 20e-9,
}


def leeson(code, factor):
    capacitance = 500e-15 - code * 15e-15 + 5e-15 + code * 1e-15
    f = 1 / (2 * math.pi * math.sqrt(L_H * capacitance))
    q = 2 * math.pi * f * capacitance / G_S
    power = (1.0 + 0.02 * code) ** 2 * G_S / 2
    return 2 * factor * BOLTZMANN * 300.15 / power * (1 + (f / (2 * q * 1e6)) ** 2)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_follows_its_equations(tmp_path):
    codes, wake = run_model(tmp_path, PARAMETERS)
    for code in (0, 3, 7):
        capacitance = 500e-15 - code * 15e-15 + 5e-15 + code * 1e-15
        f = 1 / (2 * math.pi * math.sqrt(L_H * capacitance))
        assert codes[code][0] == pytest.approx(f, rel=1e-7)
        assert codes[code][5] == pytest.approx(f, rel=2e-3)

        # each code's own amplitude, and Leeson with P_s = V^2 / 2R_p
        amplitude = 1.0 + 0.02 * code
        assert codes[code][1] == pytest.approx(amplitude, rel=1e-7)
        assert codes[code][3] == pytest.approx(10 * math.log10(leeson(code, 4.0)), abs=1e-5)
        assert codes[code][4] == pytest.approx(codes[code][3], abs=1e-5)
        assert codes[code][2] == pytest.approx(66.0 * 100e-6)

        # charge, then growth from sqrt(kT/C) at (G_pair - G_tank) / 2C
        floor = math.sqrt(BOLTZMANN * 300.15 / capacitance)
        growth = 2 * capacitance / (8e-3 - G_S) * math.log(0.9 * amplitude / floor)
        assert wake[code] == pytest.approx(50e-9 + growth, abs=2e-12)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_adds_each_term(tmp_path):
    # K_I 100, 160 and 220 MHz/mA at codes 0, 4 and 7, 30 pA/rtHz; pushing 35 MHz/V at code 0, 5 more per code
    parameters = dict(PARAMETERS, TailFactorCode0=2.0, TailFactorStep=0.5, TailHzPerA0=100e9, TailHzPerA4=160e9,
                      TailHzPerA7=220e9, TailNoiseA=30e-12, PushingHzPerV=35e6, PushingStepHzPerV=5e6)
    codes, _ = run_model(tmp_path, parameters)
    for code, slope in ((0, 100e9), (2, 130e9), (4, 160e9), (6, 200e9), (7, 220e9)):
        tank, tail = leeson(code, 4.0), leeson(code, 2.0 + 0.5 * code)
        fm = (slope * 30e-12 / (math.sqrt(2) * 1e6)) ** 2
        supply = ((35e6 + 5e6 * code) * 20e-9 / (math.sqrt(2) * 1e6)) ** 2
        assert codes[code][6] == pytest.approx(tank, rel=1e-6)
        assert codes[code][7] == pytest.approx(tail, rel=1e-6)
        assert codes[code][8] == pytest.approx(fm, rel=1e-6)
        assert codes[code][9] == pytest.approx(supply, rel=1e-6)
        assert codes[code][3] == pytest.approx(10 * math.log10(tank + tail), abs=1e-5)
        assert codes[code][4] == pytest.approx(10 * math.log10(tank + tail + fm + supply), abs=1e-5)


def test_tail_factor_of_a_known_current():
    # 20 pA/rtHz at 2 f0 into a 1.8 mS tank at 27 C: (4/9) (20p)^2 / (4kT G)
    frequencies = np.linspace(9e9, 12e9, 31)
    density = np.where(frequencies < 10.4e9, 10e-12, 20e-12)
    expected = 4 / 9 * (20e-12) ** 2 / (4 * BOLTZMANN * 300.15 * G_S)
    assert tail_factor(frequencies, density, 5.25e9, G_S, 27.0) == pytest.approx(expected, rel=1e-9)
    assert tail_factor(frequencies, density, 5.0e9, G_S, 27.0) == pytest.approx(expected / 4, rel=1e-9)


def test_tail_factor_outside_the_sweep_fails():
    frequencies = np.linspace(9e9, 12e9, 31)
    with pytest.raises(MeasureError, match="misses"):
        tail_factor(frequencies, np.full(31, 20e-12), 6.2e9, G_S, 27.0)
    with pytest.raises(MeasureError, match="not positive"):
        tail_factor(frequencies, np.zeros(31), 5.2e9, G_S, 27.0)


def test_per_code_slope_is_linear_between_the_measured_codes():
    slopes = per_code({0: -100e9, 4: -160e9, 7: -220e9})
    assert [slopes[code] / 1e9 for code in range(8)] == pytest.approx([-100, -115, -130, -145, -160, -180, -200, -220])


@pytest.mark.parametrize("value", ["", "two", "0", "-1", "1.5"])
def test_job_count_must_be_given(monkeypatch, value):
    monkeypatch.setenv("OMP_NUM_THREADS", value)
    with pytest.raises(MeasureError, match="OMP_NUM_THREADS"):
        job_count()


def test_job_count_without_the_variable_fails(monkeypatch):
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    with pytest.raises(MeasureError):
        job_count()
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    assert job_count() == 3


FAKE_NGSPICE = """#!/usr/bin/env python3
import fcntl, os, sys, time
record = os.environ["FAKE_RECORD"]

def change(step):
    with open(record, "a+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        handle.seek(0)
        now, most = (int(word) for word in (handle.read().split() or ["0", "0"]))
        now += step
        handle.seek(0)
        handle.truncate()
        handle.write(f"{now} {max(most, now)}")

change(1)
time.sleep(0.3)
change(-1)
print("Error: on purpose" if "bad" in open("deck.sp").read() else "done")
"""


@pytest.mark.parametrize("jobs", [1, 2])
def test_decks_run_no_more_than_the_job_count(tmp_path, monkeypatch, jobs):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_RECORD", str(tmp_path / "record"))
    run_decks(tmp_path, {f"deck_{number}": "* a deck\n" for number in range(4)}, jobs)
    assert (tmp_path / "record").read_text().split() == ["0", str(jobs)]
    with pytest.raises(MeasureError, match="deck_bad"):
        run_decks(tmp_path, {"deck_good": "* a deck\n", "deck_bad": "* bad\n"}, jobs)


def test_wrapper_puts_the_case_after_the_shared_values(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = wrapper("a title", "model_fit.sp", {"b0": 1, "kick": 0.2, "supply_step": "{push_volts}"}, "macro.spice")
    lines = deck.splitlines()
    assert lines[0] == "* a title" and lines[-1] == ".end"
    assert lines.index(".param b0=1 kick=0.2 supply_step={push_volts}") > next(
        number for number, line in enumerate(lines) if line.endswith("constants.inc"))
    assert lines[-2].endswith("bench/model_fit.sp")


def test_shared_constants_are_read(tmp_path):
    assert constants()["code_ns"] == 22
    path = tmp_path / "constants.inc"
    path.write_text(".param code_ns=22 push_volts=50m\n")
    with pytest.raises(MeasureError, match="tran_step"):
        constants(path)
    path.write_text(".param code_ns=22 push_volts=fifty tran_step=1p\n")
    with pytest.raises(MeasureError, match="not a SPICE number"):
        constants(path)
    path.write_text(".param code_ns=22 push_volts=50m tran_step=1.5p\n")
    assert constants(path) == {"code_ns": 22, "push_volts": 0.05, "tran_step": 1.5e-12}
    assert spice_number("10meg") == 1e7 and spice_number("2u") == 2e-6
