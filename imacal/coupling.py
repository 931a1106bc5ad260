import argparse
import re
import sys

# VG SIDE AND AGGRESSORS
# Nets of the switch array as the extraction names them (an instance's net x1/n is written x1_n).
UNITS = 8
VG_SIDE = ("vg",) + tuple(f"xunit{k}_bottom" for k in range(UNITS))
BITS = tuple(f"b{k}" for k in range(UNITS))
PHASES = ("ph1", "ph2", "ph1n", "ph2n", "xnor1_mid", "xnor2_mid", "xnor1_low", "xnor2_low", "p1", "p2", "p1bot",
          "p1botn", "p2bot", "p2botn", "p1delay", "p2delay", "p1slow", "p2slow", "p1top", "p1topn", "p2top", "p2topn")
GATED = tuple(f"xunit{k}_{net}" for k in range(UNITS) for net in ("pgate", "ngate", "xnand_mid", "xnor_mid"))
AGGRESSORS = BITS + PHASES + GATED
# A 3.3 V edge through 0.05 fF puts about 0.17 fC on VG, about 80 uV at VO if repeated every frame.
BUDGET_FF = 0.05

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CouplingError(ValueError):
    pass


def value(text, line):
    """Farads from a SPICE number with an optional scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not found:
        raise CouplingError(f"not a capacitance: {line!r}")
    farads = float(found.group(1)) * SCALES.get(found.group(2), 1.0)
    if farads < 0:
        raise CouplingError(f"negative capacitance: {line!r}")
    return farads


def read(text):
    """Nets and capacitors of one flat extracted netlist: (set of nets, list of (net, net, farads))."""
    nets, capacitors = set(), []
    subcircuits = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise CouplingError(f"continuation lines are not read: {line!r}")
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
            nets.update(words[2:])
        elif head.startswith("."):
            continue
        elif head.startswith("c"):
            if len(words) != 4:
                raise CouplingError(f"a capacitor line needs two nets and a value: {line!r}")
            capacitors.append((words[1], words[2], value(words[3], line)))
            nets.update(words[1:3])
        elif head.startswith(("x", "r", "m")):
            terminals = [word for word in words[1:] if "=" not in word]
            nets.update(terminals[:-1])
        else:
            raise CouplingError(f"unexpected line: {line!r}")
    if subcircuits != 1:
        raise CouplingError(f"{subcircuits} .subckt lines, one flat subcircuit expected")
    return nets, capacitors


def coupling(text, aggressors=AGGRESSORS, victims=VG_SIDE, required=BITS):
    """Total capacitance in fF from each aggressor net that the netlist holds onto the victim nets together.
    Every victim and every required aggressor must be in the netlist."""
    nets, capacitors = read(text)
    for group, names in (("VG-side", victims), ("aggressor", required)):
        missing = [net for net in names if net not in nets]
        if missing:
            raise CouplingError(f"{group} nets missing from the netlist: {' '.join(missing)}")
    victims = set(victims)
    totals = {net: 0.0 for net in aggressors if net in nets}
    for first, second, farads in capacitors:
        for aggressor, victim in ((first, second), (second, first)):
            if aggressor in totals and victim in victims:
                totals[aggressor] += farads * 1e15
    return totals


def report(totals, budget=BUDGET_FF):
    lines = [f"coupling_fF.{net} = {total:.4f}" for net, total in totals.items()]
    worst = max(totals, key=totals.get)
    over = sum(total > budget for total in totals.values())
    lines.append(f"coupling_fF.worst = {totals[worst]:.4f} ({worst})")
    lines.append(f"budget {budget} fF a net: {over} of {len(totals)} nets over")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance from each logic net of the switch array onto its "
                                                 "VG side, from an extracted netlist.")
    parser.add_argument("netlist", help="the extracted imacal_switches, one flat subcircuit")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as source:
            totals = coupling(source.read())
    except (OSError, UnicodeDecodeError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(report(totals))
    return 0


if __name__ == "__main__":
    sys.exit(main())
