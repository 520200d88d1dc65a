"""Post script of the ramp bench: reads the run's waveforms and log, prints the figures."""

import os
import sys
from pathlib import Path

import numpy as np

from firma.ramp import (RAMP_CODES, MeasurementError, code_centres, decision_margins, endpoint_fit, gain_error_pct,
                        ideal_codes, log_number, offset_lsb, read_codes, read_waves, step_volts, unknown_decisions)

WAVES = ("clk", "cmp", "valid", *(f"data{bit}" for bit in range(9, -1, -1)), "lp", "ln")
# the bench delays cmp into the controller by this much
CMP_SETUP = 0.35e-9


def parasitic_units(log_text):
    return log_number(log_text, "p_units")


def measure(folder, vdd, vref=1.2):
    log = Path(folder, "run.log")
    if not log.exists():
        raise MeasurementError(f"{log} is missing")
    parasitic = parasitic_units(log.read_text(errors="replace"))
    step = step_volts(parasitic, vref)
    time, waves = read_waves(Path(folder, "ramp_waves.txt"), WAVES)
    strobes, codes = read_codes(time, waves, vdd)
    if len(codes) != len(RAMP_CODES) + 1:
        raise MeasurementError(f"{len(codes)} conversions ended, not {len(RAMP_CODES) + 1} (calibration and ramp)")
    strobes, codes = strobes[1:], codes[1:]
    unknown = unknown_decisions(time, waves, vdd, strobes, CMP_SETUP)
    if unknown:
        shown = ", ".join(f"{edge * 1e9:.2f} ns ({value:.3f} V)" for edge, value in unknown[:5])
        raise MeasurementError(f"cmp is unknown at {len(unknown)} registering edges: {shown}")
    margins, latch = decision_margins(time, waves, vdd, strobes, CMP_SETUP)
    inputs = code_centres(RAMP_CODES, step)
    fit = endpoint_fit(inputs, codes)
    ideal = endpoint_fit(inputs, ideal_codes(inputs, step))
    figures = {"max_error_lsb": fit.max_error, "ideal_error_lsb": ideal.max_error, "offset_lsb": offset_lsb(fit),
               "gain_error_pct": gain_error_pct(fit), "step_mv": step * 1e3,
               "cmp_margin_ns": float(np.min(margins)) * 1e9, "cmp_latch_ns": latch * 1e9}
    figures |= {f"code_{index + 1}": code for index, code in enumerate(codes)}
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
        figures = measure(folder, vdd, vref)
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"ramp post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
