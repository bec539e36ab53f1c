"""Breaks a loop inside a drawn block for a bench: the gates of chosen devices of the block's extracted subcircuit
leave their net for a new port, and the net itself becomes a port, so that the bench can inject between them.

    python3 tools/split_gates.py DECK --cell integrator2 --split cmctl:foldp,foldn:cmsink [--split ...]

A split NET:NODES:NEW moves the gate of every MOSFET of the cell whose gate is on NET and whose drain or source is
on one of NODES to NEW. The ports are appended in the order of the splits, NET (where it is not a port already)
and then NEW, and the deck's instance of the cell must give them in that order. The command runs the deck as a
command bench, through $SIGNOFF_HEADER and the split copy of $SIGNOFF_NETLIST in $SIGNOFF_DIR, and prints the
figures that the deck printed."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402


class SplitError(Exception):
    pass


def parse_split(text):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise SplitError(f"split {text!r} is not NET:NODE[,NODE]:NEW")
    net, nodes, new = parts
    nodes = [node for node in nodes.split(",") if node]
    if not nodes:
        raise SplitError(f"split {text!r} names no drain or source node")
    return net.lower(), {node.lower() for node in nodes}, new.lower()


def _logical_lines(text):
    """The netlist's lines with every continuation joined to the line that it continues."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_gates(text, cell, splits):
    """The netlist text with the gates moved and the ports appended; every split must move at least one gate,
    and a new net must not be in the cell already."""
    lines = _logical_lines(text)
    cell = cell.lower()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise SplitError(f"{len(starts)} subcircuits named {cell}, one expected")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().split()[:1] in ([".ends"], [".subckt"])]
    if not ends or lines[ends[0]].lower().split()[0] != ".ends":
        raise SplitError(f"subcircuit {cell} has no .ends")
    stop = ends[0]

    header = lines[start].split()
    ports = [port.lower() for port in header[2:]]
    nets = set(ports)
    for line in lines[start + 1:stop]:
        words = line.split()
        if words and words[0][0].lower() in "xmcr":
            nets.update(word.lower() for word in words[1:] if "=" not in word)

    body = lines[start + 1:stop]
    added = []
    for net, nodes, new in splits:
        if new in nets:
            raise SplitError(f"{cell} already has a net {new}")
        if net not in nets:
            raise SplitError(f"{cell} has no net {net}")
        moved = 0
        for index, line in enumerate(body):
            words = line.split()
            if len(words) < 6 or words[0][0].lower() not in "xm" or "fet" not in words[5].lower():
                continue
            drain, gate, source = (word.lower() for word in words[1:4])
            if gate == net and (drain in nodes or source in nodes):
                words[2] = new
                body[index] = " ".join(words)
                moved += 1
        if not moved:
            raise SplitError(f"no device of {cell} has its gate on {net} and its drain or source on {', '.join(sorted(nodes))}")
        nets.add(new)
        added += [name for name in (net, new) if name not in ports and name not in added]

    lines[start] = " ".join(header + added)
    return "\n".join(lines[:start + 1] + body + lines[stop:])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--split", action="append", required=True)
    args = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        splits = [parse_split(text) for text in args.split]
        try:
            text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        except OSError as error:
            raise SplitError(f"cannot read {os.environ['SIGNOFF_NETLIST']}: {error.strerror}") from None
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "split.spice"
        netlist.write_text(split_gates(text, args.cell, splits))
        name = Path(args.deck).stem
        run = spice.run(spice.assemble(Path(args.deck).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(), netlist.resolve()),
                        folder, name)
    except (SplitError, spice.SpiceError) as error:
        print(f"error: {error}")
        return 1
    for key, value in run.values.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
