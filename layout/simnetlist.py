#!/usr/bin/env python3
"""Simulation netlist of the extracted rx_path.

Usage: python3 layout/simnetlist.py FINGERS SCHEMATIC OUT
"""

import math
import re
import sys
from pathlib import Path

# Widest device of one instance. The kit's models find no bin much above
# 1000 um in one call, which is why the schematic splits its input pair.
MOST_FINGERS = 96
MOST_WIDTH = 1000.0
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\S+", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$",
                    re.IGNORECASE)


class NetlistError(ValueError):
    """An extracted netlist that cannot be simulated as it stands."""


def number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NetlistError(f"no .subckt {cell}")
    return match.group(1).split()


def transistor(line):
    """Name, nets, model and settings of one extracted transistor line."""
    fields = line.split()
    if len(fields) < 6 or not MOSFET.fullmatch(fields[5]):
        return None
    settings = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise NetlistError(f"unreadable transistor setting {field!r} in {fields[0]}")
        settings[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in settings:
            raise NetlistError(f"{fields[0]} has no {key}")
    if settings.get("m", 1) != 1:
        raise NetlistError(f"{fields[0]} is already multiplied")
    drain, gate, source, body = fields[1:5]
    return fields[0], drain, gate, source, body, fields[5], settings


def capacitor(line):
    """Both nets, the value and any comment of one extracted capacitance."""
    text, sep, comment = line.partition("$")
    fields = text.split()
    if len(fields) != 4:
        raise NetlistError(f"unreadable capacitor line {line!r}")
    return tuple(sorted(fields[1:3])), number(fields[3]), f" $ {comment.strip()}" if sep else ""


def capacitor_lines(capacitors):
    """Wiring capacitances in one order, whatever order Magic wrote them in.

    Magic writes the same couplings in another order, with another
    terminal order and sometimes another last digit on each extraction.
    ngspice numbers its nodes in the order it meets them, so such netlists
    round differently, enough to move the cancel bench's prediction by up
    to 3.3 dB.  Five digits are far finer than the extraction.
    """
    return [f"C{index} {first} {second} {value:.5g}{comment}"
            for index, ((first, second), value, comment) in enumerate(sorted(capacitors))]


def merge(fingers):
    """Join the fingers of each drawn device, keeping width and junctions.

    Fingers that share their gate, body, model, length and finger width
    and join the same two nets are one device.  Their widths, and the
    junction areas and perimeters on each of the two nets, add up.
    """
    devices = {}
    for name, drain, gate, source, body, model, settings in fingers:
        channel = tuple(sorted((drain, source)))
        key = (model, gate, body, channel, settings["l"], settings["w"])
        device = devices.setdefault(key, {"name": name, "count": 0,
                                          "area": {net: 0.0 for net in channel},
                                          "perimeter": {net: 0.0 for net in channel}})
        device["count"] += int(settings.get("nf", 1))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            device["area"][net] += settings.get(area, 0.0)
            device["perimeter"][net] += settings.get(perimeter, 0.0)
    # a shorted dummy has both junctions on one net
    for key, device in devices.items():
        if len(key[3]) == 2 and key[3][0] == key[3][1]:
            net = key[3][0]
            device["area"][net] /= 2
            device["perimeter"][net] /= 2
    return devices


def device_lines(key, device):
    """One or more instances of a merged device, each within the model's bins."""
    model, gate, body, (drain, source), length, width = key
    per_instance = max(1, min(MOST_FINGERS, int(MOST_WIDTH // width)))
    instances = math.ceil(device["count"] / per_instance)
    lines = []
    left = device["count"]
    for index in range(instances):
        count = min(per_instance, left)
        left -= count
        share = count / device["count"]
        name = device["name"] if index == 0 else f"{device['name']}_{index}"
        lines.append(
            f"{name} {drain} {gate} {source} {body} {model} l={length:g} w={width * count:g} "
            f"nf={count} ad={device['area'][drain] * share:g} as={device['area'][source] * share:g} "
            f"pd={device['perimeter'][drain] * share:g} ps={device['perimeter'][source] * share:g}")
    return lines


def convert(extracted, schematic, cell="rx_path"):
    expected = ports(schematic, cell)
    found = ports(extracted, cell)
    if found != expected:
        raise NetlistError(f"ports {found} differ from the schematic's {expected}")
    kept = []
    fingers = []
    capacitors = []
    for line in extracted.splitlines():
        if line.startswith(("C", "c")):
            capacitors.append(capacitor(line))
            continue
        parsed = transistor(line) if line[:1] in "Xx" else None
        if parsed:
            fingers.append(parsed)
        else:
            kept.append(line)
    if not fingers:
        raise NetlistError("no transistors")
    merged = [text for key, device in merge(fingers).items() for text in device_lines(key, device)]
    end = next((index for index, line in enumerate(kept)
                if line.strip().lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"no .ends for {cell}")
    body = capacitor_lines(capacitors) + merged
    return "\n".join(kept[:end] + body + kept[end:]) + "\n", len(fingers), len(merged)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        text, before, after = convert(Path(argv[1]).read_text(), Path(argv[2]).read_text())
    except (OSError, NetlistError) as error:
        print(f"simnetlist: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(text)
    print(f"simnetlist: {before} transistor fingers in {after} devices, wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
