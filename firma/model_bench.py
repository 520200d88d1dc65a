"""Model bench: block runs at the corner, the transistor ramp, then the real-number model in Icarus."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from firma import array_bench, linearity, noise_post, ramp_post, spectrum
from firma.ramp import RAMP_CODES, MeasurementError, code_centres, step_volts

ROOT = Path.cwd()
SPICE_OPTIONS = ".options reltol=1e-4 method=gear"
MODEL_SOURCES = ("rtl/sar_ctrl.sv", "rtl/firma_model.sv", "rtl/firma_converter.sv", "benches/model_converter.sv")

# coherent sine at -1 dBFS of the nominal 2.4 V full scale
SINE_SAMPLES = 4096
SINE_CYCLES = 2007
SINE_AMPLITUDE = 1.2 * 10 ** (-1 / 20)
# slow ramp for code density, a little beyond full scale at both ends, about 20 a code
DENSITY_CONVERSIONS = 20480
DENSITY_SPAN = 1.03

# the kit's matching of the MIM capacitor, 2.8% over the square root of the area in um2
UNIT_MATCHING = 0.028
# the drawn offset's coarse search reaches about three sigma of the mismatch
OFFSET_DRAWN_REACH = 20e-3

# fixed seeds of the product mode: the comparator's mismatch draw and the model's own
OFFSET_SEED = 7
MODEL_SEED = 11

BLOCK_RUNS = ("settle", "switch", "offset", "offset_drawn", "noise", "weights", "ramp")
# the switch deck's turn-off delay at 0, 0.3, 0.6, 0.9 and 1.2 V, and the model's names for it
SWITCH_DELAYS = ("toff_0v_ns", "toff_0v3_ns", "toff_0v6_ns", "toff_0v9_ns", "toff_1v2_ns")
DELAY_ARGUMENTS = ("toff_0v0", "toff_0v3", "toff_0v6", "toff_0v9", "toff_1v2")

# ngspice's own messages, not measures named error1 and the like, and a
# co-simulation image that could not be read
ERROR = re.compile(r"^\s*error\s*(:|on\b|in\b)|unable to open", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    """A block run or the model cannot give its figure."""


def netlist_cells(netlist):
    return {fields[1] for fields in (line.split() for line in Path(netlist).read_text().splitlines())
            if len(fields) > 1 and fields[0].lower() == ".subckt"}


def expand(path, cells):
    """The deck's text with its includes in place, less the files of cells that the netlist defines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            included = (Path(path).parent / fields[1]).resolve()
            if included.stem not in cells:
                lines += expand(included, cells)
            continue
        lines.append(line)
    return lines


def deck_text(deck, header, netlist, corner, extra=(), after=()):
    """A runnable deck: title, the corner's models and cells, the body, and the corner's values last."""
    body = expand(ROOT / deck, netlist_cells(netlist))
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{deck} has no .end")
    corner_values = [f".param {name}={value}" for name, value in corner.items()]
    return "\n".join([body[0], f".include {header}", f".include {netlist}", SPICE_OPTIONS, *extra,
                      *body[1:ends[-1]], *after, *corner_values, ".end", ""])


def project_files(folder, text):
    """The deck with each $ROOT file copied into its run folder.

    ngspice lowers the case of a model's string parameters, so a d_cosim image
    is named by a lower-case path of the run folder's own."""
    def local(match):
        source = ROOT / match.group(1)
        name = source.name.lower()
        (folder / name).write_bytes(source.read_bytes())
        return f"./{name}"
    return re.sub(r"\$ROOT/([\w./-]+)", local, text)


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(project_files(folder, text))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise BenchError(f"ngspice failed in {folder}: {log[-1500:]}")
    return log


def printed(log, names, folder):
    values = {}
    for line in log.splitlines():
        match = NUMBER.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{folder} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


def unit_geometry(netlist):
    """w and l in um of the array's units, which must all be alike."""
    sizes = set()
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "cap_array"
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and "sky130_fd_pr__cap_mim_m3_1" in fields:
            size = dict(field.split("=", 1) for field in fields if "=" in field)
            sizes.add((float(size["w"]), float(size["l"])))
    if len(sizes) != 1:
        raise BenchError(f"the array's units are not of one size: {sorted(sizes)}")
    return sizes.pop()


def block_runs(folder, header, netlist, corner, names=BLOCK_RUNS):
    """The named block runs of the corner, every one unless told."""
    def settle():
        log = run_ngspice(folder / "settle", deck_text("benches/settle.spice", header, netlist, corner,
                                                       after=[".param skew_cases=0"]))
        return printed(log, ("step_ratio", "residue_ratio", "vref_shift_mv", "vcm_shift_mv"), "settle")

    def switch():
        log = run_ngspice(folder / "switch", deck_text("benches/switch.spice", header, netlist, corner))
        return printed(log, ("ron_0v_ohm", "ron_0v3_ohm", "ron_0v6_ohm", "ron_0v9_ohm", "ron_ohm",
                             *SWITCH_DELAYS), "switch")

    def offset(seed=None):
        # the header's own seed stays, and ngspice warns of the second one
        extra = [".param MC_MM_SWITCH=1", f".option seed={seed}"] if seed else []
        after = [f".param ramp_reach={OFFSET_DRAWN_REACH:g}"] if seed else []
        name = "offset_drawn" if seed else "offset"
        log = run_ngspice(folder / name, deck_text("benches/comparator_offset.spice", header, netlist, corner,
                                                    extra, after))
        return printed(log, ("offset_mv",), name)["offset_mv"]

    def comparator_noise():
        run_ngspice(folder / "noise", deck_text("benches/comparator_noise.spice", header, netlist, corner))
        return noise_post.measure(str(folder / "noise"))["noise_mv"]

    def weights():
        text = array_bench.deck(header, netlist, array_bench.ports_of(Path(netlist).read_text()))
        log = run_ngspice(folder / "weights", text)
        values = array_bench.read_echoes(log)
        return {side: array_bench.side_result(values, side) for side in ("p", "n")}

    def transistor_ramp():
        log = run_ngspice(folder / "ramp", deck_text("benches/ramp.spice", header, netlist, corner))
        figures = ramp_post.measure(folder / "ramp", corner["vdd"], corner["vref"])
        figures["p_units"] = ramp_post.parasitic_units(log)
        return figures

    runs = {"settle": settle, "switch": switch, "offset": offset, "offset_drawn": lambda: offset(OFFSET_SEED),
            "noise": comparator_noise, "weights": weights, "ramp": transistor_ramp}
    unknown = set(names) - set(runs)
    if unknown:
        raise BenchError(f"no block run named {', '.join(sorted(unknown))}")
    # one after another: sign-off already runs several benches side by side,
    # and more simulations than that slow each of them down
    return {name: runs[name]() for name in names}


def agreement_parameters(runs, corner):
    """The systematic terms of the corner, all that agreement mode reads."""
    settle, switch, weights = runs["settle"], runs["switch"], runs["weights"]
    parameters = {
        "vref": corner["vref"], "vcm": corner["vcm"], "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "p_units": 256 / settle["step_ratio"] - 511,
        "unit_ff": 0.5 * (weights["p"]["mean_unit"] + weights["n"]["mean_unit"]) * 1e15,
        "ron_0v0": switch["ron_0v_ohm"], "ron_0v3": switch["ron_0v3_ohm"], "ron_0v6": switch["ron_0v6_ohm"],
        "ron_0v9": switch["ron_0v9_ohm"], "ron_1v2": switch["ron_ohm"],
        **{argument: switch[figure] for argument, figure in zip(DELAY_ARGUMENTS, SWITCH_DELAYS)},
        "residue_ratio": settle["residue_ratio"],
        "vref_shift_mv": settle["vref_shift_mv"], "vcm_shift_mv": settle["vcm_shift_mv"],
        "offset_mv": runs["offset"],
    }
    for side in ("p", "n"):
        for bit, weight in enumerate(weights[side]["weights"]):
            parameters[f"weight_{side}{bit}"] = float(weight)
    return parameters


def model_parameters(runs, netlist, corner):
    width, length = unit_geometry(netlist)
    return agreement_parameters(runs, corner) | {
        "offset_drawn_mv": runs["offset_drawn"] - runs["offset"],
        "noise_mv": runs["noise"],
        "unit_sigma": UNIT_MATCHING / math.sqrt(width * length),
        "seed": MODEL_SEED,
    }


def compile_model(folder):
    executable = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(executable), "-s", "model_converter",
                            *(str(ROOT / source) for source in MODEL_SOURCES)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stdout}{build.stderr}")
    return executable


def run_model(folder, executable, mode, parameters, name, inputs=None, sine=None, pins=None):
    """Codes of the model on DC inputs, on its own sine, or on pin voltages and slopes at each sampling.

    With pins, the model's held top-plate difference of each sampling is
    returned with the codes."""
    arguments = [f"+{key}={value:.10g}" for key, value in parameters.items()]
    arguments += [f"+mode={mode}", f"+codes={name}.codes"]
    # a DC input is a sampling of both pins about vcm with no slope
    held_wanted = pins is not None
    if inputs is not None:
        inputs = np.asarray(inputs, dtype=float)
        vcm = parameters.get("vcm", 0.6)
        pins = np.column_stack([vcm + 0.5 * inputs, vcm - 0.5 * inputs, np.zeros(inputs.size), np.zeros(inputs.size)])
    if pins is not None:
        np.savetxt(folder / f"{name}.pins", pins, fmt="%.12e")
        arguments += [f"+pins={name}.pins", f"+held={name}.held"]
    else:
        cycles, samples, amplitude = sine
        arguments += [f"+sine={cycles}", f"+samples={samples}", f"+amplitude={amplitude:.12g}"]
    result = subprocess.run(["vvp", "-n", str(executable), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise BenchError(f"the model's {name} run failed: {(result.stdout + result.stderr)[-800:]}")
    codes = np.loadtxt(folder / f"{name}.codes", dtype=int, ndmin=1)
    expected = len(pins) if pins is not None else sine[1]
    if codes.size != expected:
        raise BenchError(f"the model's {name} run gave {codes.size} codes, not {expected}")
    if not held_wanted:
        return codes
    held = np.loadtxt(folder / f"{name}.held", dtype=float, ndmin=1)
    if held.size != expected:
        raise BenchError(f"the model's {name} run gave {held.size} held values, not {expected}")
    return codes, held


def signoff_run():
    """Run folder, header, netlist and corner parameters that sign-off gives a command bench."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vref": float(os.environ["SIGNOFF_VREF"]),
              "vcm": float(os.environ["SIGNOFF_VCM"]), "ctrl_delay": float(os.environ["SIGNOFF_CTRL_DELAY"])}
    return folder, header, netlist, corner


def main():
    try:
        folder, header, netlist, corner = signoff_run()
    except KeyError as error:
        print(f"model bench: {error} is not set", file=sys.stderr)
        return 1

    try:
        runs = block_runs(folder, header, netlist, corner)
        parameters = model_parameters(runs, netlist, corner)

        (folder / "model_parameters.txt").write_text(
            "".join(f"{name} = {value:.10g}\n" for name, value in parameters.items()))
        executable = compile_model(folder)

        # agreement: the transistor ramp's own inputs
        transistor = np.array([runs["ramp"][f"code_{index + 1}"] for index in range(len(RAMP_CODES))])
        ramp_inputs = code_centres(RAMP_CODES, step_volts(runs["ramp"]["p_units"], corner["vref"]))
        agreement = run_model(folder, executable, "agreement", parameters, "agreement", inputs=ramp_inputs)

        # product: sine and slow ramp
        sine_codes = run_model(folder, executable, "product", parameters, "sine",
                               sine=(SINE_CYCLES, SINE_SAMPLES, SINE_AMPLITUDE))
        dynamic = spectrum.sine_figures(sine_codes, SINE_CYCLES, bits=10)
        reach = DENSITY_SPAN * corner["vref"] * 512 / (511 + parameters["p_units"])
        density_codes = run_model(folder, executable, "product", parameters, "density",
                                  inputs=np.linspace(-reach, reach, DENSITY_CONVERSIONS))
        static = linearity.code_density(density_codes, bits=10, source="ramp")
    except (BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = {"sndr_db": dynamic["sndr_db"], "sfdr_db": dynamic["sfdr_db"], "enob": dynamic["enob"],
               "snr_db": dynamic["snr_db"], "thd_db": dynamic["thd_db"],
               "dnl_lsb": abs(static.dnl_lsb), "inl_lsb": abs(static.inl_lsb),
               "ramp_diff_lsb": float(np.max(np.abs(agreement - transistor))),
               "missing_codes": len(static.missing)}
    figures |= {f"param_{name}": value for name, value in parameters.items()}
    figures["ramp_p_units"] = runs["ramp"]["p_units"]
    figures |= {f"transistor_code_{index + 1}": int(code) for index, code in enumerate(transistor)}
    figures |= {f"model_code_{index + 1}": int(code) for index, code in enumerate(agreement)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
