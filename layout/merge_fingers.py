#!/usr/bin/env python3
"""Merges the fingers of each extracted device: merge_fingers.py EXTRACTED SCHEMATIC OUTPUT"""

import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(path, follow=False):
    """Lines with their continuations, and where follow is set, with the .include files read in."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif follow and line.lower().startswith(".include"):
            lines += joined_lines(Path(path).parent / line.split()[1].strip("'\""), follow)
        else:
            lines.append(line)
    return lines


def devices(line):
    """Name, nets (d g s b), model and parameters of an X line, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    parameters = {}
    while "=" in fields[-1]:
        key, value = fields.pop().split("=", 1)
        parameters[key] = value
    return fields[0], fields[1:5], fields[5], parameters


def subcircuits(path):
    """Ports and element lines of each .subckt in the file and the files that it includes."""
    found, inside = {}, None
    for line in joined_lines(path, follow=True):
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
            found[inside] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            inside = None
        elif inside and words[0][0] in "Xx":
            found[inside][1].append(line)
    return found


def flattened(library, name, nets=None, prefix=""):
    """Device lines of a subcircuit with its instances of other subcircuits flattened, named as signoff's
    extraction names them (x1/n becomes x1_n)."""
    ports, lines = library[name]
    nets = nets or {port: port for port in ports}

    def net(local):
        return nets.get(local, prefix + local)

    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        model = words[-1]
        if model in library:
            inner = dict(zip(library[model][0], map(net, words[1:-1])))
            yield from flattened(library, model, inner, prefix + words[0] + "_")
            continue
        parameters = " ".join(word for word in line.split() if "=" in word)
        yield " ".join([prefix + words[0], *map(net, words[1:5]), model, parameters])


def schematic_devices(path, top):
    """Devices of the schematic, keyed by their gate, body and the unordered pair of drain and source."""
    library = subcircuits(path)
    if top not in library:
        raise ValueError(f"{path} defines no subcircuit {top}")
    found = {}
    for line in flattened(library, top):
        parsed = devices(line)
        if parsed is None:
            continue
        name, (drain, gate, source, body), model, parameters = parsed
        key = (frozenset((drain, source)), gate, body, model)
        if key in found:
            raise ValueError(f"two schematic devices on the same nets: {found[key][0]} and {name}")
        found[key] = (name, drain, source, parameters)
    return found


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    extracted, schematic, output = sys.argv[1:]
    heads = [line.split() for line in joined_lines(extracted) if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 2:
        raise ValueError(f"{extracted} holds {len(heads)} subcircuits, one expected")
    reference = schematic_devices(schematic, heads[0][1])

    header, passives, footer = [], [], []
    groups = defaultdict(list)
    dropped = 0
    for line in joined_lines(extracted):
        parsed = devices(line)
        if parsed is None:
            if line.startswith(("C", "c", "R", "r")):
                passives.append(line)
            elif line.startswith(".ends"):
                footer.append(line)
            elif not passives and not groups:
                header.append(line)
            elif line.strip() and not line.startswith("*"):
                raise ValueError(f"unexpected line in {extracted}: {line}")
            continue
        name, (drain, gate, source, body), model, parameters = parsed

        # Dummies have every terminal on one net and carry nothing
        if len({drain, gate, source, body}) == 1:
            dropped += 1
            continue
        key = (frozenset((drain, source)), gate, body, model)
        if key not in reference:
            raise ValueError(f"{name} on {drain} {gate} {source} {body} has no device in {schematic}")
        groups[key].append((drain, source, parameters))

    if not header or not footer:
        raise ValueError(f"{extracted} holds no subcircuit")
    if set(groups) != set(reference):
        missing = [reference[key][0] for key in set(reference) - set(groups)]
        raise ValueError(f"no fingers for {', '.join(sorted(missing))}")

    lines = [f"* {Path(output).name}, generated by layout/merge_fingers.py from {extracted}: each device's fingers merged"]
    lines += [line for line in header if not line.startswith("*")]
    for key in sorted(reference, key=lambda k: reference[k][0]):
        name, drain, source, _ = reference[key]
        gate, body, model = key[1], key[2], key[3]
        fingers = groups[key]
        lengths = {finger[2]["l"] for finger in fingers}
        if len(lengths) != 1:
            raise ValueError(f"{name}: fingers of lengths {sorted(lengths)}")

        # Junctions follow their net, whichever way Magic named each finger's ends
        width = sum(number(finger[2]["w"]) for finger in fingers)
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger_drain, finger_source, parameters in fingers:
            area[finger_drain] += number(parameters.get("ad", "0"))
            area[finger_source] += number(parameters.get("as", "0"))
            perimeter[finger_drain] += number(parameters.get("pd", "0"))
            perimeter[finger_source] += number(parameters.get("ps", "0"))
        lines.append(
            f"{name} {drain} {gate} {source} {body} {model} w={width * 1e6:.4g}u l={lengths.pop()} ng={len(fingers)}"
            f" ad={area[drain]:.4g} as={area[source]:.4g} pd={perimeter[drain]:.4g} ps={perimeter[source]:.4g}"
        )
    lines += passives + footer
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"{output}: {len(reference)} devices from {sum(len(g) for g in groups.values())} fingers, "
          f"{dropped} dummy fingers dropped, {len(passives)} capacitors and resistors kept")


if __name__ == "__main__":
    main()
