# =============================================================================
# fingers.py  merge the fingers of an extracted netlist
# =============================================================================
"""Merge parallel MOS fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of a drawn MOS as a device of its own, and the
simulator then evaluates each one.  Fingers that share gate, bulk, model,
length and the same pair of source and drain nets are one device with the
summed width and ng, and each net keeps the junction area and perimeter of
every finger side that touches it.  A dummy whose drain, gate and source
are one net carries no current and is dropped.  Every other line, the
parasitic capacitors among them, is copied unchanged.  A netlist that names
a MOS model but yields no finger is refused, while one of passive devices
alone (the MFB network) is copied as it is.

    python3 -m bamir.fingers build/extracted/bamir_core.spice build/extracted/bamir_core_merged.spice
"""

import collections
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$")


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# ---------------------------------------------------------------- one finger
def parse_mos(line, where):
    """Nets, model and parameters of a MOS line, or None for another line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: parameter without a value: {field!r}")
        name, text = field.split("=", 1)
        parameters[name.lower()] = text
    for name in ("w", "l", "as", "ad", "ps", "pd"):
        if name not in parameters:
            raise NetlistError(f"{where}: MOS without {name}")
    drain, gate, source, bulk = fields[1:5]
    return {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": fields[5],
            "parameters": parameters}


# ---------------------------------------------------------------- merging
def merge(lines):
    """The netlist lines with each group of parallel fingers as one device."""
    merged = []
    groups = collections.OrderedDict()
    count = 0

    def flush():
        for (first, gate, second, bulk, model, length), device in groups.items():
            area, perimeter = device["area"], device["perimeter"]
            share = 0.5 if first == second else 1.0
            merged.append(
                f"XMF{len(merged)} {first} {gate} {second} {bulk} {model} "
                f"w={device['width']:.6g} l={length} ng={device['fingers']} "
                f"ad={share * area[first]:.6g} pd={share * perimeter[first]:.6g} "
                f"as={share * area[second]:.6g} ps={share * perimeter[second]:.6g}")
        groups.clear()

    for number, line in enumerate(lines, start=1):
        mos = parse_mos(line, f"line {number}")
        if mos is None:
            if line.strip().lower().startswith(".ends"):
                flush()
            merged.append(line)
            continue

        if mos["drain"] == mos["gate"] == mos["source"]:
            continue
        count += 1
        parameters = mos["parameters"]
        where = f"line {number}"
        first, second = sorted((mos["drain"], mos["source"]))
        key = (first, mos["gate"], second, mos["bulk"], mos["model"], parameters["l"])
        device = groups.setdefault(key, {"width": 0.0, "fingers": 0,
                                         "area": collections.Counter(),
                                         "perimeter": collections.Counter()})
        device["width"] += value(parameters["w"], where)
        device["fingers"] += int(value(parameters.get("ng", "1"), where))
        device["area"][mos["drain"]] += value(parameters["ad"], where)
        device["perimeter"][mos["drain"]] += value(parameters["pd"], where)
        device["area"][mos["source"]] += value(parameters["as"], where)
        device["perimeter"][mos["source"]] += value(parameters["ps"], where)

    if groups:
        raise NetlistError("MOS lines after the last .ends")
    if count == 0 and any(names_mos(line) for line in lines):
        raise NetlistError("no MOS found")
    return merged


def names_mos(line):
    """A device line whose model, after four nets, is a MOS of any kind."""
    fields = line.split()
    return len(fields) >= 6 and fields[0][:1].upper() in "XM" and "mos" in fields[5].lower()


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m bamir.fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            lines = f.read().splitlines()
        result = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write("* made by bamir/fingers.py from " + argv[0] + "\n")
        f.write("\n".join(result) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
