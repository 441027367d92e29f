#!/usr/bin/env python3
"""SPICE netlists of the synthesised control logic, from Yosys JSON."""

import argparse
import json
import re
import sys
from pathlib import Path

GATES = {"$_BUF_": "buffer", "$_NOT_": "inverter", "$_AND_": "and", "$_NAND_": "nand",
         "$_OR_": "or", "$_NOR_": "nor", "$_XOR_": "xor", "$_XNOR_": "xnor"}

# $_DFF_P_, $_DFF_N_, and $_DFF_<clock><reset polarity><reset value>_ as in $_DFF_PN0_
FLIP_FLOP = re.compile(r"^\$_DFF_([PN])(?:([PN])([01]))?_$")

DEFAULT_BUFFER = "sg13g2_buf_1"

# Input bridges switch on a band about vdd/2. With one threshold, a comparator output
# still resolving near vdd/2 toggled the bridge from one Newton iteration to the next,
# which doubled the iterations per time point and stopped the whole-macro runs.
# Gates use transport delays. With inertial delays, five DWA select lines of the whole
# macro stayed at values that their inputs no longer gave, and the loop lost its feedback.
MODELS = """.model ctrl_in adc_bridge in_low={{0.35*vdd}} in_high={{0.65*vdd}}
.model ctrl_out dac_bridge out_low=0 out_high={{vdd}} t_rise={edge} t_fall={edge}
.model ctrl_buffer d_buffer rise_delay={gate} fall_delay={gate} inertial_delay=false
.model ctrl_inverter d_inverter rise_delay={gate} fall_delay={gate} inertial_delay=false
.model ctrl_and d_and rise_delay={gate} fall_delay={gate} inertial_delay=false
.model ctrl_nand d_nand rise_delay={gate} fall_delay={gate} inertial_delay=false
.model ctrl_or d_or rise_delay={gate} fall_delay={gate} inertial_delay=false
.model ctrl_nor d_nor rise_delay={gate} fall_delay={gate} inertial_delay=false
.model ctrl_xor d_xor rise_delay={gate} fall_delay={gate} inertial_delay=false
.model ctrl_xnor d_xnor rise_delay={gate} fall_delay={gate} inertial_delay=false
.model ctrl_dff d_dff clk_delay={flop} set_delay={flop} reset_delay={flop}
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
        if info.get("direction") not in ("input", "output"):
            raise ValueError(f"port {port} is neither an input nor an output")
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int):
                raise ValueError(f"port {port} bit {index} is tied to {bit!r}")
            found.append((port if width == 1 else f"{port}{index}", info["direction"], bit))
    return found


def single_bit(instance, cell, pin):
    """The one bit on a cell pin, or an error naming the cell."""
    bits = cell["connections"].get(pin)
    if bits is None or len(bits) != 1:
        raise ValueError(f"cell {instance} ({cell['type']}) has pin {pin} unconnected or wide")
    return bits[0]


def output_buffers(bits, net, buffers):
    """A kit-cell buffer from the internal net to each output port."""
    lines = []
    for name, direction, bit in bits:
        if direction != "output":
            continue
        cell = buffers.get(name) or buffers.get(re.sub(r"\d+$", "", name)) or DEFAULT_BUFFER
        lines.append(f"xbuffer_{name} {name} {net(bit)} vdd vss {cell}")
    return lines


def internal_names(bits, prefix, suffix):
    """Net names of the port bits, behind the input bridges or ahead of the output buffers."""
    names = {}
    for name, direction, bit in bits:
        if direction == "input":
            if bit in names:
                raise ValueError(f"input {name} shares its net with input {names[bit]}")
            names[bit] = prefix + name
    for name, direction, bit in bits:
        if direction == "output":
            names.setdefault(bit, prefix + name + suffix)
    return names


def kit_netlist(module, top, ports_of_cell, buffers):
    bits = port_bits(module)
    names = internal_names(bits, "", "_int")

    def net(bit):
        if bit in ("0", "1"):
            return {"0": "vss", "1": "vdd"}[bit]
        if not isinstance(bit, int):
            raise ValueError(f"net {bit!r} is neither a constant nor a wire")
        return names.setdefault(bit, f"n{bit}")

    lines = [f".subckt {top} {' '.join(name for name, _, _ in bits)} vdd vss"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports_of_cell:
            raise ValueError(f"cell {instance} is a {kind}, which the kit does not have")
        nodes = []
        for pin in ports_of_cell[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
            else:
                nodes.append(net(single_bit(instance, cell, pin)))
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines += output_buffers(bits, net, buffers)
    return lines + [f".ends {top}"]


def gate_levels(gates):
    """Logic depth of every gate output, counted from flip-flops and input bridges."""
    driver = {output: inputs for _, _, inputs, output in gates}
    levels = {}

    def level(node, path=()):
        if node not in driver:
            return 0
        if node in path:
            raise ValueError(f"combinational loop through {node}")
        if node not in levels:
            levels[node] = 1 + max(level(source, path + (node,)) for source in driver[node])
        return levels[node]

    for output in driver:
        level(output)
    return levels


def xspice_netlist(module, top, buffers, gate_ps, flop_ps, edge_ps):
    bits = port_bits(module)
    names = internal_names(bits, "d_", "")
    constants = set()
    lines = []

    def net(bit):
        if bit in ("0", "1"):
            constants.add(bit)
            return f"d_const{bit}"
        if not isinstance(bit, int):
            raise ValueError(f"net {bit!r} is neither a constant nor a wire")
        return names.setdefault(bit, f"d{bit}")

    # Share one inverter for each net used at the opposite polarity
    inverted = {}

    def inverted_net(node):
        if node not in inverted:
            inverted[node] = f"{node}_inverted"
            lines.append(f"ainv_{node} {node} {inverted[node]} ctrl_inverter")
        return inverted[node]

    gates = []
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind in GATES:
            inputs = [net(single_bit(instance, cell, pin)) for pin in ("A", "B")
                      if pin in cell["connections"]]
            expected = 1 if kind in ("$_BUF_", "$_NOT_") else 2
            if len(inputs) != expected:
                raise ValueError(f"cell {instance} ({kind}) has {len(inputs)} inputs")
            gates.append((number, GATES[kind], inputs, net(single_bit(instance, cell, "Y"))))
            continue
        match = FLIP_FLOP.match(kind)
        if not match:
            raise ValueError(f"cell {instance} is a {kind}, which has no XSPICE gate here")
        clock_edge, reset_level, reset_value = match.groups()
        clock = net(single_bit(instance, cell, "C"))
        if clock_edge == "N":
            clock = inverted_net(clock)
        set_node = reset_node = "NULL"
        if reset_level:
            node = net(single_bit(instance, cell, "R"))
            if reset_level == "N":
                node = inverted_net(node)
            if reset_value == "1":
                set_node = node
            else:
                reset_node = node
        lines.append(f"a{number} {net(single_bit(instance, cell, 'D'))} {clock} {set_node} "
                     f"{reset_node} {net(single_bit(instance, cell, 'Q'))} NULL ctrl_dff")

    # Delay every shorter path to its gate's depth, and every output to the deepest one.
    # Each net then switches at most once per clock edge, and all outputs switch together,
    # so the output bridge sets one breakpoint an edge instead of a ripple of them.
    levels = gate_levels(gates)
    padded = {}

    def delayed(node, steps):
        if steps <= 0:
            return node
        if (node, steps) not in padded:
            padded[node, steps] = f"{node}_delay{steps}"
            lines.append(f"apad_{node}_{steps} {node} {padded[node, steps]} ctrl_delay{steps}")
        return padded[node, steps]

    for number, model, inputs, output in gates:
        depth = levels[output] - 1
        inputs = [delayed(node, depth - levels.get(node, 0)) for node in inputs]
        if len(inputs) == 1:
            lines.append(f"a{number} {inputs[0]} {output} ctrl_{model}")
        else:
            lines.append(f"a{number} [{' '.join(inputs)}] {output} ctrl_{model}")

    for bit in sorted(constants):
        lines.append(f"aconst{bit} d_const{bit} ctrl_{'one' if bit == '1' else 'zero'}")

    # Bridges in from every input port, out onto a kit-cell buffer for every output port
    inputs = [name for name, direction, _ in bits if direction == "input"]
    driven = list(dict.fromkeys(bit for _, direction, bit in bits if direction == "output"))
    deepest = max((levels.get(names[bit], 0) for bit in driven), default=0)
    header = [f".subckt {top} {' '.join(name for name, _, _ in bits)} vdd vss",
              f"ain [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] ctrl_in"]
    aligned = [delayed(names[bit], deepest - levels.get(names[bit], 0)) for bit in driven]
    lines.append(f"aout [{' '.join(aligned)}] "
                 f"[{' '.join(names[bit][2:] + '_bridge' for bit in driven)}] ctrl_out")
    lines += output_buffers(bits, lambda bit: names[bit][2:] + "_bridge", buffers)

    models = MODELS.format(gate=f"{gate_ps:g}p", flop=f"{flop_ps:g}p", edge=f"{edge_ps:g}p").split("\n")
    for steps in sorted({steps for _, steps in padded}):
        delay = f"{steps * gate_ps:g}p"
        models.append(f".model ctrl_delay{steps} d_buffer rise_delay={delay} fall_delay={delay} "
                      "inertial_delay=false")
    return header + lines + models + [f".ends {top}"]


def buffer_option(text):
    port, _, cell = text.partition("=")
    if not port or not cell.startswith("sg13g2_buf_"):
        raise argparse.ArgumentTypeError(f"expected PORT=sg13g2_buf_N, got {text!r}")
    return port, cell


def load_module(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from error
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise ValueError(f"{path} holds no module {top}")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise ValueError(f"module {top} has no {key}")
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("format", choices=["kit", "xspice"],
                        help="kit cells for the power benches, or XSPICE gates for the long transients")
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--kit-spice", help="the kit's cell netlists, for the kit format")
    parser.add_argument("--top", default="ankora_ctrl")
    parser.add_argument("--buffer", type=buffer_option, action="append", default=[],
                        metavar="PORT=CELL", help=f"output buffer for a port (default {DEFAULT_BUFFER})")
    parser.add_argument("--gate-ps", type=float, default=100, help="XSPICE gate delay")
    parser.add_argument("--flop-ps", type=float, default=250, help="XSPICE clock to output delay")
    parser.add_argument("--edge-ps", type=float, default=100, help="XSPICE output bridge edge")
    args = parser.parse_args(argv)

    module = load_module(args.json, args.top)
    buffers = dict(args.buffer)
    if args.format == "kit":
        if not args.kit_spice:
            raise ValueError("the kit format needs --kit-spice")
        lines = kit_netlist(module, args.top, kit_ports(args.kit_spice), buffers)
    else:
        lines = xspice_netlist(module, args.top, buffers, args.gate_ps, args.flop_ps, args.edge_ps)
    header = f"* {args.top} {args.format} netlist, generated by tools/ctrl_netlist.py from Yosys output"
    Path(args.output).write_text("\n".join([header, *lines]) + "\n")
    outputs = sum(1 for _, direction, _ in port_bits(module) if direction == "output")
    print(f"ctrl_netlist: wrote {args.output}, {len(module['cells'])} cells and {outputs} output buffers")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, TypeError, OSError) as error:
        sys.exit(f"ctrl_netlist: {error}")
