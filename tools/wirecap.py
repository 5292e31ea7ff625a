#!/usr/bin/env python3
# ------------------------------------------------------------------------
# wirecap.py     Sums extracted wire capacitance per net of bq_quad
# ------------------------------------------------------------------------
"""Usage: python3 tools/wirecap.py [build/extracted/bq_quad.spice]

Adds up the C elements of the extracted netlist that touch each drain and
timing node, and compares core I with its matching net of core Q.
"""
import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
MIRROR = {"i_p": "q_p", "i_n": "q_n", "si_p": "sq_p", "si_n": "sq_n"}
# Quadrature turns core I into core Q and core Q into inverted core I, so
# the direct path i_p to sq_p matches the crossed path q_p to si_n.
ROTATE = dict(MIRROR, q_p="i_n", q_n="i_p", sq_p="si_n", sq_n="si_p")
TARGET = {"i_p": 45, "i_n": 45, "si_p": 30, "si_n": 30}


def value(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def read(path):
    total = defaultdict(float)
    pair = defaultdict(float)
    with open(path) as deck:
        for line in deck:
            words = line.split()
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


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/bq_quad.spice"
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

if __name__ == "__main__":
    main()
