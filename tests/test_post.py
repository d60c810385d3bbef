import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import post

ROOT = Path(__file__).resolve().parent.parent


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in table) + "\n")


def run(bench, folder):
    return subprocess.run([sys.executable, str(ROOT / "meas" / "post.py"), bench, str(folder)],
                          capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def tune_files(folder, frequencies, swings, stress_peak=1.3):
    time = np.arange(0, 8 * post.CODE_NS * 1e-9, 2e-12)
    code = np.minimum((time / (post.CODE_NS * 1e-9)).astype(int), 7)
    phase = 2 * np.pi * np.cumsum(np.asarray(frequencies)[code]) * 2e-12
    tank = 0.9 * np.sin(phase)
    out = 0.5 * np.asarray(swings)[code] * np.sin(phase)
    stress = np.full_like(time, 0.8)
    stress[len(time) // 3] = stress_peak
    write(folder / "tune.txt", {"time": time, "tank": tank, "out": out, "stress": stress})


@pytest.mark.parametrize("order", [1, -1])
def test_tune_picks_worst_step_and_swing(tmp_path, order):
    frequencies = np.array([4.92, 5.0, 5.09, 5.17, 5.26, 5.35, 5.45, 5.55])[::order] * 1e9
    swings = np.array([0.62, 0.61, 0.60, 0.45, 0.59, 0.58, 0.57, 0.56])[::order]
    tune_files(tmp_path, frequencies, swings)
    done = run("tune", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    steps = 100 * np.diff(frequencies) / frequencies[:-1]
    assert found["f_low_ghz"] == pytest.approx(frequencies[0] / 1e9, rel=1e-3)
    assert found["f_high_ghz"] == pytest.approx(frequencies[-1] / 1e9, rel=1e-3)
    assert found["step_max_pct"] == pytest.approx(steps.max(), abs=0.02)
    assert found["step_min_pct"] == pytest.approx(steps.min(), abs=0.02)
    assert found["swing_mvpp"] == pytest.approx(450, rel=0.01)
    assert found["stress_v"] == pytest.approx(1.3)


def test_tune_reports_a_step_down(tmp_path):
    frequencies = np.array([4.92, 5.0, 5.09, 5.05, 5.26, 5.35, 5.45, 5.55]) * 1e9
    tune_files(tmp_path, frequencies, [0.6] * 8)
    found = figures(run("tune", tmp_path).stdout)
    assert found["step_min_pct"] == pytest.approx(100 * (5.05 - 5.09) / 5.09, abs=0.02)


def kick_file(folder, growth, start=1e-3):
    time = np.arange(0, 60e-9, 3e-12)
    amplitude = np.minimum(start * np.exp(growth * time), 1.1)
    write(folder / "kick.txt", {"time": time, "tank": amplitude * np.cos(2 * np.pi * 5.0e9 * time)})


def test_kick_grows_to_a_steady_carrier(tmp_path):
    kick_file(tmp_path, growth=5e8)
    done = run("kick", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["oscillates"] == 1
    assert found["f_ghz"] == pytest.approx(5.0, rel=1e-4)


def test_kick_from_a_charge_peaks_in_its_first_half_cycle(tmp_path):
    # from zero at the operating point, 1.2 mV at the first quarter cycle, growing 4 times a cycle
    time = np.arange(0, 60e-9, 3e-12)
    amplitude = np.minimum(1.2e-3 * np.exp(np.log(4) * 5.0e9 * (time - 50e-12)), 1.1)
    write(tmp_path / "kick.txt", {"time": time, "tank": amplitude * np.sin(2 * np.pi * 5.0e9 * time)})
    done = run("kick", tmp_path)
    assert done.returncode == 0, done.stderr
    # the growth moves the peak a little past the quarter cycle, to 1.23 mV
    assert figures(done.stdout)["first_peak_mv"] == pytest.approx(1.2, rel=0.03)
    assert figures(done.stdout)["oscillates"] == 1


@pytest.mark.parametrize("growth", [-5e7, 0.0])
def test_kick_that_decays_or_stays_small_does_not_oscillate(tmp_path, growth):
    kick_file(tmp_path, growth=growth)
    assert figures(run("kick", tmp_path).stdout)["oscillates"] == 0


@pytest.mark.parametrize("start", [0.1e-3, 50e-3])
def test_kick_refuses_a_start_other_than_1_mv(tmp_path, start):
    kick_file(tmp_path, growth=5e8, start=start)
    done = run("kick", tmp_path)
    assert done.returncode != 0
    assert "not from 1 mV" in done.stderr


def wake_files(folder, release=20e-9, rise=30e-9, ready_at=380e-9, frequency=5.2e9, amplitude=0.9):
    time = np.arange(0, 450e-9, 3e-12)
    grow = np.clip((time - release - 40e-9) / rise, 0, 1)
    tank = (0.001 + amplitude * grow) * np.sin(2 * np.pi * frequency * time)
    # tank noise as the bench adds it, which crosses zero every few samples
    tank += np.random.default_rng(7).normal(0, 0.3e-3, len(time))
    write(folder / "wake.txt", {
        "time": time, "tank": tank, "out": 0.6 * np.sign(tank) * grow / 2,
        "pd": np.where(time < release, 1.2, 0.0), "ready": np.where(time < ready_at, 0.0, 1.2),
        "supply": np.full_like(time, -6.3e-3)})


def test_wake_figures(tmp_path):
    wake_files(tmp_path)
    done = run("wake", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # the envelope enters the 10% band at 90% of its ramp: 40 ns + 27 ns after release
    assert found["settle_ns"] == pytest.approx(67, abs=1)
    assert found["ready_ns"] == pytest.approx(360, abs=0.5)
    assert found["ready_after_settle_ns"] == pytest.approx(293, abs=1.5)
    assert found["f_ghz"] == pytest.approx(5.2, rel=1e-4)
    assert found["idd_ma"] == pytest.approx(6.3)


def test_wake_without_ready_fails(tmp_path):
    wake_files(tmp_path, ready_at=1.0)
    done = run("wake", tmp_path)
    assert done.returncode != 0 and "READY" in done.stderr


@pytest.mark.parametrize("amplitude", [0.0, 0.002, 0.04])
def test_wake_without_a_carrier_fails(tmp_path, amplitude):
    wake_files(tmp_path, amplitude=amplitude)
    done = run("wake", tmp_path)
    assert done.returncode != 0 and "no carrier" in done.stderr


def pd_pulse_file(folder, events=(23e-9, 88e-9, 98e-9, 458e-9, 468e-9), ready_edges=None, fast_falls=None):
    """The deck's sequence on a 2.5 GHz carrier that ramps from 40 to 70 ns after each release."""
    release, charge_pd, charge_release, pulse_pd, pulse_release = events
    time = np.arange(0, 840e-9, 10e-12)
    pd = np.where((time < release) | ((time >= charge_pd) & (time < charge_release))
                  | ((time >= pulse_pd) & (time < pulse_release)), 1.2, 0.0)
    latest = np.select([time >= pulse_release, time >= charge_release, time >= release],
                       [pulse_release, charge_release, release], np.inf)
    grow = np.where(pd > 0, 0.0, np.clip((time - latest - 40e-9) / 30e-9, 0, 1))
    tank = (0.001 + 0.9 * grow) * np.sin(2 * np.pi * 2.5e9 * time)
    rise, fall, rise_again = ready_edges or (453.1e-9, pulse_pd + 0.2e-9, 828.1e-9)
    ready = np.where(((time >= rise) & (time < fall)) | (time >= rise_again), 1.2, 0.0)
    fast = np.where((time < charge_release + 180e-9) | ((time >= pulse_pd + 0.25e-9) & (time < pulse_release + 185e-9)),
                    1.2, 0.0)
    if fast_falls:
        fast[(time >= fast_falls) & (time < charge_pd)] = 0.0
    clk = np.where((time - 3.05e-9) % 25e-9 < 12.5e-9, 1.2, 0.0)
    # the filtered gate loses 20 mV/ns in PD and wins it back after the release
    gate = np.where(time < release, 0.0, 0.7)
    for start, stop in ((charge_pd, charge_release), (pulse_pd, pulse_release)):
        inside = (time >= start) & (time < stop)
        gate[inside] = 0.7 - 2e7 * (time[inside] - start)
        after = (time >= stop) & (time < 2 * stop - start)
        gate[after] = 0.7 - 2e7 * (2 * stop - start - time[after])
    write(folder / "pd_pulse.txt", {"time": time, "tank": tank, "pd": pd, "ready": ready, "fast": fast, "clk": clk,
                                    "gate": gate})


def test_pd_pulse_figures(tmp_path):
    pd_pulse_file(tmp_path)
    done = run("pd_pulse", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # the envelope enters the 10% band at 90% of its ramp, 67 ns after each release
    for name, ready_ns in (("charge", 355.1), ("pulse", 360.1)):
        assert found[f"{name}_settle_ns"] == pytest.approx(67, abs=1)
        assert found[f"{name}_ready_ns"] == pytest.approx(ready_ns, abs=0.05)
        assert found[f"{name}_ready_after_settle_ns"] == pytest.approx(ready_ns - 67, abs=1)
        assert found[f"{name}_dip_pct"] == pytest.approx(100 * 0.001 / 0.901, rel=0.02)
        assert found[f"{name}_gate_pct"] == pytest.approx(100 * 0.5 / 0.7, rel=1e-3)
    assert found["pulse_ready_low_ns"] == pytest.approx(0.2, abs=0.02)
    assert found["pulse_fast_high_ns"] == pytest.approx(0.25, abs=0.02)


def test_pd_pulse_ready_before_settling_is_negative(tmp_path):
    pd_pulse_file(tmp_path, ready_edges=(153.1e-9, 458.2e-9, 828.1e-9))
    found = figures(run("pd_pulse", tmp_path).stdout)
    assert found["charge_ready_after_settle_ns"] == pytest.approx(55.1 - 67, abs=1)


@pytest.mark.parametrize("case, message", [
    ({"ready_edges": (453.1e-9, 457e-9, 828.1e-9)}, "outside the PD pulse"),
    ({"ready_edges": (828.1e-9, 458.2e-9, 453.1e-9)}, "READY rises"),
    ({"events": (23e-9, 88e-9, 98e-9, 448e-9, 458e-9)}, "clock edge"),
    ({"fast_falls": 60e-9}, "fast charge"),
])
def test_pd_pulse_with_a_swapped_edge_fails(tmp_path, case, message):
    pd_pulse_file(tmp_path, **case)
    done = run("pd_pulse", tmp_path)
    assert done.returncode != 0
    assert message in done.stderr


def test_pd_pulse_garbled_waveform_fails(tmp_path):
    pd_pulse_file(tmp_path)
    path = tmp_path / "pd_pulse.txt"
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    lines[5000] = " ".join(fields[:2] + ["nan?x"] + fields[3:])
    path.write_text("\n".join(lines) + "\n")
    done = run("pd_pulse", tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr


def startup_files(folder, ratios):
    frequency = np.linspace(4.4e9, 6.0e9, 81)
    for code, ratio in enumerate(ratios):
        resonance = 4.9e9 + code * 0.09e9
        loss = 2.5e-3
        write(folder / f"startup_on_{code}.txt", {
            "frequency": frequency, "tank_re": np.full_like(frequency, loss - ratio * loss),
            "tank_im": (frequency - resonance) * 1e-12})
        write(folder / f"startup_off_{code}.txt", {"frequency": frequency, "tank_re": np.full_like(frequency, loss)})


@pytest.mark.parametrize("order", [1, -1])
def test_startup_picks_smallest_ratio(tmp_path, order):
    ratios = [3.0, 2.9, 2.8, 2.7, 2.6, 2.5, 2.4, 2.2][::order]
    startup_files(tmp_path, ratios)
    done = run("startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gm_ratio"] == pytest.approx(2.2)


def test_startup_refuses_an_idle_tank_with_gain(tmp_path):
    startup_files(tmp_path, [3.0] * 8)
    frequency = np.linspace(4.4e9, 6.0e9, 81)
    write(tmp_path / "startup_off_5.txt", {"frequency": frequency, "tank_re": np.full_like(frequency, -1e-4)})
    done = run("startup", tmp_path)
    assert done.returncode != 0
    assert "not a passive tank" in done.stderr


def test_startup_refuses_sweeps_that_differ(tmp_path):
    startup_files(tmp_path, [3.0] * 8)
    frequency = np.linspace(4.4e9, 6.1e9, 81)
    write(tmp_path / "startup_off_2.txt", {"frequency": frequency, "tank_re": np.full_like(frequency, 2.5e-3)})
    assert run("startup", tmp_path).returncode != 0


def test_startup_with_a_lossy_pair_gives_a_negative_ratio(tmp_path):
    startup_files(tmp_path, [3.0, 2.9, 2.8, -0.5, 2.6, 2.5, 2.4, 2.2])
    done = run("startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gm_ratio"] == pytest.approx(-0.5)


def test_push_is_a_magnitude(tmp_path):
    time = np.arange(0, 40e-9, 1e-12)
    write(tmp_path / "push_low.txt", {"time": time, "tank": np.sin(2 * np.pi * 5.2e9 * time)})
    write(tmp_path / "push_high.txt", {"time": time, "tank": np.sin(2 * np.pi * (5.2e9 - 2e6) * time)})
    assert figures(run("push", tmp_path).stdout)["mhz_per_v"] == pytest.approx(40, rel=0.02)


SHIFTS = {0: -8.0e6, 4: -9.3e6, 7: -10.8e6}


def uneven_time(stop, step=1e-12):
    """Time points of varying spacing, as ngspice writes them."""
    steps = step * (1 + 0.6 * np.sin(np.arange(int(stop / step)) * 0.37))
    return np.concatenate([[0.0], np.cumsum(steps)])


def tail_fm_files(folder, shifts=SHIFTS, tails=(3.0e-3, 3.06e-3), noise_1m=0.2e-9, noise_2f0=20e-12, ripple=0.0):
    time = uneven_time(30e-9)
    for code, shift in shifts.items():
        carrier = 5.1e9 + 0.03e9 * code
        for name, frequency, tail in (("low", carrier, tails[0]), ("high", carrier + shift, tails[1])):
            # the tail current's ripple at twice the carrier, as the switching pair draws it
            current = tail + ripple * np.cos(4 * np.pi * frequency * time + 0.4)
            write(folder / f"fm_{code}_{name}.txt", {"time": time, "tank": np.sin(2 * np.pi * frequency * time),
                                                     "tail": current})
    # flicker below 100 kHz, white above
    spectrum = np.logspace(4, 7, 31)
    noise = noise_1m * np.sqrt(1 + 1e5 / spectrum) / np.sqrt(1.1)
    write(folder / "fm_noise.txt", {"frequency": spectrum, "noise": noise})
    # Short-circuit noise rising by half over the sweep around twice the carrier. The pair's 40 mS
    # beside 200 fF of tail and 100 fF of pair, 20 mS at 10.62 GHz, takes 0.89 of it.
    far = np.linspace(9e9, 12e9, 31)
    write(folder / "fm_2f0.txt", {"frequency": far, "noise": noise_2f0 * (1 + 0.5 * (far - 9e9) / 3e9)})
    write(folder / "fm_pair.txt", {"frequency": far, "pair_g": np.full_like(far, 40e-3), "pair_c": np.full_like(far, 100e-15)})
    write(folder / "fm_tail.txt", {"frequency": far, "tail_g": np.full_like(far, 0.1e-3), "tail_c": np.full_like(far, 200e-15)})


def test_tail_fm_figures(tmp_path):
    tail_fm_files(tmp_path)
    done = run("tail_fm", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # 60 uA of step: 10.8 MHz is -180 MHz/mA at code 7, times 0.2 nA/rtHz, -91.9 dBc/Hz at 1 MHz
    assert found["k_i_code0_mhz_per_ma"] == pytest.approx(-8.0 / 0.06, rel=2e-3)
    assert found["k_i_code7_mhz_per_ma"] == pytest.approx(-180, rel=2e-3)
    assert found["i_n_pa"] == pytest.approx(200, rel=1e-3)
    assert found["fm_1m_dbc"] == pytest.approx(20 * np.log10(180e9 * 0.2e-9 / (np.sqrt(2) * 1e6)), abs=0.02)
    # code 7 runs highest, at 5.31 GHz, so its 2 f0 of 10.62 GHz sees the most noise
    share = 40e-3 / np.hypot(40.1e-3, 2 * np.pi * 10.62e9 * 300e-15)
    assert 0.88 < share < 0.90
    assert found["i_n_2f0_pa"] == pytest.approx(20 * (1 + 0.5 * (10.62e9 - 9e9) / 3e9) * share, rel=2e-3)
    assert found["pair_g_ms"] == pytest.approx(40)
    assert found["pair_c_ff"] == pytest.approx(100)
    assert found["tail_c_ff"] == pytest.approx(200)
    assert found["tail_ma"] == pytest.approx(3.0)


def test_tail_fm_slope_with_a_ripple_on_the_tail(tmp_path):
    # 3 mA of ripple at 2 f0 against a 60 uA step: a mean over a part cycle would read the step
    # several percent off; over whole cycles K_I stays -180 MHz/mA at code 7
    tail_fm_files(tmp_path, ripple=3e-3)
    found = figures(run("tail_fm", tmp_path).stdout)
    assert found["k_i_code7_mhz_per_ma"] == pytest.approx(-180, rel=2e-3)
    assert found["k_i_code0_mhz_per_ma"] == pytest.approx(-8.0 / 0.06, rel=2e-3)
    assert found["tail_ma"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_tail_fm_picks_the_worst_code(tmp_path, order):
    codes = list(SHIFTS)[::order]
    shifts = dict(zip(codes, [-12e6, -6e6, -3e6]))
    tail_fm_files(tmp_path, shifts=shifts)
    found = figures(run("tail_fm", tmp_path).stdout)
    assert found["fm_1m_dbc"] == pytest.approx(20 * np.log10(200e9 * 0.2e-9 / (np.sqrt(2) * 1e6)), abs=0.02)


def test_tail_fm_needs_a_running_carrier(tmp_path):
    # a tank that never started rings down from its kick, with zero crossings all the way
    tail_fm_files(tmp_path)
    time = uneven_time(30e-9)
    for name in ("low", "high"):
        ring = 1e-3 * np.exp(-time / 2e-9) * np.sin(2 * np.pi * 5.31e9 * time)
        write(tmp_path / f"fm_7_{name}.txt", {"time": time, "tank": ring, "tail": np.full_like(time, 3e-3)})
    done = run("tail_fm", tmp_path)
    assert done.returncode != 0 and "no steady carrier" in done.stderr


def test_tail_fm_needs_a_rising_tail(tmp_path):
    tail_fm_files(tmp_path, tails=(3.06e-3, 3.0e-3))
    done = run("tail_fm", tmp_path)
    assert done.returncode != 0 and "rise expected" in done.stderr


@pytest.mark.parametrize("name", ["fm_noise.txt", "fm_2f0.txt", "fm_pair.txt", "fm_tail.txt", "fm_4_high.txt"])
def test_tail_fm_garbled_input_fails(tmp_path, name):
    tail_fm_files(tmp_path)
    (tmp_path / name).write_text((ROOT / "tests" / "cases" / "garbled.txt").read_text())
    assert run("tail_fm", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["fm_2f0.txt", "fm_pair.txt", "fm_tail.txt", "fm_7_low.txt"])
def test_tail_fm_missing_input_fails(tmp_path, name):
    tail_fm_files(tmp_path)
    (tmp_path / name).unlink()
    assert run("tail_fm", tmp_path).returncode != 0


def test_tail_fm_noise_sweep_must_reach_twice_the_carrier(tmp_path):
    tail_fm_files(tmp_path)
    far = np.linspace(9e9, 10e9, 31)
    write(tmp_path / "fm_2f0.txt", {"frequency": far, "noise": np.full_like(far, 20e-12)})
    write(tmp_path / "fm_pair.txt", {"frequency": far, "pair_g": np.full_like(far, 40e-3), "pair_c": np.full_like(far, 1e-13)})
    write(tmp_path / "fm_tail.txt", {"frequency": far, "tail_g": np.full_like(far, 1e-4), "tail_c": np.full_like(far, 2e-13)})
    done = run("tail_fm", tmp_path)
    assert done.returncode != 0 and "misses" in done.stderr


def test_tail_fm_sweeps_must_agree(tmp_path):
    tail_fm_files(tmp_path)
    far = np.linspace(9e9, 12.5e9, 31)
    write(tmp_path / "fm_tail.txt", {"frequency": far, "tail_g": np.full_like(far, 1e-4), "tail_c": np.full_like(far, 2e-13)})
    done = run("tail_fm", tmp_path)
    assert done.returncode != 0 and "different frequencies" in done.stderr


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_waveform_fails(tmp_path, bench):
    done = run(bench, tmp_path)
    assert done.returncode != 0
    assert "error" in done.stderr


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "kick.txt").write_text((ROOT / "tests" / "cases" / "garbled.txt").read_text())
    assert run("kick", tmp_path).returncode != 0
