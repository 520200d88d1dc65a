"""Ramp measurement: code-centre inputs, the ideal quantizer and the endpoint fit."""

import re
from dataclasses import dataclass

import numpy as np

UNITS = 511
CODE_COUNT = 1024
# differential volts that the 1024 codes span nominally, 2.344 mV a code
NOMINAL_FULL_SCALE = 2.4
RAMP_CODES = (66, 193, 320, 447, 576, 703, 830, 957)


class MeasurementError(Exception):
    """The waveforms or the log cannot give a figure."""


def step_volts(parasitic_units, vref=1.2):
    """The converter's own step w = vref / (511 + p), differential volts."""
    total = UNITS + parasitic_units
    if not np.isfinite(total) or total <= 0:
        raise MeasurementError(f"no step for a parasitic of {parasitic_units} units")
    return vref / total


def code_centres(codes, step):
    """Differential inputs at the centres of the given codes, (c - 511.5) w."""
    return (np.asarray(codes, dtype=float) - 511.5) * step


def ideal_codes(inputs, step):
    """An ideal quantizer with the 511/512 transition at 0 V."""
    codes = np.floor(np.asarray(inputs, dtype=float) / step) + 512
    return np.clip(codes, 0, CODE_COUNT - 1).astype(int)


@dataclass
class EndpointFit:
    slope: float
    intercept: float
    errors: np.ndarray

    @property
    def max_error(self):
        return float(np.max(np.abs(self.errors)))


def endpoint_fit(inputs, codes):
    """Line through the first and last points; errors of every point from it, in LSB."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 2:
        raise MeasurementError("an endpoint fit needs two or more points, one code for each input")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(codes)):
        raise MeasurementError("an input or a code is not a number")
    span = inputs[-1] - inputs[0]
    if span == 0:
        raise MeasurementError("the endpoints have the same input")
    slope = (codes[-1] - codes[0]) / span
    intercept = codes[0] - slope * inputs[0]
    return EndpointFit(slope, intercept, codes - (slope * inputs + intercept))


def offset_lsb(fit):
    """Offset of the fitted transfer against the ideal one, code - (v / w + 511.5), at 0 V."""
    return fit.intercept - 511.5


def gain_error_pct(fit, full_scale=NOMINAL_FULL_SCALE):
    """Slope of the fitted transfer against 1024 codes over the nominal full scale, in percent, untrimmed."""
    return (fit.slope * full_scale / CODE_COUNT - 1) * 100


def log_number(text, label):
    """The number printed once in a log as 'label = number'."""
    found = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"the log gives '{label}' {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasurementError(f"'{label}' is not a number: {found[0]}") from error


def read_waves(path, names):
    """Columns of an ngspice wrdata file (time and value for each vector), by vector name."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, not {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"the time in {path} does not rise")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level, linearly interpolated."""
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def logic_levels(values, vdd):
    """1 above 70% of vdd, 0 below 30%, None between."""
    return [1 if value > 0.7 * vdd else 0 if value < 0.3 * vdd else None for value in values]


def read_codes(time, waves, vdd, bits=10, settle=1.5e-9):
    """The code on data9..data0 shortly after each rising edge of valid."""
    strobes = crossings(time, waves["valid"], 0.5 * vdd, rising=True)
    codes = []
    for strobe in strobes:
        values = [np.interp(strobe + settle, time, waves[f"data{bit}"]) for bit in range(bits - 1, -1, -1)]
        levels = logic_levels(values, vdd)
        if None in levels:
            raise MeasurementError(f"a data bit is unknown at {strobe * 1e9:.2f} ns: {values}")
        codes.append(int("".join(map(str, levels)), 2))
    return strobes, codes


def registering_edges(falls, strobe, decisions=10):
    """The falling clock edges that register D9 to D0 of the conversion strobed at strobe."""
    before = falls[falls < strobe]
    if before.size < decisions:
        raise MeasurementError(f"fewer than {decisions} falling clock edges before the strobe at {strobe * 1e9:.2f} ns")
    return before[-decisions:]


def unknown_decisions(time, waves, vdd, strobes, setup, decisions=10):
    """Falling clock edges at which the controller would register an unknown cmp.

    The last falling edge before each strobe registers D0, and the nine before
    it D9 to D1. cmp is read the setup budget ahead of the edge."""
    falls = crossings(time, waves["clk"], 0.5 * vdd, rising=False)
    unknown = []
    for strobe in strobes:
        for edge in registering_edges(falls, strobe, decisions):
            value = np.interp(edge - setup, time, waves["cmp"])
            if logic_levels([value], vdd)[0] is None:
                unknown.append((edge, value))
    return unknown


def first_crossing(time, signal, level, rising, start, stop):
    """The first crossing of the level between start and stop, or None."""
    found = crossings(time, signal, level, rising)
    found = found[(found >= start) & (found <= stop)]
    return float(found[0]) if found.size else None


def decision_margins(time, waves, vdd, strobes, setup, decisions=10):
    """Margin of every registered decision against its falling clock edge, less the setup, and the latch delay.

    A comparison runs from the rising edge before its registering falling edge
    to the next rising edge. Its decision instant is where cmp, after the kit
    buffer, reaches the level that the controller reads (70% of vdd rising,
    30% falling). A decision equal to the one before leaves cmp still, so its
    instant is taken where the StrongARM output that wins (ln sets the NOR
    latch and raises cmp, lp resets it) rises through vdd/2, plus the longest
    delay from that crossing to cmp over the decisions that move cmp in the
    same run."""
    falls = crossings(time, waves["clk"], 0.5 * vdd, rising=False)
    rises = crossings(time, waves["clk"], 0.5 * vdd, rising=True)
    comparisons = []
    for strobe in strobes:
        for edge in registering_edges(falls, strobe, decisions):
            earlier = rises[rises < edge]
            if earlier.size == 0:
                raise MeasurementError(f"no rising clock edge before the falling edge at {edge * 1e9:.2f} ns")
            later = rises[rises > edge]
            start, stop = earlier[-1], later[0] if later.size else time[-1]
            comparisons.append((edge, start, stop))

    decided = []
    latch_delays = []
    for edge, start, stop in comparisons:
        window = (time >= start) & (time <= stop)
        peaks = {side: float(np.max(waves[side][window])) for side in ("ln", "lp")}
        winner = max(peaks, key=peaks.get)
        if peaks[winner] < 0.5 * vdd:
            raise MeasurementError(f"no StrongARM output reaches vdd/2 before the falling edge at {edge * 1e9:.2f} ns")
        strongarm = first_crossing(time, waves[winner], 0.5 * vdd, True, start, stop)
        if strongarm is None:
            raise MeasurementError(f"the StrongARM output {winner} is not reset before the falling edge at {edge * 1e9:.2f} ns")
        target = 1 if winner == "ln" else 0
        before_level, after_level = logic_levels(np.interp([start, stop], time, waves["cmp"]), vdd)
        if before_level is None or after_level != target:
            raise MeasurementError(f"cmp does not follow the decision registered at {edge * 1e9:.2f} ns")
        if before_level == target:
            decided.append((edge, strongarm, None))
            continue
        level = 0.7 * vdd if target else 0.3 * vdd
        arrival = first_crossing(time, waves["cmp"], level, bool(target), start, stop)
        if arrival is None:
            raise MeasurementError(f"cmp does not cross {level:.2f} V for the decision registered at {edge * 1e9:.2f} ns")
        latch_delays.append(arrival - strongarm)
        decided.append((edge, strongarm, arrival))

    if not latch_delays:
        raise MeasurementError("no decision moves cmp, so the latch delay is unknown")
    latch = max(latch_delays)
    margins = [edge - setup - (arrival if arrival is not None else strongarm + latch)
               for edge, strongarm, arrival in decided]
    return np.array(margins), latch
