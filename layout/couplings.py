#!/usr/bin/env python3
import re
import sys
from collections import defaultdict

LINES = ("p1 p1b p1d p1db p2 p2b p2c p2cb a0 a0b a1 a1b a2 a2b a3 a3b "
         "b0 b0b b1 b1b b2 b2b b3 b3b rst rstn").split()
ISLANDS = ("tp", "tn")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def couplings(path):
    total = defaultdict(float)
    for line in open(path):
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        value = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)F?", fields[3], re.IGNORECASE)
        if not value:
            sys.exit(f"couplings: can't read the value of {line.strip()}")
        farads = float(value.group(1)) * SCALE[value.group(2).lower()]
        total[frozenset(fields[1:3])] += farads
    return total


def main():
    # rows of a Markdown table: each line's capacitance onto tp and tn in fF
    total = couplings(sys.argv[1])
    if not any(island in pair for pair in total for island in ISLANDS):
        sys.exit(f"couplings: no capacitance on {' or '.join(ISLANDS)} in {sys.argv[1]}")
    print("| line | " + " | ".join(f"onto {island} (fF)" for island in ISLANDS) + " |")
    print("|---|" + "---|" * len(ISLANDS))
    for name in LINES:
        values = [total.get(frozenset((name, island)), 0.0) * 1e15 for island in ISLANDS]
        print(f"| {name} | " + " | ".join(f"{value:.2f}" for value in values) + " |")


if __name__ == "__main__":
    main()
