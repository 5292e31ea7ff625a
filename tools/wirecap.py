#!/usr/bin/env python3
# ------------------------------------------------------------------------
# wirecap.py     Sums extracted wire capacitance per net of bq_quad
# ------------------------------------------------------------------------
"""Usage: python3 tools/wirecap.py [--schematic SPURIOUS_FF] [build/extracted/bq_quad.spice]

Adds up the C elements of the extracted netlist that touch each drain and
timing node, and compares core I with its matching net of core Q. With
--schematic it prints the cw_* wire loads of the schematic instead, from
core I and its bank, less SPURIOUS_FF for every MIM unit between a pair of
nets: the part of the extracted plate coupling that the kit's Magic
technology file adds through its plane order (tools/mim_unit.tcl --mend).
"""
import argparse
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
MIRROR = {"i_p": "q_p", "i_n": "q_n", "si_p": "sq_p", "si_n": "sq_n"}
# Quadrature turns core I into core Q and core Q into inverted core I, so
# the direct path i_p to sq_p matches the crossed path q_p to si_n.
ROTATE = dict(MIRROR, q_p="i_n", q_n="i_p", sq_p="si_n", sq_n="si_p")
TARGET = {"i_p": 45, "i_n": 45, "si_p": 30, "si_n": 30}
MIM = "sky130_fd_pr__cap_mim_m3_1"
BITS = 5

# cw_* loads of bq_core and bq_couple: name, net pair of core I (or of the
# coupling), and whether MIM units join the pair
CORE = [("cw_d_p", "i_p", "vss"), ("cw_d_n", "i_n", "vss"), ("cw_d", "i_p", "i_n"),
        ("cw_s_p", "si_p", "vss"), ("cw_s_n", "si_n", "vss"), ("cw_s", "si_p", "si_n"),
        ("cw_ds_p", "i_p", "si_p"), ("cw_ds_n", "i_n", "si_n"),
        ("cw_dp_sn", "i_p", "si_n"), ("cw_dn_sp", "i_n", "si_p"),
        ("cw_sp_b", "si_p", "vbn"), ("cw_sn_b", "si_n", "vbn")]
COUPLE = [("cw_direct_p", "i_p", "sq_p"), ("cw_direct_n", "i_n", "sq_n"),
          ("cw_crossed_p", "q_p", "si_n"), ("cw_crossed_n", "q_n", "si_p"),
          ("cw_i_q", "i_p", "q_p"), ("cw_in_sqp", "i_n", "sq_p"), ("cw_qn_sin", "q_n", "si_n")]
# Nets that move with the oscillation; a plate's load to any other net is
# taken to vss
MOVING = {"i_p", "i_n", "q_p", "q_n", "si_p", "si_n", "sq_p", "sq_n"}


def value(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def read(path, units=None):
    total = defaultdict(float)
    pair = defaultdict(float)
    with open(path) as deck:
        for line in deck:
            words = line.split()
            if units is not None and words and words[0][0] in "xX" and MIM in words:
                units[frozenset(words[1:3])] += 1
            if len(words) < 4 or words[0][0] not in "cC":
                continue
            a, b, c = words[1], words[2], value(words[3]) * 1e15
            if a == b:
                continue
            total[a] += c
            total[b] += c
            pair[frozenset((a, b))] += c
    return total, pair


def ratio(a, b):
    return 100.0 * (a - b) / b if b else float("nan")


def report(path):
    total, pair = read(path)
    to_vss = lambda n: pair[frozenset((n, "vss"))]

    # per net
    print(f"{'net':6} {'total fF':>9} {'to vss':>8} {'target':>7}   "
          f"{'net':6} {'total fF':>9} {'to vss':>8}   {'Q-I %':>6}")
    for i_net, q_net in MIRROR.items():
        print(f"{i_net:6} {total[i_net]:9.2f} {to_vss(i_net):8.2f} {TARGET[i_net]:7}   "
              f"{q_net:6} {total[q_net]:9.2f} {to_vss(q_net):8.2f}   "
              f"{ratio(total[q_net], total[i_net]):6.2f}")

    # pairs between the nodes of interest, each with its quarter-turn partner
    print()
    seen = set()
    nets = list(MIRROR) + list(MIRROR.values())
    for a in MIRROR:
        for b in nets:
            if a == b or frozenset((a, b)) in seen:
                continue
            qa, qb = ROTATE[a], ROTATE[b]
            seen |= {frozenset((a, b)), frozenset((qa, qb))}
            ca, cq = pair[frozenset((a, b))], pair[frozenset((qa, qb))]
            if ca < 0.5 and cq < 0.5:
                continue
            print(f"{a:>5}-{b:<5} {ca:8.2f}   {qa:>5}-{qb:<5} {cq:8.2f}   "
                  f"{ratio(cq, ca):6.2f}")

def schematic_loads(pair, units, spurious):
    """The cw_* values of the schematic, fF, in the order they are printed."""
    def load(a, b):
        key = frozenset((a, b))
        return pair[key] - units[key] * spurious

    def mean(a, b):
        return (a + b) / 2.0

    loads = [(name, load(a, b)) for name, a, b in CORE + COUPLE]
    plate = "xtrim_i_plate_{}{}"
    for bit in range(BITS):
        side_a, side_b = plate.format("a", bit), plate.format("b", bit)
        if not units[frozenset(("si_p", side_a))] or not units[frozenset(("si_n", side_b))]:
            raise ValueError(f"no MIM unit of bank bit {bit} in the netlist")
        for name, net in (("plate_vss_a_ff", side_a), ("plate_vss_b_ff", side_b)):
            static = [c for key, c in pair.items() if net in key
                      and not (key - {net}) & MOVING and not any("_plate_" in n for n in key - {net})]
            loads.append((f"{name} {bit}", sum(static)))
        loads.append((f"plate_fringe_ff {bit}", mean(load("si_p", side_a), load("si_n", side_b))))
        loads.append((f"plate_link_ff {bit}", load(side_a, side_b)))
        loads.append((f"plate_cross_ff {bit}", mean(load("si_n", side_a), load("si_p", side_b))))
    for name, c in loads:
        if c < -0.005:
            raise ValueError(f"{name} comes out at {c:.3f} fF, below zero")
    return loads


def print_schematic(loads, spurious):
    print(f"# less {spurious:.4f} fF for every MIM unit between a pair of nets")
    lists = defaultdict(list)
    for name, c in loads:
        if " " in name:
            key, bit = name.split()
            lists[key].append(f"{c:.2f}")
        else:
            print(f"{name:13} {c:5.1f}f")
    for key, values in lists.items():
        print(f"set {key:16} {{{' '.join(values)}}}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", type=float, metavar="SPURIOUS_FF")
    parser.add_argument("netlist", nargs="?", default="build/extracted/bq_quad.spice")
    args = parser.parse_args()
    if args.schematic is not None:
        units = defaultdict(int)
        total, pair = read(args.netlist, units)
        print_schematic(schematic_loads(pair, units, args.schematic), args.schematic)
    else:
        report(args.netlist)


if __name__ == "__main__":
    main()
