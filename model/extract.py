#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from the macro at one corner, and the model against the transistors."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.post import FM_CODES, carrier_slope, replica_terms, spectrum_at  # noqa: E402
from meas.wave import MeasureError, constants, crossings, envelope, frequency, read_table, time_mean  # noqa: E402

BOLTZMANN = 1.380649e-23
CODES = 8
FIT_CODES = (0, 7)
OFFSET_HZ = 1e6
KICK_V = 0.2
FIT_NS = 25.0
FIT_WINDOW_NS = 12.0
STEP_SETTLE_NS = 10.0
CHARGE_LEVEL = 0.9
MODEL_SETTLE_NS = 20.0
# a typical LDO's noise on VDD at 1 MHz
SUPPLY_NOISE_V = 20e-9
# the switching pair turns the tail's noise at twice the carrier into phase noise with this weight
PAIR_CONVERSION = 4 / 9


# decks

def macro_text(coil=True):
    """vco_macro from spice/, reaching the cells that signoff supplies; without the coil for the bias run."""
    lines = []
    for line in (ROOT / "spice" / "vco_macro.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            continue
        if line.startswith("Xcoil") and not coil:
            # the coil's DC resistance per half, so that the tank stays still
            lines += ["Rtp TP CT 5.5", "Rtn TN CT 5.5"]
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def wrapper(title, body, parameters, macro, options=None, header=None, netlist=None):
    """A deck around one of the bench's deck files: the corner, the cells, the macro and the case's values.

    The case's values come after bench/constants.inc, so a value given again there (tran_step in the
    step study) replaces the shared one."""
    lines = [f"* {title}",
             f".include {header or os.environ['SIGNOFF_HEADER']}",
             f".include {netlist or os.environ['SIGNOFF_NETLIST']}"]
    if options:
        lines.append(f".options {options}")
    lines += [f".include {macro}", f".include {ROOT / 'bench' / 'constants.inc'}"]
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value:.9g}" if isinstance(value, float) else f"{name}={value}"
                                           for name, value in parameters.items()))
    lines += [f".include {ROOT / 'bench' / body}", ".end", ""]
    return "\n".join(lines)


def code_bits(code):
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def fit_cases(code):
    """The fit transients of a code: name, supply step and reference step."""
    cases = [("low", 0.0, 0.0)]
    if code in FIT_CODES:
        cases.append(("high", "{push_volts}", 0.0))
    if code in FM_CODES:
        cases.append(("ref", 0.0, "{fm_ref_step}"))
    return cases


def decks(folder, compare):
    """Every deck of the bench, each to run in its own folder, by name."""
    macro, still = folder / "macro.spice", folder / "macro_still.spice"
    macro.write_text(macro_text())
    still.write_text(macro_text(coil=False))
    made = {}
    for code in range(CODES):
        b0, b1, b2 = code_bits(code)
        made[f"ac_{code}"] = wrapper(f"model: tank admittance and noise at code {code}", "model_ac.sp",
                                     {"b0": b0, "b1": b1, "b2": b2}, macro)
    # one transient per code and case: at the bias, 50 mV more supply (fit codes) and 2% more reference (FM codes)
    for code in sorted(set(FIT_CODES) | set(FM_CODES)):
        b0, b1, b2 = code_bits(code)
        for name, supply_step, ref_step in fit_cases(code):
            made[f"fit_{code}_{name}"] = wrapper(
                f"model: large-signal frequency at code {code}, {name}", "model_fit.sp",
                {"b0": b0, "b1": b1, "b2": b2, "supply_step": supply_step, "ref_step": ref_step, "kick": KICK_V,
                 "fit_ns": FIT_NS}, macro)
    made["bias"] = wrapper("model: power-down current and the charge of the bias", "model_bias.sp", {}, still)
    made["tail_replica"] = wrapper("model: the tail's noise and the pair's admittance", "model_tail.sp", {}, macro)
    if compare:
        made["step"] = wrapper("model: every code in turn", "model_step.sp", {}, macro)
    return made


def job_count():
    """The cores that signoff gives the command, which it passes as OMP_NUM_THREADS."""
    value = os.environ.get("OMP_NUM_THREADS", "")
    if not re.fullmatch(r"[1-9]\d*", value):
        raise MeasureError(f"OMP_NUM_THREADS is {value!r}, not a core count; run the bench under signoff")
    return int(value)


def failed(log, status):
    if status != 0:
        return True
    return any(re.match(r"\s*(error|Error|ERROR)\b", line) or "simulation(s) aborted" in line
               for line in log.read_text(errors="replace").splitlines())


def run_decks(folder, made, jobs):
    """Runs each deck in its own folder, at most jobs at once, one ngspice thread each, and fails if any failed."""
    waiting = list(made.items())
    running, failures = [], []
    while waiting or running:
        while waiting and len(running) < jobs:
            name, text = waiting.pop(0)
            place = folder / name
            place.mkdir(exist_ok=True)
            (place / "deck.sp").write_text(text)
            log = place / "deck.log"
            with open(log, "w") as output:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=place, stdout=output,
                                           stderr=subprocess.STDOUT)
            running.append((name, log, process))
        pid, status, usage = os.wait4(-1, 0)
        for entry in running:
            name, log, process = entry
            if process.pid == pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                running.remove(entry)
                print(f"deck {name}: {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
                if failed(log, process.returncode):
                    failures.append(f"ngspice failed on {name} (exit {process.returncode}), see {log}")
                break
    if failures:
        raise MeasureError("; ".join(failures))


# figures from the waveforms

def resonance(frequencies, admittance_re, admittance_im, idle_re):
    """Resonant frequency, tank capacitance, tank loss and pair conductance from the two .ac runs.

    The susceptance B = wC - 1/(wL) rises through zero at the resonance, where dB/dw = 2C."""
    edges = crossings(frequencies, admittance_im)
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} resonances in the sweep, one expected")
    f0 = edges[0]
    slope = np.gradient(admittance_im, 2 * np.pi * frequencies)
    capacitance = np.interp(f0, frequencies, slope) / 2
    loss = np.interp(f0, frequencies, idle_re)
    if capacitance <= 0 or loss <= 0:
        raise MeasureError(f"capacitance {capacitance:.3g} F and loss {loss:.3g} S: not a passive tank")
    pair = loss - np.interp(f0, frequencies, admittance_re)
    return f0, capacitance, loss, pair


def noise_factor(frequencies, current, f0, loss, temp_c):
    """Noise current at the resonance over the tank loss's own 4kTG."""
    if np.any(current <= 0):
        raise MeasureError("noise spectrum is not positive")
    density = np.interp(f0, frequencies, current) ** 2
    return density / (4 * BOLTZMANN * (temp_c + 273.15) * loss)


def large_signal(time, tank, start):
    """Frequency and peak differential amplitude after the start-up."""
    middles, swings = envelope(time, tank)
    late = swings[middles >= start]
    if len(late) < 10:
        raise MeasureError("too few cycles after the start-up")
    if np.ptp(late) > 0.05 * np.mean(late):
        raise MeasureError(f"swing still moves by {np.ptp(late) / np.mean(late):.1%} in the fit window")
    return frequency(time, tank, start), np.mean(late) / 2


def charge_time(time, tail, release):
    """Time from the release until the tail current is within 10% of its final value."""
    final = time_mean(time, tail, time[-1] - 50e-9)
    if final <= 0:
        raise MeasureError(f"tail current {final:.3g} A after the release, not positive")
    after = time > release
    below = np.nonzero(after & (tail < CHARGE_LEVEL * final))[0]
    if len(below) == 0:
        raise MeasureError("the tail current is already within 10% at the release")
    last = below[-1]
    if last == len(time) - 1:
        raise MeasureError("the tail current never reaches 90% of its final value")
    return time[last + 1] - release


def tail_factor(frequencies, density, f0, loss, temp_c):
    """Noise factor of the tail's noise current at twice the carrier, as the switching pair converts it."""
    current = spectrum_at(frequencies, density, 2 * f0, "tail noise at 2 f0")
    return PAIR_CONVERSION * current ** 2 / (4 * BOLTZMANN * (temp_c + 273.15) * loss)


def per_code(slopes):
    """Carrier shift per tail current at every code, linear between the measured codes."""
    measured = sorted(slopes)
    return {code: float(np.interp(code, measured, [slopes[known] for known in measured])) for code in range(CODES)}


def two_point(values):
    """Value at code 0 and step per code from the two fit codes; the other codes are predictions."""
    first, last = values[FIT_CODES[0]], values[FIT_CODES[1]]
    step = (last - first) / (FIT_CODES[1] - FIT_CODES[0])
    return first - FIT_CODES[0] * step, step


# the model in Icarus

def model_top(parameters):
    overrides = ",\n".join(f"      .{name}({value:.9g})" for name, value in parameters.items())
    return f"""// generated by model/extract.py: the model at one corner, every code in turn
`timescale 1ns / 1fs
module model_run;
  logic pd = 1'b1;
  logic [2:0] code = 3'd0;
  real freq, amplitude, idd, pn, pn_total, released, first_edge, last_edge;
  logic settled, clock;
  integer edges;

  vco_model #(
{overrides}
  ) model (
      .pd(pd), .code(code), .vdd({parameters['VddNominal']:.6g}), .iref({parameters['IrefNominal']:.6g}),
      .freq_hz(freq), .amplitude_v(amplitude), .idd_a(idd), .pn_1m_dbc(pn),
      .pn_total_1m_dbc(pn_total), .settled(settled), .clk_out(clock)
  );

  always @(posedge clock) begin
    if (edges == 0) first_edge = $realtime;
    last_edge = $realtime;
    edges = edges + 1;
  end

  initial begin
    #10 $display("idd_off %.9g", idd);
    for (int value = 0; value < 8; value++) begin
      pd = 1'b1;
      code = value;
      #10 pd = 1'b0;
      released = $realtime;
      wait (settled);
      $display("wake %0d %.9g", value, ($realtime - released) * 1.0e-9);
      edges = 0;
      #{MODEL_SETTLE_NS:g};
      $display("code %0d %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g", value, freq, amplitude, idd, pn,
               pn_total, (edges - 1) / ((last_edge - first_edge) * 1.0e-9), model.leeson_tank,
               model.leeson_tail, model.tail_fm, model.supply_fm);
    end
    $finish;
  end
endmodule
"""


def run_model(folder, parameters):
    folder = folder.resolve()
    top = folder / "model_run.sv"
    top.write_text(model_top(parameters))
    binary = folder / "model_run.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "vco_model.sv"),
                               str(top)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed on the model: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "model_run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasureError(f"the model's run failed, see {folder / 'model_run.log'}")
    codes, wake = {}, {}
    for line in ran.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "code":
            codes[int(fields[1])] = [float(field) for field in fields[2:]]
        elif fields and fields[0] == "wake":
            wake[int(fields[1])] = float(fields[2])
    if sorted(codes) != list(range(CODES)) or sorted(wake) != list(range(CODES)):
        raise MeasureError(f"the model printed {len(codes)} codes and {len(wake)} wake-up times, 8 each expected")
    return codes, wake


# the bench

def show(name, value):
    print(f"{name} = {value:.6g}")


def dbc(power):
    return 10 * np.log10(power)


def measure(folder, corner, vdd, temp_c, compare, jobs):
    run_decks(folder, decks(folder, compare), jobs)

    # tank at every code
    bias = read_table(folder / "ac_0" / "op.txt", ["iref", "tail"], min_rows=1)
    iref, tail = float(bias["iref"][0]), float(bias["tail"][0])
    if iref <= 0 or tail <= 0:
        raise MeasureError(f"reference {iref:.3g} A and tail {tail:.3g} A at the operating point")
    terms = replica_terms(folder / "tail_replica")
    tank = {}
    for code in range(CODES):
        place = folder / f"ac_{code}"
        biased = read_table(place / "ac_on.txt", ["frequency", "tank_re", "tank_im"], min_rows=5)
        idle = read_table(place / "ac_off.txt", ["frequency", "tank_re"], min_rows=5)
        noise = read_table(place / "noise_on.txt", ["frequency", "current"], min_rows=5)
        if not (np.array_equal(biased["frequency"], idle["frequency"])
                and np.array_equal(biased["frequency"], noise["frequency"])):
            raise MeasureError(f"code {code}: the sweeps have different frequencies")
        f0, capacitance, loss, pair = resonance(biased["frequency"], biased["tank_re"], biased["tank_im"],
                                                idle["tank_re"])
        tank[code] = {"f0": f0, "c": capacitance, "loss": loss, "pair": pair,
                      "noise": noise_factor(noise["frequency"], noise["current"], f0, loss, temp_c),
                      "tail": tail_factor(*terms["far"], f0, loss, temp_c),
                      "q": 2 * np.pi * f0 * capacitance / loss}

    # large-signal frequency, swing and supply current per case, and the carrier's shift per tail current
    fits, waves = {}, {}
    for code in sorted(set(FIT_CODES) | set(FM_CODES)):
        fits[code], waves[code] = {}, {}
        for name, _, _ in fit_cases(code):
            data = read_table(folder / f"fit_{code}_{name}" / "fit.txt", ["time", "tank", "supply", "tail"])
            start = data["time"][-1] - FIT_WINDOW_NS * 1e-9
            f, amplitude = large_signal(data["time"], data["tank"], start)
            fits[code][name] = (f, amplitude, time_mean(data["time"], data["supply"], start))
            waves[code][name] = data
    terms["slope"] = {}
    for code in FM_CODES:
        start = waves[code]["low"]["time"][-1] - FIT_WINDOW_NS * 1e-9
        _, terms["slope"][code], _ = carrier_slope(waves[code]["low"], waves[code]["ref"], start, f"code {code}")

    # power-down current and the charge of the bias
    data = read_table(folder / "bias" / "bias.txt", ["time", "supply", "tail"])
    release = 100e-9
    idd_off = time_mean(data["time"], data["supply"], 50e-9, release)
    charge = charge_time(data["time"], data["tail"], release)

    # the model's parameters: L from the susceptance, C per code from L and the resonance
    push_volts = constants()["push_volts"]
    inductance = np.mean([1 / ((2 * np.pi * tank[code]["f0"]) ** 2 * tank[code]["c"]) for code in FIT_CODES])
    small = {code: 1 / ((2 * np.pi * tank[code]["f0"]) ** 2 * inductance) for code in range(CODES)}
    swing = {code: 1 / ((2 * np.pi * fits[code]["low"][0]) ** 2 * inductance) - small[code] for code in FIT_CODES}
    cap0, cap_step = two_point(small)
    swing0, swing_step = two_point(swing)
    loss0, loss_step = two_point({code: tank[code]["loss"] for code in range(CODES)})
    noise0, noise_step = two_point({code: tank[code]["noise"] for code in range(CODES)})
    tail0, tail_step = two_point({code: tank[code]["tail"] for code in range(CODES)})
    amplitude0, amplitude_step = two_point({code: fits[code]["low"][1] for code in FIT_CODES})
    push0, push_step = two_point({code: (fits[code]["high"][0] - fits[code]["low"][0]) / push_volts
                                  for code in FIT_CODES})
    idd_on = np.mean([fits[code]["low"][2] for code in FIT_CODES])
    slopes = per_code(terms["slope"])

    parameters = {
        "TempC": temp_c, "VddNominal": vdd, "IrefNominal": iref,
        "InductanceH": inductance, "CapCode0F": cap0, "CapStepF": -cap_step,
        "CapSwingF": swing0, "CapSwingStepF": swing_step,
        "LossCode0S": loss0, "LossStepS": loss_step, "NoiseCode0": noise0, "NoiseStep": noise_step,
        "PairS": min(tank[code]["pair"] for code in range(CODES)),
        "AmplitudeCode0V": amplitude0, "AmplitudeStepV": amplitude_step, "IddPerIref": idd_on / iref,
        "IddOffA": idd_off, "PushingHzPerV": push0, "PushingStepHzPerV": push_step, "ChargeS": charge,
        "TailFactorCode0": tail0, "TailFactorStep": tail_step,
        "TailHzPerA0": abs(slopes[0]), "TailHzPerA4": abs(slopes[4]), "TailHzPerA7": abs(slopes[7]),
        "TailNoiseA": terms["i_n"], "SupplyNoiseV": SUPPLY_NOISE_V,
    }
    with open(folder / "model_parameters.txt", "w") as output:
        output.write(f"# generated by model/extract.py at {corner}: fit codes {FIT_CODES[0]} and {FIT_CODES[1]}\n")
        for name, value in parameters.items():
            output.write(f"{name} {value:.9g}\n")

    model, wake = run_model(folder, parameters)
    for code in range(CODES):
        clock = model[code][5]
        if abs(clock - model[code][0]) > 0.002 * model[code][0]:
            raise MeasureError(f"code {code}: the model's clock runs at {clock:.6g} Hz, not {model[code][0]:.6g}")

    # Each phase-noise term is an estimate (no periodic noise analysis), at its worst code.
    show("pn_1m_dbc", max(model[code][3] for code in range(CODES)))
    show("pn_total_1m_dbc", max(model[code][4] for code in range(CODES)))
    show("pn_tank_est_1m_dbc", max(dbc(model[code][6]) for code in range(CODES)))
    show("pn_tail_2f0_est_1m_dbc", max(dbc(model[code][7]) for code in range(CODES)))
    show("pn_tail_fm_est_1m_dbc", max(dbc(model[code][8]) for code in range(CODES)))
    show("pn_supply_est_1m_dbc", max(dbc(model[code][9]) for code in range(CODES)))
    show("noise_factor", max(tank[code]["noise"] for code in range(CODES)))
    show("tail_factor", max(tank[code]["tail"] for code in range(CODES)))
    show("q_loaded", min(tank[code]["q"] for code in range(CODES)))
    show("swing_v", min(model[code][1] for code in range(CODES)))
    show("wake_ns", max(wake.values()) * 1e9)
    show("idd_ma", model[0][2] * 1e3)
    for code in FM_CODES:
        show(f"k_i_code{code}_mhz_per_ma", terms["slope"][code] / 1e9)
    show("i_n_pa", terms["i_n"] * 1e12)
    show("i_n_2f0_pa", max(spectrum_at(*terms["far"], 2 * tank[code]["f0"], "tail noise at 2 f0")
                           for code in range(CODES)) * 1e12)
    show("pair_g_ms", terms["pair_g"] * 1e3)
    show("pair_c_ff", terms["pair_c"] * 1e15)
    show("k_vdd_code0_mhz_per_v", push0 / 1e6)
    show("k_vdd_code7_mhz_per_v", (push0 + 7 * push_step) / 1e6)
    for code in range(CODES):
        print(f"code {code}: .ac {tank[code]['f0'] / 1e9:.4f} GHz, Q_L {tank[code]['q']:.2f}, "
              f"F {tank[code]['noise']:.2f} + {tank[code]['tail']:.2f} (2 f0), model {model[code][0] / 1e9:.4f} GHz, "
              f"{model[code][1]:.3f} V, Leeson {model[code][3]:.1f}, tank {dbc(model[code][6]):.1f}, "
              f"2 f0 {dbc(model[code][7]):.1f}, tail FM {dbc(model[code][8]):.1f}, "
              f"supply {dbc(model[code][9]):.1f}, total {model[code][4]:.1f} dBc/Hz "
              f"({'fit' if code in FIT_CODES else 'predicted'})")

    if compare:
        data = read_table(folder / "step" / "step.txt", ["time", "tank"])
        code_ns = constants()["code_ns"]
        errors = []
        for code in range(CODES):
            start, stop = (code * code_ns + STEP_SETTLE_NS) * 1e-9, (code + 1) * code_ns * 1e-9
            transistors = frequency(data["time"], data["tank"], start, stop)
            error = 100 * (model[code][0] - transistors) / transistors
            errors.append(abs(error))
            print(f"code {code}: transistors {transistors / 1e9:.4f} GHz, model {model[code][0] / 1e9:.4f} GHz, "
                  f"error {error:+.2f}% ({'fit' if code in FIT_CODES else 'predicted'})")
        show("f_err_pct", max(errors))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare", choices=("typ", "always", "never"), default="typ",
                        help="run the stepping transient at typ only (default), at every corner, or never")
    arguments = parser.parse_args()
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"error: model: {', '.join(missing)} not set; run it as signoff's model bench", file=sys.stderr)
        return 2
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        vdd, temp_c = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        print("error: model: SIGNOFF_VDD or SIGNOFF_TEMP is not a number", file=sys.stderr)
        return 2
    compare = arguments.compare == "always" or (arguments.compare == "typ" and corner == "typ")
    try:
        measure(Path(os.environ["SIGNOFF_DIR"]), corner, vdd, temp_c, compare, job_count())
    except MeasureError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
