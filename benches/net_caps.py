"""Summed capacitance of each top and bottom ring net of an extracted cfpuf_core, side by side."""

import argparse
import re
import sys
from pathlib import Path

CELL = "cfpuf_core"
POSITIONS = range(1, 9)
PAIRS = [(f"t{p}", f"b{p}") for p in POSITIONS] + [(f"ti{p}", f"bi{p}") for p in POSITIONS]

# scale of each SPICE suffix in fF; meg before m, so that 1meg is not read as 1m
SCALES = {"t": 1e27, "g": 1e24, "meg": 1e21, "k": 1e18, "": 1e15, "m": 1e12,
          "u": 1e9, "n": 1e6, "p": 1e3, "f": 1.0, "a": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def femtofarads(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALES[(match[2] or "").lower()]


def statements(path):
    """(first line, last line, words) of each statement, continuation lines joined."""
    try:
        text = Path(path).read_bytes().decode()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text file (byte {error.start} is not UTF-8)") from None

    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not joined:
                raise NetlistError(f"{path} line {number}: a continuation line with no statement before it")
            first, _, earlier = joined[-1]
            rest = [words[0][1:]] if words[0] != "+" else []
            joined[-1] = (first, number, earlier + rest + words[1:])
            continue
        joined.append((number, number, words))
    return joined


def net_caps(path):
    """The summed capacitance in fF of every net of the cell, and the line of its .subckt."""
    caps, seen = {}, set()
    subckt_line, inside = None, False
    for first, last, words in statements(path):
        where = f"{path} line {first}" if first == last else f"{path} lines {first} to {last}"
        keyword = words[0].lower()

        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{where}: a .subckt inside .subckt {CELL}")
            if len(words) > 1 and words[1].lower() == CELL:
                if subckt_line is not None:
                    raise NetlistError(f"{where}: a second .subckt {CELL}, the first is on line {subckt_line}")
                subckt_line, inside = first, True
                seen.update(word.lower() for word in words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue

        seen.update(word.lower() for word in words[1:])
        if not keyword.startswith("c"):
            continue
        name = words[0]
        parameters = [word for word in words[1:] if "=" in word]
        if parameters:
            raise NetlistError(f"{where}: capacitor {name}: parameter '{parameters[0]}' is not read, "
                               f"only two nodes and a value")
        # an expression with spaces would otherwise be counted as nodes
        if len(words) > 3 and words[3][0] in "{'":
            raise NetlistError(f"{where}: capacitor {name}: value '{' '.join(words[3:])}' is an expression, "
                               f"not a number with a SPICE suffix")
        nodes = len(words) - 2
        if nodes != 2:
            raise NetlistError(f"{where}: capacitor {name} has {max(nodes, 0)} node{'' if nodes == 1 else 's'}, not 2")
        value = femtofarads(words[3])
        if value is None:
            raise NetlistError(f"{where}: capacitor {name}: value '{words[3]}' is not a number with a SPICE suffix")
        if value < 0:
            raise NetlistError(f"{where}: capacitor {name}: value '{words[3]}' is negative")
        # a capacitor with both ends on one net is counted once
        for node in {words[1].lower(), words[2].lower()}:
            caps[node] = caps.get(node, 0.0) + value

    if subckt_line is None:
        raise NetlistError(f"{path}: no .subckt {CELL}")
    if inside:
        raise NetlistError(f"{path} line {subckt_line}: .subckt {CELL} has no .ends")
    for net in (net for pair in PAIRS for net in pair):
        if net not in seen:
            raise NetlistError(f"{path} line {subckt_line}: .subckt {CELL} has no net {net}")
        if net not in caps:
            raise NetlistError(f"{path} line {subckt_line}: net {net} of .subckt {CELL} has no capacitor")
    return caps


def fixed(value):
    # round first, so that a difference of a few zF prints as 0.000, not -0.000
    return f"{round(value, 3) + 0.0:.3f}"


def main(argv):
    parser = argparse.ArgumentParser(
        prog="net_caps.py",
        description=f"Sums, for each net of .subckt {CELL} in an extracted SPICE NETLIST, every capacitor "
                    "that touches it, and compares each top ring net with its bottom copy.")
    parser.add_argument("netlist", metavar="NETLIST")
    args = parser.parse_args(argv)
    try:
        caps = net_caps(args.netlist)
    except NetlistError as error:
        print(f"net_caps: error: {error}", file=sys.stderr)
        return 1

    print("| pair | top (fF) | bottom (fF) | top - bottom (fF) |")
    print("|---|---|---|---|")
    largest = None
    for top, bottom in PAIRS:
        difference = caps[top] - caps[bottom]
        if largest is None or abs(difference) > abs(largest[0]):
            largest = (difference, f"{top}/{bottom}")
        print(f"| {top}/{bottom} | {fixed(caps[top])} | {fixed(caps[bottom])} | {fixed(difference)} |")
    print(f"largest_difference_ff = {fixed(largest[0])} ({largest[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
