#!/usr/bin/env python3
"""Datasheet figures from a sign-off run: tuning, wake-up, coil Q and phase noise."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.post import CODES, WAKE_WINDOW, code_frequencies  # noqa: E402
from meas.wave import MeasureError, printed, read_table, window_envelope  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
# colour, marker and line per corner, so that lines lying on top of each other stay apart
STYLES = dict(zip(CORNERS, (("black", "o", "-"), ("tab:blue", "s", "--"), ("tab:orange", "^", "-."),
                            ("tab:red", "v", ":"), ("tab:green", "D", "-"))))
BAND_GHZ = (5.15, 5.35)
PN_LIMIT_DBC = -105.0
PN_OFFSET_HZ = 1e6
OFFSETS_HZ = np.logspace(4, 7, 61)
BOLTZMANN = 1.380649e-23
SIZE_IN, DPI = (6.4, 4.0), 100
MODEL_PARAMETERS = ("TempC", "IrefNominal", "InductanceH", "CapCode0F", "CapStepF", "CapSwingF",
                    "CapSwingStepF", "LossCode0S", "LossStepS", "NoiseCode0", "NoiseStep",
                    "TailFactorCode0", "TailFactorStep", "AmplitudeCode0V", "AmplitudeStepV")


class PlotError(Exception):
    """An input that can't give its figure."""


def run_folder(root, bench, corner):
    folder = root / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder")
    return folder


def table(path, columns, min_rows=20):
    try:
        return read_table(path, columns, min_rows)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def figure():
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, color="0.85")
    return fig, axes


# tuning

def tune(root):
    fig, axes = figure()
    codes = np.arange(CODES)
    for corner in CORNERS:
        path = run_folder(root, "tune", corner) / "tune.txt"
        data = table(path, ["time", "tank"])
        try:
            frequencies = np.array(code_frequencies(data["time"], data["tank"])) / 1e9
        except MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        colour, marker, line = STYLES[corner]
        axes.plot(codes, frequencies, marker=marker, markersize=4, color=colour, linestyle=line, label=corner)
    for edge in BAND_GHZ:
        axes.axhline(edge, color="0.4", linestyle="--", linewidth=1)
    axes.text(CODES - 1, BAND_GHZ[0], "5.15 GHz", va="bottom", ha="right", fontsize=8, color="0.3")
    axes.text(0, BAND_GHZ[1], "5.35 GHz", va="bottom", ha="left", fontsize=8, color="0.3")
    axes.set_xticks(codes)
    axes.set_xlabel("band code B2..B0")
    axes.set_ylabel("carrier frequency (GHz)")
    axes.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    caption = ("Carrier frequency against band code at the five corners, from the tune bench's stepping "
               "transient, each code measured by zero crossings after its first 10 ns. The dashed lines "
               "are the band edges, 5.15 and 5.35 GHz.")
    return fig, caption, [root / "spec" / "tune"]


# wake-up

def wake(root):
    folder = run_folder(root, "wake", "typ")
    data = table(folder / "wake.txt", ["time", "tank", "pd", "fast", "ready"])
    try:
        middles, swings = window_envelope(data["time"], data["tank"], WAKE_WINDOW)
    except MeasureError as error:
        raise PlotError(f"{folder / 'wake.txt'}: {error}") from None
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI,
                                       gridspec_kw={"height_ratios": [2, 1]})
    for axes in (upper, lower):
        axes.grid(True, color="0.85")
    upper.plot(middles * 1e9, swings * 1e3, color="black")
    upper.set_ylabel("tank swing (mVpp diff.)")

    # pins stacked so that their edges stay readable
    spacing = 1.5 * max(np.max(data["pd"]), np.max(data["fast"]), np.max(data["ready"]))
    time_ns = data["time"] * 1e9
    names = ("PD", "FAST", "READY")
    for number, (name, colour) in enumerate(zip(names, ("tab:blue", "tab:orange", "tab:green"))):
        offset = (len(names) - 1 - number) * spacing
        lower.plot(time_ns, data[name.lower()] + offset, color=colour, linewidth=1)
    lower.set_yticks([number * spacing for number in range(len(names))], names[::-1])
    lower.set_ylabel(f"0 to {np.max(data['pd']):.2g} V")
    lower.set_xlabel("time (ns)")
    fig.tight_layout()
    caption = ("Wake-up at typ and code 4, from the wake bench: the tank's differential swing, peak to peak "
               "in 1 ns windows, with PD, FAST and READY. Each pin swings from 0 to VDD and the three are "
               "drawn one above the other.")
    return fig, caption, [folder]


# coil

def coil(root):
    folder = run_folder(root, "coil", "typ")
    data = table(folder / "coil.txt", ["frequency", "q_diff", "q_se"])
    fig, axes = figure()
    axes.semilogx(data["frequency"] / 1e9, data["q_diff"], color="black", label="differential")
    axes.semilogx(data["frequency"] / 1e9, data["q_se"], color="tab:blue", linestyle="--",
                  label="single-ended, TN grounded")
    axes.axvline(5.2, color="0.4", linestyle=":", linewidth=1)
    axes.set_xticks([1, 2, 5, 10], ["1", "2", "5", "10"])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Q")
    axes.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    caption = ("Q of the coil model (coil_sym) at typ, 27 C, under differential drive with the centre tap "
               "on the supply and under single-ended drive with TN grounded, from the coil bench's .ac "
               "sweep. The dotted line marks 5.2 GHz, where the bench's figures are taken.")
    return fig, caption, [folder]


# phase noise

def model_parameters(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    parameters = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a name and a number: {line.strip()[:60]}") from None
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return parameters


def model_codes(path):
    """The model's own lines per code: frequency, amplitude, current, Leeson and total at 1 MHz, clock,
    then the tank, 2 f0, tail FM and supply terms as powers."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    codes = {}
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields[:1] != ["code"]:
            continue
        try:
            if len(fields) != 12:
                raise ValueError
            codes[int(fields[1])] = [float(field) for field in fields[2:]]
        except ValueError:
            raise PlotError(f"{path}: garbled line: {line.strip()[:60]}") from None
    if sorted(codes) != list(range(CODES)):
        raise PlotError(f"{path}: lines for codes {sorted(codes)}, {CODES} codes expected")
    return codes


def printed_figure(path, name):
    try:
        return printed(path, name)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def leeson(parameters, code, offsets):
    """The Leeson term of model/vco_model.sv at its own supply and reference, against offset."""
    p = parameters
    capacitance = p["CapCode0F"] - code * p["CapStepF"] + p["CapSwingF"] + code * p["CapSwingStepF"]
    loss = p["LossCode0S"] + code * p["LossStepS"]
    f0 = 1 / (2 * math.pi * math.sqrt(p["InductanceH"] * capacitance))
    loaded_q = 2 * math.pi * f0 * capacitance / loss
    amplitude = p["AmplitudeCode0V"] + code * p["AmplitudeStepV"]
    power = amplitude ** 2 * loss / 2
    factor = p["NoiseCode0"] + code * p["NoiseStep"] + p["TailFactorCode0"] + code * p["TailFactorStep"]
    density = 2 * factor * BOLTZMANN * (p["TempC"] + 273.15) / power * (1 + (f0 / (2 * loaded_q * offsets)) ** 2)
    return f0, 10 * np.log10(density)


def phase_noise(root):
    fig, (axes, detail) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, gridspec_kw={"width_ratios": [3, 1]})
    for panel in (axes, detail):
        panel.grid(True, color="0.85")
    corners = []
    for corner in CORNERS:
        folder = root / "spec" / "model" / corner
        if not folder.is_dir():
            continue
        parameters = model_parameters(folder / "model_parameters.txt")
        codes = model_codes(folder / "model_run.log")
        worst = max(range(CODES), key=lambda code: codes[code][4])
        total = printed_figure(folder / "command.log", "pn_total_1m_dbc")
        if abs(total - codes[worst][4]) > 0.01:
            raise PlotError(f"{folder}: pn_total_1m_dbc = {total:g} printed, the model's worst code gives "
                            f"{codes[worst][4]:g}")

        # the equation here must give the model's own frequency and 1 MHz figure
        f0, curve = leeson(parameters, worst, OFFSETS_HZ)
        _, at_offset = leeson(parameters, worst, np.array([PN_OFFSET_HZ]))
        if abs(f0 - codes[worst][0]) > 1e-6 * f0 or abs(at_offset[0] - codes[worst][3]) > 0.01:
            raise PlotError(f"{folder}: code {worst} gives {f0 / 1e9:.6g} GHz and {at_offset[0]:.4g} dBc/Hz "
                            f"here, the model printed {codes[worst][0] / 1e9:.6g} GHz and "
                            f"{codes[worst][3]:.4g} dBc/Hz")
        colour, marker, line = STYLES[corner]
        axes.semilogx(OFFSETS_HZ, curve, color=colour, linestyle=line, label=f"{corner}, code {worst}")
        axes.semilogx([PN_OFFSET_HZ], [total], marker=marker, markersize=7, markerfacecolor="none",
                      markeredgewidth=1.3, linestyle="none", color=colour)
        position = len(corners)
        detail.plot([position], [at_offset[0]], marker=marker, color=colour, linestyle="none")
        detail.plot([position], [total], marker=marker, markersize=7, markerfacecolor="none",
                    markeredgewidth=1.3, color=colour, linestyle="none")
        corners.append((corner, worst, total))
    if not corners:
        raise PlotError(f"{root / 'spec' / 'model'}: no model run folder at any corner")

    for panel in (axes, detail):
        panel.axhline(PN_LIMIT_DBC, color="0.4", linestyle="--", linewidth=1)
    axes.text(OFFSETS_HZ[-1], PN_LIMIT_DBC, "limit at 1 MHz", ha="right", va="bottom", fontsize=8, color="0.3")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    handles, _ = axes.get_legend_handles_labels()
    handles.append(Line2D([], [], marker="o", markerfacecolor="none", color="0.3", linestyle="none",
                          label="with tail and supply FM, 1 MHz"))
    axes.legend(handles=handles, fontsize=8, loc="lower left")
    detail.set_xticks(range(len(corners)), [corner for corner, _, _ in corners], rotation=60, fontsize=8)
    detail.set_xlim(-0.6, len(corners) - 0.4)
    detail.set_title("at 1 MHz", fontsize=9)
    detail.set_ylabel("dBc/Hz")
    fig.tight_layout()
    listed = ", ".join(f"{corner} (code {worst}, {total:.1f} dBc/Hz)" for corner, worst, total in corners)
    caption = (f"Phase noise of the real-number model against offset at its worst code, at {listed}. The lines "
               "are an estimate, Leeson's equation with the tank's noise factor from .noise, the tail's noise at "
               "twice the carrier as a second noise factor and the loaded Q from .ac, because ngspice has no "
               "periodic noise analysis. The open markers are pn_total_1m_dbc, the same estimate with the "
               "tail's and the supply's FM terms added, which are known only at 1 MHz. The right panel repeats "
               "both at 1 MHz (filled without the tail term), and the dashed line is the -105 dBc/Hz limit, "
               "which applies at 1 MHz.")
    return fig, caption, [root / "spec" / "model"]


FIGURES = {"tune": tune, "wake": wake, "coil": coil, "phase_noise": phase_noise}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff/vco", type=Path,
                        help="run root of signoff run or signoff sim (default build/signoff/vco)")
    parser.add_argument("--out", default=ROOT / "doc" / "figures", type=Path)
    for name in FIGURES:
        parser.add_argument(f"--{name.replace('_', '-')}-root", type=Path, metavar="ROOT",
                            help=f"take {name}.png from this run root instead")
    arguments = parser.parse_args()

    # every figure is drawn before any file is written, so a bad input leaves the old set whole
    drawn = {}
    try:
        for name, draw in FIGURES.items():
            root = getattr(arguments, f"{name}_root") or arguments.root
            if not root.is_dir():
                raise PlotError(f"{root}: no such run root")
            drawn[name] = draw(root)
    except PlotError as error:
        print(f"error: plots: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, (fig, caption, sources) in drawn.items():
        path = arguments.out / f"{name}.png"
        fig.savefig(path, dpi=DPI, metadata={"Software": None, "Description": "generated by doc/plots.py"})
        plt.close(fig)
        print(f"{path}: {caption} Run: {', '.join(str(source) for source in sources)}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
