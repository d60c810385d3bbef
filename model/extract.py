#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from the macro at one corner, and the model against the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.post import tail_fm_terms  # noqa: E402
from meas.wave import MeasureError, crossings, envelope, frequency, read_table, window  # noqa: E402

BOLTZMANN = 1.380649e-23
CODES = 8
FIT_CODES = (0, 7)
OFFSET_HZ = 1e6
PUSH_VOLTS = 0.05
SWEEP = (3e9, 9e9, 601)
KICK_V = 0.2
FIT_NS = 25.0
FIT_WINDOW_NS = 12.0
STEP_NS = 22.0
STEP_SETTLE_NS = 10.0
CHARGE_LEVEL = 0.9
MODEL_SETTLE_NS = 20.0


# decks

def macro_subckt(coil=True):
    """vco_macro from spice/, reaching the cells that signoff supplies; without the coil for the bias run."""
    lines = []
    for line in (ROOT / "spice" / "vco_macro.spice").read_text().splitlines():
        if line.lower().startswith(".include"):
            continue
        if line.startswith("Xcoil"):
            # centre-tap meter, so that the tail current is read at the coil
            lines.append("Vtap VDD CT 0")
            if coil:
                lines.append("Xcoil TP TN CT VSS coil_sym")
            else:
                lines.append("Rtp TP CT 5.5")
                lines.append("Rtn TN CT 5.5")
            continue
        lines.append(line)
    return "\n".join(lines)


def prologue(title, coil=True):
    return "\n".join([
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        macro_subckt(coil),
        f".include {ROOT / 'bench' / 'drive.inc'}",
        "",
    ])


def code_bits(code):
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def ac_deck():
    """.ac with the pair biased and with the reference nearly off, and .noise biased, at every code."""
    start, stop, points = SWEEP
    lines = [prologue("model: tank admittance and noise at every code"),
             f".include {ROOT / 'bench' / 'pins.inc'}",
             ".param pd_start=0 t_on=1u fast=0 b0=0 b1=0 b2=0",
             "Vpin iref iref_pin 0",
             "Xmacro vdd 0 iref_pin pd fast b0 b1 b2 outp outn vco_macro",
             "Itank xmacro.tn xmacro.tp dc 0 ac 1",
             "* KLU gives wrong .noise",
             ".options sparse",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=10",
             "op",
             "let iref = i(vpin)",
             "let tail = i(v.xmacro.vtap)",
             "wrdata op.txt iref tail"]
    for code in range(CODES):
        b0, b1, b2 = code_bits(code)
        lines += [f"alterparam b0 = {b0}", f"alterparam b1 = {b1}", f"alterparam b2 = {b2}",
                  "alterparam generator_ref = 10u",
                  "reset",
                  f"ac lin {points} {start:g} {stop:g}",
                  "let tank = 1 / (v(xmacro.tp) - v(xmacro.tn))",
                  "let tank_re = real(tank)",
                  "let tank_im = imag(tank)",
                  f"wrdata ac_on_{code}.txt tank_re tank_im",
                  f"noise v(xmacro.tp, xmacro.tn) itank lin {points} {start:g} {stop:g}",
                  "setplot previous",
                  "let current = inoise_spectrum",
                  f"wrdata noise_on_{code}.txt current",
                  # 1 nA, as in the startup bench: no current at all has no operating point when cold
                  "alterparam generator_ref = 1n",
                  "reset",
                  f"ac lin {points} {start:g} {stop:g}",
                  "let tank = 1 / (v(xmacro.tp) - v(xmacro.tn))",
                  "let tank_re = real(tank)",
                  f"wrdata ac_off_{code}.txt tank_re"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def start_lines(kick):
    """Operating point first, then the transient from it with a differential kick on the tank."""
    return ["reset", "op",
            "let tp_bias = v(xmacro.tp)", "let tn_bias = v(xmacro.tn)",
            "alterparam tp_start = $&tp_bias", "alterparam tn_start = $&tn_bias",
            f"alterparam kick = {kick}", "reset"]


def fit_deck(vdd, code, name):
    """A transient at one fit code, at the corner's supply (low) or 50 mV above (high), from a 200 mV kick."""
    b0, b1, b2 = code_bits(code)
    supply = vdd + (PUSH_VOLTS if name == "high" else 0.0)
    lines = [prologue(f"model: large-signal frequency at code {code}, supply {name}"),
             f".include {ROOT / 'bench' / 'pins.inc'}",
             f".param pd_start=0 t_on=1u fast=0 b0={b0} b1={b1} b2={b2}",
             ".param tp_start={vdd} tn_start={vdd} kick=0",
             "Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro",
             ".ic v(xmacro.tp)={tp_start+kick/2} v(xmacro.tn)={tn_start-kick/2}",
             ".save v(xmacro.tp) v(xmacro.tn) i(vsup)",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"alterparam vdd = {supply:.4f}"]
    lines += start_lines(KICK_V)
    lines += [f"tran 3.5p {FIT_NS:g}n 0 3.5p",
              "let tank = v(xmacro.tp) - v(xmacro.tn)",
              "let supply = -i(vsup)",
              f"wrdata fit_{code}_{name}.txt tank supply",
              ".endc", ".end", ""]
    return "\n".join(lines)


def step_deck():
    """One transient through every code, 22 ns each, as the transistors' answer to the model."""
    b0 = f"pulse(0 {{vdd}} {STEP_NS:g}n 100p 100p {STEP_NS - 0.1:g}n {2 * STEP_NS:g}n)"
    b1 = f"pulse(0 {{vdd}} {2 * STEP_NS:g}n 100p 100p {2 * STEP_NS - 0.1:g}n {4 * STEP_NS:g}n)"
    b2 = f"pulse(0 {{vdd}} {4 * STEP_NS:g}n 100p 100p {4 * STEP_NS - 0.1:g}n {8 * STEP_NS:g}n)"
    lines = [prologue("model: every code in turn"),
             ".param pd_start=0 t_on=1u",
             ".param tp_start={vdd} tn_start={vdd} kick=0",
             "Vfast fast_drive 0 0", "Rfast fast_drive fast 1k",
             f"Vb0 b0_drive 0 {b0}", "Rb0 b0_drive b0 1k",
             f"Vb1 b1_drive 0 {b1}", "Rb1 b1_drive b1 1k",
             f"Vb2 b2_drive 0 {b2}", "Rb2 b2_drive b2 1k",
             "Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro",
             ".ic v(xmacro.tp)={tp_start+kick/2} v(xmacro.tn)={tn_start-kick/2}",
             ".save v(xmacro.tp) v(xmacro.tn)",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    lines += start_lines(1e-3)
    lines += [f"tran 3.5p {CODES * STEP_NS:g}n 0 3.5p",
              "let tank = v(xmacro.tp) - v(xmacro.tn)",
              "wrdata step.txt tank",
              ".endc", ".end", ""]
    return "\n".join(lines)


def bias_deck():
    """PD current, then the charge of the tail's gates after PD falls with FAST high, the coil replaced
    by its DC resistance so that the tank stays still."""
    lines = [prologue("model: power-down current and the charge of the bias", coil=False),
             f".include {ROOT / 'bench' / 'pins.inc'}",
             ".param pd_start=1 t_on=100n fast=1 b0=0 b1=0 b2=1",
             "Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro",
             ".save i(vsup) i(v.xmacro.vtap)",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "tran 100p 400n 0 100p",
             "let supply = -i(vsup)",
             "let tail = i(v.xmacro.vtap)",
             "wrdata bias.txt supply tail",
             ".endc", ".end", ""]
    return "\n".join(lines)


def tail_decks():
    """The tail FM bench, reaching the cells that signoff supplies, as two decks that run side by side:
    the transient at the bias with the .noise run, and the transient with 2% more reference."""
    text = (ROOT / "bench" / "tail_fm.sp").read_text()
    lines = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1) == "spice/vco_macro.spice":
            lines.append(prologue("model: tail FM").rstrip())
        elif match and match.group(1) == "bench/drive.inc":
            continue
        elif match:
            lines.append(f".include {ROOT / match.group(1)}")
        else:
            lines.append(line)

    def anchor(test, what):
        found = [index for index, line in enumerate(lines) if test(line)]
        if len(found) != 1:
            raise MeasureError(f"bench/tail_fm.sp: {len(found)} lines of {what}, one expected")
        return found[0]

    starts = [index for index, line in enumerate(lines) if line.startswith(".include") and line.endswith("start_op.inc")]
    if len(starts) != 2:
        raise MeasureError(f"bench/tail_fm.sp: {len(starts)} transient starts, two expected")
    step = anchor(lambda line: line.startswith("* 2% more reference"), "the reference step")
    noise = anchor(lambda line: line.startswith("* noise of the replica"), "the noise run")
    end = anchor(lambda line: line.strip() == ".endc", ".endc")
    if not starts[0] < step < starts[1] < noise < end:
        raise MeasureError("bench/tail_fm.sp: its parts are not in the order bias, step, noise")
    low = lines[:step] + lines[noise:]
    high = lines[:starts[0]] + lines[step:noise] + lines[end:]
    return "\n".join(low) + "\n", "\n".join(high) + "\n"


def run_decks(folder, decks):
    """Runs the decks side by side, one ngspice thread each, and fails if any of them failed."""
    running = []
    for name, text in decks.items():
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log = folder / f"{name}.log"
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT)
        running.append((deck, log, process))
    failures = []
    for deck, log, process in running:
        status = process.wait()
        failed = status != 0
        for line in log.read_text(errors="replace").splitlines():
            if re.match(r"\s*(error|Error|ERROR)\b", line) or "simulation(s) aborted" in line:
                failed = True
        if failed:
            failures.append(f"ngspice failed on {deck.name} (exit {status}), see {log}")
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
    final = np.mean(window(time, tail, time[-1] - 50e-9)[1])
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
      $display("code %0d %.9g %.9g %.9g %.9g %.9g %.9g", value, freq, amplitude, idd, pn, pn_total,
               (edges - 1) / ((last_edge - first_edge) * 1.0e-9));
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


def measure(folder, corner, vdd, temp_c, compare):
    # every deck at once: they share no results
    decks = {"ac": ac_deck(), "bias": bias_deck()}
    for code in FIT_CODES:
        for name in ("low", "high"):
            decks[f"fit_{code}_{name}"] = fit_deck(vdd, code, name)
    decks["tail_fm_low"], decks["tail_fm_high"] = tail_decks()
    if compare:
        decks["step"] = step_deck()
    run_decks(folder, decks)

    # tank at every code
    bias = read_table(folder / "op.txt", ["iref", "tail"], min_rows=1)
    iref, tail = float(bias["iref"][0]), float(bias["tail"][0])
    if iref <= 0 or tail <= 0:
        raise MeasureError(f"reference {iref:.3g} A and tail {tail:.3g} A at the operating point")
    tank = {}
    for code in range(CODES):
        biased = read_table(folder / f"ac_on_{code}.txt", ["frequency", "tank_re", "tank_im"], min_rows=5)
        idle = read_table(folder / f"ac_off_{code}.txt", ["frequency", "tank_re"], min_rows=5)
        noise = read_table(folder / f"noise_on_{code}.txt", ["frequency", "current"], min_rows=5)
        if not (np.array_equal(biased["frequency"], idle["frequency"])
                and np.array_equal(biased["frequency"], noise["frequency"])):
            raise MeasureError(f"code {code}: the sweeps have different frequencies")
        f0, capacitance, loss, pair = resonance(biased["frequency"], biased["tank_re"], biased["tank_im"],
                                                idle["tank_re"])
        factor = noise_factor(noise["frequency"], noise["current"], f0, loss, temp_c)
        tank[code] = {"f0": f0, "c": capacitance, "loss": loss, "pair": pair, "noise": factor,
                      "q": 2 * np.pi * f0 * capacitance / loss}

    # large-signal frequency and swing at the fit codes
    fits = {}
    for code in FIT_CODES:
        fits[code] = {}
        for name in ("low", "high"):
            data = read_table(folder / f"fit_{code}_{name}.txt", ["time", "tank", "supply"])
            start = data["time"][-1] - FIT_WINDOW_NS * 1e-9
            f, amplitude = large_signal(data["time"], data["tank"], start)
            supply = np.mean(window(data["time"], data["supply"], start)[1])
            fits[code][name] = (f, amplitude, supply)

    # power-down current and the charge of the bias
    data = read_table(folder / "bias.txt", ["time", "supply", "tail"])
    release = 100e-9
    idd_off = np.mean(window(data["time"], data["supply"], 50e-9, release)[1])
    charge = charge_time(data["time"], data["tail"], release)

    # tail FM
    slope, noise_current, _ = tail_fm_terms(folder)

    # the model's parameters: L from the susceptance, C per code from L and the resonance
    inductance = np.mean([1 / ((2 * np.pi * tank[code]["f0"]) ** 2 * tank[code]["c"]) for code in FIT_CODES])
    small = {code: 1 / ((2 * np.pi * tank[code]["f0"]) ** 2 * inductance) for code in range(CODES)}
    swing = {code: 1 / ((2 * np.pi * fits[code]["low"][0]) ** 2 * inductance) - small[code] for code in FIT_CODES}
    cap0, cap_step = two_point(small)
    swing0, swing_step = two_point(swing)
    loss0, loss_step = two_point({code: tank[code]["loss"] for code in range(CODES)})
    noise0, noise_step = two_point({code: tank[code]["noise"] for code in range(CODES)})
    pushing = np.mean([(fits[code]["high"][0] - fits[code]["low"][0]) / PUSH_VOLTS for code in FIT_CODES])
    idd_on = np.mean([fits[code]["low"][2] for code in FIT_CODES])

    # Where the tail's current into the tank's loss asks for more than the transient reached, the
    # supply limits the swing; the limit is the larger swing of the two fit codes.
    limited = [fits[code]["low"][1] for code in FIT_CODES
               if fits[code]["low"][1] < 0.95 * (2 / np.pi) * tail / tank[code]["loss"]]
    swing_limit = max(limited) if limited else 10.0

    parameters = {
        "TempC": temp_c, "VddNominal": vdd, "IrefNominal": iref,
        "InductanceH": inductance, "CapCode0F": cap0, "CapStepF": -cap_step,
        "CapSwingF": swing0, "CapSwingStepF": swing_step,
        "LossCode0S": loss0, "LossStepS": loss_step, "NoiseCode0": noise0, "NoiseStep": noise_step,
        "PairS": min(tank[code]["pair"] for code in range(CODES)),
        "TailPerIref": tail / iref, "SwingLimitV": swing_limit, "IddPerIref": idd_on / iref,
        "IddOffA": idd_off, "PushingHzPerV": pushing, "ChargeS": charge,
        "TailHzPerA": abs(slope), "TailNoiseA": noise_current,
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

    # figures
    show("pn_1m_dbc", max(model[code][3] for code in range(CODES)))
    show("pn_total_1m_dbc", max(model[code][4] for code in range(CODES)))
    show("noise_factor", max(tank[code]["noise"] for code in range(CODES)))
    show("q_loaded", min(tank[code]["q"] for code in range(CODES)))
    show("swing_v", min(model[code][1] for code in range(CODES)))
    show("wake_ns", max(wake.values()) * 1e9)
    show("idd_ma", model[0][2] * 1e3)
    show("k_i_mhz_per_ma", slope / 1e9)
    show("i_n_pa", noise_current * 1e12)
    for code in range(CODES):
        print(f"code {code}: .ac {tank[code]['f0'] / 1e9:.4f} GHz, Q_L {tank[code]['q']:.2f}, "
              f"F {tank[code]['noise']:.2f}, model {model[code][0] / 1e9:.4f} GHz, "
              f"{model[code][3]:.1f} dBc/Hz ({'fit' if code in FIT_CODES else 'predicted'})")

    if compare:
        data = read_table(folder / "step.txt", ["time", "tank"])
        errors = []
        for code in range(CODES):
            start, stop = (code * STEP_NS + STEP_SETTLE_NS) * 1e-9, (code + 1) * STEP_NS * 1e-9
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
        measure(Path(os.environ["SIGNOFF_DIR"]), corner, vdd, temp_c, compare)
    except MeasureError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
