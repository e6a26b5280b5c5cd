#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices."""
import argparse
import os
import re
import sys
from pathlib import Path

SIZE = re.compile(r"^([+-]?\d+(?:\.\d*)?(?:e[+-]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with an optional scale letter."""
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """(name, drain, gate, source, bulk, model, parameters) of a four-terminal device line."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise ValueError(f"not a four-terminal device: {line!r}")
    parameters = {}
    for word in words[6:]:
        key, sign, number = word.partition("=")
        if not sign:
            raise ValueError(f"bad parameter {word!r} in {line!r}")
        parameters[key.lower()] = number
    return words[0], *words[1:6], parameters


def is_device(line):
    """A subcircuit instance with four nets and a model, as the kit's MOS devices are written."""
    words = line.split()
    return line.upper().startswith("X") and len(words) >= 6 and not any("=" in word for word in words[1:6])


def merge(lines):
    """The lines with identical parallel MOS fingers merged, in order of first appearance.

    Fingers merge when they share gate, bulk, model, w, l and the remaining parameters, and
    connect the same two nets as drain and source in either order. The merged device has
    ng fingers of the same width, and the summed junction areas and perimeters.
    """
    groups, order, others = {}, [], []
    for line in lines:
        if not is_device(line):
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parse_device(line)
        if "w" not in parameters or "l" not in parameters:
            raise ValueError(f"device {name} has no w or l")
        fixed = tuple(sorted((key, number) for key, number in parameters.items() if key not in SUMMED + ("ng",)))
        key = (tuple(sorted((drain, source))), gate, bulk, model, fixed, parameters.get("ng", "1"))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, drain, source, parameters))

    merged = []
    for key in order:
        members = groups[key]
        name, drain, source, parameters = members[0]
        _, gate, bulk, model, fixed, fingers = key
        count = len(members) * int(fingers)
        width = value(parameters["w"]) * len(members)
        words = [name, drain, gate, source, bulk, model]
        words += [f"{item}={number}" for item, number in fixed if item != "w"]
        words += [f"w={width:.6g}", f"ng={count}"]
        for item in SUMMED:
            if item in parameters:
                words.append(f"{item}={sum(value(member[3][item]) for member in members):.6g}")
        merged.append(" ".join(words))

    # devices go first, then the parasitic capacitors and the rest in their own order
    header = [line for line in others if line.lower().startswith(".subckt")]
    tail = [line for line in others if not line.lower().startswith(".subckt")]
    return header + merged + tail


def device_key(drain, gate, source, bulk, model, parameters):
    """What a device connects to and its length, the same in the schematic and the layout."""
    return (frozenset((drain.lower(), source.lower())), gate.lower(), bulk.lower(), model.lower(),
            round(value(parameters["l"]) * 1e9))


def schematic_names(lines):
    """Schematic device names by device_key; parallel devices A, B, C give their common stem."""
    found = {}
    for line in lines:
        if not is_device(line):
            continue
        name, drain, gate, source, bulk, model, parameters = parse_device(line)
        if "l" in parameters:
            found.setdefault(device_key(drain, gate, source, bulk, model, parameters), []).append(name)
    names = {}
    for key, members in found.items():
        stem = os.path.commonprefix(members) if len(members) > 1 else members[0]
        names[key] = stem if len(stem) > 1 else members[0]
    return names


def rename(lines, schematic):
    """Name each merged device after the schematic device that it matches, so that per-device
    tables of the extracted block read like the schematic's. Unmatched devices, the layout's
    dummies, keep the extractor's names."""
    names = schematic_names(schematic)
    used, result = set(), []
    for line in lines:
        if is_device(line):
            name, drain, gate, source, bulk, model, parameters = parse_device(line)
            wanted = names.get(device_key(drain, gate, source, bulk, model, parameters), name) if "l" in parameters else name
            candidate, count = wanted, 1
            while candidate.lower() in used:
                count += 1
                candidate = f"{wanted}_{count}"
            used.add(candidate.lower())
            line = " ".join([candidate] + line.split()[1:])
        result.append(line)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--schematic", type=Path, help="name the merged devices after this schematic's")
    args = parser.parse_args()
    lines = args.netlist.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{args.netlist} holds no .subckt")
    result = merge(lines)
    if args.schematic:
        schematic = args.schematic.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in schematic):
            raise ValueError(f"{args.schematic} holds no .subckt")
        result = rename(result, schematic)
    args.out.write_text("\n".join(result) + "\n")
    devices = sum(1 for line in lines if line.upper().startswith("X"))
    print(f"merge_fingers: {devices} devices into {sum(1 for line in result if line.upper().startswith('X'))}"
          f", wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
