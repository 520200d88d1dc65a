"""Sine bench: the converter on transistors on a coherent sine, then the model in agreement mode on the same samplings."""

import argparse
import sys
from pathlib import Path

import numpy as np

from firma import model_bench, sine
from firma.model_bench import BenchError
from firma.ramp import MeasurementError, decision_margins, log_number, read_codes, read_waves, step_volts, \
    unknown_decisions
from firma.ramp_post import CMP_SETUP, WAVES

PIN_WAVES = ("sample", "vinp", "vinn", "top_p", "top_n")
# the block runs that agreement mode takes its terms from
AGREEMENT_RUNS = ("settle", "switch", "offset", "weights")


def measure(folder, vdd):
    """The transistors' samplings: pin values and slopes, held differences, codes and decision margins."""
    log = Path(folder, "run.log")
    if not log.exists():
        raise MeasurementError(f"{log} is missing")
    text = log.read_text(errors="replace")
    frequency = log_number(text, "sine_hz")
    count = int(log_number(text, "sine_conversions"))

    time, waves = read_waves(Path(folder, "sine_waves.txt"), WAVES)
    pin_time, pins = read_waves(Path(folder, "pin_waves.txt"), PIN_WAVES)
    if not np.array_equal(time, pin_time):
        raise MeasurementError("the two waveform files are not on the same time points")

    instants = sine.sampling_instants(time, pins["sample"], vdd)
    strobes, codes = read_codes(time, waves, vdd)
    strobes, codes = sine.codes_of_samplings(instants, strobes, codes)
    if codes.size < count:
        raise MeasurementError(f"{codes.size} conversions ended, not {count}")
    instants, strobes, codes = instants[:count], strobes[:count], codes[:count]
    phases = sine.phase_spread(instants, frequency)

    unknown = unknown_decisions(time, waves, vdd, strobes, CMP_SETUP)
    if unknown:
        shown = ", ".join(f"{edge * 1e9:.2f} ns ({value:.3f} V)" for edge, value in unknown[:5])
        raise MeasurementError(f"cmp is unknown at {len(unknown)} registering edges: {shown}")
    margins, latch = decision_margins(time, waves, vdd, strobes, CMP_SETUP)

    vin_p, slope_p = sine.pin_values(time, pins["vinp"], instants)
    vin_n, slope_n = sine.pin_values(time, pins["vinn"], instants)
    held = sine.held_differences(time, pins["top_p"], pins["top_n"], waves["clk"], instants, vdd)
    return {"instants": instants, "phases": phases, "codes": codes, "held": held,
            "pins": np.column_stack([vin_p, vin_n, slope_p * 1e-9, slope_n * 1e-9]),
            "cmp_margin_ns": float(np.min(margins)) * 1e9, "cmp_latch_ns": latch * 1e9}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-turn-off-delay", action="store_true",
                        help="give the model a turn-off delay of zero in place of the switch deck's")
    options = parser.parse_args(arguments)
    try:
        folder, header, netlist, corner = model_bench.signoff_run()
    except KeyError as error:
        print(f"sine bench: {error} is not set", file=sys.stderr)
        return 1

    try:
        model_bench.run_ngspice(folder / "sine", model_bench.deck_text("benches/sine.spice", header, netlist, corner))
        transistor = measure(folder / "sine", corner["vdd"])

        runs = model_bench.block_runs(folder, header, netlist, corner, AGREEMENT_RUNS)
        parameters = model_bench.agreement_parameters(runs, corner)
        if options.without_turn_off_delay:
            parameters |= {name: 0.0 for name in model_bench.DELAY_ARGUMENTS}
        (folder / "model_parameters.txt").write_text(
            "".join(f"{name} = {value:.10g}\n" for name, value in parameters.items()))
        executable = model_bench.compile_model(folder)
        model_codes, model_held = model_bench.run_model(folder, executable, "agreement", parameters, "agreement",
                                                        pins=transistor["pins"])

        step = step_volts(parameters["p_units"], corner["vref"])
        figures = {
            "sine_held_diff_lsb": sine.largest_difference(transistor["held"], model_held, step),
            "sine_code_diff_lsb": sine.largest_difference(transistor["codes"], model_codes),
            "cmp_margin_ns": transistor["cmp_margin_ns"],
            "cmp_latch_ns": transistor["cmp_latch_ns"],
            "step_mv": step * 1e3,
        }
    except (BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"sine bench: {error}", file=sys.stderr)
        return 1

    figures |= {f"param_{name}": value for name, value in parameters.items() if name.startswith(("toff", "ron"))}
    for index, (code, model_code, held, model) in enumerate(zip(transistor["codes"], model_codes,
                                                                 transistor["held"], model_held)):
        figures[f"transistor_code_{index + 1}"] = int(code)
        figures[f"model_code_{index + 1}"] = int(model_code)
        figures[f"held_error_lsb_{index + 1}"] = float(held - model) / step
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
