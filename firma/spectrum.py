"""Sine-wave figures of an output-code record: SINAD, SFDR, SNR, THD and ENOB."""

import math
import operator
import sys

import numpy as np

from firma.ramp import MeasurementError

MINIMUM_SAMPLES = 64
HARMONICS = 10


def checked_codes(codes, bits=10):
    """The record as a 1-D integer array, refused unless every code is an integer from 0 to 2^bits - 1."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the record is not a list of numbers: {error}") from error
    if values.ndim != 1:
        raise MeasurementError(f"the record has {values.ndim} dimensions, not one")
    if values.size == 0:
        raise MeasurementError("the record is empty")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{np.count_nonzero(~np.isfinite(values))} codes are not finite numbers")
    fractional = np.flatnonzero(values != np.round(values))
    if fractional.size:
        raise MeasurementError(f"{fractional.size} codes are not integers, the first {values[fractional[0]]} at sample {fractional[0]}")
    outside = np.flatnonzero((values < 0) | (values > 2**bits - 1))
    if outside.size:
        raise MeasurementError(f"{outside.size} codes lie outside 0 to {2**bits - 1}, "
                               f"the first {values[outside[0]]:.0f} at sample {outside[0]}")
    return values.astype(np.int64)


def folded_bin(frequency_bin, length):
    """The bin, within the first Nyquist zone, that a tone at frequency_bin aliases to."""
    wrapped = frequency_bin % length
    return length - wrapped if wrapped > length // 2 else wrapped


def harmonic_bins(cycles, length, harmonics=HARMONICS):
    """Folded bins of the 2nd to the given harmonic, leaving out any that fall on DC or on the signal."""
    signal = folded_bin(cycles, length)
    found = []
    for order in range(2, harmonics + 1):
        place = folded_bin(order * cycles, length)
        if place not in (0, signal) and place not in found:
            found.append(place)
    return found


def bin_powers(codes):
    """Mean-square power of each bin from DC to Nyquist, in LSB^2, with no window."""
    length = codes.size
    spectrum = np.fft.rfft(codes - codes.mean()) / length
    power = 2 * np.abs(spectrum) ** 2
    power[0] = 0.0
    if length % 2 == 0:
        power[-1] /= 2
    return power


def fit_residual(codes, cycles):
    """Mean-square residual of the least-squares sine at `cycles` periods per record, with its offset
    (the three-parameter fit of IEEE Std 1241-2010)."""
    angle = 2 * np.pi * cycles * np.arange(codes.size) / codes.size
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(codes.size)])
    solution, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    return float(np.mean((codes - basis @ solution) ** 2))


def refuse_leakage(codes, cycles):
    """Refuses a record whose signal leaks beyond its bin.

    The frequency is fitted as well (the standard's four-parameter fit, here a search within half a
    bin), and the record is refused when that removes more than 5% of the noise and distortion, or
    more than 30 times what one extra fitted parameter removes from noise alone (nad / N, exceeded
    with a probability of about 4e-8). A tone off its bin by a fraction d of a bin leaks about
    (pi d)^2 / 3 of its power outside it."""
    codes = codes.astype(float)
    stated = fit_residual(codes, cycles)
    offsets = np.linspace(-0.5, 0.5, 201)
    residuals = [fit_residual(codes, cycles + offset) for offset in offsets]
    low, high = offsets[max(int(np.argmin(residuals)) - 1, 0)], offsets[min(int(np.argmin(residuals)) + 1, 200)]
    for _ in range(40):
        left, right = low + 0.382 * (high - low), high - 0.382 * (high - low)
        if fit_residual(codes, cycles + left) < fit_residual(codes, cycles + right):
            high = right
        else:
            low = left
    offset = (low + high) / 2
    fitted = min(fit_residual(codes, cycles + offset), min(residuals))
    if stated - fitted > max(0.05, 30 / codes.size) * fitted:
        raise MeasurementError(f"the signal leaks beyond its bin {cycles}: it fits best at {cycles + offset:.4f} "
                               f"cycles, which removes {100 * (stated - fitted) / max(stated, 1e-300):.1f}% of the "
                               "noise and distortion, so the record is not coherent with its cycle count")


def decibels(numerator, denominator):
    if denominator == 0:
        return math.inf
    return 10 * math.log10(numerator / denominator)


def sine_figures(codes, cycles, bits=10, harmonics=HARMONICS):
    """Dynamic figures of a coherent sine record, after IEEE Std 1241-2010, IEEE Standard for Terminology
    and Test Methods for Analog-to-Digital Converters, sections on SINAD, ENOB, THD, SFDR and SNR.

    The record holds exactly `cycles` periods of the input, and cycles and the record length share no
    factor, so the DFT needs no window and the signal sits in one bin. Without a window the DFT with the
    DC and signal bins left out carries the same power as the residual of the standard's sine fit, which
    is its noise and distortion (NAD). Harmonics are folded into the first Nyquist zone.

    | key | meaning |
    |---|---|
    | sndr_db | signal rms over NAD rms |
    | snr_db | signal over NAD less the harmonics |
    | thd_db | harmonics 2 to `harmonics` over the signal, negative |
    | sfdr_db | signal over the largest other bin, DC left out |
    | enob | log2(FSR / (NAD sqrt(12))), FSR = 2^bits codes |
    | enob_sinad | (SINAD - 1.76 dB) / 6.02 dB, which equals enob only for a full-scale signal |
    | signal_dbfs | signal amplitude over 2^(bits - 1) codes |
    | nad_lsb | NAD rms in LSB |
    | signal_bin, spur_bin | bin of the signal and of the largest other bin |

    enob is the standard's definition against the converter's full-scale range, so an ideal quantizer
    reads its own resolution at any amplitude that covers many codes."""
    codes = checked_codes(codes, bits)
    length = codes.size
    if length < MINIMUM_SAMPLES:
        raise MeasurementError(f"the record has {length} samples, fewer than {MINIMUM_SAMPLES}")
    try:
        cycles = operator.index(cycles)
    except TypeError as error:
        raise MeasurementError(f"the cycle count {cycles!r} is not an integer") from error
    if not 0 < cycles < length / 2:
        raise MeasurementError(f"{cycles} cycles do not fit in {length} samples below the Nyquist frequency")
    common = math.gcd(cycles, length)
    if common != 1:
        raise MeasurementError(f"{cycles} cycles in {length} samples share the factor {common}, so the record is not coherent")

    power = bin_powers(codes)
    largest = int(np.argmax(power))
    if largest != cycles:
        raise MeasurementError(f"the largest bin is {largest}, not the signal's bin {cycles}: "
                               "the record is garbled or not coherent")

    refuse_leakage(codes, cycles)

    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0
    spur = int(np.argmax(others))
    nad = others.sum()
    places = harmonic_bins(cycles, length, harmonics)
    harmonic = power[places].sum()
    noise = np.delete(others, places).sum()
    full_scale = 2.0**bits
    amplitude = math.sqrt(2 * signal)
    sndr = decibels(signal, nad)
    return {
        "sndr_db": sndr,
        "sfdr_db": decibels(signal, others[spur]),
        "snr_db": decibels(signal, noise),
        "thd_db": -decibels(signal, harmonic),
        "enob": math.log2(full_scale / math.sqrt(12 * nad)) if nad > 0 else math.inf,
        "enob_sinad": (sndr - 1.76) / 6.02,
        "signal_dbfs": 20 * math.log10(amplitude / (full_scale / 2)),
        "nad_lsb": math.sqrt(nad),
        "signal_bin": cycles,
        "spur_bin": spur,
    }


def read_code_file(path):
    """Codes from a text file, whitespace separated."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    try:
        return np.array([float(word) for word in words])
    except ValueError as error:
        raise MeasurementError(f"{path} holds a word that is not a number: {error}") from error


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: python3 -m firma.spectrum CODES.txt CYCLES [BITS]", file=sys.stderr)
        return 2
    try:
        cycles = int(arguments[1])
        bits = int(arguments[2]) if len(arguments) == 3 else 10
    except ValueError:
        print(f"CYCLES and BITS must be integers, not {' '.join(arguments[1:])}", file=sys.stderr)
        return 2
    try:
        figures = sine_figures(read_code_file(arguments[0]), cycles, bits)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
