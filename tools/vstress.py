#!/usr/bin/env python3
"""Largest voltage across any terminal pair of any kit device, from an ngspice raw file."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


# NETLIST

def logical_lines(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise StressError(f"cannot read netlist {path}: {error}")

    merged = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and merged:
            merged[-1] += " " + line.lstrip()[1:]
        else:
            merged.append(line.strip())

    in_control = False
    for line in merged:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".include":
            target = line.split(None, 1)[1].strip().strip("'\"")
            if "libs.tech" in target:
                continue  # kit models hold no device of ours
            target = Path(target)
            if not target.is_absolute():
                target = path.parent / target
            yield from logical_lines(target, seen)
        else:
            yield line


def read_netlist(path):
    """Subcircuits and top-level lines: {name: (ports, lines)}, top lines."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(path):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            ports = [t for t in tokens[2:] if "=" not in t]
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise StressError(f".ends without .subckt in {path}")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif tokens[0].startswith("."):
            continue
        elif current is not None:
            current[2].append(tokens)
        else:
            top.append(tokens)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return subckts, top


def instance_parts(tokens):
    """Nodes and subcircuit name of an X line."""
    words = [t for t in tokens[1:] if "=" not in t]
    if len(words) < 2:
        raise StressError(f"cannot parse instance line: {' '.join(tokens)}")
    return words[:-1], words[-1]


def flatten(subckts, lines, prefix, netmap, devices):
    for tokens in lines:
        name = tokens[0]
        if not name.startswith("x"):
            continue
        nodes, model = instance_parts(tokens)
        nets = [net_name(node, prefix, netmap) for node in nodes]
        path = prefix + name
        if model.startswith(KIT_PREFIX):
            devices.append((path, model, nets))
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nets):
                raise StressError(f"{path}: {len(nets)} nodes for {model} with {len(ports)} ports")
            flatten(subckts, body, path + ".", dict(zip(ports, nets)), devices)
        else:
            raise StressError(f"{path}: subcircuit {model} is not defined")


def net_name(node, prefix, netmap):
    if node in GROUND:
        return "0"
    if node in netmap:
        return netmap[node]
    return prefix + node


def devices_under(netlist, instance):
    subckts, top = read_netlist(netlist)
    chosen = [t for t in top if t[0] == instance.lower()]
    if not chosen:
        raise StressError(f"instance {instance} not found at the top of {netlist}")
    devices = []
    flatten(subckts, chosen, "", {}, devices)
    if not devices:
        raise StressError(f"no kit device under {instance}")
    return devices


# RAW FILE

def read_raw(path):
    """Variable names (lower case) and a points x variables array of the first plot."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"cannot read raw file {path}: {error}")

    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise StressError(f"{path}: header ends before the data")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no point count in the header")
    if not names or points < 1:
        raise StressError(f"{path}: no variables or no points")
    if "complex" in header.get("flags", "").lower():
        raise StressError(f"{path}: complex data is not a transient")

    if kind == "binary":
        needed = points * len(names) * 8
        if len(data) - offset < needed:
            raise StressError(f"{path}: {len(data) - offset} data bytes, {needed} expected")
        values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=offset)
    else:
        try:
            numbers = [float(t) for t in data[offset:].decode("latin-1").split()[:points * (len(names) + 1)]]
            values = np.array(numbers).reshape(points, len(names) + 1)[:, 1:].ravel()
        except ValueError:
            raise StressError(f"{path}: garbled values")
    values = values.reshape(points, len(names))
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: values that are not finite")
    return names, values


def voltage_lookup(names):
    lookup = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        lookup[name] = index
    return lookup


# STRESS

def worst_stress(devices, names, values, require_all=True):
    """Worst terminal-pair voltage, and the devices whose nets this record does not hold."""
    lookup = voltage_lookup(names)
    zero = np.zeros(values.shape[0])

    def wave(net):
        return zero if net == "0" else values[:, lookup[net]]

    worst = (-1.0, None, None, None)
    uncovered = []
    for path, model, nets in devices:
        missing = [net for net in nets if net != "0" and net not in lookup]
        if missing:
            if require_all:
                raise StressError(f"net {missing[0]} is not in the raw file")
            uncovered.append(path)
            continue
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                if nets[i] == nets[j]:
                    continue
                difference = np.abs(wave(nets[i]) - wave(nets[j]))
                k = int(np.argmax(difference))
                if difference[k] > worst[0]:
                    worst = (float(difference[k]), path, (i, j), k)
    return worst, uncovered


def stress_over_records(devices, raws, cover=()):
    """Every device must be held whole by at least one record, and those under a cover prefix by every record."""
    worst = (-1.0, None, None, None, None)
    covered = set()
    for raw in raws:
        names, values = read_raw(raw)
        (value, path, pair, index), uncovered = worst_stress(devices, names, values, require_all=False)
        partial = [p for p in uncovered if any(p.startswith(prefix + ".") for prefix in cover)]
        if partial:
            raise StressError(f"{len(partial)} devices under {', '.join(cover)} have a net missing from "
                              f"{os.path.basename(raw)}, first {partial[0]}")
        covered.update(d[0] for d in devices if d[0] not in uncovered)
        if value > worst[0]:
            lookup = voltage_lookup(names)
            time = values[index, lookup["time"]] if "time" in lookup else float("nan")
            worst = (value, path, pair, time, raw)
    missing = [d[0] for d in devices if d[0] not in covered]
    if missing:
        raise StressError(f"{len(missing)} devices have a net in no raw file, first {missing[0]}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    directory = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--netlist", default=os.path.join(directory, "run.sp"))
    parser.add_argument("--raw", action="append", help="a record of node voltages; repeat for several")
    parser.add_argument("--instance", default="x1")
    parser.add_argument("--name", default="v_stress")
    parser.add_argument("--cover", action="append", default=[],
                        help="an instance path whose devices every record must hold whole; repeat for several")
    args = parser.parse_args(argv)
    raws = args.raw or [os.path.join(directory, "stress.raw")]

    try:
        devices = devices_under(args.netlist, args.instance)
        unknown = [c for c in args.cover if not any(d[0].startswith(c.lower() + ".") for d in devices)]
        if unknown:
            raise StressError(f"no device under {unknown[0]}")
        value, path, pair, time, raw = stress_over_records(devices, raws, [c.lower() for c in args.cover])
    except StressError as error:
        print(f"vstress: {error}", file=sys.stderr)
        return 2

    print(f"{args.name} = {value:.4f}")
    print(f"worst pair: {path} terminals {pair[0]} and {pair[1]} at {time:.4e} s in {os.path.basename(raw)}, "
          f"over {len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
