"""Leakage of the synthesised sequencer from the kit's Liberty, in uA.

Reads the Yosys JSON netlist and the Liberty file, sums cell_leakage_power
of every cell instance and divides by the Liberty's nominal voltage.
"""

import json
import re
import sys
from pathlib import Path


def liberty_leakage_nw(text):
    unit = re.search(r'leakage_power_unit\s*:\s*"1nW"', text)
    if not unit:
        raise SystemExit("logic_leakage: the Liberty does not state leakage in nW")
    leakage = {}
    for match in re.finditer(r'cell \("([^"]+)"\)\s*\{', text):
        name = match.group(1)
        body = text[match.end():match.end() + 200000]
        found = re.search(r'cell_leakage_power\s*:\s*([0-9.eE+-]+)\s*;', body)
        following = re.search(r'\n    cell \("', body)
        if found and (not following or found.start() < following.start()):
            leakage[name] = float(found.group(1))
    return leakage


def main(netlist_path, liberty_path):
    text = Path(liberty_path).read_text()
    voltage = float(re.search(r'nom_voltage\s*:\s*([0-9.]+)', text).group(1))
    leakage = liberty_leakage_nw(text)
    netlist = json.loads(Path(netlist_path).read_text())
    total = 0.0
    count = 0
    for module in netlist["modules"].values():
        for cell in module["cells"].values():
            kind = cell["type"]
            if kind not in leakage:
                raise SystemExit(f"logic_leakage: no leakage for {kind} in {liberty_path}")
            total += leakage[kind]
            count += 1
    if count == 0:
        raise SystemExit("logic_leakage: the netlist has no cell")
    print(f"logic_cells = {count}")
    print(f"logic_leakage_ua = {total / voltage / 1000:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: logic_leakage.py NETLIST.json LIBERTY.lib")
    main(sys.argv[1], sys.argv[2])
