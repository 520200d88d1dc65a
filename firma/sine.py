"""Sine measurement: sampling instants, pin values at each instant, held top plates and phase spreading."""

import numpy as np

from firma.ramp import MeasurementError, crossings

# the pin is read on a line through these two points ahead of the instant, as
# the switch deck reads it, since sample's own edge disturbs the pin near the instant
PIN_EARLY = 1.3e-9
PIN_LATE = 0.3e-9


def sampling_instants(time, sample, vdd):
    """Every fall of sample through half vdd after its first rise.

    The first rise starts the first conversion; a fall before it comes from
    reset or from the bridges' start, not from a sampling."""
    rises = crossings(time, sample, 0.5 * vdd, rising=True)
    if rises.size == 0:
        raise MeasurementError("sample never rises through half vdd")
    falls = crossings(time, sample, 0.5 * vdd, rising=False)
    return falls[falls > rises[0]]


def pin_values(time, signal, instants, early=PIN_EARLY, late=PIN_LATE):
    """The pin's voltage at each instant and its slope in V/s, extrapolated from the two points ahead of it."""
    instants = np.asarray(instants, dtype=float)
    if np.any(instants - early < time[0]) or np.any(instants > time[-1]):
        raise MeasurementError("an instant lies outside the waveform")
    first = np.interp(instants - early, time, signal)
    second = np.interp(instants - late, time, signal)
    slope = (second - first) / (early - late)
    return second + slope * late, slope


def held_differences(time, top_p, top_n, clk, instants, vdd):
    """The top-plate difference at the first rise of clk after each instant.

    That edge comes after the switch has opened and before the delayed
    comparator clock first fires, so the plates hold the sample alone."""
    rises = crossings(time, clk, 0.5 * vdd, rising=True)
    held = []
    for instant in instants:
        later = rises[rises > instant]
        if later.size == 0:
            raise MeasurementError(f"no rising clock edge after the sampling at {instant * 1e9:.2f} ns")
        held.append(np.interp(later[0], time, top_p) - np.interp(later[0], time, top_n))
    return np.array(held)


def codes_of_samplings(instants, strobes, codes):
    """The code of each sampling: the one strobed after it and before the next sampling.

    A sampling whose code is not strobed before the record ends has none and
    is left out; the codes must belong to consecutive samplings from the first."""
    instants = np.asarray(instants, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    found = []
    for index, instant in enumerate(instants):
        stop = instants[index + 1] if index + 1 < instants.size else np.inf
        inside = np.flatnonzero((strobes > instant) & (strobes < stop))
        if inside.size > 1:
            raise MeasurementError(f"{inside.size} codes strobed after the sampling at {instant * 1e9:.2f} ns")
        if inside.size == 0:
            if index + 1 < instants.size:
                raise MeasurementError(f"no code strobed after the sampling at {instant * 1e9:.2f} ns")
            break
        found.append((strobes[inside[0]], codes[inside[0]]))
    if not found:
        raise MeasurementError("no sampling has a code")
    return np.array([strobe for strobe, _ in found]), np.array([code for _, code in found], dtype=int)


def phase_spread(instants, frequency, tolerance=0.02):
    """The samplings' phases of the sine, in cycles, refused unless they fall evenly spread.

    Sorted, neighbouring phases (and the last against the first, a cycle on)
    must lie one cycle over the number of samplings apart, within the
    tolerance in steps."""
    instants = np.asarray(instants, dtype=float)
    if instants.size < 2:
        raise MeasurementError("a phase spread needs two or more samplings")
    phases = np.mod((instants - instants[0]) * frequency, 1.0)
    ordered = np.sort(phases)
    gaps = np.diff(np.append(ordered, ordered[0] + 1.0)) * instants.size
    if np.max(np.abs(gaps - 1.0)) > tolerance:
        raise MeasurementError(f"the samplings' phases are not evenly spread: gaps of {gaps.min():.3f} "
                               f"to {gaps.max():.3f} steps")
    return phases


def largest_difference(first, second, scale=1.0):
    """The largest magnitude of first less second, sample by sample, over the scale."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise MeasurementError(f"records of {first.size} and {second.size} samples cannot be compared")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError("a compared value is not a number")
    return float(np.max(np.abs(first - second))) / scale
