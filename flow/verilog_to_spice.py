#!/usr/bin/env python3
"""Synthesized gate netlist to SPICE."""

import os
import re
import sys

PINS = (["ready", "outp", "track", "rst_n"]
        + [f"dp{k}" for k in range(8, -1, -1)]
        + [f"dn{k}" for k in range(8, -1, -1)]
        + ["done"]
        + [f"data{k}" for k in range(9, -1, -1)]
        + ["eoc", "vdd", "vss"])
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}
SKIPPED = re.compile(r"sky130_fd_sc_hd__(fill|tapvpwrvgnd|decap|diode)")


def fail(message):
    sys.exit(f"verilog_to_spice: error: {message}")


def kit_ports(spice_path):
    """Port order of every kit cell, from its .subckt line."""
    ports = {}
    with open(spice_path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def net_name(expression):
    """dp[8] -> dp8, \\esc -> esc, _012_ -> n_012_."""
    expression = expression.strip()
    if expression.startswith("\\"):
        expression = expression[1:]
    match = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[(\d+)\]", expression)
    if match:
        return f"{match.group(1)}{match.group(2)}"
    if re.fullmatch(r"[A-Za-z_][\w$]*", expression):
        return "n" + expression if expression.startswith("_") else expression
    fail(f"cannot map the net expression '{expression}' (constants must come from conb cells)")


def parse(verilog_path):
    with open(verilog_path) as handle:
        text = handle.read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        fail(f"expected one flat module, found {len(modules)}")
    name, _, body = modules[0]

    # bus widths of the ports
    widths = {}
    for direction, msb, lsb, names in re.findall(
            r"\b(input|output|inout)\b\s*(?:\[(\d+):(\d+)\])?\s*([^;]+);", body):
        for port in names.split(","):
            widths[port.strip()] = (int(msb), int(lsb)) if msb else None

    aliases = []
    for left, right in re.findall(r"\bassign\s+([^=]+?)\s*=\s*([^;]+);", body):
        aliases.append((net_name(left), net_name(right)))

    instances = []
    for cell, instance, connections in re.findall(
            r"\b(sky130_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, flags=re.S):
        pins = dict((pin, net_name(net)) for pin, net in
                    re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections))
        instances.append((cell, instance.lstrip("\\"), pins))

    # anything left that is neither a declaration, an assign nor a kit cell
    leftover = re.sub(r"\b(input|output|inout|wire)\b[^;]*;", "", body)
    leftover = re.sub(r"\bassign\b[^;]*;", "", leftover)
    leftover = re.sub(r"\bsky130_\w+\s+\\?\S+\s*\(.*?\)\s*;", "", leftover, flags=re.S)
    if leftover.strip():
        fail(f"cannot map this part of the netlist: {leftover.strip()[:80]!r}")
    return name, widths, aliases, instances


def wire_capacitance(spef_path):
    """Total capacitance of each net in pF, from the D_NET lines of a SPEF file."""
    try:
        with open(spef_path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {spef_path}: {error}")
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, flags=re.M)
    if not units:
        fail(f"{spef_path}: no C_UNIT line in PF or FF")
    scale = float(units.group(1)) * (1.0 if units.group(2) == "PF" else 1e-3)

    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, flags=re.M))
    capacitance = {}
    for reference, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, flags=re.M):
        name = names.get(reference, reference).replace("\\", "")
        try:
            capacitance[name] = float(value) * scale
        except ValueError:
            fail(f"{spef_path}: net {name} has capacitance {value!r}")
    if not capacitance:
        fail(f"{spef_path}: no D_NET")
    return capacitance


def resolve_aliases(aliases):
    """Merge nets joined by assign statements, keeping a pin name where there is one."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in PINS and b in PINS:
            fail(f"pins {a} and {b} are joined by an assign, which SPICE cannot express")
        if b in PINS:
            a, b = b, a
        parent[b] = a
    return find


def main():
    arguments = sys.argv[1:]
    spef_path = None
    if len(arguments) == 4 and arguments[0] == "--spef":
        spef_path = arguments[1]
        arguments = arguments[2:]
    if len(arguments) != 2:
        sys.exit("usage: verilog_to_spice.py [--spef ROUTED.spef] NETLIST.v OUTPUT.spice")
    verilog_path, spice_path = arguments
    kit_spice = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not os.path.isfile(kit_spice):
        fail(f"kit SPICE not found at {kit_spice}")
    ports = kit_ports(kit_spice)

    print(f"verilog_to_spice: reading {verilog_path}")
    name, widths, aliases, instances = parse(verilog_path)
    if name != "ht_sar_logic":
        fail(f"top module is {name}, expected ht_sar_logic")

    # check the module ports against the pin list
    module_pins = []
    for port, width in widths.items():
        if width is None:
            module_pins.append(port)
        else:
            msb, lsb = width
            step = -1 if msb >= lsb else 1
            module_pins += [f"{port}{k}" for k in range(msb, lsb + step, step)]
    missing = set(PINS[:-2]) ^ set(module_pins)
    if missing:
        fail(f"module ports differ from the pin list: {sorted(missing)}")

    find = resolve_aliases(aliases)

    source = f"the routed netlist {verilog_path} and its wiring in {spef_path}" if spef_path \
        else f"the synthesized netlist {verilog_path}"
    lines = [f"* generated by flow/verilog_to_spice.py from {source}",
             f".subckt ht_sar_logic {' '.join(PINS)}"]
    count = 0
    for cell, instance, pins in instances:
        if SKIPPED.match(cell):
            fail(f"{instance}: physical-only cell {cell} does not belong in the netlist")
        if cell not in ports:
            fail(f"{instance}: cell {cell} has no subcircuit in {kit_spice}")
        extra = set(pins) - set(ports[cell])
        if extra:
            fail(f"{instance}: cell {cell} has no port {sorted(extra)}")
        nodes = []
        for port in ports[cell]:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif port in pins:
                nodes.append(find(pins[port]))
            elif port in OUTPUTS:
                # an unconnected output gets a private net of its own
                nodes.append(f"nc_{instance.strip('_')}_{port}")
            else:
                fail(f"{instance}: input {port} of {cell} is not connected")
        lines.append(f"x{instance.strip('_')} {' '.join(nodes)} {cell}")
        count += 1
    # every output pin must be driven by something
    used = set(" ".join(lines[2:]).split())
    undriven = [pin for pin in PINS if pin not in used]
    if undriven:
        fail(f"pins with no connection: {undriven}")

    # wire capacitance of the routed nets, lumped to vss
    if spef_path:
        lumped = {}
        for name, value in wire_capacitance(spef_path).items():
            node = find(net_name(name))
            if node not in used:
                fail(f"{spef_path}: net {name} is in no cell of the netlist")
            lumped[node] = lumped.get(node, 0.0) + value
        for node in sorted(lumped):
            lines.append(f"cw_{node} {node} vss {lumped[node] * 1e3:.4f}f")
        print(f"verilog_to_spice: {sum(lumped.values()) * 1e3:.1f} fF of wiring on {len(lumped)} nets")
    lines.append(".ends ht_sar_logic")

    os.makedirs(os.path.dirname(os.path.abspath(spice_path)), exist_ok=True)
    with open(spice_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"verilog_to_spice: wrote {count} cells to {spice_path}")


if __name__ == "__main__":
    main()
