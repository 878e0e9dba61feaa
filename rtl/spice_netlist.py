"""Write a Yosys netlist of kit standard cells as a SPICE subcircuit.

usage: spice_netlist.py NETLIST_JSON KIT_SPICE OUTPUT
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


def top_module(netlist):
    modules = netlist.get("modules")
    if not isinstance(modules, dict):
        raise NetlistError("no modules in the netlist")
    tops = [name for name, module in modules.items() if not module.get("attributes", {}).get("blackbox")]
    if len(tops) != 1:
        raise NetlistError(f"expected one module that is not a blackbox, found {tops}")
    return tops[0], modules[tops[0]]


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


def subcircuit(netlist, port_orders):
    name, module = top_module(netlist)
    names = net_names(module)

    pins = []
    for port, entry in module.get("ports", {}).items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            node = bit_node(bit, names, f"port {port}")
            expected = node_name(port if len(bits) == 1 else f"{port}_{index}")
            if node != expected:
                raise NetlistError(f"port {port} shares its net with port {node}")
            pins.append(node)
    if not pins:
        raise NetlistError(f"module {name} has no ports")

    lines = [f".subckt {name} {' '.join(pins)} {' '.join(SUPPLIES.values())}"]
    for number, (cell_name, cell) in enumerate(sorted(module.get("cells", {}).items()), start=1):
        kind = cell["type"]
        if kind not in port_orders:
            raise NetlistError(f"cell {kind} is not in the kit's spice")
        connections = cell["connections"]
        nodes = []
        for pin in port_orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"pin {pin} of {kind} {cell_name} is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {kind} {cell_name} has {len(bits)} bits")
            nodes.append(bit_node(bits[0], names, f"pin {pin} of {kind} {cell_name}"))
        extra = set(connections) - set(port_orders[kind])
        if extra:
            raise NetlistError(f"{kind} {cell_name} connects {sorted(extra)}, which the kit's spice lacks")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {name}")
    return lines


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__.strip())
    try:
        with open(argv[1]) as handle:
            netlist = json.load(handle)
        with open(argv[2]) as handle:
            port_orders = read_port_orders(handle.read())
        lines = subcircuit(netlist, port_orders)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        sys.exit(f"{argv[0]}: {error}")
    header = f"* kit standard cells, written by rtl/spice_netlist.py from {argv[1]}; never edit by hand"
    with open(argv[3], "w") as handle:
        handle.write("\n".join([header, *lines]) + "\n")


if __name__ == "__main__":
    main(sys.argv)
