# ============================================================================
# fingers.py - merge parallel MOS fingers of an extracted netlist
# ============================================================================
"""Merge the parallel MOS fingers of an extracted subcircuit into m devices.

The extraction writes every finger of a multi-finger MOS as its own device,
and each costs a PSP evaluation at every time point. Fingers with the same
model, gate, body, w and l between the same two nets become one device with
m set to their count. Drain and source are swapped where a finger was drawn
the other way round, and its ad and as, pd and ps go with them. Area and
perimeter are averaged. Every other line is kept as it is.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODEL = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$", re.IGNORECASE)
GEOMETRY  = ("ad", "as", "pd", "ps")
SWAPPED   = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class FingerError(Exception):
    pass


# ---------------------------------------------------------------- values
def spice_number(text):
    """Value of a SPICE number such as 3.8p or 20.38u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise FingerError(f"{text!r} is no number")
    scale = 1.0
    if match.group(2):
        if match.group(2).startswith("meg"):
            scale = 1e6
        elif match.group(2)[0] in SUFFIX:
            scale = SUFFIX[match.group(2)[0]]
        else:
            raise FingerError(f"{text!r} has an unknown suffix")
    return float(match.group(1)) * scale


# ---------------------------------------------------------------- parsing
def parse_mos(line):
    """Name, nets, model and parameters of a MOS line, or None for another device."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    nets  = [token for token in tokens[1:] if "=" not in token]
    pairs = [token for token in tokens[1:] if "=" in token]
    if not nets or not MOS_MODEL.match(nets[-1]):
        return None
    if len(nets) != 5:
        raise FingerError(f"MOS line with {len(nets) - 1} nets: {line.strip()}")
    parameters = OrderedDict()
    for pair in pairs:
        key, _, value = pair.partition("=")
        if not value:
            raise FingerError(f"parameter without a value: {line.strip()}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise FingerError(f"MOS line without {key}: {line.strip()}")
    if "m" in parameters and spice_number(parameters["m"]) != 1:
        raise FingerError(f"MOS line already multiplied: {line.strip()}")
    return tokens[0], nets[:4], nets[4], parameters


# ---------------------------------------------------------------- merging
def merge(lines):
    """Return the lines with parallel MOS fingers merged, and the two device counts."""
    groups = OrderedDict()
    order  = []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = device
        swapped = source < drain
        low, high = (source, drain) if swapped else (drain, source)
        key = (model.lower(), gate, body, low, high,
               spice_number(parameters["w"]), spice_number(parameters["l"]),
               tuple(sorted((k, v) for k, v in parameters.items()
                            if k not in GEOMETRY and k not in ("w", "l", "m"))))
        if swapped:
            parameters = OrderedDict((SWAPPED.get(k, k), v) for k, v in parameters.items())
        if key not in groups:
            groups[key] = (name, model, parameters, [])
            order.append(key)
        groups[key][3].append(parameters)

    merged, fingers = [], 0
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        name, model, first, members = groups[item]
        _, gate, body, low, high = item[:5]
        fingers += len(members)
        fields = [name, low, gate, high, body, model]
        for key, value in first.items():
            if key in GEOMETRY:
                if not all(key in member for member in members):
                    raise FingerError(f"{name}: {key} missing on some fingers")
                mean = sum(spice_number(member[key]) for member in members) / len(members)
                value = f"{mean:.9g}"
            if key != "m":
                fields.append(f"{key}={value}")
        fields.append(f"m={len(members)}")
        merged.append(" ".join(fields) + "\n")
    devices = len(order) - sum(isinstance(item, str) for item in order)
    return merged, fingers, devices


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="extracted netlist, as signoff extract writes it")
    parser.add_argument("target", help="netlist with the fingers merged")
    args = parser.parse_args(argv)

    try:
        with open(args.source) as stream:
            lines = stream.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise FingerError(f"{args.source}: no subcircuit")
        merged, fingers, devices = merge(lines)
        if fingers == 0:
            raise FingerError(f"{args.source}: no MOS device")
    except (OSError, UnicodeDecodeError, FingerError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    # the note goes below the extraction's title line, or first where there is none
    title = next((i + 1 for i, line in enumerate(merged) if line.startswith("*")), 0)
    merged.insert(title, f"* {fingers} MOS fingers merged into {devices} devices "
                         f"by easylight.fingers\n")
    with open(args.target, "w") as stream:
        stream.writelines(merged)
    print(f"{args.target}: {fingers} MOS fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
