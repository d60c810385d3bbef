#!/usr/bin/env python3
"""Figures of the transient and .ac benches, from the waveforms each deck writes into its run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.wave import (MeasureError, crossings, envelope, frequency, largest, read_table,  # noqa: E402
                       settling_time, smallest, steps_pct, window, window_envelope)

CODES = 8
CODE_NS = 22.0
CODE_SETTLE_NS = 10.0
PUSH_VOLTS = 0.05
WAKE_WINDOW = 1e-9
CARRIER_FLOOR = 0.1
FM_WINDOW = 15e-9
FM_OFFSET = 1e6
KICK_GROWTH = 10
START_LOW, START_HIGH = 0.5e-3, 2e-3


def show(name, value):
    print(f"{name} = {value:.6g}")


def kick(folder):
    data = read_table(folder / "kick.txt", ["time", "tank"])
    time, tank = data["time"], data["tank"]
    end = time[-1]
    if not START_LOW <= abs(tank[0]) <= START_HIGH:
        raise MeasureError(f"the run starts from {abs(tank[0]) * 1e3:.3g} mV across the tank, not from 1 mV")
    middles, swings = envelope(time, tank)
    late = swings[middles > end - 20e-9]
    if len(late) < 10:
        raise MeasureError("too few cycles at the end of the kick run")

    # growth is judged against the first whole cycle, since the tank gains about 4x a cycle
    steady = np.ptp(late) < 0.05 * np.mean(late)
    grown = np.mean(late) > KICK_GROWTH * swings[0] and np.mean(late) > CARRIER_FLOOR
    show("oscillates", int(bool(steady and grown)))
    show("f_ghz", frequency(time, tank, start=end - 20e-9) / 1e9)


def code_window(code):
    """Start and stop of a band code's measurement in the stepping run, past the code's first 10 ns."""
    return (code * CODE_NS + CODE_SETTLE_NS) * 1e-9, (code + 1) * CODE_NS * 1e-9


def code_frequencies(time, tank):
    return [frequency(time, tank, *code_window(code)) for code in range(CODES)]


def tune(folder):
    data = read_table(folder / "tune.txt", ["time", "tank", "out", "stress"])
    time = data["time"]
    frequencies = code_frequencies(time, data["tank"])
    swings = [np.ptp(window(time, data["out"], *code_window(code))[1]) for code in range(CODES)]
    steps = steps_pct(frequencies)
    show("f_low_ghz", frequencies[0] / 1e9)
    show("f_high_ghz", frequencies[-1] / 1e9)
    show("step_max_pct", largest(steps, "step"))
    show("step_min_pct", smallest(steps, "step"))
    show("swing_mvpp", smallest(swings, "swing") * 1e3)
    show("stress_v", largest(data["stress"], "stress"))


def wake(folder):
    data = read_table(folder / "wake.txt", ["time", "tank", "out", "pd", "ready", "supply"])
    time, end = data["time"], data["time"][-1]
    release = crossings(time, data["pd"], 0.5 * np.max(data["pd"]), "fall")
    ready = crossings(time, data["ready"], 0.5 * np.max(data["pd"]), "rise")
    if len(release) != 1:
        raise MeasureError(f"PD falls {len(release)} times, once expected")
    if len(ready) != 1:
        raise MeasureError(f"READY rises {len(ready)} times, once expected")
    # the tank noise before release crosses zero every few samples, so windows of about five
    # cycles stand in for cycles here
    middles, swings = window_envelope(time, data["tank"], WAKE_WINDOW)
    final = np.mean(swings[middles > end - 30e-9])

    # A tank that never starts settles at once on its own noise, so settling means nothing
    # unless the carrier has grown well above what the tank held in power-down.
    before = swings[middles < release[0]]
    if len(before) == 0:
        raise MeasureError("no tank swing recorded before PD release")
    floor = max(CARRIER_FLOOR, 20 * np.median(before))
    if final < floor:
        raise MeasureError(f"no carrier after release: final swing {final:.3g} V, at least {floor:.3g} V expected")
    settled = settling_time(middles[middles > release[0]], swings[middles > release[0]], final)
    settle_ns = (settled - release[0]) * 1e9
    ready_ns = (ready[0] - release[0]) * 1e9
    show("settle_ns", settle_ns)
    show("ready_ns", ready_ns)
    show("ready_after_settle_ns", ready_ns - settle_ns)
    show("f_ghz", frequency(time, data["tank"], start=end - 30e-9) / 1e9)
    _, out = window(time, data["out"], end - 30e-9)
    show("swing_mvpp", np.ptp(out) * 1e3)
    _, supply = window(time, data["supply"], end - 30e-9)
    show("idd_ma", -np.mean(supply) * 1e3)


def push(folder):
    low = read_table(folder / "push_low.txt", ["time", "tank"])
    high = read_table(folder / "push_high.txt", ["time", "tank"])
    start = low["time"][-1] - 20e-9
    f_low = frequency(low["time"], low["tank"], start)
    f_high = frequency(high["time"], high["tank"], start)
    show("mhz_per_v", abs(f_high - f_low) / PUSH_VOLTS / 1e6)


def startup(folder):
    ratios = []
    for code in range(CODES):
        biased = read_table(folder / f"startup_on_{code}.txt", ["frequency", "tank_re", "tank_im"], min_rows=5)
        idle = read_table(folder / f"startup_off_{code}.txt", ["frequency", "tank_re"], min_rows=5)
        if not np.array_equal(biased["frequency"], idle["frequency"]):
            raise MeasureError(f"code {code}: the two sweeps have different frequencies")

        # resonance where the whole tank's susceptance rises through zero
        edge = crossings(biased["frequency"], biased["tank_im"])
        if len(edge) != 1:
            raise MeasureError(f"code {code}: {len(edge)} resonances in the sweep, one expected")

        # a pair that gives no negative conductance gives a ratio at or below zero
        loss = np.interp(edge[0], idle["frequency"], idle["tank_re"])
        if loss <= 0:
            raise MeasureError(f"code {code}: tank loss {loss:.3g} S with the pair off, not a passive tank")
        pair = loss - np.interp(edge[0], biased["frequency"], biased["tank_re"])
        ratios.append(pair / loss)
    show("gm_ratio", smallest(ratios, "ratio"))


def tail_fm_terms(folder):
    """Carrier shift per ampere of tail current, the tail's noise current at 1 MHz, and the tail current."""
    low = read_table(folder / "fm_low.txt", ["time", "tank", "tail"])
    high = read_table(folder / "fm_high.txt", ["time", "tank", "tail"])
    noise = read_table(folder / "fm_noise.txt", ["frequency", "noise"], min_rows=5)
    start = low["time"][-1] - FM_WINDOW
    shift = frequency(high["time"], high["tank"], start) - frequency(low["time"], low["tank"], start)
    step = np.mean(high["tail"]) - np.mean(low["tail"])
    if step <= 0:
        raise MeasureError(f"the reference step moves the tail by {step * 1e6:.3g} uA, a rise expected")

    spectrum = noise["frequency"]
    if not spectrum[0] <= FM_OFFSET <= spectrum[-1]:
        raise MeasureError(f"noise sweep {spectrum[0]:.3g} to {spectrum[-1]:.3g} Hz misses {FM_OFFSET:.3g} Hz")
    if np.any(noise["noise"] <= 0):
        raise MeasureError("noise spectrum is not positive")
    current = np.exp(np.interp(np.log(FM_OFFSET), np.log(spectrum), np.log(noise["noise"])))
    return shift / step, current, np.mean(low["tail"])


def tail_fm(folder):
    slope, current, tail = tail_fm_terms(folder)

    # narrowband FM: the tail's noise current moves the carrier by slope * current per rtHz
    show("fm_1m_dbc", 20 * np.log10(abs(slope) * current / (np.sqrt(2) * FM_OFFSET)))
    show("k_i_mhz_per_ma", slope / 1e9)
    show("i_n_pa", current * 1e12)
    show("tail_ma", tail * 1e3)


BENCHES = {"kick": kick, "tune": tune, "wake": wake, "push": push, "startup": startup,
           "tail_fm": tail_fm}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        BENCHES[arguments.bench](Path(arguments.folder))
    except MeasureError as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
