import numpy as np
import pytest

from firma import ramp_post
from firma.ramp import (RAMP_CODES, MeasurementError, code_centres, crossings, decision_margins, endpoint_fit,
                        gain_error_pct, ideal_codes, offset_lsb, read_codes, read_waves, step_volts, unknown_decisions)

VDD = 1.8


def test_step_follows_parasitic():
    assert step_volts(0) == pytest.approx(1.2 / 511)
    assert step_volts(25.55) == pytest.approx(1.2 / 536.55)
    with pytest.raises(MeasurementError):
        step_volts(-600)


@pytest.mark.parametrize("parasitic", [0.0, 12.3, 25.55, 31.0])
def test_ideal_quantizer_reads_code_centres_exactly(parasitic):
    step = step_volts(parasitic)
    inputs = code_centres(RAMP_CODES, step)
    assert list(ideal_codes(inputs, step)) == list(RAMP_CODES)
    assert endpoint_fit(inputs, ideal_codes(inputs, step)).max_error == pytest.approx(0, abs=1e-9)


def test_evenly_spaced_inputs_count_quantization():
    # inputs spread evenly over +-1.05 V with 5% parasitic: the ideal quantizer alone reads several tenths of an LSB
    step = step_volts(0.05 * 511)
    inputs = np.linspace(-1.05, 1.05, 8)
    assert endpoint_fit(inputs, ideal_codes(inputs, step)).max_error > 0.2


def test_transition_sits_at_zero():
    step = step_volts(10)
    assert list(ideal_codes([-1e-9, 1e-9, 0.5 * step, 1.5 * step], step)) == [511, 512, 512, 513]
    assert list(ideal_codes([-2.0, 2.0], step)) == [0, 1023]


def test_endpoint_errors_have_sign_and_size():
    inputs = np.arange(8.0)
    codes = 100 + 10 * inputs
    codes[3] += 2
    fit = endpoint_fit(inputs, codes)
    assert fit.errors[3] == pytest.approx(2)
    assert fit.max_error == pytest.approx(2)
    codes[3] -= 4
    assert endpoint_fit(inputs, codes).errors[3] == pytest.approx(-2)


@pytest.mark.parametrize("errors", [(0.5, -1.5), (-1.5, 0.5)])
def test_worst_error_in_either_order(errors):
    inputs = np.arange(4.0)
    codes = 10 * inputs
    codes[1:3] += errors
    assert endpoint_fit(inputs, codes).max_error == pytest.approx(1.5)


def test_offset_and_gain():
    step = step_volts(20)
    inputs = code_centres(RAMP_CODES, step)
    shifted = np.array(RAMP_CODES) + 3
    assert offset_lsb(endpoint_fit(inputs, shifted)) == pytest.approx(3)
    assert offset_lsb(endpoint_fit(inputs, shifted - 6)) == pytest.approx(-3)
    scaled = 511.5 + 1.02 * (np.array(RAMP_CODES) - 511.5)
    fit = endpoint_fit(inputs, scaled)
    assert offset_lsb(fit) == pytest.approx(0, abs=1e-9)


def test_gain_error_against_nominal_full_scale():
    # at p = 15 the step is 1.2 V / 526, so the ideal slope is 526 / 1.2 codes a volt against 1024 / 2.4
    step = step_volts(15)
    inputs = code_centres(RAMP_CODES, step)
    assert gain_error_pct(endpoint_fit(inputs, ideal_codes(inputs, step))) == pytest.approx(100 * (1052 / 1024 - 1))
    assert gain_error_pct(endpoint_fit(inputs, ideal_codes(inputs, step))) == pytest.approx(2.734375)
    # a converter whose step is exactly 2.4 V / 1024 has none
    nominal = 2.4 / 1024
    inputs = code_centres(RAMP_CODES, nominal)
    assert gain_error_pct(endpoint_fit(inputs, ideal_codes(inputs, nominal))) == pytest.approx(0, abs=1e-9)
    # a steeper transfer is a positive error
    assert gain_error_pct(endpoint_fit([0.0, 1.0], [0.0, 1.01 * 1024 / 2.4])) == pytest.approx(1)


@pytest.mark.parametrize("inputs,codes", [([1.0], [3]), ([1.0, 1.0], [3, 4]), ([0.0, 1.0], [3, np.nan]), ([0.0, 1.0, 2.0], [1, 2])])
def test_endpoint_fit_refuses_bad_input(inputs, codes):
    with pytest.raises(MeasurementError):
        endpoint_fit(inputs, codes)


def test_crossings_pick_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert crossings(time, signal, 0.9, rising=True) == pytest.approx([0.5])
    assert crossings(time, signal, 0.9, rising=False) == pytest.approx([2.5])


def waveforms(codes, period=7.6923e-9, unknown_bit=None, cmp_unknown_at=None, strongarm_delay=2e-9, latch_delay=0.3e-9):
    """Clock, cmp, StrongARM outputs, valid and data as the bench writes them.

    Each code is valid after its twelfth falling edge, and its bits are the ten
    decisions registered at the falling edges 3 to 12 of its conversion."""
    step = 10e-12
    edges = len(codes) * 13 + 3
    time = np.arange(0, edges * period, step)
    clk = np.where((time % period) < period / 2, VDD, 0.0)
    falls = np.arange(edges) * period + period / 2
    waves = {"clk": clk, "valid": np.zeros_like(time), "lp": np.zeros_like(time), "ln": np.zeros_like(time)}
    cmp_times, cmp_levels, state = [0.0], [0.0], 0
    data = np.zeros((10, time.size))
    for index, code in enumerate(codes):
        for decision in range(10):
            edge = falls[index * 13 + 3 + decision]
            bit = code >> (9 - decision) & 1
            fire = edge - period / 2
            waves["ln" if bit else "lp"][(time >= fire + strongarm_delay) & (time < edge + 0.5e-9)] = VDD
            if bit != state:
                arrival = fire + strongarm_delay + latch_delay
                cmp_times += [arrival - 20e-12, arrival + 20e-12]
                cmp_levels += [state * VDD, bit * VDD]
                state = bit
        strobe = falls[index * 13 + 12] + 0.8e-9
        high = (time >= strobe) & (time < strobe + period)
        waves["valid"][high] = VDD
        for bit in range(10):
            if code >> bit & 1:
                data[bit, time >= strobe] = VDD
            else:
                data[bit, time >= strobe] = 0.0
        if unknown_bit is not None and index == 0:
            data[unknown_bit, high] = 0.5 * VDD
    for bit in range(10):
        waves[f"data{bit}"] = data[bit]
    waves["cmp"] = np.interp(time, cmp_times, cmp_levels)
    if cmp_unknown_at is not None:
        edge = falls[cmp_unknown_at]
        waves["cmp"][(time > edge - 1e-9) & (time < edge)] = 0.5 * VDD
    return time, waves


def write_waves(path, time, waves):
    columns = []
    for name in ramp_post.WAVES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_codes_read_from_waves(tmp_path):
    time, waves = waveforms([5, 1000, 513])
    write_waves(tmp_path / "w.txt", time, waves)
    time, waves = read_waves(tmp_path / "w.txt", ramp_post.WAVES)
    strobes, codes = read_codes(time, waves, VDD)
    assert codes == [5, 1000, 513]
    assert len(strobes) == 3


def test_unknown_data_bit_fails():
    time, waves = waveforms([5, 7], unknown_bit=2)
    with pytest.raises(MeasurementError):
        read_codes(time, waves, VDD)


def test_unknown_cmp_found_only_at_registering_edges():
    time, waves = waveforms([5, 7], cmp_unknown_at=13 + 5)
    strobes, _ = read_codes(time, waves, VDD)
    assert len(unknown_decisions(time, waves, VDD, strobes, 0.35e-9)) == 1
    # edge 13 + 1 lies in the sampling phase, where nothing is registered
    time, waves = waveforms([5, 7], cmp_unknown_at=13 + 1)
    assert unknown_decisions(time, waves, VDD, strobes, 0.35e-9) == []


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "absent.txt", ramp_post.WAVES)
    (tmp_path / "garbled.txt").write_text("0 1 2\n3 x 5\n")
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "garbled.txt", ramp_post.WAVES)
    (tmp_path / "short.txt").write_text("0 1\n1 1\n")
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "short.txt", ramp_post.WAVES)


def test_parasitic_read_once_from_log():
    assert ramp_post.parasitic_units("x\np_units = 2.5e+01\n") == pytest.approx(25)
    with pytest.raises(MeasurementError):
        ramp_post.parasitic_units("no figure here\n")
    with pytest.raises(MeasurementError):
        ramp_post.parasitic_units("p_units = 1\np_units = 2\n")
    with pytest.raises(MeasurementError):
        ramp_post.parasitic_units("p_units = nothing\n")


def test_whole_post_on_a_known_run(tmp_path):
    parasitic = 24.0
    codes = [511, *RAMP_CODES]
    codes[4] += 1
    time, waves = waveforms(codes)
    write_waves(tmp_path / "ramp_waves.txt", time, waves)
    (tmp_path / "run.log").write_text(f"p_units = {parasitic}\n")
    figures = ramp_post.measure(tmp_path, VDD)
    assert figures["ideal_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["max_error_lsb"] == pytest.approx(1)
    assert figures["code_4"] == RAMP_CODES[3] + 1
    # every decision reaches cmp 2.3 ns after its rising edge: half a period less 2.3 ns and the setup
    assert figures["cmp_margin_ns"] == pytest.approx(7.6923 / 2 - 2.3 - 0.35, abs=0.02)
    assert figures["cmp_latch_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["gain_error_pct"] == pytest.approx(100 * ((511 + parasitic) * 2 / 1024 - 1), abs=0.3)


def test_post_needs_every_conversion(tmp_path):
    time, waves = waveforms(list(RAMP_CODES))
    write_waves(tmp_path / "ramp_waves.txt", time, waves)
    (tmp_path / "run.log").write_text("p_units = 20\n")
    with pytest.raises(MeasurementError):
        ramp_post.measure(tmp_path, VDD)


def test_deck_and_post_share_the_codes():
    import re
    from pathlib import Path
    deck = Path(__file__).resolve().parents[1] / "benches" / "ramp.spice"
    found = dict(re.findall(r"\bcode(\d)=(\d+)", deck.read_text()))
    assert tuple(int(found[str(index + 1)]) for index in range(8)) == RAMP_CODES


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def margin_waves(first_set, second_set):
    """Two comparisons, 10 ns apart, both won by ln; the first moves cmp from 0 to 1 and the second leaves it.

    Clock edges cross vdd/2 at 1.05 ns (rising), 6.05, 11.05, 16.05, 21.05
    and 26.05 ns. ln crosses vdd/2 50 ps after each given start, and lp
    bumps to 0.5 V on the losing side."""
    time = np.arange(0, 30e-9, 1e-12)
    high, low = VDD, 0.0
    clk = [(0, low)]
    for rise in (1e-9, 11e-9, 21e-9):
        clk += [(rise, low), (rise + 0.1e-9, high), (rise + 5e-9, high), (rise + 5.1e-9, low)]
    ln = [(0, low)]
    for start, reset in ((first_set, 16.55e-9), (second_set, 26.55e-9)):
        ln += [(start, low), (start + 0.1e-9, high), (reset, high), (reset + 0.1e-9, low)]
    lp = [(0, low), (11.5e-9, low), (11.6e-9, 0.5), (11.9e-9, low)]
    # cmp starts its rise 0.2 ns after ln crosses vdd/2 and takes 0.2 ns, so it reaches 70% 0.34 ns after ln
    cross = first_set + 0.05e-9
    cmp = [(0, low), (cross + 0.2e-9, low), (cross + 0.4e-9, high)]
    waves = {"clk": pwl(time, clk), "ln": pwl(time, ln), "lp": pwl(time, lp), "cmp": pwl(time, cmp)}
    return time, waves


@pytest.mark.parametrize("first_set,second_set", [(12e-9, 23e-9), (13.5e-9, 21.5e-9)])
def test_margin_known_answer_takes_the_smallest(first_set, second_set):
    time, waves = margin_waves(first_set, second_set)
    margins, latch = decision_margins(time, waves, VDD, [27e-9], 0.35e-9, decisions=2)
    assert latch == pytest.approx(0.34e-9, abs=1e-12)
    expected = [16.05e-9 - 0.35e-9 - (first_set + 0.05e-9 + 0.34e-9), 26.05e-9 - 0.35e-9 - (second_set + 0.05e-9 + 0.34e-9)]
    assert margins == pytest.approx(expected, abs=2e-12)
    assert min(margins) == pytest.approx(min(expected), abs=2e-12)


def test_margin_counts_the_falling_cmp():
    time, waves = margin_waves(12e-9, 23e-9)
    # the second comparison is won by lp, and cmp falls through 30% 0.5 ns after lp crosses vdd/2
    waves["ln"] = pwl(time, [(0, 0), (12e-9, 0), (12.1e-9, VDD), (16.55e-9, VDD), (16.65e-9, 0)])
    waves["lp"] = pwl(time, [(0, 0), (23e-9, 0), (23.1e-9, VDD), (26.55e-9, VDD), (26.65e-9, 0)])
    waves["cmp"] = pwl(time, [(0, 0), (12.25e-9, 0), (12.45e-9, VDD), (23.45e-9, VDD), (23.65e-9, 0)])
    margins, latch = decision_margins(time, waves, VDD, [27e-9], 0.35e-9, decisions=2)
    assert latch == pytest.approx(0.54e-9, abs=1e-12)
    assert margins[1] == pytest.approx(26.05e-9 - 0.35e-9 - 23.59e-9, abs=2e-12)


def test_margin_may_be_negative():
    time, waves = margin_waves(12e-9, 25.9e-9)
    margins, _ = decision_margins(time, waves, VDD, [27e-9], 0.35e-9, decisions=2)
    assert margins[1] == pytest.approx(26.05e-9 - 0.35e-9 - 26.29e-9, abs=2e-12)
    assert margins[1] < 0


def test_margin_refuses_missing_decisions():
    time, waves = margin_waves(12e-9, 23e-9)
    silent = dict(waves, ln=np.minimum(waves["ln"], 0.6))
    with pytest.raises(MeasurementError):
        decision_margins(time, silent, VDD, [27e-9], 0.35e-9, decisions=2)
    # cmp that never moves leaves the latch delay unknown
    still = dict(waves, cmp=np.full_like(time, VDD))
    with pytest.raises(MeasurementError):
        decision_margins(time, still, VDD, [27e-9], 0.35e-9, decisions=2)
    # cmp against the decision
    wrong = dict(waves, cmp=np.zeros_like(time))
    with pytest.raises(MeasurementError):
        decision_margins(time, wrong, VDD, [27e-9], 0.35e-9, decisions=2)
    # cmp unknown before a comparison
    unknown = dict(waves, cmp=np.full_like(time, 0.5 * VDD))
    with pytest.raises(MeasurementError):
        decision_margins(time, unknown, VDD, [27e-9], 0.35e-9, decisions=2)
    # too few falling edges before the strobe
    with pytest.raises(MeasurementError):
        decision_margins(time, waves, VDD, [7e-9], 0.35e-9, decisions=2)


def test_post_refuses_waves_without_the_strongarm_outputs(tmp_path):
    time, waves = waveforms([511, *RAMP_CODES])
    columns = []
    for name in ramp_post.WAVES[:-2]:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "ramp_waves.txt", np.column_stack(columns))
    (tmp_path / "run.log").write_text("p_units = 20\n")
    with pytest.raises(MeasurementError):
        ramp_post.measure(tmp_path, VDD)
