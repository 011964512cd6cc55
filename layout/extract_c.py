#------------------------------------------------------------------------------
# extract_c.py   Capacitance of the drawn test structures
#------------------------------------------------------------------------------
import argparse
import sys


def read_capacitors(path, ports):
    # total capacitance between each pair of ports, F
    pairs = {}
    try:
        netlist = open(path)
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}")
    with netlist:
        for line in netlist:
            fields = line.split()
            if not fields or fields[0][0].upper() != "C":
                continue
            try:
                value = float(fields[3])
            except (IndexError, ValueError):
                sys.exit(f"{path}: garbled capacitor: {line.strip()}")
            nodes = frozenset(fields[1:3])
            if not nodes <= set(ports) or len(nodes) != 2:
                sys.exit(f"{path}: capacitor off the ports {ports}: {line.strip()}")
            pairs[nodes] = pairs.get(nodes, 0.0) + value
    return pairs


def between(pairs, path, a, b):
    value = pairs.get(frozenset((a, b)))
    if value is None:
        sys.exit(f"{path}: no capacitance between {a} and {b}")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire", required=True, help="extracted wire_seg netlist")
    parser.add_argument("--fork", required=True, help="extracted gl_fork netlist")
    parser.add_argument("--segment-um", type=float, default=100.0)
    parser.add_argument("--wire-um", type=float, default=4000.0)
    parser.add_argument("--receiver-ff", type=float, default=15.0)
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args()

    #----- wire segment -------------------------------------------------------
    wire = read_capacitors(arguments.wire, ("p", "n", "vss"))
    ground_p = between(wire, arguments.wire, "p", "vss")
    ground_n = between(wire, arguments.wire, "n", "vss")
    pair = between(wire, arguments.wire, "p", "n")
    atto_per_um = 1e18 / arguments.segment_um
    wire_cg = 0.5 * (ground_p + ground_n) * atto_per_um
    wire_cpair = pair * atto_per_um
    wire_cdm = wire_cg + 2 * wire_cpair

    #----- pitchfork ----------------------------------------------------------
    fork = read_capacitors(arguments.fork, ("a", "b", "vss"))
    fork_cc = between(fork, arguments.fork, "a", "b") * 1e15
    fork_cpa = between(fork, arguments.fork, "a", "vss") * 1e15
    fork_cpb = between(fork, arguments.fork, "b", "vss") * 1e15

    #----- divider ------------------------------------------------------------
    # C_w: the wire in differential mode, the fork's wire-side plate and the receiver
    link_cw = wire_cdm * arguments.wire_um * 1e-3 + fork_cpb + arguments.receiver_ff
    swing = 1e3 * arguments.vdd * fork_cc / (fork_cc + link_cw)

    print(f"wire_cg_af_um       = {wire_cg:.2f}")
    print(f"wire_cpair_af_um    = {wire_cpair:.2f}")
    print(f"wire_cdm_af_um      = {wire_cdm:.2f}")
    print(f"wire_asymmetry_pct  = {100 * (ground_p - ground_n) / (0.5 * (ground_p + ground_n)):.2f}")
    print(f"fork_cc_ff          = {fork_cc:.2f}")
    print(f"fork_cpa_ff         = {fork_cpa:.3f}")
    print(f"fork_cpb_ff         = {fork_cpb:.3f}")
    print(f"link_cw_ff          = {link_cw:.1f}")
    print(f"swing_mv            = {swing:.2f}")


if __name__ == "__main__":
    main()
