"""Bit weights and top-plate parasitic of the drawn capacitor array, from its extracted netlist."""

import argparse
import re
import sys

import numpy as np

UNIT_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
BITS = 9
SIDES = ("p", "n")

# kit's combined models at the typical corner: c = ca (w + dw) (l + dw)
MIM_AREA_FF = 2.0
MIM_GROWTH_UM = 0.15

# Magic's lambda in the sky130A technology
LAMBDA_UM = 0.01

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE value such as 1.2e-14, 9.25f or 2; anything else is refused."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def unit_farads(width, length):
    return MIM_AREA_FF * 1e-15 * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_netlist(text, cell="cap_array"):
    """Ports, MIM devices (top, bottom, farads) and capacitors (a, b, farads) of one flat subcircuit."""
    ports = None
    ended = False
    devices = []
    capacitors = []
    tied = set()
    for number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise ValueError(f"line {number}: a second .subckt; the netlist must be flat")
            if len(fields) < 3 or fields[1] != cell:
                raise ValueError(f"line {number}: expected .subckt {cell} with its ports")
            ports = fields[2:]
        elif head == ".ends":
            if ports is None or ended:
                raise ValueError(f"line {number}: .ends out of place")
            ended = True
        elif head == ".end":
            continue
        elif ports is None or ended:
            raise ValueError(f"line {number}: outside .subckt {cell}: {line}")
        elif head.startswith("x"):
            devices.append(parse_device(number, fields))
        elif head.startswith("c"):
            if len(fields) != 4:
                raise ValueError(f"line {number}: capacitor needs two nodes and a value: {line}")
            try:
                value = spice_number(fields[3])
            except ValueError as error:
                raise ValueError(f"line {number}: {error}") from None
            capacitors.append((fields[1], fields[2], value))
        elif head.startswith("r"):
            # a resistor changes no capacitance; the extraction ties floating nodes down with one
            if len(fields) != 4:
                raise ValueError(f"line {number}: resistor needs two nodes and a value: {line}")
            try:
                spice_number(fields[3])
            except ValueError as error:
                raise ValueError(f"line {number}: {error}") from None
            tied.update(fields[1:3])
        else:
            raise ValueError(f"line {number}: not a MIM unit, capacitor or resistor: {line}")
    if ports is None or not ended:
        raise ValueError(f"no complete .subckt {cell}")
    if not devices:
        raise ValueError(f"no {UNIT_DEVICE} in .subckt {cell}")

    # a net that is no port and has no resistor to one floats, and its charge sharing would hide in p
    nets = {node for device in devices for node in device[:2]} | {node for cap in capacitors for node in cap[:2]}
    floating = sorted(nets - set(ports) - tied - {"0"})
    if floating:
        raise ValueError(f"nets that are no port float: {', '.join(floating[:5])}")
    return {"ports": ports, "devices": devices, "capacitors": capacitors}


def parse_device(number, fields):
    if len(fields) < 4 or fields[3] != UNIT_DEVICE:
        raise ValueError(f"line {number}: only {UNIT_DEVICE} is expected: {' '.join(fields)}")
    sizes = {}
    for field in fields[4:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"line {number}: parameter without a value: {field}")
        try:
            sizes[key.lower()] = spice_number(value)
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
    if set(sizes) - {"w", "l", "m", "mult"} or "w" not in sizes or "l" not in sizes:
        raise ValueError(f"line {number}: expected w and l only: {' '.join(fields)}")
    copies = sizes.get("m", 1) * sizes.get("mult", 1)
    return (fields[1], fields[2], copies * unit_farads(sizes["w"], sizes["l"]), copies)


def side_weights(netlist, side, bits=BITS):
    """Each bit's capacitance to the top plate in units of the side's mean unit, and p."""
    top = f"top_{side}"
    bottoms = [f"bot_{side}{bit}" for bit in range(bits)]
    for node in [top] + bottoms:
        if node not in netlist["ports"]:
            raise ValueError(f"port {node} is missing")

    bit_farads = np.zeros(bits)
    units = np.zeros(bits)
    other = 0.0
    for first, second, farads, copies in netlist["devices"]:
        if top not in (first, second):
            continue
        far = second if first == top else first
        if far in bottoms:
            bit_farads[bottoms.index(far)] += farads
            units[bottoms.index(far)] += copies
        elif far != top:
            other += farads
    for first, second, farads in netlist["capacitors"]:
        if top not in (first, second) or first == second:
            continue
        far = second if first == top else first
        if far in bottoms:
            bit_farads[bottoms.index(far)] += farads
        else:
            other += farads

    for bit in range(bits):
        if units[bit] == 0:
            raise ValueError(f"bit {bit} of side {side} has no unit")
    result = weigh(bit_farads, other)
    result["units"] = units.astype(int)
    return result


def weigh(bit_farads, other_farads):
    """Weights in units of the mean unit, sum(C) / (2^bits - 1), and the rest of the top plate's capacitance."""
    bit_farads = np.asarray(bit_farads, dtype=float)
    if bit_farads.ndim != 1 or not np.all(np.isfinite(bit_farads)) or np.any(bit_farads <= 0):
        raise ValueError(f"bit capacitances must be positive and finite: {bit_farads}")
    if not np.isfinite(other_farads) or other_farads < 0:
        raise ValueError(f"top plate's other capacitance must be finite and not negative: {other_farads}")
    bits = bit_farads.size
    mean = bit_farads.sum() / (2 ** bits - 1)
    return {
        "farads": bit_farads,
        "weights": bit_farads / mean,
        "ideal": 2.0 ** np.arange(bits),
        "mean_unit": mean,
        "p_farads": float(other_farads),
        "p_units": float(other_farads) / mean,
    }


def layout_size(text):
    """Width and height in um of a .mag cell: its own rectangles and its instances' boxes."""
    scale = LAMBDA_UM
    section = None
    points = []
    transform = None
    for number, raw in enumerate(text.splitlines(), 1):
        fields = raw.split()
        if not fields:
            continue
        if fields[0] == "magscale":
            scale = LAMBDA_UM * int(fields[1]) / int(fields[2])
        elif fields[0] == "<<":
            section = fields[1]
        elif fields[0] == "rect" and section not in ("checkpaint", "labels") and not section.startswith("error"):
            x1, y1, x2, y2 = (int(value) for value in fields[1:5])
            points += [(x1, y1), (x2, y2)]
        elif fields[0] == "use":
            transform = None
        elif fields[0] == "transform":
            transform = [int(value) for value in fields[1:7]]
        elif fields[0] == "box":
            if transform is None:
                raise ValueError(f"line {number}: instance box without a transform")
            a, b, c, d, e, f = transform
            x1, y1, x2, y2 = (int(value) for value in fields[1:5])
            for x, y in ((x1, y1), (x2, y2), (x1, y2), (x2, y1)):
                points.append((a * x + b * y + c, d * x + e * y + f))
    if not points:
        raise ValueError("no geometry in the layout")
    corners = np.array(points, dtype=float) * scale
    width, height = corners.max(axis=0) - corners.min(axis=0)
    return float(width), float(height)


def report(netlist_path, layout_path):
    with open(netlist_path) as handle:
        netlist = parse_netlist(handle.read())
    lines = [f"extracted array: {netlist_path}",
             f"unit from the kit model at tt: {unit_farads(2, 2) * 1e15:.3f} fF",
             "",
             "| side | bit | units | weight | ideal | error |",
             "|---|---|---|---|---|---|"]
    summary = []
    for side in SIDES:
        result = side_weights(netlist, side)
        for bit in reversed(range(BITS)):
            weight = result["weights"][bit]
            ideal = result["ideal"][bit]
            lines.append(f"| {side} | {bit} | {result['units'][bit]} | {weight:.4f} | {ideal:.0f} | {weight - ideal:+.4f} |")
        summary.append(f"side {side}: mean unit {result['mean_unit'] * 1e15:.3f} fF, "
                       f"p = {result['p_units']:.3f} units ({result['p_farads'] * 1e15:.1f} fF)")
    with open(layout_path) as handle:
        width, height = layout_size(handle.read())
    summary.append(f"size: {width:.2f} x {height:.2f} um, {width * height:.0f} um2 ({layout_path})")
    return "\n".join(lines + [""] + summary)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/cap_array.spice")
    parser.add_argument("--layout", default="build/layout/cap_array.mag")
    args = parser.parse_args(argv)
    print(report(args.netlist, args.layout))


if __name__ == "__main__":
    sys.exit(main())
