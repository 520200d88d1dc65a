import numpy as np
import pytest

from firma.ramp import MeasurementError, log_number, step_volts
from firma.tolerance import (POWER_STEP, REFERENCE_MARK, PowerRun, RampRun, agreement, compare_corner,
                             compare_power, comparison_instants, main, plate_difference, power_deviation, read_power,
                             read_ramp)

VDD = 1.8
EDGES = (10e-9, 30e-9, 50e-9)


def clock_wave(time, edges=EDGES, width=5e-9, rise=0.1e-9):
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return VDD * wave


def write_columns(path, time, columns):
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, table)


def write_plates(folder, offsets=(0.0, 0.0, 0.0)):
    time = np.linspace(0, 80e-9, 8001)
    difference = 0.1 + 1e6 * time
    for edge, offset in zip(EDGES, offsets):
        difference = difference + offset * (np.abs(time - edge) < 1e-9)
    write_columns(folder / "plate_waves.txt", time, (0.6 + difference / 2, 0.6 - difference / 2, clock_wave(time)))


def write_run(folder, offsets=(0.0, 0.0, 0.0), reference=False, code=600, parasitic=15.0, cpu=300.0):
    folder.mkdir(parents=True)
    write_plates(folder, offsets)
    time = np.linspace(0, 80e-9, 8001)
    valid = VDD * (time > 60e-9)
    bits = [VDD * ((code >> bit) & 1) * np.ones_like(time) for bit in range(9, -1, -1)]
    latch = np.zeros_like(time)
    write_columns(folder / "ramp_waves.txt", time, (clock_wave(time), np.zeros_like(time), valid, *bits, latch, latch))
    lines = [REFERENCE_MARK] if reference else []
    lines += [f"Total analysis time (seconds) = {cpu}", "Transient timepoints = 8001", f"p_units = {parasitic}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def run_with(difference, instants=np.array(EDGES)):
    return RampRun(folder=None, reference=False, cpu_seconds=1.0, points=1, codes=[], instants=np.asarray(instants),
                   difference=np.asarray(difference, dtype=float), parasitic=15.0)


def power_with(power_mw):
    return PowerRun(folder=None, reference=False, cpu_seconds=1.0, points=1, codes=[],
                    figures={"power_mw": power_mw})


def test_instants_at_rising_edges():
    time = np.linspace(0, 80e-9, 8001)
    assert comparison_instants(time, clock_wave(time)) == pytest.approx(EDGES, abs=1e-12)
    with pytest.raises(MeasurementError):
        comparison_instants(time, np.zeros_like(time))


def test_difference_read_at_each_instant():
    time = np.linspace(0, 80e-9, 801)
    waves = {"xadc.top_p": 0.6 + 1e6 * time, "xadc.top_n": 0.6 - 1e6 * time}
    assert plate_difference(time, waves, np.array(EDGES)) == pytest.approx([0.02, 0.06, 0.1])


def test_known_answer_in_lsb():
    step = step_volts(15.0)
    result = agreement(run_with([0.1, 0.2, 0.3]), run_with([0.1, 0.2 + 0.5 * step, 0.3]), step)
    assert result.largest_lsb == pytest.approx(0.5)
    assert result.at_ns == pytest.approx(30)
    assert result.comparisons == 3


@pytest.mark.parametrize("gaps", [(0.3, 0.0, -0.05), (-0.05, 0.0, 0.3), (0.05, 0.0, -0.3), (-0.3, 0.0, 0.05)])
def test_largest_in_either_order_and_sign(gaps):
    step = 1e-3
    reference = run_with([0.0, 0.0, 0.0])
    assert agreement(reference, run_with(np.array(gaps) * step), step).largest_lsb == pytest.approx(0.3)
    assert agreement(run_with(np.array(gaps) * step), reference, step).largest_lsb == pytest.approx(0.3)


def test_comparison_counts_must_match():
    with pytest.raises(MeasurementError):
        agreement(run_with([0.0, 0.0, 0.0]), run_with([0.0, 0.0], EDGES[:2]), 1e-3)


def test_whole_runs_compared(tmp_path):
    step = step_volts(15.0)
    reference = write_run(tmp_path / "tt_reference", reference=True, cpu=1100.0)
    candidate = write_run(tmp_path / "tt", offsets=(0.0, 0.0, -0.07 * step), cpu=300.0)
    reference_run, candidate_run, result = compare_corner(reference, candidate)
    assert result.largest_lsb == pytest.approx(0.07, abs=1e-6)
    assert result.at_ns == pytest.approx(50, abs=1e-3)
    assert reference_run.codes == candidate_run.codes == [600]
    assert (reference_run.cpu_seconds, candidate_run.cpu_seconds) == (1100.0, 300.0)


def test_runs_at_the_wrong_tolerance_refused(tmp_path):
    first = write_run(tmp_path / "first")
    second = write_run(tmp_path / "second", reference=True)
    with pytest.raises(MeasurementError):
        compare_corner(first, second)


def test_missing_files_raise(tmp_path):
    with pytest.raises(MeasurementError):
        read_ramp(tmp_path / "nothing")
    folder = write_run(tmp_path / "run")
    (folder / "plate_waves.txt").unlink()
    with pytest.raises(MeasurementError):
        read_ramp(folder)


def test_garbled_files_raise(tmp_path):
    folder = write_run(tmp_path / "waves")
    (folder / "plate_waves.txt").write_text("0 0.1 0 0.2 0 x\n1e-9 0.1 1e-9 0.2 1e-9 1.8\n")
    with pytest.raises(MeasurementError):
        read_ramp(folder)
    folder = write_run(tmp_path / "log")
    (folder / "run.log").write_text("Total analysis time (seconds) = soon\nTransient timepoints = 1\np_units = 15\n")
    with pytest.raises(MeasurementError):
        read_ramp(folder)


def test_log_number_given_once():
    assert log_number("Transient timepoints = 12\n", "Transient timepoints") == 12
    with pytest.raises(MeasurementError):
        log_number("Transient timepoints = 12\nTransient timepoints = 13\n", "Transient timepoints")
    with pytest.raises(MeasurementError):
        log_number("", "Transient timepoints")


def write_power_run(folder, power_mw, reference=False, codes=(300, 700, 512), offsets=(0.0, 0.0, 0.0)):
    folder.mkdir(parents=True)
    write_plates(folder, offsets)
    time = np.linspace(0, 400e-9, 4001)
    valid = np.zeros_like(time)
    data = np.zeros((10, time.size))
    for index, code in enumerate(codes):
        start = 100e-9 * (index + 1)
        valid[(time > start) & (time < start + 10e-9)] = VDD
        later = time > start - 5e-9
        for bit in range(10):
            data[9 - bit, later] = VDD * ((code >> bit) & 1)
    write_columns(folder / "power_waves.txt", time, (clock_wave(time), valid, *data))
    lines = [REFERENCE_MARK] if reference else []
    lines += ["Total analysis time (seconds) = 600", "Transient timepoints = 4001", f"power_mw = {power_mw}",
              "vdd_mw = 0.27", "ref_mw = 0.03", "cm_mw = -0.001"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("pair, deviation", [((0.300, 0.306), 0.02), ((0.306, 0.300), -0.0196078)])
def test_power_deviation_either_way(pair, deviation):
    assert power_deviation(power_with(pair[0]), power_with(pair[1])) == pytest.approx(deviation, abs=1e-6)
    with pytest.raises(MeasurementError):
        power_deviation(power_with(0.0), power_with(0.3))


def test_power_runs_compared(tmp_path):
    reference = write_power_run(tmp_path / "power_reference", 0.301, reference=True)
    candidate = write_power_run(tmp_path / "power", 0.299)
    reference_run, candidate_run, deviation, result = compare_power(reference, candidate)
    assert deviation == pytest.approx(-0.002 / 0.301)
    assert reference_run.codes == candidate_run.codes == [300, 700, 512]
    assert result.largest_lsb == 0.0 and result.comparisons == 3


def test_power_plates_read_in_nominal_steps(tmp_path, capsys):
    write_power_run(tmp_path / "power_reference", 0.301, reference=True)
    candidate = write_power_run(tmp_path / "power", 0.301, offsets=(0.0, 0.04 * POWER_STEP, 0.0))
    assert POWER_STEP == pytest.approx(2.4 / 1024)
    assert main(["power", str(tmp_path)]) == 0
    assert "0.0400 nominal LSB" in capsys.readouterr().out
    (candidate / "plate_waves.txt").unlink()
    with pytest.raises(MeasurementError):
        read_power(candidate)


def test_power_comparison_fails_on_moved_plates(tmp_path, capsys):
    write_power_run(tmp_path / "power_reference", 0.301, reference=True)
    write_power_run(tmp_path / "power", 0.301, offsets=(0.12 * POWER_STEP, 0.0, 0.0))
    assert main(["power", str(tmp_path)]) == 1
    assert "over 0.1 LSB" in capsys.readouterr().out


def test_power_comparison_fails_on_moved_codes(tmp_path, capsys):
    write_power_run(tmp_path / "power_reference", 0.301, reference=True)
    write_power_run(tmp_path / "power", 0.301, codes=(300, 701, 512))
    assert main(["power", str(tmp_path)]) == 1
    assert "(differ)" in capsys.readouterr().out


def test_power_log_without_figures_raises(tmp_path):
    write_power_run(tmp_path / "power_reference", 0.301, reference=True)
    folder = write_power_run(tmp_path / "power", 0.3)
    (folder / "run.log").write_text("Total analysis time (seconds) = 600\nTransient timepoints = 4001\n")
    assert main(["power", str(tmp_path)]) == 1


def test_ramp_report_over_the_limit_fails(tmp_path, capsys):
    step = step_volts(15.0)
    write_run(tmp_path / "tt_reference", reference=True)
    write_run(tmp_path / "tt", offsets=(0.15 * step, 0.0, 0.0))
    assert main(["ramp", str(tmp_path), "tt"]) == 1
    assert "over 0.1 LSB" in capsys.readouterr().out
    (tmp_path / "tt.status").write_text("0\n")
    write_run(tmp_path / "ss_reference", reference=True)
    write_run(tmp_path / "ss", offsets=(0.05 * step, 0.0, 0.0))
    assert main(["ramp", str(tmp_path), "ss"]) == 0
    (tmp_path / "ss.status").write_text("1\n")
    assert main(["ramp", str(tmp_path), "ss"]) == 1


def test_ramp_comparison_fails_on_moved_codes(tmp_path, capsys):
    write_run(tmp_path / "ss_reference", reference=True, code=447)
    write_run(tmp_path / "ss", code=446)
    assert main(["ramp", str(tmp_path), "ss"]) == 1
    assert "(differ)" in capsys.readouterr().out
