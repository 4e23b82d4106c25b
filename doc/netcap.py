#!/usr/bin/env python3
"""Wire capacitance of named nets in an extracted netlist (to every other net, summed).

    python3 doc/netcap.py build/extracted/lw_decoder.spice PL0 PH0 RWE WWE REPL

Prints one line a net: its name and its capacitance in fF. Net names match in any case, since
the extraction writes inner nets in lower case.
"""
import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([afpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitances(text):
    """Sum of every capacitor on each net, in F, keyed by the net's lower-case name."""
    total = defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line too short: {line!r}")
        c = value(fields[3])
        for net in fields[1:3]:
            total[net.lower()] += c
    return dict(total)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        caps = capacitances(f.read())
    if not caps:
        print(f"{argv[1]}: no capacitors", file=sys.stderr)
        return 1
    missing = [net for net in argv[2:] if net.lower() not in caps]
    if missing:
        print(f"{argv[1]}: no capacitance on {' '.join(missing)}", file=sys.stderr)
        return 1
    for net in argv[2:]:
        print(f"{net} {caps[net.lower()] * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
