import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from firma.model_bench import (SWITCH_DELAYS, BenchError, agreement_parameters, block_runs, compile_model, deck_text,
                               expand, printed, project_files, run_model, unit_geometry)


def test_printed_reads_each_name():
    log = "step_ratio = 4.910131e-01\nnoise  =  -2.5e-3\nerror1 = 1\n"
    assert printed(log, ("step_ratio", "noise"), "settle") == {"step_ratio": 0.4910131, "noise": -2.5e-3}


def test_printed_refuses_a_missing_or_garbled_figure():
    with pytest.raises(BenchError, match="ron_ohm"):
        printed("ron_0v_ohm = 65.7\n", ("ron_0v_ohm", "ron_ohm"), "switch")
    with pytest.raises(BenchError, match="ron_ohm"):
        printed("ron_ohm = nan\n", ("ron_ohm",), "switch")


def test_unit_geometry(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cap_array top bot vss\nX0 top bot sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
                       "X1 top bot sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n.ends\n"
                       ".subckt other a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=14 w=14\n.ends\n")
    assert unit_geometry(netlist) == (2.0, 2.0)


def test_unit_geometry_refuses_mixed_units(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cap_array top bot vss\nX0 top bot sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n"
                       "X1 top bot sky130_fd_pr__cap_mim_m3_1 l=2 w=3\n.ends\n")
    with pytest.raises(BenchError, match="not of one size"):
        unit_geometry(netlist)


def test_expand_drops_the_cells_and_inlines_the_rest(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "leaf.spice").write_text(".subckt leaf a\n.ends\n")
    (tmp_path / "spice" / "top.spice").write_text(".include leaf.spice\n.subckt top a\nxleaf a leaf\n.ends\n")
    deck = tmp_path / "benches" / "deck.spice"
    deck.write_text("title\n.include ../spice/top.spice\nxtop n top\n.end\n")
    lines = expand(deck, {"leaf"})
    assert lines == ["title", ".subckt top a", "xleaf a leaf", ".ends", "xtop n top", ".end"]


def test_deck_text_puts_the_corner_last(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.spice").write_text("title\n.param vdd=1.8\nv1 a 0 {vdd}\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a\n.ends\n")
    monkeypatch.setattr("firma.model_bench.ROOT", tmp_path)
    text = deck_text("benches/deck.spice", "header.spice", str(netlist), {"vdd": 1.71}, after=[".param x=1"])
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines.index(".param vdd=1.8") < lines.index(".param x=1") < lines.index(".param vdd=1.71")
    assert lines[-1] == ".end"


def test_deck_text_refuses_a_deck_without_end(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.spice").write_text("title\nv1 a 0 1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setattr("firma.model_bench.ROOT", tmp_path)
    with pytest.raises(BenchError, match="no .end"):
        deck_text("benches/deck.spice", "header.spice", str(netlist), {})


def test_project_files_are_copied_under_lower_case_names(tmp_path, monkeypatch):
    root = tmp_path / "Project"
    (root / "build").mkdir(parents=True)
    (root / "build" / "Image.vvp").write_bytes(b"image")
    folder = tmp_path / "Run"
    folder.mkdir()
    monkeypatch.setattr("firma.model_bench.ROOT", root)
    text = project_files(folder, '.model c d_cosim sim_args=["$ROOT/build/Image.vvp"]\n')
    assert text == '.model c d_cosim sim_args=["./image.vvp"]\n'
    assert (folder / "image.vvp").read_bytes() == b"image"


def test_block_runs_refuse_an_unknown_run(tmp_path):
    with pytest.raises(BenchError, match="no block run named sampler"):
        block_runs(tmp_path, "header.spice", "cells.spice", {}, ("switch", "sampler"))


def switch_figures(delays):
    figures = {"ron_0v_ohm": 60.0, "ron_0v3_ohm": 65.0, "ron_0v6_ohm": 70.0, "ron_0v9_ohm": 75.0, "ron_ohm": 80.0}
    return figures | dict(zip(SWITCH_DELAYS, delays))


def test_agreement_parameters_take_the_turn_off_delay_in_order(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    weights = {"mean_unit": 10e-15, "weights": [2.0 ** bit for bit in range(9)]}
    runs = {"settle": {"step_ratio": 256 / 521, "residue_ratio": 0.0, "vref_shift_mv": 0.1, "vcm_shift_mv": 0.0},
            "switch": switch_figures([0.41, 0.35, 0.30, 0.26, 0.25]), "offset": -0.2,
            "weights": {"p": weights, "n": weights}}
    parameters = agreement_parameters(runs, {"vref": 1.2, "vcm": 0.6})
    assert [parameters[name] for name in ("toff_0v0", "toff_0v3", "toff_0v6", "toff_0v9", "toff_1v2")] == \
        [0.41, 0.35, 0.30, 0.26, 0.25]
    assert parameters["ron_1v2"] == 80.0
    assert parameters["p_units"] == pytest.approx(10.0)
    assert "noise_mv" not in parameters


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_the_model_holds_at_its_effective_instant(tmp_path, monkeypatch):
    monkeypatch.setattr("firma.model_bench.ROOT", Path(__file__).resolve().parents[1])
    executable = compile_model(tmp_path)
    base = {"p_units": 9.0, "unit_ff": 10.0, "offset_mv": 0.0}
    # 100 ohm on 520 units of 10 fF is 0.52 ns of tracking lag
    tables = {f"ron_{level}": 100.0 for level in ("0v0", "0v3", "0v6", "0v9", "1v2")}
    # the delay rises from 0.4 ns at 0 V to 0.7 ns at 1.2 V, 0.1 ns a segment and 0.05 at 0.45 V
    tables |= {"toff_0v0": 0.4, "toff_0v3": 0.5, "toff_0v6": 0.6, "toff_0v9": 0.65, "toff_1v2": 0.7}
    pins = np.array([[0.9, 0.3, 0.01, -0.01], [0.45, 0.75, -0.02, 0.02], [1.04, 0.16, 0.0, 0.0]])
    codes, held = run_model(tmp_path, executable, "agreement", base | tables, "pins", pins=pins)
    instant = {0.9: 0.65, 0.3: 0.5, 0.45: 0.55, 0.75: 0.625}
    expected = [0.6 + 0.01 * (instant[0.9] - 0.52) + 0.01 * (instant[0.3] - 0.52),
                -0.3 - 0.02 * (instant[0.45] - 0.52) - 0.02 * (instant[0.75] - 0.52),
                0.88]
    assert held == pytest.approx(expected, abs=1e-9)
    step = 1.2 / 520
    assert list(codes) == [int(np.floor(value / step)) + 512 for value in expected]

    # without the delay the hold is one RC early alone
    no_delay = {name: (0.0 if name.startswith("toff") else value) for name, value in tables.items()}
    _, held = run_model(tmp_path, executable, "agreement", base | no_delay, "pins_no_delay", pins=pins)
    assert held[0] == pytest.approx(0.6 - 0.02 * 0.52, abs=1e-9)


def test_run_model_refuses_a_garbled_pin_file(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None:
        pytest.skip("needs Icarus")
    monkeypatch.setattr("firma.model_bench.ROOT", Path(__file__).resolve().parents[1])
    executable = compile_model(tmp_path)
    (tmp_path / "bad.pins").write_text("0.9 0.3 0.01\n0.4 x 0 0\n")
    result = subprocess.run(["vvp", "-n", str(executable), "+mode=agreement", "+pins=bad.pins", "+codes=bad.codes"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert "unreadable line" in result.stdout
