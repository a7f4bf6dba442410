#!/usr/bin/env python3
# Gate netlist to SPICE
import argparse
import json
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def read_kit(path):
    """Port order of every subcircuit in a kit SPICE file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's SPICE: {error}")

    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    if not ports:
        raise NetlistError(f"no subcircuit in {path}")
    return ports


def read_netlist(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read the netlist: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not Yosys JSON: {error}")
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"{path} has no module {top}")
    return modules


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", "")).strip("_")


def net_names(module, reserved):
    """A SPICE node name for every bit of the module."""
    names = {}
    taken = set(reserved)

    def give(bit, name):
        if isinstance(bit, str):
            raise NetlistError(f"net {name} is the constant {bit!r}: map constants to tie cells first")
        if bit in names:
            return
        if name in taken:
            raise NetlistError(f"two nets would both be called {name}")
        names[bit] = name
        taken.add(name)

    # name ports first, one net a port
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}_{index}"
            if bit in names:
                raise NetlistError(f"port {name} shares its net with port {names[bit]}")
            if spice_name(name) != name:
                raise NetlistError(f"port name {name} is not a plain SPICE name")
            give(bit, name)

    # then the named wires
    for wire, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                give(bit, spice_name(wire if len(bits) == 1 else f"{wire}[{index}]"))

    # number whatever is left
    for cell in module.get("cells", {}).values():
        for bits in cell.get("connections", {}).values():
            for bit in bits:
                if isinstance(bit, int) and bit not in names:
                    give(bit, f"net{bit}")
    return names


def convert(modules, kit, top, source):
    module = modules[top]
    names = net_names(module, POWER.values())
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} has no cells")

    lines = []
    types = {}
    for instance in sorted(cells, key=lambda name: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]):
        cell = cells[instance]
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"{instance} is a {kind}, which the kit's SPICE does not have")
        connections = cell.get("connections", {})
        directions = dict(modules.get(kind, {}).get("ports", {}))
        directions = {pin: info.get("direction") for pin, info in directions.items()}
        directions.update(cell.get("port_directions", {}))

        extra = sorted(set(connections) - set(kit[kind]))
        if extra:
            raise NetlistError(f"{instance} ({kind}) connects {', '.join(extra)}, which the kit's subcircuit lacks")

        # order the pins as the kit's subcircuit does
        nodes = []
        for pin in kit[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{instance}.{pin} has {len(bits)} bits")
                bit = bits[0]
                if isinstance(bit, str):
                    raise NetlistError(f"{instance}.{pin} is the constant {bit!r}: map constants to tie cells first")
                nodes.append(names[bit])
            elif directions.get(pin) == "output":
                nodes.append(spice_name(f"{instance}_{pin}"))
            else:
                raise NetlistError(f"input {instance}.{pin} ({kind}) is not connected")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {kind}")
        types[kind] = types.get(kind, 0) + 1

    ports = " ".join(names[bit] for info in module["ports"].values() for bit in info["bits"])
    text = [
        f"* {top}: gate netlist of {source} on the kit's standard cells",
        f"* Generated from {source} by make {top} (Yosys, then scripts/netlist_spice.py). Do not edit.",
        f".subckt {top} {ports} VDD VSS",
        *lines,
        ".ends",
        "",
    ]
    return "\n".join(text), types


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON gate netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("kit", help="the kit's SPICE library, for each cell's port order")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--source", required=True, help="the RTL, named in the header")
    args = parser.parse_args(argv)

    try:
        kit = read_kit(args.kit)
        modules = read_netlist(args.netlist, args.top)
        text, types = convert(modules, kit, args.top, args.source)
    except NetlistError as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    count = sum(types.values())
    print(f"netlist_spice: {args.top}, {count} cells of {len(types)} kinds -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
