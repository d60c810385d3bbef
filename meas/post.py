#!/usr/bin/env python3
"""Figures of the transient and .ac benches, from the waveforms each deck writes into its run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.wave import (MeasureError, constants, crossings, cycle_mean, envelope, frequency, largest,  # noqa: E402
                       read_table, settling_time, smallest, steps_pct, time_mean, window, window_envelope)

SHARED = constants()
CODES = 8
CODE_NS = SHARED["code_ns"]
CODE_SETTLE_NS = 10.0
PUSH_VOLTS = SHARED["push_volts"]
WAKE_WINDOW = 1e-9
FINAL_WINDOW = 30e-9
CARRIER_FLOOR = 0.1
FM_WINDOW = 15e-9
FM_OFFSET = 1e6
FM_CODES = (0, 4, 7)
KICK_GROWTH = 10
START_LOW, START_HIGH = 0.5e-3, 2e-3


def show(name, value):
    print(f"{name} = {value:.6g}")


def kick(folder):
    data = read_table(folder / "kick.txt", ["time", "tank"])
    time, tank = data["time"], data["tank"]
    end = time[-1]

    # the start is the tank's peak in its first half cycle, up to its first falling zero crossing
    falls = crossings(time, tank, 0.0, "fall")
    if len(falls) == 0:
        raise MeasureError("the tank never falls through zero")
    first = np.max(np.abs(tank[time <= falls[0]]))
    show("first_peak_mv", first * 1e3)
    if not START_LOW <= first <= START_HIGH:
        raise MeasureError(f"the run starts from {first * 1e3:.3g} mV across the tank, not from 1 mV")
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
    show("idd_ma", -time_mean(time, data["supply"], end - 30e-9) * 1e3)


def restart(name, data, middles, swings, cause, release, stop, ready):
    """Figures of one restart, from PD rising at cause, and its final swing, taken just before stop."""
    full = (middles - 0.5 * WAKE_WINDOW >= release) & (middles + 0.5 * WAKE_WINDOW <= stop)
    last = full & (middles >= stop - FINAL_WINDOW)
    if not np.any(last):
        raise MeasureError(f"{name}: no swing recorded in the {FINAL_WINDOW * 1e9:.3g} ns before {stop * 1e9:.4g} ns")
    final = np.mean(swings[last])
    gate = time_mean(data["time"], data["gate"], stop - FINAL_WINDOW, stop)
    if gate <= 0:
        raise MeasureError(f"{name}: the filtered gate ends at {gate:.3g} V, not charged")
    settled = settling_time(middles[full], swings[full], final)
    risen = ready[(ready > release) & (ready < stop)]
    if len(risen) != 1:
        raise MeasureError(f"{name}: READY rises {len(risen)} times after the release at {release * 1e9:.4g} ns, "
                           "once expected")
    dip = swings[(middles > cause) & (middles < settled)]
    if len(dip) == 0:
        raise MeasureError(f"{name}: no swing recorded between PD rising and settling")
    settle_ns = (settled - release) * 1e9
    ready_ns = (risen[0] - release) * 1e9
    figures = {f"{name}_settle_ns": settle_ns, f"{name}_ready_ns": ready_ns,
               f"{name}_ready_after_settle_ns": ready_ns - settle_ns, f"{name}_dip_pct": 100 * np.min(dip) / final,
               f"{name}_gate_pct": 100 * np.interp(release, data["time"], data["gate"]) / gate}
    return final, figures


def pd_pulse(folder):
    data = read_table(folder / "pd_pulse.txt", ["time", "tank", "pd", "ready", "fast", "clk", "gate"])
    time, end = data["time"], data["time"][-1]
    level = 0.5 * np.max(data["pd"])
    rises = {name: crossings(time, data[name], level, "rise") for name in ("pd", "ready", "fast", "clk")}
    falls = {name: crossings(time, data[name], level, "fall") for name in ("pd", "ready")}

    # PD starts high, so three falls and two rises alternate
    if len(falls["pd"]) != 3 or len(rises["pd"]) != 2:
        raise MeasureError(f"PD falls {len(falls['pd'])} and rises {len(rises['pd'])} times, 3 and 2 expected")
    first, charge_release, pulse_release = falls["pd"]
    charge_pd, pulse_pd = rises["pd"]
    if np.interp(charge_pd, time, data["fast"]) < level:
        raise MeasureError(f"FAST is already low when PD rises at {charge_pd * 1e9:.4g} ns, not in the fast charge")
    inside = rises["clk"][(rises["clk"] >= pulse_pd) & (rises["clk"] <= pulse_release)]
    if len(inside):
        raise MeasureError(f"a rising clock edge at {inside[0] * 1e9:.4g} ns lies inside the PD pulse")

    # READY low and FAST high at once on the pulse
    if len(rises["ready"]) != 2 or len(falls["ready"]) != 1:
        raise MeasureError(f"READY rises {len(rises['ready'])} and falls {len(falls['ready'])} times, 2 and 1 expected")
    low = falls["ready"][0]
    if not pulse_pd <= low <= pulse_release:
        raise MeasureError(f"READY falls at {low * 1e9:.4g} ns, outside the PD pulse")
    high = rises["fast"][(rises["fast"] >= pulse_pd) & (rises["fast"] <= pulse_release)]
    if len(high) != 1:
        raise MeasureError(f"FAST rises {len(high)} times inside the PD pulse, once expected")

    # the tank noise in power-down sets the floor that a carrier must clear, as in the wake bench
    middles, swings = window_envelope(time, data["tank"], WAKE_WINDOW)
    before = swings[middles + 0.5 * WAKE_WINDOW <= first]
    if len(before) == 0:
        raise MeasureError("no tank swing recorded before the first PD release")
    floor = max(CARRIER_FLOOR, 20 * np.median(before))
    charge_final, charge = restart("charge", data, middles, swings, charge_pd, charge_release, pulse_pd, rises["ready"])
    pulse_final, pulse = restart("pulse", data, middles, swings, pulse_pd, pulse_release, end, rises["ready"])
    if min(charge_final, pulse_final) < floor:
        raise MeasureError(f"no carrier after a restart: final swings {charge_final:.3g} and {pulse_final:.3g} V, "
                           f"at least {floor:.3g} V expected")

    for name, value in {**charge, **pulse}.items():
        show(name, value)
    show("pulse_ready_low_ns", (low - pulse_pd) * 1e9)
    show("pulse_fast_high_ns", (high[0] - pulse_pd) * 1e9)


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


def spectrum_at(frequencies, density, at, what):
    """A noise density at one frequency, interpolated on log scales."""
    if not frequencies[0] <= at <= frequencies[-1]:
        raise MeasureError(f"{what}: sweep {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz misses {at:.4g} Hz")
    if np.any(density <= 0):
        raise MeasureError(f"{what}: noise spectrum is not positive")
    return float(np.exp(np.interp(np.log(at), np.log(frequencies), np.log(density))))


def carrier_slope(low, high, start, label):
    """Carrier, its shift per ampere of the macro's own tail current and that current, from two runs
    a reference step apart, each a table of time, tank and tail. The tail current carries a large
    ripple at twice the carrier, so it is averaged over whole cycles. Both runs must hold a steady
    carrier in the window, since a dying ring also has zero crossings."""
    for name, run in (("at the bias", low), ("with the step", high)):
        middles, swings = envelope(run["time"], run["tank"])
        late = swings[middles >= start]
        if len(late) < 10 or np.min(late) < CARRIER_FLOOR or np.ptp(late) > 0.05 * np.mean(late):
            raise MeasureError(f"{label}: no steady carrier of at least {CARRIER_FLOOR} V peak to peak {name}")
    f_low = frequency(low["time"], low["tank"], start)
    shift = frequency(high["time"], high["tank"], start) - f_low
    tail = cycle_mean(low["time"], low["tail"], low["tank"], start)
    step = cycle_mean(high["time"], high["tail"], high["tank"], start) - tail
    if step <= 0:
        raise MeasureError(f"{label}: the reference step moves the tail by {step * 1e6:.3g} uA, a rise expected")
    return f_low, shift / step, tail


def replica_terms(folder):
    """From the replicas: the tail's noise current at 1 MHz, its noise current into the pair's sources
    around twice the carrier, and the pair's admittance at TAIL there."""
    terms = {}
    noise = read_table(folder / "fm_noise.txt", ["frequency", "noise"], min_rows=5)
    terms["i_n"] = spectrum_at(noise["frequency"], noise["noise"], FM_OFFSET, "fm_noise.txt")

    # The tail's short-circuit noise current divides between its own admittance and the pair's
    # sources, and only the part into the pair's conductance reaches the switching pair.
    far = read_table(folder / "fm_2f0.txt", ["frequency", "noise"], min_rows=5)
    pair = read_table(folder / "fm_pair.txt", ["frequency", "pair_g", "pair_c"], min_rows=5)
    tail = read_table(folder / "fm_tail.txt", ["frequency", "tail_g", "tail_c"], min_rows=5)
    if not (np.array_equal(far["frequency"], pair["frequency"]) and np.array_equal(far["frequency"], tail["frequency"])):
        raise MeasureError("fm_2f0.txt, fm_pair.txt and fm_tail.txt: the sweeps have different frequencies")
    if np.any(far["noise"] <= 0):
        raise MeasureError("fm_2f0.txt: noise spectrum is not positive")
    if np.any(pair["pair_g"] <= 0) or np.any(pair["pair_c"] <= 0):
        raise MeasureError("fm_pair.txt: the pair's conductance and capacitance at TAIL must be positive")
    omega = 2 * np.pi * far["frequency"]
    total = np.hypot(pair["pair_g"] + tail["tail_g"], omega * (pair["pair_c"] + tail["tail_c"]))
    terms["far"] = (far["frequency"], far["noise"] * pair["pair_g"] / total)
    middle = len(omega) // 2
    terms["pair_g"], terms["pair_c"] = float(pair["pair_g"][middle]), float(pair["pair_c"][middle])
    terms["tail_c"] = float(tail["tail_c"][middle])
    return terms


def tail_fm_terms(folder):
    """The tail's part of the phase noise, from the files of the tail FM deck: at each code of
    FM_CODES the carrier and its shift per ampere of tail current for a 2% step of the reference,
    and the replicas' terms."""
    terms = replica_terms(folder)
    terms.update({"carrier": {}, "slope": {}, "tail": {}})
    for code in FM_CODES:
        low = read_table(folder / f"fm_{code}_low.txt", ["time", "tank", "tail"])
        high = read_table(folder / f"fm_{code}_high.txt", ["time", "tank", "tail"])
        start = low["time"][-1] - FM_WINDOW
        terms["carrier"][code], terms["slope"][code], terms["tail"][code] = carrier_slope(low, high, start, f"code {code}")
    return terms


def fm_dbc(slope, current, offset=FM_OFFSET):
    """Narrowband FM: a noise current moves the carrier by slope * current per rtHz."""
    return 20 * np.log10(abs(slope) * current / (np.sqrt(2) * offset))


def tail_fm(folder):
    terms = tail_fm_terms(folder)
    fm = {code: fm_dbc(slope, terms["i_n"]) for code, slope in terms["slope"].items()}
    far = {code: spectrum_at(*terms["far"], 2 * terms["carrier"][code], "fm_2f0.txt") for code in FM_CODES}
    show("fm_1m_dbc", largest(fm.values(), "FM term"))
    for code in FM_CODES:
        show(f"k_i_code{code}_mhz_per_ma", terms["slope"][code] / 1e9)
    show("i_n_pa", terms["i_n"] * 1e12)
    show("i_n_2f0_pa", largest(far.values(), "noise at 2 f0") * 1e12)
    show("pair_g_ms", terms["pair_g"] * 1e3)
    show("pair_c_ff", terms["pair_c"] * 1e15)
    show("tail_c_ff", terms["tail_c"] * 1e15)
    show("tail_ma", terms["tail"][4] * 1e3)


BENCHES = {"kick": kick, "tune": tune, "wake": wake, "pd_pulse": pd_pulse, "push": push, "startup": startup,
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
