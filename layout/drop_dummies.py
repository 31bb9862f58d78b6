import re
import sys

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def drop_dummies(lines):
    kept, dropped, transistors = [], 0, 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and TRANSISTOR.fullmatch(fields[5]):
            transistors += 1
            # a transistor with drain, gate, source and body on one net carries no current
            if len(set(fields[1:5])) == 1:
                dropped += 1
                continue
        kept.append(line)
    return kept, transistors, dropped


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.startswith(".subckt ota1 ") for line in lines):
        print(f"{source}: no subcircuit ota1", file=sys.stderr)
        return 1
    kept, transistors, dropped = drop_dummies(lines)
    if transistors == 0:
        print(f"{source}: no transistor was read", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.writelines(kept)
    print(f"{target}: {transistors - dropped} transistors kept, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 layout/drop_dummies.py MAGIC_NETLIST NETLIST", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
