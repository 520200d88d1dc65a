import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from firma.ramp import MeasurementError, log_number
from firma.spectrum import bin_powers, folded_bin, harmonic_bins, sine_figures

ROOT = Path(__file__).resolve().parent.parent
LENGTH = 4096
CYCLES = 2007
AMPLITUDE = 512 * 10 ** (-1 / 20)


def quantize(values, bits=10):
    """An ideal quantizer with code k centred on k."""
    return np.clip(np.floor(np.asarray(values) + 0.5), 0, 2**bits - 1).astype(int)


def phase(start=0.3):
    return 2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH + start


def sine_codes(harmonics=(), noise=0.0, start=0.3, seed=1241):
    """A -1 dBFS sine about mid-scale, with harmonics given as (order, dBc, phase), quantized."""
    angle = phase(start)
    values = 511.5 + AMPLITUDE * np.sin(angle)
    for order, level, offset in harmonics:
        values += AMPLITUDE * 10 ** (level / 20) * np.sin(order * angle + offset)
    if noise:
        values += np.random.default_rng(seed).normal(0.0, noise, LENGTH)
    return quantize(values)


# bin powers

@pytest.mark.parametrize("length", [4096, 4095])
def test_bin_powers_add_up_to_the_variance(length):
    values = np.random.default_rng(3).normal(500.0, 3.0, length)
    assert bin_powers(values).sum() == pytest.approx(values.var(), rel=1e-9)


def test_tones_at_dc_nyquist_and_between():
    sample = np.arange(64)
    power = bin_powers(7.0 + 2.0 * np.cos(np.pi * sample) + 3.0 * np.sin(2 * np.pi * 5 * sample / 64))
    assert power[0] == 0
    assert power[32] == pytest.approx(4.0)
    assert power[5] == pytest.approx(4.5)
    assert np.delete(power, [5, 32]) == pytest.approx(np.zeros(31), abs=1e-20)


# ideal quantizer

@pytest.mark.parametrize("start", [0.0, 0.3, 1.7])
def test_ideal_quantizer_reads_its_resolution(start):
    figures = sine_figures(sine_codes(start=start), CYCLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)
    # against full scale an ideal quantizer reads 10 bits; from SINAD alone it loses the 1 dB of back-off
    assert figures["enob"] == pytest.approx(10, abs=0.05)
    assert figures["enob_sinad"] == pytest.approx((6.02 * 10 - 1) / 6.02, abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(-1, abs=0.01)
    assert figures["nad_lsb"] == pytest.approx(1 / math.sqrt(12), rel=0.01)
    assert figures["signal_bin"] == CYCLES
    assert figures["snr_db"] >= figures["sndr_db"]
    assert figures["sfdr_db"] > 75


def test_full_scale_sine_reads_the_textbook_sndr():
    codes = quantize(511.5 + 511.5 * np.sin(phase()))
    figures = sine_figures(codes, CYCLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert figures["enob"] == pytest.approx(figures["enob_sinad"], abs=0.05)


def test_fewer_bits_cost_six_decibels_each():
    codes = quantize((511.5 + AMPLITUDE * np.sin(phase())) / 4, bits=8)
    figures = sine_figures(codes, CYCLES, bits=8)
    assert figures["sndr_db"] == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.3)
    assert figures["enob"] == pytest.approx(8, abs=0.05)


# harmonics

def test_harmonics_fold_into_the_first_zone():
    assert folded_bin(2 * CYCLES, LENGTH) == 82
    assert folded_bin(3 * CYCLES, LENGTH) == 1925
    assert harmonic_bins(CYCLES, LENGTH, 3) == [82, 1925]
    assert folded_bin(10 * CYCLES, LENGTH) == 410
    assert harmonic_bins(CYCLES, LENGTH) == [82, 1925, 164, 1843, 246, 1761, 328, 1679, 410]
    # 2 cycles in 9 samples: the 8th and 10th harmonics fold onto the signal and the 9th onto DC, and the rest repeat
    assert harmonic_bins(2, 9) == [4, 3, 1]


# a 3rd harmonic at -70 dBc through this quantizer reads up to 0.9 dB off, because the quantization
# error has about -89 dBc of its own in that bin. At -60 dBc the worst of 65 phase pairs read 0.32 dB off.
@pytest.mark.parametrize("offset", [0.0, 1.0, 2.1, 3.1, 4.2, 5.2])
def test_third_harmonic_gives_sfdr_and_thd(offset):
    figures = sine_figures(sine_codes([(3, -60, offset)]), CYCLES)
    assert figures["spur_bin"] == 1925
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.5)
    assert figures["thd_db"] == pytest.approx(-60, abs=0.5)
    # the harmonic leaves the noise alone
    assert figures["snr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -6.096 + 10 ** -6), abs=0.3)


@pytest.mark.parametrize("second,third,spur", [(-60, -66, 82), (-66, -60, 1925)])
def test_sfdr_takes_the_larger_spur_at_either_end(second, third, spur):
    figures = sine_figures(sine_codes([(2, second, 0.4), (3, third, 1.3)]), CYCLES)
    assert figures["spur_bin"] == spur
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.5)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(10 ** -6 + 10 ** -6.6), abs=0.5)


# noise

@pytest.mark.parametrize("sigma", [0.5, 1.0, 2.0])
def test_gaussian_noise_sets_snr(sigma):
    figures = sine_figures(sine_codes(noise=sigma), CYCLES)
    # the quantizer adds its own 1/12 LSB^2, since noise of half an LSB or more decorrelates it
    expected = 10 * math.log10(AMPLITUDE**2 / 2 / (sigma**2 + 1 / 12))
    assert figures["snr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["nad_lsb"] == pytest.approx(math.sqrt(sigma**2 + 1 / 12), rel=0.06)


# refused records

def test_short_record_fails():
    codes = quantize(511.5 + 400 * np.sin(2 * np.pi * 7 * np.arange(32) / 32))
    with pytest.raises(MeasurementError, match="fewer than 64"):
        sine_figures(codes, 7)


@pytest.mark.parametrize("bad,message", [(np.nan, "not finite"), (np.inf, "not finite"), (1024, "outside 0 to 1023"),
                                         (-1, "outside 0 to 1023"), (511.5, "not integers")])
def test_garbled_code_fails(bad, message):
    codes = sine_codes().astype(float)
    codes[100] = bad
    with pytest.raises(MeasurementError, match=message):
        sine_figures(codes, CYCLES)


@pytest.mark.parametrize("cycles,message", [(2006, "share the factor 2"), (1024, "share the factor 1024"),
                                            (0, "do not fit"), (2048, "do not fit"), (4097, "do not fit"),
                                            (2007.0, "not an integer")])
def test_cycle_count_that_is_not_coherent_fails(cycles, message):
    with pytest.raises(MeasurementError, match=message):
        sine_figures(sine_codes(), cycles)


def test_wrong_signal_bin_fails():
    # coherent in itself, but the tone is not in the stated bin, or off by one bin
    for cycles in (2005, 2009, 1):
        with pytest.raises(MeasurementError, match="largest bin is 2007"):
            sine_figures(sine_codes(), cycles)


def test_noise_record_fails():
    codes = np.random.default_rng(7).integers(0, 1024, LENGTH)
    with pytest.raises(MeasurementError, match="largest bin"):
        sine_figures(codes, CYCLES)


def test_non_coherent_tone_fails():
    # 2008.4 cycles leak over the spectrum with their peak in bin 2008
    codes = quantize(511.5 + AMPLITUDE * np.sin(2 * np.pi * 2008.4 * np.arange(LENGTH) / LENGTH))
    with pytest.raises(MeasurementError, match="largest bin is 2008, not the signal's bin 2007"):
        sine_figures(codes, CYCLES)


@pytest.mark.parametrize("offset", [0.3, 0.01, 0.001])
def test_tone_off_its_bin_fails(offset):
    # the peak stays in the stated bin, so only the spread into its neighbours gives the record away;
    # at 0.3 of a bin the figures would read an SNDR of about 11 dB
    codes = quantize(511.5 + AMPLITUDE * np.sin(2 * np.pi * (CYCLES + offset) * np.arange(LENGTH) / LENGTH + 0.3))
    assert int(np.argmax(bin_powers(codes))) == CYCLES
    with pytest.raises(MeasurementError, match="leaks beyond its bin 2007"):
        sine_figures(codes, CYCLES)


def test_off_bin_tone_in_few_samples_fails():
    # 7.2 cycles in 64 samples, as a short record of a free-running sine would give
    codes = quantize(511.5 + 400 * np.sin(2 * np.pi * 7.2 * np.arange(64) / 64 + 0.3))
    with pytest.raises(MeasurementError, match="leaks beyond its bin 7"):
        sine_figures(codes, 7)


@pytest.mark.parametrize("seed", range(20))
def test_noise_beside_a_coherent_signal_is_not_leakage(seed):
    # bins beside the signal hold noise of their own; none of twenty noisy records is refused
    figures = sine_figures(sine_codes(noise=1.0, seed=seed), CYCLES)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(AMPLITUDE**2 / 2 / (1 + 1 / 12)), abs=0.5)


def test_empty_and_shaped_records_fail():
    with pytest.raises(MeasurementError, match="empty"):
        sine_figures([], 1)
    with pytest.raises(MeasurementError, match="dimensions"):
        sine_figures(sine_codes().reshape(64, 64), CYCLES)


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "firma.spectrum", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_figures(tmp_path):
    path = tmp_path / "codes.txt"
    np.savetxt(path, sine_codes([(3, -60, 0.0)]), fmt="%d")
    done = run(path, CYCLES)
    assert done.returncode == 0, done.stderr
    assert log_number(done.stdout, "sfdr_db") == pytest.approx(60, abs=0.5)
    assert log_number(done.stdout, "sndr_db") == pytest.approx(sine_figures(sine_codes([(3, -60, 0.0)]), CYCLES)["sndr_db"], abs=1e-4)
    assert log_number(done.stdout, "spur_bin") == 1925


def test_command_fails_on_missing_or_garbled_file(tmp_path):
    done = run(tmp_path / "absent.txt", CYCLES)
    assert done.returncode == 1 and "cannot read" in done.stderr
    (tmp_path / "garbled.txt").write_text("1 2 x 4\n")
    done = run(tmp_path / "garbled.txt", CYCLES)
    assert done.returncode == 1 and "not a number" in done.stderr
    assert run(tmp_path / "garbled.txt").returncode == 2
