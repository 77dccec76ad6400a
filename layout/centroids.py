#!/usr/bin/env python3
# ==============================================================================
# centroids.py : centroid offsets of the drawn core's matched groups
# ==============================================================================
import argparse
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from draw import CUTS, LAYER, METALS, PIN, TEXT

# Halves in common centroid coincide up to grid rounding, and one unit out of
# place moves a half by at least a quarter of a 1.5 um pitch. The replica is
# a single finger, so it must hold the finger position nearest the array's
# centroid: within half the 0.64 um finger pitch.
CENTROID_BOUND = 0.1
REPLICA_BOUND  = 0.32

# Layers, labels and the conductor stack are draw.py's own: li up through each
# cut to the top metal.
STACK  = [METALS[0]] + [layer for (cut, *_), metal in zip(CUTS, METALS[1:]) for layer in (cut, metal)]
LABELS = {metal: [TEXT[metal], PIN[metal]] for metal in METALS}


class Missing(Exception):
    """A group that the drawing does not hold."""


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def extract(path, name):
    """Devices of a flat cell: MOS with S, G and D nets, res_high_po segments with A and B nets, and the
    centre and area of each device's body in um. Nets carry the names of the cell's labels."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    if top is None:
        raise Missing(f"{path} holds no cell {name}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {key: l2n.make_layer(layout.layer(*gds), key) for key, gds in LAYER.items()}

    # devices
    pdiff = layer["diff"] & layer["psdm"]
    ndiff = layer["diff"] & layer["nsdm"]
    body = layer["poly"] & layer["polyres"]
    poly = layer["poly"] - layer["polyres"]
    derived = {"pgate": pdiff & poly, "ngate": ndiff & poly, "psd": pdiff - poly, "nsd": ndiff - poly,
               "body": body, "conductor": poly}
    for key, region in derived.items():
        l2n.register(region, key)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": derived["psd"], "G": derived["pgate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": derived["nsd"], "G": derived["ngate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": body, "C": poly})

    # connectivity
    for region in (derived["psd"], derived["nsd"], poly, layer["tap"]):
        l2n.connect(region)
        l2n.connect(region, layer["licon"])
    l2n.connect(layer["licon"], layer["li"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layer[lower])
        l2n.connect(layer[lower], layer[upper])
    l2n.connect(layer[STACK[-1]])
    for metal, texts in LABELS.items():
        for gds in texts:
            text = l2n.make_text_layer(layout.layer(*gds), f"{metal}_{gds[1]}")
            l2n.connect(layer[metal], text)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(name)
    devices = []
    for device in circuit.each_device():
        kind = device.device_class().name
        terms = ("A", "B") if kind == "RES" else ("S", "G", "D")
        nets = {t: device.net_for_terminal(t) for t in terms}
        width, length = device.parameter("W"), device.parameter("L")
        centre = device.trans.disp
        devices.append({"kind": kind, "nets": {t: (n.cluster_id if n else None) for t, n in nets.items()},
                        "x": centre.x, "y": centre.y, "area": width * length, "size": (width, length)})
    names = {net.cluster_id: net.name for net in circuit.each_net() if net.name}
    return devices, names


def by_name(names, wanted):
    """Net of a label, which must exist."""
    ids = [key for key, name in names.items() if name == wanted]
    if len(ids) != 1:
        raise Missing(f"no net labelled {wanted}")
    return ids[0]


def sd(device):
    return {device["nets"]["S"], device["nets"]["D"]}


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def chain(devices, start, stop):
    """Resistor segments in series from net start: each inner node is touched by resistors only."""
    touching = defaultdict(list)
    for device in devices:
        for net in device["nets"].values():
            touching[net].append(device)
    found, todo, seen = [], [start], {start}
    while todo:
        net = todo.pop()
        for device in touching[net]:
            if device["kind"] != "RES" or any(device is d for d in found):
                continue
            found.append(device)
            for other in device["nets"].values():
                inner = all(d["kind"] == "RES" for d in touching[other])
                if other not in seen and other not in stop and inner:
                    seen.add(other)
                    todo.append(other)
    return found


def ota_groups(devices, names):
    vin, vss = by_name(names, "VIN"), by_name(names, "VSS")
    mos = [d for d in devices if d["kind"] != "RES"]
    resistors = [d for d in devices if d["kind"] == "RES"]
    resistor_nets = {net for d in resistors for net in d["nets"].values()}

    # input pair, split by gate
    pair = {}
    for gate in ("INM", "INP"):
        net = by_name(names, gate)
        pair[gate] = [d for d in mos if d["kind"] == "PMOS" and d["nets"]["G"] == net]
        if not pair[gate]:
            raise Missing(f"no PMOS gated by {gate}")
    groups = [("input pair", ("INM", "INP"), pair["INM"], pair["INP"])]

    # the pair's sources reach the degeneration, its drains the folding nodes
    source, fold = {}, {}
    for gate, half in pair.items():
        nets = set.union(*(sd(d) for d in half))
        sources = nets & resistor_nets
        if len(nets) != 2 or len(sources) != 1:
            raise Missing(f"the {gate} half has no single source on a resistor")
        source[gate] = sources.pop()
        fold[gate] = (nets - {source[gate]}).pop()

    # degeneration, from each source to the first node that is not inner
    stop = set(source.values())
    degeneration = {gate: chain(devices, source[gate], stop) for gate in pair}
    for gate, half in degeneration.items():
        if not half:
            raise Missing(f"no resistor from the {gate} source")
    groups.append(("degeneration", ("RSL", "RSR"), degeneration["INM"], degeneration["INP"]))

    # folding sinks: NMOS from a folding node to VSS
    sinks = {gate: [d for d in mos if d["kind"] == "NMOS" and sd(d) == {fold[gate], vss}] for gate in pair}
    for gate, half in sinks.items():
        if not half:
            raise Missing(f"no sink on the {gate} folding node")
    groups.append(("folding sinks", ("FL", "FR"), sinks["INM"], sinks["INP"]))

    # mirror: PMOS gated by the node that the INM side's cascode drives, sources on VIN
    cascode = [d for d in mos if d["kind"] == "NMOS" and fold["INM"] in sd(d) and vss not in sd(d)]
    drive = {net for d in cascode for net in sd(d)} - {fold["INM"]}
    if len(drive) != 1:
        raise Missing("no single cascode node above the INM folding node")
    gate = drive.pop()
    mirror = [d for d in mos if d["kind"] == "PMOS" and d["nets"]["G"] == gate and vin in sd(d)]
    outputs = sorted({(sd(d) - {vin}).pop() for d in mirror if len(sd(d)) == 2})
    if len(outputs) != 2:
        raise Missing("no mirror with two outputs")

    # the half whose output feeds the diode's cascode is the mirror's input
    feeds = {net for d in mos if d["kind"] == "PMOS" and gate in sd(d) for net in sd(d)}
    first = [net for net in outputs if net in feeds]
    if len(first) != 1:
        raise Missing("no mirror output leads to the diode")
    halves = [[d for d in mirror if net in sd(d)] for net in (first[0], (set(outputs) - set(first)).pop())]
    groups.append(("mirror", ("PL", "PR"), *halves))
    return groups


def pass_groups(devices, names):
    gate = by_name(names, "GATE")
    fingers = {drain: [d for d in devices if d["kind"] == "PMOS" and d["nets"]["G"] == gate
                       and by_name(names, drain) in sd(d)] for drain in ("SENSE", "VOUT")}
    if not fingers["SENSE"]:
        raise Missing("no finger gated by GATE on SENSE")
    size = {d["size"] for d in fingers["SENSE"]}
    array = [d for d in fingers["VOUT"] if d["size"] in size]
    if not array:
        raise Missing("no array finger of the replica's size on VOUT")
    return [("replica", ("SENSE", "VOUT"), fingers["SENSE"], array)]


# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------

def centroid(half):
    area = sum(d["area"] for d in half)
    return (sum(d["x"] * d["area"] for d in half) / area, sum(d["y"] * d["area"] for d in half) / area)


def offset(first, second):
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5


CELLS = [("ldo_ota", ota_groups, CENTROID_BOUND), ("ldo_pass", pass_groups, REPLICA_BOUND)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid offsets of the matched groups in the drawn GDS.")
    parser.add_argument("--gds", default=str(Path(__file__).resolve().parent.parent / "build" / "gds"),
                        help="folder of the cells' GDS files (default build/gds)")
    args = parser.parse_args(argv)

    rows, failed = [], False
    for cell, finder, bound in CELLS:
        path = Path(args.gds) / f"{cell}.gds"
        try:
            if not path.exists():
                raise Missing(f"{path} is missing")
            devices, names = extract(path, cell)
            for group, labels, first, second in finder(devices, names):
                value = offset(first, second)
                verdict = "ok" if value <= bound else "FAIL"
                failed |= verdict != "ok"
                halves = f"{labels[0]} {len(first)} / {labels[1]} {len(second)}"
                rows.append((cell, group, halves, f"{value:.3f}", f"{bound:.3f}", verdict))
        except (Missing, RuntimeError) as error:
            failed = True
            rows.append((cell, "not found", str(error).splitlines()[0], "-", f"{bound:.3f}", "FAIL"))

    header = ("cell", "group", "halves (units)", "offset_um", "bound_um", "result")
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    for row in [header] + rows:
        print("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip())
    print("centroids: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
