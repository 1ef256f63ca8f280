#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from collections import defaultdict

SUPPLIES = ("vdd", "vss")
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class MappingError(Exception):
    pass


def read_kit_ports(path):
    ports = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise MappingError(f"no .subckt found in {path}")
    return ports


def find_top(design, name):
    modules = design.get("modules")
    if not isinstance(modules, dict):
        raise MappingError("netlist has no modules")
    if name not in modules:
        raise MappingError(f"module {name} not in netlist")
    return modules[name]


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_").lower()
    if not name:
        raise MappingError(f"net name {text!r} has no usable characters")
    return name


def name_nets(module, port_order):
    names = {}
    taken = set(SUPPLIES)

    for port in port_order:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise MappingError(f"port {port} is {len(bits)} bits wide; only single-bit ports map")
        bit = bits[0]
        if not isinstance(bit, int):
            raise MappingError(f"port {port} is tied to constant {bit!r}")
        if bit in names:
            raise MappingError(f"ports {names[bit]} and {port} share one net")
        names[bit] = port
        taken.add(port)

    public = []
    for text, net in module.get("netnames", {}).items():
        if net.get("hide_name", 0):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = text if len(net["bits"]) == 1 else f"{text}_{index}"
                public.append((spice_name(label), bit))
    for name, bit in sorted(public):
        if bit in names:
            continue
        if name in taken:
            raise MappingError(f"net name {name} is used twice")
        names[bit] = name
        taken.add(name)

    return names, taken


def map_cells(design, module, kit_ports, names, taken):
    instances = []
    drivers = defaultdict(list)
    loads = defaultdict(int)
    anonymous = 0

    def net(bit, cell, pin):
        nonlocal anonymous
        if not isinstance(bit, int):
            raise MappingError(f"{cell} pin {pin} is tied to constant {bit!r}; constants must come from a tie cell")
        if bit not in names:
            anonymous += 1
            while f"n{anonymous}" in taken:
                anonymous += 1
            names[bit] = f"n{anonymous}"
            taken.add(names[bit])
        return names[bit]

    for cell, body in sorted(module.get("cells", {}).items()):
        kind = body["type"]
        if not kind.startswith(CELL_PREFIX):
            raise MappingError(f"cell {cell} has type {kind}, which is not a kit standard cell")
        if kind not in kit_ports:
            raise MappingError(f"cell type {kind} is not in the kit's SPICE library")
        if body.get("parameters"):
            raise MappingError(f"cell {cell} ({kind}) carries parameters {sorted(body['parameters'])}")
        library = design["modules"].get(kind, {}).get("ports", {})
        directions = {pin: port["direction"] for pin, port in library.items()}
        directions.update(body.get("port_directions", {}))
        connections = body.get("connections", {})
        for pin in connections:
            if pin not in kit_ports[kind]:
                raise MappingError(f"cell {cell} ({kind}) connects pin {pin}, which the kit's subcircuit lacks")

        pins = []
        driven = []
        for pin in kit_ports[kind]:
            if pin in POWER_PINS:
                if pin in connections:
                    raise MappingError(f"cell {cell} ({kind}) connects supply pin {pin} in the netlist")
                pins.append((pin, POWER_PINS[pin]))
                continue
            direction = directions.get(pin)
            if direction not in ("input", "output"):
                raise MappingError(f"cell {cell} ({kind}) pin {pin} has direction {direction!r}")
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise MappingError(f"cell {cell} ({kind}) pin {pin} is {len(bits)} bits wide")
            if not bits:
                if direction == "input":
                    raise MappingError(f"cell {cell} ({kind}) input {pin} is unconnected")
                pins.append((pin, None))
                continue
            name = net(bits[0], cell, pin)
            if direction == "output":
                drivers[name].append(cell)
                driven.append(name)
            else:
                loads[name] += 1
            pins.append((pin, name))
        instances.append((kind, pins, driven))

    return instances, drivers, loads


def check_drivers(module, port_order, drivers, loads):
    inputs = {port for port in port_order if module["ports"][port]["direction"] == "input"}
    outputs = {port for port in port_order if module["ports"][port]["direction"] == "output"}
    for name in set(drivers) | set(loads) | inputs | outputs:
        count = len(drivers.get(name, [])) + (name in inputs)
        if count == 0:
            raise MappingError(f"net {name} has no driver")
        if count > 1:
            raise MappingError(f"net {name} has {count} drivers")
    for name in outputs:
        if name not in drivers:
            raise MappingError(f"output {name} is not driven by a cell")


def instance_names(instances):
    used = set()
    named = []
    for kind, pins, driven in instances:
        base = "x" + (driven[0] if driven else kind[len(CELL_PREFIX):])
        name = base
        index = 1
        while name in used:
            index += 1
            name = f"{base}_{index}"
        used.add(name)
        named.append((name, kind, pins))
    return named


def render(top, port_order, instances, drivers, loads, wire_ff, script, source):
    lines = [
        f"* generated by {script} from {source}, do not edit",
        f".subckt {top} {' '.join(SUPPLIES + tuple(port_order))}",
        "",
    ]

    for name, kind, pins in instance_names(instances):
        nodes = []
        for pin, net in pins:
            if net is None:
                net = f"{name}_{pin.lower()}"
            nodes.append(net)
        lines.append(f"{name} {' '.join(nodes)} {kind}")

    # The port nets clk and rst_n fan out inside the block too, so every net
    # with a load here gets its wire, ports included.
    wired = sorted(net for net, count in loads.items() if count > 0)
    if wired:
        lines.append("")
    for net in wired:
        fanout = loads[net]
        lines.append(f"cw_{net} {net} vss {wire_ff * fanout:g}f $ estimated wire load, {wire_ff:g} fF per fanout")

    lines += ["", f".ends {top}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("kit_spice", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="sequencer", help="module to write (default: sequencer)")
    parser.add_argument("--source", default="rtl/sequencer.sv", help="source named on the first line")
    parser.add_argument("--wire-ff", type=float, default=2.0, help="estimated wire load per fanout in fF (default: 2)")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            design = json.load(handle)
        kit_ports = read_kit_ports(args.kit_spice)
        module = find_top(design, args.top)
        port_order = list(module.get("ports", {}))
        if not port_order:
            raise MappingError(f"module {args.top} has no ports")
        clash = set(port_order) & set(SUPPLIES)
        if clash:
            raise MappingError(f"module port {sorted(clash)} clashes with a supply name")
        for port in port_order:
            if module["ports"][port]["direction"] not in ("input", "output"):
                raise MappingError(f"port {port} is {module['ports'][port]['direction']}")
        if module.get("memories"):
            raise MappingError("netlist holds memories")
        names, taken = name_nets(module, port_order)
        instances, drivers, loads = map_cells(design, module, kit_ports, names, taken)
        if not instances:
            raise MappingError(f"module {args.top} has no cells")
        check_drivers(module, port_order, drivers, loads)
        text = render(args.top, port_order, instances, drivers, loads, args.wire_ff,
                      "rtl/spice_netlist.py", args.source)
    except (OSError, ValueError, KeyError, TypeError, MappingError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    partial = args.output + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
