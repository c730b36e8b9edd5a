"""Parallel fingers of an extracted netlist merged into one multi-finger device each."""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text, re.I)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def parse_mos(line):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"too few fields: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"parameter without a value: {line!r}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"no {key}: {line!r}")
    return name, drain, gate, source, bulk, model, values


def merge(lines):
    """Netlist lines with every group of parallel fingers as one device with ng fingers."""
    out, groups = [], OrderedDict()
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and MOS.search(words[5]):
            name, drain, gate, source, bulk, model, values = parse_mos(line)
            if drain == source == gate == bulk:
                continue
            ends = tuple(sorted((drain, source)))
            key = (model, gate, bulk, ends, values["l"], values["w"], values.get("pre_layout"))
            groups.setdefault(key, []).append((name, drain, source, values))
            continue
        if line.strip().lower().startswith(".ends"):
            out.extend(device(key, fingers) for key, fingers in groups.items())
            groups.clear()
        out.append(line)
    if groups:
        raise NetlistError("devices after the last .ends")
    return out


def device(key, fingers):
    model, gate, bulk, ends, length, width, pre_layout = key
    name, drain, source, _ = fingers[0]
    area = {"d": 0.0, "s": 0.0}
    perimeter = {"d": 0.0, "s": 0.0}
    for _, finger_drain, _, values in fingers:
        # a finger may be extracted with drain and source the other way round
        swap = finger_drain != drain
        for side, other in (("d", "s"), ("s", "d")):
            target = other if swap else side
            area[target] += number(values.get(f"a{side}", "0"))
            perimeter[target] += number(values.get(f"p{side}", "0"))
    total = number(width) * len(fingers)
    words = [name, drain, gate, source, bulk, model,
             f"ad={area['d']:.6g}", f"pd={perimeter['d']:.6g}", f"as={area['s']:.6g}", f"ps={perimeter['s']:.6g}",
             f"w={total:.6g}", f"l={length}", f"ng={len(fingers)}"]
    if pre_layout is not None:
        words.append(f"pre_layout={pre_layout}")
    return " ".join(words)


def main(source, target):
    with open(source) as file:
        lines = file.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    merged = merge(lines)
    with open(target, "w") as file:
        file.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (NetlistError, OSError, TypeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
