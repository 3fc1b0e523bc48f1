#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
RAILS = {"0": "vss", "1": "vdd"}


class ConvertError(Exception):
    pass


def read_kit(path):
    """Port order and text of every subcircuit in the kit's cell netlist."""
    ports, bodies = {}, {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0].lower() != ".subckt":
            index += 1
            continue
        start = index
        header = words[1:]
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            header += lines[index][1:].split()
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if not header or index == len(lines):
            raise ConvertError(f"{path}: unterminated subcircuit at line {start + 1}")
        ports[header[0]] = [word for word in header[1:] if "=" not in word]
        bodies[header[0]] = "\n".join(lines[start:index + 1])
        index += 1
    return ports, bodies


def spice_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def bit_label(name, bits, position):
    return spice_name(name if len(bits) == 1 else f"{name}{position}")


def convert(netlist, kit_ports, kit_bodies, top=None):
    """Subcircuit text of one mapped module from Yosys write_json output."""
    try:
        modules = netlist["modules"]
    except (TypeError, KeyError):
        raise ConvertError("not a Yosys JSON netlist") from None
    if top is None:
        designs = [name for name, module in modules.items()
                   if not int(str(module.get("attributes", {}).get("blackbox", 0)), 2)]
        if len(designs) != 1:
            raise ConvertError(f"{len(designs)} modules besides cells, name the top one")
        top = designs[0]
    if top not in modules:
        raise ConvertError(f"no module {top}")
    module = modules[top]

    # ports name their nets
    names, ports = {}, []
    for name, port in module.get("ports", {}).items():
        if port.get("direction") not in ("input", "output"):
            raise ConvertError(f"port {name} is {port.get('direction')}")
        for position, bit in enumerate(port["bits"]):
            label = bit_label(name, port["bits"], position)
            if isinstance(bit, str):
                raise ConvertError(f"port {label} is tied to constant {bit}")
            if bit in names:
                raise ConvertError(f"ports {names[bit]} and {label} are one net")
            if label in ports or label in RAILS.values():
                raise ConvertError(f"port name {label} is used twice")
            names[bit] = label
            ports.append(label)

    # then visible wires, then numbers
    taken = set(ports) | set(RAILS.values())
    for name, net in sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0)):
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            label = bit_label(name, net["bits"], position) if not net.get("hide_name") else f"n{bit}"
            while label in taken:
                label += "_"
            names[bit] = label
            taken.add(label)

    def net_of(bit, where):
        if isinstance(bit, str):
            if bit not in RAILS:
                raise ConvertError(f"{where} is {bit}")
            return RAILS[bit]
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    lines, used = [f".subckt {top} {' '.join(ports)} vdd vss"], []
    for instance, cell in module.get("cells", {}).items():
        kind = cell["type"]
        if kind not in kit_ports:
            raise ConvertError(f"cell {instance} is {kind}, not in the kit")
        connections = cell.get("connections", {})
        directions = {pin: port.get("direction") for pin, port in modules.get(kind, {}).get("ports", {}).items()}
        directions.update(cell.get("port_directions", {}))
        for pin in connections:
            if pin not in kit_ports[kind]:
                raise ConvertError(f"{kind} has no pin {pin} ({instance})")
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                if len(connections[pin]) != 1:
                    raise ConvertError(f"pin {pin} of {instance} has {len(connections[pin])} bits")
                nodes.append(net_of(connections[pin][0], f"pin {pin} of {instance}"))
            elif directions.get(pin) == "output":
                nodes.append(f"nc_{spice_name(instance)}_{pin.lower()}")
            else:
                raise ConvertError(f"input {pin} of {instance} is unconnected")
        label = f"x{len(lines)}" if instance.startswith("$") else f"x{spice_name(instance)}"
        lines.append(f"{label} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)
    lines.append(f".ends {top}")
    return "\n".join(lines + [""] + [kit_bodies[kind] for kind in used]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write a mapped Yosys JSON netlist as an ngspice subcircuit.")
    parser.add_argument("netlist", help="output of Yosys write_json")
    parser.add_argument("output")
    parser.add_argument("--top")
    parser.add_argument("--kit", help="cell netlist of sky130_fd_sc_hd, default under PDK_ROOT")
    args = parser.parse_args()

    kit = args.kit or os.path.join(os.environ.get("PDK_ROOT", ""), KIT_SPICE)
    try:
        kit_ports, kit_bodies = read_kit(kit)
        try:
            netlist = json.loads(Path(args.netlist).read_text())
        except json.JSONDecodeError as error:
            raise ConvertError(f"{args.netlist}: {error}") from None
        text = convert(netlist, kit_ports, kit_bodies, args.top)
    except (ConvertError, OSError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(f"* {Path(args.netlist).stem} for ngspice, written by tools/ctrl_spice.py\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
