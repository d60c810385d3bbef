"""Waveform measurements for the oscillator benches: frequency from zero crossings, envelope, settling."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked for."""


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale factor (3.5p, 22, 10meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def constants(path=Path(__file__).resolve().parent.parent / "bench" / "constants.inc"):
    """The values of the .param lines of the shared include, by name."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name] = spice_number(value)
    for name in ("code_ns", "push_volts", "tran_step"):
        if name not in values:
            raise MeasureError(f"{path}: no .param {name}")
    return values


def printed(path, name):
    """A figure that a bench printed once in its log as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.findall(rf"^{name} = (\S+)$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {name} printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} = {found[0]} is not finite")
    return value


def read_table(path, columns, min_rows=20):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in columns}


def window(time, value, start=None, stop=None):
    keep = np.ones(len(time), dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    return time[keep], value[keep]


def time_mean(time, value, start=None, stop=None):
    """Mean over time by the trapezoid rule, since ngspice's time points are unevenly spaced."""
    time, value = window(np.asarray(time, dtype=float), np.asarray(value, dtype=float), start, stop)
    if len(time) < 2 or time[-1] <= time[0]:
        raise MeasureError(f"{len(time)} samples in the window, too few for a mean over time")
    return np.trapezoid(value, time) / (time[-1] - time[0])


def crossings(time, value, level=0.0, edge="rise"):
    """Times where the value crosses the level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, start=None, stop=None, min_cycles=5):
    """Mean frequency from the rising zero crossings inside the window."""
    time, value = window(time, value, start, stop)
    edges = crossings(time, value - time_mean(time, value) if len(value) > 1 else value)
    if len(edges) < min_cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings in the window, at least {min_cycles + 1} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycle_mean(time, value, carrier, start=None, stop=None, min_cycles=5):
    """Mean over the whole carrier cycles inside the window, from its first to its last rising
    crossing, so that a ripple at the carrier or its harmonics does not bias it."""
    window_time, window_carrier = window(time, carrier, start, stop)
    edges = crossings(window_time, window_carrier - time_mean(window_time, window_carrier)
                      if len(window_carrier) > 1 else window_carrier)
    if len(edges) < min_cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings in the window, at least {min_cycles + 1} needed")
    return time_mean(time, value, edges[0], edges[-1])


def envelope(time, value):
    """Peak-to-peak swing of each cycle, at the cycle's middle, between rising zero crossings."""
    edges = crossings(time, value)
    middles, swings = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"cycle at {first:.4g} s has fewer than 4 samples")
        middles.append(0.5 * (first + last))
        swings.append(np.ptp(value[inside]))
    return np.array(middles), np.array(swings)


def window_envelope(time, value, width):
    """Peak-to-peak swing in consecutive windows of the given width, at each window's middle."""
    if width <= 0:
        raise MeasureError(f"window width {width:.3g} s is not positive")
    count = int((time[-1] - time[0]) // width)
    if count < 1:
        raise MeasureError(f"waveform of {time[-1] - time[0]:.3g} s is shorter than one {width:.3g} s window")
    middles, swings = [], []
    for number in range(count):
        first = time[0] + number * width
        inside = (time >= first) & (time < first + width)
        if np.count_nonzero(inside) < 8:
            raise MeasureError(f"window at {first:.4g} s has fewer than 8 samples")
        middles.append(first + 0.5 * width)
        swings.append(np.ptp(value[inside]))
    return np.array(middles), np.array(swings)


def settling_time(times, swings, final, tolerance=0.1):
    """First time after which every swing stays within the tolerance of the final one."""
    if final <= 0:
        raise MeasureError(f"final swing {final:.3g} is not positive")
    if len(swings) == 0:
        raise MeasureError("no cycles to settle")
    outside = np.nonzero(np.abs(swings - final) > tolerance * final)[0]
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(swings) - 1:
        raise MeasureError("the swing is still outside the band at the end")
    return times[outside[-1] + 1]


def steps_pct(frequencies):
    """Steps between adjacent codes, in percent of the lower code's frequency, in code order."""
    if len(frequencies) < 2:
        raise MeasureError("a step needs at least two codes")
    frequencies = np.asarray(frequencies, dtype=float)
    return 100.0 * np.diff(frequencies) / frequencies[:-1]


def largest(values, what="value"):
    """The worst (largest) of several figures."""
    values = list(values)
    if not values:
        raise MeasureError(f"no {what} to choose from")
    return max(values)


def smallest(values, what="value"):
    """The worst (smallest) of several figures."""
    values = list(values)
    if not values:
        raise MeasureError(f"no {what} to choose from")
    return min(values)
