#!/usr/bin/env python3
"""Wiring capacitance of the input pair's gates in an extracted netlist"""

import argparse
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
NETLIST = os.path.join(ROOT, "build", "extracted", "hiprailbuffer_core.spice")

# Largest difference allowed between the two gates, as a share of the smaller value
LIMIT_PCT = 5.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a value: {text}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIXES.get(suffix, 1.0)


def read_capacitors(path):
    """Capacitors as (first net, second net, farads)."""
    if not os.path.isfile(path):
        raise NetlistError(f"no netlist at {path}")
    capacitors = []
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for number, line in enumerate(joined, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: capacitor without two nets and a value: {line}")
        try:
            farads = value(words[3])
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        if farads < 0:
            raise NetlistError(f"line {number}: negative capacitance: {line}")
        capacitors.append((words[1], words[2], farads))
    if not capacitors:
        raise NetlistError(f"no capacitor in {path}")
    return capacitors


def total(capacitors, net):
    return sum(c for a, b, c in capacitors if net in (a, b) and a != b)


def coupling(capacitors, first, second):
    return sum(c for a, b, c in capacitors if {a, b} == {first, second})


def difference_pct(first, second):
    """Signed difference of first against second, as a share of the smaller one."""
    smaller = min(first, second)
    if smaller <= 0:
        return float("inf") if first != second else 0.0
    return 100.0 * (first - second) / smaller


def measure(path, positive, negative, tail):
    capacitors = read_capacitors(path)
    nets = {net for a, b, _ in capacitors for net in (a, b)}
    for net in (positive, negative, tail):
        if net not in nets:
            raise NetlistError(f"no capacitor on net {net}")
    return {
        "inp_total_ff": total(capacitors, positive) * 1e15,
        "inn_total_ff": total(capacitors, negative) * 1e15,
        "inp_tail_ff": coupling(capacitors, positive, tail) * 1e15,
        "inn_tail_ff": coupling(capacitors, negative, tail) * 1e15,
        "inp_inn_ff": coupling(capacitors, positive, negative) * 1e15,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the wiring capacitance of INP and INN")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--inp", default="INP", help="net of the non-inverting gate")
    parser.add_argument("--inn", default="INN", help="net of the inverting gate")
    parser.add_argument("--tail", default="xin_tail", help="the pair's common source")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.netlist, args.inp, args.inn, args.tail)
    except NetlistError as error:
        print(f"pair_caps: {error}", file=sys.stderr)
        return 2
    figures["total_difference_pct"] = difference_pct(figures["inp_total_ff"], figures["inn_total_ff"])
    figures["tail_difference_pct"] = difference_pct(figures["inp_tail_ff"], figures["inn_tail_ff"])

    print(f"pair_caps: {args.netlist}, {args.inp} against {args.inn}, tail {args.tail}")
    for name, number in figures.items():
        print(f"{name} = {number:.4f}")
    failed = [name for name in ("total_difference_pct", "tail_difference_pct") if abs(figures[name]) > LIMIT_PCT]
    for name in failed:
        print(f"pair_caps: {name} is {figures[name]:+.2f}%, beyond {LIMIT_PCT:g}%")
    print("pair_caps: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
