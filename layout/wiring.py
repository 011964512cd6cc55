#------------------------------------------------------------------------------
# wiring.py   Wiring capacitance of each net of an extracted cell
#------------------------------------------------------------------------------
import argparse
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")


# a SPICE value: a number, a scale and any unit letters after it
def value(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    for scale in ("meg",) + tuple(SCALE):
        if suffix.startswith(scale):
            return float(number) * SCALE[scale]
    return float(number)


# A capacitor adds its value to each of its two nets, ground or coupling alike.
def read_wiring(path):
    totals = {}
    try:
        netlist = open(path)
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}")
    count = 0
    with netlist:
        for line in netlist:
            fields = line.split()
            if not fields or fields[0][0].upper() != "C":
                continue
            try:
                farads = value(fields[3])
            except (IndexError, ValueError):
                sys.exit(f"{path}: garbled capacitor: {line.strip()}")
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + farads
            count += 1
    if not count:
        sys.exit(f"{path}: no capacitor")
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted netlist")
    parser.add_argument("nets", nargs="*", help="nets to print (default: all)")
    arguments = parser.parse_args()

    totals = read_wiring(arguments.netlist)
    nets = arguments.nets or sorted(totals)
    missing = [net for net in nets if net not in totals]
    if missing:
        sys.exit(f"{arguments.netlist}: no capacitor on {' '.join(missing)}")
    for net in nets:
        print(f"{net:<10s} {totals[net] * 1e15:8.3f} fF")


if __name__ == "__main__":
    main()
