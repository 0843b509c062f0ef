#!/usr/bin/env python3
"""Loop probe points in the integrator: a copy of its subcircuit with the OTA's outputs and summing nodes brought out."""

# The drawn core's loops close inside the cell (OUTP -> Ci -> INN -> OTA), so a loop-gain or open-loop bench of
# the drawn core needs its OTA's output split from the rest of the output net. probed() copies the subcircuit
# `integrator` of a netlist as `integrator_probe`, with four more ports after the cell's own:
#   OUTP_O, OUTN_O   the OTA's side of each output: the channel terminals on OUTP (OUTN) of every MOSFET that
#                    joins OUTP (OUTN) to a net other than the two outputs (the OTA's NMOS and PMOS cascodes),
#                    or, in the schematic, the ota instance's OUTP and OUTN pins;
#   INP, INN         the summing nodes, as they are (for a bench's DC path or drive).
# switch_noise() names, for the noise referral (benches/inc/noise_refer.inc), every MOSFET inside the cell whose
# channel touches a Cs plate (RU, RL, LU, LL): the Cs switches, whose sampled noise is kT/Cs, counted apart. It
# follows the cell's subcircuits (the schematic's tgate instances) down to their devices, and gives each as
# ngspice names its noise vector under the instance `inst` (m.xint.x78.msky130_fd_pr__nfet_01v8_lvt).
# Everything else on the output nets (Ci, Cc, the CMFB's gates, the reset switch across the outputs, the
# extraction's wiring capacitance) stays on OUTP and OUTN, the load side. A netlist with no such devices, a
# missing subcircuit or summing node, or a port name already taken fails.
#   python3 tools/probe.py NETLIST OUT     writes integrator_probe from NETLIST's integrator into OUT

import re
import sys

SPLIT = {"outp": "OUTP_O", "outn": "OUTN_O"}
BROUGHT_OUT = ["OUTP_O", "OUTN_O", "INP", "INN"]
MOSFET = re.compile(r"[np]fet", re.IGNORECASE)


class ProbeError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    out = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not out:
                raise ProbeError("a continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def split_instance(words):
    """(nodes, model) of an X line: the words before its first parameter (name=value; a quoted value may hold
    spaces, so every word from the first '=' on is a parameter)."""
    first = next((k for k, w in enumerate(words) if "=" in w), len(words))
    names = words[1:first]
    if len(names) < 2:
        raise ProbeError(f"an instance line with no nodes: {' '.join(words)[:80]}")
    return names[:-1], names[-1]


def probed(text, cell="integrator", new="integrator_probe"):
    """The text of the subcircuit `new`: `cell` of the netlist text with the OTA's outputs split and INP, INN
    brought out as ports."""
    lines = logical_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] and [w.lower() for w in line.split()[:2]] == [".subckt", cell]), None)
    if start is None:
        raise ProbeError(f"the netlist has no .subckt {cell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends"),
               None)
    if end is None:
        raise ProbeError(f".subckt {cell} has no .ends")
    ports = lines[start].split()[2:]
    taken = {p.lower() for p in ports}
    for name in BROUGHT_OUT[:2]:
        if name.lower() in taken:
            raise ProbeError(f"{cell} already has a port {name}")
    nodes, body = set(), []
    split = {(side, kind): 0 for side in SPLIT for kind in ("n", "p", "ota")}
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        if words[0][0] in "xX":
            terms, model = split_instance(words)
            count = len(terms)
            nodes.update(t.lower() for t in terms)
            if model.lower() == "ota":
                for k, t in enumerate(terms):
                    if t.lower() in SPLIT:
                        split[(t.lower(), "ota")] += 1
                        terms[k] = SPLIT[t.lower()]
            elif MOSFET.search(model):
                if count != 4:
                    raise ProbeError(f"a MOSFET without four nodes: {line[:80]}")
                d, s = terms[0].lower(), terms[2].lower()
                for k, here, there in ((0, d, s), (2, s, d)):
                    if here in SPLIT and there not in SPLIT:
                        split[(here, "n" if "nfet" in model.lower() else "p")] += 1
                        terms[k] = SPLIT[here]
            words = [words[0], *terms, *words[1 + count:]]
            body.append(" ".join(words))
        else:
            nodes.update(w.lower() for w in words[1:3])
            body.append(line)
    for name in ("inp", "inn"):
        if name not in nodes:
            raise ProbeError(f"{cell} has no node {name.upper()}")
    for side in SPLIT:
        ota = split[(side, "ota")]
        flat = split[(side, "n")] and split[(side, "p")]
        if not (ota == 1 or (ota == 0 and flat)):
            raise ProbeError(f"{cell}: the OTA's side of {side.upper()} not found (ota pins {ota}, NMOS "
                             f"{split[(side, 'n')]}, PMOS {split[(side, 'p')]})")
    head = " ".join([".subckt", new, *ports, *[p for p in BROUGHT_OUT if p.lower() not in taken]])
    return "\n".join([head, *body, f".ends {new}", ""])


def subckt_bodies(lines):
    """{name: (ports, element lines)} of every subcircuit in the joined lines."""
    out, name = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            name, ports, body = words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], []
        elif key == ".ends" and name:
            out[name] = (ports, body)
            name = None
        elif name and words and not key.startswith("*"):
            body.append(words)
    return out


def switch_noise(text, cell="integrator", inst="xint", plates=("ru", "rl", "lu", "ll")):
    """Noise vector names of the MOSFETs of `cell` whose drain or source is on one of the plates."""
    cells = subckt_bodies(logical_lines(text))
    if cell not in cells:
        raise ProbeError(f"the netlist has no .subckt {cell}")
    found = []

    def walk(name, nets, path, depth):
        if depth > 8:
            raise ProbeError(f"subcircuits nest too deep under {cell}")
        ports, body = cells[name]
        for words in body:
            if words[0][0] not in "xX":
                continue
            terms, model = split_instance(words)
            terms = [t.lower() for t in terms]
            mapped = [nets.get(t, f"{path}.{t}") for t in terms]
            here = f"{path}.{words[0].lower()}" if path else words[0].lower()
            if MOSFET.search(model):
                if len(mapped) != 4:
                    raise ProbeError(f"a MOSFET without four nodes: {' '.join(words)[:80]}")
                if mapped[0] in plates or mapped[2] in plates:
                    found.append(f"m.{inst}.{here}.m{model.lower()}")
            elif model.lower() in cells:
                inner = cells[model.lower()][0]
                if len(inner) != len(mapped):
                    raise ProbeError(f"{words[0]}: {len(mapped)} nodes for {model}'s {len(inner)} ports")
                walk(model.lower(), dict(zip(inner, mapped)), here, depth + 1)

    ports = cells[cell][0]
    walk(cell, {p: p for p in ports} | {n: n for n in plates}, "", 0)
    if not found:
        raise ProbeError(f"{cell}: no switch on {', '.join(plates)}")
    return found


def probe_text(text, inst="xint"):
    """integrator_probe, and a control block that names its Cs switches' noise for the referral."""
    names = switch_noise(text, inst=inst)
    return probed(text) + "\n".join([".control", f"set noise_switches = ( {' '.join(names)} )", ".endc", ""])


def main(argv):
    if len(argv) != 2:
        print("usage: probe.py NETLIST OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as stream:
            text = probe_text(stream.read())
        with open(argv[1], "w") as stream:
            stream.write(text)
    except (OSError, ProbeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
