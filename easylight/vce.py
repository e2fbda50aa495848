# ============================================================================
# vce.py - largest npn13G2 collector-emitter voltage of a run
# ============================================================================
"""Largest V_CE of every npn13G2 over ngspice raw files.

The device list comes from ngspice's ``listing expand``, so that every
transistor of the flattened netlist is found whatever its hierarchy.
"""

import argparse
import re
import sys

import numpy as np

from easylight import ExtractionError

DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*(q\.\S+)\s+(.*)$", re.IGNORECASE)
MODEL       = "npn13g2_nx_vbic"


class VceError(ExtractionError):
    pass


# ---------------------------------------------------------------- inputs
def read_listing(path):
    """Return (name, collector, emitter) for each npn13G2 in an expanded listing."""
    try:
        text = open(path).read()
    except (OSError, UnicodeDecodeError) as error:
        raise VceError(f"cannot read listing {path}: {error}")
    devices = []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        # The model is the last field before the instance parameters. Only
        # its exact name counts, because npn13G2l and npn13G2v models also
        # contain "npn13g2".
        fields = []
        for field in match.group(2).lower().split():
            if "=" in field:
                break
            fields.append(field)
        if len(fields) < 4 or fields[-1].rsplit(":", 1)[-1] != MODEL:
            continue
        name = match.group(1).lower()
        collector, _base, emitter = fields[:3]
        if name not in [d[0] for d in devices]:
            devices.append((name, collector, emitter))
    if not devices:
        raise VceError(f"no npn13G2 in listing {path}")
    return devices


def read_raw(path):
    """Read a real ngspice raw file (binary or ascii) into {name: array}.

    A file written by ngspice -r holds one plot per analysis. Their points
    are joined, and only the vectors that every plot holds are kept.
    """
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise VceError(f"cannot read raw file {path}: {error}")
    plots = []
    offset = 0
    while True:
        names, table, offset = read_plot(data, offset, path)
        plots.append((names, table))
        if not data[offset:].strip():
            break
    common = [name for name in plots[0][0] if all(name in names for names, _ in plots[1:])]
    return {name: np.concatenate([table[:, names.index(name)] for names, table in plots])
            for name in common}


def read_plot(data, offset, path):
    """Parse the plot starting at offset. Returns (names, table, next offset)."""
    markers = [(data.find(marker, offset), marker) for marker in (b"Binary:\n", b"Values:\n")]
    found = [(position, marker) for position, marker in markers if position >= 0]
    if not found:
        raise VceError(f"{path}: no Binary or Values section")
    header_end, marker = min(found)
    header = data[offset:header_end].decode(errors="replace").splitlines()
    if not header or not header[0].lstrip().startswith("Title:"):
        raise VceError(f"{path}: plot at byte {offset} does not start with a Title line")
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise VceError(f"{path}: header lacks variable or point count")
    if "complex" in fields.get("Flags", "").lower():
        raise VceError(f"{path}: complex data, expected an operating point or a transient")
    if len(names) != count or points < 1:
        raise VceError(f"{path}: header lists {len(names)} of {count} variables, {points} points")

    body_start = header_end + len(marker)
    if marker == b"Binary:\n":
        body_end = body_start + 8 * count * points
        if len(data) < body_end:
            raise VceError(f"{path}: binary section is short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=body_start)
    else:
        # the next plot, if any, starts at its Title line
        body_end = data.find(b"\nTitle:", body_start)
        body_end = len(data) if body_end < 0 else body_end + 1
        numbers = []
        for token in data[body_start:body_end].split():
            try:
                numbers.append(float(token))
            except ValueError:
                continue
        # each point starts with its index, then the first value on the same line
        values = np.array(numbers)
        if values.size != (count + 1) * points:
            raise VceError(f"{path}: values section holds {values.size} numbers, expected {(count + 1) * points}")
        values = values.reshape(points, count + 1)[:, 1:].ravel()
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise VceError(f"{path}: values are not finite")
    return names, table, body_end


def within(devices, instance, path):
    """Devices whose flattened name lies under the instance path."""
    prefix = "q." + instance.lower().strip(".") + "."
    kept = [device for device in devices if device[0].startswith(prefix)]
    if not kept:
        raise VceError(f"no npn13G2 under {instance} in listing {path}")
    return kept


# ---------------------------------------------------------------- measure
def node_voltage(vectors, node, path):
    if node in ("0", "gnd"):
        return 0.0
    key = f"v({node})"
    if key not in vectors:
        raise VceError(f"{path}: node {node} is not saved")
    return vectors[key]


def vce_max(devices, raw_paths):
    """Return (largest V_CE, device, raw file)."""
    if not raw_paths:
        raise VceError("no raw file given")
    worst = (-np.inf, None, None)
    for path in raw_paths:
        vectors = read_raw(path)
        for name, collector, emitter in devices:
            vce = np.max(np.asarray(node_voltage(vectors, collector, path) - node_voltage(vectors, emitter, path)))
            if vce > worst[0]:
                worst = (float(vce), name, path)
    return worst


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing", help="output of ngspice 'listing expand'")
    parser.add_argument("raw", nargs="+", help="raw files of the runs")
    parser.add_argument("--name", default="vce_max_v", help="figure name to print")
    parser.add_argument("--within", help="keep only devices under this instance, e.g. xdut.xla")
    args = parser.parse_args(argv)
    try:
        devices = read_listing(args.listing)
        if args.within:
            devices = within(devices, args.within, args.listing)
        value, device, path = vce_max(devices, args.raw)
    except VceError as error:
        print(f"vce: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:.4f}")
    print(f"# {args.name}: {device} in {path}, {len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
