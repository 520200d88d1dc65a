"""Input window whose decision misses its registering edge, and the rate of such decisions at mid-scale."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CLOCK_HZ = 130e6
SAMPLE_RATE_HZ = 10e6
# the ramp bench's net setup budget for cmp, and the shortest high half of the clock
SETUP_S = 0.35e-9
DUTY = 0.48
DECISIONS = 10
# the comparator bench's small inputs, whose latch starts opposite to the decision
SMALL_INPUTS_V = {"decision_100u_ns": 100e-6, "decision_10u_ns": 10e-6, "decision_1u_ns": 1e-6}

NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")


class FigureError(Exception):
    """A run folder lacks a figure that the window needs."""


def read_figures(path):
    """The "name = number" lines of an ngspice or post log; a failed measure is left out."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = NUMBER.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise FigureError(f"{source} gives no {', '.join(missing)}")
    return [figures[name] for name in names]


@dataclass
class Regeneration:
    """t(u) = t0 + tau ln(1 V / u), with u the input plus the latch's offset."""
    t0: float
    tau: float
    offset: float

    def decision_time(self, effective_input):
        return self.t0 + self.tau * math.log(1.0 / effective_input)

    def input_at(self, time):
        return math.exp(-(time - self.t0) / self.tau)


def fit_t0(times, inputs, tau, offset):
    """Mean intercept of the small-input decision times, and the largest departure from it."""
    intercepts = [time - tau * math.log(1.0 / (vin + offset)) for time, vin in zip(times, inputs)]
    t0 = sum(intercepts) / len(intercepts)
    return t0, max(abs(value - t0) for value in intercepts)


def time_available(sysclk_high, clock_path, cmp_buffer, duty=DUTY, clock_hz=CLOCK_HZ, setup=SETUP_S):
    """From the comparator clock at vdd/2 to the latest decision at the latch output.

    The high half is the duty's share of the period plus the clock buffer's
    own stretch of it, which the bench shows as its high time less T/2."""
    period = 1.0 / clock_hz
    high = duty * period + (sysclk_high - period / 2)
    return high - clock_path - cmp_buffer - setup


def residues(vin, lsb, decisions=DECISIONS):
    """Noise-free residue at each decision of the ideal search, and the code."""
    values = []
    residue = vin
    code = 0
    for index in range(decisions):
        values.append(residue)
        bit = 1 if residue >= 0 else 0
        code = 2 * code + bit
        if index < decisions - 1:
            residue -= (2 * bit - 1) * 2 ** (decisions - 2 - index) * lsb
    return values, code


def normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def miss_probability(residue, sigma, half_width, offset):
    """Chance that a Gaussian residue lands in the window, centred on the nearer of +-offset."""
    centre = offset if abs(residue - offset) < abs(residue + offset) else -offset
    upper = (centre + half_width - residue) / sigma
    lower = (centre - half_width - residue) / sigma
    return normal_cdf(upper) - normal_cdf(lower)


def conversion_miss_rate(vin, lsb, sigma, half_width, offset):
    each = [miss_probability(residue, sigma, half_width, offset) for residue in residues(vin, lsb)[0]]
    survive = 1.0
    for probability in each:
        survive *= 1.0 - probability
    return 1.0 - survive, each


def analyse(comparator_log, noise_log, settle_log, duty=DUTY, vin_lsb=0.0):
    comparator = read_figures(comparator_log)
    names = ["tau_regen_ps", "latch_offset_uv", "sysclk_high_ns", "clock_path_ns", "cmp_buffer_ns",
             "decision_ns", *SMALL_INPUTS_V]
    tau_ps, offset_uv, sysclk_high, clock_path, cmp_buffer, decision_1m, *small = need(comparator, names,
                                                                                         comparator_log)
    (sigma_mv,) = need(read_figures(noise_log), ["noise_mv"], noise_log)
    (step_ratio,) = need(read_figures(settle_log), ["step_ratio"], settle_log)
    vref = 1.2

    tau, offset = tau_ps * 1e-12, offset_uv * 1e-6
    t0, departure = fit_t0([time * 1e-9 for time in small], list(SMALL_INPUTS_V.values()), tau, offset)
    regeneration = Regeneration(t0, tau, offset)
    available = time_available(sysclk_high * 1e-9, clock_path * 1e-9, cmp_buffer * 1e-9, duty)
    half_width = regeneration.input_at(available)
    lsb = vref * step_ratio / 256
    sigma = sigma_mv * 1e-3
    rate, each = conversion_miss_rate(vin_lsb * lsb, lsb, sigma, half_width, offset)
    return {
        "tau_regen_ps": tau_ps, "latch_offset_uv": offset_uv, "t0_ns": t0 * 1e9, "fit_departure_ps": departure * 1e12,
        "time_available_ns": available * 1e9, "margin_1mv_ns": (available - decision_1m * 1e-9) * 1e9,
        "window_half_width_uv": half_width * 1e6, "noise_uv": sigma * 1e6, "lsb_mv": lsb * 1e3,
        "first_decision_miss": each[0], "miss_per_conversion": rate,
        "misses_per_second": rate * SAMPLE_RATE_HZ,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("comparator_log", help="run.log of the comparator bench")
    parser.add_argument("noise_log", help="post.log of the comparator_noise bench")
    parser.add_argument("settle_log", help="run.log of the settle bench, for the step ratio")
    parser.add_argument("--duty", type=float, default=DUTY)
    parser.add_argument("--input-lsb", type=float, default=0.0, help="input in LSB from mid-scale")
    arguments = parser.parse_args(argv)
    try:
        figures = analyse(arguments.comparator_log, arguments.noise_log, arguments.settle_log, arguments.duty,
                          arguments.input_lsb)
    except (OSError, FigureError) as error:
        print(f"metastability: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
