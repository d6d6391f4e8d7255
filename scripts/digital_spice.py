"""Writes the routed logic block of the flow's DEF as a SPICE subcircuit of kit standard cells."""

import os
import re
import sys
from pathlib import Path

SUBCKT = "bruma_digital"
PORTS = ["clk", "en", "por_n", "vgood", "bias_en", "ss_en", "ss_done", "ready", "VDD", "VSS"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Sections whose statements carry nothing for the netlist
SKIPPED_SECTIONS = {"VIAS", "NONDEFAULTRULES", "PROPERTYDEFINITIONS", "BLOCKAGES", "REGIONS", "GROUPS",
                    "FILLS", "STYLES", "SCANCHAINS"}
SKIPPED_STATEMENTS = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "UNITS", "DIEAREA", "ROW", "TRACKS",
                      "GCELLGRID", "TECHNOLOGY", "HISTORY", "NAMESCASESENSITIVE"}


class DefError(Exception):
    pass


def kit_cells(path):
    """Port lists of the kit's subcircuits, and whether each holds a device."""
    cells = {}
    name = None
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            ports = words[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            cells[name] = {"ports": [port for port in ports if "=" not in port], "devices": False}
        elif keyword == ".ends":
            name = None
        elif name is not None and not words[0].startswith("+"):
            cells[name]["devices"] = True
    return cells


def statements(text):
    """The DEF as a list of statements, each a list of words, with line comments dropped."""
    words = []
    for line in text.splitlines():
        line = re.sub(r"(^|\s)#.*", "", line)
        words += line.split()
    result = []
    current = []
    for word in words:
        # END closes a section or the design without a semicolon
        if current == ["END"]:
            result.append(["END", word])
            current = []
        elif word == ";":
            result.append(current)
            current = []
        elif word.endswith(";") and not word.endswith("\\;"):
            current.append(word[:-1])
            result.append(current)
            current = []
        else:
            current.append(word)
    if current:
        raise DefError(f"statement without its semicolon: {' '.join(current[:8])}")
    return result


def connections(words, net):
    """The ( component pin ) pairs that open a net statement, up to its first + option."""
    pairs = []
    index = 0
    while index < len(words) and words[index] != "+":
        if words[index] != "(":
            raise DefError(f"net {net}: cannot read '{words[index]}'")
        try:
            close = words.index(")", index)
        except ValueError:
            raise DefError(f"net {net}: connection without its closing parenthesis") from None
        inside = words[index + 1:close]
        if len(inside) == 4 and inside[2:] == ["+", "SYNTHESIZED"]:
            inside = inside[:2]
        if len(inside) != 2:
            raise DefError(f"net {net}: cannot read connection ( {' '.join(inside)} )")
        pairs.append(tuple(inside))
        index = close + 1
    return pairs


def sections(parsed):
    """COMPONENTS, PINS, SPECIALNETS and NETS as their statements; every other statement is checked and skipped."""
    found = {}
    index = 0
    while index < len(parsed):
        words = parsed[index]
        if not words:
            raise DefError("empty statement")
        keyword = words[0]
        if keyword in ("COMPONENTS", "PINS", "SPECIALNETS", "NETS") or keyword in SKIPPED_SECTIONS:
            body = []
            index += 1
            while index < len(parsed) and parsed[index] != ["END", keyword]:
                if not parsed[index] or parsed[index][0] != "-" and keyword != "PROPERTYDEFINITIONS":
                    raise DefError(f"section {keyword}: cannot read {' '.join(parsed[index][:8])}")
                body.append(parsed[index])
                index += 1
            if index >= len(parsed):
                raise DefError(f"section {keyword} is not closed by END {keyword}")
            index += 1
            if len(words) == 2 and words[1].isdigit() and int(words[1]) != len(body):
                raise DefError(f"section {keyword} declares {words[1]} statements and holds {len(body)}")
            if keyword not in SKIPPED_SECTIONS:
                found[keyword] = body
        elif keyword in SKIPPED_STATEMENTS:
            index += 1
        elif words == ["END", "DESIGN"]:
            index += 1
        else:
            raise DefError(f"cannot read statement: {' '.join(words[:8])}")
    for keyword in ("COMPONENTS", "PINS", "NETS"):
        if keyword not in found:
            raise DefError(f"no {keyword} section")
    return found


def plain(name):
    """A DEF name in characters that ngspice and netgen keep as they are."""
    name = name.replace("\\", "").replace("]", "")
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name) or "unnamed"
    if name.lower() in ("0", "gnd"):
        name = "net_" + name
    return name


class Names:
    """Plain names, unique without regard to case because ngspice folds it."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}
        self.given = {}

    def __call__(self, name):
        if name not in self.given:
            base = plain(name)
            candidate = base
            suffix = 1
            while candidate.lower() in self.used:
                suffix += 1
                candidate = f"{base}_{suffix}"
            self.used.add(candidate.lower())
            self.given[name] = candidate
        return self.given[name]


def netlist(def_text, kit):
    found = sections(statements(def_text))

    # COMPONENTS
    components = {}
    for words in found["COMPONENTS"]:
        if len(words) < 3:
            raise DefError(f"cannot read component: {' '.join(words)}")
        instance, cell = words[1], words[2]
        if cell not in kit:
            raise DefError(f"component {instance}: cell {cell} is not in the kit")
        if instance in components:
            raise DefError(f"component {instance} given twice")
        components[instance] = cell

    # PINS
    pin_nets = {}
    for words in found["PINS"]:
        if len(words) < 5 or words[2:4] != ["+", "NET"]:
            raise DefError(f"cannot read pin: {' '.join(words[:6])}")
        pin_nets[words[1]] = words[4]
    if sorted(pin_nets) != sorted(PORTS):
        raise DefError(f"pins {' '.join(sorted(pin_nets))} differ from the ports {' '.join(PORTS)}")

    # NETS
    pins = {}
    net_names = Names(PORTS)
    for section in ("SPECIALNETS", "NETS"):
        for words in found.get(section, []):
            if len(words) < 2:
                raise DefError(f"cannot read net: {' '.join(words)}")
            net = words[1]
            pairs = connections(words[2:], net)
            ports = [pin for component, pin in pairs if component == "PIN"]
            if len(ports) > 1:
                raise DefError(f"net {net} joins the pins {' '.join(ports)}")
            if ports and ports[0] not in pin_nets:
                raise DefError(f"net {net}: no pin {ports[0]}")
            name = ports[0] if ports else net_names(net)
            for component, pin in pairs:
                if component == "PIN":
                    continue
                targets = list(components) if component == "*" else [component]
                if component != "*" and component not in components:
                    raise DefError(f"net {net}: no component {component}")
                for instance in targets:
                    if pin not in kit[components[instance]]["ports"]:
                        if component == "*":
                            continue
                        raise DefError(f"net {net}: {components[instance]} has no pin {pin}")
                    if (instance, pin) in pins and pins[instance, pin] != name:
                        raise DefError(f"pin {pin} of {instance} is on nets {pins[instance, pin]} and {name}")
                    pins[instance, pin] = name

    # INSTANCES
    instance_names = Names()
    lines = []
    for instance, cell in components.items():
        if not kit[cell]["devices"]:
            continue
        nodes = []
        for pin in kit[cell]["ports"]:
            if (instance, pin) not in pins:
                pins[instance, pin] = net_names(f"{instance}_{pin}_open")
            nodes.append(pins[instance, pin])
        lines.append(f"X{instance_names(instance)} {' '.join(nodes)} {cell}")
    return lines


def main(def_path, spice_path):
    def_path = Path(def_path)
    if "PDK_ROOT" not in os.environ:
        sys.exit("digital_spice.py: PDK_ROOT is not set")
    kit_path = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    for path in (def_path, kit_path):
        if not path.is_file():
            sys.exit(f"digital_spice.py: no file {path}")
    try:
        lines = netlist(def_path.read_text(), kit_cells(kit_path))
    except DefError as error:
        sys.exit(f"digital_spice.py: {def_path}: {error}")
    header = [
        f"* Generated by scripts/digital_spice.py from the flow's DEF ({def_path}). Do not edit.",
        "* Every placed kit cell that holds a device, on the routed nets. Fill and tap cells hold none.",
    ]
    body = [f".subckt {SUBCKT} {' '.join(PORTS)}"] + lines + [".ends"]
    Path(spice_path).write_text("\n".join(header + body) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: digital_spice.py ROUTED.def NETLIST.spice")
    main(sys.argv[1], sys.argv[2])
