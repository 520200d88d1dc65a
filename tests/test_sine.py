import numpy as np
import pytest

from firma.ramp import MeasurementError
from firma.sine import (codes_of_samplings, held_differences, largest_difference, phase_spread, pin_values,
                        sampling_instants)

VDD = 1.8
STEP = 1e-11


def pulses(time, edges):
    """A logic waveform at vdd that toggles at each edge, starting low, with 20 ps ramps."""
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        rising = index % 2 == 0
        ramp = np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
        level = level + (ramp if rising else -ramp)
    return VDD * level


def test_sampling_instants_start_at_the_first_rise():
    time = np.arange(0, 100e-9, STEP)
    # a fall from the bridges' start before the first rise must not count
    start = np.where(time < 1e-9, VDD * (1 - time / 1e-9), 0.0)
    sample = start + pulses(time, [10e-9, 30e-9, 50e-9, 70e-9])
    assert sampling_instants(time, sample, VDD) == pytest.approx([30e-9, 70e-9], abs=2e-12)


def test_sampling_instants_refuse_a_sample_that_never_rises():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasurementError, match="never rises"):
        sampling_instants(time, np.zeros_like(time), VDD)


def test_pin_values_of_a_line():
    time = np.arange(0, 20e-9, STEP)
    signal = 0.3 + 2e7 * time
    value, slope = pin_values(time, signal, [5e-9, 12e-9])
    assert value == pytest.approx([0.3 + 2e7 * 5e-9, 0.3 + 2e7 * 12e-9], rel=1e-9)
    assert slope == pytest.approx([2e7, 2e7], rel=1e-9)


def test_pin_values_ignore_the_edge_at_the_instant():
    time = np.arange(0, 20e-9, STEP)
    signal = 0.6 - 1e7 * time + np.where(time > 9.9e-9, 0.05, 0.0)
    value, slope = pin_values(time, signal, [10e-9])
    assert value[0] == pytest.approx(0.6 - 1e7 * 10e-9, rel=1e-9)
    assert slope[0] == pytest.approx(-1e7, rel=1e-9)


def test_pin_values_refuse_an_instant_outside_the_record():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasurementError, match="outside"):
        pin_values(time, time, [0.5e-9])
    with pytest.raises(MeasurementError, match="outside"):
        pin_values(time, time, [12e-9])


def test_held_differences_read_at_the_next_rising_clock_edge():
    time = np.arange(0, 40e-9, STEP)
    clk = pulses(time, [5e-9, 10e-9, 15e-9, 20e-9, 25e-9, 30e-9])
    # the plates move before the edge and again after it
    top_p = 0.6 + np.where(time > 12e-9, 0.1, 0.0) + np.where(time > 16e-9, 0.3, 0.0)
    top_n = 0.6 - np.where(time > 22e-9, 0.02, 0.0) - np.where(time > 26e-9, 0.5, 0.0)
    held = held_differences(time, top_p, top_n, clk, [12.5e-9, 22.5e-9], VDD)
    assert held == pytest.approx([0.1, 0.42])


def test_held_differences_refuse_a_sampling_with_no_later_edge():
    time = np.arange(0, 20e-9, STEP)
    clk = pulses(time, [5e-9, 10e-9])
    with pytest.raises(MeasurementError, match="no rising clock edge"):
        held_differences(time, time, time, clk, [12e-9], VDD)


def test_codes_of_samplings_match_each_code_to_its_sampling():
    instants = [10e-9, 110e-9, 210e-9]
    # a strobe from before the first sampling belongs to none; the last sampling's code is not strobed yet
    strobes, codes = codes_of_samplings(instants, [5e-9, 90e-9, 190e-9], [1, 700, 300])
    assert strobes == pytest.approx([90e-9, 190e-9])
    assert list(codes) == [700, 300]


def test_codes_of_samplings_refuse_a_missing_or_doubled_code():
    with pytest.raises(MeasurementError, match="no code strobed"):
        codes_of_samplings([10e-9, 110e-9, 210e-9], [190e-9, 290e-9], [5, 6])
    with pytest.raises(MeasurementError, match="2 codes strobed"):
        codes_of_samplings([10e-9, 110e-9], [50e-9, 60e-9, 190e-9], [5, 6, 7])
    with pytest.raises(MeasurementError, match="no sampling has a code"):
        codes_of_samplings([10e-9], [], [])


def test_phase_spread_of_seven_cycles_in_sixteen_samplings():
    period = 13 / 130e6
    frequency = 7 / (16 * period)
    instants = 37.9e-9 + period * np.arange(16)
    phases = phase_spread(instants, frequency)
    assert phases[:4] == pytest.approx([0, 7 / 16, 14 / 16, 5 / 16])
    assert np.sort(phases) == pytest.approx(np.arange(16) / 16)


def test_phase_spread_holds_within_the_tolerance():
    period = 1e-7
    frequency = 7 / (16 * period)
    jitter = np.tile([1e-12, -1e-12], 8)
    phase_spread(period * np.arange(16) + jitter, frequency)


def test_phase_spread_refuses_repeated_or_uneven_phases():
    period = 1e-7
    # 8 cycles in 16 samplings repeat two phases
    with pytest.raises(MeasurementError, match="not evenly spread"):
        phase_spread(period * np.arange(16), 8 / (16 * period))
    # the sine's frequency a little off
    with pytest.raises(MeasurementError, match="not evenly spread"):
        phase_spread(period * np.arange(16), 7.2 / (16 * period))
    with pytest.raises(MeasurementError, match="two or more"):
        phase_spread([1e-9], 1e6)


def test_largest_difference_in_both_orders_and_scaled():
    assert largest_difference([1.0, 5.0, 2.0], [0.0, 0.0, 0.0]) == 5.0
    assert largest_difference([5.0, 1.0], [0.0, 0.0]) == 5.0
    assert largest_difference([0.0, 0.0], [1.0, -3.0]) == 3.0
    assert largest_difference([2.3e-3, 0.0], [0.0, 0.0], scale=2.3e-3) == pytest.approx(1.0)


def test_largest_difference_refuses_unequal_or_garbled_records():
    with pytest.raises(MeasurementError, match="cannot be compared"):
        largest_difference([1.0, 2.0], [1.0])
    with pytest.raises(MeasurementError, match="cannot be compared"):
        largest_difference([], [])
    with pytest.raises(MeasurementError, match="not a number"):
        largest_difference([1.0, np.nan], [1.0, 2.0])


def test_the_bench_refuses_a_run_without_its_log_or_figures(tmp_path):
    from firma.sine_bench import measure
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path, VDD)
    (tmp_path / "run.log").write_text("sine_hz = 4.375e6\n")
    with pytest.raises(MeasurementError, match="sine_conversions"):
        measure(tmp_path, VDD)
