"""Merge parallel identical MOSFETs of an extracted netlist into one instance with m.

Magic writes every unit of a gate-capacitor array and every finger of a split transistor as a device
of its own, and ngspice then evaluates each one at every iteration. Devices with the same gate, bulk,
model and sizes across the same pair of channel nets carry the same current and charge, so one
instance with m = count and the mean junction areas simulates them exactly. The kit's models scale
their mismatch by 1/sqrt(w l mult), so the instance also gets mult = count: the group then varies as
the mean of its units does, where m alone would give it the spread of a single unit.

Couplings under CUTOFF are left out, as Magic's ext2spice cthresh would. Magic writes couplings down to
1 aF, and with them the KLU solver took 46 Newton iterations a time point where the sparse solver took
two (the Qref bench with the drawn clock drivers); under 10 aF they carry 0.1% of a block's wiring or less.

With --lump-to NET every coupling between two other nets is moved to NET on both sides, and each net keeps one
capacitor to NET. The benches of the other blocks take the clock drivers so: every net of theirs is driven at
every instant, their thousand couplings cost the loop about a fifth of its time, and grounded they move the
clock-driver bench's gaps by 0.2 to 0.4 ns, towards their limits.
"""

import argparse
import re
import sys

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
CUTOFF = 10e-18


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_mosfet(tokens):
    return len(tokens) >= 6 and tokens[0][0] in "Xx" and "fet" in tokens[5] and "=" not in tokens[5]


def device(tokens):
    drain, gate, source, bulk, model = tokens[1:6]
    params = {}
    for item in tokens[6:]:
        if "=" not in item:
            raise NetlistError(f"{tokens[0]}: parameter without a value: {item}")
        name, text = item.split("=", 1)
        params[name.lower()] = text
    for name in ("w", "l"):
        if name not in params:
            raise NetlistError(f"{tokens[0]}: no {name}")
    count = value(params.pop("m", "1"))
    if value(params.pop("mult", "1")) not in (1.0, count):
        raise NetlistError(f"{tokens[0]}: mult differs from m")
    junctions = {name: value(params.pop(name)) for name in JUNCTION if name in params}
    sizes = tuple(sorted((name, value(text)) for name, text in params.items()))
    key = (tuple(sorted((drain, source))), gate, bulk, model, sizes, tuple(sorted(junctions)))
    return key, count, junctions, params


def is_capacitor(tokens):
    return len(tokens) >= 4 and tokens[0][0] in "Cc"


def merge(text, cutoff=CUTOFF, lump_to=None):
    lines = logical_lines(text)
    groups = {}
    order = []
    dropped = [0, 0.0]
    lumped = {}
    for line in lines:
        tokens = line.split()
        if is_capacitor(tokens):
            farads = value(tokens[3])
            if farads < cutoff:
                dropped[0] += 1
                dropped[1] += farads
                continue
            if lump_to:
                for net in tokens[1:3]:
                    if net != lump_to:
                        lumped[net] = lumped.get(net, 0.0) + farads
                continue
        if not is_mosfet(tokens):
            order.append(line)
            continue
        key, count, junctions, params = device(tokens)
        if key not in groups:
            groups[key] = {"tokens": tokens, "params": params, "count": 0.0, "sums": dict.fromkeys(junctions, 0.0)}
            order.append(key)
        group = groups[key]
        group["count"] += count
        for name, area in junctions.items():
            group["sums"][name] += area * count

    if lump_to:
        ends = [index for index, line in enumerate(order) if isinstance(line, str) and line.lower().startswith(".ends")]
        if not ends:
            raise NetlistError("no .ends to close the lumped capacitors")
        order[ends[-1]:ends[-1]] = [f"Clump{index} {net} {lump_to} {farads:.6g}"
                                    for index, (net, farads) in enumerate(sorted(lumped.items()))]

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        count = group["count"]
        words = group["tokens"][:6] + [f"{name}={text}" for name, text in group["params"].items()]
        words += [f"{name}={group['sums'][name] / count:.6g}" for name in JUNCTION if name in group["sums"]]
        if count != 1:
            words += [f"m={count:g}", f"mult={count:g}"]
        out.append(" ".join(words))
    devices_in = sum(group["count"] for group in groups.values())
    return "\n".join(out) + "\n", int(devices_in), len(groups), dropped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--lump-to", help="move every coupling between two other nets to this net")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, devices_in, devices_out, (cut, cut_farads) = merge(text, lump_to=args.lump_to)
        if devices_in == 0:
            raise NetlistError(f"{args.netlist}: no MOSFET found")
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* written by tools/merge_parallel.py from {args.netlist}\n" + merged)
    print(f"{args.output}: {devices_in} devices as {devices_out} instances, {cut} couplings under "
          f"{CUTOFF * 1e18:.0f} aF left out ({cut_farads * 1e15:.3f} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
