#!/usr/bin/env python3
"""Coupling table of an extracted netlist: capacitance from each aggressor net to each victim net."""

import argparse
import sys

# the integrator core's table: supply, bias and clock nets against the summing nodes and the Cs top plates;
# NAME=NET where the extraction names the net otherwise (the OTA's PMOS bias vbp is inside xota)
AGGRESSORS = ["VDDA", "CMC", "vbp=xota_vbp", "P1H", "P1L", "P2H", "P2L", "P1", "P2", "P1D", "P2D"]
VICTIMS = ["INP", "INN", "RU", "RL"]
# the sums whose difference between the summing nodes carries the supply's ripple (they all follow VDDA)
SUPPLY = ["VDDA", "CMC", "vbp"]
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(word):
    """Farads from a SPICE number (1.2e-15, 1.2f, 1.2fF)."""
    text = word.lower()[:-1] if word.lower().endswith("ff") else word.lower()
    try:
        return float(text)
    except ValueError:
        pass
    if text and text[-1] in SUFFIX:
        try:
            return float(text[:-1]) * SUFFIX[text[-1]]
        except ValueError:
            pass
    raise NetlistError(f"not a capacitance: {word}")


def read(path):
    """read_text of a file."""
    try:
        with open(path) as stream:
            return read_text(stream.read(), path)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None


def read_text(text, path="netlist"):
    """({(net, net) sorted: farads}, {net}) from the capacitors of a SPICE netlist (continuation lines joined);
    the nets of .subckt port lists count as present. A capacitor line that is not 'Cname n1 n2 value' fails."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    caps, nets = {}, set()
    for number, line in lines:
        # an inline comment (Magic marks a floating net with ' $ **FLOATING') is no part of the element
        words = line.split(" $")[0].split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise NetlistError(f"{path} line {number}: a capacitor needs name, two nets and a value: {line[:80]}")
        try:
            farads = value(words[3])
        except NetlistError as error:
            raise NetlistError(f"{path} line {number}: {error}") from None
        a, b = words[1], words[2]
        nets.update((a, b))
        if a != b:
            key = tuple(sorted((a, b)))
            caps[key] = caps.get(key, 0.0) + farads
    if not caps:
        raise NetlistError(f"{path} holds no capacitors")
    return caps, nets


def name_and_net(entry):
    name, _, net = entry.partition("=")
    return name, (net or name)


def find(net, nets):
    """The netlist's net of that name, or the one net that differs from it only in case; none or two fail."""
    if net in nets:
        return net
    like = sorted(n for n in nets if n.lower() == net.lower())
    if len(like) != 1:
        raise NetlistError(f"no net {net} in the netlist" if not like else f"{net} is ambiguous: {' '.join(like)}")
    return like[0]


def table(caps, nets, aggressors, victims):
    """{(aggressor name, victim name): farads} and {victim name: total farads}."""
    found = {}
    for entry in aggressors + victims:
        name, net = name_and_net(entry)
        found[name] = find(net, nets)
    coupling = {}
    for a in aggressors:
        for v in victims:
            an, vn = name_and_net(a)[0], name_and_net(v)[0]
            coupling[(an, vn)] = caps.get(tuple(sorted((found[an], found[vn]))), 0.0)
    totals = {}
    for v in victims:
        vn = name_and_net(v)[0]
        totals[vn] = sum(c for pair, c in caps.items() if found[vn] in pair)
    return coupling, totals


def render(coupling, totals, aggressors, victims):
    """The table in fF as Markdown, then each aggressor's INP - INN and RU - RL where both are victims."""
    an = [name_and_net(a)[0] for a in aggressors]
    vn = [name_and_net(v)[0] for v in victims]
    pairs = [(p, n) for p, n in (("INP", "INN"), ("RU", "RL")) if p in vn and n in vn]
    head = ["aggressor"] + [f"{v} fF" for v in vn] + [f"{p} - {n}" for p, n in pairs]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for a in an:
        cells = [f"{1e15 * coupling[(a, v)]:.4f}" for v in vn]
        cells += [f"{1e15 * (coupling[(a, p)] - coupling[(a, n)]):+.4f}" for p, n in pairs]
        out.append(f"| {a} | " + " | ".join(cells) + " |")
    out.append("| total (every net) | " + " | ".join(f"{1e15 * totals[v]:.3f}" for v in vn)
               + " | " + " | ".join(f"{1e15 * (totals[p] - totals[n]):+.3f}" for p, n in pairs) + " |")
    lines = ["\n".join(out)]
    supply = [s for s in SUPPLY if s in an]
    for p, n in pairs:
        if p == "INP" and supply:
            d = sum(coupling[(s, p)] - coupling[(s, n)] for s in supply)
            lines.append(f"supply_diff_ff = {1e15 * d:.4f}   ({' + '.join(supply)} to {p} minus to {n})")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist", help="extracted SPICE netlist (capacitors as 'Cname n1 n2 farads')")
    ap.add_argument("--aggressors", nargs="+", default=AGGRESSORS, help="NAME or NAME=NET")
    ap.add_argument("--victims", nargs="+", default=VICTIMS, help="NAME or NAME=NET")
    a = ap.parse_args(argv)
    try:
        caps, nets = read(a.netlist)
        coupling, totals = table(caps, nets, a.aggressors, a.victims)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(render(coupling, totals, a.aggressors, a.victims))
    return 0


if __name__ == "__main__":
    sys.exit(main())
