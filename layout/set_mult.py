#!/usr/bin/env python3
"""Give every merged kit device of a Magic netlist mult equal to its M."""
import re
import sys

MULT = re.compile(r"\s[Mm]=(\d+)\b")


def set_mult(lines):
    out = []
    merged = 0
    for line in lines:
        if line[:1] in "Xx" and " sky130_fd_pr__" in line:
            found = MULT.findall(line)
            if len(found) > 1:
                raise ValueError(f"two multipliers on one device: {line.strip()}")
            if re.search(r"\smult=", line, re.IGNORECASE):
                raise ValueError(f"device already has mult: {line.strip()}")
            if found:
                line = line.rstrip("\n") + f" mult={found[0]}\n"
                merged += 1
        out.append(line)
    return out, merged


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source}: no subcircuit")
    out, merged = set_mult(lines)
    with open(target, "w") as handle:
        handle.write("* written by layout/set_mult.py from Magic's merged extraction\n")
        handle.writelines(out)
    print(f"{target}: {merged} merged devices given mult")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: set_mult.py MAGIC_NETLIST OUTPUT")
    main(sys.argv[1], sys.argv[2])
