import argparse
import collections
import sys

PHASES = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "p2ei", "p2eib", "p1s", "p1sb",
          "rp", "rpb", "rn", "rnb", "strq", "strc", "bitstream", "clk"]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(value):
    if value[-1].lower() in SCALE:
        return float(value[:-1]) * SCALE[value[-1].lower()]
    return float(value)


def couplings(path):
    table = collections.Counter()
    with open(path) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if not fields or fields[0][0] not in "Cc" or len(fields) != 4:
                continue
            first, second = fields[1:3]
            table[(first, second)] += farads(fields[3])
            table[(second, first)] += farads(fields[3])
    return table


def main():
    parser = argparse.ArgumentParser(prog="python3 layout/coupling.py",
                                     description="coupling capacitance from clock nets into chosen nets")
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("pairs", nargs="+", help="victim pairs as P,N, for example x1p,x1n")
    parser.add_argument("--phases", default=",".join(PHASES), help="the aggressors, comma separated")
    arguments = parser.parse_args()
    table = couplings(arguments.netlist)
    nets = {net for net, _ in table}
    aggressors = arguments.phases.split(",")
    pairs = [pair.split(",") for pair in arguments.pairs]
    missing = [net for net in aggressors + [net for pair in pairs for net in pair] if net not in nets]
    if missing:
        print(f"{arguments.netlist}: no capacitance on {', '.join(missing)}", file=sys.stderr)
        return 1
    # femtofarads from each aggressor into each side of a pair, and the difference of the two sides
    print("aggressor " + " ".join(f"{p}_fF {n}_fF difference_fF" for p, n in pairs))
    for aggressor in aggressors:
        cells = []
        for positive, negative in pairs:
            to_positive = table[(aggressor, positive)] * 1e15
            to_negative = table[(aggressor, negative)] * 1e15
            cells.append(f"{to_positive:.3f} {to_negative:.3f} {to_positive - to_negative:+.3f}")
        print(f"{aggressor} " + " ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
