#!/usr/bin/env python3
"""python3 layout/merge_fingers.py MAGIC_NETLIST SCHEMATIC OUT

Magic lists every finger as a transistor of its own, which more than quadruples tx_out's device count
and doubled the run time of the benches that hold it. Fingers with the same gate, bulk, model, size
and pair of diffusion nets become one instance with m and mult set to their count, so the kit still
draws one mismatch value per finger. Junction areas and perimeters are kept by their mean, after the
fingers listed with drain and source the other way round are turned. The ports take the schematic's
order."""

import re
import sys
from collections import OrderedDict


def parameters(fields):
    values = OrderedDict()
    for field in fields:
        name, value = field.split("=", 1)
        values[name] = value
    return values


def ports_of(schematic, cell):
    with open(schematic) as file:
        for line in file:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return fields[2:]
    sys.exit(f"merge_fingers: no .subckt {cell} in {schematic}")


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or "=" not in line:
            out.append(("line", line))
            continue
        position = next(k for k, field in enumerate(fields) if "=" in field)
        # resistors keep their own lines
        if position == 5:
            out.append(("line", line))
            continue
        if position != 6:
            sys.exit(f"merge_fingers: expected four terminals and a model, read '{line.strip()}'")
        name, drain, gate, source, bulk, model = fields[:6]
        values = parameters(fields[6:])
        if "m" in values or "mult" in values:
            sys.exit(f"merge_fingers: {name} already carries a multiplier")
        key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            out.append(("device", key))
        group = groups[key]
        if drain != group["drain"]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        group["fingers"].append(values)

    merged = []
    for kind, item in out:
        if kind == "line":
            merged.append(item)
            continue
        model, gate, bulk, _, width, length = item
        group = groups[item]
        count = len(group["fingers"])
        mean = {n: sum(float(f[n]) for f in group["fingers"]) / count for n in ("ad", "pd", "as", "ps")}
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g} "
                      f"w={width} l={length} m={count} mult={count}\n")
    return merged


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: python3 layout/merge_fingers.py MAGIC_NETLIST SCHEMATIC OUT")
    with open(sys.argv[1]) as file:
        lines = file.readlines()
    if any(line.startswith("+") for line in lines):
        sys.exit("merge_fingers: continuation lines are not handled")
    subckt = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(subckt) != 1:
        sys.exit(f"merge_fingers: {sys.argv[1]} must hold exactly one .subckt")
    cell = lines[subckt[0]].split()[1]
    ports = ports_of(sys.argv[2], cell)
    text = "".join(lines)
    missing = [port for port in ports if not re.search(rf"(?<![\w.]){re.escape(port)}(?![\w.])", text.split("\n", subckt[0] + 1)[-1])]
    if missing:
        sys.exit(f"merge_fingers: no net of the layout is named {' '.join(missing)}")
    lines[subckt[0]] = f".subckt {cell} {' '.join(ports)}\n"
    merged = merge(lines)
    with open(sys.argv[3], "w") as file:
        file.write(f"* {cell} from {sys.argv[1]}, fingers merged by layout/merge_fingers.py\n")
        file.writelines(merged)
    instances = [line for line in merged if " mult=" in line]
    fingers = sum(int(line.split(" mult=")[1]) for line in instances)
    print(f"merge_fingers: {fingers} transistor fingers into {len(instances)} instances")


if __name__ == "__main__":
    main()
