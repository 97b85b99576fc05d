#!/usr/bin/env python3
"""Capacitance, wire resistance and device terminals of one net of a flat extracted netlist."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Magic names the pieces of a net split by wire resistance NET__something
SEPARATOR = "__"

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {
    None: 1.0,
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}

MOS_TERMINALS = ("drain", "gate", "source", "body")


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text} is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def statements(path):
    """Lines of the netlist with continuations joined, each with the number of its first line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1][1].extend(stripped[1:].split())
            continue
        joined.append((number, stripped.split()))
    return joined


def on_net(node, net):
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + SEPARATOR)


def base_net(node):
    return node.split(SEPARATOR, 1)[0]


class Load:
    def __init__(self, net):
        self.net = net
        self.pieces = set()
        self.capacitors = []
        self.inner_capacitors = 0
        self.resistors = []
        self.devices = []


def positional(tokens):
    """The tokens ahead of the first name=value parameter, and the parameters."""
    nodes, parameters = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ValueError(f"parameter {token} has no {'name' if not key else 'value'}")
            parameters[key.lower()] = value
        elif parameters:
            raise ValueError(f"node {token} comes after the parameters")
        else:
            nodes.append(token)
    return nodes, parameters


def two_terminal(tokens):
    nodes, _ = positional(tokens[1:])
    if len(nodes) < 3:
        raise ValueError("needs two nodes and a value")
    return nodes[0], nodes[1], spice_number(nodes[2])


def device(tokens):
    """Nodes, model and parameters of an X or M element; the model is the last positional token."""
    nodes, parameters = positional(tokens[1:])
    if len(nodes) < 2:
        raise ValueError("needs nodes and a model")
    return nodes[:-1], nodes[-1], parameters


def terminal_names(name, model, count):
    if count == 4 and (name[0] in "mM" or "fet" in model.lower()):
        return MOS_TERMINALS
    return tuple(f"pin{index + 1}" for index in range(count))


def net_load(path, net):
    lines = statements(path)
    subckts = [tokens[1] for _, tokens in lines if tokens[0].lower() == ".subckt" and len(tokens) > 1]
    if len(subckts) > 1:
        raise NetlistError(f"{path} holds {len(subckts)} subckts ({', '.join(subckts)}), and only a flat one can be read")

    load = Load(net)
    for number, tokens in lines:
        name = tokens[0]
        kind = name[0].lower()
        if kind == ".":
            continue
        try:
            if kind in "rc":
                first, second, value = two_terminal(tokens)
            elif kind in "xm":
                nodes, model, parameters = device(tokens)
            elif any(on_net(token, net) for token in tokens[1:]):
                raise NetlistError(f"{path}:{number}: {name} is on {net}, and elements of its kind are not counted")
            else:
                continue
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: cannot read {name}: {error}") from None

        if kind in "rc":
            ends = [node for node in (first, second) if on_net(node, net)]
            load.pieces.update(ends)
            if not ends:
                continue
            if kind == "c" and len(ends) == 2:
                load.inner_capacitors += 1
            elif kind == "c":
                other = second if ends[0] == first else first
                load.capacitors.append((name, other, value))
            elif len(ends) == 2:
                load.resistors.append((name, value))
            else:
                raise NetlistError(f"{path}:{number}: resistor {name} joins {net} to another net")
        else:
            names = terminal_names(name, model, len(nodes))
            for terminal, node in zip(names, nodes):
                if on_net(node, net):
                    load.pieces.add(node)
                    load.devices.append((name, terminal, model, parameters))

    if not load.pieces:
        raise NetlistError(f"{path}: no net {net}")
    return load


def device_row(name, terminal, model, parameters):
    area, perimeter = {"drain": ("ad", "pd"), "source": ("as", "ps")}.get(terminal, (None, None))
    fields = [name, terminal, model, parameters.get("w", "-"), parameters.get("l", "-")]
    fields.append(parameters.get(area, "-") if area else "-")
    fields.append(parameters.get(perimeter, "-") if perimeter else "-")
    return fields


def report(load):
    out = []
    total = sum(value for _, _, value in load.capacitors)
    out.append(f"net {load.net}: {len(load.pieces)} pieces")
    out.append(f"capacitance {total * 1e15:.4f} fF in {len(load.capacitors)} capacitors")
    out.append(f"capacitors inside the net {load.inner_capacitors}, not counted")

    by_net = defaultdict(float)
    for _, other, value in load.capacitors:
        by_net[base_net(other)] += value
    for other, value in sorted(by_net.items(), key=lambda item: -item[1]):
        out.append(f"  to {other} {value * 1e15:.4f} fF")

    resistance = sum(value for _, value in load.resistors)
    out.append(f"resistance {resistance:.3f} ohm in {len(load.resistors)} resistors")

    out.append(f"device terminals {len(load.devices)}")
    rows = [["name", "terminal", "model", "w", "l", "area", "perimeter"]]
    rows += [device_row(*entry) for entry in load.devices]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        out.append("  " + "  ".join(field.ljust(width) for field, width in zip(row, widths)).rstrip())
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted SPICE netlist")
    parser.add_argument("net", help="net name, without the __ suffix of its pieces")
    arguments = parser.parse_args(argv)
    try:
        load = net_load(arguments.netlist, arguments.net)
    except NetlistError as error:
        print(f"net_load: {error}", file=sys.stderr)
        return 1
    print(report(load))
    return 0


if __name__ == "__main__":
    sys.exit(main())
