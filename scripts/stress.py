#!/usr/bin/env python3
"""Worst terminal voltage and junction forward bias of every sg13_lv device in a transient."""

import argparse
import math
import os
import re
import sys

import numpy

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


# NETLIST

def logical_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path, subcircuits=None, top=None, seen=None):
    """Subcircuit definitions and top-level instances, following the project's own includes.

    Model libraries (.lib and includes under a kit's libs.tech) are skipped: the kit's MOS
    subcircuits are the leaves."""
    subcircuits = {} if subcircuits is None else subcircuits
    top = [] if top is None else top
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return subcircuits, top
    seen.add(path)
    current = None
    for line in logical_lines(path):
        words = line.lower().split()
        keyword = words[0]
        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise StressError(f"{path}: .include without a file")
            name = line.split()[1].strip("'\"")
            if "libs.tech" in name:
                continue
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            read_netlist(name, subcircuits, top, seen)
        elif keyword == ".subckt":
            if current is not None:
                raise StressError(f"{path}: nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise StressError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword == ".control":
            current = ("control", [], []) if current is None else current
        elif keyword == ".endc":
            current = None if current and current[0] == "control" else current
        elif keyword.startswith("x"):
            if current is not None and current[0] == "control":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise StressError(f"{path}: instance without a subcircuit: {line}")
            instance = (words[0], nodes[:-1], nodes[-1])
            (current[2] if current else top).append(instance)
    if current is not None and current[0] != "control":
        raise StressError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits, top


def devices(subcircuits, top):
    """(name, kind, drain, gate, source, bulk) with ngspice's flattened node names."""
    found = []

    def walk(instances, prefix, netmap):
        for name, nodes, model in instances:
            full = prefix + name
            mapped = [netmap.get(node, node) for node in nodes]
            if model in (NMOS, PMOS):
                if len(mapped) != 4:
                    raise StressError(f"{full}: {model} needs four nodes, has {len(mapped)}")
                found.append((full, model, *mapped))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(mapped):
                    raise StressError(f"{full}: {model} has {len(ports)} ports, the instance gives {len(mapped)}")
                inner = dict(zip(ports, mapped))
                local = {}
                for _, child_nodes, _ in body:
                    for node in child_nodes:
                        if node not in inner and node not in GROUND:
                            local[node] = f"{full}.{node}"
                walk(body, full + ".", {**local, **inner})

    walk(top, "", {})
    return found


# WAVEFORMS

def read_raw(path):
    """Vectors of an ngspice binary raw file, real transient data."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section (write the raw file with filetype=binary)")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise StressError(f"{path}: unreadable variable line {line!r}")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif value:
            fields[key] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data, not a transient")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header lacks its variable or point count") from None
    if count != len(names) or count == 0:
        raise StressError(f"{path}: header lists {len(names)} variables, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise StressError(f"{path}: the data hold a value that is not finite")
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = values[:, index]
    return vectors


# STRESS

def worst(devices_found, vectors, supply):
    """Largest terminal voltage over the supply and largest junction forward bias, with where they occur."""
    time = vectors.get("time")
    if time is None:
        raise StressError("the raw file holds no time vector")
    zero = numpy.zeros_like(time)

    def voltage(node, device):
        if node in GROUND:
            return zero
        if node not in vectors:
            raise StressError(f"{device}: node {node} is not in the raw file")
        return vectors[node]

    excess = (-math.inf, None)
    forward = (-math.inf, None)
    for name, model, drain, gate, source, bulk in devices_found:
        d, g, s, b = (voltage(node, name) for node in (drain, gate, source, bulk))
        for label, across in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
            index = int(numpy.argmax(numpy.abs(across)))
            value = abs(float(across[index])) - supply
            if value > excess[0]:
                excess = (value, f"{name} {label} {across[index]:.4f} V at {time[index] * 1e6:.4f} us")
        sign = 1.0 if model == NMOS else -1.0
        junctions = [("bulk-source", sign * (b - s)), ("bulk-drain", sign * (b - d))]
        if model == PMOS:
            junctions.append(("well-substrate", -b))
        for label, bias in junctions:
            index = int(numpy.argmax(bias))
            if bias[index] > forward[0]:
                forward = (float(bias[index]), f"{name} {label} {bias[index]:.4f} V at {time[index] * 1e6:.4f} us")
    if excess[1] is None:
        raise StressError("the netlist holds no sg13_lv device")
    return excess, forward


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the deck that was simulated (its own includes are followed)")
    parser.add_argument("raw", help="ngspice binary raw file of the transient, every node saved")
    parser.add_argument("--vdd", type=float, required=True, help="supply in volts")
    options = parser.parse_args(arguments)
    try:
        if not options.vdd > 0:
            raise StressError(f"supply {options.vdd} V is not positive")
        found = devices(*read_netlist(options.netlist))
        excess, forward = worst(found, read_raw(options.raw), options.vdd)
    except StressError as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    print(f"# {len(found)} sg13_lv devices")
    print(f"# worst voltage: {excess[1]}")
    print(f"# worst forward bias: {forward[1]}")
    print(f"excess_mv = {excess[0] * 1e3:.2f}")
    print(f"forward_mv = {forward[0] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
