#!/usr/bin/env python3
"""Wiring capacitance of named nets in an extracted SPICE netlist."""

import argparse
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def totals(lines):
    """Sum of every capacitor on each net, in farads: to ground and to other nets alike."""
    sums = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: capacitor without two nets and a value: {line.strip()!r}")
        farads = value(words[3].split("=")[-1])
        for net in words[1:3]:
            sums[net] = sums.get(net, 0.0) + farads
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--net", action="append", required=True)
    parser.add_argument("--max-ff", type=float)
    args = parser.parse_args(argv)

    with open(args.netlist) as handle:
        sums = totals(handle)

    failed = False
    for net in args.net:
        if net not in sums:
            print(f"{net}: no capacitor in {args.netlist}", file=sys.stderr)
            failed = True
            continue
        femtofarads = sums[net] * 1e15
        print(f"{net}_wiring_ff = {femtofarads:.2f}")
        if args.max_ff is not None and femtofarads > args.max_ff:
            print(f"{net}: {femtofarads:.2f} fF of wiring, more than {args.max_ff:g} fF", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
