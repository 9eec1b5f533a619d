"""Parallel fingers of an extracted netlist merged into multiplied devices"""

import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Name, nets (d, g, s, b), model and parameters of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return words[0], tuple(words[1:5]), words[5], parameters


def multiplier(parameters):
    value = parameters.get("m", "1")
    try:
        number = float(value)
    except ValueError as error:
        raise NetlistError(f"multiplier {value!r} is not a number") from error
    if number != int(number) or number < 1:
        raise NetlistError(f"multiplier {value!r} is not a whole number")
    return int(number)


def oriented(nets, parameters):
    """Drain and source in name order, their areas and perimeters swapped with them."""
    drain, gate, source, body = nets
    if drain <= source:
        return nets, parameters
    return (source, gate, drain, body), {SWAPPED.get(key, key): value for key, value in parameters.items()}


def reduce(text):
    """The netlist with every group of identical parallel devices as one multiplied device.

    Devices whose four terminals share one net (shorted dummies) are dropped. Returns the
    new text and the counts of MOS lines before and after.
    """
    lines = logical_lines(text)
    groups = {}
    order = []
    kept = []
    before = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            kept.append(line)
            continue
        before += 1
        name, nets, model, parameters = mos
        if len(set(nets)) == 1:
            continue
        nets, parameters = oriented(nets, parameters)
        count = multiplier(parameters)
        key = (model, nets, tuple(sorted((k, v) for k, v in parameters.items() if k != "m")))
        if key not in groups:
            groups[key] = [name, 0]
            order.append(key)
            kept.append(key)
        groups[key][1] += count
    if before == 0:
        raise NetlistError("the netlist holds no MOS device")

    out = []
    for item in kept:
        if isinstance(item, tuple):
            model, nets, parameters = item
            name, count = groups[item]
            words = [name, *nets, model, *(f"{k}={v}" for k, v in parameters), f"m={count}"]
            out.append(" ".join(words))
        else:
            out.append(item)
    return "\n".join(out) + "\n", before, len(order)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m kenthal.reduce EXTRACTED.spice OUT.spice")
    source, target = map(Path, arguments)
    text, before, after = reduce(source.read_text())
    header = f"* Written by python3 -m kenthal.reduce from {source.name}: parallel fingers merged, shorted dummies dropped\n"
    target.write_text(header + text)
    print(f"{source}: {before} MOS lines merged into {after} devices, written to {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
