#!/usr/bin/env python3
"""Merges the parallel fingers of a Magic extraction into one device each."""

import argparse
import re
import sys
from collections import OrderedDict

SUPPLIES = ("VDD", "VSS")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class MergeError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(text)


def logical_lines(text):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {index}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def parse_device(index, line):
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"line {index}: a transistor needs four nets and a model: {line}")
    name, drain, gate, source, body, model = words[:6]
    params = {}
    for word in words[6:]:
        key, sign, value = word.partition("=")
        if not sign or not key:
            raise MergeError(f"line {index}: '{word}' is not key=value")
        params[key.lower()] = number(value, f"line {index}")
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"line {index}: {name} has no {key}")
    if params.get("m", 1) != 1 or params.get("mult", 1) != 1 or params.get("nf", 1) != 1:
        raise MergeError(f"line {index}: {name} is already multiplied")
    return {"name": name, "nets": (drain, gate, source, body), "model": model, "params": params}


def parse(text):
    header, devices, capacitors, ends = None, [], [], None
    for index, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if header is not None:
                raise MergeError(f"line {index}: a second .subckt")
            header = line
        elif word.startswith(".ends"):
            if header is None or ends is not None:
                raise MergeError(f"line {index}: .ends out of place")
            ends = line
        elif header is None or ends is not None:
            raise MergeError(f"line {index}: outside the subcircuit: {line}")
        elif word.startswith("x"):
            devices.append(parse_device(index, line))
        elif word.startswith("c"):
            words = line.split()
            if len(words) != 4:
                raise MergeError(f"line {index}: a capacitor needs two nets and a value: {line}")
            number(words[3], f"line {index}")
            capacitors.append(line)
        else:
            raise MergeError(f"line {index}: not a transistor or a capacitor: {line}")
    if header is None or ends is None:
        raise MergeError("no complete .subckt ... .ends")
    if not devices:
        raise MergeError("the subcircuit has no transistor")
    return header, devices, capacitors, ends


def is_supply_dummy(device, supplies):
    nets = set(device["nets"])
    return len(nets) == 1 and nets <= set(supplies)


def finger_key(device):
    drain, gate, source, body = device["nets"]
    params = device["params"]
    return (device["model"], params["l"], params["w"], gate, body, tuple(sorted((drain, source))))


def merge_group(fingers):
    # junctions follow their nets, because fingers come in either orientation
    first = fingers[0]
    drain, gate, source, body = first["nets"]
    area, perimeter = {}, {}
    for finger in fingers:
        finger_drain, _, finger_source, _ = finger["nets"]
        params = finger["params"]
        for net, area_key, perimeter_key in ((finger_drain, "ad", "pd"), (finger_source, "as", "ps")):
            area[net] = area.get(net, 0.0) + params.get(area_key, 0.0)
            perimeter[net] = perimeter.get(net, 0.0) + params.get(perimeter_key, 0.0)
    count = len(fingers)
    shared = 2 if drain == source else 1
    params = first["params"]
    merged = OrderedDict()
    merged["ad"] = area[drain] / count / shared
    merged["pd"] = perimeter[drain] / count / shared
    merged["as"] = area[source] / count / shared
    merged["ps"] = perimeter[source] / count / shared
    merged["w"] = params["w"]
    merged["l"] = params["l"]
    if count > 1:
        # m with mult keeps the finger's own bin and width terms; mult scales the mismatch draw
        merged["m"] = count
        merged["mult"] = count
    return {"nets": first["nets"], "model": first["model"], "params": merged}


def merge(text, supplies=SUPPLIES):
    header, devices, capacitors, ends = parse(text)
    groups = OrderedDict()
    dropped = 0
    for device in devices:
        if is_supply_dummy(device, supplies):
            dropped += 1
            continue
        groups.setdefault(finger_key(device), []).append(device)
    merged = [merge_group(fingers) for fingers in groups.values()]
    return header, merged, capacitors, ends, {"read": len(devices), "dropped": dropped, "written": len(merged)}


def value(number_value):
    return f"{number_value:.6g}"


def render(header, devices, capacitors, ends, source):
    lines = [f"* typed out by tools/merge_extracted.py from {source}", header]
    for index, device in enumerate(devices):
        params = " ".join(f"{key}={value(number_value)}" for key, number_value in device["params"].items())
        lines.append(f"X{index} {' '.join(device['nets'])} {device['model']} {params}")
    lines += capacitors
    lines.append(ends)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("output")
    parser.add_argument("--supply", action="append", help="supply net (default VDD and VSS)")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        header, devices, capacitors, ends, counts = merge(text, args.supply or SUPPLIES)
    except (OSError, MergeError) as error:
        sys.exit(f"merge_extracted: {args.extracted}: {error}")
    with open(args.output, "w") as handle:
        handle.write(render(header, devices, capacitors, ends, args.extracted))
    print(f"{args.output}: {counts['read']} transistors read, {counts['dropped']} supply dummies dropped, "
          f"{counts['written']} written, {len(capacitors)} capacitors kept")


if __name__ == "__main__":
    main()
