#!/usr/bin/env python3
"""SPICE netlists of the synthesised control logic, from Yosys JSON.

kit: the kit's standard cells, for benches that count the logic's power.
xspice: XSPICE digital gates behind logic-level bridges, for the long transients.
"""

import argparse
import json
import sys
from pathlib import Path

GATES = {"$_AND_": "and", "$_NAND_": "nand", "$_OR_": "or", "$_NOR_": "nor",
         "$_XOR_": "xor", "$_XNOR_": "xnor", "$_NOT_": "inverter"}
MODELS = """.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model ctrl_and d_and rise_delay=1n fall_delay=1n
.model ctrl_nand d_nand rise_delay=1n fall_delay=1n
.model ctrl_or d_or rise_delay=1n fall_delay=1n
.model ctrl_nor d_nor rise_delay=1n fall_delay=1n
.model ctrl_xor d_xor rise_delay=1n fall_delay=1n
.model ctrl_xnor d_xnor rise_delay=1n fall_delay=1n
.model ctrl_inverter d_inverter rise_delay=1n fall_delay=1n
.model ctrl_dff d_dff clk_delay=1n reset_delay=1n
.model ctrl_zero d_pulldown
.model ctrl_one d_pullup"""


def kit_ports(path):
    """Port order of every cell in the kit's SPICE library."""
    ports = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def port_bits(module):
    """[(name, direction, bit)] of the module's ports, one entry per bit."""
    found = []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                raise ValueError(f"port {port} bit {index} is tied to a constant")
            found.append((port if width == 1 else f"{port}{index}", info["direction"], bit))
    return found


def kit_netlist(module, top, ports_of_cell):
    names, aliases = {}, []
    for name, _, bit in port_bits(module):
        if bit in names:
            aliases.append((name, names[bit]))
        else:
            names[bit] = name

    def net(bit):
        return {"0": "vss", "1": "vdd"}.get(bit) or names.setdefault(bit, f"n{bit}")

    lines = [f".subckt {top} {' '.join(name for name, _, _ in port_bits(module))} vdd vss"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports_of_cell:
            raise ValueError(f"cell {instance} is a {kind}, which the kit does not have")
        nodes = []
        for pin in ports_of_cell[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise ValueError(f"cell {instance} ({kind}) has pin {pin} unconnected or wide")
            nodes.append(net(bits[0]))
        lines.append(f"x{number} {' '.join(nodes)} {kind}")

    # Buffer output ports that carry the same net as another port
    for number, (alias, name) in enumerate(aliases):
        lines.append(f"xalias{number} {alias} {name} vdd vss sg13g2_buf_1")
    return lines + [f".ends {top}"]


def xspice_netlist(module, top):
    bits = port_bits(module)
    names = {bit: f"d_{name}" for name, _, bit in bits}
    constants = set()

    def net(bit):
        if bit in ("0", "1"):
            constants.add(bit)
            return f"d_const{bit}"
        return names.setdefault(bit, f"d{bit}")

    inputs = [name for name, direction, _ in bits if direction == "input"]
    outputs = [(name, bit) for name, direction, bit in bits if direction == "output"]
    lines = [f".subckt {top} {' '.join(name for name, _, _ in bits)} vdd vss",
             f"ain [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] ctrl_in"]
    inverted_resets = {}
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind, pins = cell["type"], cell["connections"]
        if kind in GATES:
            ins = [net(pins[pin][0]) for pin in ("A", "B") if pin in pins]
            if kind == "$_NOT_":
                lines.append(f"a{number} {ins[0]} {net(pins['Y'][0])} ctrl_inverter")
            else:
                lines.append(f"a{number} [{' '.join(ins)}] {net(pins['Y'][0])} ctrl_{GATES[kind]}")
        elif kind == "$_DFF_PN0_":
            reset = net(pins["R"][0])
            if reset not in inverted_resets:
                inverted_resets[reset] = f"{reset}_inverted"
                lines.append(f"a{number}r {reset} {inverted_resets[reset]} ctrl_inverter")
            lines.append(f"a{number} {net(pins['D'][0])} {net(pins['C'][0])} NULL "
                         f"{inverted_resets[reset]} {net(pins['Q'][0])} NULL ctrl_dff")
        else:
            raise ValueError(f"cell {instance} is a {kind}, which has no XSPICE gate here")
    for bit in sorted(constants):
        lines.append(f"aconst{bit} d_const{bit} ctrl_{'one' if bit == '1' else 'zero'}")
    lines.append(f"aout [{' '.join(net(bit) for _, bit in outputs)}] [{' '.join(name for name, _ in outputs)}] ctrl_out")
    return lines + MODELS.split("\n") + [f".ends {top}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("format", choices=["kit", "xspice"])
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--kit-spice", help="the kit's cell netlists, for the kit format")
    parser.add_argument("--top", default="ankora_ctrl")
    args = parser.parse_args()
    module = json.loads(Path(args.json).read_text())["modules"][args.top]
    if args.format == "kit":
        if not args.kit_spice:
            raise ValueError("the kit format needs --kit-spice")
        lines = kit_netlist(module, args.top, kit_ports(args.kit_spice))
    else:
        lines = xspice_netlist(module, args.top)
    header = f"* {args.top} {args.format} netlist, generated by tools/ctrl_netlist.py from Yosys output"
    Path(args.output).write_text("\n".join([header, *lines]) + "\n")
    print(f"ctrl_netlist: wrote {args.output}, {len(module['cells'])} cells")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        sys.exit(f"ctrl_netlist: {error}")
