#!/usr/bin/env python3
"""Merge the fingers of the pass device's extracted netlist into one device."""

import argparse
import sys
from pathlib import Path

import numpy as np

MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
DRAIN = "vout"
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text, where):
    lower = text.lower()
    mantissa, scale = lower, 1.0
    for suffix, factor in SUFFIXES.items():
        if lower.endswith(suffix):
            mantissa, scale = lower[: -len(suffix)], factor
            break
    try:
        return float(mantissa) * scale
    except ValueError:
        raise MergeError(f"{where}: {text!r} is not a number") from None


def cards(path):
    """Lines of the netlist with their continuations joined, each with its line number."""
    joined = []
    for index, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"{path}:{index}: a continuation with no line before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([index, line])
    return [(f"{path}:{index}", line) for index, line in joined]


def finger(words, where):
    if len(words) < 6:
        raise MergeError(f"{where}: a device needs four nodes and a model: {' '.join(words)}")
    name, drain, gate, source, body, model, *parameters = words
    if model.lower() != MODEL:
        raise MergeError(f"{where}: {name} is a {model}, not a {MODEL}")
    sizes = {}
    for parameter in parameters:
        key, equals, value = parameter.partition("=")
        if not equals or key.lower() not in SIZES or key.lower() in sizes:
            raise MergeError(f"{where}: {name} has a parameter that can't be merged: {parameter}")
        sizes[key.lower()] = number(value, where)
    missing = [key for key in SIZES if key not in sizes]
    if missing:
        raise MergeError(f"{where}: {name} gives no {', '.join(missing)}")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": body, **sizes}


def element(words, where):
    if len(words) != 4:
        raise MergeError(f"{where}: expected NAME NODE NODE VALUE: {' '.join(words)}")
    value = number(words[3], where)
    if words[0][0] in "Rr" and value <= 0:
        raise MergeError(f"{where}: {words[0]} has no positive resistance")
    return words[1], words[2], value


def read(path):
    name = ports = None
    ended = False
    fingers, resistors, capacitors = [], [], []
    for where, line in cards(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ended:
            raise MergeError(f"{where}: a line after .ends: {line}")
        head = words[0].lower()
        if head == ".subckt" and name is None and len(words) > 2:
            name, ports = words[1], words[2:]
        elif name is None:
            raise MergeError(f"{where}: a line before .subckt: {line}")
        elif head == ".ends":
            ended = True
        elif head[0] == "x":
            fingers.append(finger(words, where))
        elif head[0] == "r":
            resistors.append(element(words, where))
        elif head[0] == "c":
            capacitors.append(element(words, where))
        else:
            raise MergeError(f"{where}: a line that isn't a device, resistor or capacitor: {line}")
    if not ended:
        raise MergeError(f"{path}: no complete .subckt")
    if not fingers:
        raise MergeError(f"{path}: no {MODEL} in {name}")
    return name, ports, fingers, resistors, capacitors


def owners(ports, resistors):
    """The port whose resistor network holds each node."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in resistors:
        parent[root(a)] = root(b)
    for port in ports:
        root(port)
    port_of_root = {}
    for port in ports:
        other = port_of_root.setdefault(root(port), port)
        if other != port:
            raise MergeError(f"ports {other} and {port} are joined by resistors")
    owner = {}
    for node in parent:
        if root(node) not in port_of_root:
            raise MergeError(f"node {node} reaches no port through resistors")
        owner[node] = port_of_root[root(node)]
    return owner


def lumped(port, terminals, resistors, owner):
    """Mean voltage of the terminals per ampere, the current shared equally among them and the port at 0 V."""
    nodes = sorted({node for a, b, _ in resistors if owner[a] == port for node in (a, b)} - {port})
    if not nodes:
        return 0.0
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        if owner[a] != port:
            continue
        ends = [index[node] for node in (a, b) if node != port]
        for i in ends:
            conductance[i, i] += 1.0 / ohms
        if len(ends) == 2:
            conductance[ends[0], ends[1]] -= 1.0 / ohms
            conductance[ends[1], ends[0]] -= 1.0 / ohms
    current = np.zeros(len(nodes))
    for node in terminals:
        if node != port:
            current[index[node]] += 1.0 / len(terminals)
    try:
        voltage = np.linalg.solve(conductance, current)
    except np.linalg.LinAlgError:
        raise MergeError(f"the resistor network of {port} can't be solved") from None
    return float(np.mean([0.0 if node == port else voltage[index[node]] for node in terminals]))


def merge(path):
    name, ports, fingers, resistors, capacitors = read(path)
    if DRAIN not in ports:
        raise MergeError(f"{path}: {name} has no port {DRAIN}")
    owner = owners(ports, resistors)
    for port in ports:
        owner.setdefault(port, port)

    def net(node, where):
        if node not in owner:
            raise MergeError(f"{where}: node {node} is neither a port nor on a port's resistors")
        return owner[node]

    # orient every finger so that its drain is on the drain port
    terminals = {"d": [], "g": [], "s": [], "b": []}
    roles = {}
    total = dict.fromkeys(("w", "ad", "as", "pd", "ps"), 0.0)
    for one in fingers:
        where = one["name"]
        if net(one["d"], where) != DRAIN:
            one = {**one, "d": one["s"], "s": one["d"], "ad": one["as"], "as": one["ad"],
                   "pd": one["ps"], "ps": one["pd"]}
        for role in terminals:
            found = net(one[role], where)
            if roles.setdefault(role, found) != found:
                raise MergeError(f"{where}: its {role} is on {found}, other fingers' on {roles[role]}")
            terminals[role].append(one[role])
        if not abs(one["l"] - fingers[0]["l"]) <= 1e-9 * fingers[0]["l"]:
            raise MergeError(f"{where}: l = {one['l']:g}, other fingers' {fingers[0]['l']:g}")
        for key in total:
            total[key] += one[key]
    if roles["d"] != DRAIN or roles["s"] == DRAIN:
        raise MergeError(f"no finger joins {DRAIN} to another port")

    resistance = {role: lumped(roles[role], terminals[role], resistors, owner) for role in terminals}
    inner = {roles[role]: f"{roles[role]}_device" if resistance[role] > 0 else roles[role] for role in terminals}

    lines = [f"* {name}, its {len(fingers)} fingers merged from the extraction in {path}",
             "* Each port's resistor network is reduced to one lumped series resistor, the mean voltage",
             "* of its finger terminals per ampere with the current shared equally among them.",
             "* Every capacitance is kept, each network's end moved onto the merged device.",
             f".subckt {name} {' '.join(ports)}"]
    for role in terminals:
        if resistance[role] > 0:
            lines.append(f"R{roles[role]} {roles[role]} {inner[roles[role]]} {resistance[role]:.8g}")
    nodes = " ".join(inner[roles[role]] for role in ("d", "g", "s", "b"))
    lines.append(f"XMP {nodes} {MODEL} w={total['w']:.6g} l={fingers[0]['l']:.6g} nf={len(fingers)} "
                 f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
    for count, (a, b, farads) in enumerate(capacitors):
        ends = [inner.get(net(node, f"C{count}"), net(node, f"C{count}")) for node in (a, b)]
        if ends[0] == ends[1]:
            raise MergeError(f"a capacitor of {farads:g} F from {a} to {b} would be shorted by the merge")
        lines.append(f"C{count} {ends[0]} {ends[1]} {farads:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", {roles[role]: resistance[role] for role in terminals}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist from signoff extract")
    parser.add_argument("merged", help="netlist to write")
    arguments = parser.parse_args()
    try:
        text, resistance = merge(arguments.extracted)
    except (MergeError, OSError) as error:
        sys.exit(f"merge_pass: {error}")
    Path(arguments.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.merged).write_text(text)
    for port, ohms in resistance.items():
        print(f"{port}: {ohms:.6g} Ohm lumped")


if __name__ == "__main__":
    main()
