#!/usr/bin/env python3
"""Reduce a flat Magic extraction for simulation: parallel fingers and units merged into the
devices that the schematic draws, shorted dummies dropped, and couplings below a threshold moved to
ground on both nets, so that every net keeps its whole wiring capacitance.

    python3 layout/reduce.py EXTRACTED --out NETLIST [--threshold-ff 0.5]
"""

import argparse
import collections
import re
import sys

GROUND = "vss"


class ReduceError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise ReduceError(f"not a number: {text}")
    return float(found[1]) * scales.get(found[2], 1.0)


def parse(text):
    """The one subcircuit of an extraction: (name, ports, devices, couplings). A device is
    (model, nodes, parameters as an ordered dict); couplings are summed by sorted net pair."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise ReduceError(f"{len(starts)} subcircuits, 1 expected")
    header = lines[starts[0]].split()
    if len(header) < 3:
        raise ReduceError("subcircuit without ports")
    name, ports = header[1], header[2:]
    devices, couplings, ended = [], collections.Counter(), False
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            ended = True
            break
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) != 4:
                raise ReduceError(f"capacitor line: {line}")
            couplings[tuple(sorted(words[1:3]))] += value(words[3])
        elif kind == "r" and words[0].lower().startswith("rfloat"):
            continue
        elif kind == "x":
            fields = [word for word in words[1:] if "=" not in word]
            parameters = collections.OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(fields) < 2:
                raise ReduceError(f"device line: {line}")
            devices.append((fields[-1], fields[:-1], parameters))
        else:
            raise ReduceError(f"unexpected line: {line}")
    if not ended:
        raise ReduceError("subcircuit without .ends")
    if not devices:
        raise ReduceError("no devices")
    return name, ports, devices, couplings


def merge(devices):
    """Parallel devices of one model and size as one: MOS fingers by their summed width and their
    count as ng, others by m. A device whose nodes are all one net is a dummy and is dropped."""
    groups = collections.OrderedDict()
    for model, nodes, parameters in devices:
        if len(set(nodes)) == 1:
            continue
        if model.endswith(("_nmos", "_pmos")):
            if len(nodes) != 4:
                raise ReduceError(f"{model} with {len(nodes)} nodes")
            drain, gate, source, bulk = nodes
            key = (model, gate, tuple(sorted((drain, source))), bulk, parameters.get("l"))
        else:
            key = (model, tuple(nodes), tuple(parameters.items()))
        groups.setdefault(key, []).append((model, nodes, parameters))
    merged = []
    for key, group in groups.items():
        model, nodes, parameters = group[0]
        if model.endswith(("_nmos", "_pmos")):
            width = sum(value(member[2]["w"]) for member in group)
            fingers = sum(int(member[2].get("ng", "1")) for member in group)
            junctions = collections.Counter()
            for _, member_nodes, member_parameters in group:
                same = member_nodes[0] == nodes[0]
                for drain_key, source_key in (("ad", "as"), ("pd", "ps")):
                    if drain_key not in member_parameters or source_key not in member_parameters:
                        raise ReduceError(f"{model} finger without {drain_key} and {source_key}")
                    drain_side, source_side = (drain_key, source_key) if same else (source_key, drain_key)
                    junctions[drain_key] += value(member_parameters[drain_side])
                    junctions[source_key] += value(member_parameters[source_side])
            merged.append((model, nodes, collections.OrderedDict(
                [("w", f"{width * 1e6:.6g}u"), ("l", parameters["l"]), ("ng", str(fingers)),
                 ("ad", f"{junctions['ad'] * 1e12:.6g}p"), ("as", f"{junctions['as'] * 1e12:.6g}p"),
                 ("pd", f"{junctions['pd'] * 1e6:.6g}u"), ("ps", f"{junctions['ps'] * 1e6:.6g}u")])))
        else:
            parameters = collections.OrderedDict(parameters)
            if len(group) > 1:
                parameters["m"] = str(len(group) * int(parameters.get("m", "1")))
            merged.append((model, nodes, parameters))
    return merged


def net_totals(couplings, connected):
    """Capacitance on each connected net other than ground, counting every capacitor that touches it."""
    totals = collections.Counter()
    for (first, second), capacitance in couplings.items():
        for net in (first, second):
            if net in connected and net != GROUND:
                totals[net] += capacitance
    return totals


def reduce(text, threshold):
    """The reduced netlist's text and each net's capacitance, which the reduction keeps."""
    name, ports, devices, couplings = parse(text)
    merged = merge(devices)
    connected = set(ports) | {node for _, nodes, _ in merged for node in nodes}
    kept, grounded = [], collections.Counter()
    for (first, second), capacitance in couplings.items():
        if GROUND in (first, second):
            grounded[second if first == GROUND else first] += capacitance
        elif capacitance >= threshold and first in connected and second in connected:
            kept.append((first, second, capacitance))
        else:
            grounded[first] += capacitance
            grounded[second] += capacitance
    grounded = collections.Counter({net: capacitance for net, capacitance in grounded.items()
                                    if net in connected and net != GROUND})

    lines = [f"* {name}, reduced from its extraction by layout/reduce.py",
             f".subckt {name} {' '.join(ports)}"]
    for index, (model, nodes, parameters) in enumerate(merged):
        lines.append(f"x{index} {' '.join(nodes)} {model} "
                     + " ".join(f"{key}={setting}" for key, setting in parameters.items()))
    for index, (first, second, capacitance) in enumerate(kept):
        lines.append(f"cc{index} {first} {second} {capacitance:.6g}")
    for index, (net, capacitance) in enumerate(sorted(grounded.items())):
        lines.append(f"cg{index} {net} {GROUND} {capacitance:.6g}")
    lines.append(f".ends {name}")

    before = net_totals(couplings, connected)
    after = net_totals(collections.Counter({**{tuple(sorted((a, b))): c for a, b, c in kept},
                                            **{(net, GROUND): c for net, c in grounded.items()}}), connected)
    for net in set(before) | set(after):
        if abs(before[net] - after[net]) > 1e-6 * max(before[net], 1e-18):
            raise ReduceError(f"net {net} holds {after[net]:.4g} F after the reduction, {before[net]:.4g} F before")
    return "\n".join(lines) + "\n", before


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("--out", required=True)
    parser.add_argument("--threshold-ff", type=float, default=0.5)
    arguments = parser.parse_args()
    try:
        with open(arguments.extracted) as source:
            text = source.read()
        reduced, totals = reduce(text, arguments.threshold_ff * 1e-15)
    except (OSError, ReduceError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        sys.exit(1)
    with open(arguments.out, "w") as target:
        target.write(reduced)
    print(f"nets = {len(totals)}")
    print(f"net_capacitance_ff = {sum(totals.values()) * 1e15:.2f}")


if __name__ == "__main__":
    main()
