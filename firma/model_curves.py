"""Longer records of the model, outside CI, on the parameters of one model bench run.

usage: python3 -m firma.model_curves MODEL_RUN_FOLDER OUT_FOLDER
"""

import sys
from pathlib import Path

import numpy as np

from firma import linearity, spectrum
from firma.model_bench import (DENSITY_CONVERSIONS, DENSITY_SPAN, SINE_AMPLITUDE, SINE_CYCLES, SINE_SAMPLES,
                                BenchError, compile_model, run_model)
from firma.ramp import MeasurementError

LONG_SAMPLES = 16384
LONG_CYCLES = 8029
# odd, so coherent with 4,096 samples; from about 27 kHz to 4.9 MHz at 10 MS/s
SWEEP_CYCLES = (11, 101, 401, 809, 1201, 1601, 2007)
SWEEP_SEEDS = range(1, 21)
FINE_CONVERSIONS = 65536


def read_parameters(folder):
    parameters = {}
    for line in Path(folder, "model_parameters.txt").read_text().splitlines():
        name, value = (part.strip() for part in line.split("="))
        parameters[name] = float(value)
    return parameters


def density_inputs(parameters, conversions):
    reach = DENSITY_SPAN * parameters["vref"] * 512 / (511 + parameters["p_units"])
    return np.linspace(-reach, reach, conversions)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source, out = Path(arguments[0]), Path(arguments[1]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        parameters = read_parameters(source)
        executable = compile_model(out)
        summary = {}

        codes = run_model(out, executable, "product", parameters, "long_sine",
                          sine=(LONG_CYCLES, LONG_SAMPLES, SINE_AMPLITUDE))
        figures = spectrum.sine_figures(codes, LONG_CYCLES, bits=10)
        summary |= {f"long_{name}": value for name, value in figures.items()}
        powers = spectrum.bin_powers(codes)
        np.savetxt(out / "long_spectrum.txt", 10 * np.log10(np.maximum(powers / powers.max(), 1e-20)),
                   header="bin power against the signal bin, dB")

        rows = []
        for cycles in SWEEP_CYCLES:
            codes = run_model(out, executable, "product", parameters, f"sweep_{cycles}",
                              sine=(cycles, SINE_SAMPLES, SINE_AMPLITUDE))
            figures = spectrum.sine_figures(codes, cycles, bits=10)
            rows.append((cycles / SINE_SAMPLES * 10.0, figures["sndr_db"], figures["sfdr_db"]))
        np.savetxt(out / "sndr_frequency.txt", rows, header="input MHz at 10 MS/s, SNDR dB, SFDR dB")

        rows = []
        for seed in SWEEP_SEEDS:
            seeded = parameters | {"seed": seed}
            codes = run_model(out, executable, "product", seeded, f"seed_{seed}_sine",
                              sine=(SINE_CYCLES, SINE_SAMPLES, SINE_AMPLITUDE))
            dynamic = spectrum.sine_figures(codes, SINE_CYCLES, bits=10)
            codes = run_model(out, executable, "product", seeded, f"seed_{seed}_ramp",
                              inputs=density_inputs(parameters, DENSITY_CONVERSIONS))
            static = linearity.code_density(codes, bits=10, source="ramp")
            rows.append((seed, dynamic["sndr_db"], dynamic["sfdr_db"], abs(static.dnl_lsb), abs(static.inl_lsb)))
        rows = np.array(rows)
        np.savetxt(out / "seeds.txt", rows, header="model seed, SNDR dB, SFDR dB, |DNL| LSB, |INL| LSB")
        for column, name in ((1, "sndr_db"), (2, "sfdr_db"), (3, "dnl_lsb"), (4, "inl_lsb")):
            summary[f"seeds_{name}_min"] = rows[:, column].min()
            summary[f"seeds_{name}_max"] = rows[:, column].max()

        codes = run_model(out, executable, "product", parameters, "fine_ramp",
                          inputs=density_inputs(parameters, FINE_CONVERSIONS))
        static = linearity.code_density(codes, bits=10, source="ramp")
        np.savetxt(out / "fine_linearity.txt", np.column_stack([static.codes, static.dnl, static.inl]),
                   header="code, DNL LSB, INL LSB")
        summary |= {"fine_dnl_lsb": abs(static.dnl_lsb), "fine_inl_lsb": abs(static.inl_lsb)}
    except (BenchError, MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"model curves: {error}", file=sys.stderr)
        return 1

    text = "".join(f"{name} = {value:.6g}\n" for name, value in summary.items())
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
