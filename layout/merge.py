# Parallel fingers of an extracted cell, merged

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def parse_device(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of a MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or words[5].lower() not in MOS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5].lower(), parameters


def merge(text):
    """The netlist with each group of parallel transistors as one device."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups, order, kept = {}, [], []
    for line in lines:
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, value(parameters["l"]), parameters.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": name, "width": 0.0, "fingers": 0, "first": ends[0],
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": parameters["l"]}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["width"] += value(parameters["w"])
        group["fingers"] += int(value(parameters.get("ng", "1")))
        swapped = drain != ends[0]
        for near, far in (("ad", "as"), ("pd", "ps")):
            first, second = (far, near) if swapped else (near, far)
            group[near] += value(parameters.get(first, "0"))
            group[far] += value(parameters.get(second, "0"))

    # write the merged devices in place of their first finger
    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        model, gate, bulk, (first, second), _, pre_layout = entry
        group = groups[entry]
        words = [group["name"], first, gate, second, bulk, model,
                 f"ad={group['ad'] * 1e12:.6g}p", f"pd={group['pd'] * 1e6:.6g}u",
                 f"as={group['as'] * 1e12:.6g}p", f"ps={group['ps'] * 1e6:.6g}u",
                 f"w={group['width'] * 1e6:.6g}u", f"l={group['l']}", f"ng={group['fingers']}"]
        if pre_layout is not None:
            words.append(f"pre_layout={pre_layout}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n", sum(groups[key]["fingers"] for key in order), len(order)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m layout.merge EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        raise SystemExit(f"merge: {source}: no such file")
    try:
        text, fingers, devices = merge(source.read_text())
    except NetlistError as error:
        raise SystemExit(f"merge: {source}: {error}") from None
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge: {source} -> {target}, {fingers} transistor fingers as {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
