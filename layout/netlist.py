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


def order_capacitances(lines):
    # Magic writes the capacitances in an order that changes from run to run, and the
    # order moves the mod figures by round-off, so they are sorted by their nets.
    places, capacitances = [], []
    for place, line in enumerate(lines):
        # Magic ends some lines with an inline comment such as "$ **FLOATING"
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"a capacitance line has {len(fields)} fields: {line.strip()}")
            places.append(place)
            capacitances.append((*sorted(fields[1:3]), fields[3]))
    ordered = list(lines)
    for index, (place, (first, second, value)) in enumerate(zip(places, sorted(capacitances))):
        ordered[place] = f"C{index} {first} {second} {value}\n"
    return ordered


def main(cell, source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.startswith(f".subckt {cell} ") for line in lines):
        print(f"{source}: no subcircuit {cell}", file=sys.stderr)
        return 1
    kept, transistors, dropped = drop_dummies(lines)
    capacitors = sum(1 for line in kept if "sky130_fd_pr__cap_mim_m3_1" in line.split()[:4])
    if transistors + capacitors == 0:
        print(f"{source}: no device was read", file=sys.stderr)
        return 1
    try:
        kept = order_capacitances(kept)
    except ValueError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.writelines(kept)
    print(f"{target}: {transistors - dropped} transistors kept, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 layout/netlist.py CELL MAGIC_NETLIST NETLIST", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
