import re
from collections import Counter
from pathlib import Path

import pytest

from firma import array_routes, wires
from firma.model_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def geometry():
    return array_routes.read_geometry(ROOT / "layout/cap_array.tcl")


def synthetic_extraction(geometry, extra=()):
    """An extraction of the drawn units with a few parasitics, in the extractor's form."""
    ports = "top_p top_n " + " ".join(f"bot_{side}{bit}" for side in "pn" for bit in range(8, -1, -1)) + " vss"
    lines = [f".subckt cap_array {ports}"]
    for index, unit in enumerate(geometry.units):
        lines.append(f"X{index} top_{unit.side} bot_{unit.side}{unit.bit} sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
    lines += [f"X{len(geometry.units)} vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
              "Cw0 bot_p8 top_p 2.5e-13", "Cw1 bot_p8 vss 2.7e-14", "Cw2 bot_p0 bot_p1 1.3e-14",
              "Cw3 bot_n4 bot_p4 7.8e-16", *extra, "Rsubstrate untied_substrate 0 1m", ".ends cap_array"]
    return "\n".join(lines)


# tcl

def test_tcl_words_keep_braced_groups():
    assert array_routes.tcl_words("{-0.98 -0.70} {0.28 0.56}") == ["-0.98 -0.70", "0.28 0.56"]
    assert array_routes.tcl_words("8 0.8 vss 0.3") == ["8", "0.8", "vss", "0.3"]


def test_tcl_variables_read_sets_and_arrays():
    values = array_routes.tcl_variables("set pitch_x 5.0\nset spine_x(p) {-0.45 -0.15}\n"
                                        "array set slot {4 0 vss 2}\nset unit [magic::gencell x]\n")
    assert values == {"pitch_x": "5.0", "spine_x(p)": "-0.45 -0.15", "slot": {"4": "0", "vss": "2"}}


# drawn geometry

def test_every_bit_has_its_binary_count_of_units(geometry):
    counts = Counter((unit.side, unit.bit) for unit in geometry.units)
    assert counts == {(side, bit): 2 ** bit for side in "pn" for bit in range(9)}


def test_msb_collector_as_drawn(geometry):
    collector = geometry.collectors[("n", 8)]
    # 0.8 um wide at the outer edge, from the lower edge to the top row's track
    assert collector.width == pytest.approx(0.8)
    assert collector.x == pytest.approx(84.43 - 0.03 - 0.4)
    assert collector.top - collector.bottom == pytest.approx(62.0 + 0.98 + 0.05 + 67.2)


def test_units_on_a_channel_are_one_a_column(geometry):
    per_channel = Counter((unit.side, unit.channel, unit.column) for unit in geometry.units)
    assert max(per_channel.values()) == 1
    assert {unit.channel for unit in geometry.units} == set(range(1, 33))


# networks

def lengths(lines, metal):
    return [float(re.search(r"l=([0-9.e+-]+)", line).group(1)) for line in lines if metal in line]


def test_ladder_collector_pieces_add_up_to_its_top_tap(geometry):
    network = wires.Network()
    wires.ladder_network(geometry, network)
    pieces = [line for line in network.lines if line.split()[1].startswith(("bot_n8", "cn8_"))
              and "res_generic_m2" in line]
    top_track = max(unit.track_y for unit in array_routes.units_of(geometry, "n", 8))
    assert sum(lengths(pieces, "m2")) == pytest.approx(top_track - geometry.bottom_pin, rel=1e-3)
    assert len(pieces) == 16


def test_ladder_strap_reaches_the_outer_unit(geometry):
    network = wires.Network()
    wires.ladder_network(geometry, network)
    strap = [line for line in network.lines if re.search(r" (sp_20|tp_20_\d+) tp_20_\d+ ", line)]
    assert len(strap) == 16
    assert sum(lengths(strap, "m4")) == pytest.approx(abs(-77.5 + 0.73 - geometry.spine_x["p"]), rel=1e-3)


def test_lumped_bottom_route_is_one_collector_and_its_rows_side_by_side(geometry):
    network = wires.Network()
    wires.lumped_network(geometry, network, sides=("p",))
    msb = [line for line in network.lines if "cp8 " in line or line.split()[1] == "bot_p8"]
    assert sum("res_generic_m2" in line for line in msb) == 1
    assert sum("res_generic_m1" in line for line in msb) == 16
    assert not any("_n" in line for line in network.lines)


def test_piece_of_no_length_is_refused():
    with pytest.raises(BenchError):
        wires.Network().add("track", "a", "b", 1.0, 0.0)


# subcircuits

def test_ladder_keeps_every_unit_and_every_femtofarad(geometry):
    text = synthetic_extraction(geometry)
    header, body = wires.subckt_block(text, "cap_array")
    ladder = wires.ladder_subckt(header, body, geometry)
    units = [line for line in ladder.splitlines() if "cap_mim" in line and "vss vss" not in line]
    assert len(units) == len(geometry.units)
    assert len({tuple(line.split()[1:3]) for line in units}) == len(geometry.units)
    parasitic = sum(float(line.split()[3]) for line in ladder.splitlines() if line.startswith("Cw"))
    assert parasitic == pytest.approx(2.5e-13 + 2.7e-14 + 1.3e-14 + 7.8e-16, rel=1e-5)
    assert "Rsubstrate untied_substrate 0 1m" in ladder


def test_ladder_refuses_an_extraction_that_differs_from_the_script(geometry):
    text = synthetic_extraction(geometry).replace("top_p bot_p3 sky130", "top_p bot_p2 sky130", 1)
    header, body = wires.subckt_block(text, "cap_array")
    with pytest.raises(BenchError):
        wires.ladder_subckt(header, body, geometry)


def test_settle_deck_array_moves_to_the_wired_subckt():
    deck = (ROOT / wires.SETTLE).read_text()
    wired = wires.with_array(deck, "cap_array_ladder")
    assert "bot_n0 vss cap_array_ladder\n" in wired
    assert wired.count("cap_array_ladder") == 1


def test_driver_replacement_drops_the_old_subckts():
    netlist = ".subckt driver_bank a b\nx1 a b old\n.ends\n.subckt drv_inv in out\nm1\n.ends\n.subckt other\n.ends\n"
    replaced = wires.with_subckts(netlist, ".subckt driver_bank a b\nx1 a b new\n.ends\n")
    assert "old" not in replaced and "new" in replaced
    assert ".subckt drv_inv" in replaced and ".subckt other" in replaced
