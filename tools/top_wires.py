#!/usr/bin/env python3
"""Top-level wire loads of the drawn channel, for the decks of the models configuration.

Each net's load is its capacitance in the extraction of the whole channel less the
capacitance of the block ports on it, each taken from that block's own extraction.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TOP = Path("cells/centroid.spice")
BLOCKS = ("bias", "tia", "core", "trim_dac", "buffer")
OUTPUT_PORTS = ("vc",)          # ports whose top-level wiring the decks load too
FLOOR_F = 0.05e-15              # loads under this are left out

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


class WireError(Exception):
    pass


def value(text: str, where: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise WireError(f"{where}: capacitance '{text}' is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)


def lines(path: Path) -> list[str]:
    if not path.is_file():
        raise WireError(f"{path} does not exist; run the extraction first")
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def capacitors(path: Path, name: str) -> tuple[list[str], list[tuple[str, str, float]]]:
    """Port order of a subcircuit and its capacitors as (node, node, farads)."""
    ports, found, inside = None, [], False
    for line in lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise WireError(f"{path}: capacitor line '{line}' is short")
            found.append((words[1].lower(), words[2].lower(), value(words[3], str(path))))
    if ports is None:
        raise WireError(f"{path} has no .subckt {name}")
    return ports, found


def add(loads: dict[str, float], first: str, second: str, farads: float) -> None:
    """A capacitor loads both its nets, and none where both ends are one net."""
    if first != second:
        loads[first] += farads
        loads[second] += farads


def instances(path: Path) -> tuple[list[str], list[tuple[str, list[str]]]]:
    ports, found, inside = None, [], False
    for line in lines(path):
        words = [word for word in line.split() if "=" not in word]
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == "centroid":
            ports, inside = [word.lower() for word in words[2:]], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            found.append((words[-1].lower(), [word.lower() for word in words[1:-1]]))
    if ports is None:
        raise WireError(f"{path} has no .subckt centroid")
    return ports, found


def wire_loads(channel: Path, blocks: dict[str, Path], top: Path = TOP) -> tuple[dict[str, float], list[str]]:
    top_ports, parts = instances(top)
    _, channel_caps = capacitors(channel, "centroid")
    channel_loads = defaultdict(float)
    for first, second, farads in channel_caps:
        add(channel_loads, first, second, farads)
    block_caps = {name: capacitors(path, name) for name, path in blocks.items()}

    # Each block's capacitors on the channel's nets, its own inner nodes kept apart
    inner = defaultdict(float)
    for number, (cell, nodes) in enumerate(parts):
        if cell not in block_caps:
            raise WireError(f"{top}: instance of {cell}, which has no extraction here")
        ports, caps = block_caps[cell]
        if len(ports) != len(nodes):
            raise WireError(f"{top}: {cell} has {len(ports)} ports, the instance {len(nodes)}")
        net = dict(zip(ports, nodes))
        for first, second, farads in caps:
            add(inner, net.get(first, f"{number}/{first}"), net.get(second, f"{number}/{second}"), farads)

    inner_nets = {node for _, nodes in parts for node in nodes} - set(top_ports)
    nets = sorted(inner_nets, key=lambda net: (net.rstrip("0123456789"), len(net), net)) + list(OUTPUT_PORTS)
    result, notes = {}, []
    for net in nets:
        if net not in channel_loads:
            raise WireError(f"{channel}: net {net} has no capacitance, the extraction does not name it")
        load = channel_loads[net] - inner[net]
        if load < -FLOOR_F:
            notes.append(f"{net}: {load * 1e15:.2f} fF, less in the channel than in its blocks; left out")
        if load >= FLOOR_F:
            result[net] = load
    return result, notes


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/top_wires.py")
    parser.add_argument("--run", type=Path, default=Path("build/signoff"),
                        help="folder holding the configurations' runs")
    parser.add_argument("--out", type=Path, default=Path("benches/centroid_wires.spice"))
    args = parser.parse_args(argv)

    channel = args.run / "channel" / "netlists" / "centroid.spice"
    blocks = {name: args.run / name / "netlists" / f"{name}.spice" for name in BLOCKS}
    try:
        loads, notes = wire_loads(channel, blocks)
    except WireError as error:
        print(f"top_wires: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"top_wires: note: {note}", file=sys.stderr)

    text = [f"* Generated by tools/top_wires.py from {channel} less each block's own extraction",
            "* Top-level wire loads of the drawn channel, for the decks of the models configuration"]
    for net, load in loads.items():
        node = net if net in OUTPUT_PORTS else f"xdut.{net}"
        text.append(f"cw_{net} {node} 0 {load * 1e15:.2f}f")
    args.out.write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
