"""Write a Yosys netlist of kit standard cells as SPICE subcircuits, one for each module.

usage: spice_netlist.py NETLIST_JSON KIT_SPICE OUTPUT [INSTANCE=SUPPLY ...]

INSTANCE=SUPPLY feeds an instance of the top module from its own supply node, which becomes a
port of the top subcircuit between vddd and vss.
"""

import json
import re
import sys

SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_port_orders(spice_text):
    orders = {}
    lines = []
    for line in spice_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"subcircuit line without a name: {line!r}")
            orders[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not orders:
        raise NetlistError("no .subckt in the kit's spice")
    return orders


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def design_modules(netlist):
    modules = netlist.get("modules")
    if not isinstance(modules, dict):
        raise NetlistError("no modules in the netlist")
    design = {name: module for name, module in modules.items()
              if not module.get("attributes", {}).get("blackbox")}
    if not design:
        raise NetlistError("no module that is not a blackbox")
    tops = [name for name, module in design.items() if int(module.get("attributes", {}).get("top", "0"), 2)]
    if len(design) == 1:
        tops = list(design)
    if len(tops) != 1:
        raise NetlistError(f"expected one top module, found {tops}")
    return design, tops[0]


# ports name their nets first, then public wires; hidden nets go by number
def net_names(module):
    names = {}
    nets = sorted((name, net) for name, net in module.get("netnames", {}).items() if not net.get("hide_name"))
    for name, entry in [*module.get("ports", {}).items(), *nets]:
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node_name(name if len(bits) == 1 else f"{name}_{index}")
    return names


def bit_node(bit, names, where):
    if not isinstance(bit, int):
        raise NetlistError(f"{where} is tied to constant {bit!r}; map constants to tie cells first")
    return names.get(bit, f"net{bit}")


def module_pins(name, module):
    names = net_names(module)
    pins = []
    for port, entry in module.get("ports", {}).items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            node = bit_node(bit, names, f"port {port} of {name}")
            expected = node_name(port if len(bits) == 1 else f"{port}_{index}")
            if node != expected:
                raise NetlistError(f"port {port} of {name} shares its net with port {node}")
            pins.append(node)
    if not pins:
        raise NetlistError(f"module {name} has no ports")
    return pins


def subcircuit(name, module, kit_orders, children, switched):
    names = net_names(module)
    supplies = [SUPPLIES["VDD"], *switched.values(), SUPPLIES["VSS"]]
    lines = [f".subckt {node_name(name)} {' '.join(module_pins(name, module))} {' '.join(supplies)}"]
    for number, (cell_name, cell) in enumerate(sorted(module.get("cells", {}).items()), start=1):
        kind = cell["type"]
        connections = cell["connections"]
        if kind in children:
            order = [*children[kind], *SUPPLIES]
            rail = switched.get(cell_name, SUPPLIES["VDD"])
        elif kind in kit_orders:
            order = kit_orders[kind]
            rail = SUPPLIES["VDD"]
        else:
            raise NetlistError(f"cell {kind} is neither a module of the netlist nor in the kit's spice")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(rail if pin == "VDD" else SUPPLIES[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"pin {pin} of {kind} {cell_name} is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {kind} {cell_name} has {len(bits)} bits")
            nodes.append(bit_node(bits[0], names, f"pin {pin} of {kind} {cell_name}"))
        extra = set(connections) - set(order)
        if extra:
            raise NetlistError(f"{kind} {cell_name} connects {sorted(extra)}, which its subcircuit lacks")
        lines.append(f"x{number} {' '.join(nodes)} {node_name(kind)}")
    lines.append(f".ends {node_name(name)}")
    return lines


# modules below the top get one port a bit, in yosys's bit names, so their instances can connect by bit
def child_orders(design, top):
    orders = {}
    for name, module in design.items():
        if name == top:
            continue
        order = []
        for port, entry in module.get("ports", {}).items():
            bits = entry["bits"]
            order.extend(port if len(bits) == 1 else f"{port}_{index}" for index in range(len(bits)))
        orders[name] = order
    return orders


def split_bits(design, children):
    for module in design.values():
        for cell in module.get("cells", {}).values():
            if cell["type"] in children:
                split = {}
                for pin, bits in cell["connections"].items():
                    if len(bits) == 1:
                        split[pin] = bits
                    else:
                        split.update({f"{pin}_{index}": [bit] for index, bit in enumerate(bits)})
                cell["connections"] = split


def netlist_lines(netlist, kit_orders, switched):
    design, top = design_modules(netlist)
    children = child_orders(design, top)
    clashes = sorted(set(children) & set(kit_orders))
    if clashes:
        raise NetlistError(f"modules {clashes} have the names of kit cells")
    split_bits(design, children)

    instances = design[top].get("cells", {})
    for instance, supply in switched.items():
        if instance not in instances or instances[instance]["type"] not in children:
            raise NetlistError(f"{instance} is no instance of a module in {top}")
        if node_name(supply) != supply or supply in SUPPLIES.values():
            raise NetlistError(f"{supply} can't name a supply of its own")

    lines = []
    for name in [*sorted(children), top]:
        lines.extend(subcircuit(name, design[name], kit_orders, children, switched if name == top else {}))
    return lines


def parse_switched(arguments):
    switched = {}
    for argument in arguments:
        instance, separator, supply = argument.partition("=")
        if not separator or not instance or not supply:
            raise NetlistError(f"expected INSTANCE=SUPPLY, found {argument!r}")
        switched[instance] = supply
    return switched


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__.strip())
    try:
        switched = parse_switched(argv[4:])
        with open(argv[1]) as handle:
            netlist = json.load(handle)
        with open(argv[2]) as handle:
            kit_orders = read_port_orders(handle.read())
        lines = netlist_lines(netlist, kit_orders, switched)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        sys.exit(f"{argv[0]}: {error}")
    header = f"* kit standard cells, written by rtl/spice_netlist.py from {argv[1]}; never edit by hand"
    with open(argv[3], "w") as handle:
        handle.write("\n".join([header, *lines]) + "\n")


if __name__ == "__main__":
    main(sys.argv)
