# Magic writes every finger as a device of its own and keeps the shorted dummies. The
# whole-DAC benches take this netlist instead: the fingers of each schematic device merged
# back into one device, the dummies dropped and every capacitor kept.

import argparse
import re
import sys
from collections import OrderedDict

AREA_KEYS = ("ad", "as", "pd", "ps")
SIZE = re.compile(r"^([a-z]+)=([0-9.eE+-]+)(k|u|n|p|f|m)?$")
SCALE = {None: 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text, line):
    match = SIZE.match(text)
    if not match:
        raise ValueError(f"cannot read {text!r} in: {line}")
    return match.group(1), float(match.group(2)) * SCALE[match.group(3)]


def fingered_devices(paths):
    # (model, l, finger width) -> nf, for every schematic device drawn with more than one finger
    fingered = {}
    for path in paths:
        for line in open(path):
            fields = line.split("$")[0].split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            sizes = dict(number(field, line) for field in fields if "=" in field)
            if sizes.get("nf", 1) <= 1:
                continue
            model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
            key = (model, round(sizes["l"], 4), round(sizes["w"] / sizes["nf"], 4))
            fingered[key] = int(sizes["nf"])
    return fingered


def merge(lines, fingered):
    header, devices, capacitors, footer = [], OrderedDict(), OrderedDict(), []
    inside = False
    dropped = 0
    for line in lines:
        fields = line.split()
        if line.startswith(".subckt"):
            inside = True
            header.append(line)
        elif line.startswith(".ends"):
            inside = False
            footer.append(line)
        elif not inside or not fields or line.startswith("*"):
            (footer if devices else header).append(line)
        elif fields[0].startswith("X") and len(fields) >= 6:
            drain, gate, source, body, model = fields[1:6]
            sizes = dict(number(field, line) for field in fields[6:])
            if drain == gate == source == body:
                dropped += 1
                continue
            key = (model, round(sizes["l"], 4), round(sizes["w"], 4))
            terminals = (frozenset((drain, source)), gate, body)
            if key in fingered:
                group = devices.setdefault((key, terminals), [])
            else:
                group = devices.setdefault((key, terminals, len(devices)), [])
            group.append((drain, source, sizes))
        elif fields[0].startswith("C") and len(fields) == 4:
            nodes = tuple(sorted(fields[1:3]))
            capacitors[nodes] = capacitors.get(nodes, 0.0) + float(fields[3])
        else:
            raise ValueError(f"cannot read: {line}")

    out = list(header)
    count = 0
    for group_key, group in devices.items():
        key, (_, gate, body) = group_key[0], group_key[1]
        model, length, width = key
        nf = fingered.get(key, 1)
        if len(group) % nf:
            raise ValueError(f"{len(group)} fingers of {model} w={width} l={length} on gate {gate}, not a multiple of {nf}")
        for start in range(0, len(group), nf):
            fingers = group[start : start + nf]
            drain, source = fingers[0][0], fingers[0][1]
            areas = dict.fromkeys(AREA_KEYS, 0.0)
            for finger_drain, _, sizes in fingers:
                # a finger drawn the other way round has its drain on the source net
                flipped = finger_drain != drain
                areas["ad"] += sizes["as" if flipped else "ad"]
                areas["as"] += sizes["ad" if flipped else "as"]
                areas["pd"] += sizes["ps" if flipped else "pd"]
                areas["ps"] += sizes["pd" if flipped else "ps"]
            out.append(
                f"X{count} {drain} {gate} {source} {body} {model} w={width * nf:.6g} l={length:.6g} nf={nf}"
                + "".join(f" {name}={areas[name]:.6g}" for name in AREA_KEYS)
            )
            count += 1
    for index, (nodes, value) in enumerate(capacitors.items()):
        out.append(f"C{index} {nodes[0]} {nodes[1]} {value:.6g}")
    return out + footer, count, dropped, len(capacitors)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("schematics", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()

    lines = open(arguments.extracted).read().splitlines()
    merged, devices, dropped, capacitors = merge(lines, fingered_devices(arguments.schematics))
    merged.insert(1, "* fingers merged and shorted dummies dropped by layout/netlist.py")
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"{devices} devices, {dropped} shorted dummies dropped, {capacitors} capacitors")


if __name__ == "__main__":
    sys.exit(main())
