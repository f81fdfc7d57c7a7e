"""Extracted capacitance of the core's ring and switch nodes."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

RING_PAIRS = (("P1", "N1"), ("P2", "N2"), ("P", "N"))
# Bank of each ring node, as numbered in the unit names (xuB_C)
RING_BANK = {"p1": 1, "n1": 1, "p2": 2, "n2": 2, "p": 3, "n": 3}
GROUNDS = ("VSS", "VSUBS", "0", "GND")
SWITCH_NODE = re.compile(r"^xu(\d+)_(\d+)_p[ab]$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "m": 1e-3}
RING_BUDGET_FF = 8.0
SWITCH_BUDGET_FF = 1.0


class NodeCapsError(Exception):
    pass


def parse_value(text):
    """A SPICE capacitance in farads, such as 1.5f, 1.5fF or 1.5e-15."""
    match = re.fullmatch(r"(\+?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NodeCapsError(f"not a capacitance: {text}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    # The scale letter may be followed by the unit, as in fF
    if suffix[:1] not in SCALE or suffix[1:] not in ("", "f"):
        raise NodeCapsError(f"not a capacitance: {text}")
    return float(number) * SCALE[suffix[:1]]


def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_caps(path):
    """Sum of the capacitors between each pair of nets, in fF, keyed by the sorted pair."""
    path = Path(path)
    if not path.is_file():
        raise NodeCapsError(f"{path}: no such netlist")
    pairs = defaultdict(float)
    for line in logical_lines(path.read_text()):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NodeCapsError(f"{path}: capacitor line too short: {line}")
        value = fields[3]
        if "=" in value:
            value = value.split("=", 1)[1]
        # SPICE names are not case sensitive, and the extraction writes inner nets in lower case
        a, b = fields[1].lower(), fields[2].lower()
        if a == b:
            continue
        pairs[tuple(sorted((a, b)))] += parse_value(value) * 1e15
    if not pairs:
        raise NodeCapsError(f"{path}: no capacitors found")
    return dict(pairs)


def node_summary(pairs, node, partner=None, bank=None):
    """Capacitance of one node to ground, to its partner, to its own unit plates and to other nets.

    The budget's sum leaves out the coupling to the node's own unit plates, because it sits in
    parallel with the unit's MIM and acts as part of the unit.
    """
    node = node.lower()
    partner = partner.lower() if partner is not None else None
    ground = partner_cap = plates = other = 0.0
    seen = False
    for (a, b), value in pairs.items():
        if node not in (a, b):
            continue
        seen = True
        other_net = b if a == node else a
        plate = SWITCH_NODE.match(other_net)
        if other_net.upper() in GROUNDS:
            ground += value
        elif partner is not None and other_net == partner:
            partner_cap += value
        elif bank is not None and plate and int(plate.group(1)) == bank:
            plates += value
        else:
            other += value
    if not seen:
        raise NodeCapsError(f"node {node} has no extracted capacitance")
    # The partner swings the other way, so its coupling counts twice
    return {"node": node.upper(), "ground": ground, "partner": partner_cap, "plates": plates,
            "other": other, "budget_sum": ground + 2 * partner_cap + other}


def switch_nodes(pairs):
    """Every switch node of the banks, by bank and code, with its capacitance to its own ring node
    (in parallel with the unit's MIM) apart from the rest."""
    nets = {net for pair in pairs for net in pair if SWITCH_NODE.match(net)}
    ring_of = {bank: pair for bank, pair in zip((1, 2, 3), RING_PAIRS)}
    rows = []
    for net in nets:
        bank, code = (int(group) for group in SWITCH_NODE.match(net).groups())
        ring = ring_of[bank][0 if net.lower().endswith("pa") else 1].lower()
        summary = node_summary(pairs, net, ring)
        rows.append((bank, code, net, summary["budget_sum"] - 2 * summary["partner"], summary["partner"]))
    return sorted(rows)


def report(pairs, out=None):
    """Print the ring and switch node tables and return the worst figure of each kind in fF."""
    out = out or sys.stdout
    print("| Node | To ground (fF) | To partner (fF) | To other nets (fF) | To own plates (fF) | Budget sum (fF) |", file=out)
    print("|---|---|---|---|---|---|", file=out)
    ring = []
    for first, second in RING_PAIRS:
        for node, partner in ((first, second), (second, first)):
            row = node_summary(pairs, node, partner, RING_BANK[node.lower()])
            ring.append(row["budget_sum"])
            print(f"| {node} | {row['ground']:.2f} | {row['partner']:.2f} | {row['other']:.2f} "
                  f"| {row['plates']:.2f} | {row['budget_sum']:.2f} |", file=out)
    switches = switch_nodes(pairs)
    if not switches:
        raise NodeCapsError("no switch nodes (xuB_C_PA, xuB_C_PB) in the netlist")
    print("", file=out)
    print("| Switch node | Total without its own ring node (fF) | To its own ring node (fF) |", file=out)
    print("|---|---|---|", file=out)
    values = [row[3] for row in switches]
    worst = max(switches, key=lambda row: row[3])
    shown = [row for row in switches if row[1] in (0, 7, 14)]
    if worst not in shown:
        shown.append(worst)
    for row in shown:
        print(f"| {row[2]} | {row[3]:.2f} | {row[4]:.2f} |", file=out)
    print(f"| mean of {len(values)} | {sum(values) / len(values):.2f} | |", file=out)
    print("", file=out)
    print(f"ring_node_max_ff = {max(ring):.3f}", file=out)
    print(f"switch_node_max_ff = {max(values):.3f}", file=out)
    return max(ring), max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/lo_core.spice")
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.netlist}", file=sys.stderr)
        pairs = read_caps(args.netlist)
        print(f"{len(pairs)} net pairs with capacitance", file=sys.stderr)
        ring, switch = report(pairs)
    except NodeCapsError as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    within = ring <= RING_BUDGET_FF and switch <= SWITCH_BUDGET_FF
    print(f"budget of {RING_BUDGET_FF} fF a ring node and {SWITCH_BUDGET_FF} fF a switch node: "
          f"{'met' if within else 'not met'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
