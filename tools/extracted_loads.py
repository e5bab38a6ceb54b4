"""Loads of path 1's extracted array, as the table that path 2's schematic takes."""

import argparse
import re
import sys
from pathlib import Path

GROUNDS = {"0", "vss", "gnd"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SEGMENT_OUTPUT = re.compile(r"^s(\d+)_b\d$")
ARRAY_NETS = ("rf", "in", "pg", "pgb", "vbp", "lo0", "lo1", "lo2", "lo3") + tuple(
    f"s{size}_b{index}" for size in (1, 2, 4, 8) for index in range(4))
# array MIMs whose plate coupling the extraction adds, input side first
PLATE_PAIRS = (("in", "rf"), ("in", "pg"))


class ExtractionError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        scale = 1e6
    elif suffix[:1] in SUFFIX:
        scale = SUFFIX[suffix[:1]]
    else:
        raise ExtractionError(f"{text!r} has an unknown suffix")
    return float(match.group(1)) * scale


def read_netlist(netlist):
    """Capacitors as (net, net, fF) and devices as (nets, model), lower case."""
    capacitors, devices = [], []
    for line in netlist.lower().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cx":
            continue
        if fields[0][0] == "c":
            if len(fields) < 4:
                raise ExtractionError(f"cannot read the capacitor line {line.strip()!r}")
            capacitors.append((fields[1], fields[2], spice_value(fields[3]) * 1e15))
        else:
            nets = [field for field in fields[1:] if "=" not in field]
            devices.append((nets[:-1], nets[-1]))
    if not capacitors:
        raise ExtractionError("the netlist has no capacitors")
    return capacitors, devices


def unit_nets(devices):
    """Segment size, output and mixer node of every unit, from its switches and coupling MIM."""
    mixers = {}
    for nets, model in devices:
        if "nfet" not in model or len(nets) != 4 or not nets[1].startswith("lo"):
            continue
        for port, node in ((nets[0], nets[2]), (nets[2], nets[0])):
            if match := SEGMENT_OUTPUT.match(port):
                size = int(match.group(1))
                if mixers.setdefault(node, size) != size:
                    raise ExtractionError(f"mixer node {node} switches into two segments")
    units = []
    for nets, model in devices:
        if "cap_mim" not in model or len(nets) != 2:
            continue
        for out, mix in ((nets[0], nets[1]), (nets[1], nets[0])):
            if mix in mixers and out not in mixers:
                units.append((mixers[mix], out, mix))
    if not units:
        raise ExtractionError("no unit found: no switch from a segment output to a MIM")
    return units


def loads(netlist):
    """Per net, capacitance to ground with coupling lumped on both nets, in fF, and the
    capacitance that the extraction adds across each MIM's plates."""
    capacitors, devices = read_netlist(netlist)
    plates = {frozenset(nets) for nets, model in devices if "cap_mim" in model and len(nets) == 2}
    ground, across = {}, {}
    for first, second, value in capacitors:
        pair = frozenset((first, second))
        if pair in plates:
            across[pair] = across.get(pair, 0.0) + value
            continue
        for net in (first, second):
            if net not in GROUNDS:
                ground[net] = ground.get(net, 0.0) + value
    return ground, across, unit_nets(devices)


def path2_table(netlist):
    """Rows (key, fF): array nets, the input and PMOS gate capacitors' added plate coupling, and per segment
    the mean output, mixer and added coupling loads of its units."""
    ground, across, units = loads(netlist)
    rows = []
    for net in ARRAY_NETS:
        if net not in ground:
            raise ExtractionError(f"the extraction has no net {net}")
        rows.append((net, ground[net]))
    for pair in PLATE_PAIRS:
        rows.append(("~".join(pair), across.get(frozenset(pair), 0.0)))
    for size in (1, 2, 4, 8):
        members = [(out, mix) for segment, out, mix in units if segment == size]
        if len(members) != size:
            raise ExtractionError(f"segment {size} has {len(members)} units in the extraction")
        for key, values in (("out", [ground.get(out, 0.0) for out, _ in members]),
                            ("mix", [ground.get(mix, 0.0) for _, mix in members]),
                            ("across", [across.get(frozenset(pair), 0.0) for pair in members])):
            rows.append((f"s{size}.{key}", sum(values) / size))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted slice_array netlist")
    parser.add_argument("--origin", default="", help="the run that made the netlist")
    args = parser.parse_args(argv)
    try:
        rows = path2_table(Path(args.netlist).read_text())
    except (ExtractionError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# Loads of path 2 in fF, written by tools/extracted_loads.py from {args.origin}")
    print("# Coupling between nets counts on both, as a load to vss; a~b is coupling across a MIM")
    for key, value in rows:
        print(f"{key} {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
