"""Drawn routes of the capacitor array, from the variables of layout/cap_array.tcl.

Coordinates are in um about the array's centre, as the layout script draws them
before its shift. A route is a rectangle of one metal carrying current along
its length: bit collectors (met2), row tracks (met1), top-plate straps and
spines (met4). A row track takes its current from the middle of its
collector, where the via between them is drawn.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

SIDES = ("p", "n")
# the script's pin tags are 0.5 um long, at the array's lower edge for the
# bottom plates and its upper edge for the top plates
PIN_DEPTH = 0.5


def tcl_words(text):
    """Words of a Tcl list, with braced groups kept whole and unbraced."""
    words = []
    depth = 0
    word = ""
    for char in text:
        if char == "{":
            if depth:
                word += char
            depth += 1
        elif char == "}":
            depth -= 1
            if depth:
                word += char
            else:
                words.append(word)
                word = ""
        elif char.isspace() and depth == 0:
            if word:
                words.append(word)
                word = ""
        else:
            word += char
    if word:
        words.append(word)
    return words


def tcl_variables(text):
    """Top-level `set` and `array set` values of a Tcl script, as strings."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        match = re.match(r"^array\s+set\s+(\w+)\s+\{(.*)\}\s*$", line)
        if match:
            words = tcl_words(match.group(2))
            values[match.group(1)] = dict(zip(words[0::2], words[1::2]))
            continue
        match = re.match(r"^set\s+([\w()]+)\s+(.*)$", line)
        if match and not match.group(2).startswith("["):
            words = tcl_words(match.group(2))
            if len(words) == 1:
                values[match.group(1)] = words[0]
    return values


def numbers(text):
    return [float(word) for word in tcl_words(text)]


@dataclass
class Unit:
    side: str
    row: int
    column: int
    bit: int
    x: float
    y: float
    # met1 track centre and height, the via's x on it, and the top plate's stub
    track_y: float
    track_width: float
    tap_x: float
    stub_x: float
    channel: int


@dataclass
class Collector:
    side: str
    bit: int
    x: float
    width: float
    bottom: float
    top: float


@dataclass
class Geometry:
    units: list = field(default_factory=list)
    collectors: dict = field(default_factory=dict)
    strap_outer: dict = field(default_factory=dict)
    strap_width: float = 0.0
    channel_y: dict = field(default_factory=dict)
    spine_x: dict = field(default_factory=dict)
    spine_width: dict = field(default_factory=dict)
    spine_bottom: float = 0.0
    spine_pin: float = 0.0
    bottom_pin: float = 0.0


def sign(side):
    return -1 if side == "p" else 1


def span_x(side, x, span):
    a, b = x + sign(side) * span[0], x + sign(side) * span[1]
    return min(a, b), max(a, b)


def read_geometry(script):
    """The drawn units and routes of the array that layout/cap_array.tcl draws."""
    values = tcl_variables(Path(script).read_text())
    pitch_x, pitch_y = float(values["pitch_x"]), float(values["pitch_y"])
    columns, rows = int(values["columns"]), int(values["rows"])
    edge_x, edge_y = float(values["edge_x"]), float(values["edge_y"])
    plate_half_x = float(values["plate_half_x"])
    via1_span, stub_span = numbers(values["via1_span"]), numbers(values["stub_span"])
    wide_track = numbers(values["wide_track"])
    slot_track = [numbers(slot) for slot in tcl_words(values["slot_track"])]
    centre_slot = {key: int(value) for key, value in values["centre_slot"].items()}
    centre_lower, centre_upper = tcl_words(values["centre_lower"]), tcl_words(values["centre_upper"])
    strap_half = float(values["strap_half"])
    spines = {side: numbers(values[f"spine_x({side})"]) for side in SIDES}
    widths = tcl_words(values["collector_width"])
    collector_width = dict(zip(widths[0::2], (float(width) for width in widths[1::2])))
    collector_space, collector_start = float(values["collector_space"]), float(values["collector_start"])

    def unit_x(side, column):
        return sign(side) * (pitch_x / 2 + (columns - 1 - column) * pitch_x)

    def row_y(row):
        return (row - (rows - 1) / 2) * pitch_y

    def row_bit(row):
        pair = rows // 2 - 1 - row if row < rows // 2 else row - rows // 2
        if pair == 0:
            return "centre"
        bit = 8
        while pair % 2 == 0:
            pair //= 2
            bit -= 1
        return str(bit)

    def unit_bit(row, column):
        bit = row_bit(row)
        if bit != "centre":
            return bit
        return centre_lower[column] if row == rows // 2 - 1 else centre_upper[column]

    def track(row, bit):
        return slot_track[centre_slot[bit]] if row_bit(row) == "centre" else wide_track

    def collector_x(side, name):
        offset = collector_start
        for key, width in collector_width.items():
            if key == name:
                outer = sign(side) * (edge_x - offset)
                return outer, outer - sign(side) * width
            offset += width + collector_space
        raise KeyError(f"no collector {name}")

    geometry = Geometry()
    geometry.strap_width = 2 * strap_half
    geometry.spine_bottom = row_y(0) - pitch_y / 2 - strap_half
    geometry.spine_pin = edge_y - PIN_DEPTH / 2
    geometry.bottom_pin = -edge_y + PIN_DEPTH / 2
    geometry.channel_y = {channel: row_y(channel) - pitch_y / 2 for channel in range(rows + 1)}
    for side in SIDES:
        track_top = {}
        for row in range(rows):
            for column in range(columns):
                bit = unit_bit(row, column)
                if bit == "vss":
                    continue
                x, y = unit_x(side, column), row_y(row)
                low, high = track(row, bit)
                via = span_x(side, x, via1_span)
                stub = span_x(side, x, stub_span)
                geometry.units.append(Unit(side, row, column, int(bit), x, y, y + (low + high) / 2, high - low,
                                           (via[0] + via[1]) / 2, (stub[0] + stub[1]) / 2, row + 1))
                track_top[bit] = max(track_top.get(bit, -edge_y), y + high)
        for name in collector_width:
            if name == "vss":
                continue
            outer, inner = collector_x(side, name)
            geometry.collectors[(side, int(name))] = Collector(side, int(name), (outer + inner) / 2,
                                                               abs(outer - inner), -edge_y, track_top[name] + 0.05)
        geometry.strap_outer[side] = unit_x(side, 0) + sign(side) * plate_half_x
        geometry.spine_x[side] = sum(spines[side]) / 2
        geometry.spine_width[side] = abs(spines[side][1] - spines[side][0])
    return geometry


def units_of(geometry, side, bit):
    return [unit for unit in geometry.units if unit.side == side and unit.bit == bit]
