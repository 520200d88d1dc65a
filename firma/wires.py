"""Wires study: the settle bench with the array's drawn routes as the kit's metal resistors.

Three runs of benches/settle.spice at the corner, each in a folder of its own:
the extracted array as it is, the array with each route's whole resistance in
series at its pins (lumped), and the array with its routes as ladders that tap
every unit where it is drawn (ladder). The resistors are the kit's
res_generic_m1, m2 and m4, so their sheet resistance, narrowing and temperature
coefficient follow the corner. Vias and the top plates' short stubs are left out.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from firma import array_routes
from firma.model_bench import BenchError, deck_text, printed, run_ngspice, signoff_run

SCRIPT = "layout/cap_array.tcl"
SETTLE = "benches/settle.spice"
METAL = {"track": "sky130_fd_pr__res_generic_m1", "collector": "sky130_fd_pr__res_generic_m2",
         "strap": "sky130_fd_pr__res_generic_m4", "spine": "sky130_fd_pr__res_generic_m4"}
# shorter pieces are joined to the next, since a piece of no length has no resistance to model
SHORTEST = 0.05
# parasitic capacitors of the extraction are spread over at most this many places on their net
PIECES = 16
BITS = range(9)


class Network:
    """Resistors of one netlist, with the kit's metal models."""

    def __init__(self):
        self.lines = []

    def add(self, kind, node_a, node_b, width, length):
        if node_a == node_b:
            return
        if length < SHORTEST:
            raise BenchError(f"{kind} piece from {node_a} to {node_b} is {length:.3f} um long")
        self.lines.append(f"r{len(self.lines)} {node_a} {node_b} {METAL[kind]} w={width:.4g} l={length:.4g}")


def bottom_node(unit):
    return f"u{unit.side}{unit.bit}_{unit.row}_{unit.column}"


def top_node(unit):
    return f"t{unit.side}_{unit.channel}_{unit.column}"


def row_groups(geometry, side, bit):
    rows = defaultdict(list)
    for unit in array_routes.units_of(geometry, side, bit):
        rows[unit.row].append(unit)
    return rows


def channel_groups(geometry, side):
    channels = defaultdict(list)
    for unit in geometry.units:
        if unit.side == side:
            channels[unit.channel].append(unit)
    return channels


def ladder_network(geometry, network):
    """Every route as a chain of pieces between the places where it is tapped."""
    for side in array_routes.SIDES:
        for bit in BITS:
            collector = geometry.collectors[(side, bit)]
            rows = row_groups(geometry, side, bit)

            # collector from its pin up past each row's track
            taps = sorted(rows, key=lambda row: rows[row][0].track_y)
            node, y = f"bot_{side}{bit}", geometry.bottom_pin
            for row in taps:
                tap, tap_y = f"c{side}{bit}_{row}", rows[row][0].track_y
                network.add("collector", node, tap, collector.width, tap_y - y)
                node, y = tap, tap_y

            # row tracks from the collector inward, one piece a unit
            for row in taps:
                node, x = f"c{side}{bit}_{row}", collector.x
                for unit in sorted(rows[row], key=lambda unit: abs(unit.tap_x - collector.x)):
                    network.add("track", node, bottom_node(unit), unit.track_width, abs(unit.tap_x - x))
                    node, x = bottom_node(unit), unit.tap_x

        # spine from its pin at the upper edge down past each channel, straps from the spine outward
        channels = channel_groups(geometry, side)
        node, y = f"top_{side}", geometry.spine_pin
        for channel in sorted(channels, reverse=True):
            tap, tap_y = f"s{side}_{channel}", geometry.channel_y[channel]
            network.add("spine", node, tap, geometry.spine_width[side], y - tap_y)
            node, y = tap, tap_y
        for channel, units in channels.items():
            node, x = f"s{side}_{channel}", geometry.spine_x[side]
            for unit in sorted(units, key=lambda unit: abs(unit.stub_x - geometry.spine_x[side])):
                network.add("strap", node, top_node(unit), geometry.strap_width, abs(unit.stub_x - x))
                node, x = top_node(unit), unit.stub_x


def lumped_network(geometry, network, sides=array_routes.SIDES):
    """Each route whole, in series at the pin: the collector, then every row track of the bit side by side."""
    for side in sides:
        for bit in BITS:
            collector = geometry.collectors[(side, bit)]
            rows = row_groups(geometry, side, bit)
            top_track = max(units[0].track_y for units in rows.values())
            middle = f"c{side}{bit}"
            network.add("collector", f"bot_{side}{bit}", middle, collector.width, top_track - geometry.bottom_pin)
            for units in rows.values():
                reach = max(abs(unit.tap_x - collector.x) for unit in units)
                network.add("track", middle, f"bot_{side}{bit}_array", units[0].track_width, reach)

        channels = channel_groups(geometry, side)
        lowest = geometry.channel_y[min(channels)]
        middle = f"s{side}"
        network.add("spine", f"top_{side}", middle, geometry.spine_width[side], geometry.spine_pin - lowest)
        for units in channels.values():
            reach = max(abs(unit.stub_x - geometry.spine_x[side]) for unit in units)
            network.add("strap", middle, f"top_{side}_array", geometry.strap_width, reach)


def subckt_block(text, name):
    """Header line, body lines and .ends of one subcircuit of a netlist."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            header = [line]
            index = start + 1
            while index < len(lines) and lines[index].startswith("+"):
                header.append(lines[index])
                index += 1
            for end in range(index, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return header, lines[index:end]
    raise BenchError(f"the netlist has no subcircuit {name}")


def ports_of(header):
    words = " ".join(line.lstrip("+") for line in header).split()
    return words[2:]


def lumped_subckt(header, geometry):
    ports = ports_of(header)
    network = Network()
    lumped_network(geometry, network)
    inner = [f"{port}_array" if port.startswith(("bot_", "top_")) else port for port in ports]
    return "\n".join([f".subckt cap_array_lumped {' '.join(ports)}", f"xinner {' '.join(inner)} cap_array",
                      *network.lines, ".ends cap_array_lumped"])


def spread(nodes, count):
    return [nodes[index * len(nodes) // count] for index in range(count)]


def ladder_subckt(header, body, geometry):
    """The extracted array with each unit on its own place of the routes and its parasitics spread along them."""
    ports = ports_of(header)
    units = defaultdict(list)
    for unit in geometry.units:
        units[(unit.side, unit.bit)].append(unit)
    bottoms = {f"bot_{side}{bit}": [bottom_node(unit) for unit in found] for (side, bit), found in units.items()}
    tops = {f"top_{side}": [top_node(unit) for unit in geometry.units if unit.side == side]
            for side in array_routes.SIDES}
    places = bottoms | tops

    lines = []
    placed = defaultdict(int)
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if "sky130_fd_pr__cap_mim_m3_1" in fields and fields[1] in tops and fields[2] in bottoms:
            match = re.match(r"bot_([pn])(\d)", fields[2])
            key = (match.group(1), int(match.group(2)))
            if fields[1] != f"top_{key[0]}":
                raise BenchError(f"unit {fields[0]} joins {fields[1]} to {fields[2]}")
            if placed[key] == len(units[key]):
                raise BenchError(f"the extraction has more units of bit {key[1]} on side {key[0]} than the layout script")
            unit = units[key][placed[key]]
            placed[key] += 1
            lines.append(" ".join([fields[0], top_node(unit), bottom_node(unit), *fields[3:]]))
        elif fields[0][0].lower() == "c" and len(fields) == 4:
            name, net_a, net_b, value = fields
            if net_a in bottoms and net_b == f"top_{net_a[4]}":
                pairs = [(bottom_node(unit), top_node(unit)) for unit in units[(net_a[4], int(net_a[5]))]]
            elif net_b in bottoms and net_a == f"top_{net_b[4]}":
                pairs = [(top_node(unit), bottom_node(unit)) for unit in units[(net_b[4], int(net_b[5]))]]
            else:
                nodes_a, nodes_b = places.get(net_a, [net_a]), places.get(net_b, [net_b])
                count = min(PIECES, max(len(nodes_a), len(nodes_b)))
                pairs = list(zip(spread(nodes_a, count), spread(nodes_b, count)))
            pairs = spread(pairs, min(PIECES, len(pairs)))
            piece = float(value) / len(pairs)
            lines += [f"{name}_{index} {a} {b} {piece:.6g}" for index, (a, b) in enumerate(pairs)]
        else:
            lines.append(line)
    for key, found in units.items():
        if placed[key] != len(found):
            raise BenchError(f"the extraction has {placed[key]} units of bit {key[1]} on side {key[0]}, "
                             f"the layout script {len(found)}")

    network = Network()
    ladder_network(geometry, network)
    return "\n".join([f".subckt cap_array_ladder {' '.join(ports)}", *lines, *network.lines,
                      ".ends cap_array_ladder"])


def with_array(text, name):
    """The settle deck with its array instance on another subcircuit."""
    pattern = re.compile(r"^(xarray top_p top_n[^\n]*\n(?:\+[^\n]*\n)*?\+[^\n]*?)\bcap_array[ \t]*$", re.MULTILINE)
    replaced, count = pattern.subn(lambda match: match.group(1) + name, text)
    if count != 1:
        raise BenchError(f"{SETTLE} has {count} array instances where one was expected")
    return replaced


def with_subckts(netlist_text, replacement):
    """A netlist with every subcircuit that the replacement defines taken from it."""
    names = [fields[1] for fields in (line.split() for line in replacement.splitlines())
             if len(fields) > 1 and fields[0].lower() == ".subckt"]
    kept = []
    skipping = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and fields[:1] and fields[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept + [replacement, ""])


def route_resistances(folder, header, network_lines, pins):
    """Resistance of each lumped route between its two pins, by the kit's models at the corner."""
    lines = ["wires study: route resistance", f".include {header}", *network_lines]
    for index, (pin, far) in enumerate(pins):
        lines += [f"vtest{index} {pin} 0 dc 1", f"vfar{index} {far} 0 dc 0"]
    lines += [".control", "op"]
    lines += [f"let r_{index} = 1 / abs(i(vtest{index}))" for index in range(len(pins))]
    lines += [f"print r_{index}" for index in range(len(pins))]
    lines += [".endc", ".end", ""]
    log = run_ngspice(folder, "\n".join(lines))
    values = printed(log, [f"r_{index}" for index in range(len(pins))], folder)
    return [values[f"r_{index}"] for index in range(len(pins))]


def settle(folder, header, netlist, corner, array=None):
    # the study compares the aligned case alone
    text = deck_text(SETTLE, header, netlist, corner, after=[".param skew_cases=0"])
    if array:
        text = with_array(text, array)
    log = run_ngspice(folder, text)
    return printed(log, ("msb_settle_ns", "step_ratio", "residue_ratio", "vref_error_mv", "overlap_ua"), folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--driver", help="a driver bank netlist to simulate in place of the configuration's")
    parser.add_argument("--geometry", default=SCRIPT)
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist, corner = signoff_run()
    except KeyError as error:
        print(f"wires: {error} is not set", file=sys.stderr)
        return 1

    try:
        geometry = array_routes.read_geometry(arguments.geometry)
        netlist_text = Path(netlist).read_text()
        if arguments.driver:
            netlist_text = with_subckts(netlist_text, Path(arguments.driver).read_text())
        array_header, array_body = subckt_block(netlist_text, "cap_array")
        netlist_text = "\n".join([netlist_text, lumped_subckt(array_header, geometry),
                                  ladder_subckt(array_header, array_body, geometry), ""])
        folder.mkdir(parents=True, exist_ok=True)
        wired = folder / "wired_cells.spice"
        wired.write_text(netlist_text)

        lumped = Network()
        lumped_network(geometry, lumped, sides=("p",))
        pins = [(f"bot_p{bit}", f"bot_p{bit}_array") for bit in BITS] + [("top_p", "top_p_array")]
        resistances = route_resistances(folder / "routes", header, lumped.lines, pins)

        runs = {name: settle(folder / name, header, str(wired), corner, array)
                for name, array in (("extracted", None), ("lumped", "cap_array_lumped"),
                                    ("ladder", "cap_array_ladder"))}
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1

    figures = {f"lumped_bottom{bit}_ohm": resistances[bit] for bit in BITS}
    figures["lumped_top_ohm"] = resistances[-1]
    for name, run in runs.items():
        figures |= {f"{name}_{figure}": value for figure, value in run.items()}
    figures["ladder_over_extracted"] = runs["ladder"]["msb_settle_ns"] / runs["extracted"]["msb_settle_ns"]
    figures["lumped_over_extracted"] = runs["lumped"]["msb_settle_ns"] / runs["extracted"]["msb_settle_ns"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
