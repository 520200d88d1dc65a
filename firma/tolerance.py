"""Agreement of a converter transient with a run of the same deck at the configuration's own tolerance."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from firma.ramp import (CODE_COUNT, NOMINAL_FULL_SCALE, MeasurementError, crossings, log_number, read_codes,
                        read_waves, step_volts)
from firma.ramp_post import WAVES, parasitic_units

PLATE_WAVES = ("xadc.top_p", "xadc.top_n", "xadc.cmp_clk")
POWER_WAVES = ("clk", "valid", *(f"data{bit}" for bit in range(9, -1, -1)))
POWER_FIGURES = ("power_mw", "vdd_mw", "ref_mw", "cm_mw")
REFERENCE_MARK = "analysis at the reference tolerance"
LIMIT_LSB = 0.1
LIMIT_POWER = 0.02
# the power bench has no calibration, so its top plates are read in nominal steps, 2.4 V / 1024
POWER_STEP = NOMINAL_FULL_SCALE / CODE_COUNT


@dataclass
class Run:
    folder: Path
    reference: bool
    cpu_seconds: float
    points: int
    codes: list
    status: str = ""


@dataclass
class RampRun(Run):
    instants: np.ndarray = None
    difference: np.ndarray = None
    parasitic: float = 0.0


@dataclass
class PowerRun(Run):
    figures: dict = None
    instants: np.ndarray = None
    difference: np.ndarray = None


def comparison_instants(time, clock):
    """Rising edges of the comparator's clock at half its swing."""
    level = 0.5 * (np.min(clock) + np.max(clock))
    instants = crossings(time, clock, level, rising=True)
    if instants.size == 0:
        raise MeasurementError("the comparator's clock never rises")
    return instants


def plate_difference(time, waves, instants):
    return np.interp(instants, time, waves["xadc.top_p"] - waves["xadc.top_n"])


def run_folder(out, bench):
    """The one run folder of a `signoff sim` output folder, or the run folder itself."""
    out = Path(out)
    if (out / "run.log").exists():
        return out
    logs = sorted(out.glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        raise MeasurementError(f"{out} holds {len(logs)} {bench} runs, not one")
    return logs[0].parent


def exit_status(out):
    """What `make` kept of the run's exit status; empty where the run was not started by make."""
    path = Path(f"{out}.status")
    return path.read_text().strip() if path.exists() else ""


def read_log(folder):
    log = folder / "run.log"
    if not log.exists():
        raise MeasurementError(f"{log} is missing")
    return log.read_text(errors="replace")


def common_figures(out, folder, text):
    return dict(folder=folder, reference=REFERENCE_MARK in text,
                cpu_seconds=log_number(text, "Total analysis time (seconds)"),
                points=int(log_number(text, "Transient timepoints")), status=exit_status(out))


def logic_codes(folder, name, names):
    time, waves = read_waves(folder / name, names)
    _, codes = read_codes(time, waves, float(np.max(waves["clk"])))
    return codes


def read_plates(folder):
    """Comparison instants and the top-plate difference at each, from plate_waves.txt."""
    time, plates = read_waves(folder / "plate_waves.txt", PLATE_WAVES)
    instants = comparison_instants(time, plates["xadc.cmp_clk"])
    return dict(instants=instants, difference=plate_difference(time, plates, instants))


def read_ramp(out):
    folder = run_folder(out, "ramp")
    text = read_log(folder)
    return RampRun(**common_figures(out, folder, text), codes=logic_codes(folder, "ramp_waves.txt", WAVES),
                   **read_plates(folder), parasitic=parasitic_units(text))


def read_power(out):
    folder = run_folder(out, "power")
    text = read_log(folder)
    return PowerRun(**common_figures(out, folder, text), codes=logic_codes(folder, "power_waves.txt", POWER_WAVES),
                    figures={name: log_number(text, name) for name in POWER_FIGURES}, **read_plates(folder))


@dataclass
class Agreement:
    largest_lsb: float
    largest_mv: float
    at_ns: float
    comparisons: int
    shift_ps: float


def agreement(reference, candidate, step):
    """Largest difference of the top-plate difference between two runs, over every comparison instant."""
    if reference.instants.size != candidate.instants.size:
        raise MeasurementError(f"{reference.instants.size} comparisons in the reference run and "
                               f"{candidate.instants.size} in the other")
    gap = np.abs(candidate.difference - reference.difference)
    worst = int(np.argmax(gap))
    shift = np.max(np.abs(candidate.instants - reference.instants))
    return Agreement(float(gap[worst] / step), float(gap[worst] * 1e3), float(reference.instants[worst] * 1e9),
                     int(gap.size), float(shift * 1e12))


def power_deviation(reference, candidate):
    """Relative difference of power_mw from the reference run's."""
    base = reference.figures["power_mw"]
    if base <= 0:
        raise MeasurementError(f"the reference run's power_mw is {base}")
    return (candidate.figures["power_mw"] - base) / base


def check_pair(reference, candidate):
    if not reference.reference:
        raise MeasurementError(f"{reference.folder} did not run at the reference tolerance")
    if candidate.reference:
        raise MeasurementError(f"{candidate.folder} ran at the reference tolerance, not at the deck's own")


def compare_corner(reference_out, candidate_out):
    reference = read_ramp(reference_out)
    candidate = read_ramp(candidate_out)
    check_pair(reference, candidate)
    return reference, candidate, agreement(reference, candidate, step_volts(reference.parasitic))


def compare_power(reference_out, candidate_out):
    reference = read_power(reference_out)
    candidate = read_power(candidate_out)
    check_pair(reference, candidate)
    return reference, candidate, power_deviation(reference, candidate), agreement(reference, candidate, POWER_STEP)


def run_lines(reference, candidate):
    lines = [f"  codes, reference: {' '.join(map(str, reference.codes))}",
             f"  codes, deck:      {' '.join(map(str, candidate.codes))}"
             f"{'' if candidate.codes == reference.codes else '  (differ)'}",
             f"  CPU: {reference.cpu_seconds / 60:.2f} and {candidate.cpu_seconds / 60:.2f} minutes, "
             f"{reference.points} and {candidate.points} time points"]
    for run in (reference, candidate):
        if run.status not in ("", "0"):
            lines.append(f"  signoff sim exited with {run.status} for {run.folder}: a row missed or the run failed")
    return lines


def agreement_text(result, unit):
    return (f"largest top-plate difference {result.largest_lsb:.4f} {unit} ({result.largest_mv:.4f} mV) "
            f"at {result.at_ns:.2f} ns over {result.comparisons} comparisons, "
            f"{'within' if result.largest_lsb <= LIMIT_LSB else 'over'} {LIMIT_LSB} LSB; "
            f"comparator clock edges moved by up to {result.shift_ps:.1f} ps")


def failed_status(*runs):
    return any(run.status not in ("", "0") for run in runs)


def report_ramp(folder, corners):
    failed = []
    for corner in corners:
        try:
            reference, candidate, result = compare_corner(folder / f"{corner}_reference", folder / corner)
        except MeasurementError as error:
            print(f"{corner}: {error}")
            failed.append(corner)
            continue
        held = result.largest_lsb <= LIMIT_LSB
        if not held or candidate.codes != reference.codes or failed_status(reference, candidate):
            failed.append(corner)
        print(f"{corner}: {agreement_text(result, 'LSB')}")
        print(f"  p: {reference.parasitic:.4f} and {candidate.parasitic:.4f} units")
        print("\n".join(run_lines(reference, candidate)))
    return failed


def report_power(folder):
    try:
        reference, candidate, deviation, result = compare_power(folder / "power_reference", folder / "power")
    except MeasurementError as error:
        print(f"power: {error}")
        return ["power"]
    held = abs(deviation) <= LIMIT_POWER
    plates_held = result.largest_lsb <= LIMIT_LSB
    print(f"power: power_mw {reference.figures['power_mw']:.6g} and {candidate.figures['power_mw']:.6g}, "
          f"{deviation * 100:+.2f}%, {'within' if held else 'over'} {LIMIT_POWER * 100:.0f}%")
    for name in POWER_FIGURES[1:]:
        print(f"  {name}: {reference.figures[name]:.6g} and {candidate.figures[name]:.6g}")
    print(f"  {agreement_text(result, 'nominal LSB')}")
    print("\n".join(run_lines(reference, candidate)))
    kept = held and plates_held and candidate.codes == reference.codes and not failed_status(reference, candidate)
    return [] if kept else ["power"]


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("ramp", "power") or (arguments[0] == "ramp") != (len(arguments) > 2):
        print("usage: python3 -m firma.tolerance ramp FOLDER CORNER... | power FOLDER", file=sys.stderr)
        return 2
    bench, folder = arguments[0], Path(arguments[1])
    failed = report_ramp(folder, arguments[2:]) if bench == "ramp" else report_power(folder)
    if failed:
        print(f"tolerance comparison failed at {', '.join(failed)}")
        return 1
    print(f"tolerance comparison held at {', '.join(arguments[2:]) if bench == 'ramp' else 'power, tt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
