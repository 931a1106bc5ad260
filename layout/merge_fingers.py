import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
# Junction terms that follow the drain or the source when a finger is turned round.
SIDE_PAIRS = (("ad", "as"), ("pd", "ps"))


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix (f p n u m k)."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)", text)
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


def parse_mos(line):
    """Name, terminals, model and parameters of one MOS line; None for any other element."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"MOS parameter without a value: {line!r}")
        key, text = word.split("=", 1)
        parameters[key] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MOS without {key}: {line!r}")
    if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
        raise NetlistError(f"MOS with ng or m already set: {line!r}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist with the parallel fingers of each MOS merged into one device; every other line kept.

    Fingers are parallel when they share model, length, gate, bulk and the pair of drain and source nets.
    Widths and junction terms add up, and ng counts the fingers.
    """
    groups = {}
    order = []
    others = []
    ends = None
    for line in text.splitlines():
        if line.strip().lower().startswith(".ends"):
            ends = line
            continue
        mos = parse_mos(line)
        if mos is None:
            if line.strip() and line.strip()[0] not in "*.CcRrXx":
                raise NetlistError(f"unexpected line: {line!r}")
            others.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = mos
        key = (model, parameters["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "w": 0.0, "ng": 0,
                           **{term: 0.0 for pair in SIDE_PAIRS for term in pair}}
            order.append(key)
        group = groups[key]
        group["w"] += value(parameters["w"])
        group["ng"] += 1
        turned = drain != group["drain"]
        for drain_term, source_term in SIDE_PAIRS:
            at_drain, at_source = (source_term, drain_term) if turned else (drain_term, source_term)
            group[drain_term] += value(parameters.get(at_drain, "0"))
            group[source_term] += value(parameters.get(at_source, "0"))
    if ends is None:
        raise NetlistError("no .ends line")
    if not groups:
        raise NetlistError("no MOS in the netlist")
    lines = list(others)
    for index, key in enumerate(order):
        model, length, gate, bulk, _ = key
        group = groups[key]
        lines.append(f"Xmerged{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
                     f"w={group['w'] * 1e6:.6g}u l={length} ng={group['ng']} "
                     f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} "
                     f"pre_layout=0")
    lines.append(ends)
    return "\n".join(lines) + "\n", sum(group["ng"] for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(arguments.source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(f"* {arguments.source.name} with its parallel fingers merged by "
                                f"layout/merge_fingers.py\n" + text)
    print(f"{arguments.target}: {fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
