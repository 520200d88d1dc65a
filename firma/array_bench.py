"""Bit weights and top-plate parasitic of the extracted array at one corner, from ngspice."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from firma.array_weights import BITS, SIDES, weigh

FREQUENCY = 1e6
ECHO = re.compile(r"^c_(\w+)_on_(top_[pn]) = (\S+)$")


def ports_of(netlist_text, cell="cap_array"):
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ValueError(f"no .subckt {cell} in the netlist")


def drives(side):
    return [f"top_{side}"] + [f"bot_{side}{bit}" for bit in range(BITS)]


def deck(header, netlist, ports):
    # every port is held at ac ground; one at a time is driven and the top plate's current read
    lines = ["* cap_array weights at one corner", f".include {header}", f".include {netlist}", "",
             "xarray " + " ".join(ports) + " cap_array"]
    lines += [f"v{port} {port} 0 dc 0 ac 0" for port in ports]
    lines += ["", ".control", "set num_threads=1"]
    for side in SIDES:
        for node in drives(side):
            lines += [f"alter v{node} acmag=1",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let c = imag(i(vtop_{side})) / (2 * pi * {FREQUENCY:g})",
                      f"echo c_{node}_on_top_{side} = $&c",
                      f"alter v{node} acmag=0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_echoes(text):
    values = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if match:
            values[(match.group(1), match.group(2))] = float(match.group(3))
    return values


def side_result(values, side):
    top = f"top_{side}"
    missing = [node for node in drives(side) if (node, top) not in values]
    if missing:
        raise ValueError(f"ngspice printed no capacitance for {', '.join(missing)} on {top}")
    bit_farads = np.array([values[(f"bot_{side}{bit}", top)] for bit in range(BITS)])
    total = -values[(top, top)]
    return weigh(bit_farads, total - bit_farads.sum())


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    ports = ports_of(Path(netlist).read_text())
    deck_path = folder / "weights.sp"
    deck_path.write_text(deck(header, netlist, ports))
    run = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, cwd=folder)
    (folder / "weights.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        return 1

    values = read_echoes(run.stdout)
    error = 0.0
    for side in SIDES:
        result = side_result(values, side)
        for bit in reversed(range(BITS)):
            print(f"weight_{side}{bit} = {result['weights'][bit]:.5f}")
        print(f"p_units_{side} = {result['p_units']:.4f}")
        print(f"mean_unit_ff_{side} = {result['mean_unit'] * 1e15:.4f}")
        error = max(error, float(np.max(np.abs(result["weights"] - result["ideal"]))))
    print(f"weight_error_units = {error:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
