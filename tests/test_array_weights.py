import math

import numpy as np
import pytest

from firma import array_bench, array_weights

UNIT = array_weights.unit_farads(2, 2)


def small_array(extra="", skip_unit=None):
    # two bits a side: one unit on bit 0, two on bit 1
    ports = "top_p top_n bot_p1 bot_p0 bot_n1 bot_n0 vss"
    lines = ["* extracted", f".subckt cap_array {ports}"]
    count = 0
    for side in ("p", "n"):
        for bit in (0, 1):
            for unit in range(2 ** bit):
                if (side, bit, unit) == skip_unit:
                    continue
                lines.append(f"X{count} top_{side} bot_{side}{bit} sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
                count += 1
    lines += [
        "X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
        "Cw0 bot_p1 top_p 0.5f",
        "Cw1 top_p vss 3e-15",
        "Cw2 top_p untied_substrate",
        "+ 1.0f",
        "Cw3 bot_p0 vss 1e-15",
        "Cw4 top_n top_p 0.25f",
        "Rsubstrate untied_substrate 0 1m",
        extra,
        ".ends cap_array",
    ]
    return "\n".join(lines) + "\n"


# known answers

def test_unit_is_the_kit_model_at_typical():
    assert UNIT == pytest.approx(2.0e-15 * 2.15 * 2.15)


def test_weights_and_parasitic_of_a_small_array():
    netlist = array_weights.parse_netlist(small_array())
    result = array_weights.side_weights(netlist, "p", bits=2)
    bit0 = UNIT
    bit1 = 2 * UNIT + 0.5e-15
    mean = (bit0 + bit1) / 3
    assert list(result["units"]) == [1, 2]
    assert result["weights"] == pytest.approx([bit0 / mean, bit1 / mean])
    assert result["weights"].sum() == pytest.approx(3.0)
    assert result["p_farads"] == pytest.approx(3e-15 + 1e-15 + 0.25e-15)
    assert result["p_units"] == pytest.approx(4.25e-15 / mean)


def test_other_side_sees_only_its_own_plates():
    netlist = array_weights.parse_netlist(small_array())
    result = array_weights.side_weights(netlist, "n", bits=2)
    assert result["weights"] == pytest.approx([1.0, 2.0])
    assert result["p_farads"] == pytest.approx(0.25e-15)


def test_spice_numbers():
    assert array_weights.spice_number("9.25f") == pytest.approx(9.25e-15)
    assert array_weights.spice_number("1.2e-14") == pytest.approx(1.2e-14)
    assert array_weights.spice_number("2meg") == pytest.approx(2e6)
    assert array_weights.spice_number("3") == 3.0


def test_layout_size_with_a_mirrored_instance():
    mag = "\n".join([
        "magic", "tech sky130A", "magscale 1 2",
        "<< checkpaint >>", "rect -1000 -1000 9000 9000",
        "<< metal2 >>", "rect 0 0 200 100",
        "use unit unit_0", "timestamp 0", "transform -1 0 1000 0 1 500", "box -100 -50 100 50",
        "<< labels >>", "rlabel metal2 0 0 10 10 0 a",
        "<< end >>",
    ])
    width, height = array_weights.layout_size(mag)
    # x from 0 to 1100, y from 0 to 550, at 0.005 um
    assert width == pytest.approx(5.5)
    assert height == pytest.approx(2.75)


def test_weigh_matches_the_bench_arithmetic():
    result = array_weights.weigh([10e-15, 20e-15, 40e-15, 80e-15], 15e-15)
    assert result["mean_unit"] == pytest.approx(10e-15)
    assert result["weights"] == pytest.approx([1, 2, 4, 8])
    assert result["p_units"] == pytest.approx(1.5)


def test_bench_reads_its_echoes():
    echoes = "\n".join(
        [f"c_top_p_on_top_p = {-(3 * UNIT + 2e-15):.6e}", f"c_bot_p0_on_top_p = {UNIT:.6e}",
         f"c_bot_p1_on_top_p = {2 * UNIT:.6e}", "other output"])
    values = array_bench.read_echoes(echoes)
    top = values[("top_p", "top_p")]
    bits = np.array([values[("bot_p0", "top_p")], values[("bot_p1", "top_p")]])
    result = array_weights.weigh(bits, -top - bits.sum())
    assert result["weights"] == pytest.approx([1, 2])
    assert result["p_units"] == pytest.approx(2e-15 / UNIT)


def test_bench_deck_drives_every_node_once():
    ports = array_bench.ports_of(small_array())
    text = array_bench.deck("header.spice", "cells.spice", ports)
    assert text.splitlines()[0].startswith("*")
    assert "set num_threads=1" in text
    for side in ("p", "n"):
        for node in array_bench.drives(side):
            assert text.count(f"alter v{node} acmag=1") == 1


# refused inputs

def test_missing_netlist_raises():
    with pytest.raises(FileNotFoundError):
        array_weights.report("build/no_such_folder/cap_array.spice", "build/no_such_folder/cap_array.mag")


@pytest.mark.parametrize("garble", [
    "Cw9 top_p vss lots",
    "Cw9 top_p vss",
    "M1 d g s b nfet w=1 l=1",
    "X8 top_p bot_p0 sky130_fd_pr__cap_mim_m3_2 l=2 w=2",
    "X8 top_p bot_p0 sky130_fd_pr__cap_mim_m3_1 l=2",
    "X8 top_p bot_p0 sky130_fd_pr__cap_mim_m3_1 l=2 w",
    "Cw9 top_p floating_piece 1f",
    ".subckt inner a b",
])
def test_garbled_netlist_raises(garble):
    with pytest.raises(ValueError):
        array_weights.parse_netlist(small_array(extra=garble))


def test_truncated_netlist_raises():
    text = small_array().replace(".ends cap_array\n", "")
    with pytest.raises(ValueError):
        array_weights.parse_netlist(text)


def test_missing_bit_raises():
    netlist = array_weights.parse_netlist(small_array(skip_unit=("p", 0, 0)))
    with pytest.raises(ValueError):
        array_weights.side_weights(netlist, "p", bits=2)


def test_missing_port_raises():
    netlist = array_weights.parse_netlist(small_array())
    with pytest.raises(ValueError):
        array_weights.side_weights(netlist, "p", bits=3)


def test_bench_missing_echo_raises():
    values = array_bench.read_echoes("c_top_p_on_top_p = -3e-14\n")
    with pytest.raises(ValueError):
        array_bench.side_result(values, "p")


def test_weigh_refuses_nonsense():
    with pytest.raises(ValueError):
        array_weights.weigh([10e-15, math.nan], 0.0)
    with pytest.raises(ValueError):
        array_weights.weigh([10e-15, 20e-15], -1e-15)


def test_empty_layout_raises():
    with pytest.raises(ValueError):
        array_weights.layout_size("magic\ntech sky130A\n<< end >>\n")
